* mx2_opamp start-up bench in the sample-phase connection

* Feed the supply, common mode and power-down
vdd vdd 0 {vdd}
vcm vcm 0 1.5
vpd pd 0 0

* Run the CMFB clocks as in the stage
* PHI1 starts high, so the operating point lies in the sample phase. Its later rising edges run
* from 199 ns to 200 ns in each period.
vphi1 phi1 0 pulse({vdd} 0 96n 1n 1n 102n 200n)
vphi2 phi2 0 pulse(0 {vdd} 99n 1n 1n 96n 200n)

* Place copy A, which starts from VDD
xopa inpa inna outpa outna vcm phi1 phi2 pd ibiasa vdd 0 mx2_opamp
iba ibiasa 0 10u
xnetworka inna inpa outpa outna vcm vdd 0 mx2_sample_network

* Place copy B, which starts from VSS
xopb inpb innb outpb outnb vcm phi1 phi2 pd ibiasb vdd 0 mx2_opamp
ibb ibiasb 0 10u
xnetworkb innb inpb outpb outnb vcm vdd 0 mx2_sample_network

* Hold the outputs at the rails in the operating point only
* Without uic the start is a DC solution, and every piece of an extracted output net follows the held node.
.ic v(outpa)={vdd} v(outna)={vdd} v(outpb)=0 v(outnb)=0

* Recovery of a copy is the time after which its output common mode stays within 10 mV,
* and its differential output within 5 mV, of their own waveforms over the last clock period
* (4.8 us to 5 us) at the same phase of the clock. The bands follow the waveform because the
* switched CMFB leaves a ripple of tens of millivolts on the common mode in every period.
* The time printed is the last point of a 0.5 ns grid that lies outside a band.
* A copy has not recovered when the average of its common mode over the last period lies more
* than 0.2 V from VCM, or when it left a band within the last 1 us of the run. Its time is then
* the run length and its stuck flag is 1. Every test is written as "inside", so a NaN counts as outside.
.control
set num_threads=1
tran 0.5n 5u 0 1n

* Form the common mode against VCM and the differential output of each copy
let cma = (v(outpa)+v(outna))/2 - v(vcm)
let cmb = (v(outpb)+v(outnb))/2 - v(vcm)
let dfa = v(outpa)-v(outna)
let dfb = v(outpb)-v(outnb)

* Refuse a run that stopped early, because its last period would not be the end of the run
let tstop = time[length(time)-1]
if tstop lt 4.9999u
  echo "opamp_start: the transient stopped at $&tstop s instead of 5 us, so no figure is printed"
else

  * Resample onto a 0.5 ns grid of 400 points a period
  linearize cma cmb dfa dfb
  let periods = 25
  let p = 400
  let rlo = (periods-1)*p
  let rhi = periods*p-1
  let tend = time[length(time)-1]
  if length(time) ne periods*p+1
    echo "opamp_start: the resampled run has the wrong length, so no figure is printed"
  else

    * Compare every earlier period with the last one
    let lasta = 0
    let lastb = 0
    let k = 0
    while k lt periods-1
      let lo = k*p
      let hi = lo+p-1
      let ina = (abs(cma[lo,hi]-cma[rlo,rhi]) le 0.010) and (abs(dfa[lo,hi]-dfa[rlo,rhi]) le 0.005)
      let inb = (abs(cmb[lo,hi]-cmb[rlo,rhi]) le 0.010) and (abs(dfb[lo,hi]-dfb[rlo,rhi]) le 0.005)
      if vecmin(ina) lt 1
        let lasta = vecmax(time[lo,hi]*(1-ina))
      end
      if vecmin(inb) lt 1
        let lastb = vecmax(time[lo,hi]*(1-inb))
      end
      let k = k+1
    end

    * Flag a copy far from VCM or still moving in the last 1 us
    let cm_vdd_mv = mean(cma[rlo,rhi])*1e3
    let cm_vss_mv = mean(cmb[rlo,rhi])*1e3
    let stuck_vdd = 1-((abs(cm_vdd_mv) le 200) and (lasta lt tend-1u))
    let stuck_vss = 1-((abs(cm_vss_mv) le 200) and (lastb lt tend-1u))

    * Give a copy that has not recovered the run length
    let run_ns = tend*1e9
    let recover_vdd_ns = stuck_vdd*run_ns+(1-stuck_vdd)*lasta*1e9
    let recover_vss_ns = stuck_vss*run_ns+(1-stuck_vss)*lastb*1e9
    let recover_ns = (recover_vdd_ns+recover_vss_ns+abs(recover_vdd_ns-recover_vss_ns))/2
    print recover_vdd_ns recover_vss_ns recover_ns stuck_vdd stuck_vss run_ns cm_vdd_mv cm_vss_mv
  end
end
.endc
.end
