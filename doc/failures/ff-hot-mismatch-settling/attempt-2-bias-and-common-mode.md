# End error over mismatch at ff_hot, attempt 2: the bias lines and the common-mode loop

This is the second of four recorded attempts at the row settle_end_error_ff_hot_mismatch (design-failure note Settling over mismatch at ff_hot).

## What the copies showed first

Every copy below is a copy of a run folder of the settle bench at ff_hot (extracted core as built, `signoff sim signoff/mikrosettle.toml settle --corner ff_hot --samples 5`), changed in its netlist or deck so that every device keeps its mismatch draw, and run by ngspice with the start-up file that signoff writes for the kit. The copies are not committed.

At the end of each full-scale + phase of sample 2 the differential output follows the output common mode:

| phase of sample 2 | output common mode above VCMO | differential output |
|---|---|---|
| 200 ns, after zero | 0.35 mV | 1.18151 V |
| 200 ns, after a - step | 6.54 mV | 1.18116 V |
| 200 ns, after a + step | 8.57 mV | 1.18065 V |
| long phase | 12.65 mV | 1.17984 V |

About 0.14 mV of differential output is lost for each mV of common mode. The switched-capacitor CMFB refreshes about a third of its sense charge each period (its refresh capacitors are half the area of its sense capacitors), and its six devices load CMC with about 0.76 pF of gate (a hand estimate at about 8.4 fF/um2) against 0.43 pF of sense and refresh capacitance, so the common mode that a full-scale phase ends at depends on the phases before it, and it keeps rising through the long phase. VBPC also rises about 10 mV in the step (from 0.982 V at rest to 0.992 V 60 ns into it) and returns over about 1 us.

## Changes

| copy | change |
|---|---|
| a | VBPC held by an ideal 1 uF capacitor to VDD |
| b | VBPC and VBP held to VDD, VBN and VBB to VSS, each by 1 uF |
| c | VBPC 11.5 mV lower at rest (0.9708 V against 0.9823 V): its diode MP4 in the bias cell at W 3.5 instead of 5.333 |
| d | the output PMOS cascodes M7 and M8 twice as wide |
| e | the CMFB's devices M3C at W 22.5 a finger instead of 15, the tail's units M3 at W 6 instead of 8 |
| f | the CMFB's sense and refresh capacitors at twice their area |
| g | the CMFB's devices and their replica in the bias cell at L 0.35 instead of 0.5 |
| h | an ideal common-mode hold, not a circuit: 1 mS from each output to ground times the output common mode's distance from VCMO, to show the share of the common mode |

## Result

Worst end error of the 200 ns samples, with the longer of the two long phases' settling times:

| copy | sample 2 | sample 4 |
|---|---|---|
| as built | 0.142%, 59.1 ns | 0.123%, 63.3 ns |
| a | 0.151%, 64.4 ns | |
| b | 0.115%, 50.6 ns | |
| c | 0.149%, 58.7 ns | 0.130%, 62.5 ns |
| d | 0.155%, 108.0 ns | 0.142%, 102.1 ns |
| e | 0.159%, 102.4 ns | 0.119%, 55.8 ns |
| f | 0.131%, 59.3 ns | 0.109%, 59.7 ns |
| g | 6.2%, 868 ns: the CMFB's operating point is lost | 4.0%, 848 ns |
| h | 0.060% (the 200 ns samples now end short of the settled value), 74.6 ns | 0.072%, 81.6 ns |

Only the ideal hold brings the samples inside the band, and it slows settling past the limit in sample 4. Of the circuits, even ideally stiff bias lines (b) leave sample 2 at 0.115%, and the larger sense and refresh capacitors (f), the best of the common-mode changes, at 0.131%, for 0.145 pF more load on each output.
