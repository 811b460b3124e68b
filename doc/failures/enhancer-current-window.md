# Enhancer current averaged over 2 ns

The settle bench reads the enhancer's output current from the ammeters of VDDX and VSSX, which feed the push and pull devices alone. Besides the channel current, those supplies also carry the displacement current of every capacitance between VDDX or VSSX and a net that moves. On the schematic that is the devices' own overlap and junction capacitance, and on the drawn enhancer it is also the wiring (design-failure note Enhancer layout parasitics). The bench now averages each supply current over a 2 ns window centred on every sample before it takes any enhancer figure, so the peak, the firing count, the quiet row and the sampling-phase row all come from the same averaged current.

## Why the average separates the two

Displacement current through a capacitance C from a net at voltage V is C dV/dt, so its mean over a window of width w is C (V(t + w/2) - V(t - w/2))/w. A net that is kicked and returns within the window therefore contributes nothing once the whole kick lies inside it, and at most C dV/w while the kick passes an edge of the window, where dV is the height of the kick. A channel current that lasts longer than the window keeps its mean.

What the average cannot remove is a net that moves and stays, such as an enable line that switches rail to rail. It then leaves C dV/w for the length of one window, which is why the layout must keep VDDX and VSSX away from ENB and the clock lines.

## Window length

The window must be long against the edge events and short against the enhancer's firing. The figures below are from the settle bench at tt on the schematic.

| event | length |
|---|---|
| phase edges at the bench | 0.2 ns |
| displacement spikes at the phase edges, each lobe | 0.05 to 0.3 ns |
| output reset at the start of p1 (1.24 V differential) | 0.2 ns |
| rise of the firing to its peak | 0.3 ns |
| firing above a tenth of its peak | about 9 ns |
| turn-off delay (enhancer bench, every corner) | 0.7 to 1.3 ns |

At 2 ns the window is 7 to 40 times as long as a spike lobe and about a fifth of the firing. Averaging lowers the firing's peak by 7% at tt (0.2997 against 0.3225 mA) and by 6% at ss_hot (0.2127 against 0.2257 mA). A steady current keeps its mean, so every quiet share reads 6 to 7% higher than it would against the raw peak, and the change cannot pass an enhancer that conducts for longer than the window. A conduction shorter than 2 ns is read low by its length over 2 ns. The shortest firing that the enhancer can make rises in 0.3 ns and falls over at least its turn-off delay, so it would read at about half its height. A firing in the small steps needs 75 mV or more on the summing nodes, while the 100 mV step puts 32 mV there.

## Results

To reproduce the wiring, the scratch runs below add the extracted capacitances of the note Enhancer layout parasitics between the supplies and the stage's outputs to the settle deck (4.0 fF from VDDX and 1.4 fF from VSSX to each output for the present layout, and 7.3, 8.3, 3.8 and 6.3 fF with 2.6 fF from VSSX to ENB for the first cut). Those decks are not committed. Each figure is from `signoff sim ... --samples 0` on the schematic, and "raw" is the bench's previous reading.

| run | peak raw / 2 ns | small steps raw / 2 ns | sampling phases raw / 2 ns | firings raw / 2 ns |
|---|---|---|---|---|
| tt, schematic | 0.3225 / 0.2997 mA | 0.324 / 0.014% | 0.279 / 0.001% | 1 / 1 |
| ss_hot, schematic | 0.2257 / 0.2127 mA | 0.240 / 0.016% | 0.199 / 0.004% | 1 / 1 |
| tt, present wiring | 0.3225 / 0.2997 mA | 2.118 / 0.037% | 4.862 / 0.056% | 1 / 1 |
| ss_hot, present wiring | 0.2258 / 0.2126 mA | 2.322 / 0.059% | 3.489 / 0.080% | 1 / 1 |
| tt, first-cut wiring | 0.3310 / 0.2998 mA | 41.16 / 0.876% | 9.497 / 0.323% | 6 / 1 |

The first-cut wiring still reads 0.88% in the small steps, nearly all of it from ENB, which switches once at the start of p2 and stays. The same runs with other windows show how the choice trades off (tt):

| window | peak | small steps, present / first cut | sampling phases, present / first cut |
|---|---|---|---|
| none | 0.3225 mA | 2.118 / 41.16% | 4.862 / 9.497% |
| 0.5 ns | 0.3205 mA | 0.179 / 3.254% | 0.266 / 1.148% |
| 1 ns | 0.3156 mA | 0.071 / 1.691% | 0.106 / 0.558% |
| 2 ns | 0.2997 mA | 0.037 / 0.876% | 0.056 / 0.323% |
| 4 ns | 0.2577 mA | 0.022 / 0.509% | 0.035 / 0.192% |

The settle script logs the raw figures beside the averaged ones in the post log of every run, so you can compare the two on any netlist.

## Tests

The tests of the settle script hold the average to these cases:

- a current pulse whose top is longer than the window keeps its peak within 0.5%, and a pulse of the bench's firing shape (0.3 ns rise, 9 ns fall) keeps 89.25% of it, the analytic mean of the best window;
- a kick of 0.1 V through 8 fF, which rises in 0.1 ns and returns over 0.3 ns, reads above 4% of a 0.3 mA peak raw and below 0.15% averaged, in a sampling phase and in a small step;
- a real conduction of 2% of the peak reads 2% whether it lasts 5, 30 or 50 ns;
- unequal peaks and unequal quiet currents are taken in both orders, and a missing or garbled file or a missing current column fails.

## Open

The method has not yet been run on an extracted enhancer, because the extraction configuration of the parasitics note is not committed and the enhancer's schematic has changed since it was drawn. The capacitances added above stand in for it. Once the drawn core is in the settle bench, both quiet rows must be read again.
