# End error over mismatch at ff_hot, attempt 4: the refresh capacitors, the ceilings' tails and the output capacitor

This is the fourth recorded attempt at the row settle_end_error_ff_hot_mismatch, and the one built (design-failure note Settling over mismatch at ff_hot).

## The second limit

Every change that helped at ff_hot in attempts 2 and 3 also slowed ss_hot, where the slowest of five mismatch samples (sample 1 of `signoff sim signoff/mikrosettle.toml settle --corner ss_hot --at temp=125 --at vdd=1.62 --samples 5`, extracted core as built) settled in 78.69 ns. There the output approaches its settled value as a single pole of about 11 ns from 50 ns on (-1.30% at 50 ns, -0.51% at 60 ns, -0.21% at 70 ns), so any load or any earlier ceiling costs settling time. So each copy below was run on sample 2 at ff_hot and on sample 1 at ss_hot.

The copies are copies of those run folders, changed in their netlists so that every device keeps its mismatch draw, run by ngspice with the start-up file that signoff writes for the kit; they are not committed.

## Changes

| copy | change |
|---|---|
| b | the ceilings' tails MLTN and MLTP at L 1 instead of 2 |
| c | the ceilings' replicas MLRN and MLRP at W 4 instead of 3.3, a lower trip |
| Cs x2 | the CMFB's sense capacitors at twice their area |
| Cr x2, Cr x4 | the CMFB's refresh capacitors at twice (the sense capacitors' area) and four times their area |
| CO 0.3 | the output capacitor CO at 0.3 pF instead of 0.4 pF |

## Result

Worst end error of the 200 ns samples at ff_hot with the longer long-phase settling time there, and the slower long phase of sample 1 at ss_hot:

| copy | ff_hot, sample 2 | ss_hot, sample 1 |
|---|---|---|
| as built | 0.142%, 59.1 ns | 78.69 ns |
| Cs x2 | 0.131%, 59.3 ns | 83.5 ns |
| b and c | 0.102%, 66.6 ns | 81.9 ns |
| Cr x4 | 0.133%, 67.3 ns | 85.6 ns |
| b, c and Cr x4 | 0.041%, 73.7 ns | 90.9 ns |
| b and Cr x2 | 0.085%, 64.3 ns | 80.8 ns |
| c and Cr x2 | 0.083%, 61.5 ns | 81.6 ns |
| b and Cr x4 | 0.070%, 68.5 ns | 86.9 ns |
| Cr x2 | 0.130%, 60.9 ns | 80.2 ns |
| b, c and Cs x2 | 0.094%, 67.9 ns | 87.3 ns |
| b, c, Cs x2 and Cr x4 | 0.063%, 73.4 ns | |
| CO 0.3 | 0.141%, 55.9 ns | 75.1 ns |
| CO 0.3, b and Cr x2 | 0.079%, 62.1 ns | 76.9 ns |
| CO 0.3, b, c and Cr x4 | 0.043%, 71.6 ns | 87.5 ns |
| CO 0.3, b, c, Cs x2 and Cr x4 | 0.064%, 71.2 ns | 90.3 ns |

The refresh capacitors at the sense capacitors' area refresh half of the sense charge each period instead of a third, so the common mode that a full-scale phase ends at depends less on the phases before it; the stronger ceiling takes most of the rest. The 0.1 pF taken from CO pays for their load at ss_hot. The combination CO 0.3, b and Cr x2 was then run on every sample:

| condition | copies of the samples | worst end error | slowest long phase |
|---|---|---|---|
| ff_hot | nominal and samples 1 to 5 | 0.079% (sample 2) | 65.4 ns (sample 3) |
| ss_hot | nominal and samples 1 to 5 | 0.057% | 76.9 ns (sample 1) |
| ff, 125 C, 1.98 V | samples 2 and 4, the slowest two | 0.020% | 68.0 ns |

A copy of the noise bench at ff, 125 C, 1.62 V read 142.4 uV against 141.1 uV, and a copy of the power bench at tt with the tails at L 1 read 1.284 mW against 1.277 mW.

## Built

This combination is built: the ceilings' tails at W 8, L 1, the refresh capacitors at 5.97 by 11.94 um, the area of the sense capacitors, and CO at 12.25 by 12.25 um, 0.3 pF. The redrawn core's figures are in the design-failure note.
