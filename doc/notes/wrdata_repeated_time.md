# Repeated time in a channel waveform

## Symptom

In the CI rehearsal at commit ea3e335, `make channel-check` could not judge ss_cold. The 0.4 V window's waveform file held two rows at 238.002 us, and the reader refused it with "time does not increase on every row", so the channel and agreement rows at ss_cold had no figure.

## Cause

The row's time is a clock-edge breakpoint. ngspice took steps a few attoseconds apart there, and wrdata prints 11 significant digits, so both rows read 2.3800200000e-04. The file was not cut or garbled.

## Fix

The reader still refuses a time that falls between two rows, but it keeps the later of two rows that print the same time. tests/test_counts.py has a case of each. With this reader the same files gave 31, 79 and 125 counts at ss_cold, 1.0 count from the endpoint line.
