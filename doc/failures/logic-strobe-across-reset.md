# Write strobe held across reset release

## Symptom

The first run of the trim register's testbench counted one failure out of 58 checks. After a reset between two writes, the check "hold nominal after reset" read code 14 (1110) where the nominal code 6 was expected.

## Cause

The testbench released reset with the write strobe still asserted from the write before the reset, and with the data still at 14. The first clock edge after the release was therefore a write, and the register loaded 14 as designed. The same slip went unseen after the earlier reset, because the code left on the bus was the one that the next step wrote.

## Fix

The testbench now drops the write strobe and the lock before it releases reset, as the tester must. The register was not changed. Every check passes (`make logic`).
