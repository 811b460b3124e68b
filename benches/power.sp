mikrosettle power bench
* Zero input at 5 MS/s. The mean is taken over the second clock period.
.param iref_scale=1 t3=0 t2=1 t1=1 t0=0
.include benches/fixture/tran.spice

* inputs at rest through 100 ohm
vinp inp_src 0 {vdd/2}
rinp inp_src INP 100
vinn inn_src 0 {vdd/2}
rinn inn_src INN 100

.save v(VDD) i(vvdd) i(vvddx) i(vvref) v(OUTP) v(OUTN) v(VCMO)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 400n
wrdata power.txt v(VDD) i(vvdd) i(vvddx) i(vvref) v(OUTP) v(OUTN) v(VCMO)
.endc
.end
