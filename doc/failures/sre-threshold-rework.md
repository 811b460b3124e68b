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

None in this revision. A smaller dead zone in the pull mirror at 125 C would bring its threshold down to the push path's. The row stays listed as missed in the tables of the leaf cells and crossings.
