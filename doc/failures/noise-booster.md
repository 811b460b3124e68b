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
