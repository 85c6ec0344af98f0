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

* Solve with KLU, because an operating point of the extracted op-amp, whose every finger is a device
* of its own on a resistor mesh, takes about five times as long with the default sparse solver
.option klu

* Hold the outputs at the rails in the operating point only
* Without uic the start is a DC solution, and every piece of an extracted output net follows the held node.
.ic v(outpa)={vdd} v(outna)={vdd} v(outpb)=0 v(outnb)=0

* Recovery is judged against the last clock period (2.2 us to 2.4 us) at the same phase of the
* clock, because the switched CMFB leaves a ripple of tens of millivolts on the common mode in
* every period. At each point the error is the larger of the common mode's deviation over its
* 10 mV band and the differential output's deviation over its 5 mV band.
* Each period gives its peak error, placed at the latest point within 0.001 of that peak. The
* recovery time lies where the logarithm of the peak, drawn straight from the last period whose
* peak exceeds 1 to the next period, reaches zero, and a next peak below 0.001 counts as 0.001.
* The time therefore follows the waveform smoothly instead of jumping by a period when one
* peak passes the band, and an exponential approach is read exactly.
* A copy has not recovered when its common mode over the last period averages more than 0.2 V
* from VCM, when its differential output there averages more than 50 mV, or when its time lies
* within the last 1 us of the run. Its time is then the run length and its stuck flag is 1.
* Every test of a band is written as "inside", so a NaN counts as outside.
.control
set num_threads=1

* Run 12 periods, so a copy that recovers a little past 1000 ns is not yet in the last 1 us
tran 0.5n 2.4u 0 1n

* Form the common mode against VCM and the differential output of each copy
let cma = (v(outpa)+v(outna))/2 - v(vcm)
let cmb = (v(outpb)+v(outnb))/2 - v(vcm)
let dfa = v(outpa)-v(outna)
let dfb = v(outpb)-v(outnb)

* Refuse a run that stopped early, because its last period would not be the end of the run
let tstop = time[length(time)-1]
if tstop lt 2.3999u
  echo "Error: opamp_start: the transient stopped at $&tstop s instead of 2.4 us, so no figure is printed"
else

  * Resample onto a 0.5 ns grid of 400 points a period
  linearize cma cmb dfa dfb
  let periods = 12
  let p = 400
  let rlo = (periods-1)*p
  let rhi = periods*p-1
  let tend = time[length(time)-1]
  if length(time) ne periods*p+1
    echo "Error: opamp_start: the resampled run has the wrong length, so no figure is printed"
  else

    * Start with no period outside a band and the end of the run as the next peak
    let peaka = 0
    let ata = 0
    let nexta = 0
    let atnexta = time[rhi]
    let opena = 0
    let gooda = 1
    let peakb = 0
    let atb = 0
    let nextb = 0
    let atnextb = time[rhi]
    let openb = 0
    let goodb = 1

    * Find each copy's last period outside a band and the peak of the period after it
    let k = 0
    while k lt periods-1
      let lo = k*p
      let hi = lo+p-1
      let ea = abs(cma[lo,hi]-cma[rlo,rhi])/0.010
      let fa = abs(dfa[lo,hi]-dfa[rlo,rhi])/0.005
      let qa = (ea+fa+abs(ea-fa))/2
      let pka = vecmax(qa)
      let tpka = vecmax(time[lo,hi]*(qa ge pka-0.001))
      if vecmin(qa le 1) lt 1
        let peaka = pka
        let ata = tpka
        let nexta = 0
        let atnexta = time[rhi]
        let opena = 1
        let gooda = pka gt 1
      else
        if opena gt 0
          let nexta = pka
          let atnexta = tpka
          let opena = 0
        end
      end
      let eb = abs(cmb[lo,hi]-cmb[rlo,rhi])/0.010
      let fb = abs(dfb[lo,hi]-dfb[rlo,rhi])/0.005
      let qb = (eb+fb+abs(eb-fb))/2
      let pkb = vecmax(qb)
      let tpkb = vecmax(time[lo,hi]*(qb ge pkb-0.001))
      if vecmin(qb le 1) lt 1
        let peakb = pkb
        let atb = tpkb
        let nextb = 0
        let atnextb = time[rhi]
        let openb = 1
        let goodb = pkb gt 1
      else
        if openb gt 0
          let nextb = pkb
          let atnextb = tpkb
          let openb = 0
        end
      end
      let k = k+1
    end

    * Interpolate the logarithm of the peak between the two periods
    let floor = 0.001
    let nexta = (nexta+floor+abs(nexta-floor))/2
    let nextb = (nextb+floor+abs(nextb-floor))/2
    let crossa = 0
    let crossb = 0
    if peaka gt 1
      let crossa = ata+(atnexta-ata)*ln(peaka)/(ln(peaka)-ln(nexta))
    end
    if peakb gt 1
      let crossb = atb+(atnextb-atb)*ln(peakb)/(ln(peakb)-ln(nextb))
    end

    * Flag a copy far from VCM, latched apart or still moving in the last 1 us
    let cm_vdd_mv = mean(cma[rlo,rhi])*1e3
    let cm_vss_mv = mean(cmb[rlo,rhi])*1e3
    let diff_vdd_mv = mean(dfa[rlo,rhi])*1e3
    let diff_vss_mv = mean(dfb[rlo,rhi])*1e3
    let stuck_vdd = 1-((abs(cm_vdd_mv) le 200) and (abs(diff_vdd_mv) le 50) and (crossa lt tend-1u) and gooda)
    let stuck_vss = 1-((abs(cm_vss_mv) le 200) and (abs(diff_vss_mv) le 50) and (crossb lt tend-1u) and goodb)

    * Give a copy that has not recovered the run length
    let run_ns = tend*1e9
    let recover_vdd_ns = stuck_vdd*run_ns+(1-stuck_vdd)*crossa*1e9
    let recover_vss_ns = stuck_vss*run_ns+(1-stuck_vss)*crossb*1e9
    let recover_ns = (recover_vdd_ns+recover_vss_ns+abs(recover_vdd_ns-recover_vss_ns))/2
    print recover_vdd_ns recover_vss_ns recover_ns stuck_vdd stuck_vss run_ns cm_vdd_mv cm_vss_mv diff_vdd_mv diff_vss_mv
  end
end
.endc
.end
