# Enhancer overshoot bound with the output capacitor

The enhancer bench holds the charge that follows a release, (Ipeak + Iota) td, to a bound at ff_cold (row sre_charge). The bound was 0.37 pC, worked in the architecture's budgets (SRE threshold and overshoot) and in design review finding DR6 for the first OTA. The second OTA places a 0.5 pF MIM between OUTP and OUTN, which raises the load that this charge lands on, so the bound is now 0.49 pC.

## Derivation

When the differential summing-node voltage falls back through the threshold Vth, the enhancer and the OTA keep delivering (Ipeak + Iota) for the turn-off delay td. That charge Q lands on the effective load CLE of each output and moves the differential output by 2Q/CLE, which the feedback factor beta returns to the summing nodes as 2 beta Q/CLE. The step does not overshoot as long as this stays below the Vth that was left at release:

    (Ipeak + Iota) td < CLE Vth / (2 beta)

The enhancer drives the two outputs in opposite directions, so a capacitor Cm between them loads each output as 2 Cm. At ff_cold the passives are at their low corner (11% low), and the budget's other terms are unchanged:

| term | first OTA | second OTA |
|---|---|---|
| effective load without the output capacitor | 2.9 pF | 2.9 pF |
| output capacitor, 2 x 0.5 pF x 0.89 | none | 0.89 pF |
| CLE | 2.9 pF | 3.79 pF |
| feedback factor beta | 0.29 | 0.29 |
| lowest threshold Vth | 75 mV | 75 mV |
| bound CLE Vth / (2 beta) | 0.375 pC | 0.490 pC |

The row keeps the budget's 75 mV, the bottom of the threshold window, and not the threshold that the bench measures, so the bound holds for any enhancer inside its window. The bound is rounded down to 0.49 pC.

Two terms were not measured again on the second OTA and are taken from the first one's budget. The 2.9 pF counts the next stage, Cf (1 - beta) and the first OTA's output capacitance, and the second OTA's larger output devices can only add to it, which raises the bound. Iota stays at 0.12 mA. In the second OTA a full step cuts off one side's NMOS cascode and the other side's pair cascode, so each output's current changes by about the 40 uA of its load or the 60 uA that its pair cascode carries at rest, plus the clamp current mirrored back to the output, which the plan does not size. Until the OTA's slewing current is measured, 0.12 mA remains an estimate.

## Result

At ff_cold the enhancer bench reads a pull peak of 0.385 mA and a turn-off delay of 0.770 ns, so the product is (0.385 + 0.12) mA x 0.770 ns = 0.389 pC (`make cells`, schematic). That is inside the new bound of 0.49 pC and would have missed the old one of 0.37 pC. The settle bench fires exactly once per full-scale step at every CI corner and crossing, which is what the bound protects.

## The amplifier's current measured

The enhancer bench now carries a separate copy of the amplifier's schematic, biased by the same bias cell, with its inputs held 0.4 V apart, its outputs at VCMO and its CMFB control at VBCM, and the bound adds that copy's output current (sre_ota_current) in place of the estimate. At ff_cold it reads 0.122 mA, 2% above the 0.12 mA that the bound used, and the bound reads 0.443 pC against 0.49 pC (`signoff sim benches/outside.toml sre --corner ff_cold --samples 0`, schematic). The model bench reads the same current on the extracted core as 0.124 mA at ff_cold (model.ota_max_ua).
