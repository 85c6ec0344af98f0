* mx2_comparator decision bench: decision time past the trip point after an opposite decision, and kickback

* Feed the supply, bias and power-down
vdd vdd 0 {vdd}
vpd pd 0 0
ibias ibias 0 10u

* Strobe on PHI1E falling every 200 ns, first at the lead of 94 ns
* PHI1E starts high, so the operating point lies in the latch's reset. The searches after an opposite
* decision shorten the lead to 14 ns, because the operating point already holds their first input.
.param lead=94n
vphi1e phi1e 0 pulse({vdd} 0 {lead-0.25n} 0.5n 0.5n 105.5n 200n)

* Drive the input around VCM, one value in the first period and another from the second period on
* The kickback run gives the sources the op-amp's output resistance at its operating point;
* the other runs drive the inputs through 1 Ohm.
.param vfirst=0 vsecond=0 rsource=1
vsp sp 0 pulse({1.5+vfirst/2} {1.5+vsecond/2} {lead+105.5n} 1n 1n 1u 2u)
vsn sn 0 pulse({1.5-vfirst/2} {1.5-vsecond/2} {lead+105.5n} 1n 1n 1u 2u)
rsp sp inp {rsource}
rsn sn inn {rsource}

* Load D and DB as two gate inputs of the reference gating do
cd d 0 20f
cdb db 0 20f

xdut inp inn phi1e d db pd ibias vdd 0 mx2_comparator

.control
set num_threads=1

* Find the trip point by halving a bracket of +-16 mV, one period from the operating point per try,
* as the offset bench does
* A try counts only where D and DB both lie within 10% of a rail 14 ns after the strobe.
set lo = -0.016
set hi = 0.016
set try = $lo
set want = 0
repeat 13
  alterparam vfirst = $try
  alterparam vsecond = $try
  reset
  tran 0.1n 110n
  let high = 0
  let low = 0
  meas tran supply find v(vdd) at=1n
  meas tran dnow find v(d) at=108n
  meas tran dbnow find v(db) at=108n
  let high = (dnow gt 0.9*supply) and (dbnow lt 0.1*supply)
  let low = (dnow lt 0.1*supply) and (dbnow gt 0.9*supply)
  if (high eq 0) and (low eq 0)
    echo "Error: the comparator gave no decision at an input of $try V"
    quit
  end

  * Hold the two ends of the bracket to their decisions, then halve it
  if $want eq 0
    if high eq 1
      echo "Error: the trip point lies below the -16 mV end of the search"
      quit
    end
    set want = 1
    set try = $hi
  else
    if $want eq 1
      if low eq 1
        echo "Error: the trip point lies above the +16 mV end of the search"
        quit
      end
      set want = 2
    else
      if high eq 1
        set hi = $try
      else
        set lo = $try
      end
    end
    let next = ($lo + $hi)/2
    set try = "$&next"
  end
end
let trip = ($lo + $hi)/2
let offset_mv = trip*1000
print offset_mv

* Keep the trip point for the searches and the kickback run
let kick = trip + 0.0005
set kick = "$&kick"
set centre = "$&trip"

* Find the trip point after each opposite full-scale decision by halving a bracket of +-0.25 mV
* about the trip point above in 4 steps. Each try is a run of two periods whose first takes the
* opposite decision, and it counts only where D held that decision 4 ns before the second strobe.
* The tries are held to a step of 0.05 ns, because at ff_cold a step of 0.09 ns or more lets the
* decisions near the trip point flip back and forth over about 0.1 mV.
alterparam lead = 14n
foreach first -1.0 1.0
  let lo = $centre - 0.00025
  let hi = $centre + 0.00025
  set lo = "$&lo"
  set hi = "$&hi"
  set seen_high = 0
  set seen_low = 0
  repeat 4
    let next = ($lo + $hi)/2
    set try = "$&next"
    alterparam vfirst = $first
    alterparam vsecond = $try
    reset
    tran 0.1n 230n 0 0.05n
    meas tran supply find v(vdd) at=1n
    meas tran before find v(d) at=210n
    meas tran dnow find v(d) at=228n
    meas tran dbnow find v(db) at=228n
    let kept = ((before lt 0.1*supply) and ($first lt 0)) or ((before gt 0.9*supply) and ($first gt 0))
    let high = (dnow gt 0.9*supply) and (dbnow lt 0.1*supply)
    let low = (dnow lt 0.1*supply) and (dbnow gt 0.9*supply)
    if kept eq 0
      echo "Error: D did not hold the opposite decision of $first V before the try at $try V"
      quit
    end
    if (high eq 0) and (low eq 0)
      echo "Error: the comparator gave no decision at an input of $try V after the opposite decision of $first V"
      quit
    end
    if high eq 1
      set hi = $try
      set seen_high = 1
    else
      set lo = $try
      set seen_low = 1
    end
  end

  * Refuse a search whose tries all fell on one side
  if ($seen_high eq 0) or ($seen_low eq 0)
    echo "Error: the trip point after the opposite decision of $first V lies beyond 0.219 mV of $centre V, the reach of the search"
    quit
  end
  let moved = ($lo + $hi)/2
  if $first lt 0
    set trip_low = "$&moved"
  else
    set trip_high = "$&moved"
  end
end

* Restore the lead and print both trip points
alterparam lead = 94n
let trip_low_mv = $trip_low*1000
let trip_high_mv = $trip_high*1000
print trip_low_mv trip_high_mv

* Time each decision from the strobe at 294 ns to D within 10% of its new rail
* The first period takes the opposite full-scale decision, and the second lies 0.5 mV past the trip
* point found after that decision.
* The step is held to 0.04 ns: at 0.02 ns ngspice stops at the input's edges with "timestep too small",
* and 0.01 to 0.05 ns give the same decision time within 0.03 ns.
let rise = $trip_low + 0.0005
let fall = $trip_high - 0.0005
set rise = "$&rise"
set fall = "$&fall"
alterparam vfirst = -1.0
alterparam vsecond = $rise
reset
tran 0.1n 320n 0 0.04n
meas tran supply find v(vdd) at=1n
let half = supply/2
let top = 0.9*supply
let bottom = 0.1*supply
let before = supply
meas tran before find v(d) at=290n
if before gt bottom
  echo "Error: D was not low after the opposite decision"
  quit
end
let strobe = 0
let valid = 0
meas tran strobe when v(phi1e)=$&half fall=2
meas tran valid when v(d)=$&top rise=1 from=294n
if valid le strobe
  echo "Error: D did not rise to its new rail after the strobe"
  quit
end
let decision_rise_ns = (valid - strobe)*1e9
print decision_rise_ns
set rise_ns = "$&decision_rise_ns"

alterparam vfirst = 1.0
alterparam vsecond = $fall
reset
tran 0.1n 320n 0 0.04n
meas tran supply find v(vdd) at=1n
let half = supply/2
let top = 0.9*supply
let bottom = 0.1*supply
let before = 0
meas tran before find v(d) at=290n
if before lt top
  echo "Error: D was not high after the opposite decision"
  quit
end
let strobe = 0
let valid = 0
meas tran strobe when v(phi1e)=$&half fall=2
meas tran valid when v(d)=$&bottom fall=1 from=294n
if valid le strobe
  echo "Error: D did not fall to its new rail after the strobe"
  quit
end
let decision_fall_ns = (valid - strobe)*1e9
print decision_fall_ns

* Report the slower of the two
let decision_ns = decision_fall_ns
if $rise_ns gt decision_fall_ns
  let decision_ns = $rise_ns
end
print decision_ns

* Measure the kickback with the input held 0.5 mV past the first trip point behind the op-amp's output resistance
* 51 kOhm is the largest 1/(gds6 + gds7) of the op-amp's sizing over the corners, and no load capacitance
* is added, so the figure is an upper bound. The window runs from the first strobe, through the latch's
* reset at 200 ns, to the second strobe.
alterparam vfirst = $kick
alterparam vsecond = $kick
alterparam rsource = 51k
reset
tran 0.1n 300n 0 0.04n
meas tran supply find v(vdd) at=1n
let half = supply/2
let kickp = abs(v(inp) - v(sp))
let kickn = abs(v(inn) - v(sn))
let kickd = abs(v(inp) - v(inn) - v(sp) + v(sn))
meas tran strobe1 when v(phi1e)=$&half fall=1
meas tran strobe2 when v(phi1e)=$&half fall=2
meas tran peakp max kickp from=$&strobe1 to=$&strobe2
meas tran peakn max kickn from=$&strobe1 to=$&strobe2
meas tran peakd max kickd from=$&strobe1 to=$&strobe2
meas tran atstrobe find kickd at=$&strobe2
let kickback_mv = peakp*1000
if peakn gt peakp
  let kickback_mv = peakn*1000
end
let kickback_diff_mv = peakd*1000
let kickback_strobe_mv = atstrobe*1000
print kickback_mv
print kickback_diff_mv
print kickback_strobe_mv
.endc
