* mx2_opamp input pair and load devices, their gm and channel noise at 25 uA

* Supply and temperature
vvdd vdd 0 {vdd}
btemp celsius 0 v=temper
vnin nin 0 dc 0 ac 1
rnin nin 0 1k noisy=0

* Bias the pair device as a diode at DC and hold its gate and drain at AC ground
* The inductor opens the diode above a few hertz, so the drain current's noise flows into vpairm.
xpair pd pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=9.355 nf=1 mult=14 m=14
ipair pd 0 dc 25u
lpair pd pg 1e6
cpairg pg 0 1
vpairm pd pdm dc 0
cpaird pdm 0 1
hpair pairo 0 vpairm 1

* Bias the load device the same way
xload ld lg 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=9.245 nf=1 mult=5 m=5
iload vdd ld dc 25u
lload ld lg 1e6
cloadg lg 0 1
vloadm ld ldm dc 0
cloadd ldm 0 1
hload loado 0 vloadm 1

.control
set num_threads=1
set numdgt=7

* Read the operating points
op
set opplot = $curplot

* Run the drain current noise of each device at 10, 20 and 30 MHz
noise v(pairo) vnin lin 3 10meg 30meg
setplot previous
set pairdensity = $curplot
noise v(loado) vnin lin 3 10meg 30meg
setplot previous
set loaddensity = $curplot

* Form gm and the noise factor S/(4kT gm) at 20 MHz
setplot const
let kelvin = {$opplot}.v(celsius) + 273.15
let gm_pair = {$opplot}.@m.xpair.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm_load = {$opplot}.@m.xload.msky130_fd_pr__nfet_g5v0d10v5[gm]
let cgg_pair_ff = {$opplot}.@m.xpair.msky130_fd_pr__pfet_g5v0d10v5[cgg]*1e15
let gamma_pair = {$pairdensity}.onoise_spectrum[1]^2/(4*1.380649e-23*kelvin*gm_pair)
let gamma_load = {$loaddensity}.onoise_spectrum[1]^2/(4*1.380649e-23*kelvin*gm_load)
let gm_pair_us = gm_pair*1e6
let gm_load_us = gm_load*1e6
print kelvin gm_pair_us gm_load_us cgg_pair_ff gamma_pair gamma_load
.endc
.end
