mikrosettle OTA open-loop gain and input-referred noise
* The OTA alone in its amplification-phase surroundings: biased by the bias cell, with the CMFB in p2, Cf to
* the opposite input and the next stage sampling on its outputs. The noise is an estimate from .noise, and
* the source resistors are noiseless so that it is the amplifier's own, with its bias and loads.

.param iref_scale=1 t3=0 t2=1 t1=1 t0=0
.include benches/fixture/supplies.spice
.include benches/fixture/nextstage.spice

* leaf schematics inside the drawn core, which the configuration does not list
.include build/xschem/ota.spice
.include build/xschem/cmfb.spice

* OTA and its bias
* These two lines hold the amplifier's port list and bias wiring. Adapt them when the ports change.
xbias VDD VSS IREF TRIM3 TRIM2 TRIM1 TRIM0 VBP VBPC VBN VBB VBCM ISRE bias
xota VDD VSS SP SN OUTP OUTN CMC VBP VBPC VBN VBB ota

* static phases, p2 asserted
vp1 p1_src 0 0
rp1 p1_src P1 50
vp1d p1d_src 0 0
rp1d p1d_src P1D 50
vp2 p2_src 0 {vdd}
rp2 p2_src P2 50
vp2n p2n_src 0 0
rp2n p2n_src P2B 50
xclk VDD VSS P1 P1D P2 C1 C1B C1D C1DB C2 C2B clkbuf

* common-mode feedback in p2
xcmfb VDD VSS OUTP OUTN CMC VCMO VBCM C1 C1B C2 C2B cmfb

* inputs at VCMI through 100 ohm
vsp sp_src 0 dc 0.3 ac 1
rsp sp_src SP 100 noisy=0
vsn sn_src 0 dc 0.3
rsn sn_src SN 100 noisy=0

* feedback capacitors, four units a side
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

* next stage, sampling
xloadp OUTP VCMI P2 P2B VDD VSS nextstage
xloadn OUTN VCMI P2 P2B VDD VSS nextstage

* wiring estimate of the core
.include spice/core_wires.spice

* Hold the CMFB control node at the level that the switched-capacitor CMFB settles to, through 1 TH, which is
* open down to the 1 Hz end of the sweeps.
ecmdc cm_dc 0 vol='v(VBCM) + (v(OUTP) + v(OUTN))/2 - v(VCMO)'
lcm CMC cm_dc 1T

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu=0

* operating point
op
let vocm = (v(OUTP) + v(OUTN))/2 - v(VCMO)
let vod = v(OUTP) - v(OUTN)
wrdata ota_op.txt vocm vod

* open-loop gain
ac dec 20 1 10g
let vid = v(SP) - v(SN)
let vout = v(OUTP) - v(OUTN)
wrdata ota_ac.txt vid vout

* input-referred noise density
noise v(OUTP,OUTN) vsp dec 20 1 1g
setplot noise1
wrdata ota_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
