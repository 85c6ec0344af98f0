* mx2_opamp AC bench in the amplify and unity-gain connections

* Supplies, references and power-down
.param vcm = 1.5
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vrefp refp 0 {vcm+0.5}
vrefn refn 0 {vcm-0.5}
vpd pd 0 0

* Amplify copy with PHI2 high
vphi1a aphi1 0 0
vphi2a aphi2 0 {vdd}
iiba aibias 0 dc 10u
xamplify ainp ainn aoutp aoutn vcm aphi1 aphi2 pd aibias vdd 0 mx2_opamp

* Inject at the op-amp inputs for its own gain
* The outputs then drive the network as in operation, so the ratio of output
* to input is the loaded gain. Ratios from the Tian runs include the injection.
vgainp ainn asump dc 0 ac 0
vgainn ainp asumn dc 0 ac 0 180

* Break the loop at the outputs (Tian's series voltage and shunt current)
vtianap aresp aoutp dc 0 ac 0
vtianan aresn aoutn dc 0 ac 0 180
itianap 0 aoutp dc 0 ac 0
itianan 0 aoutn dc 0 ac 0 180

* Capacitor network of the amplify phase, C1 on the references and C2 and C3 on the outputs
xnetworka asump asumn aresp aresn refp refn vdd 0 mx2_amplify_network

* Load the outputs with the next stage's input network, sampling, and its comparator
xnexta aresp aresn vcm vcm vcm vcm vcm vdd 0 0 vdd vdd 0 vdd 0 mx2_next_stage
xcomparatora aresp aresn vcm mx2_comparator_load

* Give each summing node a DC path to its own output
* The operating point converges only by ngspice's transient fallback, in which an inductor's
* current cannot build, so the ties are resistors of 1 MOhm in the operating point and 1e13 Ohm
* in the AC analyses. A tie of 1e13 Ohm in the operating point left the extracted op-amp's
* summing nodes up to 5.9 mV off their outputs. At 1 Hz the AC ties move the feedback factor
* by about 0.5%, and above 10 Hz by less than 0.1%.
rdcp aresp asump 1e6 ac=1e13
rdcn aresn asumn 1e6 ac=1e13

* Unity-gain copy with PHI1 high
vphi1u uphi1 0 {vdd}
vphi2u uphi2 0 0
iibu uibias 0 dc 10u
xunity usumn usump uoutp uoutn vcm uphi1 uphi2 pd uibias vdd 0 mx2_opamp

* Break the loop at the outputs
vtianup uresp uoutp dc 0 ac 0
vtianun uresn uoutn dc 0 ac 0 180
itianup 0 uoutp dc 0 ac 0
itianun 0 uoutn dc 0 ac 0 180

* Capacitor network of the sample phase, each output on its own summing node and every bottom plate on VCM
xnetworku usump usumn uresp uresn vcm vdd 0 mx2_sample_network

* Hold the operating point to 0.1 mV, because the default tolerance lets the ties sit a millivolt off
.option reltol=1e-4

* Solve with KLU, because an operating point of the extracted op-amp, whose every finger is a device
* of its own on a resistor mesh, takes about five times as long with the default sparse solver
.option klu

.control
set num_threads=1
set numdgt=7

* Read the output common mode of the amplify copy
optran 0 0 0 1 1000 0
op
let out_cm_v = (v(aoutp) + v(aoutn))/2
let tie_v = abs(v(asump) - v(aresp))
if abs(v(asumn) - v(aresn)) gt tie_v
  let tie_v = abs(v(asumn) - v(aresn))
end
print out_cm_v tie_v

* Run the op-amp gain (plot ac1)
alter vgainp acmag=1
alter vgainn acmag=1
ac dec 100 1 10g
alter vgainp acmag=0
alter vgainn acmag=0
let opamp_gain = v(aoutp, aoutn)/v(ainp, ainn)

* Run the series voltage injection of both copies (plot ac2)
alter vtianap acmag=1
alter vtianan acmag=1
alter vtianup acmag=1
alter vtianun acmag=1
ac dec 100 1 10g
alter vtianap acmag=0
alter vtianan acmag=0
alter vtianup acmag=0
alter vtianun acmag=0
let tv_amplify = -v(aoutp, aoutn)/v(aresp, aresn)
let tv_unity = -v(uoutp, uoutn)/v(uresp, uresn)

* Run the shunt current injection of both copies (plot ac3)
alter itianap acmag=1
alter itianan acmag=1
alter itianup acmag=1
alter itianun acmag=1
ac dec 100 1 10g

* Form the current loop gains from the currents into the networks
* The differential injection is 2 A, so the op-amp delivers 2 A less than the network takes.
let inetwork_amplify = -i(vtianap) + i(vtianan)
let inetwork_unity = -i(vtianup) + i(vtianun)
let ti_amplify = -(inetwork_amplify - 2)/inetwork_amplify
let ti_unity = -(inetwork_unity - 2)/inetwork_unity

* Combine both into the loop gain, T = (Tv Ti - 1)/(Tv + Ti + 2)
let amplify_loop = (ac2.tv_amplify*ti_amplify - 1)/(ac2.tv_amplify + ti_amplify + 2)
let unity_loop = (ac2.tv_unity*ti_unity - 1)/(ac2.tv_unity + ti_unity + 2)
let opamp_gain = ac1.opamp_gain

* Check that each curve starts above 1 in phase and crosses 1 once
* Index 0 is 1 Hz and index 100 is 10 Hz, at 100 points a decade.
foreach curve opamp_gain amplify_loop unity_loop
  let fit_$curve = 0
  let values = $curve
  let mag_$curve = mag(values)
  let margin_$curve = 180 + cph(values)*180/pi
  let above = mag(values) gt 1
  let last = length(above) - 1
  let crossings = floor(mean(abs(above[1,last] - above[0,last-1]))*last + 0.5)
  let start_re = real(values[0])
  let start_mag = mag(values[0])
  if length(crossings) eq 1
    if start_re le 0
      echo "Error: opamp_ac: $curve is inverted at 1 Hz (its real part is not positive)"
    else
      if start_mag le 1
        echo "Error: opamp_ac: $curve is $&start_mag at 1 Hz, not above 1"
      else
        if crossings eq 1
          let fit_$curve = 1
        else
          if crossings eq 0
            echo "Error: opamp_ac: $curve does not fall to 1 below 10 GHz"
          else
            echo "Error: opamp_ac: $curve crosses 1 $&crossings times, so its margin is undecided"
          end
        end
      end
    end
  else
    echo "Error: opamp_ac: $curve could not be formed"
  end
end

* Check that 1 Hz lies a decade below the dominant pole
let gain_db = db(opamp_gain)
let droop_db = gain_db[0] - gain_db[100]
let fit_dc = 0
if droop_db lt 3
  let fit_dc = 1
else
  echo "Error: opamp_ac: the op-amp gain falls by $&droop_db dB from 1 Hz to 10 Hz, so 1 Hz is not a decade below its dominant pole"
end

* Measure each fit curve and count the figures
let measured = length(op1.out_cm_v)
if fit_dc eq 1
  meas ac dc_gain_db find gain_db at=1
  let measured = measured + length(dc_gain_db)
end
if fit_opamp_gain eq 1
  meas ac ugf_hz when mag_opamp_gain=1 fall=1
  meas ac pm_deg find margin_opamp_gain when mag_opamp_gain=1 fall=1
  let measured = measured + length(ugf_hz) + length(pm_deg)
end
if fit_amplify_loop eq 1
  meas ac loop_crossover_hz when mag_amplify_loop=1 fall=1
  meas ac loop_pm_deg find margin_amplify_loop when mag_amplify_loop=1 fall=1
  let measured = measured + length(loop_crossover_hz) + length(loop_pm_deg)
end
if fit_unity_loop eq 1
  meas ac unity_crossover_hz when mag_unity_loop=1 fall=1
  meas ac unity_pm_deg find margin_unity_loop when mag_unity_loop=1 fall=1
  let measured = measured + length(unity_crossover_hz) + length(unity_pm_deg)
end

* Fail when a summing node has not settled onto its output
let tie_left = op1.tie_v
if tie_left gt 2e-3
  echo "Error: opamp_ac: a summing node sits $&tie_left V from its output, so the operating point has not settled"
  quit 1
end

* Fail unless all 8 figures were measured
if measured eq 8
  echo "opamp_ac: all 8 figures measured"
else
  echo "Error: opamp_ac: not every figure was measured"
  quit 1
end
.endc
.end
