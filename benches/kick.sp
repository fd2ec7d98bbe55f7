div2 kick bench
.include ip/div2.spice
.include fixture.sp

* low-power mode, en high from power-up, no input
.param fin=4.88g emf=0 mode=0 ten=0 en_on=0 en_idle={en_on*vdd}
.param seed_step=50p seed_sigma=0

* about 100 fC across the tank at 10 ns, some 0.4 Vpp of ringing
vkick kick 0 pulse(0 1m 10n 20p 20p 80p 1)
gkick xdut.tankp xdut.tankn kick 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* size the seed noise for the tank's own noise, with en low
* A held Gaussian sample of step ts has a one-sided density of 2 sigma^2 ts sinc^2(f ts) A^2/Hz.
* The noise run gives the passive tank's kT/C and |Z|^2 of the tank from the
* seed's 1 S transconductor, so sigma^2 = vn^2 / (2 ts integral |Z|^2 sinc^2 df).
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

* en high from power-up
* The seed is sized with en low: with en high the biased quad's .noise can come out negative
* under mismatch, which leaves the seed undefined.
alterparam en_on = 1
reset

* kick, then 100 ns of decay and a 2 ns window
save v(xdut.tankp) v(xdut.tankn) v(kick)
tran 5p 113n 0 5p
let tank = v(xdut.tankp) - v(xdut.tankn)
let kick = v(kick)
wrdata kick.txt tank kick
.endc
.end
