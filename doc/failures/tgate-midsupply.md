# Transmission gate on-resistance at mid-supply

## Symptom

The first transmission-gate unit, an nfet_01v8_lvt of 4 um and a pfet_01v8_lvt of 8 um, measured 3.4 kohm at 0.85 V in a DC sweep of its on-resistance at ss, 1.62 V and -40 C (schematic). The unit must stay at or below 600 ohm from 0.21 to 1.41 V, so it missed by a factor of 5.7. At tt the same unit was well inside the limit.

## Cause

At 1.62 V and -40 C both devices have less than 0.8 V of gate drive at mid-supply. The NMOS also carries about 0.85 V of source-to-body bias, which raises its threshold until it is nearly off, so the PMOS alone sets the worst point. A PMOS of twice the NMOS width was far too small for that.

## Fix

The PMOS carries the mid-supply point, so it was widened more than the NMOS. A sweep of both widths chose 24 um for the NMOS (six fingers) and 48 um for the PMOS (eight fingers) at the smallest gate area that met the limit. The unit now measures at most 524 ohm over the signal range at ss_cold and at most 166 ohm at tt (schematic, DC sweep of one unit with 5 mV across it).
