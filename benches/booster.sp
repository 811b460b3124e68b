mikrosettle booster loops, amplification phase
* The core sits in the stage's own network with every loop closed. A test current into each folding node
* gives its impedance twice, once as it is and once with that side's cascode gate held for AC by a capacitor
* of 1 F, which leaves the operating point alone. The booster's return ratio is the ratio of the two less one.

.param iref_scale=1 t3=0 t2=1 t1=1 t0=0
.param ifp=0 ifn=0 holdp=1e-18 holdn=1e-18
.include spice/core.spice
.include benches/fixture/supplies.spice
.include benches/fixture/nextstage.spice

* static phases, p2 asserted
vp1 p1_src 0 0
rp1 p1_src P1 50
vp1d p1d_src 0 0
rp1d p1d_src P1D 50
vp2 p2_src 0 {vdd}
rp2 p2_src P2 50
vp2n p2n_src 0 0
rp2n p2n_src P2B 50

* inputs at their common mode
vinp inp_src 0 {vdd/2}
rinp inp_src INP 100
vinn inn_src 0 {vdd/2}
rinn inn_src INN 100

* core with both loops closed, as in the stage
xcore VDD VSS VDDX VSSX SP SN OUTP OUTN CMC CMC VCMO VBP VBPC VBN VBB VBCM ISRE C1 C1B C2 C2B core

* the stage around the core
.include spice/stage_network.spice

* next-stage loads
xloadp OUTP VCMI P2 P2B VDD VSS nextstage
xloadn OUTN VCMI P2 P2B VDD VSS nextstage

* test currents into the folding nodes
iinjp 0 xcore.xota.fp dc 0 ac {ifp}
iinjn 0 xcore.xota.fn dc 0 ac {ifn}

* AC holds on the cascode gates, 1 aF until a dead run raises them
choldp xcore.xota.gp 0 {holdp}
choldn xcore.xota.gn 0 {holdn}

* Hold each DC-floating node at its p2 value through 1 GH, open from a few hertz up, as in the loop bench.
vsumdc sum_dc 0 0.3
lsp SP sum_dc 1G
lsn SN sum_dc 1G
vbotdc bot_dc 0 {vdd/2}
lbp BP bot_dc 1G
lbn BN bot_dc 1G
ecmdc cm_dc 0 vol='v(VBCM) + (v(OUTP) + v(OUTN))/2 - v(VCMO)'
lcm CMC cm_dc 1G

* temperature as a node voltage, for the saturation limits
btemp temperature 0 v=temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu=0

* operating point
op
print all > booster_op.txt

* P side, as it is and with GP held
alterparam ifp=1
reset
ac dec 40 1k 10g
let z = v(xcore.xota.fp)
wrdata booster_p_closed.txt z
alterparam holdp=1
reset
ac dec 40 1k 10g
let z = v(xcore.xota.fp)
wrdata booster_p_dead.txt z

* N side, as it is and with GN held
alterparam ifp=0
alterparam holdp=1e-18
alterparam ifn=1
reset
ac dec 40 1k 10g
let z = v(xcore.xota.fn)
wrdata booster_n_closed.txt z
alterparam holdn=1
reset
ac dec 40 1k 10g
let z = v(xcore.xota.fn)
wrdata booster_n_dead.txt z
.endc
.end
