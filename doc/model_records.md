# Stage model and its records

The stage model (model/stage_model.sv) is a real-number SystemVerilog model of the stage for Icarus (`iverilog -g2012`). It samples the differential input when p1 falls, resets its output while p1 is high and amplifies while p2 is high, in fixed steps of 10 ps. Every parameter, the sampling and feedback capacitors among them, is extracted by the model bench from block simulations at the corner that it runs at; the model states no circuit value of its own.

## Equations

In p2 the charge on the summing nodes is kept, so the differential summing-node voltage is

    vsum = (Cs vs - Cf vout) / Csum,    Csum = Cf / beta

where vs is the sampled input. The amplifier and the enhancer put their currents into each output, and the charge that they deliver sets the output:

    vout = (Q - Cf Cs vs / Csum) / CL,    CL = tau beta gm,    dQ/dt = 2 (Iout + Isre)

At the start of p2 the charge is zero, so the output first steps the wrong way through Cf, as the transistors do. The amplifier is a transconductor with a limited current and a finite gain A:

    Iota = Imax tanh(gm (vsum - vout / A) / (2 Imax))

and its output current follows that value through the loop's second pole, a first-order lag whose time constant tau2 gives the loop the phase margin pm that the loop bench measures, with a single pole at crossover and the second at 1/tau2:

    tau2 dIout/dt = Iota - Iout,    tau2 = tau tan(90 degrees - pm)

With 76 to 80 degrees of margin the closed loop's slow pole is then about 1.4 times faster than 1/tau, as the transistors' tail is.

The enhancer is off below its threshold Vth and rises as a tanh shape above it, scaled to its peak Ipk at 0.4 V on the summing nodes. Its current follows that static value through a first-order lag, which sets its turn-on and turn-off:

    Isre,static = Ipk tanh((|vsum| - Vth) / Vk) / tanh((0.4 V - Vth) / Vk)

The sampled input carries kT/C noise of 2 kT Csum / Cs^2, drawn with `$dist_normal` from a seed (`+seed=N`, 1 by default; `+ktc=0` turns it off). The bias current comes from model/bias_model.sv, which sums the trim mirror's steps, and gm, Imax and Ipk follow it as power laws with exponents from the block simulations, so tau falls as gm rises.

## Parameters

The model bench extracts every parameter from decks of its own at its corner, through the sign-off header and netlist with the core extracted.

| parameter | meaning | block simulation |
|---|---|---|
| CS, CF | sampling and feedback capacitance of one side | eight and four of the stage's capacitor units at 1 MHz, at the corner's capacitance |
| BETA | feedback factor | loop gain of benches/loop.sp over the open-loop gain, flat within 2% from 0.3 to 3 MHz |
| TAU | loop time constant, 1/(2 pi f_c) | crossover of the loop gain of benches/loop.sp |
| TAU2 | time constant of the loop's second pole, tau tan(90 degrees - pm) | phase margin of the loop gain of benches/loop.sp |
| GAIN | open-loop gain | benches/loop.sp at 1 kHz |
| GM | input pair's transconductance | core in p2 with its outputs held at VCMO, twice each output's current per volt at plus and minus 2 mV |
| OTA_MAX | amplifier's current per output at 0.4 V | the same deck |
| SRE_THRESHOLD | input where the enhancer passes 1% of its peak, mean of both polarities | the same deck, DC points from 0.05 to 0.17 V |
| SRE_PEAK, SRE_KNEE | enhancer's current at 0.4 V, and the knee that fits its current at 0.25 V | the same deck |
| SRE_LAG | lag that gives the measured turn-off delay on the same input | the same deck, input falling from 0.4 V at 66 mV/ns, delay from the threshold crossing to a tenth of the peak, longest of push and pull in both polarities |
| GM_EXPONENT, OTA_MAX_EXPONENT, SRE_EXPONENT | power laws against the trimmed current | the same deck at codes 0 and 15 |
| IBIAS_ZERO, STEP0 to STEP3 | trimmed current at code 0 and each bit's step | bias cell alone at codes 0, 1, 2, 4 and 8, nominal reference, drain current of XMP2 |

The bench writes them to model_parameters.txt in its run folder, in SI units, and the records below read that file.

## Running it

Run the model bench at one corner:

    signoff sim signoff/mikrosettle.toml model --corner tt --samples 0 --out build/check/model

It runs the bias deck, the core deck, the loop bench's deck, the capacitor deck and the settle bench's deck, runs the model in Icarus with the settle bench's samples (+0.6, -0.6, -0.6, +0.6, +0.6, +0.05 and -0.05 V after a lead-in cycle at zero), and reads both waveforms with the settle bench's own settling measurement. model.error_pct is the difference of the two settling times over the transistors' time, worst of both full-scale polarities. The row model_agreement holds it to 15% at tt. A run took about 18 minutes at tt on one thread of a machine shared with seven other runs, most of it in the core deck (11.5 minutes) and the settle deck (5 minutes).

The records run from make, each from a model bench run at tt that the first of them makes in build/model/bench:

    make model-linearity
    make model-noise
    make model-trim

## Model bench results

From `signoff sim signoff/mikrosettle.toml model --corner C --samples 0` at tt, ss_hot, ss_cold, ff_cold and ff_hot, outside CI; the tt column is also what the model bench of `make signoff` prints. The settling times are of the model and of the extracted core in the settle bench's deck, and every other figure is extracted from the block decks. model.error_pct is the size of the difference; the text below gives its sign.

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| model.error_pct | 10.43 | 5.572 | 31.04 | 47.48 | 7.998 |
| model.settle_ns (model) | 40.17 | 59.00 | 35.96 | 22.92 | 53.89 |
| model.transistor_settle_ns (extracted core) | 44.85 | 62.48 | 52.14 | 43.65 | 58.58 |
| model.gm_ms | 2.001 | 1.679 | 2.404 | 2.456 | 1.617 |
| model.cs_pf | 2 | 2.268 | 2.268 | 1.75 | 1.75 |
| model.cf_pf | 0.9999 | 1.134 | 1.134 | 0.8749 | 0.8749 |
| model.gain_db | 76.83 | 75.97 | 75.89 | 77.81 | 74.77 |
| model.beta | 0.2745 | 0.2755 | 0.2817 | 0.2717 | 0.2615 |
| model.tau_ns | 7.819 | 10.42 | 6.506 | 5.746 | 9.868 |
| model.tau2_ns | 1.705 | 1.855 | 1.461 | 1.646 | 2.063 |
| model.load_pf | 4.295 | 4.823 | 4.404 | 3.835 | 4.171 |
| model.ota_max_ua | 113.2 | 107.7 | 100.5 | 124.7 | 102.7 |
| model.sre_threshold_mv | 99.69 | 114.5 | 86.53 | 87.08 | 114.5 |
| model.sre_peak_ua | 328.1 | 265.4 | 244.5 | 388.8 | 239.1 |
| model.sre_knee_mv | 220.4 | 292 | 153.9 | 176.4 | 506.1 |
| model.sre_turnoff_ns | 1.508 | 1.86 | 1.345 | 1.342 | 1.929 |
| model.sre_lag_ns | 1.214 | 1.435 | 1.038 | 1.076 | 1.537 |
| model.gm_exponent | 0.8082 | 0.7326 | 0.6772 | 0.8333 | 0.6092 |
| model.ota_max_exponent | 0.8275 | 0.7774 | 0.7934 | 0.8105 | 0.7088 |
| model.sre_exponent | 0.6739 | 0.525 | 0.8002 | 0.7194 | 0.3916 |
| model.ibias_zero_ua | 8.037 | 8.031 | 8.005 | 8.047 | 8.04 |
| model.step0_ua to step3_ua | 0.3342, 0.6687, 1.3385, 2.6786 | 0.3337, 0.6681, 1.3373, 2.6758 | 0.3325, 0.6656, 1.3326, 2.6676 | 0.3348, 0.6694, 1.3400, 2.6821 | 0.3345, 0.6690, 1.3387, 2.6791 |
| model.trim_top_ratio | 1.2999 | 1.2999 | 1.2999 | 1.3000 | 1.2999 |
| model.trim_bottom_ratio | 0.8002 | 0.8002 | 0.8003 | 0.8002 | 0.8002 |

At tt the model settles 4.7 ns early (10.4%). It also settles early at every other corner: 3.5 ns at ss_hot (5.6%), 4.7 ns at ff_hot (8.0%), 16.2 ns at ss_cold (31.0%) and 20.7 ns at ff_cold (47.5%). At ff_cold the transistors start later than the model and overshoot the settled value after the enhancer lets go (34 mV in an earlier revision's run, not measured again since). The model has no start delay, and its enhancer stops without an overshoot, so it settles within 0.1% at 23 ns while the transistors need 44 ns. At ss_cold the transistors settled in 41.7 ns before the CMFB's capacitors and the ceilings' tails grew and take 52.1 ns now, which the model, with no ceiling and no common mode, does not follow. The row is judged at tt only, as the specification asks. Use the model's settling time at the corners as a lower bound, and the transistors for the settling margins there.

## Long records

Each record below comes from the model, with the parameters of the model bench run at tt of the tt column above, which `make model-linearity` makes in build/model/bench when none is there.

### Linearity

`make model-linearity` runs 121 samples from -0.6 to +0.6 V in 10 mV steps without kT/C noise and fits a line to the output at the end of each p2.

| figure | value |
|---|---|
| gain error against two | -0.0524% |
| offset | below 1 nV |
| largest deviation from the line | 3.6 nV (0.0015 ppm of the 2.4 V span) |

The gain error is the finite loop gain, 2/(1 + 1/(A beta)). The model has no other nonlinearity in its settled output, so this record shows its settling residue, not the transistors' linearity, which the function bench measures.

### Noise

`make model-noise` runs the noise bench at tt (125 C, each supply) and then the model at 125 C with 2000 samples at zero input and kT/C noise from seed 1. The model's figure is the rms of the output over the stage's gain, so it is input-referred.

| figure | value |
|---|---|
| model, sampled kT/C (input-referred, differential) | 98.3 uVrms (statistical uncertainty 1.6%) |
| noise bench kT/C part, 1.62 / 1.8 / 1.98 V | 89.3 / 88.4 / 87.7 uV |
| noise bench total, 1.62 / 1.8 / 1.98 V | 130.3 / 128.9 / 127.6 uV |
| noise bench, the rest of the frozen p1 charge (output short and amplifier), 1.8 V | 17.9 uV |
| noise bench, summing-node capacitance in p1, 1.8 V | 3.68 pF |

The model's kT/C noise is 10 to 12% above the noise bench's kT/C part. The model charges kT on Csum = Cf/beta = 3.64 pF, the summing node's whole capacitance taken from the loop's feedback factor. The noise bench measures that node at 3.68 pF in p1 (noise_node.txt of `signoff sim signoff/mikrosettle.toml noise --corner tt --samples 0`, extracted core), so the capacitance is the same in both. The bench's kT/C part counts only the sampling switches and the input; the rest of the charge frozen in p1, from the output short and the amplifier, is 17.9 uV at 1.8 V in the same run, and with it the frozen charge reads 90.2 uV, still 8% below the model's 98.3 uV. The bench integrates each source's .noise spectrum to 10 GHz in the static p1 circuit, where the amplifier is live and its outputs are shorted, while the model takes kT/C of a passive node; no run has yet split the remaining 8% between the two. The model carries no amplifier, switch or flicker noise, so it stays below the bench's total.

### Trim

`make model-trim` runs the production trim (tcl/trim.tcl) against the model's bias current at 21 reference currents from 0.80 to 1.20 of nominal, with the target at code 6 and nominal reference.

| reference (of nominal) | 0.80 | 0.90 | 1.00 | 1.10 | 1.18 | 1.20 |
|---|---|---|---|---|---|---|
| code | 13 | 9 | 6 | 3 | 1 | 1 |
| error | 1.33% | 0.99% | 0.00% | 1.00% | 1.65% | 0.01% |

The worst error over the sweep is 1.65% at 1.18 of nominal, against the 5% of the trim row and the 2% of quantisation that the design allows. The model's bias current has no temperature or supply dependence, so this record checks the search against the extracted mirror, not the trim drift that the trim bench measures.
