* mx2_stage residue bench at the major carry, trip point found by a tracking input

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

* Carry the ideal carry residue of the loads view into the control block
vcarry carry_ref 0 {mx2_carry}

* Run six periods of the clock
vphi1 phi1 0 pulse({vdd} 0 96n 0.5n 0.5n 103.5n 200n)
vphi1e phi1e 0 pulse({vdd} 0 94n 0.5n 0.5n 105.5n 200n)
vphi2 phi2 0 pulse(0 {vdd} 100n 0.5n 0.5n 95.5n 200n)
vphi2b phi2b 0 pulse({vdd} 0 100n 0.5n 0.5n 95.5n 200n)

* Place the stage
xstage vinp vinn voutp voutn d refp refn vcm phi1 phi1e phi2 cal dcal pd ibias vdd 0 mx2_stage

* Load each output with the next stage's input network, sampling while PHI2 is high, and its comparator
xnext voutp voutn vcm vcm vcm vcm vcm phi2 phi2b 0 vdd vdd 0 vdd 0 mx2_next_stage
xcomparator voutp voutn vcm mx2_comparator_load

* Hold each decision from 110 ns to 120 ns of its period, after D is valid and before the input moves
.model hold_switch sw vt=1.5 vh=0.1 ron=100 roff=1e15
bdecided decided 0 v = v(d) > v(vdd)/2 ? 1 : -1
s0 held0 decided hold0 0 hold_switch
s1 held1 decided hold1 0 hold_switch
s2 held2 decided hold2 0 hold_switch
s3 held3 decided hold3 0 hold_switch
s4 held4 decided hold4 0 hold_switch
c0 held0 0 1p
c1 held1 0 1p
c2 held2 0 1p
c3 held3 0 1p
c4 held4 0 1p
vhold0 hold0 0 pwl(0 0 110n 0 110.1n 3 120n 3 120.1n 0)
vhold1 hold1 0 pwl(0 0 310n 0 310.1n 3 320n 3 320.1n 0)
vhold2 hold2 0 pwl(0 0 510n 0 510.1n 3 520n 3 520.1n 0)
vhold3 hold3 0 pwl(0 0 710n 0 710.1n 3 720n 3 720.1n 0)
vhold4 hold4 0 pwl(0 0 910n 0 910.1n 3 920n 3 920.1n 0)

* Track the trip point: each period after the first, step the differential input against the
* last decision by half the step before, from 4 mV. The step ramps over 1 ns from 150 ns of the
* period that decided it, while PHI2 holds the input switches open.
.param first = 4m
.func ramp(t0) {min(max((time-t0)/1n, 0), 1)}
bx x 0 v = -{first}*(v(held0)*ramp(150n) + v(held1)*ramp(350n)/2 + v(held2)*ramp(550n)/4
+ + v(held3)*ramp(750n)/8 + v(held4)*ramp(950n)/16)
bvinp vinp 0 v = {vcm} + v(x)/2
bvinn vinn 0 v = {vcm} - v(x)/2

* Each period's input is read at 99 ns, and its decision and residue at 190 ns. The trip point
* lies between the least input decided high (above) and the greatest decided low (below). Each
* branch's residue is extrapolated from its input to the far edge of that bracket with a slope of
* 2, more than the stage gain, so the peak is on the safe side. The branch decided high must
* end at -0.9 of the carry residue (C1/(C2 + C3) Vref) or below, and the branch decided low at +0.9 of it
* or above, because the magnitude alone also passes a dead stage or swapped reference gating. A
* search that never brackets the trip point, a branch that ends short or on the wrong side, or a
* run that stops early prints no figure.

* Integrate by gear, because the trapezoidal method stopped on a timestep too small at PHI2 of the
* last period with C3 deleted, at tt with the mismatch of seed 6
.option method=gear
.control
set num_threads=1
set numdgt=7
tran 0.1n 1200n 0 0.2n
let tstop = time[length(time)-1]
let vd = v(voutp) - v(voutn)
let vref = v(refp) - v(refn)

* Read every period's input, decision and residue
let cycles = 6
let inputs = vector(cycles)
let decisions = vector(cycles)
let residues = vector(cycles)
let k = 0
while k lt cycles
  let t_input = 200e-9*k + 99e-9
  let t_residue = 200e-9*k + 190e-9
  meas tran x_at find v(x) at=$&t_input
  meas tran d_at find v(d) at=$&t_residue
  meas tran r_at find vd at=$&t_residue
  meas tran ref_at find vref at=$&t_residue
  let inputs[k] = x_at
  let decisions[k] = d_at gt v(vdd)[0]/2
  let residues[k] = r_at/ref_at
  let x_mv = 1000*x_at
  let decided = decisions[k]
  let residue = residues[k]
  echo "period $&k: input $&x_mv mV, D $&decided, residue $&residue Vref"
  let k = k + 1
end

* Bracket the trip point
let above = 1
let below = -1
let found_above = 0
let found_below = 0
let k = 0
while k lt cycles
  if decisions[k] eq 1
    if inputs[k] lt above
      let above = inputs[k]
      let end_above_vref = residues[k]
      let found_above = 1
    end
  else
    if inputs[k] gt below
      let below = inputs[k]
      let end_below_vref = residues[k]
      let found_below = 1
    end
  end
  let k = k + 1
end

if tstop lt 1199.9e-9
  echo "Error: residue: the transient stopped at $&tstop s instead of 1.2 us, so no figure is printed"
else
  if found_above*found_below eq 0
    echo "Error: residue: the trip point lies outside the search range of +-8 mV, so no figure is printed"
  else
    * Refuse a branch that ends short of 0.9 of the carry residue or on the wrong side
    let bound = 0.9*v(carry_ref)[0]
    let ends_kept = 1
    if end_above_vref gt -bound
      echo "Error: residue: the branch decided high ends at $&end_above_vref Vref, not at -0.869 Vref or below, so no figure is printed"
      let ends_kept = 0
    end
    if end_below_vref lt bound
      echo "Error: residue: the branch decided low ends at $&end_below_vref Vref, not at +0.869 Vref or above, so no figure is printed"
      let ends_kept = 0
    end

    if ends_kept eq 1
      let bracket = abs(above - below)
      let peak_above_vref = -end_above_vref + 2*bracket/vref[0]
      let peak_below_vref = end_below_vref + 2*bracket/vref[0]
      let trip_mv = 1000*(above + below)/2
      let bracket_mv = 1000*bracket
      print trip_mv bracket_mv end_above_vref end_below_vref peak_above_vref peak_below_vref
      let peak_vref = peak_above_vref
      if peak_below_vref gt peak_vref
        let peak_vref = peak_below_vref
      end
      print peak_vref
    end
  end
end
.endc
.end
