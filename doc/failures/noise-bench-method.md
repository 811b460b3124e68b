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
cycle. That part is counted again over one p2, as below.

## Open p1 switches over one p2

The p1 switches on the summing nodes (xstp1, xstp2, xstn1 and xstn2) are open through p2, and the
channel noise current of their devices flows into the virtual ground and onto Cf. The static .noise holds
the summing nodes open for ever, so it treats this current as if it had been moving charge since the start
of a one-second record. Below about 100 kHz its output density falls as 1/f^2, which is a white current
on Cf, and integrated from 1 Hz it gives 10 uV at the input at tt and 35 uV at ff, both at 125 C.

The stage resets the summing nodes in every p1, so the current can move charge only from the opening of
the p1 switches to the next stage's sample, T = 100 ns later. The charge at that sample is the integral of
the current over T. For a white current of one-sided density S_i its variance is

    var(q) = S_i T / 2

In the frequency domain the sample reads the integrated current at two instants T apart, whose transfer is
(1 - exp(-j 2 pi f T)) / (j 2 pi f). The static output density S_out(f) of these devices therefore gives
their variance at the sample with the weight of a reset integrator:

    var(v_out) = integral of S_out(f) |1 - exp(-j 2 pi f T)|^2 df,   |1 - exp(-j 2 pi f T)|^2 = 4 sin^2(pi f T)

For the white current S_out = S_i / (2 pi f Cf)^2, and the integral is S_i T / (2 Cf^2), the charge
variance above seen on Cf. The weight goes as (2 pi f T)^2 well below 1/T, so the 1/f^2 rise that the
static analysis integrates down to 1 Hz no longer counts.

The noise deck writes the p2 output density of every device in the four switches, and the noise script
applies the weight up to 1/(2T) = 5 MHz. Above that the sweep's 20 points a decade cannot follow the
weight's ripple, so its mean of 2 is taken. For a white current on Cf this gives 0.976 of S_i T/2 in power,
1.2% low in rms, and its test holds the result to S_i T/2 within 4% at T = 100 ns and 200 ns. The weight
never exceeds min((2 pi f T)^2, 4), so the term is bounded by the density integrated with that weight
instead. For a white current the bound is 4/pi times the exact variance in power, 13% above it in rms.

The script prints the static figure (switch_static_uv) beside the counted one (switch_uv), and in_uvrms
takes the counted one. The OTA's own flicker noise stays integrated from 1 Hz, because nothing resets it.
The script also checks that the densities integrate to the switches' totals of the same run within 2%.

| run (schematic, 125 C, an estimate from .noise) | switches from 1 Hz | switches over one p2 | total, switches from 1 Hz | total |
|---|---|---|---|---|
| tt, 1.8 V | 10.0 uV | 0.47 uV | 260.4 uV | 260.2 uV |
| ff, 1.98 V | 35.1 uV | 0.32 uV | 432.9 uV | 431.5 uV |

The runs were `signoff sim signoff/mikrosettle.toml noise --corner tt --samples 0` and the same with
`--corner ff_cold --at vdd=1.98`, on the present OTA with its boosters. What is left of the switches comes
from their density above about 1 MHz, where it no longer falls as 1/f^2.

## Largest sources

The noise script also prints the ten largest sources of the p2 noise to the log of each run (post.log),
at the input and with their flicker part, so that a design-failure note can quote them. The units of a
repeated device (xm13_0 to xm13_7) are summed as one device, and the open p1 switches are taken at their
count over one p2. These lines are not figures and are not judged.
