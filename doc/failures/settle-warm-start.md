# Settle bench warm start

## Symptom

The first settle run read a common-mode error of 856 mV before the first sample, and the enhancer fired 9 to 11 times in each full-scale step.

## Cause

The deck held both outputs at VDD/2 with an .ic. The warm-start loop then saw no common-mode error during the operating point and left the CMFB control node at 0.5 V, whatever the OTA needed. The outputs fell to ground once the .ic was released.

## Fix

The .ic on the outputs was removed, so the warm-start loop sets the control node alone. With the warm loop clamped to the supply the run completes, but the common-mode error before the first sample is still 448 mV at tt (schematic), so the CMFB and OTA common-mode loop remains open.
