mikrosettle settling after a run of samples of the other sign
* A lead-in cycle with zero input is followed by six samples of -0.6 V differential at 200 ns, one sample of
* +0.6 V whose p2 is held for 897 ns, six samples of +0.6 V at 200 ns and one sample of -0.6 V held for 897 ns.
* Each long phase is timed against the value that it reaches itself at its end, after the six samples of the
* other sign that leave the output common mode furthest from where that phase ends. The settle bench keeps the
* schedule of its own rows.

.param iref_scale=1 t3=0 t2=1 t1=1 t0=0
.include benches/fixture/supplies.spice
.include benches/fixture/nextstage.spice
.include benches/fixture/dut_open.spice

* clocks with the edges and non-overlap of the shared clock fixture: in a cycle that starts at s, p1 falls at
* s+97 ns, p1d at s+98 ns, p2 is high from s+100 ns to 3 ns before the next cycle, and P2B is its inverse.
* Cycles start at 0, 200, ..., 1400 ns (the long + phase to 2400 ns), 2400, ..., 3600 ns (the long - phase).
vp1 p1_src 0 pwl(0 {vdd} 97n {vdd} 97.2n 0 200n 0 200.2n {vdd} 297n {vdd} 297.2n 0 400n 0 400.2n {vdd}
+ 497n {vdd} 497.2n 0 600n 0 600.2n {vdd} 697n {vdd} 697.2n 0 800n 0 800.2n {vdd} 897n {vdd} 897.2n 0 1000n 0
+ 1000.2n {vdd} 1097n {vdd} 1097.2n 0 1200n 0 1200.2n {vdd} 1297n {vdd} 1297.2n 0 1400n 0 1400.2n {vdd}
+ 1497n {vdd} 1497.2n 0 2400n 0 2400.2n {vdd} 2497n {vdd} 2497.2n 0 2600n 0 2600.2n {vdd} 2697n {vdd}
+ 2697.2n 0 2800n 0 2800.2n {vdd} 2897n {vdd} 2897.2n 0 3000n 0 3000.2n {vdd} 3097n {vdd} 3097.2n 0 3200n 0
+ 3200.2n {vdd} 3297n {vdd} 3297.2n 0 3400n 0 3400.2n {vdd} 3497n {vdd} 3497.2n 0 3600n 0 3600.2n {vdd}
+ 3697n {vdd} 3697.2n 0 4600n 0 4600.2n {vdd})
rp1 p1_src P1 50
vp1d p1d_src 0 pwl(0 {vdd} 98n {vdd} 98.2n 0 200n 0 200.2n {vdd} 298n {vdd} 298.2n 0 400n 0 400.2n {vdd}
+ 498n {vdd} 498.2n 0 600n 0 600.2n {vdd} 698n {vdd} 698.2n 0 800n 0 800.2n {vdd} 898n {vdd} 898.2n 0 1000n 0
+ 1000.2n {vdd} 1098n {vdd} 1098.2n 0 1200n 0 1200.2n {vdd} 1298n {vdd} 1298.2n 0 1400n 0 1400.2n {vdd}
+ 1498n {vdd} 1498.2n 0 2400n 0 2400.2n {vdd} 2498n {vdd} 2498.2n 0 2600n 0 2600.2n {vdd} 2698n {vdd}
+ 2698.2n 0 2800n 0 2800.2n {vdd} 2898n {vdd} 2898.2n 0 3000n 0 3000.2n {vdd} 3098n {vdd} 3098.2n 0 3200n 0
+ 3200.2n {vdd} 3298n {vdd} 3298.2n 0 3400n 0 3400.2n {vdd} 3498n {vdd} 3498.2n 0 3600n 0 3600.2n {vdd}
+ 3698n {vdd} 3698.2n 0 4600n 0 4600.2n {vdd})
rp1d p1d_src P1D 50
vp2 p2_src 0 pwl(0 0 100n 0 100.2n {vdd} 197n {vdd} 197.2n 0 300n 0 300.2n {vdd} 397n {vdd} 397.2n 0 500n 0
+ 500.2n {vdd} 597n {vdd} 597.2n 0 700n 0 700.2n {vdd} 797n {vdd} 797.2n 0 900n 0 900.2n {vdd} 997n {vdd}
+ 997.2n 0 1100n 0 1100.2n {vdd} 1197n {vdd} 1197.2n 0 1300n 0 1300.2n {vdd} 1397n {vdd} 1397.2n 0 1500n 0
+ 1500.2n {vdd} 2397n {vdd} 2397.2n 0 2500n 0 2500.2n {vdd} 2597n {vdd} 2597.2n 0 2700n 0 2700.2n {vdd}
+ 2797n {vdd} 2797.2n 0 2900n 0 2900.2n {vdd} 2997n {vdd} 2997.2n 0 3100n 0 3100.2n {vdd} 3197n {vdd}
+ 3197.2n 0 3300n 0 3300.2n {vdd} 3397n {vdd} 3397.2n 0 3500n 0 3500.2n {vdd} 3597n {vdd} 3597.2n 0 3700n 0
+ 3700.2n {vdd} 4597n {vdd} 4597.2n 0)
rp2 p2_src P2 50
vp2n p2n_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 197n 0 197.2n {vdd} 300n {vdd} 300.2n 0 397n 0 397.2n {vdd}
+ 500n {vdd} 500.2n 0 597n 0 597.2n {vdd} 700n {vdd} 700.2n 0 797n 0 797.2n {vdd} 900n {vdd} 900.2n 0 997n 0
+ 997.2n {vdd} 1100n {vdd} 1100.2n 0 1197n 0 1197.2n {vdd} 1300n {vdd} 1300.2n 0 1397n 0 1397.2n {vdd}
+ 1500n {vdd} 1500.2n 0 2397n 0 2397.2n {vdd} 2500n {vdd} 2500.2n 0 2597n 0 2597.2n {vdd} 2700n {vdd}
+ 2700.2n 0 2797n 0 2797.2n {vdd} 2900n {vdd} 2900.2n 0 2997n 0 2997.2n {vdd} 3100n {vdd} 3100.2n 0 3197n 0
+ 3197.2n {vdd} 3300n {vdd} 3300.2n 0 3397n 0 3397.2n {vdd} 3500n {vdd} 3500.2n 0 3597n 0 3597.2n {vdd}
+ 3700n {vdd} 3700.2n 0 4597n 0 4597.2n {vdd})
rp2n p2n_src P2B 50

* input samples about vdd/2, changed between p2 and the next p1
vinp inp_src 0 pwl(0 {vdd/2} 198n {vdd/2} 199n {vdd/2-0.3} 1398n {vdd/2-0.3} 1399n {vdd/2+0.3}
+ 3598n {vdd/2+0.3} 3599n {vdd/2-0.3})
rinp inp_src INP 100
vinn inn_src 0 pwl(0 {vdd/2} 198n {vdd/2} 199n {vdd/2+0.3} 1398n {vdd/2+0.3} 1399n {vdd/2-0.3}
+ 3598n {vdd/2-0.3} 3599n {vdd/2+0.3})
rinn inn_src INN 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN) v(VCMO)
tran 0.5n 4600n 0 0.5n
let vod = v(OUTP) - v(OUTN)
let vocm = (v(OUTP) + v(OUTN)) / 2 - v(VCMO)
wrdata settle_history.txt vod vocm
.endc
.end
