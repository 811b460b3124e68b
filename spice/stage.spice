* mikrosettle stage
.include spice/core.spice

.subckt stage VDD VSS VDDX VSSX INP INN OUTP OUTN VCMI VCMO IREF TRIM3 TRIM2 TRIM1 TRIM0 P1 P1D P2

* amplifier core, its common-mode loop closed on CMC
xcore VDD VSS VDDX VSSX SP SN OUTP OUTN CMC CMC VCMO VBP VBPC VBN VBB VBCM ISRE C1 C1B C2 C2B core

* bias, clocks, switches and capacitor arrays
.include spice/stage_network.spice
.ends stage
