# Saturation limits from node voltages

## Symptom

The loop and noise benches must also run on the drawn core, whose extracted netlist renumbers its devices, so their saturation checks can read node voltages only. A fixed least drain-source voltage for each device could not be chosen. The folding sinks need 139 mV (their vdsat at ss_hot), but at ff_cold they sit at 129 mV with a vdsat of 86 mV, so any fixed limit either fails a good sink when cold or passes a sink in triode when hot.

## Cause

The OTA's devices run in moderate inversion, where vdsat grows with temperature nearly as kT/q, and the cascode bias raises the sinks' and loads' drain voltages with temperature on purpose. The table below gives vdsat in thermal voltages, from the loop bench with device probes of vds and vdsat, run with `signoff sim` at each CI corner on the schematic.

| device | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|
| tail (M3) | 4.94 | 5.04 | 4.35 | 5.67 | 6 |
| tail cascode (M4) | 4.70 | 4.85 | 4.63 | 4.75 | 5 |
| pair (M1, M2) | 2.54 | 2.24 | 2.61 | 2.53 | 3 |
| loads (M5, M6) | 4.94 | 5.04 | 4.35 | 5.67 | 6 |
| PMOS cascodes (M7, M8) | 5.18 | 5.25 | 4.69 | 5.77 | 6 |
| NMOS cascodes (M9, M10) | 3.77 | 3.95 | 3.75 | 3.78 | 4 |
| sinks (M11 to M14) | 4.18 | 4.25 | 4.04 | 4.27 | 4.5 |

## Fix

Each device's least drain-source voltage is a number of thermal voltages at the simulated temperature, the largest ratio above rounded up to the next half. The drain-source voltage comes from the OTA's nets (VDD - TC for the tail, TAIL - FP for the pair, VDD - LP for the loads, LP - OUTP for the PMOS cascodes, OUTP - FP for the NMOS cascodes, FP for the sinks), and both the nets and the limits sit in the OTA table of the loop measurement. The decks print every node of the operating point and a node that carries the temperature.

The margins read lower than the device probes did, because the PMOS limits are conservative when hot. Every corner still passes, and the planted cascode-bias fault still fails the loop_saturation row.

| run (schematic) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| loop bench, device probes (vds - vdsat) | 53.8 mV | 63.6 mV | 68.0 mV | 43.0 mV |
| loop bench, node voltages | 45.9 mV | 44.5 mV | 20.9 mV | 38.7 mV |
| loop bench with the cascode-bias fault, node voltages | -117.8 mV | | -161.0 mV | |

The runs were `signoff sim signoff/mikrosettle.toml loop --corner CORNER --samples 0`. The fault was applied with its patch to a copy of the project. In the noise bench at 125 C the least margin is 27.2 mV at tt and 1.62 V, 20.9 mV at ss and 1.62 V, and 24.9 mV at ff and 1.98 V.
