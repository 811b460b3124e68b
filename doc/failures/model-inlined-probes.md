# Probes of the inlined settle deck

## Symptom

The model bench's own copy of the settle deck stopped in ngspice with "no such vector xcore.xota.fp" after its 1 us transient, so the bench gave no figures.

## Cause

The model bench is a command bench. It writes its decks itself from the committed loop and settle decks, and signoff does not touch them, so the probe renaming that signoff does for a deck (extracted-probe-names.md) never happened. On the extracted core the OTA's folding node is xota_fp inside the core.

## Fix

The bench reads the sign-off netlist, and when the core in it has no instances of the OTA, enhancer or CMFB it renames every probe that starts at the core's instance, `xcore.xota.fp` becoming `xcore.xota_fp`. It also leaves out the deck's title line and every subcircuit that the sign-off netlist defines, such as the core's own schematic level. The tests of the model bench read a small deck and a flat netlist in tests/cases.
