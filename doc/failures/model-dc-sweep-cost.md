# Model bench DC sweeps

## Symptom

The first complete model bench at tt took 6.5 minutes of CPU, 224 s of it in the core deck, where an 81-point DC sweep of the summing-node voltage took 175 s. The same deck run by hand took 48 s, and its enhancer peak read 311 uA against 328 uA in the bench.

## Cause

Under the kit's compatibility mode (`set ngbehavior=hsa`, which signoff puts in the .spiceinit of every run) every point of the sweep needed dynamic gmin stepping, at about 2 s a point. The hand run had no .spiceinit, so it ran without that mode, converged from point to point, and read other device figures. This is the same trap as in draft-runs-without-compatibility-mode.md. Changing the trim code with `alter` between sweeps also made every following point need gmin stepping, and a slow transient ramp in place of the sweep lagged the static transfer by tens of microamperes near the threshold.

## Fix

The sweeps keep to the points that the fit reads: plus and minus 2 mV for the transconductance, 0.25 and 0.4 V of each polarity for the peak and the knee, and 10 mV steps from 0.05 to 0.17 V of each polarity for the threshold, which is interpolated on a log scale. The nominal code's sweeps and transients run before any trim code is changed, and the other codes read only their transconductance and their currents at 0.4 V. The trimmed currents come from a deck of the bias cell alone (1 s). The core deck now takes 115 s and the whole bench about 4.7 minutes at tt. Hand runs of these decks must set SPICE_USERINIT_DIR to the spice folder of a signoff run, which holds the .spiceinit.
