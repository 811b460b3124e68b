# Trim-code sweep deck

## Symptom

The first run of the trim-code sweep (benches/cells/trim_codes.sp, `make plots`) read 1.37 mA at code 6 and nominal IREF, twice the trim bench's 636.9 uA, and wrote its reference column as 1E-06 in every row.

## Cause

The deck started the stage without the warm start of benches/fixture/warm.spice, so the transient began from an operating point far from the stage's own and had not settled within the averaging window. Its loop variable was called scale, which ngspice reads as the kit's option of that name (1e-6).

## Fix

The deck includes the warm start and names its loop variable reference. It then reads 636.9 uA at code 6, the same as the trim bench. The plot data now refuses a sweep whose current does not rise from one code to the next, which a failed measure, keeping its last value, would also leave.
