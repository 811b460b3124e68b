Design review
=============

The architecture was reviewed before design work by reviewers who had only the specification and the plan. Each finding below was worked as a concrete case, and the fix was folded into the plan before any block was drawn. The last column names the test or run that covers the finding. Figures quoted in the tables come from the schematic, before the core was drawn, unless they say otherwise; the figures of the extracted core are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 28 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1 slow-hot settling
     - At ss_hot with high caps the effective load is 3.6 pF. With the enhancer threshold rising to 160 mV and the bias 5% low after trim, the first plan settled in 79 to 84 ns.
     - serious
     - Input pair at 120 uA a side, enhancer threshold held at or below 130 mV at ss_hot, budget redone at ss_hot with high caps and the bias 5% low.
     - ``settling`` row at ss_hot in CI; settle bench at ss_hot with the reference current 5% low, outside CI (77.6 ns on the schematic)
   * - DR2 AC operating point
     - In an AC bench the summing nodes float to VDD/2 through gmin and the outputs sit at a rail, so phase margin, gain and noise are read on a circuit in triode.
     - serious
     - Every node that floats at DC gets a bench-only path to its p2 value, open at signal frequencies. The bench fails when the output common mode is more than 10 mV off or a tail or output device leaves saturation.
     - ``loop_cm_op`` and ``noise_cm_op`` rows, and the saturation margins, at every corner
   * - DR3 cold start of the CMFB
     - A transient started from the operating point leaves the stored CMFB charge about 1 V wrong, so the first full-scale samples clip.
     - serious
     - Every transient but start-up begins warm, and reports the output common-mode error before its first measured sample.
     - ``settle_cm_start``, ``function_cm_start`` and ``power_cm_start`` rows (under 5 mV)
   * - DR4 slow-hot headroom
     - At 125 C the output-branch devices had only 3.1 thermal voltages each, so the gain error reached 2.3%.
     - serious
     - Sinks and loads biased at 0.14 V or more by a cascode bias that tracks temperature. The 70 dB stretch row is expected unmet at ss_hot.
     - ``function`` row at every corner, ``dc_gain`` printed at every corner
   * - DR5 noise factor and low caps
     - The first sizing gave an excess-noise factor of 4.4, and with a 1 kohm output short the estimate rose above 150 uV at ff, 125 C and low caps.
     - serious
     - Folded branches carry less current than the tail, the output short is at most 150 ohm and the bottom-plate short at most 500 ohm, and both terms are counted.
     - ``noise`` row at every process and supply at 125 C
   * - DR6 enhancer overshoot at ff_cold
     - A delay bound worked at tt lets the enhancer overshoot at ff_cold with low caps and fire the opposite side.
     - serious
     - (Ipeak + Iota) td below 0.37 pC at ff_cold, peak current a copy of the trimmed bias, threshold window 75 to 130 mV.
     - ``sre_firings_min`` and ``sre_firings_max`` rows (exactly one firing per full-scale step) at every corner
   * - DR7 enhancer firing in the reset phase
     - Resetting a full-scale output kicks the summing nodes by 0.18 V, so an enhancer left on fires into the output short every cycle.
     - serious
     - Enhancer enabled in p2 only, auxiliary current measured in p2 windows.
     - ``aux_p1`` row beside the ``enhancer_quiet`` row
   * - DR8 starved cascode
     - A full step steers the whole tail into one side, whose cascode then carries nothing and whose folding node floats.
     - minor
     - Folding-node clamp.
     - folding-node waveforms of the settle bench at tt, plotted by ``make plots``; read there, the clamp does not hold the folding node within 0.1 V (see below)
   * - DR9 trim end codes
     - A successive-approximation search that keeps only the codes it tried can never return 0.
     - minor
     - The code found and the code above it are both measured, and the nearer is kept.
     - trim tests with tables whose answers are 0 and 15
   * - DR10 quiet-row and start-up windows
     - The small samples follow a full-scale reset, and 5 us falls on a p1 edge, so both readings could take the wrong window.
     - minor
     - Quiet row read in the p2 of the small samples only, start-up read at the end of the last p2 before 5 us, settling taken from the full-scale samples only.
     - settle and startup measurement tests
   * - DR11 CPU time
     - The first count left out start-up, trim searches, faults and the drawn core.
     - minor
     - Short, warm-started benches, and faults aimed at short benches.
     - the CI run time in the README
   * - DR12 smaller budget slips
     - Summing-node parasitics, the release point of linear settling, the enhancer's slew rate and the tail's worst headroom were counted wrong.
     - minor
     - Budgets redone with 0.4 pF and the release point.
     - none beyond DR1

Review of the first whole stage
-------------------------------

The first stage was reviewed on its schematic. Its findings carry on the numbering.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 28 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13 booster noise
     - At ff, 125 C and 1.98 V the first OTA read 433 uV, 400 uV of it from the gain boosters, whose input noise the pair's gds and drain capacitance turned into output current.
     - serious
     - Cascoded input pair, and boosters only on a folding node that carries neither the pair nor the CMFB sinks.
     - ``noise`` row at every process and supply at 125 C; the ten largest sources before and after in the note on the noise of the first OTA and the second
   * - DR14 folding-node tail
     - A full-scale step lifted one folding node to 0.48 V and the slow boosters pulled it back in about 25 ns, so ss_hot settled in 76.5 ns.
     - serious
     - Cascoded pair, capped boosters and a clamp with its current mirrored back into the output. The clamp does not hold 0.1 V (DR29).
     - ``settling`` and ``settling_mismatch`` rows; ``fold_excursion_mv`` printed by the settle bench
   * - DR15 full-scale compression at low supply
     - At 1.62 V each output reaches 0.21 V, where the sink and the NMOS cascode cannot both stay saturated at 125 C.
     - serious
     - Boosted NMOS cascodes that turn into switches at the rail while the sink keeps its Vds, and a folding node held at 0.12 to 0.19 V.
     - ``function`` row at every corner (0.69% at ss_hot); the fast-hot-low crossing in the crossings table
   * - DR16 unreviewed architecture change
     - The boosters changed the OTA without a review or a noise budget.
     - serious
     - The second OTA was planned in the OTA plan and reviewed before its schematic was drawn (DR25 to DR29).
     - this table
   * - DR17 benches that will not run on the drawn core
     - The loop bench had its own copy of the p2 network, and the loop and noise benches read device operating points.
     - serious
     - The stage's network is one included file that the loop bench and the settle bench's fixture share around one core instance at their top level, the common-mode loop is broken between the core ports CMC and CMCO, and the saturation margins come from node voltages, read under the schematic or the extracted names (design-failure note Benches that stopped on the extracted core).
     - ``loop_saturation``, ``noise_saturation``, ``loop_cm_op`` and ``noise_cm_op`` rows on the extracted core in ``make signoff``; the loop and settle measurement tests of both namings
   * - DR18 figures that cannot be made again
     - The gate resistance, clock alignment, enhancer turn-off and pair gm/Id came from runs that were not committed.
     - minor
     - A bench for each leaf cell with a make target (``make cells``, ``make cell-NAME``) in a configuration outside CI.
     - the leaf-cell table in the crossings document
   * - DR19 stale trim target
     - The trim bench's target was a constant that nothing checked.
     - minor
     - At tt the trim bench fails when code 6 at nominal IREF draws more than 1% from the target; the target was measured again on the second OTA (636.4 uA).
     - ``trim`` row at tt; the trim bench's tests of a current 1.5% off
   * - DR20 fast-hot-low crossing
     - The enhancer's push devices leaked 0.64 uA at ff, 125 C with their gates clamped, so the quiet rows read 1.3%.
     - serious
     - Push devices and their mirror are pfet_01v8_hvt (1.4 nA at rest at the crossing).
     - ``make crossings`` and its table

Review of the revised OTA
-------------------------

The revised OTA of the architecture was reviewed by reading, and the noise bench's method against the variants' device-by-device noise.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 28 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR21 slewing on a lean load
     - With 40 uA loads a steered pair cuts the NMOS cascode off and the output slews on its load alone.
     - serious
     - The clamp current is mirrored back into its own output above a 2 uA dead zone, off at rest.
     - ``settling`` row at ss_hot
   * - DR22 common-mode drop in a full-scale step
     - Long CMFB sinks loaded CMC and put the common-mode crossover near 3.6 MHz.
     - serious
     - The CMFB acts on 60 uA of the tail (130 uA since DR50) through short devices, the next stage's sampled plates are warm-started at VCMO, and the CMFB switches are minimum size.
     - ``cm_phase_margin`` row (common-mode crossover 8.8 to 14.7 MHz against 14.5 to 27.3 MHz differential); ``settle_cm_start`` row
   * - DR23 stale stability figures
     - The plan's crossover and folding-pole figures no longer held, and one loop run was at the wrong temperature.
     - minor
     - The loop bench reads each corner at its own temperature.
     - ``phase_margin`` row at every corner
   * - DR24 reset node counted as never reset
     - A static .noise integrates the open p1 switches' current down to 1 Hz.
     - serious
     - The noise bench weights those switches' density by the window of one p2 and prints the static figure beside it.
     - ``switch_uv`` beside ``switch_static_uv``; the test with a white current into Cf; ``noise`` row

Review of the second OTA's plan
-------------------------------

The OTA plan was given with the specification to one reviewer with no part in the design, who worked the cases through by hand and with single-device runs of the kit. The findings below were folded into the design before its schematic was drawn.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 28 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR25 frozen noise understated
     - The plan budgeted 93 uV for the charge frozen in p1, below the 96 uV that low caps at 125 C give with no parasitics at all, so its total could reach 150 uV at ff, 125 C and 1.62 V.
     - serious
     - The noise row is judged on the bench's own frozen term, which uses the summing-node capacitance that it measures at each corner (94.7 uV at ff, 125 C, 1.62 V), and the OTA part was cut until the total read 139.3 uV.
     - ``noise`` row at ff, 125 C and 1.62, 1.8 and 1.98 V with low caps
   * - DR26 fixed common-mode error
     - The switched-capacitor CMFB has a DC gain of one, so any replica error becomes an output common-mode error; plain replicas gave 8 to 20 mV.
     - serious
     - Every replica matched in Vds, finger width and density to its device, and a replica each for the bleed and the CMFB tail (note on the common-mode replica error). No integrator was added.
     - ``loop_cm_op``, ``noise_cm_op`` and ``settle_cm_start`` rows at every corner. Over the 20 mismatch samples at tt the settle bench prints a starting common-mode error of 0.2 to 5.6 mV on the schematic, one sample over the 5 mV of that row, and 0.11 to 5.9 mV on the extracted core with the enhancer's present dead zones (``make signoff``), three samples over; the row is judged at the nominal sample only
   * - DR27 pair-drain headroom
     - At ff, 125 C and 1.62 V the bleed sat in triode and the pair cascode 17 mV into saturation.
     - minor
     - Pair cascode narrowed to W = 60 um and the bleed widened to W/L = 1.5, which gives 86 to 100 mV of margin to both.
     - ``noise_saturation`` row at ff, 125 C and 1.62 V; the settle bench with the bias 5% low in the crossings
   * - DR28 booster crossover
     - The cap device in the booster amplifier's source runs in triode at rest and degenerates it, so the booster crosses over near 12 to 17 MHz, not 35 to 40 MHz.
     - minor
     - Kept, because the settling rows hold with it (67.2 ns at ss_hot); each booster's own loop is measured.
     - the booster loop bench at every corner; ``settling`` row
   * - DR29 clamp excursion
     - A follower-driven clamp that passes under 1 uA at rest cannot hold the folding node within 0.1 V of a 120 uA surplus.
     - minor
     - The plan's 0.1 V is not met: the folding node rises 0.42 to 0.67 V in a full-scale step. Its recovery charge is inside the settling figures and the enhancer fires once per step.
     - ``fold_excursion_mv`` printed by the settle bench; ``sre_firings_min`` and ``sre_firings_max`` rows

Departures found in simulation
------------------------------

The schematic runs of the first OTA contradicted the first plan in the places below. Each has a design-failure note under doc/failures with its cause and its fix, named here by its title. The figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 46 32

   * - Plan
     - Simulation
     - Note
   * - Input pair at gm/Id 20, 2.4 mS, with 0.4 pF on the summing nodes
     - pfet_01v8_lvt reaches gm/Id 20 only near 2000 um and 1.5 pF a side. The pair was set at W = 480 um, L = 0.35 um, for 1.9 mS.
     - Input pair cannot reach gm/Id 20 at a usable width
   * - Open-loop gain near 68 dB from a plain folded cascode
     - 43 dB, then 49 dB with longer devices. Gain-boosted NMOS cascodes reach 68.6 to 70.3 dB.
     - OTA DC gain far below the plan
   * - Input-referred noise of 131 uV at ff, 125 C and low caps, with flicker at 10 uV
     - 219 to 432 uV over the noise row's conditions. The boosters' thermal and flicker noise dominates, and flicker is counted down to 1 Hz because the reset does not sample the amplifier's offset. The noise row stays open.
     - Booster noise through the folding node; Noise bench method
   * - Folding-node clamp holding the node within 0.1 V
     - The node rises by 0.32 V and dips by 0.1 V in a full-scale step, and the slow boosters leave a tail that brings ss_hot settling to 76.5 ns.
     - Folding-node recovery after a full-scale step
   * - Enhancer turn-off below 0.9 ns at ff_cold, 20 uA at rest, 0.3 mA peak at every corner
     - Pull turn-off 1.2 ns at ff_cold (0.11 pC after the threshold, inside the 0.37 pC bound), 55 uA while enabled, peak 0.17 to 0.33 mA. One firing per full-scale step at every corner.
     - Enhancer turn-off delay

The second OTA's schematic departed from its plan in the places below.

.. list-table::
   :header-rows: 1
   :widths: 22 46 32

   * - Plan
     - Simulation
     - Note
   * - Noise of 141 uV and settling of 64.4 ns at ss_hot, from draft runs
     - The draft runs lacked the kit's compatibility mode. The committed schematic reads 139.3 uV and, with the enhancer of the DR20 fix, 74.5 ns.
     - Draft runs without the kit's compatibility mode
   * - Enhancer peak as in the first stage
     - The high-threshold push devices of the DR20 fix cut the peak by about 23% and cost 7 ns at ss_hot. Five push and three pull units a side bring ss_hot to 67.2 ns.
     - Push mirror leakage at the fast-hot-low crossing
   * - Output common mode within a few mV with plain bias copies
     - 10 to 25 mV until every replica was matched to its device.
     - Output common mode off by the bias replicas
   * - Folding node within 0.1 V of rest in a full-scale step
     - It rises 0.42 to 0.67 V (DR29).
     - none beyond DR29
   * - Bleed of 100 uA a side, 10 units of W = 4 um
     - The schematic has 13 units of W = 6 um, 130 uA a side (the text beside MKP and MKN). The wider unit is the fix of DR27; no run recorded in doc/ gives the reason for the larger current.
     - none

Review of the signed-off stage
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 28 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR30 to DR33 settled value taken too early
     - Hot boosters crept past 96.5 ns, where the band was centred: 121 ns at ss_hot.
     - serious
     - Long phases in the settle bench; the recovery plan below.
     - ``settling`` rows
   * - DR49 room of the reference
     - The datasheet asked only for a saturation voltage below the IREF pin's room; a plain mirror also loses current through its drain-voltage difference at ss_cold.
     - minor
     - The datasheet gives the reference its share of the trim row, about 2.1% after half a code step and the stage's own drift.
     - ``trim`` row at ss_cold
   * - DR50 mismatch at ff_hot
     - Sample 4 settled in 109.9 ns: the triode side's cascode gate settles slowly, and the output common mode moves with the CMFB's current.
     - serious
     - CMFB share doubled, ceiling tails shortened to L 2.
     - ``settling_ff_hot_mismatch`` row
   * - DR51 end of the 200 ns samples at ff_hot
     - Over mismatch the 200 ns full-scale samples ended up to 0.142% from the settled value, though long phases settled within 66 ns.
     - serious
     - Refresh capacitors at the sense area, ceiling tails at L 1, output capacitor 0.3 pF.
     - ``settle_end_error_ff_hot_mismatch`` row
   * - DR52 step after the other sign
     - At ff_hot a + step after six - samples settled in 99.3 ns: CMC's gate charge carries earlier common mode.
     - serious
     - Sense and refresh capacitors 187 fF, CO 0.27 pF.
     - ``settling_ff_hot_history_mismatch`` row

Review of the recovery plan
---------------------------

The recovery plan (doc/recovery_plan.md) was given with the specification, the architecture and the present circuit to one reviewer with no part in it, who worked its cases by hand and with decks of single devices and of the clamp loop in the kit. The plan was then changed as the fix column says.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 28 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR41 clamp loop with two integrators
     - A comparator whose high-impedance output drives the clamp gate makes a loop with the folding node that oscillates at 100 to 170 MHz for as long as it clamps (ss_hot, 90 uA surplus, tails of 5 to 20 uA). The pair drain then loses its headroom.
     - serious
     - The comparator's difference current drives a diode that mirrors into the clamp and its copy (1:20 in the schematic), so the clamp gate is a low-impedance node.
     - ``settling`` rows; ``fold_excursion_mv`` of the settle bench
   * - DR42 ss_hot not closed
     - The plan's circuit was recorded at 76.8 and 76.1 ns at ss_hot on the schematic, against a 70 ns target, and extraction added about 10 ns to the present core.
     - serious
     - The output MIM is sized against the noise margin that the clamp returns (0.4 pF).
     - ``settling`` row at ss_hot
   * - DR43 ceiling offset
     - A pfet_01v8_lvt ceiling pair with its mirror and replica has an offset of about 8 mV sigma, against a trip margin of 32 to 54 mV, so about 2% of sides would trip above the 70 mV creep at ss_hot.
     - serious
     - An nfet_01v8 pair (W 10, L 1), about a quarter of the offset, and a mismatch run of the settle bench at ss_hot.
     - ``settling_fast_hot_mismatch`` row; five samples at ss_hot outside CI (design-failure note Booster recovery at 125 C)
   * - DR44 power budget
     - The additions cost 31 to 50 uA against the 39 uA that 1.3 mW leaves at tt.
     - serious
     - The clamp comparators run on half a bias unit, the ceilings on a third of one and a 3.8 uA tail (6.4 uA at L 2 since DR50, about 8.5 uA at L 1 since DR51), and VREF on a quarter of one.
     - ``static_power`` row
   * - DR45 starting common mode at ff_hot
     - The CMFB dummies read 3.94 mV on the schematic, and extraction added 1.3 mV before, against 5 mV.
     - serious
     - The schematic's target is 3.5 mV.
     - ``settle_cm_start`` row at ff_hot
   * - DR46 offset of the clamp reference
     - A resistor carrying a bias unit gives 0.08 to 0.13 V over the resistor corners and temperature, not 0.09 to 0.11 V.
     - minor
     - The window is stated as it is, with res_high_po, whose temperature coefficient ngspice keeps.
     - ``fold_reference_gap`` of the enhancer bench, doc/crossings.md
   * - DR47 noise of the ceiling
     - The ceiling's replica branch adds the noise of half a VBP and half a VBN unit to each folding node, about 1.5 uV.
     - minor
     - Counted in the noise budget.
     - ``noise`` row
   * - DR48 CPU time of the long phases
     - With a largest step of 0.1 ns the 3 us settle deck takes about 16 minutes at ss_hot on the extracted core, and the mismatch rows run it 20 times.
     - minor
     - A largest step of 0.5 ns, which moves the settling figures by under 0.03 ns.
     - the CI run time in the README
