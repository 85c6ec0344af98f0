* Behavioural mx2_stage with a known trip point, gain, carry residue and decision delay

.subckt mx2_stage VINP VINN VOUTP VOUTN D REFP REFN VCM PHI1 PHI1E PHI2 CAL DCAL PD IBIAS VDD VSS
.param offset = 0 gain = {56/29} carry = {28/29} high_carry = {carry} low_carry = {carry}
+ delay = 1n complement_delay = 1n late_below = 0 late_delay = 10n

* Track the comparison while PHI1E is high, and pass it on at the strobe to a hold that lasts
* until the next strobe, as the comparator's SR latch does
bcompare compare VSS v = v(vinp, vinn) > offset ? v(vdd, vss) : 0
strack tracked compare phi1e VSS latch
ctrack tracked VSS 1p
bpass passed VSS v = v(tracked)
shold held passed VSS phi1e strobe
chold held VSS 1p

* Delay D and its complement by an RC of the given time constant, or of late_delay while the
* sampled input lies less than late_below from the trip point
bdrive drive VSS v = v(held)
rdelay drive d_early {delay/1p}
cdelay d_early VSS 1p
rlate drive d_late {late_delay/1p}
clate d_late VSS 1p
bdrive_complement drive_complement VSS v = v(vdd, vss) - v(held)
rcomplement drive_complement db_early {complement_delay/1p}
ccomplement db_early VSS 1p
rlate_complement drive_complement db_late {late_delay/1p}
clate_complement db_late VSS 1p
bd d VSS v = abs(v(sampled) - offset) < late_below ? v(d_late) : v(d_early)
bdb db VSS v = abs(v(sampled) - offset) < late_below ? v(db_late) : v(db_early)

* Sample the input while PHI1E is high
binput input VSS v = v(vinp, vinn)
ssample sampled input phi1e VSS latch
csample sampled VSS 1p

* Give the residue while PHI2 is high and VCM while it is low
bresidue residue VSS v = v(phi2) > v(vdd)/2 ? gain*v(sampled) - (v(d) > v(vdd)/2 ? high_carry : -low_carry)*v(refp, refn) : 0
boutp drivep VSS v = v(vcm) + v(residue)/2
boutn driven VSS v = v(vcm) - v(residue)/2

* Drive each output through 100 Ohm, because with gear integration an ideal step into the load
* capacitors stops the transient
routp drivep voutp 100
routn driven voutn 100
.model latch sw vt=1.5 vh=0.1 ron=100 roff=1e15
.model strobe sw vt=-1.5 vh=0.1 ron=100 roff=1e15
.ends
