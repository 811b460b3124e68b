mikrosettle loop gain, amplification phase
* The core is placed here with both loops open at its ports, inside the stage's own network. Tian injection
* at the summing-node ports gives the differential loop and between CMCO and CMC the common-mode loop.

.param iref_scale=1 t3=0 t2=1 t1=1 t0=0
.param dv=0 di=0 cv=0 ci=0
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

* core with its summing-node and common-mode ports apart; SPO, SNO and CMC are on the amplifier side
xcore VDD VSS VDDX VSSX SPO SNO OUTP OUTN CMC CMCO VCMO VBP VBPC VBN VBB VBCM ISRE C1 C1B C2 C2B core

* differential injection
vinjp SPO SP dc 0 ac {dv/2}
vinjn SNO SN dc 0 ac {-dv/2}
iinjp 0 SP dc 0 ac {di/2}
iinjn 0 SN dc 0 ac {-di/2}

* common-mode injection
vinjc CMC CMCO dc 0 ac {cv}
iinjc 0 CMCO dc 0 ac {ci}

* the stage around the core
.include spice/stage_network.spice

* next-stage loads
xloadp OUTP VCMI P2 P2B VDD VSS nextstage
xloadn OUTN VCMI P2 P2B VDD VSS nextstage

* Hold each DC-floating node at its p2 value through 1 GH, open from a few hertz up. The CMFB control node
* gets the level that the switched-capacitor CMFB settles to, so the output common mode is the stage's own.
vsumdc sum_dc 0 0.3
lsp SP sum_dc 1G
lsn SN sum_dc 1G
vbotdc bot_dc 0 {vdd/2}
lbp BP bot_dc 1G
lbn BN bot_dc 1G
ecmdc cm_dc 0 vol='v(VBCM) + (v(OUTP) + v(OUTN))/2 - v(VCMO)'
lcm CMCO cm_dc 1G

* temperature as a node voltage, for the saturation limits
btemp temperature 0 v=temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu=0

* operating point, every node for the checks of tcl/measure_loop.tcl
op
print all > loop_op.txt

* differential loop, voltage then current injection
alterparam dv=1
reset
ac dec 20 100 10g
let va = v(SP) - v(SN)
let vb = v(SPO) - v(SNO)
let vo = v(OUTP) - v(OUTN)
wrdata loop_dm_v.txt va vb vo
alterparam dv=0
alterparam di=1
reset
ac dec 20 100 10g
let ib = i(vinjn) - i(vinjp)
let ia = 1 + i(vinjp) - i(vinjn)
wrdata loop_dm_i.txt ia ib

* common-mode loop, voltage then current injection
alterparam di=0
alterparam cv=1
reset
ac dec 20 100 10g
let va = v(CMCO)
let vb = v(CMC)
wrdata loop_cm_v.txt va vb
alterparam cv=0
alterparam ci=1
reset
ac dec 20 100 10g
let ib = -i(vinjc)
let ia = 1 + i(vinjc)
wrdata loop_cm_i.txt ia ib
.endc
.end
