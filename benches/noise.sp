mikrosettle input-referred noise, an estimate from .noise
* ngspice has no periodic noise analysis and its devices are silent in transient, so each phase is run
* as a static .noise and the frozen and transferred parts are added by tcl/measure_noise.tcl.

.param iref_scale=1 t3=0 t2=1 t1=1 t0=0
.param p1on=0 nac=1
.include benches/fixture/supplies.spice
.include benches/fixture/nextstage.spice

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

* bias and clocks
xbias VDD VSS IREF TRIM3 TRIM2 TRIM1 TRIM0 VBP VBPC VBN VBNC VBCM ISRE bias
xclk VDD VSS P1 P1D P2 C1 C1B C1D C1DB C2 C2B clkbuf

* core with its CMFB control node brought out
.subckt noisecore VDD VSS VDDX VSSX SP SN OUTP OUTN CMC VCMO VBP VBPC VBN VBNC VBCM ISRE C1 C1B C2 C2B
xota VDD VSS SP SN OUTP OUTN CMC VBP VBPC VBN VBNC ota
xsre VDD VSS VDDX VSSX SP SN OUTP OUTN C2 C2B ISRE sre
xcmfb VDD VSS OUTP OUTN CMC VCMO VBCM C1 C1B C2 C2B cmfb
.include spice/core_wires.spice
.ends noisecore
xcore VDD VSS VDDX VSSX SP SN OUTP OUTN CMC VCMO VBP VBPC VBN VBNC VBCM ISRE C1 C1B C2 C2B noisecore

* bottom-plate switches, p1d
xsip1 INP BP C1D C1DB VDD VSS tgate
xsip2 INP BP C1D C1DB VDD VSS tgate
xsin1 INN BN C1D C1DB VDD VSS tgate
xsin2 INN BN C1D C1DB VDD VSS tgate

* sampling capacitors
xcsp1 SP BP capunit
xcsp2 SP BP capunit
xcsp3 SP BP capunit
xcsp4 SP BP capunit
xcsp5 SP BP capunit
xcsp6 SP BP capunit
xcsp7 SP BP capunit
xcsp8 SP BP capunit
xcsn1 SN BN capunit
xcsn2 SN BN capunit
xcsn3 SN BN capunit
xcsn4 SN BN capunit
xcsn5 SN BN capunit
xcsn6 SN BN capunit
xcsn7 SN BN capunit
xcsn8 SN BN capunit

* feedback capacitors
xcfp1 SP OUTN capunit
xcfp2 SP OUTN capunit
xcfp3 SP OUTN capunit
xcfp4 SP OUTN capunit
xcfn1 SN OUTP capunit
xcfn2 SN OUTP capunit
xcfn3 SN OUTP capunit
xcfn4 SN OUTP capunit

* summing-node switches, p1
xstp1 SP VCMI C1 C1B VDD VSS tgate
xstp2 SP VCMI C1 C1B VDD VSS tgate
xstn1 SN VCMI C1 C1B VDD VSS tgate
xstn2 SN VCMI C1 C1B VDD VSS tgate

* bottom-plate short, p2
xsb1 BP BN C2 C2B VDD VSS tgate
xsb2 BP BN C2 C2B VDD VSS tgate

* output short, p1
xso1 OUTP OUTN C1 C1B VDD VSS tgate
xso2 OUTP OUTN C1 C1B VDD VSS tgate
xso3 OUTP OUTN C1 C1B VDD VSS tgate
xso4 OUTP OUTN C1 C1B VDD VSS tgate
.include spice/stage_wires.spice

* next-stage loads
xloadp OUTP VCMI P2 P2B VDD VSS nextstage
xloadn OUTN VCMI P2 P2B VDD VSS nextstage

* Hold each DC-floating node at its p2 value through 1 GH, open from a few hertz up, as the loop bench does.
vsumdc sum_dc 0 0.3
lsp SP sum_dc 1G
lsn SN sum_dc 1G
vbotdc bot_dc 0 {vdd/2}
lbp BP bot_dc 1G
lbn BN bot_dc 1G
ecmdc cm_dc 0 vol='v(VBCM) + (v(OUTP) + v(OUTN))/2 - v(VCMO)'
lcm CMC cm_dc 1G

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
.param probe=0
iprp 0 SP dc 0 ac {probe/2}
iprn 0 SN dc 0 ac {-probe/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu=0
echo "noise: an estimate from .noise of each phase"

* operating point in p2: output common mode and saturation margins
op
let vocm = (v(OUTP) + v(OUTN))/2 - v(VCMO)
let vsum = (v(SP) + v(SN))/2
let sat_m1 = abs(@m.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_m2 = abs(@m.xcore.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_m3 = abs(@m.xcore.xota.xm3_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xota.xm3_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_m4 = abs(@m.xcore.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_m5 = abs(@m.xcore.xota.xm5_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xota.xm5_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_m6 = abs(@m.xcore.xota.xm6_0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xota.xm6_0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_m7 = abs(@m.xcore.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_m8 = abs(@m.xcore.xota.xm8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xota.xm8.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_m9 = @m.xcore.xota.xm9.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]
let sat_m10 = @m.xcore.xota.xm10.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xota.xm10.msky130_fd_pr__nfet_01v8[vdsat]
let sat_m11 = @m.xcore.xota.xm11_0.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xota.xm11_0.msky130_fd_pr__nfet_01v8[vdsat]
let sat_m12 = @m.xcore.xota.xm12_0.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xota.xm12_0.msky130_fd_pr__nfet_01v8[vdsat]
let sat_m13 = @m.xcore.xota.xm13_0.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xota.xm13_0.msky130_fd_pr__nfet_01v8[vdsat]
let sat_m14 = @m.xcore.xota.xm14_0.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xota.xm14_0.msky130_fd_pr__nfet_01v8[vdsat]
wrdata noise_op.txt vocm vsum sat_m1 sat_m2 sat_m3 sat_m4 sat_m5 sat_m6 sat_m7 sat_m8 sat_m9 sat_m10 sat_m11 sat_m12 sat_m13 sat_m14

* p2: closed-loop output noise, split by source afterwards
noise v(OUTP,OUTN) vinp dec 20 1k 10g 1
echo $curplot
print all > noise_p2.txt

* capacitor sizes at 1 MHz, with the input's AC drive off
alterparam nac=0
reset
ac lin 1 1meg 1meg
let cs = imag(-i(vcs)) / (2 * pi * 1e6)
let cf = imag(-i(vcf)) / (2 * pi * 1e6)
wrdata noise_caps.txt cs cf

* p1: summing-node capacitance, then the noise on the summing nodes and on the shorted outputs
alterparam p1on=1
alterparam probe=1
reset
ac lin 1 1meg 1meg
let cnode = imag(1 / (v(SP) - v(SN))) / (2 * pi * 1e6)
wrdata noise_node.txt cnode
alterparam probe=0
alterparam nac=1
reset
noise v(SP,SN) vinp dec 20 1k 10g 1
echo $curplot
print all > noise_p1_sum.txt
noise v(OUTP,OUTN) vinp dec 20 1k 10g 1
echo $curplot
print all > noise_p1_out.txt
.endc
.end
