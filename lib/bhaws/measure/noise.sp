* ==============================================================================
* noise.sp    noise figure at 100 MHz, source referred to 290 K
* ==============================================================================

* One point with a summary, so that the plot holds the contribution of rs.
noise v(out) vs lin 1 100e6 100e6 1

* output noise of the source, and added by the block
let source_noise = onoise_rs^2
let added_noise = onoise_spectrum^2 - source_noise

* source noise at 290 K
let kelvin = @rs[temp] + 273.15
let source_noise_290 = source_noise*290/kelvin

let nf_db = 10*log10(1 + added_noise/source_noise_290)
print nf_db
