* ==============================================================================
* comparator_preamp.sp    gain, bandwidth and noise of the preamplifier
* ==============================================================================

* gain and bandwidth of the difference, clock low
ac dec 50 1e6 100e9
let preamp_transfer = abs(v(xdut.op) - v(xdut.on))
meas ac preamp_gain find preamp_transfer at=10e6
let preamp_edge = preamp_gain/sqrt(2)
meas ac preamp_edge_hz when preamp_transfer=preamp_edge fall=1
let preamp_bandwidth_mhz = preamp_edge_hz/1e6
print preamp_bandwidth_mhz

* input-referred density at the noise frequency
noise v(xdut.op, xdut.on) vdifference lin 1 $&noise_frequency $&noise_frequency
let preamp_spot_nv = inoise_spectrum*1e9
print preamp_spot_nv

* Noise over the band that a .tran of the noise source holds: from one
* over the record to one over the source's step, where sinc^4 is zero.
* Each frequency is weighted by sinc^4(f NT), the source's own shape.
let band_high = 1/noise_step
noise v(xdut.op, xdut.on) vdifference dec 50 $&band_low $&band_high
setplot previous
let preamp_phase   = pi*frequency*noise_step
let preamp_weight  = (sin(preamp_phase)/preamp_phase)^4
let preamp_output  = onoise_spectrum^2*preamp_weight
let preamp_squared = (onoise_spectrum/inoise_spectrum)^2*preamp_weight

* trapezoids over the logarithmic grid
let band_points  = length(frequency)
let band_steps   = frequency[1,band_points - 1] - frequency[0,band_points - 2]
let output_sides = preamp_output[1,band_points - 1] + preamp_output[0,band_points - 2]
let gain_sides   = preamp_squared[1,band_points - 1] + preamp_squared[0,band_points - 2]
let output_area  = 0.5*mean(output_sides*band_steps)*(band_points - 1)
let gain_area    = 0.5*mean(gain_sides*band_steps)*(band_points - 1)

* The input density that gives the same output noise through the same
* weighting; the tran noise source is sized from it.
let preamp_density      = sqrt(output_area/gain_area)
let preamp_density_nv   = preamp_density*1e9
let preamp_noise_rms_uv = sqrt(output_area)*1e6
print preamp_density_nv preamp_noise_rms_uv
set preamp_density = "$&preamp_density"
