# Folding-node recovery after a full-scale step

## Symptom

The settle bench at tt (schematic, `make plots`, doc/plots/folding_tt.png) shows the folding node on the side that takes the whole tail rising from 0.16 V to 0.48 V in the first nanosecond of a full-scale p2, then falling to 0.055 V before it returns to rest about 30 ns later. The clamp was meant to hold it within 0.1 V. The differential output overshoots 1.2 V by about 50 mV at tt, and at ss_hot it carries a slow tail of about 4 mV with a time constant near 30 ns. The settle bench at ss_hot reads 76.5 ns, and 77.6 ns with the reference current 5% low (`signoff sim signoff/mikrosettle.toml settle --corner ss_hot --samples 0 --at iref_scale=0.95`), against 80 ns.

## Cause

The clamp is a follower-driven NMOS that is nearly off at rest, so it turns on only after the folding node has already risen several hundred millivolts. The gain-boosting amplifiers on the NMOS cascodes run at 2 to 3 uA and are slow against the closed loop, so they slew when the folding node jumps and then settle as a pole-zero doublet, which gives the slow tail.

## Fix

None yet. The settling rows are met at every corner, but with little margin at ss_hot. A clamp that conducts within tens of millivolts of the rest level and boosters whose bandwidth lies well above the loop's crossover are the next steps, together with the booster noise (noise-booster.md).

## The follower's level shift over the corners

The second OTA keeps this clamp: a 3.4 uA lvt PMOS follower (W 10, L 0.35) lifts each folding node onto the gate of a standard NMOS clamp (W 10, L 0.15). The enhancer bench (benches/cells/sre.sp, schematic) holds two copies of the amplifier, one with its inputs 0.4 V apart and one at rest, and prints the clamps' figures as the rows fold_steered, fold_follower_shift, fold_clamp_rest, fold_clamp_copy_rest and fold_mirror_rest (`make cells` at the CI corners, `make crossings` at the crossing; the table is in doc/crossings.md):

| corner | follower shift at rest | clamp at rest | clamp's copy at rest | mirror into an output at rest | folding node steered |
|---|---|---|---|---|---|
| tt | 325 mV | 0.15 uA | 0.85 uA | 0 | 490 mV |
| ss_cold | 548 mV | 1.8 uA | 3.5 uA | 1.2 uA | 331 mV |
| ss_hot | 250 mV | 0.41 uA | 1.3 uA | 0 | 541 mV |
| ff_cold | 355 mV | 0.04 uA | 0.45 uA | 0 | 451 mV |
| ff, 125 C, 1.62 V | 64 mV | 0.02 uA | 0.09 uA | 0 | 583 mV |

The follower runs in weak inversion, so its shift falls from 0.55 V cold to 0.06 V at ff and 125 C, and under a 0.4 V input the clamp holds the folding node only after it has risen 0.21 to 0.40 V from rest. At the crossing the shift is gone and the node rises to 0.58 V. An operating point of the same steered copy at the crossing, made from the bench's deck and not committed, shows the pair's on side left with 18 mV across it (its drain at 0.647 V, the tail at 0.665 V) and 104 uA of the 397 uA tail spilling into the off side. The amplifier's own output current at 0.4 V is then 75 uA there, against 104 to 122 uA at the CI corners (sre_ota_current in doc/crossings.md), which lengthens the slewing behind the crossing's settling miss (design-failure note Settling at the fast, hot and low-supply crossing).

At ss_cold the shift is large enough that the clamp conducts 1.8 uA at rest and its copy 3.5 uA, above the mirror's dead zone (2.3 uA in an operating point of the bench's deck, not committed), so the mirror returns 1.2 uA into each output at rest there. That is a common-mode current that the CMFB absorbs; the schematic's notes now give these figures.

Operating points of the same copies with the follower in moderate inversion (W 1 to 4 um, netlist copies not committed) moved the whole shift up or down but kept its spread: at W 1 um it ran from 0.25 V at the crossing to 0.70 V at ss_cold, and the clamp then drew 48 uA at rest at ss_cold. A clamp gate taken from a replica of the folding node's rest level would track the clamp's own threshold instead; it is a change to the OTA and to its drawing, not made in this revision.

The follower has since given way to a comparator clamp against a replica of the boosters' rest level (design-failure note Booster recovery at 125 C).
