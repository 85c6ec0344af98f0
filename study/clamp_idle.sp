* Currents of the start-up clamp inside the op-amp at a normal operating point
* The loop is closed at DC through sources that hold each output 0.25 V from the
* other side's input, so the outputs sit 0.5 V apart, the largest residue.
vdd vdd 0 {vdd}
vcm vcm 0 1.5
iib ibias 0 10u
vpd pd 0 0
vphi1 phi1 0 0
vphi2 phi2 0 {vdd}
xop inp inn outp outn vcm phi1 phi2 pd ibias vdd 0 mx2_opamp
vfp outp inn 0.25
vfn outn inp -0.25

.control
set num_threads=1
op

* Read the sense path's current, the detector's current and the pull devices' current
let output_swing_v = v(outp) - v(outn)
let sense_na = abs(@m.xop.xclamp.xmrp1.msky130_fd_pr__nfet_g5v0d10v5[id])*1e9
let detector_na = abs(@m.xop.xclamp.xmq.msky130_fd_pr__pfet_g5v0d10v5[id])*1e9
let pull_na = abs(@m.xop.xclamp.xmkp.msky130_fd_pr__nfet_g5v0d10v5[id])*1e9
print output_swing_v sense_na detector_na pull_na
.endc
.end
