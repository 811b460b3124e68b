# Next-stage load memory in the settle bench

## Symptom

At ff_cold (schematic) the settle bench read an enhancer current of 48% of its peak in the p2 of a 100 mV step. The differential output jumped by about two thirds of the previous sample's output (for example to -0.79 V after a -1.2 V sample) within 0.2 ns of every p2 start, while the enhancer's own currents were still zero. The enhancer then fired, correctly, to remove that error.

## Cause

The bench's next-stage load connects 2 pF to each output in p2 and is never reset, so it holds the previous sample and shares its charge with the freshly reset output. A real next stage returns its sampling capacitors to its own common mode in its amplification phase.

## Fix

The transient benches now load the outputs with both sides of the next stage together. While p2 is low, two transmission gates short the sampled plates of its two sides, as the next stage's own bottom-plate short does, so each p2 starts from a reset output with the common-mode charge kept. The settle run at tt (schematic) then read 1.1% in the quiet row, from edge currents of about 2.5 uA at the p2 start rather than from a firing.
