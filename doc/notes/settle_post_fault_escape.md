# Planted start-up fault escaped through the settle post

## Symptom

In the second CI rehearsal the planted fault bias_startup_stuck was no longer caught. signoff reported that its startup runs gave no value because "the post of bench startup exited with 1: the log has no settle_run line", and it counts a post that fails as a run that could not be judged, not as a missed row.

## Cause

With the fault planted, the startup deck finds the reference outside 30% of n UT ln(K) / R and quits before its settle_run line, as it should. The settle post, new in this change, took the missing line for an unreadable run and exited with 1. The earlier deck measured settling itself and simply printed no figure.

## Fix

kevco.settle tells the two cases apart. When the circuit did not do its job (the deck's own "no figure" line, a current that ends outside the band, or fewer than two FM rising edges within 50 us of EN) it prints why, prints no figure and exits 0, so the row fails. A missing, cut or garbled file still exits 1. On a copy of the project with the fault applied, `signoff sim signoff/kevco.toml startup --corner tt --at tramp=1e-5 -j 1` now gives "no line 'settle_us = number' was printed", the same way the earlier deck failed the row. The whole fault run was not repeated.
