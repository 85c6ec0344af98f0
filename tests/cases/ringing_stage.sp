* Behavioural mx2_stage whose residue carries a known ring and drift while PHI2 is high

.subckt mx2_stage VINP VINN VOUTP VOUTN D REFP REFN VCM PHI1 PHI1E PHI2 CAL DCAL PD IBIAS VDD VSS
.param gain = {56/29} carry = {28/29}
.param ring_low = 0 ring_high = 0 drift_low = 0 drift_high = 0 period = 85n tau = 40n decision = 1

* Sample the input while PHI1E is high
binput input VSS v = v(vinp, vinn)
ssample sampled input phi1e VSS latch
csample sampled VSS 1p

* Decide high on a positive sample, or on a negative one when decision is -1
bdecision d VSS v = decision*v(sampled) > 0 ? v(vdd) : 0

* Count the time since PHI2 rose, 1 V per microsecond
* The count grows with PHI2 over its edge, so it starts where PHI2 crosses half the supply, and it
* is cleared only while PHI2 lies near VSS.
bage VSS age i = 1e-6*v(phi2)/v(vdd)
cage age VSS 1p
sclear age VSS vdd phi2 clear

* Give the residue, with the ring and drift of its branch, while PHI2 is high and VCM while it is low
* The residue follows PHI2 over its edges, because a step at the outputs stops the run in the next
* stage's comparator. The lower branch follows a positive input, whose decision subtracts the
* reference.
bresidue residue VSS v = v(phi2)/v(vdd)*(gain*v(sampled) - (v(sampled) > 0 ? 1 : -1)*carry*v(refp, refn)
+ + (v(sampled) > 0 ? ring_low : ring_high)*exp(-v(age)*1e-6/tau)*cos(2*pi*v(age)*1e-6/period)
+ + (v(sampled) > 0 ? drift_low : drift_high)*v(age)*1e-6)
boutp voutp VSS v = v(vcm) + v(residue)/2
boutn voutn VSS v = v(vcm) - v(residue)/2
.model latch sw vt=1.5 vh=0.1 ron=100 roff=1e15
.model clear sw vt=2.8 vh=0.1 ron=100 roff=1e15
.ends
