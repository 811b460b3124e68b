# Folding-node recovery after a full-scale step

## Symptom

The settle bench at tt (schematic, `make plots`, doc/plots/folding_tt.png) shows the folding node on the side that takes the whole tail rising from 0.16 V to 0.48 V in the first nanosecond of a full-scale p2, then falling to 0.055 V before it returns to rest about 30 ns later. The clamp was meant to hold it within 0.1 V. The differential output overshoots 1.2 V by about 50 mV at tt, and at ss_hot it carries a slow tail of about 4 mV with a time constant near 30 ns. The settle bench at ss_hot reads 76.5 ns, and 77.6 ns with the reference current 5% low (`signoff sim signoff/mikrosettle.toml settle --corner ss_hot --samples 0 --at iref_scale=0.95`), against 80 ns.

## Cause

The clamp is a follower-driven NMOS that is nearly off at rest, so it turns on only after the folding node has already risen several hundred millivolts. The gain-boosting amplifiers on the NMOS cascodes run at 2 to 3 uA and are slow against the closed loop, so they slew when the folding node jumps and then settle as a pole-zero doublet, which gives the slow tail.

## Fix

None yet. The settling rows are met at every corner, but with little margin at ss_hot. A clamp that conducts within tens of millivolts of the rest level and boosters whose bandwidth lies well above the loop's crossover are the next steps, together with the booster noise (noise-booster.md).

## The follower's level shift over the corners

The second OTA keeps this clamp: a 3.4 uA lvt PMOS follower (W 10, L 0.35) lifts each folding node onto the gate of a standard NMOS clamp (W 10, L 0.15). The enhancer bench's copy of the amplifier (benches/cells/sre.sp, schematic) was run to an operating point at rest and with its inputs held 0.4 V apart, at each CI corner and at the fast, hot and low-supply crossing, with the runs of `make cells` and `make crossings`:

| corner | follower shift at rest | clamp current at rest | clamp's copy at rest | folding node steered | clamp current steered |
|---|---|---|---|---|---|
| tt | 0.325 V | 0.15 uA | 0.85 uA | 0.49 V | 139 uA |
| ss_cold | 0.548 V | 1.8 uA | 3.6 uA | 0.33 V | 140 uA |
| ss_hot | 0.250 V | 0.40 uA | 1.3 uA | 0.54 V | 126 uA |
| ff_cold | 0.355 V | 0.04 uA | 0.46 uA | 0.45 V | 139 uA |
| ff, 125 C, 1.62 V | 0.064 V | 0.01 uA | 0.09 uA | 0.58 V | 47 uA |

The follower runs in weak inversion, so its shift falls from 0.55 V cold to 0.06 V at ff and 125 C, and the clamp engages only once the folding node has risen by 0.15 to 0.4 V. At the crossing the shift is gone: the node rises to 0.58 V, the steered pair's on side is left with 18 mV across it (its drain at 0.647 V, the tail at 0.665 V), and 104 uA of the 397 uA tail spills into the off side. The amplifier's own output current at 0.4 V is then 75 uA there, against 104 to 122 uA at the CI corners (sre_ota_current in doc/crossings.md), which lengthens the slewing behind the crossing's settling miss (design-failure note Settling at the fast, hot and low-supply crossing).

At ss_cold the shift is large enough that the clamp conducts 1.8 uA at rest and its copy 3.6 uA, above the mirror's 2.3 uA dead zone, so the mirror returns 1.2 uA into each output at rest there. That is a common-mode current that the CMFB absorbs; the schematic's notes now give these figures.

A follower in moderate inversion, or a clamp gate taken from a replica of the folding node's rest level, would hold the shift over the corners. Either is a change to the OTA and to its drawing, not made in this revision.
