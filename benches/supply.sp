* mx2_stage supply bench: average VDD current over one period in operation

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

* Run the clock of the stage
vphi1 phi1 0 pulse({vdd} 0 96n 0.5n 0.5n 103.5n 200n)
vphi1e phi1e 0 pulse({vdd} 0 94n 0.5n 0.5n 105.5n 200n)
vphi2 phi2 0 pulse(0 {vdd} 100n 0.5n 0.5n 95.5n 200n)

* Alternate the input between +0.3 V and -0.3 V, so D and both reference gates toggle
vinp vinp 0 pulse({vcm+0.15} {vcm-0.15} 198n 1n 1n 199n 400n)
vinn vinn 0 pulse({vcm-0.15} {vcm+0.15} 198n 1n 1n 199n 400n)

* Place the stage and load each output with the next stage's C1 and C2 and its comparator
xstage vinp vinn voutp voutn d refp refn vcm phi1 phi1e phi2 cal dcal pd ibias vdd 0 mx2_stage
xload voutp voutn vcm mx2_output_load

* The VDD current includes the 10 uA that the IBIAS sink draws through the stage's bias diode.
* The average is taken over the third period, after two periods from the operating point.
.control
set num_threads=1
set numdgt=7
tran 0.1n 600n 0 0.5n
let tstop = time[length(time)-1]
if tstop lt 599.9e-9
  echo "Error: supply: the transient stopped at $&tstop s instead of 600 ns, so no figure is printed"
else
  let supply = -i(vvdd)
  meas tran idd_avg avg supply from=400n to=600n
  let idd_ma = idd_avg*1000
  print idd_ma
end
.endc
.end
