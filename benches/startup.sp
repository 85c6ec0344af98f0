* mx2_stage startup bench: power-down release with both outputs at VDD and at VSS

* Feed the supply, references, calibration inputs and a fixed input of +0.3 V
.param vcm = 1.5
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vrefp refp 0 {vcm+0.5}
vrefn refn 0 {vcm-0.5}
vcal cal 0 0
vdcal dcal 0 0
vinp vinp 0 {vcm+0.15}
vinn vinn 0 {vcm-0.15}

* Carry the ideal gain and carry residue of the loads view into the control block
vgain gain_ref 0 {mx2_gain}
vcarry carry_ref 0 {mx2_carry}

* Release PD at 0 ns, so the operating point lies in power-down
* Each IBIAS source is off while PD is high, as the bias generator powers down with the stage,
* because a sink left on pulls the opened pin below VSS.
vpd pd 0 pwl(0 {vdd} 0.5n 0)
iiba ibias_a 0 pwl(0 0 0.5n 10u)
iibb ibias_b 0 pwl(0 0 0.5n 10u)

* Run the clock from the release
vphi1 phi1 0 pulse({vdd} 0 96n 0.5n 0.5n 103.5n 200n)
vphi1e phi1e 0 pulse({vdd} 0 94n 0.5n 0.5n 105.5n 200n)
vphi2 phi2 0 pulse(0 {vdd} 100n 0.5n 0.5n 95.5n 200n)

* Put a time point at 190 ns of every period
vread read 0 pulse(0 1 190n 0.5n 0.5n 4n 200n)

* Place copy A, which starts with both outputs at VDD
* Each output is loaded with the next stage's C1 and C2 and its comparator.
xstagea vinp vinn voutp_a voutn_a d_a refp refn vcm phi1 phi1e phi2 cal dcal pd ibias_a vdd 0 mx2_stage
xloada voutp_a voutn_a vcm mx2_output_load

* Place copy B, which starts with both outputs at VSS
xstageb vinp vinn voutp_b voutn_b d_b refp refn vcm phi1 phi1e phi2 cal dcal pd ibias_b vdd 0 mx2_stage
xloadb voutp_b voutn_b vcm mx2_output_load

* Hold the outputs at the rails in the operating point only
* Without uic the start is a DC solution, and every piece of an extracted output net follows the held node.
.ic v(voutp_a)={vdd} v(voutn_a)={vdd} v(voutp_b)=0 v(voutn_b)=0

* The residue of a period is the differential output at 190 ns. A start is valid from the first
* period whose residue, and that of every later period, lies within 0.5 mV of the residue of the
* last period of the run. Its time runs from the start of the PD release to 190 ns of that period.
* A stuck start holds a constant residue (0 V with both outputs at a rail), which that rule alone
* takes as valid. A start whose output common mode in the last period lies more than 0.2 V from
* VCM, or whose residue lies more than 20 mV from the ideal gain x 0.3 V - carry x 1 V (-0.386 V),
* is therefore stuck, and so is a start whose only valid period is the last. A stuck start gets
* the run length and its stuck flag is 1.
* Every test is written as "inside", so a NaN counts as outside.
.option reltol=1e-4 method=gear
.control
set num_threads=1
set numdgt=7
tran 0.5n 2.4u 0 0.5n

* Refuse a run that stopped early, because its last period would not be the end of the run
let tstop = time[length(time)-1]
let reached = tstop ge 2.3999u
if reached eq 0
  echo "Error: startup: the transient stopped at $&tstop s instead of 2.4 us, so no figure is printed"
else

  * Find the IBIAS pins' least distance inside the supply
  let low_a = vecmin(v(ibias_a))
  let low_b = vecmin(v(ibias_b))
  let high_a = vecmin(v(vdd)-v(ibias_a))
  let high_b = vecmin(v(vdd)-v(ibias_b))
  let margin_a = (low_a+high_a-abs(low_a-high_a))/2
  let margin_b = (low_b+high_b-abs(low_b-high_b))/2
  let ibias_margin_v = (margin_a+margin_b-abs(margin_a-margin_b))/2
  print ibias_margin_v

  * Refuse a pin more than 0.1 V outside the supply
  * The opened pin floats up to VDD while PD is high, so a margin of a few microvolts either side
  * of zero is normal there. A junction conducts only some 0.4 V outside the supply.
  let pin_inside = ibias_margin_v ge -0.1
  if pin_inside eq 0
    echo "Error: startup: an IBIAS pin leaves the supply (margin $&ibias_margin_v V), so no figure is printed"
  else

    * Form the residue and the common mode against VCM of each copy
    let rsa = v(voutp_a)-v(voutn_a)
    let rsb = v(voutp_b)-v(voutn_b)
    let cma = (v(voutp_a)+v(voutn_a))/2 - v(vcm)
    let cmb = (v(voutp_b)+v(voutn_b))/2 - v(vcm)
    set tend = "$&tstop"

    * Keep the ideal residue of the charge balance, which the resampled plot does not hold
    let ideal = v(gain_ref)[0]*0.3 - v(carry_ref)[0]*1
    set ideal = "$&ideal"

    * Resample onto a 0.5 ns grid of 400 points a period
    linearize rsa rsb cma cmb
    let periods = 12
    let p = 400
    let at = 380
    if length(time) ne periods*p+1
      echo "Error: startup: the resampled run has the wrong length, so no figure is printed"
    else
      let last = (periods-1)*p+at
      let enda = rsa[last]
      let endb = rsb[last]

      * Find the last period of each copy outside 0.5 mV of its last residue
      let bada = -1
      let badb = -1
      let k = 0
      while k lt periods
        let i = k*p+at
        let ina = abs(rsa[i]-enda) le 0.5e-3
        let inb = abs(rsb[i]-endb) le 0.5e-3
        if ina eq 0
          let bada = k
        end
        if inb eq 0
          let badb = k
        end
        let read_us = time[i]*1e6
        let off_a = (rsa[i]-enda)*1e3
        let off_b = (rsb[i]-endb)*1e3
        echo "startup: period $&k at $&read_us us, residue less the last $&off_a mV from VDD and $&off_b mV from VSS"
        let k = k+1
      end

      * Flag a copy that has not begun or whose only valid period is the last
      let runa = (abs(cma[last]) le 0.2) and (abs(enda-$ideal) le 0.02) and (bada lt periods-2)
      let runb = (abs(cmb[last]) le 0.2) and (abs(endb-$ideal) le 0.02) and (badb lt periods-2)
      let stuck_vdd = 1-runa
      let stuck_vss = 1-runb

      * Give a stuck copy the run length
      let run_us = $tend*1e6
      let firsta = (bada+1)*runa
      let firstb = (badb+1)*runb
      let time_vdd_us = stuck_vdd*run_us+runa*time[firsta*p+at]*1e6
      let time_vss_us = stuck_vss*run_us+runb*time[firstb*p+at]*1e6
      let time_us = (time_vdd_us+time_vss_us+abs(time_vdd_us-time_vss_us))/2
      let residue_vdd_v = enda
      let residue_vss_v = endb
      let cm_vdd_mv = cma[last]*1e3
      let cm_vss_mv = cmb[last]*1e3

      * Refuse two running copies that end on different residues, because the steady state is then undecided
      let agree = abs(enda-endb) le 0.5e-3
      if (runa and runb) and (agree eq 0)
        echo "Error: startup: the two starts end on $&enda V and $&endb V, more than 0.5 mV apart, so no figure is printed"
        print residue_vdd_v residue_vss_v
      else
        print residue_vdd_v residue_vss_v cm_vdd_mv cm_vss_mv stuck_vdd stuck_vss run_us
        print time_vdd_us time_vss_us time_us
      end
    end
  end
end
.endc
.end
