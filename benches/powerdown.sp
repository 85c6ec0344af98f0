* mx2_stage powerdown bench: VDD current with PD high and the IBIAS source off

* Feed the supply, references and calibration inputs
.param vcm = 1.5
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vrefp refp 0 {vcm+0.5}
vrefn refn 0 {vcm-0.5}
vcal cal 0 0
vdcal dcal 0 0

* Run one period, then assert PD, stop the clock and turn the IBIAS source off at 200 ns,
* as the bias generator powers down with the stage. The period leaves the comparator's latches
* in a decided state, as they are when PD is asserted in use.
vpd pd 0 pwl(0 0 200n 0 201n {vdd})
iib ibias 0 pwl(0 10u 200n 10u 201n 0)
vphi1 phi1 0 pwl(0 {vdd} 96n {vdd} 96.5n 0)
vphi1e phi1e 0 pwl(0 {vdd} 94n {vdd} 94.5n 0)
vphi2 phi2 0 pwl(0 0 100n 0 100.5n {vdd} 196n {vdd} 196.5n 0)
vinp vinp 0 {vcm+0.15}
vinn vinn 0 {vcm-0.15}

* Place the stage and load each output as in operation
xstage vinp vinn voutp voutn d refp refn vcm phi1 phi1e phi2 cal dcal pd ibias vdd 0 mx2_stage
xload voutp voutn vcm mx2_output_load

* The current is averaged over the last 100 ns of 1.2 us. The opened IBIAS pin must lie between
* VSS and VDD over that time, or a junction conducts and the figure is not printed.
* ibias_margin_v is its least distance to the nearer rail.
.control
set num_threads=1
set numdgt=7
tran 0.1n 1200n 0 1n
let tstop = time[length(time)-1]
if tstop lt 1199.9e-9
  echo "Error: powerdown: the transient stopped at $&tstop s instead of 1.2 us, so no figure is printed"
else
  let supply = -i(vvdd)
  meas tran idd_early avg supply from=700n to=800n
  meas tran idd_late avg supply from=1100n to=1200n
  meas tran pin_low min v(ibias) from=1100n to=1200n
  meas tran pin_high max v(ibias) from=1100n to=1200n
  meas tran rail min v(vdd) from=1100n to=1200n
  let ibias_margin_v = pin_low
  if rail - pin_high lt ibias_margin_v
    let ibias_margin_v = rail - pin_high
  end
  let idd_early_ua = idd_early*1e6
  print ibias_margin_v idd_early_ua
  if ibias_margin_v lt 0
    echo "Error: powerdown: the IBIAS pin leaves the supply (from $&pin_low V to $&pin_high V)"
  else
    let idd_ua = idd_late*1e6
    print idd_ua
  end
end
.endc
.end
