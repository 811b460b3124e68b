mikrosettle input-referred noise, an estimate from .noise
* ngspice has no periodic noise analysis and its devices are silent in transient, so each phase is run
* as a static .noise and the frozen and transferred parts are added by tcl/measure_noise.tcl.

.param iref_scale=1 t3=0 t2=1 t1=1 t0=0
.param p1on=0 nac=1 probe=0
.param cnode=3.5p csample=2p cfeed=1p
.include spice/stage.spice
.include benches/fixture/nextstage.spice
.include benches/fixture/supplies.spice
.include benches/fixture/dut.spice

* static phases, p1 or p2 asserted
vp1 p1_src 0 {p1on*vdd}
rp1 p1_src P1 50
vp1d p1d_src 0 {p1on*vdd}
rp1d p1d_src P1D 50
vp2 p2_src 0 {(1-p1on)*vdd}
rp2 p2_src P2 50
vp2n p2n_src 0 {p1on*vdd}
rp2n p2n_src P2B 50

* inputs at their common mode
vinp inp_src 0 dc {vdd/2} ac {nac}
rinp inp_src INP 100
vinn inn_src 0 {vdd/2}
rinn inn_src INN 100

* Hold each DC-floating node at its p2 value through 1 TH. The inductors must stay open down to the 1 Hz
* end of the sweep, where the summing node's own 3.5 pF is 45 Gohm.
vsumdc sum_dc 0 0.3
lsp xdut.sp sum_dc 1T
lsn xdut.sn sum_dc 1T
vbotdc bot_dc 0 {vdd/2}
lbp xdut.bp bot_dc 1T
lbn xdut.bn bot_dc 1T
ecmdc cm_dc 0 vol='v(xdut.vbcm) + (v(OUTP) + v(OUTN))/2 - v(VCMO)'
lcm xdut.cmc cm_dc 1T

* temperature as a node voltage, for the saturation limits
btemp temperature 0 v=temper

* Size Cs and Cf from their own units at this corner's capacitance, beside the stage
vcs cs_top 0 dc 0 ac 1
xcs1 cs_top 0 capunit
xcs2 cs_top 0 capunit
xcs3 cs_top 0 capunit
xcs4 cs_top 0 capunit
xcs5 cs_top 0 capunit
xcs6 cs_top 0 capunit
xcs7 cs_top 0 capunit
xcs8 cs_top 0 capunit
vcf cf_top 0 dc 0 ac 1
xcf1 cf_top 0 capunit
xcf2 cf_top 0 capunit
xcf3 cf_top 0 capunit
xcf4 cf_top 0 capunit

* differential probe current into the summing nodes, for their capacitance in p1
iprp 0 xdut.sp dc 0 ac {probe/2}
iprn 0 xdut.sn dc 0 ac {-probe/2}

* Charge on the summing nodes over Cs, the differential input that p2 transfers. SP carries Cs from BN and
* Cf from OUTN, SN carries Cs from BP and Cf from OUTP. The bottom plates and outputs are counted because
* their noise moves the charge without moving the summing nodes.
bcharge charge 0 v = (cnode*(v(xdut.sp) - v(xdut.sn)) - csample*(v(xdut.bn) - v(xdut.bp)) - cfeed*(v(OUTN) - v(OUTP))) / csample

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu=0
echo "noise: an estimate from .noise of each phase"

* operating point in p2, every node for the checks of tcl/measure_loop.tcl
op
print all > noise_op.txt

* Integrate from 1 Hz to 10 GHz. The next stage samples the whole output noise spectrum, which the closed
* loop ends near 100 MHz, so the top is far enough. The bottom is 1 Hz, a record of one second, because the
* p1 reset ties the summing nodes to VCMI rather than to the amplifier's input, so nothing cancels the
* amplifier's own low-frequency noise and its flicker part grows with the record as ln(f_loop/f_low).
* The open p1 switches' noise current on the floating summing nodes rises below 100 Hz here, although the
* p1 reset clears that charge every cycle. Their density is therefore written as well and counted again
* over one p2 afterwards.

* p2: closed-loop output noise, split by source afterwards
noise v(OUTP,OUTN) vinp dec 20 1 10g 1
echo $curplot
print all > noise_p2.txt

* p2: input-referred spectrum, for the datasheet's plot
setplot noise1
wrdata noise_p2_spectrum.txt inoise_spectrum onoise_spectrum

* p2: output-noise density of the open p1 switches, total and flicker
wrdata noise_p2_reset.txt
+ onoise.m.xdut.xstp1.xm1.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xstp1.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf
+ onoise.m.xdut.xstp1.xm2.msky130_fd_pr__pfet_01v8_lvt onoise.m.xdut.xstp1.xm2.msky130_fd_pr__pfet_01v8_lvt.1overf
+ onoise.m.xdut.xstp2.xm1.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xstp2.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf
+ onoise.m.xdut.xstp2.xm2.msky130_fd_pr__pfet_01v8_lvt onoise.m.xdut.xstp2.xm2.msky130_fd_pr__pfet_01v8_lvt.1overf
+ onoise.m.xdut.xstn1.xm1.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xstn1.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf
+ onoise.m.xdut.xstn1.xm2.msky130_fd_pr__pfet_01v8_lvt onoise.m.xdut.xstn1.xm2.msky130_fd_pr__pfet_01v8_lvt.1overf
+ onoise.m.xdut.xstn2.xm1.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xstn2.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf
+ onoise.m.xdut.xstn2.xm2.msky130_fd_pr__pfet_01v8_lvt onoise.m.xdut.xstn2.xm2.msky130_fd_pr__pfet_01v8_lvt.1overf

* capacitor sizes at 1 MHz, with the input's AC drive off
alterparam nac=0
reset
ac lin 1 1meg 1meg
let cs = imag(-i(vcs)) / (2 * pi * 1e6)
let cf = imag(-i(vcf)) / (2 * pi * 1e6)
wrdata noise_caps.txt cs cf
let cs_value = cs
let cf_value = cf
set cs_value = "$&cs_value"
set cf_value = "$&cf_value"

* p1: summing-node capacitance
alterparam p1on=1
alterparam probe=1
reset
ac lin 1 1meg 1meg
let cnode = imag(1 / (v(xdut.sp) - v(xdut.sn))) / (2 * pi * 1e6)
wrdata noise_node.txt cnode
let cnode_value = cnode
set cnode_value = "$&cnode_value"

* p1: noise of the charge that opening the p1 switches freezes
alterparam probe=0
alterparam nac=1
alterparam cnode = $cnode_value
alterparam csample = $cs_value
alterparam cfeed = $cf_value
reset
noise v(charge) vinp dec 20 1 10g 1
echo $curplot
print all > noise_p1.txt
.endc
.end
