# Benches that stopped on the extracted core

## Symptom

With the drawn core in place of its schematic, three benches gave no figures at tt (`signoff sim signoff/mikrosettle.toml BENCH --corner tt --samples 0`). The settle bench stopped in ngspice with "no such vector xdut.xcore.xota.fp", and the loop and booster benches ran but their measurement scripts stopped with "the operating point holds no node xcore.xota.tc". Every row of those benches was left without a value.

## Cause

The extracted core is flat: the OTA's inner nets are named xota_fp, xota_tc and so on inside the core, where the schematic has the OTA instance xota with its nets fp and tc. signoff renames a probe in a deck when the probe starts at an instance of the drawn cell in the deck's top level, so `xcore.xota.fp` in the loop and booster decks became `xcore.xota_fp`. Two things were left:

- The settle deck instantiated the stage, which holds the core one level down, and probed `xdut.xcore.xota.fp`. That path does not start at an instance of the core, so it was not renamed, and no vector has that name on the extracted core.
- The measurement scripts read the operating-point prints and the folding-node records, which ngspice writes under the extracted names, by their schematic names.

## Fix

- The settle deck places the stage's network around one core instance at its own top level (benches/fixture/dut_open.spice), as the loop bench does, so its probes start at the core's instance and signoff renames them.
- The measurement scripts look an OTA net up under its schematic name and under the extracted name, the same path with the last dot before the net made an underscore. A net found under neither name, or under both, fails the run. The tests of the loop and settle measurements read both namings and a record that holds both.

After the fix every bench gives its figures on the extracted core at tt: settling 60.5 ns, phase margin 78.1 deg, booster margin 80.5 deg (the same command, extracted core).
