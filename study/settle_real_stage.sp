* Settling study of mx2_stage near both carry branches, loaded by a second mx2_stage that holds its own previous residue

* Feed the supply, references, calibration inputs and bias
.param vcm = 1.5
.param delta = 5m
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vrefp refp 0 {vcm+0.5}
vrefn refn 0 {vcm-0.5}
vpd pd 0 0
vcal cal 0 0
vdcal dcal 0 0
iib ibias 0 dc 10u
iib2 ibias2 0 dc 10u

* Carry the ideal carry residue of the loads view into the control block
vcarry carry_ref 0 {mx2_carry}

* Run four periods of the clock: the input lies above the trip point in cycles 0 and 2 and below
* it in cycles 1 and 3. Cycles 0 and 1 give the second stage its own stored state, and cycles 2
* and 3 are measured. Raising hold2 or hold3 keeps PHI2 of that cycle high past the end of the
* run, so the run ends on the value that the residue reaches with PHI2 held.
.param hold2 = 0
.param hold3 = 0
vphi1 phi1 0 pwl(0 {vdd} 96n {vdd} 96.5n 0 200n 0 200.5n {vdd} 296n {vdd} 296.5n 0
+ 400n 0 400.5n {vdd} 496n {vdd} 496.5n 0 {600n+hold2} 0 {600.5n+hold2} {vdd}
+ {696n+hold2} {vdd} {696.5n+hold2} 0)
vphi1e phi1e 0 pwl(0 {vdd} 94n {vdd} 94.5n 0 200n 0 200.5n {vdd} 294n {vdd} 294.5n 0
+ 400n 0 400.5n {vdd} 494n {vdd} 494.5n 0 {600n+hold2} 0 {600.5n+hold2} {vdd}
+ {694n+hold2} {vdd} {694.5n+hold2} 0)
vphi2 phi2 0 pwl(0 0 100n 0 100.5n {vdd} 196n {vdd} 196.5n 0 300n 0 300.5n {vdd} 396n {vdd} 396.5n 0
+ 500n 0 500.5n {vdd} {596n+hold2} {vdd} {596.5n+hold2} 0 {700n+hold2} 0 {700.5n+hold2} {vdd}
+ {796n+hold2+hold3} {vdd} {796.5n+hold2+hold3} 0)

* Step the input across the trip point between cycles
vinp vinp 0 pwl(0 {vcm+delta/2} 198n {vcm+delta/2} 199n {vcm-delta/2} 398n {vcm-delta/2}
+ 399n {vcm+delta/2} {598n+hold2} {vcm+delta/2} {599n+hold2} {vcm-delta/2})
vinn vinn 0 pwl(0 {vcm-delta/2} 198n {vcm-delta/2} 199n {vcm+delta/2} 398n {vcm+delta/2}
+ 399n {vcm-delta/2} {598n+hold2} {vcm-delta/2} {599n+hold2} {vcm+delta/2})

* Place the stage
xstage vinp vinn voutp voutn d refp refn vcm phi1 phi1e phi2 cal dcal pd ibias vdd 0 mx2_stage

* Place the second stage, which samples on PHI2 and amplifies on PHI1
* Its own PHI1E falls 2 ns before PHI2, after the settling instant.
vnphi1e nphi1e 0 pwl(0 0 100n 0 100.5n {vdd} 194n {vdd} 194.5n 0 300n 0 300.5n {vdd} 394n {vdd} 394.5n 0
+ 500n 0 500.5n {vdd} {594n+hold2} {vdd} {594.5n+hold2} 0 {700n+hold2} 0 {700.5n+hold2} {vdd}
+ {794n+hold2+hold3} {vdd} {794.5n+hold2+hold3} 0)
xnext voutp voutn noutp noutn nd refp refn vcm phi2 nphi1e phi1 cal dcal pd ibias2 vdd 0 mx2_stage

* Load the second stage with the next stage's input and comparator, as sized
xload noutp noutn vcm mx2_output_load

* Each branch is read in its own held run, which follows the clocked waveform until the second
* stage strobes 94 ns after PHI2 rises. The error is |Vout(190 ns) - Vout(held)|, differential,
* with the held value read 499 ns after PHI2 rises, as in the settle bench. The window is the
* largest error from 85 to 95 ns after PHI2 rises, and the drift is the change of the held value
* from 290 ns after PHI2 rises, positive when it carries the held value away from the output at
* 190 ns. Before each measured cycle the second stage must hold C1 at the reference of the
* opposite sign and C2 and C3 at a residue of the opposite sign. A run that stops early, a
* branch away from its carry, or a second stage in another state prints no figure.
.option reltol=1e-4 method=gear
.control
set num_threads=1
set numdgt=7

* Hold PHI2 of cycle 2 and read the lower branch
alterparam hold2=10u
reset
tran 0.1n 1000n 0 0.2n
let vd = v(voutp) - v(voutn)
let stored = v(noutp) - v(noutn)
let tstop2 = time[length(time)-1]
meas tran final2 find vd at=999n
meas tran residue2 find vd at=590n
meas tran early2 find vd at=790n
meas tran start2 find vd at=585n
meas tran end2 find vd at=595n
meas tran stored2 find stored at=495n
meas tran decision2 find v(nd) at=495n
meas tran supply2 find v(vdd) at=495n

* Take the window of the lower branch
* Every value is carried to the next run in millivolts or as a flag, because a carried value
* keeps six digits.
let distance2 = abs(vd - final2)
let window2 = vecmax(distance2 * (time ge 585e-9) * (time le 595e-9))
let edge2 = abs(start2 - final2)
let window2 = (window2 gt edge2)*window2 + (window2 le edge2)*edge2
let edge2 = abs(end2 - final2)
let window2 = 1000*((window2 gt edge2)*window2 + (window2 le edge2)*edge2)
let error2 = 1000*abs(residue2 - final2)
let away2 = 2*(final2 ge residue2) - 1
let drift2 = 1000*away2*(final2 - early2)
let high2 = decision2 gt 0.5*supply2
set tstop2 = "$&tstop2"
set window2 = "$&window2"
set error2 = "$&error2"
set drift2 = "$&drift2"
set residue2 = "$&residue2"
set stored2 = "$&stored2"
set high2 = "$&high2"

* Hold PHI2 of cycle 3 and read the upper branch
alterparam hold2=0
alterparam hold3=10u
reset
tran 0.1n 1200n 0 0.2n
let vd = v(voutp) - v(voutn)
let stored = v(noutp) - v(noutn)
let tstop3 = time[length(time)-1]
meas tran final3 find vd at=1199n
meas tran residue3 find vd at=790n
meas tran early3 find vd at=990n
meas tran start3 find vd at=785n
meas tran end3 find vd at=795n
meas tran stored3 find stored at=695n
meas tran decision3 find v(nd) at=695n
meas tran supply3 find v(vdd) at=695n

* Take the window of the upper branch
let distance3 = abs(vd - final3)
let window3 = vecmax(distance3 * (time ge 785e-9) * (time le 795e-9))
let edge3 = abs(start3 - final3)
let window3 = (window3 gt edge3)*window3 + (window3 le edge3)*edge3
let edge3 = abs(end3 - final3)
let window3 = 1000*((window3 gt edge3)*window3 + (window3 le edge3)*edge3)
let error3 = 1000*abs(residue3 - final3)
let away3 = 2*(final3 ge residue3) - 1
let drift3 = 1000*away3*(final3 - early3)
let high3 = decision3 gt 0.5*supply3

* Refuse a short run
let measured = 0
if $tstop2 lt 999.9e-9
  echo "Error: settle_real_stage: the run that holds cycle 2 stopped at $tstop2 s"
else
  if tstop3 lt 1199.9e-9
    echo "Error: settle_real_stage: the run that holds cycle 3 stopped at $&tstop3 s"
  else
    let measured = 1
  end
end

* Refuse a branch on the wrong side of the carry
let carry_v = v(carry_ref)[0]
if $residue2 gt -0.9*carry_v
  echo "Error: settle_real_stage: cycle 2 ended at $residue2 V, not near the lower carry branch"
  let measured = 0
end
if residue3 lt 0.9*carry_v
  echo "Error: settle_real_stage: cycle 3 ended at $&residue3 V, not near the upper carry branch"
  let measured = 0
end

* Refuse a second stage that does not hold the opposite reference and residue
if $high2 eq 0
  echo "Error: settle_real_stage: before cycle 2 the second stage decided low, so C1 is not at the opposite reference"
  let measured = 0
end
if $stored2 lt 0
  echo "Error: settle_real_stage: before cycle 2 the second stage held $stored2 V, not a positive residue"
  let measured = 0
end
if high3 eq 1
  echo "Error: settle_real_stage: before cycle 3 the second stage decided high, so C1 is not at the opposite reference"
  let measured = 0
end
if stored3 gt 0
  echo "Error: settle_real_stage: before cycle 3 the second stage held $&stored3 V, not a negative residue"
  let measured = 0
end

if measured eq 1
  let stored_low_v = $stored2
  let stored_high_v = stored3
  print stored_low_v stored_high_v
  let residue_low_v = $residue2
  let residue_high_v = residue3
  print residue_low_v residue_high_v

  * Take the larger error and window
  let low_error_mv = $error2
  let high_error_mv = error3
  let error_mv = (low_error_mv gt high_error_mv)*low_error_mv + (low_error_mv le high_error_mv)*high_error_mv
  print low_error_mv high_error_mv error_mv
  let low_window_mv = $window2
  let high_window_mv = window3
  let window_mv = (low_window_mv gt high_window_mv)*low_window_mv + (low_window_mv le high_window_mv)*high_window_mv
  print low_window_mv high_window_mv window_mv

  * Take the lesser drift
  let low_drift_mv = $drift2
  let high_drift_mv = drift3
  let drift_mv = (low_drift_mv lt high_drift_mv)*low_drift_mv + (low_drift_mv ge high_drift_mv)*high_drift_mv
  print low_drift_mv high_drift_mv drift_mv
else
  echo "Error: settle_real_stage: no figure is printed"
end
.endc
.end
