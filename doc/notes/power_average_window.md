# Power average over too many clock periods

## Symptom

In the CI rehearsal at commit e5f04a2, `make channel-check` ran the power deck at tt through with the step-limited build, and then its post refused the run: "the average runs over 20.1 clock periods, not 16 to 20". The stand-in could not judge supply_power, so CI failed.

## Cause

The deck averaged the supply power over five ring periods from the first rising edge of FM. The post accepts 16 to 20 clock periods, so that the average holds whole ring periods and about as many clocks as the row's budget assumes. Five periods fit in 20 us only while the ring at tt and 0.4 V runs at 250 kHz or more. The core drawn before ran at 250.1 kHz there, and the compensated core, with its triode degeneration and 2 um switches, runs just under 250 kHz (the model's fit at tt in the snr bench gives 249.3 kHz), so five periods took 20.1 us.

## Fix

The deck takes the first ring period and averages over four periods where one period is longer than 4 us, and over five otherwise. Any ring from 200 to 312 kHz at tt then gives an average of 16 to 20 clock periods, whole ring periods, and no change to the simulation itself. The post's bounds are unchanged.
