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

The common-mode miss comes from the edge between p1 and p2. In the lead-in cycle the warm-started output common mode sits within 0.1 mV of VCMO through p1, jumps by about 80 mV at the start of p2, and settles to a steady 6.8 mV offset for the rest of that p2. At tt the same offset is 0.4 mV and at ss_hot_lowrc 1.2 mV. A steady offset through p2 points to charge moved onto the CMFB capacitors at the phase edge, which only the next refresh in p1 removes. By the end of the next full-scale p2 the offset is down to 1.4 mV. Attempt 10 below separates it: with ideal switches in place of the CMFB's four switches on the CMC and VBCM side, the offset falls to 2.97 mV, so most of it is those switches' charge.

## Fix

None in this revision. Both are for the OTA's design. The settling tail would shrink with a clamp that holds the folding node nearer its rest (the architecture asks for 0.1 V, and the settle bench shows it moving 0.41 to 0.67 V over the corners and crossings) or a booster cap with more current, each against the noise budget. The crossing stays listed with these misses in the crossings table.

## On the extracted core

With the drawn core in every bench, the same crossing reads 91.5 ns and 8.0 mV, with the folding node rising 0.42 V and one firing per step (`signoff sim benches/outside.toml settle --corner ff_hot_lowvdd --samples 0`, extracted core). The crossing stays in signoff/pending.

## Attempts

Four changes to the booster and one to the enhancer were tried at this crossing. Each booster change was made in a copy of the generated OTA netlist and is not committed. Each row below is one run of `signoff sim benches/outside.toml settle --corner ff_hot_lowvdd --samples 0 --schematic` with that netlist, against 88.7 ns and 6.74 mV for the unchanged schematic in the same session.

| attempt | change | settling | starting common mode | what else moved |
|---|---|---|---|---|
| 1 | booster cap raised from 5 to 6 sink units | 95.0 ns | 9.86 mV | worse on both, so more booster current is the wrong way |
| 2 | booster compensation MIM cut from 27 to 20 um a side | 91.1 ns | 6.73 mV | worse settling |
| 3 | booster cap cut from 5 to 4 sink units | 66.6 ns | 3.15 mV | both met here, but the cap then equals the booster's load, the booster no longer holds its operating point, and the loop bench at ss_hot reads 12.3 mV of output common-mode error against 10 mV (its other figures withheld) |
| 4 | booster compensation MIM raised from 27 to 33 um a side | 69.8 ns | 6.78 mV | settling met here, but tt slows from 47.9 to 65.3 ns and ss_hot reads 59.5 ns, because the slower booster leaves a doublet in the linear tail |
| 5 | enhancer dead zones cut to four push and two pull units (see Enhancer threshold after the output-stage rework) | 87.3 ns | 6.74 mV | adopted for the threshold row; on the extracted core the crossing reads 90.3 ns and 8.04 mV |
| 6 | booster cap of 4.5 sink units (the fifth at half width), 5 uA above the load's rest | 52.6 ns | 5.11 mV | settling met here, but ss_hot slows from 53.8 to 70.9 ns on the schematic, and at ff_cold the booster loses its operating point (the booster bench reads 11.7 mV of output common-mode error, its figures withheld) |
| 7 | booster cap of 4.25 sink units, 2.5 uA above the load's rest | 61.9 ns | 4.16 mV | both met here, but the loop bench at ss_hot reads 10.06 mV of output common-mode error against 10 mV |

Attempts 6 and 7 were run after attempt 5, so they carry its enhancer. The misses come from the booster's large-signal behaviour: a booster that pulls its cascode gate far during the step returns slowly, and one whose cap sits near its load's rest current loses the operating point at some corner. Attempts 3, 6 and 7 show that the tail and the common-mode error shrink as the booster's pull-down is cut, and that no cap current clears both here while it keeps the operating point at every corner, so the remaining route was a change of the booster's topology (a pull-down that saturates near its rest current while the gain stays), which is a change of architecture and needs its own review.


## Attempts on a clamp of the cascode gates and on the CMFB switches

Six more changes were tried, again each in a copy of the generated OTA or CMFB netlist that is not committed, each row one run of `signoff sim benches/outside.toml settle --corner C --samples 0 --schematic` per corner. In the same runs the unchanged schematic reads 87.3 ns and 6.74 mV at the crossing, and 51.7, 53.5, 53.8 and 42.9 ns at tt, ss_cold, ss_hot and ff_cold. None of the six was drawn or extracted.

| attempt | change | crossing | CI corners | what else moved |
|---|---|---|---|---|
| 8 | an NMOS clamp (W 5, L 0.5) from VDD onto each cascode gate, its gate at a fixed 1.3 V source | 76.8 ns, 6.73 mV | not run | the cascode gate falls to 0.58 V instead of 0.51 V; with the source at 1.15 V the clamp barely acts (85.1 ns) |
| 9 | the same clamps (standard NMOS, W 5, L 0.3) biased by a replica: one 10 uA VBP unit into a diode MR2 (W 2.5) on a diode MR1 (W 5, L 0.3, at the cascode's current density) | 73.1 ns, 6.60 mV | ss_cold 52.9, ss_hot 73.8 ns | ss_hot slows by 20 ns; at ss_cold the two diodes and the source need more than 1.62 V, so the stack carries 4.4 uA, not 10 uA |
| 10 | ideal switches (ngspice sw, 1 kohm) in place of the eight CMFB transistors, then of only the four on the CMC and VBCM side | 84.3 ns, 2.21 mV; 86.3 ns, 2.97 mV | not run | a diagnosis, not a design: the starting common-mode error is the charge of the CMFB switches on the CMC side |
| 11 | those four switches as PMOS only (pfet_01v8, W 0.84, L 0.15), each with a dummy driven by the opposite clock: half width on the refresh capacitor for the p1 switches, full width on CMC for the p2 switches | 87.3 ns, 3.22 mV | ss_cold 84.4 ns, and 84.2 ns with the clamp of attempt 9 in the same OTA | CMC sits at 0.89 V at ss_cold, where a PMOS alone is barely on |
| 12 | those four transmission gates at twice the width (0.84 um) with dummies of both types, sized as in attempt 11 | 88.1 ns, 3.94 mV | tt 52.2, ss_cold 52.4, ss_hot 50.3, ff_cold 43.2 ns; starting common mode 0.21 to 1.5 mV | the CM start is met on the schematic at the crossing with 1 mV to spare, less than the 1.3 mV that extraction added before; settling is unchanged |
| 13 | attempt 12 with the clamps of attempt 9 made lvt (L 0.5) so that the stack fits at 1.62 V, MR2 at W 2.5 and then at W 5 | 73.2 ns, 3.75 mV; 74.0 ns, 3.88 mV | tt 47.5 and 43.0, ss_cold 52.0 and 51.9, ss_hot 74.3 and 71.2, ff_cold 36.4 and 29.6 ns | ss_hot slows by 17 to 20 ns with either clamp |

Attempt 10 separates the two misses: the common-mode error at the start is charge of the CMFB switches, and attempt 12 is a fix for it that leaves the CI corners as they were. The settling miss is not: a clamp that stops the cascode gate's dip ends the overshoot at the crossing, but at ss_hot the same dip is what lets the rising side slew. With the clamp the cascode keeps conducting through the step, and 40 ns after the full-scale step the output is 26 mV from its final value against 12.6 mV without it (ss_hot, attempts 9 and 13). The crossing and ss_hot want opposite things from one gate. At both, the side whose output falls ends at 0.21 V with its cascode in triode, and its booster creeps up by 0.07 to 0.1 V through the whole p2, so the last millivolts come slowly at both.

One more change tested the enhancer's share:

| attempt | change | crossing | CI corners | what else moved |
|---|---|---|---|---|
| 14 | the enhancer's ISRE diode cut from four units to three, so every current mirrored from ISRE rises by a third | 88.2 ns, 6.74 mV; enhancer peak 0.198 mA against 0.192 mA | tt 52.3, ss_hot 57.7, ff_cold 43.9 ns | the peak rises 12% at tt and 14% at ff_cold but 3% at the crossing, and ss_hot slows by 4 ns |

At the crossing the enhancer's peak does not follow its bias; no run has separated why (the push devices' drain voltage, with the rising output near the 1.62 V supply, is one candidate). The amplifier's own slewing is short there as well: its output current at 0.4 V is 75 uA against 104 to 122 uA at the CI corners (sre_ota_current, `make crossings` and `make cells`, schematic), because the folding-node clamp's follower loses its level shift at ff and 125 C and the steered pair's on side runs out of drain voltage (design-failure note Folding-node recovery after a full-scale step). Ending the slewing sooner there needs a folding-node clamp whose level holds over the corners, or more enhancer push at low headroom, and attempt 12 would then serve the starting common mode. None of these is built. The crossing stays in signoff/pending with its best figure on the extracted core, 90.3 ns and 8.04 mV.

The reworked OTA and CMFB schematics, with a comparator clamp whose level holds over the corners, ceilings on the cascode gates and dummies on the CMFB's p2 switches, settle at ff, 1.62 V, 125 C (now the locked corner ff_hot) and start close to the output common mode there (design-failure note Booster recovery at 125 C).
