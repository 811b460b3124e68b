# OTA DC gain far below the plan

The first schematic of the OTA gave 43 dB of open-loop differential gain at tt in the loop bench
(schematic), against about 68 dB in the plan. The pair (L = 0.35 um), the lvt loads (L = 0.5 um) and the
lvt PMOS cascodes (L = 0.35 um) all had gm/gds between 8 and 13, and the loads and sinks sit only 50 to
70 mV above their Vdsat, where the kit's output conductance is high.

Loads and sinks were moved to L = 1 um and the PMOS cascodes to L = 0.5 um, and the triode devices of the
cascode bias generators were narrowed to give about 0.19 V across the loads and sinks at tt. The loop
bench then reads 49 dB at tt (schematic), which still misses the 70 dB stretch row and leaves about 2% of
gain error at tt, above the function row. The remaining limit is the output conductance of the short
input pair and of the loads. A gain-boosted (regulated) cascode on both sides of the output branch is
the likely fix and has not been tried yet.

## Second pass

The loads and every PMOS current unit at VBP moved to L = 2 um (W = 60 um for 10 uA), with the bias
replica to match, and the PMOS cascodes to L = 1 um. The NMOS cascodes are gain-boosted by a
one-transistor amplifier whose input is level-shifted by an NMOS diode from the folding node, so that the
folding-node level (0.13 V at ff_cold, 0.16 V at tt, 0.21 V at ss_hot) tracks the sinks. A first booster
with an lvt PMOS follower as the level shift put the folding node at 0.04 V at ss_cold, because the lvt
PMOS threshold moves about three times as far as the NMOS one, and was dropped.

| corner (schematic, loop bench) | gain_db | pm_deg | crossover | cm_op_mv | sat_margin_mv |
|---|---|---|---|---|---|
| tt | 70.0 | 87.5 | 23.0 MHz | 1.0 | 46 |
| ss_cold | 68.9 | 91.1 | 26.5 MHz | 2.4 | 54 |
| ss_hot | 69.4 | 88.2 | 18.3 MHz | 1.3 | 59 |
| ff_cold | 70.3 | 86.7 | 28.7 MHz | 1.0 | 34 |

The function bench then reads a gain error of 0.24% at tt (schematic). The booster's noise is the new
problem, noted under its own name.
