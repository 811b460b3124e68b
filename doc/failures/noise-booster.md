# Booster noise through the folding node

The NMOS cascodes of the OTA are gain-boosted, which lifts the open-loop gain to 69 to 70 dB at every corner
in the loop bench (schematic). The booster holds its folding node at its own input level, so the booster's
input-referred noise voltage becomes a noise current through the folding node's conductance (the pair's gds
and the sinks, about 0.4 mS), and this current reaches the output like the pair's own. The booster devices
run at 2 to 3 uA in small geometry (the amplifier is W = 0.5 um, L = 1 um), so their thermal and flicker
noise is high.

| run (schematic, noise bench, tt, 125 C, 1.8 V) | kT/C | output short | amplifier in p2 | bottom plate | flicker | total |
|---|---|---|---|---|---|---|
| first-pass OTA, no booster | 121 uV | 31 uV | 108 uV | 13 uV | 52 uV | 174 uV |
| boosted OTA | 120 uV | 32 uV | 227 uV | 13 uV | 133 uV | 291 uV |

Both miss the specification's 150 uV, and the booster adds about 120 uV. The fix that remains is to cut the
booster's input-referred noise by about ten in power: a larger amplifier and diode (tens of square microns,
for the flicker part), several times the booster current, and a lower folding-node conductance from a longer
input pair. Note that the first pass's amplifier and flicker terms are already above the budget's 76 and 10 uV.

## Third pass

The folding sinks and their bias replicas moved to nfet_01v8_lvt, and the booster's NMOS devices to
nfet_01v8_lvt at the same sizes. In single devices at 125 C and 0.19 V drain, nfet_01v8 at L = 1 um
gives about twice the noise of nfet_01v8_lvt at 1 MHz, mostly flicker, which in this kit still dominates
there. The table is from the corrected noise bench (see Noise bench method).

| run (schematic, noise bench, 125 C, 1.8 V) | kT/C | short | amplifier | bottom | flicker | total |
|---|---|---|---|---|---|---|
| tt, lvt sinks, booster still nfet_01v8 | 88 uV | 22 uV | 224 uV | 13 uV | 142 uV | 281 uV |
| tt, third pass | 88 uV | 22 uV | 224 uV | 13 uV | 95 uV | 260 uV |
| ss, third pass | 82 uV | 22 uV | 190 uV | 15 uV | 65 uV | 219 uV |
| ff, third pass | 94 uV | 22 uV | 301 uV | 11 uV | 293 uV | 431 uV |

The row is still missed at every process. The booster amplifier MBA (0.5 um2) gives 200 uV of flicker a
side at ff, and its thermal part (about 90 uV a side at tt) does not follow its current. Three other
booster sizings were run at tt and failed:

| booster (tt, 1.8 V) | amplifier | flicker | total | why it was dropped |
|---|---|---|---|---|
| amplifier 10 uA (L = 2, W = 3.3), diode 8 uA (L = 0.5, W = 16) | 213 uV | 40 uV | 236 uV | 8 uA more into each folding node puts the output common mode 11 mV off, over the bench's 10 mV |
| amplifier 3 uA (L = 4, W = 2), diode 2 uA (L = 1, W = 8) | 296 uV | 38 uV | 312 uV | the slower booster raises the thermal part |
| amplifier 10 uA (L = 2, W = 3.3), diode 2 uA (L = 0.5, W = 4) | 291 uV | 43 uV | 308 uV | the same, with the diode's pole lower |

The thermal part grows when the booster's internal poles move down, so it is set by the booster loop's
peaking near its crossover rather than by its low-frequency input noise. A booster with its own fast,
large-area input pair and no diode level shift, a longer input pair to cut the folding-node
conductance, or less sink current (the sinks alone give about 65 uV a side at tt) are the remaining
routes. Without the booster the p2 part of the first pass (108 uV amplifier and 52 uV flicker at 1 kHz)
together with the 91 uV frozen in p1 is already near 150 uV, so the row needs both a quiet booster and
lower sink noise.
