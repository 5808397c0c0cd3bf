* ==============================================================================
* comparator_latch.sp    latch pair noise at the start of integration
* ==============================================================================

* The copy's two drain currents, probed into unit transresistances; the
* clock switch's noise moves both alike and leaves their difference.
noise v(copy_out_a, copy_out_b) vcopy_gate lin 1 $&latch_frequency $&latch_frequency
let latch_density    = onoise_spectrum
let latch_density_pa = latch_density*1e12
print latch_density_pa

* The current between the drains moves their difference twice, so it
* carries half of the difference's density.
let latch_amplitude = 0.5*latch_density/sqrt(2*noise_step)
set latch_amplitude = "$&latch_amplitude"
set noise_step_text = "$&noise_step"
let noise_delay = noise_step/2
set noise_delay_text = "$&noise_delay"
alter vlatch_sample trrandom = [ 2 $noise_step_text $noise_delay_text $latch_amplitude 0 ]
