* ==============================================================================
* bench_circuit.sp    preamp_latch between its drivers and its clock
* ==============================================================================

* Written by 'bhaws size preamp_latch -from ifamp -noise-source .noise'; do not edit.
* The cells for a run by hand from this folder after make; signoff replaces
* the first, and the models and corner that each bench loads.
.include ../../build/preamp_latch/preamp_latch.spice
.include ../../build/ifamp_ref/ifamp_ref.spice
.include ../../build/ifamp/ifamp.spice
.param vdd=1.8

* ------------------------------------------------------------------------------
* circuit
* ------------------------------------------------------------------------------

xdut    inp    inn    clk    outp    outn    vdd    vss    preamp_latch
vdd     vdd    0      {vdd}
vss     vss    0      0

* inputs: INN on REF of the replica of ifamp, fed by a supply of its
* own; INP on a copy of REF with the difference added, so that the
* difference lies between the pins. Each bench drives vdifference, and
* the preamplifier's noise sits in series with INP.
vreference  vdd_reference  0    {vdd}
xreference  vq             inn  vdd_reference  vss  ifamp_ref
ecopy       common         0    inn            0    1
ep          inp_drive      common  difference  0    1

* preamp: seeded noise, trrandom of sigma 1 held 5e-12 s, averaged over one step
vpreamp_sample   preamp_sample   0 dc 0 trrandom(2 5e-12 2.5e-12 1 0)
gpreamp_integral 0 preamp_integral preamp_sample 0 1
cpreamp_integral preamp_integral 0 5e-12
rpreamp_integral preamp_integral 0 1e12 noisy=0
epreamp_copy     preamp_copy     0 preamp_integral 0 1
tpreamp_delay    preamp_copy     0 preamp_delayed 0 z0=50 td=5e-12 abs=1e20
rpreamp_delay    preamp_delayed  0 50 noisy=0
epreamp_average  preamp_average  0 preamp_integral preamp_delayed 1
epreamp_output   inp inp_drive preamp_average 0 1

* The latch pair's noise: a current between the pair's drains, whose
* difference it carries twice.
* latch: seeded noise, trrandom of sigma 1 held 5e-12 s, averaged over one step
vlatch_sample   latch_sample   0 dc 0 trrandom(2 5e-12 2.5e-12 1 0)
glatch_integral 0 latch_integral latch_sample 0 1
clatch_integral latch_integral 0 5e-12
rlatch_integral latch_integral 0 1e12 noisy=0
elatch_copy     latch_copy     0 latch_integral 0 1
tlatch_delay    latch_copy     0 latch_delayed 0 z0=50 td=5e-12 abs=1e20
rlatch_delay    latch_delayed  0 50 noisy=0
elatch_average  latch_average  0 latch_integral latch_delayed 1
glatch_output   xdut.p xdut.q latch_average 0 1

* the latch pair at the start of integration: gates at the preamplifier's
* output level, drains at VDD through current probes, the clock switch on
vcopy_gate    copy_gate     0             dc 0 ac 1
vcopy_a       vdd           copy_drain_a  0
vcopy_b       vdd           copy_drain_b  0
xcopy_a        copy_drain_a copy_gate copy_tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xcopy_b        copy_drain_b copy_gate copy_tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xcopy_switch   copy_tail vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
hcopy_a       copy_out_a    0             vcopy_a  1
hcopy_b       copy_out_b    0             vcopy_b  1
