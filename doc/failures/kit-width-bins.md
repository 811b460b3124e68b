# Mirror ratios broken by the kit's width bins

A trim mirror built from multi-finger devices (W = 4 um, nf = 4, and W = 2 um, nf = 2, against a
reference of W = 30 um, nf = 30) gave 0.77 uA for four units and 0.61 uA for two units instead of 1.33 and
0.67 uA at tt (schematic). The kit selects a model bin by total width, so equal fingers in devices of
different total width get different thresholds. At ss the same switch geometry (W = 4 um, nf = 4,
L = 0.15 um) hits a bin whose parameters are invalid, and ngspice stops with a fatal BSIM4 check.

Every ratioed current source in the bias and the OTA is now a set of identical single-finger unit
devices, and switches and cascodes use nf = 1. The trimmed current reads 10.00 uA at code 6 and tt.
