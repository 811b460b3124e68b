* mikrosettle core
.subckt core VDD VSS VDDX VSSX SP SN OUTP OUTN VCMO VBP VBPC VBN VBNC VBCM ISRE C1 C1B C2 C2B

* amplifier
xota VDD VSS SP SN OUTP OUTN CMC VBP VBPC VBN VBNC ota

* slew-rate enhancer, enabled in p2
xsre VDD VSS VDDX VSSX SP SN OUTP OUTN C2 C2B ISRE sre

* common-mode feedback, refreshed in p1
xcmfb VDD VSS OUTP OUTN CMC VCMO VBCM C1 C1B C2 C2B cmfb

* wiring estimate, dropped with the drawn core
.include spice/core_wires.spice
.ends core
