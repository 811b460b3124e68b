# Leaf cells and crossings

CI signs the stage off at five corners, each of which pairs a transistor corner with the supply, temperature and passive corner that stress it most (tt, ss_cold, ss_hot, ff_cold and ff_hot), and it runs the settle bench at tt, 125 C, 1.62 V and at ff, 125 C, 1.98 V too. The specification's ranges allow other combinations, so each block's shortest bench is also run once at the crossings of those ranges. These runs take too long for CI and are made by `make cells` and `make crossings` instead. Their configuration is benches/outside.toml, which includes the sign-off configuration, so the stage's benches and rows are exactly those of CI. The leaf-cell rows in it hold the design budgets and the quoted figures of the project's own, and are not rows of the specification.

The stage's benches (settle, function and clkbuf, which runs the whole stage) simulate the drawn core, extracted with capacitance only, like CI. The tgate, sre and ota benches simulate those cells from their schematics with estimated wire loads. The view column of each table says which, and every run leaves mismatch out (`--samples 0`).

## This revision

The two tables below were written by `make cells` and `make crossings` before the CMFB's share of the tail was doubled and the ceilings' tails shortened, before the CMFB's refresh capacitors grew, the ceilings' tails went to L 1 and the output capacitor to 0.3 pF, and before the CMFB's sense and refresh capacitors grew to 187 fF and the output capacitor went to 0.27 pF (design-failure note Settling over mismatch at ff_hot). Neither target has been run again since. Two of the crossings' settle runs were made on this revision, extracted core: ff_cold_highrc at 125 C and 1.98 V settles in 71.1 and 72.8 ns (`signoff sim benches/outside.toml settle --corner ff_cold_highrc --at temp=125 --at vdd=1.98 --samples 0`), and ss_hot_lowbias settles in 66.4 ns at 1.62 V and 57.2 ns at 1.98 V (`signoff sim benches/outside.toml settle --corner ss_hot_lowbias --samples 0`). The tgate, clkbuf and sre schematics did not change. The ota bench's schematic did change: it now has the CMFB's doubled share, the ceilings' shorter tails and the smaller output capacitor, and the cmfb schematic has the larger sense and refresh capacitors.

## Leaf-cell benches

Each leaf cell has a plain ngspice deck of its own under benches/cells and a measurement script in tcl/.

| bench | what it drives and loads | figures |
|---|---|---|
| tgate | one unit, the two-unit switch and the four-unit output short, each with 5 mV across it through 100 ohm, in a DC sweep of the level from VDD/2 - 0.6 V to VDD/2 + 0.6 V, gates asserted through 50 ohm | largest on-resistance of each group over the sweep, and where the unit's lies |
| clkbuf | the buffers inside the warm-started stage with its inputs at their common mode, through one clock period, so each phase drives exactly its own switches, the enhancer, the CMFB and the wiring | largest misalignment of each phase and its complement at mid-supply, the non-overlap, and the delay of p1d after p1 |
| sre | the enhancer alone, biased by the bias cell's ISRE and enabled through the clock buffer, its summing nodes driven through 100 ohm and each output loaded by Cf, the next stage and the output short, with a 1 kohm return to VCMO | threshold, peak current, turn-off delay and the charge that follows the threshold crossing |
| ota | the OTA alone with its bias cell, the CMFB in p2, Cf and the next stage on its outputs, its inputs at VCMI through noiseless 100 ohm | open-loop gain at 1 Hz, and input-referred noise from 1 Hz to 20 MHz with its density at 1 kHz and 1 MHz |

The OTA's port list and bias wiring are the two lines under the heading "OTA and its bias" in its deck, so you only need to change those when the amplifier's ports change. Its operating point holds the CMFB control node through a bench-only path that is open down to 1 Hz, and the bench reports the output common-mode error there. The noise of the OTA bench is an estimate from .noise, like every noise figure of the project.

The enhancer's threshold is the differential summing-node voltage at which an output current passes 1% of its peak on a ramp of 1 mV/ns, which is the share that the quiet row allows. Its turn-off delay runs from the summing-node voltage falling back through that threshold at 66 mV/ns to the current falling for good below a tenth of its peak. The overshoot bound of design review finding DR6 multiplies that delay by the peak current plus the amplifier's own output current at the same 0.4 V input, which the bench reads from a separate copy of the amplifier's schematic at each corner (sre_ota_current). It is worked at ff_cold, where it is tightest, with the second OTA's output capacitor in the load (design-failure note Enhancer overshoot bound with the output capacitor), so the table gives no verdict on it at other corners.

Run every leaf-cell bench at the CI corners and write the table below:

    make cells

Run one bench, at the corners that you name:

    make cell-sre CORNERS=tt,ff_cold

`make cells` runs `signoff sim benches/outside.toml tgate clkbuf sre ota --corner CORNER --samples 0 -j 2 --out build/cells/CORNER` for each CI corner and then writes the table with `make cells-table`.

<!-- cells: generated by tcl/crossings_table.tcl from spec/values.csv and spec/table.md of each run under build/cells; do not edit by hand -->
| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | view |
|---|---|---|---|---|---|---|---|
| tgate_short | at most 150 ohm | 42.61 | 139.5 | 67.2 | 26.66 | 44 | schematic |
| tgate_switch | at most 500 ohm | 85.2 | 278.6 | 134.3 | 53.32 | 87.97 | schematic |
| tgate_unit | no limit (ohm) | 170.3 | 556.2 | 268.6 | 106.6 | 175.9 | schematic |
| clock_skew | at most 45 ps | 14.96 | 24.49 | 24.5 | 15.61 | 13.07 | extracted core |
| clock_nonoverlap | at least 0 ns | 1.922 | 1.908 | 1.914 | 1.926 | 1.914 | extracted core |
| clock_p1d_delay | at least 0 ns | 0.9676 | 0.9647 | 0.9576 | 0.9757 | 0.9609 | extracted core |
| sre_threshold_low | at least 75 mV | 103.9 | 91.36 | 119.1 | 89.12 | 113.6 | schematic |
| sre_threshold_high | at most 130 mV | 109.6 | 97.82 | 128.6 | 92.74 | 127.7 | schematic |
| sre_turnoff | at most 0.9 ns, at ff_cold only | 0.955 | 0.8364 | 1.192 | 0.8411 | 1.22 | schematic |
| sre_charge | at most 0.49 pC, at ff_cold only | 0.4324 | 0.2928 | 0.4515 | 0.4451 | 0.4252 | schematic |
| sre_peak_max | no limit (mA) | 0.3376 | 0.2457 | 0.2679 | 0.4043 | 0.2452 | schematic |
| sre_peak_min | no limit (mA) | 0.2687 | 0.2129 | 0.2296 | 0.2955 | 0.1994 | schematic |
| sre_ota_current | no limit (mA) | 0.1152 | 0.1043 | 0.1109 | 0.1249 | 0.1033 | schematic |
| fold_steered | no limit (mV) | 432.5 | 312.6 | 410 | 419.6 | 459 | schematic |
| fold_reference_gap | no limit (mV) | 101.2 | 113.6 | 103.1 | 99.39 | 79.45 | schematic |
| fold_clamp_rest | no limit (uA) | 1.318e-07 | 1.23e-10 | 7.712e-05 | 5.359e-11 | 6.899e-05 | schematic |
| fold_clamp_copy_rest | no limit (uA) | 9.657e-07 | 7.944e-10 | 0.000282 | 7.187e-10 | 0.0003633 | schematic |
| fold_mirror_rest | no limit (uA) | 2.19e-06 | 5.057e-07 | 0.0003377 | 9.606e-07 | 0.0004304 | schematic |
| ceiling_gap | no limit (mV) | 30.56 | 27.01 | 41.12 | 23.14 | 39.07 | schematic |
| ceiling_rest | no limit (uA) | 4.916e-06 | 4.07e-06 | 3.727e-05 | 3.418e-06 | 6.65e-05 | schematic |
| sre_charge_after | no limit (pC) | 0.0753 | 0.04835 | 0.07707 | 0.07914 | 0.06983 | schematic |
| ota_gain | at least 70 dB (stretch) | 76.83 | 75.78 | 75.89 | 77.86 | 74.89 | schematic |
| ota_noise | no limit (uV) | 30.94 | 24.56 | 39.57 | 24.6 | 43.5 | schematic |
| ota_noise_1khz | no limit (nV/rtHz) | 52.16 | 49.92 | 52.63 | 49.18 | 53.32 | schematic |
| ota_noise_1mhz | no limit (nV/rtHz) | 7.128 | 5.745 | 9.072 | 5.717 | 9.961 | schematic |
| ota_cm_op | at most 10 mV | 5.767 | 3.223 | 1.166 | 7.829 | 5.29 | schematic |
<!-- end of cells -->

## Crossings

| corner | process | VDD | temperature | passives | what it crosses |
|---|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high | slow and cold, the CI corner |
| ss_hot_lowrc | ss | 1.62 V | 125 C | low | slow transistors against low resistors and capacitors |
| ff_cold_highrc | ff | 1.98 V | -40 C | high | fast transistors against high resistors and capacitors |
| ss_hot_lowbias | ss | 1.62 V | 125 C | high | the settle bench with the reference current 5% low (`iref_scale` = 0.95) |

At each of the first three the settle, function, tgate, clkbuf, sre and ota benches are run once. The last corner carries only the settle bench, and stands for a bias that the trim leaves 5% low. The settle bench reads the enhancer's rows from its supply currents averaged over 2 ns (design-failure note Enhancer current averaged over 2 ns), and logs the raw figures beside them.

Run them all and write the table below:

    make crossings

`make crossings` runs `signoff sim benches/outside.toml settle function tgate clkbuf sre ota --corner CORNER --samples 0 -j 2 --out build/crossings/CORNER` for each of the first three corners, then `signoff sim benches/outside.toml settle --corner ss_hot_lowbias --samples 0 -j 2 --out build/crossings/ss_hot_lowbias`, and writes the table with `make crossings-table`. In this revision's runs, on a machine shared with other runs, each crossing took 25 to 45 minutes on two cores, because the settle bench there also runs the two hot conditions of the rows settling_typical_hot and settling_fast_hot. When a row misses or a bench fails at a corner the remaining runs still go ahead, the table is written with what they left, and the target exits non-zero. `make cells` behaves in the same way.

<!-- crossings: generated by tcl/crossings_table.tcl from spec/values.csv and spec/table.md of each run under build/crossings; do not edit by hand -->
| row | limit | ss_cold | ss_hot_lowrc | ff_cold_highrc | ss_hot_lowbias | view |
|---|---|---|---|---|---|---|
| settling | at most 80 ns | 51.7 | 56.99 | 53.82 | 62.5 | extracted core |
| enhancer_quiet | at most 1 % | 0.4327 | 0.4869 | 0.2556 | 0.4305 | extracted core |
| function_typical | at most 0.5 %, at tt only | 0.1344 | 0.862 | 0.1232 | - | extracted core |
| function | at most 2 % | 0.1344 | 0.862 | 0.1232 | - | extracted core |
| settling_typical_hot | at most 80 ns, at tt only | 59.73 | 56.99 | 53.77 | 62.5 | extracted core |
| settling_fast_hot | at most 80 ns, at ff_cold only | 52.71 | 47.92 | 86.03 | 53.92 | extracted core |
| settle_cm_start | at most 5 mV | 1.484 | 1.984 | 2.497 | 2.166 | extracted core |
| function_cm_start | at most 5 mV | 0.06036 | 0.0105 | 0.05012 | - | extracted core |
| sre_firings_min | at least 1 | 1 | 1 | 1 | 1 | extracted core |
| sre_firings_max | at most 1 | 1 | 1 | 1 | 1 | extracted core |
| aux_p1 | at most 1 % | 0.1126 | 0.1234 | 0.07016 | 0.1317 | extracted core |
| tgate_short | at most 150 ohm | 139.5 | 67.2 | 26.66 | - | schematic |
| tgate_switch | at most 500 ohm | 278.6 | 134.3 | 53.32 | - | schematic |
| tgate_unit | no limit (ohm) | 556.2 | 268.6 | 106.6 | - | schematic |
| clock_skew | at most 45 ps | 24.49 | 24.54 | 15.6 | - | extracted core |
| clock_nonoverlap | at least 0 ns | 1.908 | 1.914 | 1.926 | - | extracted core |
| clock_p1d_delay | at least 0 ns | 0.9647 | 0.9575 | 0.9758 | - | extracted core |
| sre_threshold_low | at least 75 mV | 91.36 | 119.1 | 89.12 | - | schematic |
| sre_threshold_high | at most 130 mV | 97.82 | 128.6 | 92.71 | - | schematic |
| sre_turnoff | at most 0.9 ns, at ff_cold only | 0.8364 | 1.199 | 0.8324 | - | schematic |
| sre_charge | at most 0.49 pC, at ff_cold only | 0.2928 | 0.4546 | 0.4409 | - | schematic |
| sre_peak_max | no limit (mA) | 0.2457 | 0.2675 | 0.4056 | - | schematic |
| sre_peak_min | no limit (mA) | 0.2129 | 0.229 | 0.297 | - | schematic |
| sre_ota_current | no limit (mA) | 0.1043 | 0.1117 | 0.1242 | - | schematic |
| fold_steered | no limit (mV) | 312.6 | 391 | 428.4 | - | schematic |
| fold_reference_gap | no limit (mV) | 113.6 | 80.97 | 122.5 | - | schematic |
| fold_clamp_rest | no limit (uA) | 1.23e-10 | 9.958e-05 | 4.399e-11 | - | schematic |
| fold_clamp_copy_rest | no limit (uA) | 7.944e-10 | 0.000358 | 5.931e-10 | - | schematic |
| fold_mirror_rest | no limit (uA) | 5.057e-07 | 0.0004187 | 9.604e-07 | - | schematic |
| ceiling_gap | no limit (mV) | 27.01 | 41.12 | 23.14 | - | schematic |
| ceiling_rest | no limit (uA) | 4.07e-06 | 3.727e-05 | 3.418e-06 | - | schematic |
| sre_charge_after | no limit (pC) | 0.04835 | 0.07767 | 0.07811 | - | schematic |
| ota_gain | at least 70 dB (stretch) | 75.78 | 75.89 | 77.86 | - | schematic |
| ota_noise | no limit (uV) | 24.56 | 39.87 | 24.46 | - | schematic |
| ota_noise_1khz | no limit (nV/rtHz) | 49.92 | 52.63 | 49.18 | - | schematic |
| ota_noise_1mhz | no limit (nV/rtHz) | 5.745 | 9.073 | 5.717 | - | schematic |
| ota_cm_op | at most 10 mV | 3.223 | 1.166 | 7.829 | - | schematic |
<!-- end of crossings -->

## Reading the tables

A value followed by "missed" is one that signoff judged outside its limit. A row whose limit holds at named corners only shows its value without a verdict elsewhere, and a dash means that the row's bench was not run at that corner. Rows with no limit are printed for reference.

## What the runs show

The tables are from the OTA reworked for its recovery at 125 C (comparator clamps on the folding nodes, ceilings on the cascode gates, 60 um NMOS cascodes) and the enhancer with five push and three pull units and dead zones of four and two units, run by `make cells` and `make crossings`.

The switches, the clock buffers and the OTA's operating point work at every corner and crossing. The four-unit output short reaches 139.5 ohm at ss_cold, inside its 150 ohm, and one unit 556 ohm there. The two polarities of each phase stay within 25 ps of each other, and p1d and p2 never come closer than 1.9 ns. The OTA alone gives 74.9 to 77.9 dB, so the 70 dB stretch figure is reached everywhere.

The settle bench at a crossing also runs the conditions of the rows settling_typical_hot and settling_fast_hot (125 C at 1.62 V and at 1.98 V) at the crossing's process and passives, so its rows show the worst of three runs. In the table's runs the stage settled within 80 ns at every crossing and condition but one, with exactly one firing per full-scale step. The exception was ff, 125 C and 1.98 V with high passives (the settling_fast_hot column of ff_cold_highrc), at 86.0 ns. On this revision that condition settles in 75.5 and 76.9 ns (see This revision), and it has left signoff/pending.

With its dead zones cut to four push and two pull units, the enhancer's threshold stays inside its window at every corner and crossing, at 128.6 mV at most (ss_hot and ss_hot_lowrc) and 89.1 mV at least (ff_cold), against 130 and 75 mV (design-failure note Enhancer threshold after the output-stage rework). Its turn-off delay and the DR6 product hold at ff_cold, at 0.84 ns and 0.441 pC.
