# Booster recovery at 125 C

## Symptom

Judged against the value that a long amplification phase reaches, the extracted core settled in 121.2 ns at ss_hot (settle bench, extracted core, before this rework) and missed 80 ns at every hot condition. At ff, 1.62 V, 125 C it started the settle bench 8.0 mV off its output common mode, against the 5 mV of settle_cm_start.

## Cause

At full scale on 1.62 V the falling output ends at 0.21 V over a folding node that rests at 0.18 V, so the NMOS cascode on that side keeps about 25 mV and sits deep in triode. Its gate then moves its source only a fraction as much as in saturation, the booster's loop gain falls by that fraction, and the booster's output creeps up for about 300 ns with the differential output behind it. At ff and 125 C the follower of the old folding-node clamp had lost its level shift (64 mV, fold_follower_shift of the enhancer bench, schematic), so the clamp acted late, the steered pair ran out of drain voltage and the booster of the rising side was pulled far down, from where it crept back.

The starting common-mode error was the charge of the CMFB switches on the CMC side at the edge from p1 to p2 (design-failure note Settling at the fast, hot and low-supply crossing).

## Fix

The OTA and CMFB schematics were reworked as follows.

| part | change |
|---|---|
| NMOS cascodes M9, M10 | W 20 um (nf 4) widened to W 60 um (nf 12), so the falling side keeps more of its gain at full scale |
| ceiling on each cascode gate | a replica of the cascode (MLRN, MLRP) at 1.7 times its current density, an nfet_01v8 pair (L 1, W 10) on a 3.8 uA tail (1.9 uA in the schematic figures below; see The drawn core; about 8.5 uA at L 1 since the design-failure note Settling over mismatch at ff_hot) that compares the gate with the replica's gate, a PMOS mirror, a small rectifier and a pull-down of four times the rectified current, off at rest |
| folding-node clamps | the follower gives way to a pfet_01v8 pair (L 0.35, W 10) on half a bias unit (5.4 uA at tt) that compares the folding node with VREF, and drives a diode (W 0.5) that sets the clamp M19, M20 and its copy M21, M22 at twenty times its current |
| VREF | a replica of the boosters' rest level at 2.8 uA, each device at the density of the one it stands for, lifted by a res_high_po resistor (W 0.35, L 33) |
| dead zone of the clamp mirror (M27, M28) | removed, because the clamp's copy is now off at rest (at most 0.4 nA, fold_clamp_copy_rest of the enhancer bench, schematic) |
| CMFB switches on the CMC and VBCM side | twice the minimum width, with dummies of 0.65 um on CMC for the p2 switches only |
| output MIM CO | 0.5 pF reduced to 0.4 pF, which buys 4.1 ns at ss_hot for 1.8 uV of noise at ff, 125 C |

Two parts behave differently from the first sizing. The ceiling's rectifier must be small (L 0.5). At the trip its current is a fraction of a microamp, and with L = 2 devices the node between the rectifier's diode and its mirror has to swing about 0.7 V on some 75 fF (a hand estimate from the gate areas), so in attempt 3 the pull-down came on 80 to 110 ns into the step, after the slow tail. The ceiling's trip must also sit below the gate's climb at ff and 125 C (about 50 mV), or the ceiling engages weakly and just as slowly. Half-width dummies on the refresh capacitors for the p1 switches cut the starting common mode in the settle bench, which starts warm, but left a steady offset of 18.5 mV after start-up at ff, 1.62 V, 125 C (startup bench), against 2.4 mV without them (attempts 2 and 10 below).

The additions would have cost about 38 uA at tt (1.295 mW, power bench, schematic). The clamp comparators run on half a bias unit, the ceilings on a third of a unit and a 1.9 uA tail, and VREF on a quarter of a unit, which brought the static power to 1.257 mW before the ceilings' tails were doubled for the drawn core.

## Figures of the reworked schematic

Every figure below is from the schematic, each row one run of `signoff sim CONFIG BENCH --corner C --samples 0 --schematic` with the settle bench restricted to the one condition by `--at temp=T --at vdd=V`.

| row | condition | figure | target | command |
|---|---|---|---|---|
| settling | tt | 43.7 ns | 70 ns | `signoff/mikrosettle.toml settle --corner tt` |
| settling | ss_cold | 52.1 ns | 70 ns | `signoff/mikrosettle.toml settle --corner ss_cold` |
| settling | ss_hot | 60.7 ns | 70 ns | `signoff/mikrosettle.toml settle --corner ss_hot` |
| settling | ff_cold | 34.8 ns | 70 ns | `signoff/mikrosettle.toml settle --corner ff_cold` |
| settling | ff_hot | 59.7 ns | 70 ns | `signoff/mikrosettle.toml settle --corner ff_hot` |
| settling_typical_hot | tt, 125 C, 1.62 V | 56.5 ns | 70 ns | `signoff/mikrosettle.toml settle --corner tt --at temp=125 --at vdd=1.62` |
| settling_fast_hot | ff_cold, 125 C, 1.98 V | 40.9 ns | 70 ns | `signoff/mikrosettle.toml settle --corner ff_cold --at temp=125 --at vdd=1.98` |
| settle_cm_start | ff_hot | 1.86 mV | 3.5 mV | settle bench at ff_hot |
| settle_cm_start | other five conditions | 0.70 to 3.54 mV | 5 mV | settle bench at each |
| enhancer_quiet, aux_p1 | seven conditions | at most 0.024% and 0.0071% | 1% | settle bench at each |
| sre_firings_min, sre_firings_max | seven conditions | 1 and 1 | 1 | settle bench at each |
| noise | ff_hot, 1.62 to 1.98 V | 137.4 to 141.0 uV | 145 uV | `signoff/mikrosettle.toml noise --corner ff_hot` |
| noise | ss_hot, 1.62 to 1.98 V | 117.6 to 119.9 uV | 145 uV | `signoff/mikrosettle.toml noise --corner ss_hot` |
| static_power | tt | 1.257 mW | 1.27 mW | `signoff/mikrosettle.toml power --corner tt` |
| phase_margin | five corners | 75.0 to 80.8 degrees | 65 degrees | `signoff/mikrosettle.toml loop --corner C` |
| cm_phase_margin | five corners | 75.2 to 76.6 degrees | 50 degrees | loop bench at each |
| booster_margin | five corners | 79.0 to 84.2 degrees | 45 degrees | `signoff/mikrosettle.toml booster --corner C` |
| function | ss_hot | 0.70% | 1% | `signoff/mikrosettle.toml function --corner ss_hot` |
| function | ff_hot | 1.38% | 1% | `signoff/mikrosettle.toml function --corner ff_hot` |
| function_typical | tt | 0.099% | 0.5% | `signoff/mikrosettle.toml function --corner tt` |
| trim | tt | 0.94% | 5% | `signoff/mikrosettle.toml trim --corner tt` |
| startup | ss_cold, ff_hot | 5.51 and 2.37 mV | 20 mV | `signoff/mikrosettle.toml startup --corner C` |

## Attempts

Attempts 1 to 9 were run on schematics and netlist copies that are not committed, with `signoff sim signoff/mikrosettle.toml settle --corner C --samples 0 --schematic`, with a copy of the settle deck that also saves the cascode gates and the ceiling and clamp nodes, or, for the starting common mode of attempt 8, with a copy cut after its lead-in cycle (same sources, loads and time step). Settling is given as the positive and then the negative step, followed by the starting common mode where it was read.

| attempt | change | ss_hot | ff_hot | other figures |
|---|---|---|---|---|
| 1 | the plan's sizes: cascodes W 60, ceilings with a W 3.75 replica on half a bias unit, a 3 uA tail and L 2 mirror and rectifier, comparator clamps on a full bias unit into a diode of a tenth of the clamp, VREF at 5.5 uA with RV L 15, CMFB unchanged | 67.7 / 65.5 ns | 114.8 / 116.5 ns, 6.23 mV | ff, 125 C, 1.98 V 42.2 / 42.4 ns |
| 2 | 1 and the CMFB of the plan: the four switches doubled, half-width dummies for the p1 switches, full-width for the p2 switches | not run | 64.0 / 139.5 ns, 3.39 mV | the gate of the falling side stops just below the ceiling's trip, which engages weakly and pulls it back over 200 ns |
| 3 | 2 with the replica at W 4.25, a lower trip | not run | 114.4 / 122.1 ns | the ceiling engages only 80 to 110 ns into the step |
| 4 | 2 with the ceiling's tail at 6 uA | not run | 64.1 / 140.5 ns | no change |
| 5 | 3 with the rectifier at L 0.5 (W 0.5, pull-down W 2) | 66.5 / 64.8 ns | 62.5 / 60.8 ns | tt 46.6, ss_cold 50.3, ff_cold 37.5, tt 125 C 1.62 V 62.3 ns; 1.295 mW; 139.7 uV |
| 6 | 5 with the clamp comparator on half a unit into a diode of a twentieth, the ceiling on a third of a unit with the replica at W 3.3 and a 2 uA tail, VREF at 2.8 uA, no dead zone | 62.7 / 60.4 ns | 64.6 / 62.2 ns, 3.58 mV | |
| 7 | 6 with VREF's amplifier and cap replicas at their devices' densities, RV L 33 | 65.7 / 63.9 ns | 63.1 / 60.9 ns, 3.58 mV | VREF 79 to 114 mV above the folding node |
| 8 | 7 with the p2 dummies at 1.0 um | not run | 1.63 mV | |
| 9 | 8 with CO at 0.4 pF | 61.6 / 59.6 ns | 60.7 / 58.5 ns, 1.63 mV | noise 141.0 uV against 139.2 uV at 0.5 pF; startup at ff_hot 18.4 mV, against 3.2 mV for the schematic before this rework |
| 10 | 9 without the p1 dummies, p2 dummies at 0.65 um (the committed schematic) | 60.7 / 58.7 ns | 59.7 / 56.5 ns, 1.86 mV | startup at ff_hot 2.37 mV, 18.5 mV with the p1 dummies of attempt 2 |

## Mismatch at ss_hot

Five fixed-seed mismatch samples of the settle bench at ss_hot (`signoff sim signoff/mikrosettle.toml settle --corner ss_hot --at temp=125 --at vdd=1.62 --samples 5 --schematic`) settle in 61.4 to 69.5 ns, and in every sample the end of the 200 ns phases lies within 0.024% of the settled value, so no ceiling trips at rest or leaves a slow tail. The trip sits 23 to 41 mV above the cascode gate at rest over the corners (ceiling_gap), against a sigma of about 5 mV from the replica, the pair and the mirror (a hand estimate from their areas). One sample starts 6.47 mV off its output common mode, above the 5 mV that settle_cm_start holds at the nominal corners; no row judges that figure over mismatch.

## Function at ff_hot

The settled gain error at full scale at ff, 1.62 V, 125 C reads 1.38% (function bench, schematic), inside the 2% of the function row but above the 1% aimed at for the schematic. It is headroom. The two full-scale samples read 1.33 and 1.37% while every other sample reads under 0.18%, and the unchanged schematic before this rework read 1.48% there. Three changes were tried on netlist copies, each with `signoff sim signoff/mikrosettle.toml function --corner ff_hot --samples 0 --schematic`:

| change | ff_hot |
|---|---|
| none | 1.38% |
| the ceilings' pull-downs removed, to show their share | 1.24% |
| NMOS cascodes at W 90 | 1.23% |
| PMOS cascodes M7, M8 at W 120 | 1.28% |
| both widenings together | 1.14% |

None reaches 1%, so none is built, and the 1% target stays missed at ff_hot with 1.38% as its figure.

## The drawn core

### Symptom

The first extraction of the redrawn core, with the schematic above, settled in 60.5 and 58.2 ns at ss_hot but in 117.6 and 126.2 ns at ff_hot, where the 200 ns samples ended 0.19% and 0.17% above the settled value (settle bench, extracted core, `signoff sim signoff/mikrosettle.toml settle --corner ff_hot --at temp=125 --at vdd=1.62 --samples 0`). The schematic reads 59.7 and 56.5 ns there.

### Cause

At full scale the ceiling of the falling side sets the booster's settled output, so its own speed is in the settling tail. Its comparator's output node (LAP, LAN) is pulled to within about 80 mV of VDD at rest and must fall about 0.6 V before the rectifier's diode conducts, and the pair's difference current that drives it is a fraction of the 1.9 uA tail. The drawing adds 14.4 fF of wiring to that node (3.0 fF to VDD, 3.0 fF to LBP, 2.6 fF to VSS, 2.4 fF to LTP and 2.4 fF to LXP, read from the extracted netlist), about as much again as its devices, and LBP and LXP move against it. The ceiling therefore pulled the cascode gate down about 55 ns later than on the schematic (LXN, the pull-down's gate, reached 0.46 V at 96 ns into p2 against 0.48 V at 40 ns, in copies of both runs that also save the ceiling's nodes, not committed), after the gate had risen 12 mV above its settled level, and the output followed the gate back over some 100 ns.

### Fix

Each ceiling's tail (MLTP, MLTN) is widened from W 4 to W 8 um at L 4, 3.8 uA, so the comparator slews its output node twice as fast. (It was later shortened to L 2, 6.4 uA, in the design-failure note Settling over mismatch at ff_hot.) The device keeps its place and its diffusion length in the drawing. It costs about 7 uW: 1.269 mW at tt on the extracted core (power bench, `signoff sim signoff/mikrosettle.toml power --corner tt --samples 0`), against 1.3 mW.

Three changes were tried first in copies of the extracted netlist at ff_hot, which are not committed, run by ngspice with the start-up file that signoff writes for the kit (design-failure note Draft runs without the kit's compatibility mode), and measured as the settle bench measures:

| change | ff_hot, + and - step |
|---|---|
| none | 117.5 / 126.2 ns |
| the wiring capacitance of the ceilings' nodes (LAP, LBP, LTP, LXP and their partners) removed | 66.5 / 63.7 ns |
| tails doubled (W 8) | 62.0 / 58.7 ns |
| tails tripled (W 12) | 64.0 / 61.7 ns |

### Figures of the drawn core

Each is one run of the settle bench on the extracted core, `signoff sim signoff/mikrosettle.toml settle --corner C --at temp=T --at vdd=V --samples 0`, restricted to the one condition:

| condition | + step | - step | end errors of the 200 ns samples | starting common mode | enhancer peak, 2 ns average |
|---|---|---|---|---|---|
| tt | 42.8 ns | 43.1 ns | +0.005%, +0.004% | 2.60 mV | 0.30 mA |
| ss_cold | 51.7 ns | 51.4 ns | +0.008%, +0.009% | 1.48 mV | 0.24 mA |
| ss_hot | 59.7 ns | 56.9 ns | -0.020%, -0.024% | 1.89 mV | 0.21 mA |
| ff_cold | 38.7 ns | 39.2 ns | +0.002%, +0.001% | 2.66 mV | 0.40 mA |
| ff_hot | 62.2 ns | 58.9 ns | +0.059%, +0.056% | 2.45 mV | 0.16 mA |
| tt, 125 C, 1.62 V | 54.4 ns | 49.1 ns | -0.019%, -0.021% | 0.93 mV | 0.19 mA |
| ff, low passives, 125 C, 1.98 V | 42.3 ns | 42.6 ns | +0.027%, +0.023% | 1.57 mV | 0.22 mA |

Five fixed-seed mismatch samples at ff, 125 C, 1.98 V (`--samples 5` on the same command) settle in 63.8 to 69.7 ns, with end errors of at most 0.033%.
Five at ss_hot (`--corner ss_hot --at temp=125 --at vdd=1.62 --samples 5`) settle in 53.9 to 58.6 ns, with end errors of at most 0.039% and starting common modes of 0.80 to 2.24 mV, so no ceiling trips at rest or leaves a slow tail in those samples.

### Open at a crossing

At ff, 125 C and 1.98 V with high passives, a crossing that no sign-off corner or condition holds, the settle bench reads 84.8 and 86.0 ns (`make crossings`, corner ff_cold_highrc, the condition temp=125 vdd=1.98 that the row settling_fast_hot brings). At 1.98 V neither cascode falls into triode; the output overshoots by 2.4 mV about 60 ns into p2 while the rising side's booster output returns from a 0.14 V dip and the other side's from a 39 mV rise, and the error falls to 0.71 mV at 96 ns and 0.02 mV at 200 ns. With low passives at the same supply and temperature it settles in 42.6 ns. In copies of that run's netlist, not committed, the ceilings' tails at W 12 and W 16 read 78.4/80.2 and 76.4/78.0 ns, so the ceiling's speed is only part of it; the larger booster compensation capacitance of the high-passive corner is the other candidate, and no run has yet separated the two. With the CMFB's share and the ceilings' tails doubled (design-failure note Settling over mismatch at ff_hot), the same condition reads 75.5 and 76.9 ns (`signoff sim benches/outside.toml settle --corner ff_cold_highrc --at temp=125 --at vdd=1.98 --samples 0`, extracted core), and the case has left signoff/pending.
