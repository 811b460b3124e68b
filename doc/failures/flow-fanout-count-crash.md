# Fanout count crash in the timing session

## Symptom

The flow bench's timing session on the routed trim register stopped with signal 11 in sta::CheckFanouts::check, after it had printed the slack and the slew and capacitance counts. The session was asked for the number of fanout violations.

## Cause

The kit's sky130_fd_sc_hd Liberty sets no fanout limit, and this build of OpenROAD crashed while counting fanout violations on the final database, read alone with one Liberty corner and its SPEF. The flow's own finish report, which counts the same violations in its session, did not crash.

## Fix

The timing session counts slew and capacitance violations only, because no fanout limit applies to these cells. The bench fails whenever a session exits non-zero, so a crash can never read as a pass.
