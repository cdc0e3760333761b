# Loop-mode noise set by the copies, not the op-amps

## Symptom

The loop mode's noise estimate at tt and 0.25 V is 56.2 uV rms at the input from 4 Hz to 1 kHz, where the resolution budget of the architecture (section Decimated word) expected the two op-amps to set it and the copies to add less. The two op-amps alone give 30.8 uV there, as the budget assumed from the control-noise note's 20.6 uV for one op-amp. At 0.4 V the estimate is 81.3 uV at tt and 87.8 uV at ss_cold (1.08 V), against 42.0 and 44.9 uV for the op-amps alone. All figures come from `python -m kevco.loop_noise --corner CORNER` at commit d3cfeef on the extracted blocks.

## Cause

Flicker noise of the mirror devices in weak inversion. A copy's current noise relative to its current is its gm/ID times its gate noise, and the gate noise falls only as the square root of the gate area. The devices were sized for a ratio sigma near 0.5%, which leaves their flicker larger than the op-amps' input pairs'.

| Device | Size | gm/ID | Share at tt, 0.25 V | Input-referred |
|---|---|---|---|---|
| XL3 of kevco_loop (the I_in / 4 unit) | 12 um by 8 um | 16.7 | 25.8% | 28.5 uV |
| XM3 of kevco_steer (the DAC's copy) | 18 um by 6 um | 16 | 15.7% | 22.3 uV |
| XM1 of kevco_steer (the DAC's diode) | 18 um by 6 um | 16 | 15.7% | 22.3 uV |
| XM1 and XM2 of the DAC's op-amp | 8 um by 2 um each | 25 | 7.2% each | 15.1 uV each |
| XL1 of kevco_loop (the diode, four units) | 48 um by 8 um | 16.7 | 6.4% | 14.3 uV |
| XN1 and XN2 of kevco_loop (the nMOS mirror) | 6 um by 48 um each | about 14 | 2.7% each | 9.2 uV each |

XL3 carries I_in / 4, so its noise grows with the input and its share stays between 21% and 26% over 0.1 to 0.4 V at tt, and the DAC's copy reaches the input scaled by the density, as the DAC's op-amp does.

## Fix

Not applied, because the circuits are outside this bench. Four times the gate area of XL3, XL1 and the DAC's XM1 and XM3 at the same gm/ID halves each one's input-referred noise, and a lower gm/ID does the same at the cost of headroom across XL1 and XM1. Because their 63.6% of the power then falls to a quarter, the sum at tt and 0.25 V falls only to 40.6 uV, while the op-amps' 30.8 uV stays (the design note on the loop mode's SNR). The bench prints every device's share at each corner, so you can check any resizing with one run a corner.
