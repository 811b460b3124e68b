# mikrosettle

mikrosettle is a fully differential switched-capacitor gain stage with a gain of two, built from SKY130 1.8 V devices. It settles a 1.2 V differential output step to 0.1% within 80 ns at 5 MS/s, and it is chosen for its settling and its low input-referred noise. A single-stage folded-cascode OTA with a pfet_01v8_lvt input pair does the amplification. A parallel slew-rate enhancer beside it senses the summing nodes and drives class-B currents onto the outputs during large steps only. Common-mode feedback is switched-capacitor, and a 4-bit binary-weighted mirror trims the reference current. The sampling capacitors are 2 pF and the feedback capacitors 1 pF, and each output drives a 2 pF next stage. The stage runs from 1.62 to 1.98 V over -40 to 125 C.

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
          bias: IREF diode, TRIM[3:0] mirror, cascode, tail and SRE bias
```

## Results

Figures come from `signoff run` in CI unless the run column says otherwise. Every figure below is from the schematic view: the core is not drawn yet.

RESULTS_TABLE

## Ports

| port | direction | level | notes |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | OTA, bias, CMFB, clock buffers |
| VDDX, VSSX | supply | same as VDD, VSS | enhancer output devices only, so their current can be measured |
| INP, INN | input | VDD/2 common mode, 0.6 V differential full scale | driven through 100 ohm |
| OUTP, OUTN | output | VCMO common mode, 1.2 V differential full scale | each loaded by the next stage's transmission gate and 2 pF |
| VCMI | reference | 0.30 V | summing-node common mode, through 100 ohm |
| VCMO | reference | VDD/2 | output common mode, through 100 ohm |
| IREF | input | 10 uA nominal, plus or minus 20% | into the bias diode |
| TRIM3 to TRIM0 | input | CMOS | trim code, held static; 6 is nominal |
| P1, P1D, P2 | input | CMOS | non-overlapping phases, period 200 ns |

## Using it

You need these tools on the path: `signoff` (the project's sign-off command), `ngspice`, `xschem` and `tclsh`, with the SKY130A PDK under `$PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

Run the main job, the settle and function benches at typical:

    make main

Run the tests of the project's own measurements and trim procedure:

    make test

`make` builds the leaf-cell netlists from the xschem schematics into build/xschem, and `make signoff` runs the whole sign-off. CI runs .ci/run, which installs what it needs, builds, runs the tests, signs off each configuration in signoff/ and prints the pending list.

## Files

| folder | holds |
|---|---|
| xschem/ | one schematic and symbol for each leaf cell: ota, sre, cmfb, bias, tgate, clkbuf, capunit |
| spice/ | the core (ota, sre and cmfb) and the stage above the leaf cells, and their estimated wire loads |
| benches/ | one ngspice deck for each bench, and the fixtures that they share |
| tcl/ | the production trim, the trim bench and the measurement scripts |
| tests/ | tests of the measurements and the trim, their inputs in cases/, and the planted faults in faults/ |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| doc/ | the design-review table and the design-failure notes |
