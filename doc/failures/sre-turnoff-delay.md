# Enhancer turn-off delay

## Symptom

The first enhancer took 3.8 ns at tt and 3.3 ns at ff_cold to drop its push current below a tenth of its peak after the input fell through its threshold. The DR6 bound at ff_cold is 0.9 ns. It also drew 31 uA at rest and peaked at 0.92 mA per output in the stage.

## Cause

The threshold comparison was made on a high-impedance node that ran at a few microamperes, so near the threshold, where the difference current is small, the node moved slowly. A first current-mode replacement (rectified pair current mirrored up to the outputs) removed the latch but still took 3 to 5 ns, because every mirror node discharged only through its own diode, whose current vanishes as the output turns off, and the L=0.5 output mirrors loaded them with large gates.

## Fix

Each pair now drives a rectifier node directly with its narrow side, and a copy of its wide side pulls that node down below balance. The rectified current is multiplied in two mirror stages of minimum length, and each stage has a dead zone (a copy of ISRE opposing the mirrored current), so its node is driven off rather than left to decay. The output current therefore falls with the input and is zero at rest, with no series switch. The pair tails carry 20 uA each and are switched on in p2 only.

The pull path mirrors the push diode at twice its current (MK3), so its own dead zone (7.5 uA) adds little threshold, and the pull output is two units of its diode. The dead zone at PP is 12.5 uA.

The enhancer alone (schematic, 10 uA ISRE, outputs held at VDD/2, input falling at 66 mV/ns, turn-off counted from the push threshold crossing to a tenth of the push peak) gives:

| corner | threshold push / pull (mV) | peak push / pull (mA) | turn-off push / pull (ns) | turn-on push / pull (ns) | VDD current p1 / p2 (uA) |
|---|---|---|---|---|---|
| tt | 101 / 100 | 0.25 / 0.26 | 0.96 / 1.13 | 1.9 / 2.0 | 15 / 55 |
| ff_cold | 82 / 76 | 0.28 / 0.32 | 0.84 / 1.20 | 1.7 / 1.7 | 16 / 56 |
| ss_hot | 122 / 129 | 0.22 / 0.20 | 1.25 / 1.23 | 2.2 / 2.5 | 15 / 55 |
| ss_cold | 89 / 96 | 0.17 / 0.16 | 0.78 / 0.76 | 2.4 / 2.7 | 15 / 51 |

## Open

The pull path still has one more mirror node than the push path, so at ff_cold its turn-off is 1.20 ns against 0.9 ns. The charge it delivers after the threshold crossing is 0.11 pC (push 0.06 pC), inside the 0.37 pC of the DR6 bound because the current is already falling. A pull-side node of its own, or more current into NN, loads the rectifier node or PP and slows both paths, and a smaller pull dead zone drops the ff_cold pull threshold below 75 mV.

The peak ranges from 0.16 to 0.32 mA over the corners instead of following ISRE. The push mirror uses pfet_01v8 at L=0.15 for speed, and at ss_cold its gate drops to 0.5 V, so the output unit runs at a lower drain voltage than its diode, while at ff_cold drain-induced barrier lowering raises the copies. A pfet_01v8_lvt mirror at L=0.35 tracks to 0.21 to 0.34 mA but adds 0.3 ns to the push turn-off.

The pairs draw 40 uA in p2 on top of 15 uA at rest, against about 20 uA, because the rectifier nodes need the tail current for their speed.
