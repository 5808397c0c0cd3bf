* ==============================================================================
* compare_linear.spice    linear stand-in of ifamp for the compare decks
* ==============================================================================

* A transistor as a transconductance and an output resistance, so that the
* cascode, the loop and the input have closed forms.
.subckt linear_fet d g s b gm=0.05 ro=500
gchannel d s g s {gm}
rchannel d s {ro}
.ends linear_fet

* A resistor array segment as a resistance alone.
.subckt linear_res a b body r=300
rsegment a b {r}
.ends linear_res

* MP's gate is held and its resistance is large, so that the load is RD.
.subckt ifamp IN OUT VDD VSS
XM1 X IN VSS VSS linear_fet gm=0.05 ro=500
XM2 OUT VCAS X VSS linear_fet gm=0.06 ro=300
XMP OUT PG VDD VDD linear_fet gm=0 ro=1e12
vcas VCAS VSS 1.1
vpg PG VSS 0.5
XRD1 VDD OUT VSS linear_res r=300
XRFB1 IN OUT VSS linear_res r=600
rx IN VSS 2000
.ends ifamp
