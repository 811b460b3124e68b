mikrosettle settling and enhancer activity
* A lead-in cycle with zero input is followed by samples of +0.6, -0.6, -0.6, +0.6, +0.6, +0.05 and -0.05 V
* differential at 200 ns, so that each full-scale polarity follows zero, the other polarity and itself, then by
* one sample of +0.6 and one of -0.6 V whose p2 is held for 897 ns, which give the settled value.

.param iref_scale=1 t3=0 t2=1 t1=1 t0=0
.include benches/fixture/supplies.spice
.include benches/fixture/nextstage.spice
.include benches/fixture/dut_open.spice

* clocks, with the two long amplification phases
* The phases keep the edges and non-overlap of the shared clock fixture: p1 falls at 97 ns, p1d at 98 ns,
* p2 is high from 100 ns to 3 ns before the next cycle, and P2B is its inverse.
vp1 p1_src 0 pwl(0 {vdd} 97n {vdd} 97.2n 0 200n 0 200.2n {vdd} 297n {vdd} 297.2n 0 400n 0 400.2n {vdd}
+ 497n {vdd} 497.2n 0 600n 0 600.2n {vdd} 697n {vdd} 697.2n 0 800n 0 800.2n {vdd} 897n {vdd} 897.2n 0 1000n 0
+ 1000.2n {vdd} 1097n {vdd} 1097.2n 0 1200n 0 1200.2n {vdd} 1297n {vdd} 1297.2n 0 1400n 0 1400.2n {vdd}
+ 1497n {vdd} 1497.2n 0 1600n 0 1600.2n {vdd} 1697n {vdd} 1697.2n 0 2600n 0 2600.2n {vdd} 2697n {vdd}
+ 2697.2n 0 3600n 0 3600.2n {vdd})
rp1 p1_src P1 50
vp1d p1d_src 0 pwl(0 {vdd} 98n {vdd} 98.2n 0 200n 0 200.2n {vdd} 298n {vdd} 298.2n 0 400n 0 400.2n {vdd}
+ 498n {vdd} 498.2n 0 600n 0 600.2n {vdd} 698n {vdd} 698.2n 0 800n 0 800.2n {vdd} 898n {vdd} 898.2n 0 1000n 0
+ 1000.2n {vdd} 1098n {vdd} 1098.2n 0 1200n 0 1200.2n {vdd} 1298n {vdd} 1298.2n 0 1400n 0 1400.2n {vdd}
+ 1498n {vdd} 1498.2n 0 1600n 0 1600.2n {vdd} 1698n {vdd} 1698.2n 0 2600n 0 2600.2n {vdd} 2698n {vdd}
+ 2698.2n 0 3600n 0 3600.2n {vdd})
rp1d p1d_src P1D 50
vp2 p2_src 0 pwl(0 0 100n 0 100.2n {vdd} 197n {vdd} 197.2n 0 300n 0 300.2n {vdd} 397n {vdd} 397.2n 0 500n 0
+ 500.2n {vdd} 597n {vdd} 597.2n 0 700n 0 700.2n {vdd} 797n {vdd} 797.2n 0 900n 0 900.2n {vdd} 997n {vdd}
+ 997.2n 0 1100n 0 1100.2n {vdd} 1197n {vdd} 1197.2n 0 1300n 0 1300.2n {vdd} 1397n {vdd} 1397.2n 0 1500n 0
+ 1500.2n {vdd} 1597n {vdd} 1597.2n 0 1700n 0 1700.2n {vdd} 2597n {vdd} 2597.2n 0 2700n 0 2700.2n {vdd}
+ 3597n {vdd} 3597.2n 0)
rp2 p2_src P2 50
vp2n p2n_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 197n 0 197.2n {vdd} 300n {vdd} 300.2n 0 397n 0 397.2n {vdd}
+ 500n {vdd} 500.2n 0 597n 0 597.2n {vdd} 700n {vdd} 700.2n 0 797n 0 797.2n {vdd} 900n {vdd} 900.2n 0 997n 0
+ 997.2n {vdd} 1100n {vdd} 1100.2n 0 1197n 0 1197.2n {vdd} 1300n {vdd} 1300.2n 0 1397n 0 1397.2n {vdd}
+ 1500n {vdd} 1500.2n 0 1597n 0 1597.2n {vdd} 1700n {vdd} 1700.2n 0 2597n 0 2597.2n {vdd} 2700n {vdd}
+ 2700.2n 0 3597n 0 3597.2n {vdd})
rp2n p2n_src P2B 50

* input samples about vdd/2, changed between p2 and the next p1
vinp inp_src 0 pwl(0 {vdd/2} 198n {vdd/2} 199n {vdd/2+0.3} 398n {vdd/2+0.3} 399n {vdd/2-0.3} 798n {vdd/2-0.3}
+ 799n {vdd/2+0.3} 1198n {vdd/2+0.3} 1199n {vdd/2+0.025} 1398n {vdd/2+0.025} 1399n {vdd/2-0.025}
+ 1598n {vdd/2-0.025} 1599n {vdd/2+0.3} 2598n {vdd/2+0.3} 2599n {vdd/2-0.3})
rinp inp_src INP 100
vinn inn_src 0 pwl(0 {vdd/2} 198n {vdd/2} 199n {vdd/2-0.3} 398n {vdd/2-0.3} 399n {vdd/2+0.3} 798n {vdd/2+0.3}
+ 799n {vdd/2-0.3} 1198n {vdd/2-0.3} 1199n {vdd/2-0.025} 1398n {vdd/2-0.025} 1399n {vdd/2+0.025}
+ 1598n {vdd/2+0.025} 1599n {vdd/2-0.3} 2598n {vdd/2-0.3} 2599n {vdd/2+0.3})
rinn inn_src INN 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN) v(VCMO) i(vvddx) i(vvssx) v(xcore.xota.fp) v(xcore.xota.fn)
tran 0.5n 3600n 0 0.5n
let vod = v(OUTP) - v(OUTN)
let vocm = (v(OUTP) + v(OUTN)) / 2 - v(VCMO)
let ipush = -i(vvddx)
let ipull = i(vvssx)
wrdata settle.txt vod vocm ipush ipull
wrdata settle_nodes.txt v(xcore.xota.fp) v(xcore.xota.fn)
.endc
.end
