# Enhancer layout parasitics

## Symptom

The drawn enhancer (`make layout`) passes DRC in Magic and in the kit's KLayout deck and matches its schematic, but with its extracted netlist in place of the schematic the settle bench misses both quiet rows. The first cut read 78% on the quiet row and 20% in the sampling phase at tt and fired four times per step. The present layout fires once per step at every corner and still reads 3 to 6% and 5 to 10%. The peak also fell, most at ss_hot, where settling reached 79.1 ns.

## Cause

Two separate effects add up.

- The bench takes the enhancer's current from the VDDX and VSSX supplies, so it also counts the displacement current of any wiring capacitance between those nets and a moving net. The outputs are kicked in common mode at every phase edge and reset by about 0.6 V within a nanosecond at the start of p1. In the first cut VDDX and VSSX ran on margin columns beside the output and enable columns, with 7 to 8 fF to each output and 2.6 fF from VSSX to ENB.
- The push and pull gate nodes (PP, NN) run to every row that holds one of their devices. In the first cut PP carried about 55 fF of wiring and NN about 37 fF, which slows both mirrors and lowers the peak.

The same extracted netlist with only the 25 wiring capacitors on VDDX and VSSX removed reads 0.48% and 0.40% at tt, and with every wiring capacitor removed it gives the schematic's figures. The devices as drawn are therefore not at fault.

## Fix

The layout script was changed as follows:

- VDDX and VSSX have no column. Each sits on the track next to its own row behind a supply track, and the push fingers are drawn in pairs that share their VDDX side.
- The output columns lie outermost beside a supply, and the output tracks lie between supply tracks.
- PP, NN and the rectifier nodes run on columns over the rows, next to their devices, so their tracks stay short.

The capacitances come from `signoff extract` on a scratch configuration of kind analog that lists sre, and the settling figures from `signoff sim CONFIG settle --corner C --samples 0`, where CONFIG is the project's configuration with a `[[cell]]` entry that gives sre the layout `build/layout/sre.gds`. Neither configuration is committed. The figures are from the extracted enhancer, with every other block schematic.

| wiring capacitance | first cut | now |
|---|---|---|
| VDDX to each output | 7.3 / 8.3 fF | 4.0 fF |
| VSSX to each output | 3.8 / 6.3 fF | 1.4 fF |
| VSSX to ENB | 2.6 fF | none |
| PP (P / N side) | about 55 / 52 fF | 36 / 34 fF |
| NN (P / N side) | about 38 / 36 fF | 28 / 27 fF |

| run | tsettle_ns | aux_small_pct | aux_p1_pct | firings min / max | aux_peak_ma |
|---|---|---|---|---|---|
| tt | 55.74 | 4.41 | 9.18 | 1 / 1 | 0.160 |
| ss_cold | 54.05 | 2.93 | 5.52 | 1 / 1 | 0.143 |
| ss_hot | 79.10 | 6.00 | 8.63 | 1 / 1 | 0.087 |
| ff_cold | 49.07 | 4.66 | 10.41 | 1 / 1 | 0.234 |
| tt, capacitors on VDDX and VSSX removed | 55.72 | 0.48 | 0.40 | 1 / 1 | 0.160 |
| tt, every wiring capacitor removed | 52.23 | 0.33 | 0.20 | 1 / 1 | 0.214 |
| ss_hot, every wiring capacitor removed | 76.92 | 0.24 | 0.14 | 1 / 1 | 0.158 |

## Open

Both quiet rows are unmet on the extracted enhancer. Most of the remaining 4 fF between VDDX and each output lies between the source and drain strips of the push fingers and where the output strips cross the VDDX track, so the layout alone is not expected to bring the rows under 1%. The bench needs a way to tell the enhancer's conduction from displacement current, for example the supply current averaged over a nanosecond, before the drawn core replaces its schematic in the settle bench.

The PP and NN wiring still nearly halves the peak at ss_hot and costs 2 ns of settling there (79.1 ns against 80 ns). A second cut can move the dead-zone copies of the bias mirror next to the push row, which shortens PP further, at some cost in matching to the ISRE diode.

## Since then

The settle bench now averages the supply currents over 2 ns before every figure of the enhancer, so displacement current through the wiring on VDDX and VSSX cancels while the firing, about 10 ns long, keeps its charge. The enhancer is now drawn inside the core, beside the second OTA. On the extracted core the quiet row reads 0.29 to 0.48% and the sampling-phase row 0.08 to 0.14% over the four CI corners, 0.39% at worst over the 20 mismatch samples, settling 50.3 to 62.3 ns, with one firing per step (`make signoff`, extracted core). Both quiet rows and settling hold.
