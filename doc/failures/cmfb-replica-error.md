# Output common mode off by the bias replicas

The switched-capacitor CMFB has a DC gain of one, so the output common mode sits off VCMO by exactly the
difference between the CMFB device's gate voltage at balance and VBCM, the gate voltage of its replica in the
bias cell. On the first draft of the second OTA the loop bench read 9.7 to 14.3 mV of output common-mode error
and the noise bench 25 mV at ff, 125 C, against a 10 mV limit, and the settle bench started 7 to 9 mV off
against 5 mV.

The cause was replicas that ran at other drain voltages than the devices they stand for. The PMOS copies in
the bias cell had cascodes at twice the density of the load cascode that sets the reference unit's Vds, so each
copy sat 30 to 70 mV deeper and carried about 5% more. The tail units sat under a cascode of yet another
density. The replica of the folding sink sat 12 to 36 mV above the folding node that the booster holds. With
60 uA under CMFB control, a 5% error in 500 uA of branch current is 15 to 25 mV.

The fix matched every replica to its device, not the loop's gain:
- every PMOS copy and the tail cascode run at the load cascode's density (L = 1 um, 0.5 uA/um), so each PMOS
  unit sits at the reference unit's Vds;
- the PMOS units of the OTA and of the bias cell have the same six fingers, because the kit selects a model
  bin by finger;
- the folding-sink replica's cascode bias was lowered to the folding node's level;
- the bleed and the CMFB tail got replicas of their own in the bias cell.

The loop bench then reads 2.0 to 7.9 mV over the CI corners, the noise bench at most 6.2 mV, and the settle
bench starts at most 2.0 mV off (schematic, `signoff sim` of each bench).

The CMFB switches were also cut to minimum size. CMC sits at a PMOS gate level, 1.2 to 1.5 V, where the
NMOS half of each transmission gate is nearly off and the PMOS half injects its channel charge onto the 75 fF
refresh capacitors. At ff_cold that moved the output common mode by 6.1 mV at the start of p2. Minimum
switches brought it to 2.4 mV.
