mikrosettle settling and enhancer activity
* A lead-in cycle with zero input is followed by samples of +0.6, -0.6, +0.05 and -0.05 V differential.

.param iref_scale=1 t3=0 t2=1 t1=1 t0=0
.include benches/fixture/supplies.spice
.include benches/fixture/clocks.spice
.include benches/fixture/nextstage.spice
.include benches/fixture/dut_open.spice

* input samples about vdd/2, changed between p2 and the next p1
vinp inp_src 0 pwl(0 {vdd/2} 198n {vdd/2} 199n {vdd/2+0.3} 398n {vdd/2+0.3} 399n {vdd/2-0.3}
+ 598n {vdd/2-0.3} 599n {vdd/2+0.025} 798n {vdd/2+0.025} 799n {vdd/2-0.025})
rinp inp_src INP 100
vinn inn_src 0 pwl(0 {vdd/2} 198n {vdd/2} 199n {vdd/2-0.3} 398n {vdd/2-0.3} 399n {vdd/2+0.3}
+ 598n {vdd/2+0.3} 599n {vdd/2-0.025} 798n {vdd/2-0.025} 799n {vdd/2+0.025})
rinn inn_src INN 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN) v(VCMO) i(vvddx) i(vvssx) v(xcore.xota.fp) v(xcore.xota.fn)
tran 0.1n 1000n 0 0.1n
let vod = v(OUTP) - v(OUTN)
let vocm = (v(OUTP) + v(OUTN)) / 2 - v(VCMO)
let ipush = -i(vvddx)
let ipull = i(vvssx)
wrdata settle.txt vod vocm ipush ipull
wrdata settle_nodes.txt v(xcore.xota.fp) v(xcore.xota.fn)
.endc
.end
