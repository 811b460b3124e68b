# Planted OTA fault hidden by the drawn core

## Symptom

`make signoff` with every bench on the extracted core failed its faults check: the planted fault tests/faults/ota_cascode_bias_swap.patch, which ties the P-side PMOS cascode's gate of the OTA's schematic to VBP, was not caught by the loop_saturation row. The loop bench under the fault gave no value at any corner, because its operating point held none of the OTA's inner nets.

## Cause

The patch changes the OTA's schematic only. Every bench of the stage simulates the drawn core, whose M7 gate is still drawn on VBPC, so the slip cannot reach a simulated circuit. With the schematic and the drawing no longer matching, the extracted netlist also loses the inner names that LVS gives it on a match, and the loop bench's measurement cannot find the OTA's nets.

## Fix

A slip in the OTA's schematic is what LVS exists to catch, so the same patch is planted in the core's configuration (signoff/core.toml) with fails = "lvs", where it is caught. The stage's configuration plants a slip in the part that every bench simulates as written, the stage's hand-written netlist: tests/faults/bias_cascode_swap.patch connects the bias cell's VBP and VBPC outputs the wrong way round. On a patched copy the loop bench reads a saturation margin of -140 mV and an output common mode 855 mV off at tt (`signoff sim signoff/mikrosettle.toml loop --corner tt --samples 0`, extracted core), against 30.6 mV and 5.9 mV without it.
