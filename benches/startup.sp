mikrosettle startup bench
* Every supply, reference and clock ramps from 0 with the supply over 1 us, from a cold start with every node at 0 V.
.param iref_scale=1 t3=0 t2=1 t1=1 t0=0
.include spice/stage.spice
.include benches/fixture/nextstage.spice
.include benches/fixture/dut.spice

* supplies ramped over 1 us
vvdd VDD 0 pwl(0 0 1u {vdd})
vvss VSS 0 0
vvddx VDDX 0 pwl(0 0 1u {vdd})
vvssx VSSX 0 0

* references and reference current follow the supply
bvcmi vcmi_src 0 v='0.3*v(VDD)/{vdd}'
rvcmi vcmi_src VCMI 100
bvcmo vcmo_src 0 v='v(VDD)/2'
rvcmo vcmo_src VCMO 100
vvref VREFSUP 0 pwl(0 0 1u {vdd})
biref VREFSUP IREF i='10u*{iref_scale}*v(VREFSUP)/{vdd}'
riref VREFSUP IREF 10meg
ciref VREFSUP IREF 1p

* trim code at the supply's level
bt3 TRIM3 0 v='{t3}*v(VDD)'
bt2 TRIM2 0 v='{t2}*v(VDD)'
bt1 TRIM1 0 v='{t1}*v(VDD)'
bt0 TRIM0 0 v='{t0}*v(VDD)'

* phases at the supply's level, through 50 ohm
vp1u p1_unit 0 pulse(1 0 97n 200p 200p 102.8n 200n)
vp1du p1d_unit 0 pulse(1 0 98n 200p 200p 101.8n 200n)
vp2u p2_unit 0 pulse(0 1 100n 200p 200p 96.8n 200n)
bp1 p1_src 0 v='v(VDD)*v(p1_unit)'
rp1 p1_src P1 50
bp1d p1d_src 0 v='v(VDD)*v(p1d_unit)'
rp1d p1d_src P1D 50
bp2 p2_src 0 v='v(VDD)*v(p2_unit)'
rp2 p2_src P2 50
bp2n p2n_src 0 v='v(VDD)*(1 - v(p2_unit))'
rp2n p2n_src P2B 50

* inputs at mid-supply through 100 ohm
binp inp_src 0 v='v(VDD)/2'
rinp inp_src INP 100
binn inn_src 0 v='v(VDD)/2'
rinn inn_src INN 100

.save v(VDD) v(OUTP) v(OUTN) v(VCMO)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 5000n uic
wrdata startup.txt v(VDD) v(OUTP) v(OUTN) v(VCMO)
.endc
.end
