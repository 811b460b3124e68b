# Single-pole model against the reworked OTA

## Symptom

With the OTA reworked for its recovery at 125 C and the core drawn again, the model bench at tt read a model settling time of 54.5 ns against 43.1 ns for the extracted core, 26.4% late, against the 15% of model_agreement (`signoff sim signoff/mikrosettle.toml model --corner tt --samples 0`). The earlier core had read 7.3%.

## Cause

The model ran the loop as a single pole at its crossover, tau = 1/(2 pi f_c), 8.09 ns at tt. The loop has 77 degrees of phase margin there, so a second pole sits about 4.5 times above crossover, and the closed loop's slow pole then lies about 1.4 times above 1/tau. In the settle bench's deck the transistors' error falls from 99 to 35 mV between 20 and 25 ns into p2 and then overshoots by 4 mV, while the model's fell with 8.1 ns throughout. The earlier core hid this, because it started late and overshot by 17 mV, and the two errors cancelled at tt (the model's notes at that time).

## Fix

The amplifier's output current follows its static value through a first-order lag of tau2 = tau tan(90 degrees - pm), with pm the loop bench's phase margin at the same corner, so the model's loop has the measured crossover and margin. The model bench extracts tau2 and prints it as tau2_ns. With the parameters of the same runs and tau2 added, the model settled in 41.3 ns at tt (43.1 ns for the extracted core), 61.0 ns at ss_hot (59.7) and 55.2 ns at ff_hot (62.2); the figures of the committed model are in doc/model_records.md.
