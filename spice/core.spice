* mikrosettle core
.subckt core VDD VSS VDDX VSSX SP SN OUTP OUTN CMC CMCO VCMO VBP VBPC VBN VBB VBCM ISRE C1 C1B C2 C2B

* amplifier
xota VDD VSS SP SN OUTP OUTN CMC VBP VBPC VBN VBB ota

* slew-rate enhancer, enabled in p2
xsre VDD VSS VDDX VSSX SP SN OUTP OUTN C2 C2B ISRE sre

* Common-mode feedback, refreshed in p1. Its output CMCO is joined to the amplifier's CMC one level up, so
* that a loop bench can break the common-mode loop at the core's ports.
xcmfb VDD VSS OUTP OUTN CMCO VCMO VBCM C1 C1B C2 C2B cmfb

.ends core
