# Bias model read as zero at time zero

## Symptom

The first runs of the stage model's testbench stopped with "model: no bias current" at the nominal code, while a run with `+trim=15` gave 13 uA.

## Cause

The bias model computes its current in an `always @*` block. The testbench set the trim code in its declaration, so the code never changed, the block never ran, and the current kept its initial value of zero. A code from a plusarg is a change, so that run worked.

## Fix

The testbench leaves the code unknown at declaration and sets it 1 ps after time zero, so the bias model always sees a change. It reports the bias current at 1 ns and fails when it is not positive. The bias model itself is unchanged, because the trim register's testbench relies on its behaviour.
