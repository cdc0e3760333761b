# Device totals of .noise on the kit's OSDI devices

## Symptom

The integrated noise plot of benches/loop_noise.sp at tt, 0.25 V and SD high (`python -m kevco.loop_noise --corner tt` at commit d3cfeef, extracted blocks) gave onoise_total_n.xdac.xsteer.xm3.nsg13_lv_pmos = 1.33e-5 A rms, while the run's whole onoise_total was 1.85e-10 A and that device's own flicker source 9.94e-11 A. In a scratch deck of the front end alone on the schematics (sensor, bias, op-amp and V-I converter, with .noise of the follower's drain current), xvi.xm1 gave 475 pA against 0.03 pA from its sources. Every MOS device of both runs was wrong in the same way, while their input-referred totals (inoise_total_...) of the front-end deck matched their sources.

## Cause

The total that ngspice 45 prints for each OSDI device in the output-referred integrated plot does not follow that device's noise sources. The cause inside ngspice was not traced. The sources themselves are consistent, because over all devices they sum to the run's onoise_total within 1e-8.

## Fix

kevco/loop_noise.py never reads a device's total line. It sums each device's power from its sources (the lines onoise_total_ELEMENT_SOURCE), and it refuses a table whose sources do not sum to the run's onoise_total within 1%.
