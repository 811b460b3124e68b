* stage network around the core
* Included by the stage, and by the loop bench and the settle bench's fixture, which place the core at their own top level.

* bias and clocks
xbias VDD VSS IREF TRIM3 TRIM2 TRIM1 TRIM0 VBP VBPC VBN VBB VBCM ISRE bias
xclk VDD VSS P1 P1D P2 C1 C1B C1D C1DB C2 C2B clkbuf

* bottom-plate sampling switches, p1d
xsip1 INP BP C1D C1DB VDD VSS tgate
xsip2 INP BP C1D C1DB VDD VSS tgate
xsin1 INN BN C1D C1DB VDD VSS tgate
xsin2 INN BN C1D C1DB VDD VSS tgate

* sampling capacitors, eight units a side, top plate on the summing node
* INP samples onto SN, whose feedback capacitor goes to OUTP, so the gain is +2.
xcsp1 SN BP capunit
xcsp2 SN BP capunit
xcsp3 SN BP capunit
xcsp4 SN BP capunit
xcsp5 SN BP capunit
xcsp6 SN BP capunit
xcsp7 SN BP capunit
xcsp8 SN BP capunit
xcsn1 SP BN capunit
xcsn2 SP BN capunit
xcsn3 SP BN capunit
xcsn4 SP BN capunit
xcsn5 SP BN capunit
xcsn6 SP BN capunit
xcsn7 SP BN capunit
xcsn8 SP BN capunit

* feedback capacitors, four units a side
xcfp1 SP OUTN capunit
xcfp2 SP OUTN capunit
xcfp3 SP OUTN capunit
xcfp4 SP OUTN capunit
xcfn1 SN OUTP capunit
xcfn2 SN OUTP capunit
xcfn3 SN OUTP capunit
xcfn4 SN OUTP capunit

* summing nodes to VCMI, p1
xstp1 SP VCMI C1 C1B VDD VSS tgate
xstp2 SP VCMI C1 C1B VDD VSS tgate
xstn1 SN VCMI C1 C1B VDD VSS tgate
xstn2 SN VCMI C1 C1B VDD VSS tgate

* bottom-plate short, p2
xsb1 BP BN C2 C2B VDD VSS tgate
xsb2 BP BN C2 C2B VDD VSS tgate

* output short, p1
xso1 OUTP OUTN C1 C1B VDD VSS tgate
xso2 OUTP OUTN C1 C1B VDD VSS tgate
xso3 OUTP OUTN C1 C1B VDD VSS tgate
xso4 OUTP OUTN C1 C1B VDD VSS tgate

* wiring estimate
.include spice/stage_wires.spice
