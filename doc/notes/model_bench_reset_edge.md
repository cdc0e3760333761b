# Model bench hung with RUN unknown

## Symptom

The first run of the model bench in Icarus, asked for 2^18 clocks, was still running after 10 CPU-minutes and had written no SD bit. A probe after 30 us showed RUN unknown, the phase at its rest value and RST_N high.

## Cause

The bench declared RST_N as 0 from time zero and raised it at 0.2 us, before the first clock edge at 0.5 us. A variable that starts at 0 gives no falling edge, so the counter's asynchronous reset never fired, and no clock edge came while RST_N was low. The counter's registers stayed unknown, RUN never rose, and the bench waited for a count of recorded clocks that never grew.

## Fix

The model bench holds RST_N low across two clock edges and raises it at 2.2 us, so the reset acts through the clock edges as well. kevco.model runs Icarus under a CPU limit of 300 s, so a run that hangs fails. The Icarus reset test of the logic bench starts the counter's inputs unknown and fails on any unknown output after reset, which covers the counter's side of the same case.
