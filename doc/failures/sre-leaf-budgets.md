# Enhancer budgets on its own bench

## Symptom

The enhancer's own bench (`make cells` and `make crossings`, schematic) misses two of its budgets. The threshold reaches 133.8 mV at ss_hot and at ss_hot_lowrc, above the 130 mV top of the window. At ff_cold the turn-off delay is 1.08 ns against 0.9 ns, and the overshoot product of design review finding DR6, (Ipeak + 0.12 mA) td, is 0.47 pC against 0.37 pC.

## Cause

Both come from the pull path. Its threshold is 12 mV above the push path's at ss_hot (121.5 mV), because the pull mirror has a dead zone of its own on top of the push path's, and its turn-off is 0.4 to 0.6 ns slower than the push path's at every corner, because it has one more mirror node (see Enhancer turn-off delay). At ff_cold it also carries the largest peak, 0.32 mA, so the product takes both its delay and its peak.

The product is a bound that assumes the full peak for the whole delay. The charge that the pull path actually delivers after the threshold crossing is 0.09 pC at ff_cold, which with the OTA's 0.12 mA for the same 1.08 ns makes 0.22 pC, and the settle bench fires exactly once per full-scale step at every CI corner and every crossing.

## Fix

None in this revision. The enhancer is being reworked, and the leaf bench holds it to the window and to the DR6 product at ff_cold, so the rework can be judged with `make cell-sre`.
