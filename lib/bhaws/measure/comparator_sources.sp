* ==============================================================================
* comparator_sources.sp    preamplifier noise source from its density
* ==============================================================================

* NA = en/sqrt(2 NT), which gives a one-sided density en^2 below 1/NT
let preamp_amplitude = $preamp_density/sqrt(2*noise_step)
set preamp_amplitude = "$&preamp_amplitude"
set noise_step_text  = "$&noise_step"
let noise_delay      = noise_step/2
set noise_delay_text = "$&noise_delay"
alter vpreamp_sample trrandom = [ 2 $noise_step_text $noise_delay_text $preamp_amplitude 0 ]
