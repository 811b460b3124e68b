mikrosettle clock buffer edges
* The buffers are measured inside the warm-started stage, so that each phase drives exactly its own switches,
* the enhancer, the CMFB and the wiring. The inputs sit at their common mode, and one clock period is run
* through to the rising edges of p1 and p1d at 200 ns.

.param iref_scale=1 t3=0 t2=1 t1=1 t0=0
.include benches/fixture/tran.spice

* inputs at their common mode through 100 ohm
vinp inp_src 0 {vdd/2}
rinp inp_src INP 100
vinn inn_src 0 {vdd/2}
rinn inn_src INN 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.c1) v(xdut.c1b) v(xdut.c1d) v(xdut.c1db) v(xdut.c2) v(xdut.c2b) v(VDD)
tran 1p 203n 0 10p
wrdata clkbuf.txt v(xdut.c1) v(xdut.c1b) v(xdut.c1d) v(xdut.c1db) v(xdut.c2) v(xdut.c2b) v(VDD)
.endc
.end
