# Fast, hot and low-supply crossing

## Symptom

At ff, 125 C, 1.62 V and low passives (`make crossings`, corner ff_hot_lowvdd, schematic) three rows of the stage miss: function reads 2.09% against 2%, enhancer_quiet 1.33% and aux_p1 1.35% against 1%. Settling (71.0 ns) and the firing count still hold, and the leaf cells all work there.

## Cause

The enhancer's peak falls to 0.145 mA at 1.62 V and 125 C, so 1% of it is only 1.45 uA. The push devices (pfet_01v8 at L = 0.15 um) leak 0.65 uA with their gates clamped off, in p1 and p2 alike, and the output reset at the start of p1 and the switch edges at the start of p2 add displacement spikes that take the push current to 1.9 to 2.0 uA for a fraction of a nanosecond. Both rows read that spike.

The gain error is the headroom limit of the OTA at the lowest supply and the highest temperature. Each output reaches 0.21 V in the full-scale samples, where the NMOS cascode leaves saturation and the settled gain drops.

## Fix

None in this revision. The enhancer's output devices are being reworked for a lower leakage when hot (longer L or a higher threshold), and the crossing is run again with `make crossings` when it lands. The function row at this crossing is bound by the same headroom as at ss_hot, and stays listed in the crossings table until the new OTA has been run there.
