div2 band bench
.include ip/div2.spice
.include fixture.sp

.param fin=4.88g emf=0.6325 mode=1 ten=5n en_idle=0
.param seed_step=50p seed_sigma=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* size the seed noise for the tank's own noise
* A held Gaussian sample of step ts has a one-sided density of 2 sigma^2 ts sinc^2(f ts) A^2/Hz.
* The noise run gives the tank's integrated thermal noise (kT/C with en low) and |Z|^2 of the
* tank from the seed's 1 S transconductor, so sigma^2 = vn^2 / (2 ts integral |Z|^2 sinc^2 df).
noise v(xdut.tankp,xdut.tankn) vseed lin 1000 0.2g 10g
let seed_step = 50p
let tank_noise = noise2.onoise_total
let zsq = (noise1.onoise_spectrum/noise1.inoise_spectrum)^2
let arg = pi*noise1.frequency*seed_step
let hold = (sin(arg)/arg)^2
let span = noise1.frequency[length(arg)-1] - noise1.frequency[0]
let sigma = sqrt(tank_noise^2/(2*seed_step*mean(zsq*hold)*span))
let tank_noise_uv = tank_noise*1e6
let seed_sigma_na = sigma*1e9
echo tank_noise_uv = $&tank_noise_uv
echo seed_sigma_na = $&seed_sigma_na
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
