# Settling at the fast, hot and low-supply crossing

## Symptom

With the second OTA and the reworked enhancer, the crossing of ff, 125 C, 1.62 V and low passives (`make crossings`, corner ff_hot_lowvdd, schematic) misses two rows of the stage: settling reads 89.1 ns against 80 ns, and the common-mode error before the first measured sample 6.74 mV against 5 mV. The rows that missed there before now hold. The function row reads 1.55%, the quiet row 0.028% and the sampling-phase row 0.008% (0.62% and 0.55% before the 2 ns average), and the enhancer fires once per step.

## Cause

The settling miss comes from the booster on the side whose output rises. The figures below are from a copy of the settle deck that also saves the cascode gates, run at the same corner and at tt on the schematic. The copy is not committed.

| | tt | ff_hot_lowvdd |
|---|---|---|
| folding node FP, rest / highest in the step | 0.147 / 0.746 V | 0.184 / 0.565 V |
| cascode gate GP, rest / lowest in the step | 0.862 / 0.678 V | 0.838 / 0.465 V |
| time of the lowest GP after the start of p2 | 17.5 ns | 33.7 ns |
| time for GP to return within 20 mV of rest | about 48 ns | about 83 ns |

While the pair is steered, FP is held high by its clamp and the booster pulls GP down at its capped current. At the corner the enhancer's peak falls to 0.16 mA, so the step takes longer, FP stays high for about 30 ns and GP falls 0.37 V, twice as far as at tt. After the release, FP undershoots to 0.08 V while GP is still slewing back at about 10 mV/ns, and the rising output overshoots its final value by about 30 mV differential (1.212 V at 52 ns into p2 against 1.181 V) before it returns through the 0.1% band at 89 ns.

The common-mode miss comes from the edge between p1 and p2. In the lead-in cycle the warm-started output common mode sits within 0.1 mV of VCMO through p1, jumps by about 80 mV at the start of p2, and settles to a steady 6.8 mV offset for the rest of that p2. At tt the same offset is 0.4 mV and at ss_hot_lowrc 1.2 mV. A steady offset through p2 points to charge moved onto the CMFB capacitors at the phase edge, which only the next refresh in p1 removes. By the end of the next full-scale p2 the offset is down to 1.4 mV. No run has yet separated the CMFB switches' charge from the other edges.

## Fix

None in this revision. Both are for the OTA's design. The settling tail would shrink with a clamp that holds the folding node nearer its rest (the architecture asks for 0.1 V, and the settle bench shows it moving 0.41 to 0.67 V over the corners and crossings) or a booster cap with more current, each against the noise budget. The crossing stays listed with these misses in the crossings table.

## On the extracted core

With the drawn core in every bench, the same crossing reads 91.5 ns and 8.0 mV, with the folding node rising 0.42 V and one firing per step (`signoff sim benches/outside.toml settle --corner ff_hot_lowvdd --samples 0`, extracted core). The crossing stays in signoff/pending.
