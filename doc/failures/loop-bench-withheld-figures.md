# Loop bench voided on a bad operating point

## Symptom

The planted fault that ties a PMOS cascode gate to VBP was not caught. signoff reported that no item of the loop_saturation row went from pass to fail, because all four runs gave no value.

## Cause

The loop and noise scripts exited non-zero on a bad operating point. signoff voids a run whose script fails, so the saturation margin that showed the fault (-445 mV at tt, schematic) never reached its row.

## Fix

The scripts now always print the operating-point figures. On a bad operating point they print the problem and withhold only the figures read at that operating point, whose rows then fail for want of a value. The fault is caught by loop_saturation in CI.

The saturation margins now come from node voltages (see Saturation limits from node voltages), and the same fault reads -117.8 mV at tt on the schematic.
