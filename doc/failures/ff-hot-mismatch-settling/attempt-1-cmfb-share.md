# End error over mismatch at ff_hot, attempt 1: the CMFB's share and the ceilings' tails

This is the first of four recorded attempts at the row settle_end_error_ff_hot_mismatch (design-failure note Settling over mismatch at ff_hot).

## Change

The change built in the core since the design-failure note's Fix: the CMFB's six devices M3C at W 30 (nf 2), the tail's 32 units M3 at W 48, so that the CMFB carries 130 of the tail's 386 uA at tt, and the ceilings' tails MLTN and MLTP at W 8, L 2 (6.4 uA at tt). Before it was built, copies of the extracted netlist of the earlier core showed its effect on that core's sample 4 (attempts 3c and 3d of the note): the end error of the 200 ns samples fell from 0.248% to 0.100%.

## Result on the built core

Settle bench with the full-scale samples that follow zero, the other polarity and the same polarity, extracted core, `signoff sim signoff/mikrosettle.toml settle --corner ff_hot --samples 5`. The end errors are those of each 200 ns sample against the settled value, in the bench's order (+ after zero, + after -, + after +; - after +, - after -).

| ff_hot | long phases, + / - | + samples | - samples |
|---|---|---|---|
| nominal | 58.35 / 55.77 ns | +0.030, +0.016, +0.011% | +0.028, +0.026% |
| sample 1 | 64.26 / 60.74 ns | +0.070, +0.055, +0.038% | +0.039, +0.041% |
| sample 2 | 49.37 / 59.07 ns | +0.142, +0.112, +0.069% | +0.104, +0.106% |
| sample 3 | 65.03 / 59.36 ns | +0.042, +0.033, +0.025% | +0.019, +0.020% |
| sample 4 | 56.52 / 63.28 ns | +0.078, +0.037, +0.031% | +0.123, +0.116% |
| sample 5 | 63.85 / 59.16 ns | +0.081, +0.057, +0.054% | +0.087, +0.094% |

On that core the row was unmet: sample 2 ended 0.142% and sample 4 0.123% from the settled value, while every long phase settled within 66 ns. The sample that follows zero is the worst, not the one that follows its own sign.
