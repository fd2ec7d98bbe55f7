* div2 seed sizing

* size the seed noise for the tank's own noise, with en low
* A held Gaussian sample of step ts has a one-sided density of 2 sigma^2 ts sinc^2(f ts) A^2/Hz.
* The noise run gives the passive tank's kT/C and |Z|^2 of the tank from the seed's 1 S
* transconductor, so sigma^2 = vn^2 / (2 ts integral |Z|^2 sinc^2 df). seed_step below must
* equal the deck's seed_step parameter.
.control
set num_threads=1
noise v(xdut.tankp,xdut.tankn) vseed lin 1000 0.2g 10g
let seed_step = 50p
let span = noise1.frequency[length(noise1.frequency)-1] - noise1.frequency[0]

* integrate the spectrum on its even grid, not with onoise_total
* With the extracted core, onoise_total came out as NaN at tt while every point of the
* spectrum was finite, and the rectangle sum of the spectrum agrees with it within 1 %
* where both are defined.
let tank_noise = sqrt(mean(noise1.onoise_spectrum^2)*span)
let zsq = (noise1.onoise_spectrum/noise1.inoise_spectrum)^2
let arg = pi*noise1.frequency*seed_step
let hold = (sin(arg)/arg)^2
let sigma = sqrt(tank_noise^2/(2*seed_step*mean(zsq*hold)*span))
let tank_noise_uv = tank_noise*1e6
let seed_sigma_na = sigma*1e9
echo tank_noise_uv = $&tank_noise_uv
echo seed_sigma_na = $&seed_sigma_na
.endc
