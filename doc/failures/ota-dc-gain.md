# OTA DC gain far below the plan

The first schematic of the OTA gave 43 dB of open-loop differential gain at tt in the loop bench
(schematic), against about 68 dB in the plan. The pair (L = 0.35 um), the lvt loads (L = 0.5 um) and the
lvt PMOS cascodes (L = 0.35 um) all had gm/gds between 8 and 13, and the loads and sinks sit only 50 to
70 mV above their Vdsat, where the kit's output conductance is high.

Loads and sinks were moved to L = 1 um and the PMOS cascodes to L = 0.5 um, and the triode devices of the
cascode bias generators were narrowed to give about 0.19 V across the loads and sinks at tt. The loop
bench then reads 49 dB at tt (schematic), which still misses the 70 dB stretch row and leaves about 2% of
gain error at tt, above the function row. The remaining limit is the output conductance of the short
input pair and of the loads. A gain-boosted (regulated) cascode on both sides of the output branch is
the likely fix and has not been tried yet.
