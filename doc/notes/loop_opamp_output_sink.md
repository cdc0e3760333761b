# Loop op-amp could not sink 1.5 uA at ss_cold

## Symptom

The loop's op-amp must carry a clock's net current both ways through LF, so the loop_block bench forces LF with a 1 ohm path to SUM and lets the DAC stand-in leave 1.5 uA for the op-amp to sink or to source. With a class-A output (pMOS XA5 and a sink of three NBIAS units, 60/8 um), sinking 1.5 uA moved SUM by 2.5 mV at tt and 1.8 mV at ff_hot, but by 249 mV at ss_cold, and by 519 mV at ss_cold with LF at 0.375 V (the LFS that kevco_gm needs for 0.4 uA).

## Cause

The NBIAS current falls at ss_cold, so three units sank less than 1.5 uA there. Raising the sink to cover ss_cold would have put the op-amp well above its 2.4 uW at tt.

A first push-pull output took XA6's gate from a copy of the pair's diode side through an nMOS diode XA10 of 1/2 um, with XA6 at 12/2 um. At tt XA6 then carried 3.72 uA against 0.142 uA in XA10, 26 times for a W ratio of 12, and the block drew 6.44 uW without the input diode. XA10 sat at VDS = 0.23 V and XA6 at 0.72 V, and in weak inversion the drain-induced barrier lowering of a 2 um nMOS raises the current exponentially with VDS.

## Fix

XA10 (0.5/4 um) and XA6 (10/4 um, ng = 2) are 4 um long, with a W ratio of 20, and the tail XA7 is a quarter of the NBIAS diode. In a hand run at 2 uA input, XA6 carries 1.68 uA at rest at tt, 1.57 uA at ss_cold and 2.01 uA at ff_hot, and it can sink up to twice that when SUM rises. The loop_block bench gives these SUM shifts for 1.5 uA, in mV:

| Corner | Sink, LF at REF | Source, LF at REF | Sink, LF at LFS for 0.4 uA | Sink, LF at LFS for 2.2 uA |
|---|---|---|---|---|
| tt | 3.22 | -1.26 | 14.9 | 3.13 |
| ss_cold | 4.05 | -1.21 | 17.5 | 2.95 |
| ff_hot | 2.53 | -1.31 | 4.63 | 2.74 |

The block draws 3.61 uW at tt without the input diode (loop_power_without_diode_uw).

These are DC figures. In a hand transient at tt with 2 uA of input, RUN rising at 5 us and a DAC stand-in of 1.125 uA for 442 ns of every 1 us, SUM swung between 0.7015 V and 0.7456 V within a clock (REF is 0.720 V), because LF ramps at about 60 mV/us and the op-amp needs an input error for that slope. The swing is linear and returns every clock, and both currents into SUM come from cascodes, so the charge of a bit does not depend on it as long as the DAC's cascode keeps its headroom at SUM = 0.75 V. The feedforward path through XA10 flattens the loop gain near its crossing, so the stability deck reports 113 to 122 degrees of phase margin.
