div2 divide bench
.include ip/div2.spice
.include fixture.sp

.param fin=4.88g emf=0.6325 mode=1 ten=5n en_idle=0
.param seed_step=50p seed_sigma=0 tone_amp=0 tone_phase=0

* low-start seed, a tone at half the input
vtone tone 0 sin(0 {tone_amp} {fin/2} {ten} 0 {tone_phase})
gtone xdut.tankn xdut.tankp tone 0 1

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

* size the low-start tone
* fout and ten repeat fin/2 and ten of the .param line.
* A noise start is Gaussian in the growing phase, so a wake-up can start far below its rms.
* The low-start runs replace the noise by a tone of 2 % of the kT/C amplitude, placed at the
* phase at which the noise run locked, which is taken as the growing phase. The tone's current
* gives the passive tank that amplitude at half the input, from |Z| of the same noise run.
set fout = 2.44g
set ten = 5n
let index = floor(($fout - noise1.frequency[0])/(noise1.frequency[1] - noise1.frequency[0]) + 0.5)
let tone = 0.02*tank_noise/sqrt(zsq[index])
let tone_na = tone*1e9
echo low_start_tone_na = $&tone_na

* keep the sizes as variables, which outlive the noise run's vectors
set seed_size = $&sigma
set tone_size = $&tone

* wide mode from power-up
alterparam seed_sigma = $seed_size
reset
save v(xdut.tankp) v(xdut.tankn) v(outp) v(outn) v(sp) v(sn) v(en) v(vdd) i(vip) i(vib) v(xdut.vg) v(xdut.gp) v(xdut.gn)
tran 5p 100n 0 5p
let tank = v(xdut.tankp) - v(xdut.tankn)
let out = v(outp) - v(outn)
let rf = v(sp) - v(sn)
let enable = v(en)
let supply = v(vdd)
let idd = i(vip)
let iib = i(vib)
let vg = v(xdut.vg)
let gp = v(xdut.gp)
let gn = v(xdut.gn)
wrdata divide_wide.txt tank out rf enable supply idd iib vg gp gn
let trise = 0
meas tran trise when tank=0 rise=last
if trise < 50n
  echo Error: no tank crossing late in the locked run
  quit 1
end
let phase = -360*$fout*(trise - $ten)
echo growing_phase_deg = $&phase

* wide mode from a low start in the growing phase
alterparam seed_sigma = 0
alterparam tone_amp = $tone_size
alterparam tone_phase = $&phase
reset
save v(xdut.tankp) v(xdut.tankn) v(outp) v(outn) v(sp) v(sn) v(en) v(vdd)
tran 5p 100n 0 5p
let tank = v(xdut.tankp) - v(xdut.tankn)
let out = v(outp) - v(outn)
let rf = v(sp) - v(sn)
let enable = v(en)
let supply = v(vdd)
wrdata divide_wide_low.txt tank out rf enable supply

* low-power mode, again from power-up
alterparam mode = 0
alterparam seed_sigma = $seed_size
alterparam tone_amp = 0
reset
save v(xdut.tankp) v(xdut.tankn) v(outp) v(outn) v(sp) v(sn) v(en) v(vdd) i(vip) i(vib) v(xdut.vg) v(xdut.gp) v(xdut.gn)
tran 5p 100n 0 5p
let tank = v(xdut.tankp) - v(xdut.tankn)
let out = v(outp) - v(outn)
let rf = v(sp) - v(sn)
let enable = v(en)
let supply = v(vdd)
let idd = i(vip)
let iib = i(vib)
let vg = v(xdut.vg)
let gp = v(xdut.gp)
let gn = v(xdut.gn)
wrdata divide_lp.txt tank out rf enable supply idd iib vg gp gn
let trise = 0
meas tran trise when tank=0 rise=last
if trise < 50n
  echo Error: no tank crossing late in the locked run
  quit 1
end
let phase = -360*$fout*(trise - $ten)
echo growing_phase_deg = $&phase

* low-power mode from a low start in the growing phase
alterparam seed_sigma = 0
alterparam tone_amp = $tone_size
alterparam tone_phase = $&phase
reset
save v(xdut.tankp) v(xdut.tankn) v(outp) v(outn) v(sp) v(sn) v(en) v(vdd)
tran 5p 100n 0 5p
let tank = v(xdut.tankp) - v(xdut.tankn)
let out = v(outp) - v(outn)
let rf = v(sp) - v(sn)
let enable = v(en)
let supply = v(vdd)
wrdata divide_lp_low.txt tank out rf enable supply
.endc
.end
