mikrosettle transmission gate on-resistance
* One unit, the two-unit switch and the four-unit output short, each with 5 mV across it, in a DC sweep of
* the signal level from vdd/2 - 0.6 V to vdd/2 + 0.6 V.

* supplies
vvdd VDD 0 {vdd}
vvss VSS 0 0

* gates asserted through 50 ohm
ven en_src 0 {vdd}
ren en_src EN 50
venb enb_src 0 0
renb enb_src ENB 50

* signal level, swept about vdd/2
vmid MID 0 {vdd/2}
vlevel LEVEL MID 0

* one unit
va1 a1_src LEVEL 2.5m
ra1 a1_src A1 100
vb1 b1_src LEVEL -2.5m
rb1 b1_src B1 100
xg1 A1 B1 EN ENB VDD VSS tgate

* two units, as each switch but the output short
va2 a2_src LEVEL 2.5m
ra2 a2_src A2 100
vb2 b2_src LEVEL -2.5m
rb2 b2_src B2 100
xg2a A2 B2 EN ENB VDD VSS tgate
xg2b A2 B2 EN ENB VDD VSS tgate

* four units, as the output short
va4 a4_src LEVEL 2.5m
ra4 a4_src A4 100
vb4 b4_src LEVEL -2.5m
rb4 b4_src B4 100
xg4a A4 B4 EN ENB VDD VSS tgate
xg4b A4 B4 EN ENB VDD VSS tgate
xg4c A4 B4 EN ENB VDD VSS tgate
xg4d A4 B4 EN ENB VDD VSS tgate

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vlevel -0.6 0.6 0.01
wrdata tgate.txt v(LEVEL) v(A1) v(B1) i(va1) v(A2) v(B2) i(va2) v(A4) v(B4) i(va4)
.endc
.end
