# Sinc-cubed reset test that voided the counter's planted slip

## Symptom

The first sinc-cubed reset test placed kevco_sinc3 behind the counter and judged both the filter's VALID edges and the counter's. Run by `python -m kevco.logic` with tests/faults/logic_window_short.patch applied to the counter, as signoff plants it for kevco.toml's logic row, the logic bench gave failures = 576, but the reset test gave no unknown_outputs figure, and the command exited 1.

## Cause

The patch ends each 256-clock window one clock early, so the counter's VALID rose on edges 273, 528 and so on against 274, 530. The sinc-cubed test listed that as a reset_unjudged line. kevco.logic gives no reset figure where a release went unjudged and no output went unknown, because a zero would pass a block that never ran, and signoff counts a bench that gives no figure as an error, not as a failed row (see the note on the reset test that passed a counter that never ran). The planted slip would then no longer be counted as caught.

## Fix

The sinc-cubed reset test times its expected edges from the edge on which it sees RUN rise, and holds LENGTH to the window register's setting instead of to the counter's LENGTH. The counter's own bench and reset test judge the counter's windows. tests/test_logic.py runs the three counter slips behind the filter and checks that its reset test stays judged with no unknown output, and the planted-slip tests of the logic row now run the whole set of reset tests, as signoff does.
