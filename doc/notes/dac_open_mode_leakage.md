# Feedback DAC drew 43 nA in the open mode at ff_hot

## Symptom

With LOOP low, kevco_dac must draw under 20 nA. The first version ran only the op-amp from a header, gated by the complement of LOOP, and kept the input diode XM1, the copy XM3 and the cascode diode XMP on VDD. The cascode bias leg was cut by XMS and its gate pulled to VDD by XMU. An .op of benches/dac_block.sp at ff_hot with LOOP low gave 43 nA into the block with a header and a divider switch of minimum length, and 36.5 nA with both at l = 0.25 um. Of the 36.5 nA, 32.6 nA flowed in the follower of kevco_vi, although its gate sat at 0.9 mV and its drain at 51 mV.

## Cause

In the open mode the follower pulls the diode node, the gate of XM1 and XM3, down to VSS, while the sources of both sit at VDD. Each of the two 12 um by 4 um gates then carries the whole supply across its oxide. PSP's operating-point output gave 16 nA of gate current (ige) on each of XM1 and XM3 at ff_hot, and that current left through the follower.

## Fix

XM1, XM3 and XMP now take their sources from the header's output (amp_supply), which floats near VSS in the open mode, so no gate sees the supply. The header XHA carries 4.55 uA in the loop mode and drops 4.4 mV at tt. The header and the divider switch XHD have l = 0.25 um, which leaks a quarter of the minimum length at ff_hot by the gm/ID table. XMU still ties the cascode gate to VDD in the open mode, so that SUM cannot feed amp_supply backwards through XS1, XM4 and XM3.

The bench now gives these open-mode figures:

| Corner | off_current_na | off_sum_na |
|---|---|---|
| tt | 0.664 | -0.980 |
| ss_cold | 0.469 | -0.631 |
| ff_hot | 4.82 | -1.30 |
