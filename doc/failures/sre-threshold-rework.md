# Enhancer threshold after the output-stage rework

## Symptom

With five push and three pull units, the enhancer's own bench (`make cells` and `make crossings`, schematic) holds its turn-off delay and overshoot bound at ff_cold (0.77 ns and 0.389 pC, against 0.9 ns and 0.49 pC), but misses the top of its threshold window by more than before:

| corner | push threshold | pull threshold | row limit |
|---|---|---|---|
| tt | 111.0 mV | 119.4 mV | 130 mV |
| ss_hot | 128.7 mV | 143.0 mV | 130 mV |
| ss_hot_lowrc | 128.7 mV | 143.0 mV | 130 mV |
| ff_hot_lowvdd | 128.4 mV | 149.3 mV | 130 mV |
| ff_cold | 94.7 mV | 100.0 mV | 75 mV (bottom) |

With four push and two pull units the worst was 133.8 mV at ss_hot (design-failure note Enhancer budgets on its own bench).

## Cause

The misses are all in the pull path, whose threshold lies 5 to 21 mV above the push path's, most at 125 C. As the earlier note describes, the pull mirror has a dead zone of its own on top of the push path's. The threshold is read where a current passes 1% of its own peak, and the larger output stage raised both paths' thresholds at ss_hot by 7 to 9 mV. The push path alone stays 1.3 mV inside the window at ss_hot. The bench does not separate the two dead zones further.

Note that the 130 mV top comes from the settling budget at ss_hot, where a higher threshold leaves more error for linear settling. The settle bench still settles in 67.2 ns at ss_hot and 71.7 ns at ss_hot_lowrc with one firing per step, so the miss costs settling margin rather than function.

## Fix

Three changes to the dead-zone currents were tried, each in a copy of the generated enhancer netlist and run with `signoff sim benches/outside.toml sre --samples 0` at the corners named (schematic). The unchanged cell reads 143.0 mV at ss_hot.

| attempt | change | pull threshold at ss_hot | other figures |
|---|---|---|---|
| 1 | pull dead-zone sink from 3 to 2 units (7.5 to 5 uA) | 139.0 mV | ff_cold threshold 94.7 mV, charge 0.418 pC |
| 2 | as 1, and the pull mirror MK3 from 2 to 3 units | 136.6 mV | charge at ff_cold 0.582 pC against 0.49 pC, a miss |
| 3 | as 1, and the push dead-zone source from 5 to 4 units (12.5 to 10 uA) | 128.6 mV | ff_cold 89.1 mV (bottom 75 mV), charge 0.441 pC, ff_hot_lowvdd 127.8 mV, ss_hot_lowrc 128.6 mV |

Attempt 3 is adopted in the schematic and in the drawn core, where the two dropped copies of each mirror are replaced by dummies. On the extracted core the settle bench then reads 51.5 ns at ff_cold and 61.3 ns at ss_hot, with the quiet row at 0.27% and 0.42% and one firing per step (`signoff sim signoff/mikrosettle.toml settle --corner ff_cold,ss_hot --samples 0`). The margin on the threshold's top at ss_hot_lowrc is 1.4 mV.
