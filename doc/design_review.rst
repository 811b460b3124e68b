Design review
=============

The architecture was reviewed before design work by reviewers who had only the specification and the plan. Each finding below was worked as a concrete case, and the fix was folded into the plan before any block was drawn. The last column names the test or run that covers the finding. Figures from those runs are in the README's results table.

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

Departures found in simulation
------------------------------

The schematic runs contradicted the plan in the places below. Each has a design-failure note under doc/failures with its cause and its fix, named here by its title. The figures are from the schematic.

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
