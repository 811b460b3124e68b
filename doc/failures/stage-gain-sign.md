# Stage gain sign

## Symptom

The first function run at tt (schematic) read a gain error of 197%: every sample came out at about minus twice its input.

## Cause

The stage put the INP sampling capacitors on SP, the summing node that carries the feedback capacitor from OUTN. With bottom-plate sampling, the charge that a sampling capacitor moves in p2 drives the output on its own summing node's feedback capacitor in the same direction as its input, so OUTN followed INP and the stage inverted.

## Fix

The INP sampling capacitors now sit on SN, whose feedback capacitor goes to OUTP, and the INN ones on SP. The next function run at tt read a gain of +2 within a few percent while the OTA's common-mode loop was still open.
