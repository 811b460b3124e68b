# Warm-start operating point

## Symptom

The first function run with the real cells read a common-mode error of 876 mV before its first sample at tt (schematic), although the operating point had the outputs at VCMO. Later, after the enhancer's third pass, the trim bench stopped at ff_cold with "the supply current has not settled": the held run at -40 C and 1.98 V drew 453 uA at the start, fell to 292 uA and crept back to 336 uA, against 480 uA in a run that converged.

## Cause

The phases were written as rising pulses, so every switch was open in the initial operating point and p1 closed only after the warm start had let go. The summing nodes then jumped from their gmin level to VCMI and kicked the outputs through Cf. The second failure came from the warm-start loop itself: with a gain of 1000 about a fixed 0.5 V it was too stiff for Newton's method under signoff's ngspice settings at ff_cold. The operating point failed, ngspice fell back to a transient operating point, and the stage started with its outputs at the rail.

## Fix

p1 and p1d are written as falling pulses, so they are high in the operating point (function run at tt: 0.18 mV). The warm-start loop is centred on VBCM with a gain of 100, which converges at every corner (trim bench at ff_cold: 0.52%). The trim bench now also fails on a failed operating point instead of measuring from the fallback.
