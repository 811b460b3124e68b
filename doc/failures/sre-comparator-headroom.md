# Enhancer comparator headroom and mirror error

## Symptom

The first enhancer loaded its pfet_01v8_lvt threshold pair with NMOS diodes and compared the mirrored currents. It never fired. A second version, with a fixed-current sink on the narrow device's drain, put its trip point near zero differential input, so it sat at its switching point at rest.

## Cause

The summing nodes sit at 0.3 V, so the pair's sources sit only 0.35 to 0.55 V higher. An NMOS diode needs 0.55 to 0.77 V in this kit, which left the pair in triode. In the second version the comparison current was the difference of a sink current and a load current. The pfet_01v8_lvt load at L=0.35 gave 64% more current than its diode because of drain-induced barrier lowering. That moved the trip point by the whole threshold. The kit's models also give unequal currents per finger at equal finger width when nf differs, and some W, L and nf combinations stop ngspice with a parameter error (pfet_01v8_lvt with 1 um fingers and nf above 1, nfet_01v8 with 2 um fingers at L=1).

## Fix

Both pair drains now go into low-voltage folding sinks with lvt cascodes, and a PMOS mirror compares the two folded currents. The sinks cancel, so the threshold is set by the 8:1 width ratio of the pair. The top mirror uses L=1, the sinks and the NMOS reference use L=1 with 3 um fingers, and the pair uses 1.5 um fingers at L=0.7.

## Open

The threshold is 94 mV at tt, 82 mV at ff_cold and 113 mV at ss_hot (schematic, enhancer alone, 10 uA ISRE, outputs held at VDD/2). The turn-off delay is 3.8 ns at tt and 3.3 ns at ff_cold against the 0.9 ns bound, because the folded nodes run at a few microamperes. The enhancer draws 31 uA at rest at tt against about 20 uA.
