# End error over mismatch at ff_hot, attempt 3: the ceilings' strength and trip, with decoupled bias lines

This is the third of four recorded attempts at the row settle_end_error_ff_hot_mismatch (design-failure note Settling over mismatch at ff_hot).

## Change

In the samples that end outside the band the falling side's cascode gate sits within a few mV of its ceiling's trip, so the ceiling regulates it weakly and slowly: in sample 2 its pull-down gate LXN rose from 0.03 V to 0.55 V by the end of the 200 ns sample that follows zero, while the long phase ends with 0.37 V on it. Copies of the run folders of the settle bench at ff_hot (extracted core as built, `signoff sim signoff/mikrosettle.toml settle --corner ff_hot --samples 5`), with every device keeping its mismatch draw, tried a stronger ceiling, a lower trip, both, both with decoupled bias lines, and a reset of the pull-down gates in p1. The copies are not committed.

| copy | change |
|---|---|
| a | the ceilings' pull-downs MLGN and MLGP tied off, to show the ceiling's share |
| b | the ceilings' tails MLTN and MLTP at L 1 instead of 2, about twice the current |
| c | the replicas MLRN and MLRP at W 4 instead of 3.3, a lower trip |
| d | b and c |
| e | d, with 20 pF ideal capacitors from VBPC and VBP to VDD |
| f | d, with 1 uF on VBPC, VBP, VBN and VBB |
| g | e without b and c |
| h | d, with LXN and LXP reset to VSS in p1 by an nfet (W 0.5, L 0.15) on each, placed last in the top level with the two nodes brought out as ports of the core, so that no other device's draw moves |
| i | c, with the reset of h |
| j | the reset of h alone |

## Result

Worst end error of the 200 ns samples, with the longer of the two long phases' settling times:

| copy | sample 1 | sample 2 | sample 3 | sample 4 | sample 5 |
|---|---|---|---|---|---|
| as built | 0.070%, 64.3 ns | 0.142%, 59.1 ns | 0.042%, 65.0 ns | 0.123%, 63.3 ns | 0.094%, 63.9 ns |
| a | | 0.257%, 132.3 ns | | | |
| b | | 0.113%, 63.5 ns | | 0.099%, 64.4 ns | |
| c | | 0.119%, 60.0 ns | | 0.110%, 59.8 ns | |
| d | | 0.102%, 66.6 ns | | 0.094%, 63.7 ns | |
| e | 0.059%, 73.6 ns | 0.095%, 70.9 ns | 0.041%, 78.25 ns | 0.087%, 68.2 ns | 0.062%, 72.5 ns |
| f | | 0.106%, 60.2 ns | | | |
| g | | 0.149%, 64.4 ns | | | |
| h | | 0.101%, 65.7 ns | | 0.087%, 62.6 ns | |
| i | | 0.118%, 58.7 ns | | 0.102%, 58.3 ns | |
| j | | 0.145%, 112.1 ns | | | |

Only copy e brings all five samples inside the band, and it does so at a cost that the specification does not leave room for:

- Settling at ff_hot slows to 78.25 ns in sample 3, 1.75 ns inside the limit. The lower trip also brings the ceiling closer to the cascode gate's rest level at every corner, and ss_hot over mismatch, which no copy ran, is already only 1.4 ns inside the limit (78.6 ns).
- The tails at L 1 would draw about 13 uA more at tt, by the ratio of their W/L (an estimate, not a run), which brings the static power from 1.277 mW to about 1.30 mW, the limit of static_power.
- The 40 pF of decoupling would take about 4800 um2 of thin-oxide gate (a hand estimate at about 8.4 fF/um2), which the drawn core does not hold.

Copy e was not built. Attempt 4 found a combination that also keeps ss_hot within its limit.
