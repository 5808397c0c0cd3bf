* ==============================================================================
* compare_linear.spice    linear stand-in of ifamp for the compare decks
* ==============================================================================

* A transistor as a transconductance and an output resistance, so that the
* cascode, the loop and the input have closed forms.
.subckt linear_fet d g s b gm=0.05 ro=500
gchannel d s g s {gm}
rchannel d s {ro}
.ends linear_fet

.subckt ifamp IN OUT VDD VSS
XM1 X IN VSS VSS linear_fet gm=0.05 ro=500
XM2 OUT VCAS X VSS linear_fet gm=0.06 ro=300
vcas VCAS VSS 1.1
rload VDD OUT 300
rfb IN OUT 600
rx IN VSS 2000
.ends ifamp
