* mx2_stage settle bench near both carry branches, loaded by a next stage holding the worst stored state

* Feed the supply, references, calibration inputs and bias
.param vcm = 1.5
.param delta = 5m
.param carry = {mx2_carry*0.5}
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vrefp refp 0 {vcm+0.5}
vrefn refn 0 {vcm-0.5}
vpd pd 0 0
vcal cal 0 0
vdcal dcal 0 0
iib ibias 0 dc 10u

* Carry the ideal carry residue of the loads view into the control block
vcarry carry_ref 0 {mx2_carry}

* Run two periods of the clock: cycle 0 ends below the carry, cycle 1 above it
* Raising hold0 or hold1 keeps PHI2 of that cycle high past the end of the run, so the
* run ends on the value that the residue reaches with PHI2 held.
.param hold0 = 0
.param hold1 = 0
vphi1 phi1 0 pwl(0 {vdd} 96n {vdd} 96.5n 0 {200n+hold0} 0 {200.5n+hold0} {vdd} {296n+hold0} {vdd} {296.5n+hold0} 0)
vphi1e phi1e 0 pwl(0 {vdd} 94n {vdd} 94.5n 0 {200n+hold0} 0 {200.5n+hold0} {vdd} {294n+hold0} {vdd} {294.5n+hold0} 0)
vphi2 phi2 0 pwl(0 0 100n 0 100.5n {vdd} {196n+hold0} {vdd} {196.5n+hold0} 0 {300n+hold0} 0 {300.5n+hold0} {vdd}
+ {396n+hold0+hold1} {vdd} {396.5n+hold0+hold1} 0)

* Drive the stage from just above the trip point, then from just below it
vinp vinp 0 pwl(0 {vcm+delta/2} {198n+hold0} {vcm+delta/2} {199n+hold0} {vcm-delta/2})
vinn vinn 0 pwl(0 {vcm-delta/2} {198n+hold0} {vcm-delta/2} {199n+hold0} {vcm+delta/2})

* Place the stage
xstage vinp vinn voutp voutn d refp refn vcm phi1 phi1e phi2 cal dcal pd ibias vdd 0 mx2_stage

* Clock the next stage's sampling on PHI2 and its amplify phase on PHI1
* Its own PHI1E falls at 194 ns, after the settling instant.
vnphi1 nphi1 0 pwl(0 0 100n 0 100.5n {vdd} {196n+hold0} {vdd} {196.5n+hold0} 0 {300n+hold0} 0 {300.5n+hold0} {vdd}
+ {396n+hold0+hold1} {vdd} {396.5n+hold0+hold1} 0)
vnphi1b nphi1b 0 pwl(0 {vdd} 100n {vdd} 100.5n 0 {196n+hold0} 0 {196.5n+hold0} {vdd} {300n+hold0} {vdd} {300.5n+hold0} 0
+ {396n+hold0+hold1} 0 {396.5n+hold0+hold1} {vdd})
vnphi1e nphi1e 0 pwl(0 0 100n 0 100.5n {vdd} {194n+hold0} {vdd} {194.5n+hold0} 0 {300n+hold0} 0 {300.5n+hold0} {vdd}
+ {394n+hold0+hold1} {vdd} {394.5n+hold0+hold1} 0)
vnphi2b nphi2b 0 pwl(0 0 96n 0 96.5n {vdd} {200n+hold0} {vdd} {200.5n+hold0} 0 {296n+hold0} 0 {296.5n+hold0} {vdd})
vnphi2 nphi2 0 pwl(0 {vdd} 96n {vdd} 96.5n 0 {200n+hold0} 0 {200.5n+hold0} {vdd} {296n+hold0} {vdd} {296.5n+hold0} 0)

* Hold the worst stored state in the next stage's amplify phase: C1 at the reference of the
* opposite sign and C2 at the opposite carry residue, both against the residue that follows
vstore1p s1p 0 pwl(0 {vcm+0.5} {198n+hold0} {vcm+0.5} {199n+hold0} {vcm-0.5})
vstore1n s1n 0 pwl(0 {vcm-0.5} {198n+hold0} {vcm-0.5} {199n+hold0} {vcm+0.5})
vstore2p s2p 0 pwl(0 {vcm+carry} {198n+hold0} {vcm+carry} {199n+hold0} {vcm-carry})
vstore2n s2n 0 pwl(0 {vcm-carry} {198n+hold0} {vcm-carry} {199n+hold0} {vcm+carry})

* Draw the next stage's input network as sized, its summing nodes held at VCM through the unity-gain switches
xnext voutp voutn s1p s1n s2p s2n vcm nphi1 nphi1b nphi2 nphi2b vdd 0 vdd 0 mx2_next_stage

* Load the output with the next stage's comparator
inib nibias 0 dc 10u
xncmp voutp voutn nphi1e nd ndb pd nibias vdd 0 mx2_comparator

* Each branch's error is |Vout(190 ns) - Vout(held)|, differential, where the held value is
* read 500 ns after PHI2 rises in a run that holds PHI2 of that cycle. A held run follows the
* same waveform as the clocked run until the next stage strobes, 94 ns after PHI2 rises, so the
* run that holds cycle 1 also gives both values at 190 ns. The settling time is the last time, from PHI2 rising to the next
* stage's strobe 94 ns later, at which
* the error lies above the specification's 0.5 mV. A branch that does not reach its carry
* side, or a run that stops early, prints no figure.
* The largest error from 85 to 95 ns after PHI2 rises is read in each branch's held run,
* because in a clocked run the next stage's comparator strobes at 94 ns and kicks the output
* after the next stage has sampled. The drift is the change of the held value from 290 ns to
* 500 ns after PHI2 rises, positive when it carries the held value away from the output at
* 190 ns, so that the error then reads on the safe side. drift_mv is the lesser branch.
.option reltol=1e-4 method=gear
.control
set num_threads=1
set numdgt=7

* Hold PHI2 of cycle 0 and read its final value
alterparam hold0=10u
reset
tran 0.1n 600n 0 0.2n
let vd = v(voutp) - v(voutn)
let tstop0 = time[length(time)-1]
meas tran final0 find vd at=599n
set final0 = "$&final0"
set tstop0 = "$&tstop0"

* Read the window and the drift of cycle 0 in its held run
* Both are carried to the next run in millivolts, because a carried value keeps six digits.
meas tran early0 find vd at=390n
meas tran start0 find vd at=185n
meas tran end0 find vd at=195n
let distance0 = abs(vd - final0)
let window0 = vecmax(distance0 * (time ge 185e-9) * (time le 195e-9))
let edge0 = abs(start0 - final0)
let window0 = (window0 gt edge0)*window0 + (window0 le edge0)*edge0
let edge0 = abs(end0 - final0)
let window0 = 1000*((window0 gt edge0)*window0 + (window0 le edge0)*edge0)
let drift0 = 1000*(final0 - early0)
set window0 = "$&window0"
set drift0 = "$&drift0"

* Hold PHI2 of cycle 1 and read both cycles
alterparam hold0=0
alterparam hold1=10u
reset
tran 0.1n 800n 0 0.2n
let vd = v(voutp) - v(voutn)
let tstop1 = time[length(time)-1]
meas tran final1 find vd at=799n
meas tran residue0 find vd at=190n
meas tran residue1 find vd at=390n

* Read the window and the drift of cycle 1 in its held run
meas tran early1 find vd at=590n
meas tran start1 find vd at=385n
meas tran end1 find vd at=395n
let distance1 = abs(vd - final1)
let window1 = vecmax(distance1 * (time ge 385e-9) * (time le 395e-9))
let edge1 = abs(start1 - final1)
let window1 = (window1 gt edge1)*window1 + (window1 le edge1)*edge1
let edge1 = abs(end1 - final1)
let window1 = (window1 gt edge1)*window1 + (window1 le edge1)*edge1

let measured = 0
if $tstop0 lt 599.9e-9
  echo "Error: settle: the run that holds cycle 0 stopped at $tstop0 s"
else
  if tstop1 lt 799.9e-9
    echo "Error: settle: the run that holds cycle 1 stopped at $&tstop1 s"
  else
    let measured = 1
  end
end

* Refuse a branch on the wrong side of the carry
let carry_v = v(carry_ref)[0]
if residue0 gt -0.9*carry_v
  echo "Error: settle: cycle 0 ended at $&residue0 V, not near the lower carry branch"
  let measured = 0
end
if residue1 lt 0.9*carry_v
  echo "Error: settle: cycle 1 ended at $&residue1 V, not near the upper carry branch"
  let measured = 0
end

if measured eq 1
  let error0 = abs(residue0 - $final0)
  let error1 = abs(residue1 - final1)
  let error_mv = 1000*((error0 gt error1)*error0 + (error0 le error1)*error1)
  let low_error_mv = 1000*error0
  let high_error_mv = 1000*error1
  print low_error_mv high_error_mv
  let residue_low_v = residue0
  let residue_high_v = residue1
  print residue_low_v residue_high_v

  * Take the larger window
  let low_window_mv = $window0
  let high_window_mv = 1000*window1
  let window_mv = (low_window_mv gt high_window_mv)*low_window_mv + (low_window_mv le high_window_mv)*high_window_mv
  print low_window_mv high_window_mv window_mv

  * Sign each drift and take the lesser
  let away0 = 2*(($final0) ge residue0) - 1
  let away1 = 2*(final1 ge residue1) - 1
  let low_drift_mv = away0*($drift0)
  let high_drift_mv = 1000*away1*(final1 - early1)
  let drift_mv = (low_drift_mv lt high_drift_mv)*low_drift_mv + (low_drift_mv ge high_drift_mv)*high_drift_mv
  print low_drift_mv high_drift_mv drift_mv

  * Find the last time each branch lies outside 0.5 mV of its held value
  let miss0 = abs(vd - $final0) gt 0.5e-3
  let miss1 = abs(vd - final1) gt 0.5e-3
  let settle0 = 0
  let settle1 = 0
  let k = 0
  while k lt length(time)
    if time[k] gt 100e-9
      if time[k] lt 194e-9
        if miss0[k] eq 1
          let settle0 = time[k] - 100e-9
        end
      end
    end
    if time[k] gt 300e-9
      if time[k] lt 394e-9
        if miss1[k] eq 1
          let settle1 = time[k] - 300e-9
        end
      end
    end
    let k = k + 1
  end
  let settle_ns = 1e9*((settle0 gt settle1)*settle0 + (settle0 le settle1)*settle1)
  print error_mv settle_ns
else
  echo "Error: settle: no figure is printed"
end
.endc
.end
