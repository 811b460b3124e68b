# Settle bench time step

## Symptom

With its two long amplification phases the settle bench runs 3000 ns instead of 1000 ns, and at ss_hot on the extracted core one run takes 16.4 minutes on one thread with a largest time step of 0.1 ns. The mismatch rows run it 20 times in CI. A coarser step was tried to win the time back, and every step tried moves the sampling-phase figure by more than the 5% allowed.

Each row below is one run of the settle bench at ss_hot on the extracted core (`signoff sim signoff/mikrosettle.toml settle --corner ss_hot --samples 0`), with the step of the deck's `tran` line set in a copy of the deck that is not committed. Both the step and the largest step are set to the value shown, and reltol stays at 1e-4.

| largest step | tsettle_pos_ns / tsettle_neg_ns | aux_small_pct | aux_p1_pct | wall time | CPU time |
|---|---|---|---|---|---|
| 0.1 ns (reference) | 121.20 / 118.43 | 0.4240 | 0.1201 | 16.4 min | 981 s |
| 0.2 ns | 121.21 / 118.44 | 0.4244 (+0.1%) | 0.1119 (-6.8%) | 10.8 min | 646 s |
| 0.3 ns | 121.21 / 118.44 | 0.4283 (+1.0%) | 0.1119 (-6.8%) | 7.8 min | 465 s |
| 0.5 ns | 121.20 / 118.43 | 0.4247 (+0.2%) | 0.1122 (-6.5%) | 5.9 min | 352 s |
| 1 ns | 121.17 / 118.41 | 0.4236 (-0.1%) | 0.1122 (-6.5%) | 4.0 min | 240 s |

The settling times move by at most 0.03 ns, the quiet figure by at most 1%, and the peak, the starting common mode and the folding-node excursion by less than 1%.

## Cause

The sampling-phase figure is set at 601.5 ns, in the p1 that follows the -0.6 V sample. When p1 shorts the outputs from -1.2 V, the wiring of VDDX and VSSX carries kicks of up to 9 uA for about 0.3 ns. The 2 ns average cancels most of their charge, and what is left (0.254 uA, 0.120% of the peak) depends on how finely the kick is resolved. With a step of 0.2 ns or more the same p1 reads 0.20 to 0.23 uA, and the worst window moves to the p1 after the long +0.6 V phase, which reads 0.236 to 0.237 uA at every step.

## Fix

The deck runs with a largest step of 0.5 ns. That step holds the settling figures within 0.03 ns and reads the sampling-phase figure 6.5% low at ss_hot, still about a tenth of the 1% that its row allows; no coarser step tried holds that figure within 5% of the 0.1 ns reading. One run takes about 6 minutes at ss_hot on one thread, against 16 minutes at 0.1 ns.
