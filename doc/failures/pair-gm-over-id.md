# Input pair cannot reach gm/Id 20 at a usable width

The plan sizes the pfet_01v8_lvt pair for 120 uA per side at gm/Id 20, which gives 2.4 mS at tt. In the
schematic the lvt PMOS at L = 0.35 um reaches gm/Id 20 only near 0.06 uA/um, so each side would need about
2000 um of gate and about 1.5 pF of gate capacitance on its summing node, against 0.4 pF of summing-node
parasitics in the plan.

| pair width (L = 0.35 um) | gm/Id | gm | gate capacitance |
|---|---|---|---|
| 100 um | 11.5 | 1.38 mS | 0.11 pF |
| 200 um | 13.5 | 1.62 mS | 0.18 pF |
| 400 um | 15.5 | 1.86 mS | 0.32 pF |
| 800 um | 17.5 | 2.10 mS | 0.62 pF |

Figures are from a DC sweep of single devices at tt, 27 C (schematic, a sizing sweep of single devices outside the benches).
The closed-loop time constant (load, feedback factor and gm together) is flat within 4% from 400 to
1200 um, and the sampled kT/C noise grows with the gate capacitance, so the pair is set to 480 um
(gm/Id 15.4, 1.89 mS at tt). The settling and noise budgets must be redone with 1.9 mS and about
0.5 pF of summing-node parasitics.
