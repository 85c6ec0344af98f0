* Behavioural mx2_devices and its schematic copy, each device a fixed current

.param base = 100u e1 = 0 e2 = 0 e3 = 0 e4 = 0 e5 = 0 e6 = 0 e7 = 0

* Scale each drawn device's current by its error
.subckt mx2_devices D1 G1 S1 D2 G2 S2 D3 G3 S3 D4 G4 D5 G5 XA XB INP INN TAIL VDD VSS
b1 D1 S1 i = {base*(1 + e1)}
b2 D2 S2 i = {base*(1 + e2)}
b3 D3 S3 i = {base*(1 + e3)}
b4 VDD D4 i = {base*(1 + e4)}
b5 VDD D5 i = {base*(1 + e5)}
b6 TAIL XA i = {base*(1 + e6)}
b7 TAIL XB i = {base*(1 + e7)}
.ends

* Keep the copy's currents at the base
.subckt mx2_devices_reference D1 G1 S1 D2 G2 S2 D3 G3 S3 D4 G4 D5 G5 XA XB INP INN TAIL VDD VSS
b1 D1 S1 i = {base}
b2 D2 S2 i = {base}
b3 D3 S3 i = {base}
b4 VDD D4 i = {base}
b5 VDD D5 i = {base}
b6 TAIL XA i = {base}
b7 TAIL XB i = {base}
.ends
