# Draft runs without the kit's compatibility mode

The second OTA was sized on a SPICE draft, run by copying a bench's run folder, swapping the OTA in its
cells and calling ngspice by hand. Those runs read 145.8 uV of noise at ff, 125 C and 1.62 V, and the
committed schematic then read 139.3 uV in the noise bench with the same devices. The flicker part was 49.5 uV
in the draft and 27.8 uV in the bench, and the open p1 switches' static term 74.5 against 35.0 uV.

The sign-off command runs ngspice with `set ngbehavior=hsa`, which SKY130's models need, and the hand runs had
no .spiceinit. Without it the same netlist reads other flicker and leakage figures, and the enhancer's peak
moves by about 15%.

Every hand run of a bench deck now gets a .spiceinit with that line, and a draft figure is taken only once a
hand run of the committed netlists reproduces the bench exactly (139.33 uV and 74.48 ns at ss_hot for the
schematic before the enhancer's output stage was enlarged).
