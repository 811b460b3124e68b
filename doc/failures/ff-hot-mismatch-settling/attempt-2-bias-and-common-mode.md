# End error over mismatch at ff_hot, attempt 2: stiff bias lines

This is the second of three recorded attempts at the row settle_end_error_ff_hot_mismatch (design-failure note Settling over mismatch at ff_hot).

## Change

At a full-scale step VBPC rises about 10 mV (in sample 2 from 0.982 V at rest to 0.992 V 60 ns into the step) and returns over about 1 us through its 2.7 uA diode (0.982 V at the end of the long phase). In copies of the deck of sample 2 of the settle bench at ff_hot (extracted core as built, `signoff sim signoff/mikrosettle.toml settle --corner ff_hot --samples 5`, run folder copied, every device keeping its mismatch draw), ideal capacitors of 1 uF held the bias lines: VBPC alone, to VDD, and then VBPC and VBP to VDD with VBN and VBB to VSS. The copies are not committed. Before, in copies of the earlier core's sample 4, VBPC held by 1 uF and VBPC's generator at three times its current had moved that sample's end error only from 0.248% to 0.237% and 0.230% (attempts 3a and 3b of the note).

## Result

| sample 2 at ff_hot | + samples | - samples | worst |
|---|---|---|---|
| as built | +0.142, +0.112, +0.069% | +0.104, +0.106% | 0.142% |
| VBPC held | +0.151, +0.097, +0.053% | +0.104, +0.109% | 0.151% |
| VBPC, VBP, VBN and VBB held | +0.115, +0.047, +0.014% | +0.095, +0.085% | 0.115% |

Even ideally stiff bias lines leave the sample outside the band. They account for about 0.03% of its 0.142%.
