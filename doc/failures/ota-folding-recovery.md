# Folding-node recovery after a full-scale step

## Symptom

The settle bench at tt (schematic, `make plots`, doc/plots/folding_tt.png) shows the folding node on the side that takes the whole tail rising from 0.16 V to 0.48 V in the first nanosecond of a full-scale p2, then falling to 0.055 V before it returns to rest about 30 ns later. The clamp was meant to hold it within 0.1 V. The differential output overshoots 1.2 V by about 50 mV at tt, and at ss_hot it carries a slow tail of about 4 mV with a time constant near 30 ns. The settle bench at ss_hot reads 76.5 ns, and 77.6 ns with the reference current 5% low (`signoff sim signoff/mikrosettle.toml settle --corner ss_hot --samples 0 --at iref_scale=0.95`), against 80 ns.

## Cause

The clamp is a follower-driven NMOS that is nearly off at rest, so it turns on only after the folding node has already risen several hundred millivolts. The gain-boosting amplifiers on the NMOS cascodes run at 2 to 3 uA and are slow against the closed loop, so they slew when the folding node jumps and then settle as a pole-zero doublet, which gives the slow tail.

## Fix

None yet. The settling rows are met at every corner, but with little margin at ss_hot. A clamp that conducts within tens of millivolts of the rest level and boosters whose bandwidth lies well above the loop's crossover are the next steps, together with the booster noise (noise-booster.md).
