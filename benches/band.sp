div2 band bench
.include ip/div2.spice
.include fixture.sp

.param fin=4.88g emf=0.6325 mode=1 ten=5n en_idle=0
.param seed_step=50p seed_sigma=0

.include seed.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alterparam seed_sigma = $&sigma

* band edges and centre in wide mode, each from power-up
foreach mhz 4800 4880 4967
  alterparam fin = {$mhz}e6
  reset
  save v(xdut.tankp) v(xdut.tankn) v(outp) v(outn) v(sp) v(sn)
  tran 5p 100n 0 5p
  let tankp = v(xdut.tankp)
  let tankn = v(xdut.tankn)
  let tank = tankp - tankn
  let out = v(outp) - v(outn)
  let rf = v(sp) - v(sn)
  wrdata band_wide_{$mhz}.txt tank out rf tankp tankn
end

* the same in low-power mode
alterparam mode = 0
foreach mhz 4800 4880 4967
  alterparam fin = {$mhz}e6
  reset
  save v(xdut.tankp) v(xdut.tankn) v(outp) v(outn) v(sp) v(sn)
  tran 5p 100n 0 5p
  let tankp = v(xdut.tankp)
  let tankn = v(xdut.tankn)
  let tank = tankp - tankn
  let out = v(outp) - v(outn)
  let rf = v(sp) - v(sn)
  wrdata band_lp_{$mhz}.txt tank out rf tankp tankn
end
.endc
.end
