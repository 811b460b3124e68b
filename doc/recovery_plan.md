# Plan for the hot large-signal recovery of the OTA

This plan changes the OTA's folding-node clamp and adds a ceiling to each gain-boosting amplifier. It is the plan as it was reviewed (doc/design_review.rst, Review of the recovery plan); the sizes that were built, and the runs behind them, are in the design-failure note Booster recovery at 125 C. It keeps the single-stage folded cascode with the cascoded pfet_01v8_lvt input pair at VCMI, the parallel slew-rate enhancer, the switched-capacitor CMFB and the 4-bit mirror trim.

## The fault

Settling is judged against the value that a long amplification phase reaches. At full scale on 1.62 V the falling output ends at 0.21 V, while its folding node rests at 0.18 V at 125 C (0.12 V at -40 C, from an operating point of the OTA's cell bench, benches/cells/ota.sp, in a copy that prints the folding nodes). The NMOS cascode on that side keeps about 25 mV and sits deep in triode, so a change of its gate moves its source only about a fifth as much as in saturation. The booster's loop gain falls by that factor, its time constant stretches to about 45 ns, and its output (GN or GP) creeps up for about 300 ns. The differential output follows it and is 0.15% short of its settled value at the end of the 97 ns phase at ss_hot and at tt, 1.62 V, 125 C. Against the settled value the extracted core settles in about 115 ns there.

At ff, 125 C the folding-node clamp adds a second fault. Its gate is driven by an lvt PMOS follower whose level shift falls from 0.55 V at ss_cold to 0.06 V at ff, 125 C, 1.62 V (fold_follower_shift of the enhancer bench, `make cells` and `make crossings`, schematic). There the clamp acts late, the steered pair's on side runs out of drain voltage, the rising output slews on its 40 uA load, and the booster drives its cascode gate about 0.35 V down, from which it creeps back.

With both booster outputs held at their rest voltage by 1 uF, the tail is gone at ss_hot and at ff, 1.98 V, 125 C, but the boosted gain is lost, so holding them is a diagnosis, not a repair.

## Changes

1. The NMOS cascodes (M9, M10) widen from W 20 um (nf 4) to W 60 um (nf 12), L 0.3 um. At full scale they need less drain-source voltage for the same current, and at rest they run at a third of the density, which the ceiling's replica uses. Their gates then rest 47 to 66 mV lower.

2. Each booster output gets a ceiling that acts only when its cascode falls into triode. A replica of the NMOS cascode (nfet_01v8, L 0.3, W 3.75, diode-connected) carries about 5 uA from half a VBP unit with its source on the same folding node, and half a VBN unit on that folding node takes the same current back. Its gate, VGR, sits 32 to 54 mV above the cascode gate's rest level over the corners, because the replica runs at about twice the cascode's density. An nfet_01v8 pair (L 1, W 10) on a small tail compares the cascode gate with VGR, and its rectified difference current is mirrored into a pull-down of up to about 13 uA on the cascode gate. An NMOS pair is used because its offset is about a quarter of an lvt PMOS pair's of the same area, and the trip margin is only 20 to 40 mV above the gate's rise at full scale at the cold and typical corners (9 to 12 mV). Below the trip the pull-down is off, so the boosted gain at rest and over the linear swing is kept. At full scale, hot, the gate rises about 70 mV in a slow creep, and the ceiling stops that creep part of the way up, so the output settles to a value 0.1 to 0.15% below the boosted one.

3. The follower clamp gives way to a comparator clamp on each folding node. A pfet_01v8 pair (L 0.35, W 10) on a VBP tail compares the folding node with VREF. Its difference current, taken through an NMOS mirror, flows into a small diode (W 1) whose gate drives the existing clamp (M19, M20) and its copy (M21, M22) at ten times that current. The clamp gate is therefore a low-impedance node, and the clamp loop has a single integrator, the folding node. A high-impedance clamp gate would give a second integrator and the loop would oscillate for as long as it clamps. The copy's current returns to the same side's output through the existing PMOS mirror (DR21). VREF is shared by both sides and is built from the stage's bias currents as a replica of the booster's rest level (the current-cap device, the amplifier device and the level-shift diode, each at its own density), plus an offset from a res_high_po resistor of the kit carrying a bias unit. The resistor's corners and temperature coefficient make the offset 0.08 to 0.13 V. With the diode the folding node holds at 0.15 to 0.2 V above rest while the pair is steered, against 0.3 to 0.4 V for the follower clamp, and the clamp is off at rest at every corner.

4. The boosters' own speed is kept as it is unless the settling rows need more: the compensation of 1.46 pF sets both their noise and their crossover, and a faster booster did not help at ss_hot in the runs that the architecture records. The output MIM (0.5 pF across the outputs, which buys noise with settling time) is sized last, against the noise margin that the comparator clamp returns.

5. The CMFB's four switches on the CMC and VBCM side of each output (MN2, MP2, MN4, MP4, MN6, MP6, MN8, MP8) double in width to 0.84 um and gain dummies driven by the opposite clock (half width on the refresh capacitor for the p1 switches, full width on CMC for the p2 switches). This cuts the charge that the p1-to-p2 edge puts on CMC, which at ff_hot starts the settle bench 8 mV off its output common mode against the 5 mV of settle_cm_start.

6. The core is drawn again with the new devices, and extracted. The ceiling's replica and pair sit beside their booster, the comparator clamp beside its folding node, and VREF's replica in the OTA's bias column.

## Budgets

Static power is 1.229 mW at tt on the extracted core (`make signoff`), against 1.3 mW, which leaves about 39 uA at 1.8 V. The additions are 2 x (5 + 3) uA for the ceilings, 2 x 10 uA for the clamp comparators in place of the followers' 2 x 3 uA, and 10 to 20 uA for VREF's replica, or 31 to 50 uA. Currents must therefore give way elsewhere, first in the boosters (each amplifier runs at 40 uA) and in VREF's replica, which can run at a fraction of its devices' densities. The target is 1.28 mW at tt on the extracted core.

Noise must stay under 150 uV at every condition of the noise row, with 145 uV as the schematic's target (139.1 uV today at ff, 125 C). The ceiling's replica branch puts the noise of half a VBP unit and half a VBN unit into each folding node, about 1.2 to 1.5 uV at ff, 125 C by hand. The comparator clamp is off at rest. The wider cascodes add about 0.1 pF of gate capacitance at the folding node.

Stability: the differential loop must keep 60 degrees (65 degrees as the schematic's target), and each booster loop 45 degrees in the booster bench. While it acts, the ceiling closes a loop on the cascode gate that crosses over near 16 MHz with about 65 degrees (hand calculation). The clamp loop, with its low-impedance gate, must settle within a few nanoseconds after the enhancer lets go, which the enhancer bench's steered copy of the amplifier shows.

Offsets: the ceiling's trip margin against its pair's offset is checked by a fixed-seed mismatch run of the settle bench at ss_hot, outside CI, where a ceiling pushed above the 70 mV creep would let the tail return.

Headroom at ss_cold, 1.62 V: the cascode gate rests at 0.77 to 0.84 V with the wider cascodes, and the ceiling's NMOS pair sits below it with its tail. The comparator clamp's PMOS pair compares nodes near 0.12 to 0.4 V, with 0.2 V or more left to its tail.

The settle bench runs 3 us with its two long phases. It keeps a largest time step that holds its settling figures within 0.1 ns, so that its CPU time stays near that of the 1 us deck.

## Targets on the schematic, before drawing

| row | target |
|---|---|
| settling against the settled value, tt, ss_cold, ss_hot, ff_cold, ff_hot | at most 70 ns |
| settling at tt, 1.62 V, 125 C and at ff, 1.98 V, 125 C, low passives | at most 70 ns |
| settling over mismatch at tt and at ff, 1.98 V, 125 C | at most 75 ns |
| noise, every condition of the noise row | at most 145 uV |
| static power at tt | at most 1.27 mW |
| phase margin | at least 65 degrees |
| function | at most 1% at every corner |
| settle_cm_start at ff_hot | at most 3.5 mV |

Extraction added about 10 ns at ss_hot to the present core, so the drawing of the folding nodes, the outputs and the summing nodes decides the last margin, and the output MIM is the lever that remains.

## How it is shown

The settle bench measures each polarity against the value that a long amplification phase reaches, at the five corners, at tt, 1.62 V, 125 C and at ff, 1.98 V, 125 C, and over mismatch at tt and at ff, 1.98 V, 125 C. The booster bench gives each booster loop's margin with the ceiling in place. The enhancer bench's copies of the amplifier show the comparator clamp's rest current and its level against the folding node at every corner and crossing.
