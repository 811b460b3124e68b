# Enhancer turn-off delay

## Symptom

The first enhancer took 3.8 ns at tt and 3.3 ns at ff_cold to drop its push current below a tenth of its peak after the input fell through its threshold. The DR6 bound at ff_cold is 0.9 ns. It also drew 31 uA at rest and peaked at 0.92 mA per output in the stage.

## Cause

The threshold comparison was made on a high-impedance node that ran at a few microamperes, so near the threshold, where the difference current is small, the node moved slowly. A first current-mode replacement (rectified pair current mirrored up to the outputs) removed the latch but still took 3 to 5 ns, because every mirror node discharged only through its own diode, whose current vanishes as the output turns off, and the L=0.5 output mirrors loaded them with large gates.

## Fix

Each pair now drives a rectifier node directly with its narrow side, and a copy of its wide side pulls that node down below balance. The rectified current is multiplied in two mirror stages of minimum length, and each stage has a dead zone (a copy of ISRE opposing the mirrored current), so its node is driven off rather than left to decay. The output current therefore falls with the input and is zero at rest, with no series switch. The pair tails carry 20 uA each and are switched on in p2 only.

The enhancer alone (schematic, 10 uA ISRE, outputs held at VDD/2, input falling at 66 mV/ns) gives:

| corner | threshold push / pull (mV) | peak push / pull (mA) | turn-off push / pull (ns) | turn-on (ns) | VDD current p1 / p2 (uA) |
|---|---|---|---|---|---|
| tt | 103 / 113 | 0.29 / 0.31 | 0.93 / 0.92 | 2.0 | 17 / 56 |
| ff_cold | 84 / 80 | 0.34 / 0.47 | 0.85 / 1.23 | 1.8 | 17 / 57 |
| ss_hot | 125 / 153 | 0.25 / 0.23 | 1.19 / 0.85 | 2.1 | 16 / 56 |
| ss_cold | 90 / 115 | 0.21 / 0.18 | 0.75 / 0.48 | 2.5 | 16 / 53 |

## Open

The pull path has one more mirror node than the push path, so at ff_cold its turn-off is 1.23 ns, against 0.9 ns. The charge it delivers after the threshold crossing is 0.15 pC, inside the 0.37 pC of the DR6 bound because the current is already falling. The pull threshold reaches 153 mV at ss_hot, above the 130 mV limit, because of its second dead zone. The pairs draw 40 uA in p2 on top of the 17 uA at rest.
