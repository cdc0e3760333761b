# Level check of the steering-charge deck

## Symptom

The first run of benches/dac_charge.sp at tt printed "dac_charge: SD did not reach its levels, no figure", although SD carried the whole pattern. Its log gave sd_low as 1.2 V.

## Cause

The deck read SD's low level between 8 us and 9 us. That clock is the second bit of the pattern's first pair of ones (bits 5 and 6 run from 7 us to 9 us), so SD was high there.

## Fix

The deck reads the least SD inside the first isolated one (4.1 us to 5 us) and the most SD inside a run of zeros (10.1 us to 11 us), each starting 0.1 us after the edge so that the buffer's edge is not counted. With this window the same run printed all 30 bits' charges.
