# Booster loop bench

Each NMOS cascode of the OTA (M9 on OUTP, M10 on OUTN) is gain-boosted by a loop of its own. A level-shift diode carries the folding node (FP, FN) up to the gate of a common-source amplifier, whose current is capped by a sink unit in its source, and the amplifier drives the cascode gate (GP, GN), which carries 1.5 pF of MIM. The cascode acts as a source follower from its gate back to the folding node, so the loop is FP to GP and back to FP. It lies wholly inside the OTA, and on the drawn core it cannot be broken at a port, so the booster bench (benches/booster.sp, `signoff sim signoff/mikrosettle.toml booster`) measures it without a break.

## Method

A test current is driven into the folding node and its driving-point impedance is read twice, once as the circuit is (Zclosed) and once with the cascode gate held at AC ground by a 1 F capacitor from the bench to that net (Zdead). The capacitor is open at DC, so both runs share the operating point, and from 1 kHz up it is below 0.2 mohm against the megohms of the booster's output.

Blackman's impedance formula relates the two:

    Zclosed = Zdead (1 + Tshort) / (1 + Topen)

where Topen is the return ratio with the port open and Tshort with the port shorted. A shorted folding node gives the booster nothing to sense, so Tshort = 0, and the return ratio of the loop as it runs is

    T = Zdead / Zclosed - 1

In a small-signal model with the booster's transconductance gma into the gate admittance YG, and the cascode's gm into the folding node's other admittance YF, the two impedances are 1/(YF + gm) and 1/(YF + gm (1 + gma/YG)), and the formula gives

    T = (gma / YG) (gm / (gm + YF))

which is the gain round the loop broken at the gate. 1 + T is the ratio of the two impedances' denominators, so its zeros are the natural frequencies of the whole stage and its poles those of the stage with the gate held, which is the same stage with a plain cascode on one side. Provided that stage is stable, the whole stage is stable when the Nyquist plot of T does not encircle -1, and the phase margin and peaking of T are those of the booster in place.

Everything else stays closed in both runs: the differential loop through the stage's own capacitors, the common-mode loop and the other side's booster. The core sits in the stage's network in p2, as in the loop bench, with the same bench-only DC paths on the floating nodes and the same operating-point checks, which withhold the figures when the output common mode is more than 10 mV off or a device of the OTA table leaves saturation. Each side takes two AC runs from 1 kHz to 10 GHz at 40 points a decade.

The script tcl/measure_booster.tcl takes T at every frequency and reports:

| figure | meaning |
|---|---|
| pm_deg | phase margin at the downward unity crossing of the worse side, the worst crossing where there are several |
| peaking_db | largest closed-loop gain T/(1 + T) over its value at 1 kHz, worse side |
| crossover_mhz | lower of the two sides' unity crossings |

It fails when T at 1 kHz is below unity or has a negative real part, because a loop of the wrong sign starts near 180 degrees, where a margin would be read as if it were stable. The figures of each side are printed to the post log.

## Limit

The row booster_margin holds the margin to at least 45 degrees at every corner, and booster_peaking prints the peaking. The booster is a local loop round one cascode, whose ringing reaches the output only through the cascode's output resistance, so it needs robust stability rather than the differential loop's 60 degrees. At 45 degrees a two-pole loop has a damping factor of 0.42 and 2.3 dB of closed-loop peaking. The margin left above it covers the drawn core's wiring on the folding node and the cascode gate, which lowers the folding-node pole.

For the bench to run on the drawn core, the nets FP, FN, GP and GN of the OTA must keep their names in the extracted netlist, as FP and FN already must for the settle bench.

## Tests

The tests build both impedances from a known two-pole loop, T = A/((1 + s/w1)(1 + s/w2)), with Zdead of 1 kohm beside 0.5 pF and Zclosed = Zdead/(1 + T):

| loop | margin | peaking |
|---|---|---|
| A = 10^4, 10 kHz, 100 MHz | 51.8 deg | 1.25 dB |
| A = 10^4, 10 kHz, 40 MHz | 35.0 deg | 4.43 dB |

Each is held to its analytic margin within 0.5% and to its peaking, 1/(2 zeta sqrt(1 - zeta^2)), within 1%. The loop is also tried in both sign conventions: a test current drawn out of the node gives the same margin, while the same loop as positive feedback, Zclosed = Zdead/(1 - T), fails, and so do the two runs swapped. Unequal sides are taken in both orders, and a bad operating point, a missing or garbled run and runs with different sweeps fail.

## Results

The figures below are from the schematic, by `signoff sim signoff/mikrosettle.toml booster --corner C --samples 0` at the CI corners and by the same command on benches/outside.toml at the crossings. Both sides read alike within 0.1 degree.

| corner | margin | crossover | peaking | loop gain at 1 kHz |
|---|---|---|---|---|
| tt | 81.5 deg | 16.9 MHz | 0.02 dB | 37.3 dB |
| ss_cold | 82.3 deg | 17.3 MHz | 0 dB | 35.7 dB |
| ss_hot | 83.7 deg | 12.1 MHz | 0 dB | 35.9 dB |
| ff_cold | 78.1 deg | 23.2 MHz | 0.11 dB | 38.2 dB |
| ff_hot_lowvdd | 81.3 deg | 15.7 MHz | 0.03 dB | 36.3 dB |
| ss_hot_lowrc | 82.7 deg | 15.3 MHz | 0 dB | 35.9 dB |
| ff_cold_highrc | 79.7 deg | 18.3 MHz | 0.09 dB | 38.2 dB |

A peaking of 0 dB means that the closed loop never rises above its value at 1 kHz.

A run at tt of an uncommitted copy of the deck that also held both summing nodes for AC, which opens the differential loop, gave 85.2 degrees at 15.5 MHz, so the differential loop changes the booster's margin little.

## Open

The booster crosses over at 12 to 23 MHz, near the differential loop's crossover (19.8 MHz at tt in the loop bench), and not at 35 to 40 MHz as the OTA plan's table of loops expects. Its stability is not in question, but its doublet then sits inside the closed-loop bandwidth, where it can leave a slow settling tail. The large-signal side of the same booster, its capped slewing after a full step, sets the settling miss at the fast, hot and low-supply crossing (design-failure note Settling at the fast, hot and low-supply crossing). Both are for the OTA's design to weigh against the booster's noise.
