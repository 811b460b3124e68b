# Enhancer edge currents

## Symptom

With the enhancer of the second pass, the settle bench at tt showed spikes of 2.4 to 2.6 uA in VSSX, and about 1 uA in VDDX, within 0.3 ns of the start of p2 in the small samples. At the output reset at the start of p1 the spikes reached 4.7 to 5.7 uA. Against a peak of 0.26 mA this gave aux_small_pct 1.10 and aux_p1_pct 2.21, both above the limit of 1%, although the enhancer never fired in those phases.

## Cause

The spikes are displacement currents through the gate-source capacitance of the output devices, driven by their gate nodes (PP for the push devices, NN for the pull devices) moving. With the gate held by an ideal source, a drain moving at 1 V/ns puts less than 0.1 uA into the source of a 32 um device, so the drain itself is not the path. At rest the gate nodes were held only by the dead-zone sources in triode, which are several kilohms, because a current source biased at a few microamperes cannot be a low resistance. The output reset moves the outputs at several volts per nanosecond, and through Cgd this moved NN by up to 60 mV. At the p2 edges the switches kick both outputs in common mode, so the source currents of the two sides add in VSSX instead of cancelling.

The source current scales with Cgs times Cgd, so with the square of the output device width. Two obvious remedies made it worse:

- A clamp switch driven directly by EN or ENB injects its own channel and overlap charge into the node it holds. Its release at the start of p2 moved NN by 20 mV and raised aux_small_pct to 2.6%.
- A slow inverter built from L=1 devices kicked the clamp gate 0.5 V above VDD through its own gate-drain capacitance. A starved inverter with its limiter at the rail shared charge with its output when the switch closed, which stepped the clamp gate at 7 V/ns.

## Fix

- The output devices are half as wide (MPUSH 4 x 4 um at L=0.15, MPULL 2 x 4 um at L=0.25), and the peak current is kept by a higher gate overdrive.
- In p1 a clamp of W=2 holds PP at VDD and another holds NN at VSS.
- The clamp gates HP and HN come from local inverters whose L=1 limiters sit between the switching device and the output. The clamp gates then move at about 1 V/ns, so the clamps release after the next stage's load has been connected at the start of p2 and take hold gradually at its end. The enhancer still turns on within 2.7 ns of EN.
- Every mirror ratio is made of identical units, because the kit selects its models by total width.

The settle bench with the enhancer alone changed (schematic, 10 uA ISRE) gives:

| corner | tsettle_ns | aux_small_pct | aux_p1_pct | firings min / max | aux_peak_ma |
|---|---|---|---|---|---|
| tt | 52.6 | 0.30 | 0.19 | 1 / 1 | 0.233 |
| ff_cold | 47.0 | 0.39 | 0.26 | 1 / 1 | 0.326 |
| ss_hot | 76.5 | 0.30 | 0.14 | 1 / 1 | 0.173 |
| ss_cold | 51.1 | 0.30 | 0.13 | 1 / 1 | 0.171 |

## Open

At ss_hot the output is within 6 mV of its final value 30 ns into p2, and a slow tail of 4 mV then takes until 76.5 ns to fall inside 0.1%. The enhancer has released by 12 ns, and the enhancer of the second pass gives 76.0 ns with the same amplifier, so the tail is not set by the enhancer.
