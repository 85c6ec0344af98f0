* mx2_devices drain current bench

* Drive every device at 1.0 V of gate and drain voltage, in the drawn cell and in its schematic copy
.param drive = 1.0
vvdd vdd 0 {vdd}
vgn gn 0 {drive}
vgp gp 0 {vdd - drive}

xdrawn d1 gn 0 d2 gn 0 d3 gn 0 d4 gp d5 gp xa xb gp gp vdd vdd 0 mx2_devices
vd1 d1 0 {drive}
vd2 d2 0 {drive}
vd3 d3 0 {drive}
vd4 d4 0 {vdd - drive}
vd5 d5 0 {vdd - drive}
vxa xa 0 {vdd - drive}
vxb xb 0 {vdd - drive}

xcopy r1 gn 0 r2 gn 0 r3 gn 0 r4 gp r5 gp ra rb gp gp vdd vdd 0 mx2_devices_reference
vr1 r1 0 {drive}
vr2 r2 0 {drive}
vr3 r3 0 {drive}
vr4 r4 0 {vdd - drive}
vr5 r5 0 {vdd - drive}
vra ra 0 {vdd - drive}
vrb rb 0 {vdd - drive}

.control
set num_threads=1
set numdgt=7
op

* Compare each device's drain current with its copy's
let drawn = vector(7)
let copy = vector(7)
let drawn[0] = i(vd1)
let drawn[1] = i(vd2)
let drawn[2] = i(vd3)
let drawn[3] = i(vd4)
let drawn[4] = i(vd5)
let drawn[5] = i(vxa)
let drawn[6] = i(vxb)
let copy[0] = i(vr1)
let copy[1] = i(vr2)
let copy[2] = i(vr3)
let copy[3] = i(vr4)
let copy[4] = i(vr5)
let copy[5] = i(vra)
let copy[6] = i(vrb)
let error = abs(drawn/copy - 1)*100
let current_error_pct = vecmax(error)
let copy_ua = abs(copy)*1e6
let least_ua = vecmin(copy_ua)
print least_ua
print copy_ua
print error
print current_error_pct
.endc
.end
