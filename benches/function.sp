mikrosettle function bench
* Eight samples across the full scale. Each input step lands in the p2 before its sample, so it has settled
* through the whole of p1.
.param iref_scale=1 t3=0 t2=1 t1=1 t0=0
.include benches/fixture/tran.spice

* inputs through 100 ohm
vinp inp_src 0 pwl(0 {vdd/2+0.3} 150n {vdd/2+0.3} 151n {vdd/2-0.225} 350n {vdd/2-0.225} 351n {vdd/2+0.15} 550n {vdd/2+0.15} 551n {vdd/2-0.075} 750n {vdd/2-0.075} 751n {vdd/2+0.075} 950n {vdd/2+0.075} 951n {vdd/2-0.15} 1150n {vdd/2-0.15} 1151n {vdd/2+0.225} 1350n {vdd/2+0.225} 1351n {vdd/2-0.3})
rinp inp_src INP 100
vinn inn_src 0 pwl(0 {vdd/2-0.3} 150n {vdd/2-0.3} 151n {vdd/2+0.225} 350n {vdd/2+0.225} 351n {vdd/2-0.15} 550n {vdd/2-0.15} 551n {vdd/2+0.075} 750n {vdd/2+0.075} 751n {vdd/2-0.075} 950n {vdd/2-0.075} 951n {vdd/2+0.15} 1150n {vdd/2+0.15} 1151n {vdd/2-0.225} 1350n {vdd/2-0.225} 1351n {vdd/2+0.3})
rinn inn_src INN 100

.save v(INP) v(INN) v(OUTP) v(OUTN) v(VCMO)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 1600n
wrdata function.txt v(INP) v(INN) v(OUTP) v(OUTN) v(VCMO)
.endc
.end
