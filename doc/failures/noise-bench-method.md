# Noise bench method

The noise bench now runs the stage itself through the fixture's `xdut` instance, so the sampling
capacitors sit on the summing nodes that the stage uses. Its own copy of the stage had them on the wrong
summing nodes.

## Frozen charge in p1

The earlier bench multiplied the summing-node voltage noise by Cnode/Cs and added the output short
separately. The charge that opening the p1 switches freezes also moves with the bottom plates and the
outputs without moving the summing nodes, so the bench now takes the noise of one charge signal,
Cnode (V(SP) - V(SN)) - Cs (V(BN) - V(BP)) - Cf (V(OUTN) - V(OUTP)), divided by Cs. The short and core part
is the share of the output-short switches and the core in that run.

| run (schematic, tt, 125 C, 1.8 V) | kT/C | short | p1 total |
|---|---|---|---|
| summing-node voltage times Cnode/Cs | 120 uV | 32 uV | 124 uV |
| frozen charge over Cs | 88 uV | 22 uV | 91 uV |

With Cnode = 3.69 pF, sqrt(2kT Cnode)/Cs is 101 uV, so the charge figure is the nearer one.

## Integration band

The next stage samples the whole output noise spectrum, and the closed loop ends it near 100 MHz, so the
10 GHz top is right. The bottom was 1 kHz. The p1 reset ties the summing nodes to VCMI, not to the
amplifier's input, so there is no correlated double sampling and the amplifier's flicker noise is seen
down to the length of the record. The bench now starts at 1 Hz (a one-second record), with the DC-path
inductors raised to 1 TH so that they stay open there. The open p1 switches' noise current on the
floating summing nodes rises below 100 Hz in the static analysis, although the reset clears it every
cycle. That part, about 16 uV at the input at tt, is left in.
