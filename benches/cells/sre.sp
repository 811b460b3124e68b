mikrosettle enhancer threshold, peak current and turn-off
* The enhancer alone, biased by the bias cell's ISRE and enabled through the clock buffer. Each output carries
* the stage's own parts on that node (Cf to the opposite summing node, the next stage sampling, the output
* short). The amplifier is left out of the enhancer's circuit, so each output returns to VCMO through 1 kohm,
* which keeps it well inside the signal swing at the peak current. A separate copy of the amplifier gives its own
* output current at the same input.
* The enable stays on through both polarities, longer than one p2, so the threshold can be read on a slow ramp.

.param iref_scale=1 t3=0 t2=1 t1=1 t0=0
.include benches/fixture/supplies.spice
.include benches/fixture/nextstage.spice

* leaf schematics inside the drawn core, which the configuration does not list
.include build/xschem/sre.spice
.include build/xschem/ota.spice

* phases through 50 ohm with 200 ps edges: p1 until 10 ns, then p2 to the end
vp1 p1_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
rp1 p1_src P1 50
vp1d p1d_src 0 pwl(0 {vdd} 11n {vdd} 11.2n 0)
rp1d p1d_src P1D 50
vp2 p2_src 0 pwl(0 0 13n 0 13.2n {vdd})
rp2 p2_src P2 50
vp2n p2n_src 0 pwl(0 {vdd} 13n {vdd} 13.2n 0)
rp2n p2n_src P2B 50

* bias and clocks
xbias VDD VSS IREF TRIM3 TRIM2 TRIM1 TRIM0 VBP VBPC VBN VBB VBCM ISRE bias
xclk VDD VSS P1 P1D P2 C1 C1B C1D C1DB C2 C2B clkbuf

* enhancer under test
xsre VDD VSS VDDX VSSX SP SN OUTP OUTN C2 C2B ISRE sre

* Summing nodes about VCMI through 100 ohm. Each polarity ramps at 1 mV/ns to 0.2 V, steps to 0.4 V, holds
* for 9 ns and falls back to zero at 66 mV/ns.
vsp sp_src 0 pwl(0 0.3 30n 0.3 230n 0.4 231n 0.5 240n 0.5 246.06n 0.3 260n 0.3 460n 0.2 461n 0.1 470n 0.1 476.06n 0.3)
rsp sp_src SP 100
vsn sn_src 0 pwl(0 0.3 30n 0.3 230n 0.2 231n 0.1 240n 0.1 246.06n 0.3 260n 0.3 460n 0.4 461n 0.5 470n 0.5 476.06n 0.3)
rsn sn_src SN 100

* feedback capacitors, four units a side, as in the stage
xcfp1 SP OUTN capunit
xcfp2 SP OUTN capunit
xcfp3 SP OUTN capunit
xcfp4 SP OUTN capunit
xcfn1 SN OUTP capunit
xcfn2 SN OUTP capunit
xcfn3 SN OUTP capunit
xcfn4 SN OUTP capunit

* output short, open in p2
xso1 OUTP OUTN C1 C1B VDD VSS tgate
xso2 OUTP OUTN C1 C1B VDD VSS tgate
xso3 OUTP OUTN C1 C1B VDD VSS tgate
xso4 OUTP OUTN C1 C1B VDD VSS tgate

* next stage, sampling in p2
xload OUTP OUTN VCMI P2 P2B VDD VSS nextpair

* return of each output to VCMO
rretp OUTP VCMO 1k
rretn OUTN VCMO 1k

* The amplifier alone, for its own output current in the charge bound: its inputs held 0.4 V apart about VCMI,
* its outputs at VCMO through ammeters, and its CMFB control at VBCM, the balance with the outputs at VCMO.
* It shares the bias cell and the supplies with the enhancer but no signal node.
vsa sa_src 0 0.5
rsa sa_src SA 100
vsb sb_src 0 0.1
rsb sb_src SB 100
vopa OPA vcmo_src 0
vona ONA vcmo_src 0
ecma CMA 0 VBCM 0 1
xota VDD VSS SA SB OPA ONA CMA VBP VBPC VBN VBB ota

* A second copy at rest, both inputs at VCMI, for the clamps' reference and the rest currents of the clamps
* and ceilings
vra ra_src 0 0.3
rra ra_src RA 100
vrb rb_src 0 0.3
rrb rb_src RB 100
vopr OPR vcmo_src 0
vonr ONR vcmo_src 0
xotar VDD VSS RA RB OPR ONR CMA VBP VBPC VBN VBB ota

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(SP) v(SN) v(OUTP) v(OUTN) v(VCMO) i(vvddx) i(vvssx) i(vopa) i(vona)
save v(xota.fp) v(xota.fn) v(xotar.fp) v(xotar.fn) v(xotar.vref)
save v(xotar.gp) v(xotar.gn) v(xotar.vgrp) v(xotar.vgrn)
save @m.xotar.xm19.msky130_fd_pr__nfet_01v8[id] @m.xotar.xm20.msky130_fd_pr__nfet_01v8[id]
save @m.xotar.xm21.msky130_fd_pr__nfet_01v8[id] @m.xotar.xm22.msky130_fd_pr__nfet_01v8[id]
save @m.xotar.xm25.msky130_fd_pr__pfet_01v8[id] @m.xotar.xm26.msky130_fd_pr__pfet_01v8[id]
save @m.xotar.xmlgp.msky130_fd_pr__nfet_01v8[id] @m.xotar.xmlgn.msky130_fd_pr__nfet_01v8[id]
tran 0.05n 490n 0 0.05n
wrdata sre.txt v(SP) v(SN) v(OUTP) v(OUTN) v(VCMO) i(vvddx) i(vvssx) i(vopa) i(vona)

* folding-node clamps and ceilings of the two copies: steered nodes, and the copy at rest
let fold_p = v(xota.fp)
let fold_n = v(xota.fn)
let rest_fp = v(xotar.fp)
let rest_fn = v(xotar.fn)
let rest_vref = v(xotar.vref)
let clamp_p = @m.xotar.xm19.msky130_fd_pr__nfet_01v8[id]
let clamp_n = @m.xotar.xm20.msky130_fd_pr__nfet_01v8[id]
let copy_p = @m.xotar.xm21.msky130_fd_pr__nfet_01v8[id]
let copy_n = @m.xotar.xm22.msky130_fd_pr__nfet_01v8[id]
let mirror_p = @m.xotar.xm25.msky130_fd_pr__pfet_01v8[id]
let mirror_n = @m.xotar.xm26.msky130_fd_pr__pfet_01v8[id]
let rest_gp = v(xotar.gp)
let rest_gn = v(xotar.gn)
let rest_vgrp = v(xotar.vgrp)
let rest_vgrn = v(xotar.vgrn)
let ceiling_p = @m.xotar.xmlgp.msky130_fd_pr__nfet_01v8[id]
let ceiling_n = @m.xotar.xmlgn.msky130_fd_pr__nfet_01v8[id]
wrdata sre_clamps.txt fold_p fold_n rest_fp rest_fn rest_vref clamp_p clamp_n copy_p copy_n mirror_p mirror_n rest_gp rest_gn rest_vgrp rest_vgrn ceiling_p ceiling_n
.endc
.end
