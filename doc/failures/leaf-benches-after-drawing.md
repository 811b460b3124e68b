# Leaf-cell benches without their cells

## Symptom

`make cells` stopped at its first corner: the enhancer bench failed with "unknown subckt: xsre ... sre", and the OTA bench in the same way, so none of their rows was measured.

## Cause

Once the core was drawn, the sign-off configuration lists core instead of ota, sre and cmfb, and signoff writes only the listed cells into a run. The enhancer and OTA decks instantiate those leaf cells directly, and nothing else defined them. The stage's benches were not affected, because they reach the leaf cells through the core.

## Fix

The two decks include the leaf netlists from build/xschem themselves (benches/cells/sre.sp and ota.sp), so the leaf cells run from their schematics, as doc/crossings.md says. `make cells` and `make crossings` were run again.
