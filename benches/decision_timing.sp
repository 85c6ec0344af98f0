* mx2_stage decision timing bench, 0.25 mV to 0.375 mV past the trip point after an opposite decision

* Feed the supply, references, calibration inputs and bias
.param vcm = 1.5
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vrefp refp 0 {vcm+0.5}
vrefn refn 0 {vcm-0.5}
vpd pd 0 0
vcal cal 0 0
vdcal dcal 0 0
iib ibias 0 dc 10u

* Run 24 periods of the clock
vphi1 phi1 0 pulse({vdd} 0 96n 0.5n 0.5n 103.5n 200n)
vphi1e phi1e 0 pulse({vdd} 0 94n 0.5n 0.5n 105.5n 200n)
vphi2 phi2 0 pulse(0 {vdd} 100n 0.5n 0.5n 95.5n 200n)
vphi2b phi2b 0 pulse({vdd} 0 100n 0.5n 0.5n 95.5n 200n)

* Place the stage
xstage vinp vinn voutp voutn d refp refn vcm phi1 phi1e phi2 cal dcal pd ibias vdd 0 mx2_stage

* Load each output with the next stage's input network, sampling while PHI2 is high, and its comparator
xnext voutp voutn vcm vcm vcm vcm vcm phi2 phi2b 0 vdd vdd 0 vdd 0 mx2_next_stage
xcomparator voutp voutn vcm mx2_comparator_load

* Hold each searched decision from 110 ns to 120 ns of its period, after D is valid and before the input moves
.model hold_switch sw vt=1.5 vh=0.1 ron=100 roff=1e15
bdecided decided 0 v = v(d) > v(vdd)/2 ? 1 : -1
srise0 rise0 decided hold_rise0 0 hold_switch
crise0 rise0 0 1p
vhold_rise0 hold_rise0 0 pwl(0 0 310n 0 310.1n 3 320n 3 320.1n 0)
srise1 rise1 decided hold_rise1 0 hold_switch
crise1 rise1 0 1p
vhold_rise1 hold_rise1 0 pwl(0 0 1110n 0 1110.1n 3 1120n 3 1120.1n 0)
srise2 rise2 decided hold_rise2 0 hold_switch
crise2 rise2 0 1p
vhold_rise2 hold_rise2 0 pwl(0 0 1910n 0 1910.1n 3 1920n 3 1920.1n 0)
srise3 rise3 decided hold_rise3 0 hold_switch
crise3 rise3 0 1p
vhold_rise3 hold_rise3 0 pwl(0 0 2710n 0 2710.1n 3 2720n 3 2720.1n 0)
srise4 rise4 decided hold_rise4 0 hold_switch
crise4 rise4 0 1p
vhold_rise4 hold_rise4 0 pwl(0 0 3510n 0 3510.1n 3 3520n 3 3520.1n 0)
sfall0 fall0 decided hold_fall0 0 hold_switch
cfall0 fall0 0 1p
vhold_fall0 hold_fall0 0 pwl(0 0 710n 0 710.1n 3 720n 3 720.1n 0)
sfall1 fall1 decided hold_fall1 0 hold_switch
cfall1 fall1 0 1p
vhold_fall1 hold_fall1 0 pwl(0 0 1510n 0 1510.1n 3 1520n 3 1520.1n 0)
sfall2 fall2 decided hold_fall2 0 hold_switch
cfall2 fall2 0 1p
vhold_fall2 hold_fall2 0 pwl(0 0 2310n 0 2310.1n 3 2320n 3 2320.1n 0)
sfall3 fall3 decided hold_fall3 0 hold_switch
cfall3 fall3 0 1p
vhold_fall3 hold_fall3 0 pwl(0 0 3110n 0 3110.1n 3 3120n 3 3120.1n 0)
sfall4 fall4 decided hold_fall4 0 hold_switch
cfall4 fall4 0 1p
vhold_fall4 hold_fall4 0 pwl(0 0 3910n 0 3910.1n 3 3920n 3 3920.1n 0)

* Search each trip point in periods that follow an opposite decision: every fourth period from
* period 0 takes -0.3 V, and the next searches the rising decision; every fourth from period 2
* takes +0.3 V, and the next searches the falling one. Each search starts at zero and steps
* against its last decision by half the step before, from 1 mV, so after five decisions its trip
* point lies within 0.0625 mV of the searched input. Periods 20 to 23 then repeat the pattern with
* the searched inputs moved 0.3125 mV past, so each timed decision is 0.25 mV to 0.375 mV past its
* trip point. Each input ramps over 1 ns from 150 ns of the period before.
.param first = 1m
.func ramp(t0) {min(max((time-t0)/1n, 0), 1)}
brise rise 0 v = -{first}*(v(rise0)*ramp(350n)/1 + v(rise1)*ramp(1150n)/2
+ + v(rise2)*ramp(1950n)/4 + v(rise3)*ramp(2750n)/8 + v(rise4)*ramp(3550n)/16)
bfall fall 0 v = -{first}*(v(fall0)*ramp(750n)/1 + v(fall1)*ramp(1550n)/2
+ + v(fall2)*ramp(2350n)/4 + v(fall3)*ramp(3150n)/8 + v(fall4)*ramp(3950n)/16)
bx x 0 v = -0.3*((1 - ramp(150n)) + (ramp(750n) - ramp(950n)) + (ramp(1550n) - ramp(1750n))
+ + (ramp(2350n) - ramp(2550n)) + (ramp(3150n) - ramp(3350n)) + (ramp(3950n) - ramp(4150n)))
+ + 0.3*((ramp(350n) - ramp(550n)) + (ramp(1150n) - ramp(1350n)) + (ramp(1950n) - ramp(2150n))
+ + (ramp(2750n) - ramp(2950n)) + (ramp(3550n) - ramp(3750n)) + (ramp(4350n) - ramp(4550n)))
+ + v(rise)*((ramp(150n) - ramp(350n)) + (ramp(950n) - ramp(1150n)) + (ramp(1750n) - ramp(1950n))
+ + (ramp(2550n) - ramp(2750n)) + (ramp(3350n) - ramp(3550n)))
+ + v(fall)*((ramp(550n) - ramp(750n)) + (ramp(1350n) - ramp(1550n)) + (ramp(2150n) - ramp(2350n))
+ + (ramp(2950n) - ramp(3150n)) + (ramp(3750n) - ramp(3950n)))
+ + (v(rise) + 0.3125m)*(ramp(4150n) - ramp(4350n)) + (v(fall) - 0.3125m)*ramp(4550n)
bvinp vinp 0 v = {vcm} + v(x)/2
bvinn vinn 0 v = {vcm} - v(x)/2

* Solve with a relative tolerance of 1e-4 and gear integration, because at the default of 1e-3
* the decisions at ff_cold moved by more than 0.25 mV of input with the history of the run
.option reltol=1e-4 method=gear

* The margin of a timed period is the time from the later of D and its complement crossing half
* the supply to PHI2 rising, 6 ns after the strobe. D is a port, and DB is the stage's own net that
* gates the opposite reference. A late decision gives a negative margin. A search whose decisions
* all fall on one side, a timed period whose D is still wrong 90 ns after PHI2 rises, or a run that
* stops early prints no figure.
.control
set num_threads=1
set numdgt=7
tran 0.1n 4800n 0 0.2n
let tstop = time[length(time)-1]
let half = v(vdd)[0]/2

* Count each search's held decisions above its trip point
let rise_high = 0
let fall_high = 0
let k = 0
while k lt 5
  meas tran held_rise find v(rise$&k) at=4700n
  meas tran held_fall find v(fall$&k) at=4700n
  let rise_high = rise_high + (held_rise gt 0)
  let fall_high = fall_high + (held_fall gt 0)
  let k = k + 1
end

* Time the rising decision of period 21 and the falling one of period 23
meas tran d_rise when v(d)=$&half rise=1 from=4294n to=4390n
meas tran db_fall when v(xstage.db)=$&half fall=1 from=4294n to=4390n
meas tran d_fall when v(d)=$&half fall=1 from=4694n to=4790n
meas tran db_rise when v(xstage.db)=$&half rise=1 from=4694n to=4790n
meas tran d_high find v(d) at=4390n
meas tran d_low find v(d) at=4790n
meas tran x_rise find v(x) at=4299n
meas tran x_fall find v(x) at=4699n

if tstop lt 4799.9e-9
  echo "Error: decision_timing: the transient stopped at $&tstop s instead of 4.8 us, so no figure is printed"
else
  let trip_rise_mv = 1000*(x_rise - 0.3125e-3)
  let trip_fall_mv = 1000*(x_fall + 0.3125e-3)
  let hysteresis_mv = trip_rise_mv - trip_fall_mv
  print trip_rise_mv trip_fall_mv hysteresis_mv
  if rise_high*(5 - rise_high)*fall_high*(5 - fall_high) eq 0
    echo "Error: decision_timing: a search stayed on one side of its trip point, beyond +-1.9 mV, so no figure is printed"
  else
    if d_high lt half
      echo "Error: decision_timing: D is low 90 ns after PHI2 rises in period 21, so no figure is printed"
    else
      if d_low gt half
        echo "Error: decision_timing: D is high 90 ns after PHI2 rises in period 23, so no figure is printed"
      else
        let late_rise = d_rise
        if db_fall gt late_rise
          let late_rise = db_fall
        end
        let late_fall = d_fall
        if db_rise gt late_fall
          let late_fall = db_rise
        end
        let rise_margin_ns = 1e9*(4300e-9 - late_rise)
        let fall_margin_ns = 1e9*(4700e-9 - late_fall)
        print rise_margin_ns fall_margin_ns
        let margin_ns = rise_margin_ns
        if fall_margin_ns lt margin_ns
          let margin_ns = fall_margin_ns
        end
        print margin_ns
      end
    end
  end
end
.endc
.end
