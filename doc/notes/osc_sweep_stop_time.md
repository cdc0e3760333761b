# osc_sweep stop time at the slowest corner

## Symptom

With fast MOS and high R and C at 1.32 V and 70 C, the ring runs at 41.9 kHz at 0.1 V, and osc_sweep timed no input there.

## Cause

The deck's stop time of 1 us + 15 us / VIN, 151 us at 0.1 V, had been set from the slowest of the old corners. Six periods from the first rising edge, which comes about 0.4 periods after EN, need 6.7 periods, 160 us at 41.9 kHz, so the run stopped before the sixth period and the input was void.

## Fix

The stop time is 1 us + 20 us / VIN, which allows 8.4 periods at the slowest corner. It only bounds a ring that runs too slow, because each input stops 6.3 periods after its first rising edge. The agreement deck's bound was raised in the same way. `signoff sim signoff/kevco.toml osc_sweep --corner ff_hot_wcs -j 2 --samples 0` then timed every input at all four supply and temperature ends, with a smallest span of 125.45 kHz at 1.32 V and 70 C.
