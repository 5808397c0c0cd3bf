* ==============================================================================
* compare_parts.spice    resistor and capacitor stand-in of ifamp's parts
* ==============================================================================

* Each part at OUT has a closed form: a transistor as a transconductance,
* a resistance and a drain capacitance, a resistor segment as a resistance
* with half its capacitance at each end.
.subckt linear_fet d g s b gm=0.05 ro=500 cd=1e-15
gchannel d s g s {gm}
rchannel d s {ro}
cdrain   d 0 {cd}
.ends linear_fet

.subckt linear_res a b body r=300 c=10e-15
rsegment a b    {r}
cend_a   a body {c/2}
cend_b   b body {c/2}
.ends linear_res

* X carries 1 pF, which M2's 300 ohm shows at OUT in part.
.subckt ifamp IN OUT VDD VSS
XM1 X IN VSS VSS linear_fet gm=0.05 ro=500 cd=1e-12
XM2 OUT VCAS X VSS linear_fet gm=0.06 ro=300 cd=150e-15
XMP OUT PG VDD VDD linear_fet gm=0.01 ro=6000 cd=80e-15
vcas VCAS VSS 1.1
vpg PG VSS 0.5
XRD1 VDD OUT VSS linear_res r=600 c=14e-15
XRD2 VDD OUT VSS linear_res r=600 c=14e-15
XRFB1 IN OUT VSS linear_res r=1200 c=8e-15
XRFB2 IN OUT VSS linear_res r=1200 c=8e-15
rx IN VSS 2000
.ends ifamp
