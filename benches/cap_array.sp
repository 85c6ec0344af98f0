* mx2_cap_array capacitance bench

* Hold every port at AC ground, so each AC current is one coupling
* The summing nodes sit at mid-supply, as the op-amp inputs do.
.param vsum = {vdd/2}
xarray sump sumn b1p b2p b3p b1n b2n b3n 0 mx2_cap_array
vsump sump 0 dc {vsum} ac 0
vsumn sumn 0 dc {vsum} ac 0
vb1p b1p 0 dc 0 ac 0
vb2p b2p 0 dc 0 ac 0
vb3p b3p 0 dc 0 ac 0
vb1n b1n 0 dc 0 ac 0
vb2n b2n 0 dc 0 ac 0
vb3n b3n 0 dc 0 ac 0

* Reference unit, drawn as in the array
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
vunit unit 0 dc 0 ac 0

.control
set num_threads=1
set numdgt=7
let w = 2*pi*1e6

* Drive one port a run; the runs are the plots ac1 to ac9
foreach port vunit vb1p vb2p vb3p vb1n vb2n vb3n vsump vsumn
  alter $port acmag=1
  ac lin 1 1e6 1e6
  let to_unit = abs(i(vunit))/w*1e15
  let to_sump = abs(i(vsump))/w*1e15
  let to_sumn = abs(i(vsumn))/w*1e15
  alter $port acmag=0
end

* Read each bottom plate's coupling to both summing nodes
let unit_ff = ac1.to_unit
let c1p_ff = ac2.to_sump
let c2p_ff = ac3.to_sump
let c3p_ff = ac4.to_sump
let c1n_ff = ac5.to_sumn
let c2n_ff = ac6.to_sumn
let c3n_ff = ac7.to_sumn
let c1_cross_ff = (ac2.to_sumn + ac5.to_sump)/2
let c2_cross_ff = (ac3.to_sumn + ac6.to_sump)/2
let c3_cross_ff = (ac4.to_sumn + ac7.to_sump)/2

* Take what each summing node sees beyond its own plates
let sump_parasitic_ff = ac8.to_sump - c1p_ff - c2p_ff - c3p_ff
let sumn_parasitic_ff = ac9.to_sumn - c1n_ff - c2n_ff - c3n_ff

* Form the differential capacitors and the stage gain they give
let c1_diff_ff = (c1p_ff + c1n_ff)/2 - c1_cross_ff
let c2_diff_ff = (c2p_ff + c2n_ff)/2 - c2_cross_ff
let c3_diff_ff = (c3p_ff + c3n_ff)/2 - c3_cross_ff
let gain_diff = (c1_diff_ff + c2_diff_ff)/(c2_diff_ff + c3_diff_ff)
let c1_over_c2_ppm = (c1_diff_ff/c2_diff_ff - 1)*1e6

print unit_ff c1p_ff c2p_ff c3p_ff c1n_ff c2n_ff c3n_ff
print c1_cross_ff c2_cross_ff c3_cross_ff sump_parasitic_ff sumn_parasitic_ff
print c1_diff_ff c2_diff_ff c3_diff_ff gain_diff c1_over_c2_ppm
.endc
.end
