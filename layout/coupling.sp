mikrosettle drawn core, summing-node to output coupling
* The core alone with every port held at 0 V by a source, so every inner node floats and the coupling found
* bounds the one in operation from above. Each output is driven in turn at 1 MHz, and the current that returns
* through each summing node's source gives the capacitance between them. Each of them adds to or opposes Cf.

xcore VDD VSS VDDX VSSX SP SN OUTP OUTN CMC CMCO VCMO VBP VBPC VBN VBB VBCM ISRE C1 C1B C2 C2B core

* summing nodes and outputs
vsp SP 0 0
vsn SN 0 0
voutp OUTP 0 dc 0 ac 1
voutn OUTN 0 dc 0 ac 0

* every other port
vvdd VDD 0 0
vvss VSS 0 0
vvddx VDDX 0 0
vvssx VSSX 0 0
vcmc CMC 0 0
vcmco CMCO 0 0
vvcmo VCMO 0 0
vvbp VBP 0 0
vvbpc VBPC 0 0
vvbn VBN 0 0
vvbb VBB 0 0
vvbcm VBCM 0 0
visre ISRE 0 0
vc1 C1 0 0
vc1b C1B 0 0
vc2 C2 0 0
vc2b C2B 0 0

.control
set num_threads=1
let couplings = vector(4)

* OUTP driven
ac lin 1 1meg 1meg
let couplings[0] = abs(imag(i(vsp))) / (2 * pi * 1e6) * 1e15
let couplings[1] = abs(imag(i(vsn))) / (2 * pi * 1e6) * 1e15

* OUTN driven
alter voutp ac = 0
alter voutn ac = 1
ac lin 1 1meg 1meg
let couplings[2] = abs(imag(i(vsp))) / (2 * pi * 1e6) * 1e15
let couplings[3] = abs(imag(i(vsn))) / (2 * pi * 1e6) * 1e15

* SP-OUTP, SN-OUTP, SP-OUTN and SN-OUTN together, in fF
let feedback_ff = couplings[0] + couplings[1] + couplings[2] + couplings[3]
print couplings
print feedback_ff
.endc
.end
