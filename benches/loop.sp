mikrosettle loop gain, amplification phase
* The stage's p2 network is copied here from the same cells so that both loops can be broken. Tian injection
* at the summing nodes gives the differential loop and at the CMFB control node the common-mode loop.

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

* bias and clocks
xbias VDD VSS IREF TRIM3 TRIM2 TRIM1 TRIM0 VBP VBPC VBN VBNC VBCM ISRE bias
xclk VDD VSS P1 P1D P2 C1 C1B C1D C1DB C2 C2B clkbuf

* SPO, SNO and CMC are on the amplifier side of the breaks
xcore VDD VSS VDDX VSSX SPO SNO OUTP OUTN CMC CMCX VCMO VBP VBPC VBN VBNC VBCM ISRE C1 C1B C2 C2B core

* differential injection
vinjp SPO SP dc 0 ac {dv/2}
vinjn SNO SN dc 0 ac {-dv/2}
iinjp 0 SP dc 0 ac {di/2}
iinjn 0 SN dc 0 ac {-di/2}

* common-mode injection
vinjc CMC CMCX dc 0 ac {cv}
iinjc 0 CMCX dc 0 ac {ci}

* bottom-plate switches, p1d
xsip1 INP BP C1D C1DB VDD VSS tgate
xsip2 INP BP C1D C1DB VDD VSS tgate
xsin1 INN BN C1D C1DB VDD VSS tgate
xsin2 INN BN C1D C1DB VDD VSS tgate

* sampling capacitors, wired as in the stage
xcsp1 SN BP capunit
xcsp2 SN BP capunit
xcsp3 SN BP capunit
xcsp4 SN BP capunit
xcsp5 SN BP capunit
xcsp6 SN BP capunit
xcsp7 SN BP capunit
xcsp8 SN BP capunit
xcsn1 SP BN capunit
xcsn2 SP BN capunit
xcsn3 SP BN capunit
xcsn4 SP BN capunit
xcsn5 SP BN capunit
xcsn6 SP BN capunit
xcsn7 SP BN capunit
xcsn8 SP BN capunit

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

* Hold each DC-floating node at its p2 value through 1 GH, open from a few hertz up. The CMFB control node
* gets the level that the switched-capacitor CMFB settles to, so the output common mode is the stage's own.
vsumdc sum_dc 0 0.3
lsp SP sum_dc 1G
lsn SN sum_dc 1G
vbotdc bot_dc 0 {vdd/2}
lbp BP bot_dc 1G
lbn BN bot_dc 1G
ecmdc cm_dc 0 vol='v(VBCM) + (v(OUTP) + v(OUTN))/2 - v(VCMO)'
lcm CMCX cm_dc 1G

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu=0

* operating point: output common mode and saturation margins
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
let sat_m11 = @m.xcore.xota.xm11_0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcore.xota.xm11_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sat_m12 = @m.xcore.xota.xm12_0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcore.xota.xm12_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sat_m13 = @m.xcore.xota.xm13_0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcore.xota.xm13_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sat_m14 = @m.xcore.xota.xm14_0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcore.xota.xm14_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
wrdata loop_op.txt vocm vsum sat_m1 sat_m2 sat_m3 sat_m4 sat_m5 sat_m6 sat_m7 sat_m8 sat_m9 sat_m10 sat_m11 sat_m12 sat_m13 sat_m14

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
let va = v(CMCX)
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
