* mx2_stage input-referred noise from the op-amp's own noise and the switches as resistors

* Supplies, references and power-down
.param vcm = 1.5
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vrefp refp 0 dc {vcm+0.5} ac 1
vrefn refn 0 {vcm-0.5}
vpd pd 0 0

* Read the corner's temperature
btemp celsius 0 v=temper

* Measure one MIM unit of the kit
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1

* Measure C1, C2 and C3 of one side, each from its own bottom plate
vmsum msum 0 dc 0 ac 1
xmcap msum 0 mc1 mc2 mc3 0 0 0 mx2_capacitors
vmc1 mc1 0 dc 0
vmc2 mc2 0 dc 0
vmc3 mc3 0 dc 0

* Measure each switch of the kit at its node voltage, both ends at the same level
* The copies draw each switch as a resistor of the measured value, because the kit gives a
* fully-on nfet_g5v0d10v5 negative thermal noise.
vmunity munity 0 dc {vcm} ac 1
xmunity munity munityb vdd 0 vdd 0 mx2_unity_switch
vmunityb munityb 0 dc {vcm}
vminput minput 0 dc {vcm} ac 1
xminput minput minputb vdd 0 vdd 0 mx2_input_switch
vminputb minputb 0 dc {vcm}
vmrefp mrefp 0 dc {vcm+0.5} ac 1
xmrefp mrefp mrefpb vdd 0 vdd 0 mx2_reference_switch
vmrefpb mrefpb 0 dc {vcm+0.5}
vmrefn mrefn 0 dc {vcm-0.5} ac 1
xmrefn mrefn mrefnb vdd 0 vdd 0 mx2_reference_switch
vmrefnb mrefnb 0 dc {vcm-0.5}
vmfeedback2 mfeedback2 0 dc {vcm} ac 1
xmfeedback2 mfeedback2 mfeedback2b vdd 0 vdd 0 mx2_feedback_c2_switch
vmfeedback2b mfeedback2b 0 dc {vcm}
vmfeedback3 mfeedback3 0 dc {vcm} ac 1
xmfeedback3 mfeedback3 mfeedback3b vdd 0 vdd 0 mx2_feedback_c3_switch
vmfeedback3b mfeedback3b 0 dc {vcm}
vmsample3 msample3 0 dc {vcm} ac 1
xmsample3 msample3 msample3b vdd 0 vdd 0 mx2_c3_sample_switch
vmsample3b msample3b 0 dc {vcm}

* Sample-phase copy with PHI1 high
vphi1s sphi1 0 {vdd}
vphi2s sphi2 0 0
iibs sibias 0 dc 10u
xsample ssumn ssump soutp soutn vcm sphi1 sphi2 pd sibias vdd 0 mx2_opamp

* Tie each output to its own summing node through the unity-gain switch
* Every switch of this copy is noiseless, because the sampled term covers their noise.
rsup soutp squp 100 noisy=0
vsqp squp ssump dc 0
rsun soutn squn 100 noisy=0
vsqn squn ssumn dc 0

* Integrate the current into each summing node on 1 pF, so v(sqip) is its charge in pC
fsqp 0 sqip vsqp 1
csqp sqip 0 1p
rsqp sqip 0 1e9 noisy=0
fsqn 0 sqin vsqn 1
csqn sqin 0 1p
rsqn sqin 0 1e9 noisy=0

* Capacitor network of the sample phase
xcaps ssump ssumn s1p s2p s3p s1n s2n s3n mx2_capacitors

* Tie C1 and C2 to the input and C3 to VCM through their switches
vsinp sinp vcm dc 0 ac 1
esinn sinn vcm sinp vcm -1
rsi1p s1p sinp 100 noisy=0
rsi2p s2p sinp 100 noisy=0
rsz3p s3p vcm 100 noisy=0
rsi1n s1n sinn 100 noisy=0
rsi2n s2n sinn 100 noisy=0
rsz3n s3n vcm 100 noisy=0

* Load the outputs with the next stage's comparator
xcomparators soutp soutn vcm mx2_comparator_load

* Amplify-phase copy with PHI2 high
vphi1a aphi1 0 0
vphi2a aphi2 0 {vdd}
iiba aibias 0 dc 10u
xamplify asumn asump aoutp aoutn vcm aphi1 aphi2 pd aibias vdd 0 mx2_opamp

* Capacitor network of the amplify phase
xcapa asump asumn a1p a2p a3p a1n a2n a3n mx2_capacitors

* Switch C1 to the references (D = 1) and C2 and C3 to the outputs
rarp a1p refp 100
rarn a1n refn 100
raf2p a2p aoutp 100
raf3p a3p aoutp 100
raf2n a2n aoutn 100
raf3n a3n aoutn 100

* Load the outputs with the next stage's input network and comparator
* The next stage's input switches belong to its own sampled noise, so they are noiseless here.
ranp aoutp anextp 100 noisy=0
rann aoutn anextn 100 noisy=0
xnexta anextp anextn vcm mx2_next_input
xcomparatora aoutp aoutn vcm mx2_comparator_load

* Give each summing node a DC path to its own output
* The resistors are noiseless and move the feedback factor by less than 1e-3 at 1 MHz,
* where the integrals start. An inductor would not do, because the operating point comes
* from a transient, in which a huge inductor never settles.
rtiep aoutp asump 1e8 noisy=0
rtien aoutn asumn 1e8 noisy=0

* Hold the operating point to 0.1 mV, because the default tolerance lets the ties sit a millivolt off
.option reltol=1e-4

.control
set num_threads=1
set numdgt=7

* Find every operating point by a 3 ms transient
* Newton iteration fails on the op-amp copies at tt and ff_cold, and the transient settles
* the 0.3 ms ties of the amplify copy in ten of their time constants. Each of the four operating
* points of the run took about 7 minutes on the extracted op-amp with a transient of 100 ms.
optran 0 0 0 10u 3m 0

* Read the temperature and the operating points
op
set opplot = $curplot

* Measure the MIM unit, the capacitors and the switches at 1 MHz
ac lin 1 1meg 1meg
set acplot = $curplot

* Mark every quantity unformed before reading it
setplot const
let kelvin = -1
let unit_f = -1
let c1_f = -1
let c2_f = -1
let c3_f = -1
let unity_ohm = -1
let input_ohm = -1
let refp_ohm = -1
let refn_ohm = -1
let feedback_c2_ohm = -1
let feedback_c3_ohm = -1
let c3_sample_ohm = -1
let sample_cm_v = -1
let amplify_cm_v = -1
let sample_offset_v = -1
let amplify_offset_v = -1
let amplify_tie_v = -1
let charge_power = -1
let amplify_power = -1
let switch_power = -1
let fit = 1

* Read the temperature, the unit, the capacitors and the switches
let kelvin = {$opplot}.v(celsius) + 273.15
let unit_f = abs(imag({$acplot}.i(vunit)))/(2*pi*1meg)
let c1_f = abs(imag({$acplot}.i(vmc1)))/(2*pi*1meg)
let c2_f = abs(imag({$acplot}.i(vmc2)))/(2*pi*1meg)
let c3_f = abs(imag({$acplot}.i(vmc3)))/(2*pi*1meg)
let unity_ohm = 1/abs(real({$acplot}.i(vmunityb)))
let input_ohm = 1/abs(real({$acplot}.i(vminputb)))
let refp_ohm = 1/abs(real({$acplot}.i(vmrefpb)))
let refn_ohm = 1/abs(real({$acplot}.i(vmrefnb)))
let feedback_c2_ohm = 1/abs(real({$acplot}.i(vmfeedback2b)))
let feedback_c3_ohm = 1/abs(real({$acplot}.i(vmfeedback3b)))
let c3_sample_ohm = 1/abs(real({$acplot}.i(vmsample3b)))
let unit_ff = unit_f*1e15
let c1_ff = c1_f*1e15
let c2_ff = c2_f*1e15
let c3_ff = c3_f*1e15
print kelvin unit_ff c1_ff c2_ff c3_ff
print unity_ohm input_ohm refp_ohm refn_ohm feedback_c2_ohm feedback_c3_ohm c3_sample_ohm

* Check that each copy sits at its operating point
let sample_cm_v = ({$opplot}.v(soutp) + {$opplot}.v(soutn))/2
let amplify_cm_v = ({$opplot}.v(aoutp) + {$opplot}.v(aoutn))/2
let sample_offset_v = {$opplot}.v(soutp) - {$opplot}.v(soutn)
let amplify_offset_v = {$opplot}.v(aoutp) - {$opplot}.v(aoutn)
let amplify_tie_v = max(abs({$opplot}.v(asump) - {$opplot}.v(aoutp)), abs({$opplot}.v(asumn) - {$opplot}.v(aoutn)))
print sample_cm_v amplify_cm_v sample_offset_v amplify_offset_v amplify_tie_v
let vcm_v = {$opplot}.v(vcm)
if abs(sample_cm_v - vcm_v) lt 0.1
else
  echo "Error: noise: the sample copy's output common mode is $&sample_cm_v V, not within 0.1 V of VCM"
  let fit = 0
end
if abs(amplify_cm_v - vcm_v) lt 0.1
else
  echo "Error: noise: the amplify copy's output common mode is $&amplify_cm_v V, not within 0.1 V of VCM"
  let fit = 0
end
if max(abs(sample_offset_v), abs(amplify_offset_v)) lt 0.01
else
  echo "Error: noise: an output pair sits $&sample_offset_v V and $&amplify_offset_v V apart, not within 10 mV"
  let fit = 0
end
if amplify_tie_v lt 0.002
else
  echo "Error: noise: the amplify copy's summing nodes sit $&amplify_tie_v V from their outputs, so its operating point has not settled"
  let fit = 0
end
foreach quantity kelvin unit_f c1_f c2_f c3_f unity_ohm input_ohm refp_ohm refn_ohm feedback_c2_ohm feedback_c3_ohm c3_sample_ohm
  if $quantity gt 0
  else
    echo "Error: noise: $quantity could not be measured"
    let fit = 0
  end
end

* Stop before the noise runs unless every measurement held
if fit eq 0
  echo "Error: noise: a measurement of the deck failed, so no term is formed"
  quit 1
end

* Place the measured switches in both copies
alter rsup = unity_ohm
alter rsun = unity_ohm
alter rsi1p = input_ohm
alter rsi2p = input_ohm
alter rsi1n = input_ohm
alter rsi2n = input_ohm
alter rsz3p = c3_sample_ohm
alter rsz3n = c3_sample_ohm
alter rarp = refp_ohm
alter rarn = refn_ohm
alter raf2p = feedback_c2_ohm
alter raf2n = feedback_c2_ohm
alter raf3p = feedback_c3_ohm
alter raf3n = feedback_c3_ohm
alter ranp = input_ohm
alter rann = input_ohm

* Run the sample copy for the charge on its summing nodes
* Start the integrals at 1 MHz. The offset storage cancels the op-amp noise that both phases
* share below about 1 MHz, because the two sampling instants are 100 ns apart.
noise v(sqip,sqin) vsinp dec 100 1meg 100g 1
set sampleplot = $curplot

* Run the amplify copy for the voltage that the next stage samples
noise v(anextp,anextn) vrefp dec 100 1meg 100g 1
set amplifyplot = $curplot
setplot const

* Form the powers of the charge (C^2) and of the next stage's voltage (V^2)
* The op-amp's part of the amplify run is its total less the reference and feedback switches.
let charge_power = ({$sampleplot}.onoise_total*1p)^2
let switch_power = {$amplifyplot}.onoise_total_rarp^2 + {$amplifyplot}.onoise_total_rarn^2
let switch_power = switch_power + {$amplifyplot}.onoise_total_raf2p^2 + {$amplifyplot}.onoise_total_raf2n^2
let switch_power = switch_power + {$amplifyplot}.onoise_total_raf3p^2 + {$amplifyplot}.onoise_total_raf3n^2

* Refuse an amplify plot without switch noise, which would be the sample run's plot again
if switch_power gt 0
  let amplify_power = {$amplifyplot}.onoise_total^2 - switch_power
else
  echo "Error: noise: the amplify run left no switch noise, so it did not run"
  let switch_power = -1
end

* Refer each term to the input
* C1 + C2 turns a sampled charge into the input voltage that would have placed it there, and
* the stage gain (C1 + C2)/(C2 + C3) turns the next stage's voltage back into the input. The
* switches of the sample phase leave kT (C1 + C2 + C3) of charge power on each summing node.
let boltzmann = 1.380649e-23
let sum_f = c1_f + c2_f
let gain = (c1_f + c2_f)/(c2_f + c3_f)
let sampled_power = 2*boltzmann*kelvin*(c1_f + c2_f + c3_f)/sum_f^2
let phi1_power = charge_power/sum_f^2
let amplify_opamp_power = amplify_power/gain^2
let switch_term_power = switch_power/gain^2

* Print each term that could be formed, and the total only when all could
let formed = 0
if sampled_power ge 0
  let sampled_uv = sqrt(sampled_power)*1e6
  print sampled_uv
  let formed = formed + 1
else
  echo "Error: noise: the sampled term could not be formed (its power is $&sampled_power V^2)"
end
if phi1_power ge 0
  let phi1_opamp_uv = sqrt(phi1_power)*1e6
  print phi1_opamp_uv
  let formed = formed + 1
else
  echo "Error: noise: the PHI1 op-amp term could not be formed (its power is $&phi1_power V^2)"
end
if amplify_opamp_power ge 0
  let amplify_opamp_uv = sqrt(amplify_opamp_power)*1e6
  print amplify_opamp_uv
  let formed = formed + 1
else
  echo "Error: noise: the amplify op-amp term could not be formed (its power is $&amplify_opamp_power V^2)"
end
if switch_term_power ge 0
  let switch_uv = sqrt(switch_term_power)*1e6
  print switch_uv
  let formed = formed + 1
else
  echo "Error: noise: the switch term could not be formed (its power is $&switch_term_power V^2)"
end

* Fail unless all 4 terms were formed
if formed eq 4
  let input_uv = sqrt(sampled_power + phi1_power + amplify_opamp_power + switch_term_power)*1e6
  print input_uv
  echo "noise: all 4 terms formed"
else
  echo "Error: noise: not every term was formed"
  quit 1
end
.endc
.end
