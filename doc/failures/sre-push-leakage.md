# Enhancer push leakage when hot

## Symptom

At the fast-hot-low crossing (ff, 125 C, 1.62 V) the settle bench read 1.33% on the enhancer's quiet row and 1.35% of auxiliary current in the sampling phase, both against 1%. The enhancer never fired in those windows. VDDX carried 0.64 uA at rest, and the edge spikes of the small samples rose from there to 1.9 uA against a peak of 0.145 mA.

## Cause

The push devices (MPUSH) were pfet_01v8 at L = 0.15 um. With their gates held at VDD they still conduct in weak inversion, and at ff and 125 C the eight of them leak 0.64 uA into the outputs, in p1 as in p2. The leakage is exponential in the gate voltage, so the few tens of millivolts by which PP dips at a phase edge tripled it for a moment. At 1.62 V the peak also falls, so both effects raise the share.

## Fix

The push diode (MDP), the push devices (MPUSH) and the pull-path mirror (MK3) that shares their gate are pfet_01v8_hvt, with the same unit as before (W = 4 um in two fingers, L = 0.15 um), so every ratio and the gate area on PP are kept. A standard-threshold device at L = 0.25 um would also cut the leakage, but it puts two thirds more gate area on PP and needs more gate voltage at ss_cold and 1.62 V. The threshold pairs, dead zones and pull devices are unchanged. VDDX now carries 1.4 nA at rest at the crossing.

The figures come from `signoff sim signoff/mikrosettle.toml settle --corner C --samples 0` on the schematic, and for the crossing from `--corner ff_cold --at temp=125 --at vdd=1.62`.

| corner | tsettle_ns before / after | aux_small_pct before / after | aux_p1_pct before / after | firings min / max after | aux_peak_ma before / after |
|---|---|---|---|---|---|
| tt | 52.62 / 52.27 | 0.302 / 0.329 | 0.194 / 0.211 | 1 / 1 | 0.233 / 0.212 |
| ss_cold | 51.11 / 50.04 | 0.297 / 0.296 | 0.132 / 0.132 | 1 / 1 | 0.171 / 0.171 |
| ss_hot | 76.49 / 76.99 | 0.302 / 0.243 | 0.137 / 0.152 | 1 / 1 | 0.173 / 0.155 |
| ff_cold | 47.04 / 46.48 | 0.407 / 0.486 | 0.261 / 0.313 | 1 / 1 | 0.326 / 0.270 |
| ff, 125 C, 1.62 V | 70.96 / 73.81 | 1.326 / 0.710 | 1.353 / 0.465 | 1 / 1 | 0.145 / 0.111 |

Every row held one firing per full-scale step before the change as well.

## Open

The hvt mirror needs more gate swing on PP, so the peak is up to 23% lower (unchanged at ss_cold) and the enhancer lets go a little earlier. Settling at ss_hot moved from 76.5 to 77.0 ns, and with the bias 5% low (`--corner ss_hot --at iref_scale=0.95`) from 77.6 to 78.1 ns, against 80 ns. At the crossing the quiet row is now set by the edge spikes of the output devices (0.6 to 0.8 uA). The enhancer's own threshold and turn-off figures were not measured again, because the enhancer has no committed bench of its own yet. The single firing per step at ff_cold is the check of the overshoot bound that stands.

## Peak restored on the second OTA

On the second OTA the lower peak cost settling time at ss_hot: 74.5 ns against 67.2 ns with the first
enhancer (settle bench, schematic). The push devices went from four to five units a side and the pull
devices from two to three, which raises the peak by about a third at every corner (0.23 mA at ss_hot,
0.42 mA at ff_cold) and brings ss_hot back to 67.2 ns. The enhancer still fires once per full-scale step at
every CI corner, and its quiet rows read 0.24 to 0.42%.
