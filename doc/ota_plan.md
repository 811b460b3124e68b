# OTA plan

This is the plan for the second OTA, written before its schematic was drawn. Its figures come from the stage's
own benches (noise, loop, settle, function, power) run on a SPICE draft of this OTA inside the stage, so they are
schematic figures of the draft, not of the committed cell. The committed cell's figures are in the README.

## Topology

The OTA stays a single-stage folded cascode with a pfet_01v8_lvt input pair, and gains four changes against the
first stage.

- Each pair drain (DP, DN) has a pfet_01v8_lvt cascode with its gate at VSS and its body on VDD, so the folding
  node (FP, FN) carries neither the pair's gds nor its drain capacitance.
- A bleed sink (nfet_01v8, strong inversion) on each pair drain takes 100 uA of the pair's 160 uA before it
  reaches the folding node. The bleed sits at 0.35 to 0.7 V, where a current source can run at gm/Id near 5,
  while the folding sinks sit at 0.15 to 0.2 V, where they cannot. This cuts the folding sinks from 210 to
  110 uA a side.
- The common-mode feedback acts on a part of the tail (60 of 320 uA, PMOS with its gate on CMC) instead of on
  folding sinks. Tail noise is common mode, so the CMFB adds no differential noise, and its short devices keep
  CMC light (DR22).
- The NMOS cascodes are gain-boosted by a capped booster: a level-shift diode from the folding node into the
  gate of an NMOS common-source amplifier, whose current is capped 10 uA above its rest by a sink unit in its
  source, with a cascoded PMOS load and 1.5 pF of MIM at the cascode gate.

A clamp on each folding node (a PMOS follower driving an NMOS clamp) limits its rise while the pair is
steered, and a copy of the clamp current is mirrored back into the same side's output through a PMOS mirror
with a 2 uA dead zone, so it is off at rest (DR21). A 0.5 pF MIM between OUTP and OUTN adds 1 pF a side of
differential load, which lowers the p2 noise and is paid for in settling time.

## Currents at tt

| branch | current | device |
|---|---|---|
| tail | 260 uA fixed and 60 uA under CMFB | 26 units of pfet_01v8_lvt L=2 W=60, 6 units L=0.5 W=15 on CMC |
| pair | 160 uA a side | pfet_01v8_lvt L=0.35 W=480 |
| pair cascode | 60 uA a side | pfet_01v8_lvt L=0.35 W=120, gate at VSS |
| bleed | 100 uA a side | 10 units of nfet_01v8 L=4 W=4 |
| folding sink | 110 uA a side | 11 units of nfet_01v8_lvt L=4 W=20 (nf=2) |
| load | 40 uA a side | 4 units of pfet_01v8_lvt L=2 W=60, cascode L=1 W=80 |
| booster | 40 uA amplifier, 10 uA level shift, a side | amplifier nfet_01v8_lvt L=2 W=20, cap of 5 sink units |
| clamp followers, dead zones | 5 uA a side | |

The stage draws 1.15 mW at tt (power bench on the draft), against 1.3 mW.

## Operating point

| device | gm/Id tt | gm/Id ss_cold | gm/Id ss_hot | gm/Id ff, 125 C |
|---|---|---|---|---|
| input pair | 15.7 | 18.4 | 13.7 | 13.4 |
| folding sink | 12.8 | 15.2 | 10.7 | 10.7 |
| bleed | 6.3 | 7.6 | 5.1 | 4.8 |

Headroom, as Vds less Vdsat in mV from the loop bench (ss_cold) and the noise bench's operating point (ff,
125 C, 1.62 V):

| device | ss_cold | ff, 125 C, 1.62 V |
|---|---|---|
| tail unit | 93 | 150 |
| input pair | 215 | 114 |
| pair cascode | 549 | 13 |
| bleed | 505 | -7 |
| folding sink | 15 | 27 |
| NMOS cascode | 625 | 551 |
| load unit | 64 | 76 |
| PMOS cascode | 551 | 373 |

The pair cascode and the bleed have no margin at ff, 125 C and 1.62 V, because the pair's source sits only
0.55 V above ground there. The design must raise the pair drain by about 50 mV (a narrower pair cascode) and
give the bleed a lower Vdsat, checked at that corner. The folding sinks sit 15 to 30 mV into saturation at
rest on purpose, because the booster holds the folding node at 0.16 to 0.19 V and a lower node leaves more of
the swing at 1.62 V to the cascode.

At full scale at 1.62 V each output reaches 0.21 V. The NMOS cascode then leaves saturation, its booster drives
its gate up and it acts as a switch, so the folding sink keeps its Vds and its gain. The PMOS side has no
booster, and its cascode goes soft in the last 70 mV.

## Noise budget at ff, 125 C and 1.98 V

Input-referred, an estimate from .noise of each phase, both sides together.

| part | uV |
|---|---|
| frozen in p1 (kT/C of the summing nodes) | 93 |
| output short, bottom-plate short, next stage's gates | 29 |
| open p1 switches, counted over one p2 (DR24) | 3 |
| folding sinks | 63 |
| booster (amplifier, level shift, load, cap) | 45 |
| input pair | 44 |
| bleed | 34 |
| loads | 25 |
| NMOS cascodes | 20 |
| PMOS and pair cascodes | 14 |
| total | 141 |

The budget leaves 4 uV to the 145 uV target and 9 uV to the row. At ff, 125 C and 1.62 V the draft reads 2 uV
more. The design should also take flicker noise out of the sinks, the pair and the bleed (about 25 of the
45 uV of flicker here) to widen that margin.

## Settling at ss_hot

The loop crosses over at 14.6 MHz with 80 degrees of margin, so the closed-loop time constant is 10.9 ns. The
enhancer fires for about 6 ns and leaves the output within about 25% of the step. Linear settling from 25% to
0.1% takes 5.5 time constants, or 60 ns, so the budget is 66 ns against the 70 ns target. The draft reads
64.4 ns. Without the output MIM it settles in 38 ns and its noise reads 113 uV in the OTA part, so the MIM
trades 26 ns for 12 uV.

## Loops

| loop | crossover | phase margin | corner |
|---|---|---|---|
| differential | 14.6 MHz | 80 deg | ss_hot |
| common mode | 9.8 MHz | 77 deg | ss_hot |
| booster | 35 to 40 MHz (gm of the amplifier over 1.5 pF) | to be measured | every corner |

The booster crosses over above the closed loop (14.6 to 25 MHz) and below the folding-node pole, so its doublet
sits above the closed-loop bandwidth.
