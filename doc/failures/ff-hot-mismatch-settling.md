# Settling over mismatch at ff_hot

## Symptom

Five fixed-seed mismatch samples of the settle bench at the locked ff_hot corner (ff, low passives, 125 C, 1.62 V), a run that no row made before, showed one sample far out (`signoff sim signoff/mikrosettle.toml settle --corner ff_hot --samples 5`, extracted core, the core before this change):

| ff_hot | + step | - step | end error of the 200 ns samples, + and - |
|---|---|---|---|
| nominal | 62.2 ns | 58.9 ns | +0.059%, +0.056% |
| samples 1, 2, 3, 5 | 53.9 to 69.3 ns | 52.5 to 64.7 ns | at most +0.077% |
| sample 4 | 109.9 ns | 106.5 ns | +0.248%, +0.176% |

The nominal settle bench at ff, low passives, 125 C and 1.8 V, between ff_hot and the row settling_fast_hot, read 74.5 ns.

## Cause

The figures in this section are from copies of sample 4's deck that also save the cascode gates, the ceilings' nodes and the bias lines, with the extracted core as it was. The copies are not committed.

At full scale on 1.62 V the falling output ends at 0.237 V over a folding node held at 0.183 V, so that side's NMOS cascode is in triode and the output follows its gate GN. In the 200 ns sample GN stood 10 mV above its settled value 97 ns into p2 (0.813 V against 0.802 V) and the differential output 2.9 mV above its own.

Three things keep GN from settling within the phase.

- The ceiling. In sample 4 the booster's gate at full scale lies near the ceiling's trip. There the ceiling's comparator and its rectifying mirrors carry nanoamperes, and the pull-down's gate LXN rose only from 0.14 to 0.50 V between 40 and 97 ns into p2. LXN also discharges only through its own diode: it still held 0.23 V 700 ns after that step, so the long phase started with the ceiling partly on and the 200 ns sample did not.
- The common mode. The CMFB acted on 60 of the 386 uA of the tail. At full scale the current that the output branches need changes, and the output common mode moved with it: from -1.9 mV 97 ns into the 200 ns sample to +12.2 mV at the end of the long phase. The triode side turns part of that into a differential error.
- The cascode bias. VBPC, which a 2.7 uA diode drives, rose 13 mV at the step, through the gate-drain capacitance of the devices on it, and took about 1 us to return. The bias lines were saved in a copy with the ceilings' replicas at W 4, the change of attempt 2b below without its reset.

## Attempts

Each attempt was made in a copy of sample 4's extracted netlist, which is not committed, and run by ngspice with the start-up file that signoff writes for the kit. Where a device was added, it was placed last in the top level and joined to the core through added ports, so that every other device kept its mismatch draw; the copy with the ports and no device reproduces 109.9 and 106.5 ns. The settling figures are the + and - step, followed by the end errors of the 200 ns samples.

| attempt | change | sample 4 | nominal ff_hot |
|---|---|---|---|
| 1 | LXN and LXP reset to VSS in p1 by an nfet (W 0.5, L 0.15) on each | 120.6 / 117.5 ns, 0.252 / 0.191% | |
| 2a | 1 and the ceilings' tails doubled | 60.4 / 72.8 ns, 0.156 / 0.106% | |
| 2b | 1 and the ceilings' replicas at W 4 instead of 3.3, a trip about 16 mV lower | 54.2 / 69.3 ns, 0.155 / 0.113% | |
| 2c | 1 and the ceilings' pull-downs four times as wide | 122.2 / 187.1 ns, 0.258 / 0.283% | 124.6 / 163.4 ns |
| 3a | VBPC held by 1 uF, to show its share | 57.8 / 75.1 ns, 0.237 / 0.184% | |
| 3b | VBPC's generator at three times its current | 56.1 / 71.5 ns, 0.230 / 0.168% | |
| 3c | the CMFB's share doubled: its six devices twice as wide, the tail's 32 units at 26/32 of their width | 49.2 / 46.3 ns, 0.179 / 0.109% | 55.5 / 51.1 ns, 0.057 / 0.056% |
| 3d | 3c and the ceilings' tails doubled | 57.0 / 63.9 ns, 0.100 / 0.060% | 59.2 / 57.3 ns, 0.028 / 0.029% |

The reset alone removes the ceiling's memory but not its slow engagement, and a stronger pull-down rings. Halving the booster's compensation capacitor (114.6 / 108.7 ns) did not help either. Attempt 3d is the one built.

## Fix

- The CMFB's share of the tail is doubled. Its six devices M3C are W 30 (nf 2) instead of 15. The tail's 32 units M3 are W 48 instead of 60, so the tail keeps its current and the CMFB carries 130 of its 386 uA at tt. The devices keep their current density, so VBCM's replica in the bias cell still stands for them.
- Each ceiling's tail (MLTN, MLTP) is W 8 at L 2 instead of L 4: 6.4 uA instead of 4.2 uA at the tt operating point of the loop bench (CI run, extracted core; device currents from a deck of the single devices at its node voltages, not committed). This is about one and a half times the old tail, not the doubled tail of attempt 3d in the netlist copy; the figures below are from the built one. The CMFB's six devices carry 128 uA and the tail's units 257 uA at the same point.
- In the drawing, the CMFB devices take two fingers, which widens the input pair's well from 64 to 69 um, and the ceiling's tails are shorter.

The static power is 1.277 mW at tt (power bench, `signoff sim signoff/mikrosettle.toml loop power --samples 0`, extracted core), against 1.269 mW before. The quiescent current at code 6 rises by 9.1 uA, and the trim bench's design target, measured on the schematic with the argument target, is now 662.629 uA.

Each device added in the redrawn core changes the order of the mismatch draws. So the five samples of the new row are new draws of the same seeds, not the same devices as before.

## Figures of the redrawn core

Each row is one run of the settle bench on the extracted core. The mismatch rows are `signoff sim signoff/mikrosettle.toml settle --corner C --samples 5`, and the nominal rows add `--at temp=T --at vdd=V --samples 0`.

| condition | settling, + / - step | end errors of the 200 ns samples | before this change |
|---|---|---|---|
| ff_hot | 57.9 / 55.4 ns | +0.020 / +0.021% | 62.2 / 58.9 ns |
| ff_hot, five samples | 49.9 to 64.7 ns | up to +0.108% (sample 2, + step) and +0.103% (sample 4, - step) | up to 109.9 ns |
| ff, low passives, 125 C, 1.8 V | 47.0 / 46.7 ns | +0.031 / +0.027% | 74.5 ns |
| ff, low passives, 125 C, 1.98 V | 43.8 / 43.8 ns | +0.016 / +0.013% | 42.6 ns |
| the same, five samples | 45.1 to 72.1 ns | at most +0.025% | up to 69.7 ns |
| tt | 43.5 / 43.6 ns | at most 0.001% | 43.1 ns |
| tt, 125 C, 1.62 V | 60.0 / 57.8 ns | -0.018 / -0.022% | 54.4 ns |
| ss_hot | 66.4 / 65.2 ns | -0.014 / -0.021% | 59.7 ns |
| ss_cold | 37.0 / 41.7 ns | -0.015 / -0.012% | 51.7 ns |
| ff_cold | 41.7 / 42.4 ns | +0.003 / +0.001% | 39.2 ns |

The row settling_ff_hot_mismatch, which times only the long phases, read 64.7 ns. But two of the five ff_hot samples ended their 200 ns phase outside the 0.1% band (0.108% and 0.103%), so the settling row was not met over mismatch at ff_hot; the next section gives the cause and the fix. ss_hot is now the slowest nominal corner, 6.7 ns slower than before.

## The end of the 200 ns samples

### Symptom

The settle bench now holds full-scale 200 ns samples that follow zero, the other polarity and the same polarity, and the row settle_end_error_ff_hot_mismatch judges how far each ends from the settled value, at most 0.1%, over the five samples at ff_hot. On the core before the fix below, sample 2 ended 0.142% from it (the + sample that follows zero) and sample 4 0.123% (a - sample), while every long phase settled within 66 ns (`signoff sim signoff/mikrosettle.toml settle --corner ff_hot --samples 5`, extracted core; the table is in the record of attempt 1). The sample that follows zero was the worst, not the one that follows its own sign. Every end error was positive: the output was larger at the end of the 200 ns phase than at the end of the long one, and kept shrinking through the long phase.

### Cause

The figures here are from a copy of sample 2's run folder, on the core before the fix below, that also saved the bias lines, the cascode gates and the ceilings' nodes (not committed).

- Headroom. At full scale on 1.62 V each output lies 0.21 V from its rail, and there two stacked devices must share it, where at 125 C each needs about four thermal voltages, 0.14 V, to saturate even in weak inversion. So at ff_hot the output devices run in triode at full scale on both sides. The stage's loop gain there is low: the long phase reaches 1.1817 V for 1.2 V at ff_hot nominally, 1.5% short, against 1.1999 V at 1.98 V. Every slow internal state reaches the output divided only by that loop gain of about 67.
- Slow states. In sample 2 the output drifts 1.7 mV (0.14%) between the end of the first + sample and the end of the long phase. Over the same span the output common mode rises from 0.4 to 12.7 mV above VCMO, VBPC returns by 8 mV from the kick that the step gives it, and the ceiling of the falling side regulates its cascode gate within a few mV of its trip, with its pull-down gate LXN at 0.55 V at the end of the 200 ns sample and 0.37 V at the end of the long one.
- The common mode. At the end of the full-scale phases of sample 2 the differential output falls about 0.14 mV for each mV of output common mode, and the common mode that a phase ends at depends on the phases before it (0.4 mV after zero, 8.6 mV after a + step), because the switched-capacitor CMFB refreshes only about a third of its sense charge each period.

No single part accounts for the tail: ideal bias lines remove about 0.03% of it, an ideal common-mode hold (not a circuit) turns it into -0.06% (attempt 2), and a stronger ceiling with a lower trip removes about 0.04% (attempt 3).

### Attempts

Four attempts are recorded, each in a file of its own under doc/failures/ff-hot-mismatch-settling/, with the run of every copy:

| attempt | change | worst of the samples run |
|---|---|---|
| 1, built | the CMFB's share of the tail and the ceilings' tails (the Fix above) | 0.142% (sample 2) |
| 2, copies | bias lines held by 1 uF, VBPC lower, wider output cascodes, the CMFB's share, capacitors and length, and an ideal common-mode hold | 0.115% in sample 2 at best for a circuit (ideal bias lines), 0.131% for one that could be built |
| 3, copies | the ceilings' tails at L 1, their trip lower, both, both with 20 pF on VBPC and VBP, and a reset of their pull-down gates in p1 | 0.095% over all five only with the stronger ceiling, the lower trip and the 20 pF together, which slow sample 3 to 78.25 ns and need 40 pF that the core does not hold |
| 4, copies, then built | the refresh capacitors at the sense capacitors' area, the ceilings' tails at L 1 and the output capacitor at 0.3 pF, each copy run at ff_hot and at ss_hot, where every change without the smaller output capacitor slowed the slowest sample past 80 ns | 0.079% at ff_hot, 76.9 ns at ss_hot |

### Fix

- The CMFB's refresh capacitors CRP and CRN have the sense capacitors' area (150 fF, drawn 5.97 by 11.94 um), so that each p2 refreshes half of the sense charge instead of a third.
- The ceilings' tails MLTN and MLTP are W 8 at L 1 instead of L 2. The quiescent current at code 6 rose 4.1 uA with them, so each tail carries about 8.5 uA at tt.
- The output capacitor CO is 0.3 pF (12.25 by 12.25 um) instead of 0.4 pF, which pays at ss_hot for the refresh capacitors' load.

The drawn core keeps its area. The trim bench's design target, measured again on the schematic with the argument target, is 666.746 uA.

Figures of the redrawn core, each row one run of the settle bench on the extracted core (`signoff sim signoff/mikrosettle.toml settle --corner ff_hot --samples 5`, which also ran ff_hot's process and passives at 125 C and 1.8 V and 1.98 V, and `signoff sim signoff/mikrosettle.toml settle --corner ss_hot --at temp=125 --at vdd=1.62 --samples 5`). The redrawn core orders its devices differently, so its samples are new draws of the same seeds.

| condition | settling, worst of both steps | worst end error of the 200 ns samples | before the fix |
|---|---|---|---|
| ff_hot | 58.0 ns | 0.018% | 58.3 ns, 0.030% |
| ff_hot, five samples | 58.1 to 62.5 ns | 0.085% (sample 5) | 59.1 to 65.0 ns, 0.142% |
| ff, 125 C, 1.8 V | 47.5 ns | 0.026% | 47.2 ns, 0.037% |
| ff, 125 C, 1.98 V | 44.9 ns | 0.005% | 44.2 ns, 0.017% |
| the same, five samples | 43.2 to 58.2 ns | 0.020% | 50.0 to 72.0 ns, 0.026% |
| ss_hot | 61.7 ns | 0.033% | 66.4 ns, 0.027% |
| ss_hot, five samples | 62.3 to 68.9 ns | 0.043% | 63.1 to 78.7 ns, 0.045% |

The figures before the fix are from the same commands on the core before it, with the same bench.

What the fix costs elsewhere, from the clean-clone CI run of this revision against the one before (`make signoff`, extracted core): the settle bench's starting common mode rose at every corner, to 4.35 mV at tt from 3.29 mV (row settle_cm_start, at most 5 mV) and to at most 9.76 mV over the 20 samples at tt from 6.91 mV; settling at ss_cold rose from 41.7 to 49.7 ns; the common-mode phase margin fell to 65.9 degrees at ss_cold from 68.4; the static power rose from 1.277 to 1.284 mW and the noise at ff, 125 C from 141.1 to 142.5 uV. No run has yet separated which part of the fix raises the starting common mode.

## A full-scale step after six samples of the other sign

### Symptom

The settle-history bench (benches/settle_history.sp) holds a full-scale + step for 900 ns after six full-scale - samples at 5 MS/s, then a - step after six + samples, and the row settling_ff_hot_history_mismatch times each against the value that its own phase reaches, at most 80 ns, over the five samples at ff_hot. On the core before the fix below, sample 5's + step settled in 99.29 ns (`signoff sim signoff/mikrosettle.toml settle_history --corner ff_hot --samples 5`, extracted core), while every other step of the five samples settled within 63.31 ns. The settle bench had not shown it: its long + phase follows a -50 mV sample, and its end-error rows read the 200 ns samples at their end only.

### Cause

In a copy of that run folder the + step's output enters the band, then leaves it again: +0.088% at 80 ns, +0.101% at 90 and 95 ns, +0.099% at 100 ns. Over the same time the output common mode falls from 12.7 mV above VCMO at 50 ns to 6.0 mV at 75 to 80 ns and returns to 11.8 mV at the end of the phase, and at full scale on 1.62 V the triode side of the output turns the common mode's return into a differential error. The CMFB devices' gates load CMC with about 0.76 pF (a hand estimate) against 0.30 pF of sense and 0.30 pF of refresh capacitance, so the charge that CMC carries from period to period holds the gate voltage that the earlier samples needed, and a run of - samples leaves the + step the furthest from its own.

### Attempt

The fifth attempt at settling over mismatch at ff_hot is recorded in doc/failures/ff-hot-mismatch-settling/attempt-5-sense-capacitors.md. In copies of sample 5's run folder, which keep every mismatch draw, the sense and refresh capacitors at 1.25 times their area with CO 0.0375 pF smaller brought the + step to 57.52 ns; the CMFB devices at L 0.35 lost the CMFB's operating point, and moving the refresh to p1 made the step slower (112.7 ns).

### Fix

- The sense capacitors CSP and CSN are 8.51 by 10.68 um and the refresh capacitors CRP and CRN 5.97 by 15.17 um, 187 fF each instead of 150 fF, drawn taller so that the capacitor row keeps its width.
- CO is 11.47 by 11.47 um, 0.27 pF instead of 0.3 pF, which gives back what the larger capacitors add to the differential load in p2.

The structure is unchanged. The core was redrawn; its DRC and LVS are clean (`signoff run signoff/core.toml`). The trim target stays, as no capacitor sets a DC current. The redrawn core orders its devices differently, so its samples are new draws of the same seeds.

Figures of the redrawn core, each one run on the extracted core: `signoff sim signoff/mikrosettle.toml settle_history --corner ff_hot --samples 5`, `signoff sim signoff/mikrosettle.toml settle --corner ff_hot --samples 5` (which also runs ff_hot's process and passives at 125 C and 1.8 V and 1.98 V) and `signoff sim signoff/mikrosettle.toml settle --corner ss_hot --at temp=125 --at vdd=1.62 --samples 5`.

| condition | figure | redrawn core | core before the fix |
|---|---|---|---|
| ff_hot, five samples | settling after six samples of the other sign | 57.45 to 63.37 ns | 57.44 to 99.29 ns |
| ff_hot, five samples | settling | 57.71 to 63.89 ns | 58.07 to 62.52 ns |
| ff_hot, five samples | worst end error of the 200 ns samples | 0.088% (sample 2) | 0.085% |
| ff, 125 C, 1.98 V, five samples | settling | 41.87 to 54.32 ns | 43.25 to 58.19 ns |
| ss_hot, five samples | settling | 55.38 to 75.54 ns | 62.35 to 68.94 ns |

The step after six samples of the other sign is inside 80 ns in every sample, but its excursion after 80 ns still peaks at 0.094% in sample 2's - step, 0.006% inside the band (late_error_pct of the settle-history bench, which the measurement prints for each sample). At ss_hot the slowest new draw, sample 2, settles in 75.54 ns; a copy of its run folder with the capacitors of the core before the fix settles in 74.71 ns, so the fix costs it 0.8 ns and the rest is the new draw.

What the fix changes elsewhere, from the clean-clone CI run of this revision against the one before (`make signoff`, extracted core): settling at ss_cold from 49.7 to 52.1 ns; over the 20 samples at tt the slowest from 69.4 to 76.4 ns (sample 7's - step, a new draw: a copy of its run folder with the capacitors of the core before the fix reads 75.95 ns); the noise at ff, 125 C from 142.5 to 142.7 uV; the common-mode phase margin's worst from 65.9 degrees (ss_cold) to 66.1 degrees (ss_hot); the settle bench's starting common mode at tt from 4.35 to 4.29 mV, and over the 20 tt samples from at most 9.76 to 9.70 mV; the model's agreement at tt from 9.7% to 10.4%. The static power stays 1.284 mW.

## The planted loop-bench fault

The planted fault bias_cascode_swap (tests/faults) swaps VBP and VBPC in the stage's netlist. In the clean-clone CI run of this change, the loop bench's saturation margin went negative at tt, ss_cold, ss_hot and ff_hot (-107 to -192 mV). At ff_cold, though, ngspice found no operating point for the faulted stage: gmin stepping, source stepping and the transient operating point all failed. One run without a value makes the row an error rather than a failure, so the fault was not counted as caught. Copies of that deck with itl1 = 1000, with gminsteps and srcsteps at 100, and with itl6 = 500 still failed within 10 minutes. The fault stayed in and was listed in signoff/pending; the design was not changed for it. With the core of the fix above, the faulted stage has an operating point at ff_cold again, and the loop bench's saturation margin reads -105 mV there and -107 to -192 mV at the other four corners (`signoff sim signoff/mikrosettle.toml loop --corner C --samples 0` in a copy of the project with the patch applied), so the fault is caught at every corner and no longer listed.
