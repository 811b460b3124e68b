# Settling after six samples of the other sign at ff_hot, attempt 5: the CMFB's sense and refresh capacitors

This is the fifth recorded attempt at settling over mismatch at ff_hot (design-failure note Settling over mismatch at ff_hot), the first at the row settling_ff_hot_history_mismatch, and the one built.

## The case

The settle-history bench (benches/settle_history.sp) holds a full-scale + step for 900 ns after six full-scale - samples, then a - step after six + samples, each timed against the value that its own phase reaches. On the core before this change, `signoff sim signoff/mikrosettle.toml settle_history --corner ff_hot --samples 5` (extracted core) read 59.96, 63.31, 57.44 and 58.86 ns in samples 1 to 4, and 99.29 ns in sample 5, on its + step; its - step settled in 61.85 ns.

In a copy of sample 5's run folder that also saved the output common mode, the + step reads, against its own settled value:

| time into p2 | 50 ns | 70 ns | 80 ns | 90 ns | 95 ns | 100 ns | 150 ns | 200 ns | 896 ns |
|---|---|---|---|---|---|---|---|---|---|
| differential error | -0.236% | +0.048% | +0.088% | +0.101% | +0.101% | +0.099% | +0.052% | +0.027% | 0 |
| common mode above VCMO | 12.7 mV | 6.1 mV | 6.0 mV | 6.5 mV | 6.8 mV | 7.0 mV | 9.3 mV | 10.4 mV | 11.8 mV |

The common mode falls by about 7 mV after the step and returns over hundreds of ns, and the triode side of the output turns that into a differential error that leaves the band again near 90 ns.

## Why the capacitors

CMC carries the gates of the CMFB's six devices M3C, about 0.76 pF at W 180 and L 0.5 in all (a hand estimate at about 8.4 fF/um2), against 0.30 pF of sense and 0.30 pF of refresh capacitance at 150 fF each. The charge that CMC holds from one period to the next therefore holds the gate voltage that the earlier phases needed, and when a full-scale step needs another, the output common mode moves by about that difference times the gate capacitance over the sense and refresh capacitance. More sense and refresh capacitance makes that share smaller; less gate capacitance would do the same.

## Changes

Each copy is a copy of sample 5's run folder of the settle-history bench on the core before this change, changed only in device sizes or gate nets, so that every device keeps its mismatch draw, and run by ngspice with the start-up file that signoff writes for the kit. The copies are not committed.

| copy | change |
|---|---|
| A | the CMFB's devices M3C at L 0.35 and W 10.5 a finger instead of L 0.5 and W 15, the same W/L, and their replica XMP9 in the bias cell alike |
| B | the sense and refresh capacitors at 1.5 times their area, CO at 0.225 pF instead of 0.3 pF |
| B2 | the sense and refresh capacitors at 1.5 times their area, CO unchanged |
| B3 | the sense and refresh capacitors at 1.25 times their area, CO at 0.2625 pF |
| B4 | the refresh capacitors at twice their area, CO at 0.225 pF |
| C | the refresh moved to p1: the refresh switches and the dummies on CMC driven by the other phase |

CO shrinks by what the larger capacitors add to the differential load in p2, so that ss_hot keeps its settling.

## Result

Settling of sample 5's + and - steps after six samples of the other sign:

| copy | + step | - step |
|---|---|---|
| as built | 99.29 ns | 61.85 ns |
| A | 608.0 ns: the CMFB's operating point is lost | 612.7 ns |
| B | 58.24 ns | 61.22 ns |
| B2 | 60.06 ns | 62.56 ns |
| B3 | 57.52 ns | 61.28 ns |
| B4 | 61.34 ns | 63.67 ns |
| C | 112.67 ns | 61.47 ns |

The settle-history measurement's late_error_pct, the largest distance from the settled value after 80 ns, read on each copy's record, is 0.101% as built, 0.093% in B3, 0.087% in B and B2, 0.083% in B4 and 0.115% in C. In copy B3 the common mode falls to 5.8 mV from 12.5 mV. Copy B3, the smallest change that brings the step inside 80 ns, was then run on the other samples and benches, each a copy of its run folder on the core before this change (the ss_hot and tt folders made from the ff_hot folders by the kit's corner files), against the same copy without the change:

| condition | copies | with B3 | as built |
|---|---|---|---|
| settle-history bench, ff_hot | samples 1 to 4 | 57.79 to 63.03 ns | 57.44 to 63.31 ns |
| settle bench, ff_hot | samples 1 to 5 | 58.65 to 62.41 ns, end error up to 0.087% (sample 5) | 58.07 to 62.52 ns, 0.085% |
| settle bench, ss_hot | samples 1 to 5 | 63.61 to 69.92 ns | 62.35 to 68.94 ns |
| settle bench, tt | nominal | 44.73 ns, starting common mode 4.24 mV | 44.15 ns, 4.35 mV |

## Built

Copy B3 is built: the sense capacitors CSP and CSN at 8.51 by 10.68 um and the refresh capacitors CRP and CRN at 5.97 by 15.17 um, each 187 fF, drawn taller so that the capacitor row keeps its width, and CO at 11.47 by 11.47 um, 0.27 pF. The redrawn core's figures are in the design-failure note.
