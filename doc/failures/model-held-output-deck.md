# Model bench core deck with held outputs

## Symptom

The model bench's core deck holds both outputs at VCMO and reads the amplifier's and the enhancer's currents from the holding sources. With the CMFB control node held at its balance level through 1 TH, as the OTA bench does, the negative turn-off transient stopped at its first step with "Timestep too small ... trouble with node vcmo", while the positive one ran. With 1 Tohm in place of the inductor both transients ran, but at zero input each output carried 187 uA of common-mode current instead of 2 uA, and the amplifier's current at 0.4 V read 201 uA instead of 113 uA.

## Cause

The inductor carries its operating-point current into the transient, and the start of the negative run did not converge with it. A resistor of 1 Tohm holds no node against the leakage of the CMFB's open switches: a nanoampere across it moves the control node by a kilovolt in the operating point, so the control node settled where the leakage put it and the amplifier's common mode was far off.

## Fix

The control node is held through 1 Mohm. It outweighs the leakage, so the output common-mode current at zero input is 2 uA again, and the held outputs leave nothing for the CMFB to correct during the transients. The amplifier's current at 0.4 V reads 112.7 uA and the transconductance 2.04 mS at tt (`signoff sim signoff/mikrosettle.toml model --corner tt --samples 0`, extracted core).
