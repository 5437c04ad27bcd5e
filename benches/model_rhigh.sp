model bench: thermal noise of one rhigh unit against 4kTR
.include "<<header>>"

* One 1 x 162.25 um unit of the core's strings, no bias current, so only its
* thermal noise is left.
xr n 0 0 rhigh w=1e-6 l=162.25e-6 m=1 b=0
iin 0 n dc 0 ac 1
.option sparse

.control
op
ac dec 1 1k 1meg
let r_ac = mag(v(n))
noise v(n) iin dec 1 1k 1meg
setplot previous
let density = onoise_spectrum[1]
let temp_k = <<temp>> + 273.15
let rhigh_noise_ratio = density^2/(4*1.380649e-23*temp_k*ac1.r_ac[1])
print rhigh_noise_ratio
echo "model bench: rhigh done"
.endc
.end
