# mikrosettle datasheet

mikrosettle is a fully differential switched-capacitor gain stage with a gain of two, built from SKY130 1.8 V devices for the sensor-conditioning converter of an industrial transmitter. It settles a 1.2 V differential output step to 0.1% within 80 ns at 5 MS/s, and its input-referred noise, sampled kT/C included, stays below 150 uV rms at every corner. A single-stage folded-cascode OTA with a low input common mode does the amplification. A parallel slew-rate enhancer beside it drives class-B currents onto the outputs during large steps only. Common-mode feedback is switched-capacitor, and a 4-bit trim of the reference current sets every bias current of the stage. The stage runs from 1.62 to 1.98 V over -40 to 125 C, and its OTA, enhancer and CMFB are drawn as one core, extracted and simulated in every bench.

## Block diagram

```
            p1d          Cs 2 pF            Cf 1 pF (to OUTN)
  INP ──────/ ──┬──────────||──────┬──────────||─────────┐
                │                  │ SP                  │
               p2 (bottom-plate    ├──/ p1 ── VCMI       │
                │  short)          │                     │
  INN ──────/ ──┴──────────||──────┼─ SN ────────────────┼────┐
            p1d          Cs 2 pF   │                     │    │
                            ┌──────┴──────┐              │    │
                            │ OTA         ├── OUTP ──────┼────┼──> next stage
                            │ folded      │              │    │
                            │ cascode     ├── OUTN ──────┘    │
                            └──┬───────┬──┘   (p1 short)      │
                               │  SRE  │ push/pull on both    │
                               │ p2    │ outputs from VDDX,   │
                               └───────┘ VSSX                 │
          CMFB (switched-capacitor, refreshed in p1) on OUTP, OUTN

  tester ──> trim register ──> TRIM3..TRIM0 ──> bias: IREF diode, binary mirror (24 + code)/30,
                                                cascode, tail, CMFB and enhancer bias
```

Each sampling capacitor is eight 250 fF cap_mim_m3_1 units and each feedback capacitor four. INP samples onto SN, whose feedback capacitor returns from OUTP, so the gain is +2 from INP-INN to OUTP-OUTN.

## Ports

| port | direction | level | notes |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | OTA, bias, CMFB, clock buffers |
| VDDX, VSSX | supply | same as VDD, VSS | enhancer output devices only, so that their current can be measured apart; each carries pulses of 0.16 to 0.40 mA over the corners (see Operation) |
| INP, INN | input | VDD/2 common mode, 0.6 V differential full scale | drive through 100 ohm or less |
| OUTP, OUTN | output | VCMO common mode, 1.2 V differential full scale | each loaded by the next stage's transmission gate and 2 pF |
| VCMI | reference | 0.30 V | summing-node common mode, through 100 ohm |
| VCMO | reference | VDD/2 | output common mode, through 100 ohm |
| IREF | input | 10 uA nominal, plus or minus 20% | into the bias diode, which holds the pin 140 mV below VDD at 10 uA and 121 mV below at 12 uA at ss, 1.62 V, -40 C; the trim row leaves your reference about 2.1% for the fall of its current between the trim's conditions (27 C, 1.8 V) and that corner, and a plain PMOS mirror from VDD loses current there through the difference between its output's and its diode's drain voltage as well as through saturation (see Trim) |
| TRIM3 to TRIM0 | input | CMOS | trim code, held static; 6 is nominal |
| P1, P1D, P2 | input | CMOS | non-overlapping phases, period 200 ns |

The trim register (rtl/trim_register.sv) sits in the digital domain and drives TRIM3 to TRIM0.

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | tester clock, rising edge, timed at 20 ns |
| rst_n | input | 1 | asynchronous active-low reset: code 6, lock cleared |
| write | input | 1 | loads data at the rising edge of clk unless locked |
| data | input | 4 | code to load, data[3] to TRIM3 |
| lock | input | 1 | sets the lock at the rising edge of clk; only reset clears it |
| trim | output | 4 | trim[3:0] drives TRIM3 to TRIM0 |
| locked | output | 1 | state of the lock |

## Operation

The stage works in two phases of 200 ns period, which your clock generator supplies with non-overlapping edges. The benches use p1 high from 0 to 97 ns, p1d from 0 to 98 ns and p2 from 100 to 197 ns, each with 200 ps edges through 50 ohm. The stage's own clock buffers make both polarities of each phase.

In p1 (sampling) the summing nodes SP and SN are held at VCMI, the outputs are shorted together, and the bottom plates of the sampling capacitors follow INP and INN. The feedback capacitors are cleared, and the CMFB's refresh capacitors take the difference between VCMO and VBCM. At the end of p1 the summing-node switches open first, so the charge is sampled on the top plate, and p1d opens the input switches 1 ns later. The enhancer is off in p1 and its output gates are clamped to their rails.

In p2 (amplification) the bottom plates are shorted together. The differential charge of 2 pF times the input moves onto the 1 pF feedback capacitors, so the outputs step to twice the sampled input, starting from zero every period. A full-scale step first puts about 0.4 V across the summing nodes. The enhancer's threshold pairs sense this, and above their threshold (about 105 mV at tt, rising with temperature) push and pull devices on VDDX and VSSX add current to each output, at most 0.30 mA at tt, 0.40 mA at ff_cold and 0.16 mA at ff_hot (the settle bench's aux_peak_ma, a 2 ns average of the VDDX current, extracted core; 0.43 mA without the average at ff_cold). Size the VDDX and VSSX supplies for these pulses. The current falls with the error and stops near the threshold, well before the linear tail, so the stage settles as a single-pole loop from there. A 100 mV output step puts only about 32 mV on the summing nodes, so the enhancer stays off for small signals. The CMFB's refresh capacitors sit across its sense capacitors in p2 and set the output common mode to VCMO.

The next stage should sample the outputs at the end of p2. The settling figures below are measured from the start of p2 to the last entry into the 0.1% band around the settled value, the worse of both step polarities. The settled value is the differential output at the end of an amplification phase of about 0.9 us that follows the same full-scale input in the same run, so a slow tail that is still moving at the end of a normal p2 counts against settling. The settle bench also judges how far each normal p2 of a full-scale sample ends from that value, over samples that follow zero, the other polarity and the same polarity (end_error_pct, rows settle_end_error and settle_end_error_ff_hot_mismatch). Over five mismatch samples they end within 0.088% of it at ff_hot and within 0.022% at ff, 125 C, 1.98 V. The value that a long phase reaches moves a little with the samples before it: over the same five samples at ff_hot, a long phase after six samples of the other sign ends up to 0.04% from the settle bench's long phase of the same polarity, so the settle-history bench times its steps against their own long phases (row settling_ff_hot_history_mismatch). These figures are from the extracted core (`signoff sim signoff/mikrosettle.toml settle --corner ff_hot --samples 5` and `signoff sim signoff/mikrosettle.toml settle_history --corner ff_hot --samples 5`; design-failure note Settling over mismatch at ff_hot).

## Trim

Every current of the stage is a copy of the trimmed current IREF (24 + code)/30, so the quiescent supply current follows the code, from 0.80 to 1.30 of its nominal value in steps of 1/30.

![Quiescent supply current against trim code](plots/trim_tt.png)

The curves come from `make plots` (the trim_codes bench of benches/outside.toml at tt, stage with the extracted core). Trim each part at 27 C and 1.8 V, then hold the code:

1. Reset the trim register, which drives code 6.
2. Run the production trim (tcl/trim.tcl, procedure trim::search) with a measurement command that writes a code, waits for the supply to settle and returns the quiescent VDD current with the phases stopped in p1. It makes four bit decisions from the top, then compares the code found with the code above it and keeps the one nearer the target. It can return 0 and 15.
3. Write the code that it returns, then set the lock. The code then holds until the next reset.

The target is the quiescent VDD current at code 6 and a nominal IREF, 666.7 uA at tt (the trim bench's design target, tcl/trim_bench.tcl, measured on the schematic). The trim row below holds the quiescent VDD current within 5% of that target over the 20% spread of IREF at every sign-off corner, with the code found at 27 C and 1.8 V and then held; the worst is 4.26% at ff_hot (125 C, 1.62 V), where the clock buffers' leakage below already counts.

The trim sets the bias currents, and through them the quiescent VDD current, but not the leakage of the clock buffers, which is part of that current. At ff, 125 C and 1.98 V, low passives, with the codes found at 27 C and 1.8 V held, the quiescent VDD current reads 713.7 uA at 10 uA (7.0% above the target), 709.2 uA at 8 uA (6.4% above) and 711.8 uA at 12 uA (6.8% above), from the trim bench at that condition (`signoff sim signoff/mikrosettle.toml trim --corner ff_cold --at temp=125 --at vdd=1.98 --samples 0`, extracted core). The bias cell's own trimmed current moves only 0.4% there at each of the codes that the trim found (1, 6 and 13; the model bench's bias figures ibias_zero_ua and step0_ua to step3_ua at ff, low passives, 125 C, 1.98 V against 27 C, 1.8 V, `signoff sim signoff/mikrosettle.toml model --corner ff_cold --at temp=T --at vdd=V --samples 0`, bias schematic). A production screen on the quiescent current at fast, hot and high-supply conditions must allow for the leakage.

IREF enters the top of the bias cell's cascoded NMOS diode. At ss, 1.62 V, -40 C the pin sits 161.7 mV below VDD at 8 uA, 139.8 mV at 10 uA and 120.9 mV at 12 uA (trim bench at ss_cold, `signoff sim signoff/mikrosettle.toml trim --corner ss_cold --samples 0`, iref_room_mv, with the stage on its trimmed codes). The trim, done at 27 C and 1.8 V, cannot see how your reference's current moves between those conditions and the slow, cold corner, so that change comes out of the trim row's margin there. The row allows 5%, and two things take part of it before your reference does. The trim keeps the nearest code, so at 27 C the current can lie up to half a code step from the target, and a step is largest near the top of the spread: at ss process, 27 C and 1.8 V with IREF 12 uA the quiescent current reads 661.1 uA at code 1 and 687.4 uA at code 2, a step of 3.9% of the target, so the trim's own error reaches about 2.0% there. With the code held, the stage's own current then falls from 27 C, 1.8 V to ss, 1.62 V, -40 C: by 0.9% of the target at code 1 and 12 uA, 1.0% at code 6 and 10 uA and 1.3% at code 14 and 8 uA. These are the quiescent currents of the trim bench's search and held decks at ss_cold (`signoff sim signoff/mikrosettle.toml trim --corner ss_cold --samples 0`, extracted core), whose reference is a current source with 10 Mohm across it. The row reads only 1.75% at ss_cold in the sign-off run (`make signoff`) because at its three references the nearest code lies close to the target. Near the top of the spread the trim's error and the stage's fall take about 2.0% and 0.9% of the 5%, so the row leaves your reference about 2.1% for the fall of its current between the two conditions. A plain PMOS mirror from VDD (pfet_01v8, W 200, L 4) delivering 12 uA takes the bias current outside the row at ss, 1.62 V, -40 C: it loses current at the slow, cold corner not only where its output leaves saturation in that little room, but also through the difference between its output's drain voltage and its diode's, which that room makes large. Size your mirror, or cascode it, so that its current falls by less than about 2.1% between the two conditions.

## Performance

Each figure below is the worst at that corner over supplies, temperatures and mismatch samples, as its row asks, from the sign-off run named in the run column, which .ci/run makes. The view column says what was simulated: the extracted core (OTA, enhancer and CMFB drawn in Magic and extracted with capacitance only, with the bias, switches, clock buffers and capacitors from their schematics), the real-number model against the extracted core, the bias cell's schematic in the model bench, the trim register's RTL, or its routed layout. The margin is the distance of the worst corner from the limit in the row's unit, positive when the row is met. A dash means that the row is not run at that corner (the corners column of the configuration gives each row's reason).

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high passives), ss_hot (1.62 V, 125 C, high passives), ff_cold (1.98 V, -40 C, low passives) and ff_hot (1.62 V, 125 C, low passives). The rows settling_typical_hot, settling_fast_hot and settling_fast_hot_mid run the settle bench at tt, 125 C, 1.62 V and at ff, 125 C, 1.98 V and 1.8 V with low passives; settling_fast_hot_mismatch runs five mismatch samples at ff, 125 C, 1.98 V, and settling_ff_hot_mismatch five at ff_hot. settling_ff_hot_history_mismatch runs the settle-history bench over the same five samples at ff_hot: a full-scale step after six full-scale samples of the other sign, each polarity, timed against the value that its own long phase reaches. The noise rows run at 125 C and at each supply of 1.62, 1.8 and 1.98 V with each corner's process and passives. The noise is an estimate from .noise of each phase, because ngspice has no periodic noise analysis: the sampled kT/C and switch noise frozen in p1, and the p2 noise of the amplifier, the bottom-plate switch and the flicker noise, referred to the input through the gain of two.

<!-- results: generated by tcl/doc_tables.tcl from spec/values.csv of the run named in the table -->
| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | margin | view | run |
|---|---|---|---|---|---|---|---|---|---|
| settling | at most 80 ns | 44.85 | 52.14 | 62.48 | 43.64 | 58.58 | 17.52 | extracted core | make signoff |
| settling_mismatch | at most 80 ns | 76.4 | - | - | - | - | 3.601 | extracted core | make signoff |
| enhancer_quiet | at most 1 % | 0.3309 | 0.4322 | 0.4319 | 0.2716 | 0.4865 | 0.5135 | extracted core | make signoff |
| enhancer_quiet_mismatch | at most 1 % | 0.3966 | - | - | - | - | 0.6034 | extracted core | make signoff |
| noise | at most 150 uV | 130.3 | 121.7 | 121.7 | 142.7 | 142.7 | 7.34 | extracted core | make signoff |
| phase_margin | at least 60 deg | 77.7 | 77.34 | 79.91 | 74.01 | 78.19 | 14.01 | extracted core | make signoff |
| cm_phase_margin | at least 50 deg | 67.56 | 67.06 | 66.07 | 67.27 | 67.51 | 16.07 | extracted core | make signoff |
| dc_gain | at least 70 dB (stretch) | 76.84 | 75.88 | 75.97 | 77.81 | 74.77 | 4.769 | extracted core | make signoff |
| static_power | at most 1.3 mW | 1.284 | - | - | - | - | 0.01579 | extracted core | make signoff |
| trim | at most 5 % | 0.8623 | 1.748 | 0.9446 | 1.017 | 4.26 | 0.7397 | extracted core | make signoff |
| function_typical | at most 0.5 % | 0.1543 | - | - | - | - | 0.3457 | extracted core | make signoff |
| function | at most 2 % | 0.1543 | 0.1575 | 0.8966 | 0.1497 | 1.637 | 0.3634 | extracted core | make signoff |
| startup | at most 20 mV | 7.932 | 8.29 | 7.053 | 7.748 | 5.898 | 11.71 | extracted core | make signoff |
| model_agreement | at most 15 % | 10.43 | - | - | - | - | 4.567 | model against extracted core | make signoff |
| logic_bench | at most 0 | 0 | - | - | - | - | 0 | RTL in Icarus | make signoff |
| logic_reset | at most 0 | 0 | - | - | - | - | 0 | RTL in Icarus | make signoff |
| flow_violations | at most 0 | 0 | - | - | - | - | 0 | routed layout, OpenROAD | make signoff |
| setup_slack | at least 0 ns | 13.53 | - | - | - | - | 13.53 | routed layout, OpenROAD | make signoff |
| hold_slack | at least 0 ns | 0.1124 | - | - | - | - | 0.1124 | routed layout, OpenROAD | make signoff |
| settling_typical_hot | at most 80 ns | 57.97 | - | - | - | - | 22.03 | extracted core | make signoff |
| settling_fast_hot | at most 80 ns | - | - | - | 45.62 | - | 34.38 | extracted core | make signoff |
| settling_fast_hot_mismatch | at most 80 ns | - | - | - | 54.32 | - | 25.68 | extracted core | make signoff |
| settling_ff_hot_mismatch | at most 80 ns | - | - | - | - | 63.89 | 16.11 | extracted core | make signoff |
| settling_fast_hot_mid | at most 80 ns | - | - | - | 47.88 | - | 32.12 | extracted core | make signoff |
| settle_end_error | at most 0.1 % | 0.003959 | 0.01554 | 0.03301 | 0.00367 | 0.01974 | 0.06699 | extracted core | make signoff |
| settle_end_error_ff_hot_mismatch | at most 0.1 % | - | - | - | - | 0.08783 | 0.01217 | extracted core | make signoff |
| settling_ff_hot_history_mismatch | at most 80 ns | - | - | - | - | 63.37 | 16.63 | extracted core | make signoff |
| settle_cm_start | at most 5 mV | 4.285 | 3.654 | 3.95 | 3.908 | 2.281 | 0.7147 | extracted core | make signoff |
| function_cm_start | at most 5 mV | 0.07328 | 0.07722 | 0.0493 | 0.06203 | 0.133 | 4.867 | extracted core | make signoff |
| power_cm_start | at most 5 mV | 0.07328 | - | - | - | - | 4.927 | extracted core | make signoff |
| sre_firings_min | at least 1 | 1 | 1 | 1 | 1 | 1 | 0 | extracted core | make signoff |
| sre_firings_max | at most 1 | 1 | 1 | 1 | 1 | 1 | 0 | extracted core | make signoff |
| aux_p1 | at most 1 % | 0.08873 | 0.1128 | 0.1045 | 0.07515 | 0.2752 | 0.7248 | extracted core | make signoff |
| loop_cm_op | at most 10 mV | 7.428 | 7.737 | 6.942 | 6.336 | 5.528 | 2.263 | extracted core | make signoff |
| loop_saturation | at least 0 mV | 31.22 | 26.55 | 20.94 | 30.4 | 31.72 | 20.94 | extracted core | make signoff |
| noise_cm_op | at most 10 mV | 3.379 | 6.943 | 6.943 | 5.528 | 5.528 | 3.057 | extracted core | make signoff |
| noise_saturation | at least 0 mV | 27.38 | 20.94 | 20.94 | 31.72 | 31.72 | 20.94 | extracted core | make signoff |
| booster_margin | at least 45 deg | 82.96 | 81.54 | 85.21 | 79.58 | 82.01 | 34.58 | extracted core | make signoff |
| booster_peaking | no limit, largest shown (dB) | 0.05333 | 0 | 0.0001042 | 0.1661 | 0.08012 | - | extracted core | make signoff |
| trim_range_top | at least 1.1875 | 1.3 | - | - | - | - | 0.1124 | bias schematic, model bench | make signoff |
| trim_range_bottom | at most 0.875 | 0.8002 | - | - | - | - | 0.07484 | bias schematic, model bench | make signoff |
<!-- end of results -->

The rows settling_typical_hot, settling_fast_hot, settling_fast_hot_mismatch, settling_ff_hot_mismatch, settling_fast_hot_mid, settle_end_error, settle_end_error_ff_hot_mismatch and settling_ff_hot_history_mismatch, and those from settle_cm_start down, are the project's own checks of the design, beside the specification's.

### Settling

The differential output through one full-scale sample of each polarity at tt on the extracted core, with the enhancer's push and pull currents below it (`make plots`). The enhancer fires once at the start of each full-scale p2 and lets go within about 10 ns.

![Full-scale settling at tt](plots/settle_tt.png)

The folding node of the side that the input pair steers away from rises about 0.7 V before the clamp and the booster bring it back (fold_excursion_mv of the settle bench of `make signoff`, 710 mV at tt, extracted core). Its recovery is part of the settling figures.

![Folding nodes at tt](plots/folding_tt.png)

### Loop gain

The differential loop gain at tt in the amplification phase, at the stage's own feedback factor, from the loop bench's two injections on the extracted core (`make plots`).

![Loop gain and phase at tt](plots/loop_tt.png)

### Noise

The amplification phase's output noise density over the gain of two at ff, 125 C and 1.62 V, the corner with the most noise (`make plots`, extracted core, .noise). The sampled kT/C noise, the largest part of the total, has no spectrum of its own and is not in this curve. The density rises at low frequency from the open p1 switches on the floating summing nodes, which the p1 reset clears every period, so the noise bench counts them over one p2 only.

![Noise density at ff, 125 C, 1.62 V](plots/noise_ff_hot.png)

## Comparison with published stages

The table places this stage among published fully differential switched-capacitor amplifiers, using the figures of merit of Section 3 of "Open and Collaborative Dataset for the Classification of Operational Transconductance Amplifiers for Switched-Capacitor Applications" (F. Gagliardi and M. Dei, Data, 2024). For the switched-capacitor setup its Table 2 gives the feedback factor Cf/(Cs + Cf) and the effective load CLE = CL + Cs Cf/(Cs + Cf), which is 2.67 pF a side here with Cs = 2 pF, Cf = 1 pF and CL = 2 pF. FOMT is CLE over settling time times power, and FOMN is CLE times the input step over settling time times the static current. The peers' figures are those of the survey's dataset, all from simulation. Their supplies are not typed in here, so their FOMN is not given. Two of them settle to 0.01%, a tighter band than this stage's 0.1%.

<!-- fom: generated by tcl/doc_tables.tcl from spec/values.csv of the run named in the table -->
| stage | CLE (pF) | input step (V) | settling error | settling time (ns) | power (uW) | FOMT (pF/(ns uW)) | FOMN |
|---|---|---|---|---|---|---|---|
| mikrosettle, tt, extracted core (make signoff) | 2.67 | 0.6 | 0.1% | 44.9 | 1284 | 4.63e-05 | 0.05 |
| Gagliardi 2024 | 8 | 3.6 | 0.1% | 25.5 | 531 | 0.000591 | - |
| Catania 2020 | 6 | 1.8 | 0.01% | 13 | 792 | 0.000583 | - |
| Yavari 2014 | 5 | 1 | 0.01% | 10.7 | 852 | 0.000548 | - |
<!-- end of fom -->

This stage's power is that of the whole stage (OTA, enhancer, CMFB, bias and clock buffers) at 1.8 V, from the static_power row. Its settling-time figure of merit is more than ten times below the peers'. It spends its current on noise instead: the input pair runs 193 uA a side at tt for its transconductance, and a bleed and a 0.3 pF capacitor between the outputs keep the amplification-phase noise low, which the peers' figures do not weigh.

## Real-number model

A real-number SystemVerilog model of the stage, model/stage_model.sv, lets you simulate the stage in your own top level in Icarus (`iverilog -g2012`) in seconds. It samples the differential input as p1 falls, with kT/C noise from a seeded generator, resets its output while p1 is high, and in p2 integrates the currents of a transconductor with a limited current and finite gain, behind the loop's second pole, and of the enhancer, which switches on above its threshold and turns off through a lag. The bias current follows the trim code through model/bias_model.sv, and gm and both currents follow the bias current. Its equations, parameters and long records are in doc/model_records.md.

Take the parameters from the model bench at the corner that you need:

    signoff sim signoff/mikrosettle.toml model --corner tt --samples 0 --out build/check/model

It simulates the bias cell, the core, the loop and the capacitor units at that corner on the extracted core, writes model_parameters.txt in its run folder, and runs the model against the settle bench's deck with the same samples. model/stage_tb.sv shows how the parameters are passed (`iverilog -P`), and tcl/model_run.tcl runs it.

| figure | value | run |
|---|---|---|
| model settling time against the extracted core at tt | 40.2 ns against 44.9 ns, 10.4% early | model bench at tt |
| the same at ss_hot | 59.0 ns against 62.5 ns, 5.6% early | model bench at ss_hot, outside CI |
| the same at ff_hot | 53.9 ns against 58.6 ns, 8.0% early | model bench at ff_hot, outside CI |
| the same at ss_cold | 36.0 ns against 52.1 ns, 31.0% early | model bench at ss_cold, outside CI |
| the same at ff_cold | 22.9 ns against 43.6 ns, 47.5% early | model bench at ff_cold, outside CI |
| gain error over a slow ramp of full-scale samples | -0.052% | `make model-linearity` |
| sampled kT/C noise, input-referred, 2000 samples at 125 C | 98.3 uV, against 88.4 uV in the noise bench's kT/C part and 90.2 uV in its whole frozen p1 charge at tt, 1.8 V | `make model-noise` |
| worst error of the production trim against the model's bias, reference 0.8 to 1.2 of nominal | 1.65% | `make model-trim` |

The row model_agreement holds the model to 15% of the extracted core at tt. The model's loop has the crossover and the phase margin that the loop bench measures, but no start delay and no overshoot after the enhancer lets go, so it settles early at every corner, and most at ff_cold, where the transistors overshoot most (34 mV at ff_cold in an earlier revision's run), and at ss_cold, where the transistors' common mode and ceilings slow them (41.7 ns before the CMFB's capacitors and the ceilings' tails grew, 52.1 ns now). Use the model for function, linearity and noise records at typical, and the transistors for settling margins at the corners. The model carries only the sampled kT/C noise, not the amplifier's, the switches' or the flicker noise.

## Trim register

The register loads the code that the tester writes, holds it, and drives code 6 from reset. The lock makes it ignore writes until the next reset, so a disturbance on the tester's lines after trim cannot move the code. If write and lock are asserted in the same cycle while it is unlocked, the code loads and then locks. Drop write before you release reset, because the first clock edge after the release is otherwise a write.

The logic bench (`make logic`) runs a self-checking testbench in Icarus, which writes every code, writes while locked and resets between writes, and checks that the bias model's current follows each code. A reset test drives reset with every other input unknown or toggling and counts outputs that are unknown after it. The register goes through the kit's stock OpenROAD flow for sky130hd from flow/run_flow.tcl (`make flow`), with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty and a 5% derate. Its rows are in the table above.

![Routed trim register](plots/trim_register_layout.png)

## Layout

The core (OTA, enhancer and CMFB) is drawn by layout/core.tcl in Magic with the kit's device generators. The input pair and the enhancer's threshold pairs are common-centroid with dummies, the current sources are interdigitated units, and the CMFB's sense capacitors sit back to back on CMC. The core's configuration (signoff/core.toml, `make layout-signoff`) holds it to zero DRC errors in Magic and in the kit's KLayout deck, and to an LVS match against the hand-written core over the OTA, enhancer and CMFB schematics.

![The drawn core](plots/layout.png)

## Limits

Every row of the table holds at every corner of the sign-off run. These are the known limits beyond it:

- At ff_hot (fast transistors, 125 C, 1.62 V, low passives) the settled gain error at full scale is 1.64%, inside the function row's 2%; samples below full scale read 0.26% or less there (function bench of `make signoff` at ff_hot, extracted core).
- At ff_hot (fast transistors, 125 C, 1.62 V, low passives) over five mismatch samples, the full-scale 200 ns amplification phases end up to 0.088% from the settled value, 0.012% inside the band (settle bench of `make signoff`, row settle_end_error_ff_hot_mismatch, extracted core; design-failure note Settling over mismatch at ff_hot).
- At ff_hot over five mismatch samples a full-scale step that follows six samples of the other sign settles within 63.4 ns (row settling_ff_hot_history_mismatch, extracted core), but after 80 ns, as the output common mode returns, the output lies up to 0.094% from the settled value, 0.006% inside the band (sample 2's - step, late_error_pct of `signoff sim signoff/mikrosettle.toml settle_history --corner ff_hot --samples 5`; no row judges it).
- Over five mismatch samples at ss_hot the slowest settles in 75.5 ns (`signoff sim signoff/mikrosettle.toml settle --corner ss_hot --at temp=125 --at vdd=1.62 --samples 5`, extracted core, outside CI; no row judges it).
- The folding-node clamp lets its node move 0.41 to 0.93 V in a full-scale step, more than the 0.1 V of the design plan. Its recovery is inside the settling figures.
- Over 20 mismatch samples at tt the settle bench of `make signoff` starts up to 9.70 mV off its output common mode (seven samples over 5 mV, extracted core), above the 5 mV that settle_cm_start holds at the nominal corners. The settling and quiet rows hold in every sample.
- Over the same 20 samples at tt the slowest settles in 76.4 ns (sample 7's - step), 3.6 ns inside the limit (settle bench of `make signoff`, extracted core).
- The model settles 47% earlier than the transistors at ff_cold and 31% earlier at ss_cold, and its sampled kT/C noise, kT/C of the summing node's 3.68 pF, reads 9% above the whole charge that the noise bench finds frozen in p1 (see Real-number model and doc/model_records.md).

## Files and commands

| command | what it runs |
|---|---|
| `make test` | the tests of the project's own measurements, trim procedure and table writers |
| `make signoff` | `signoff run signoff/mikrosettle.toml`, every bench at every corner and the mismatch samples |
| `make layout-signoff` | `signoff run signoff/core.toml`, DRC, LVS and coupling of the drawn core |
| `make plots` | the plots of this datasheet |
| `make tables` | the generated tables of this datasheet and the README, from a sign-off run |
| `make cells`, `make crossings` | the leaf-cell benches at the CI corners and the shortest benches at the crossings of the specification's ranges, outside CI, into doc/crossings.md |
| `make logic`, `make flow` | the trim register's benches and its flow |
| `make model-linearity`, `make model-noise`, `make model-trim` | the model's long records, in doc/model_records.md |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. This revision's run ends SIGNOFF PASS: every row is met and every planted fault is caught.
