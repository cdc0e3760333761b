# A 0 V source in the counter's supply slowed the power deck

## Symptom

The loop mode's power row needs the logic's share of the supply, which the loop window cannot give, because its counter runs through d_cosim and draws no current. The mapped counter was fed through a 0 V source inside its subcircuit, so that the power deck could print the counter's own supply current. The first 10 us of the power deck at tt with the step-limited build, run side by side on the same netlists, then took more than 745 CPU-s, against 522.0 CPU-s without the source and 410.1 CPU-s for the deck of commit 38c4999, before the loop mode. The run with the source was stopped there. A whole power deck with the source ran for more than 120 CPU-minutes without ending, against 35 for the deck of 38c4999.

## Cause

The counter's 235 cells hang on the one node behind the source, and the source adds a branch row to the matrix that every one of them shares. Why a source of zero volts costs this much was not found here: the runs above give CPU time only.

## Fix

The committed power deck and the mapped counter have no such source, so that supply_power's deck keeps its cost. The loop mode's power row adds the power budget's estimate of 1.8 uW for the logic to the analog supply power of its own window, which is not the measured share that the plan asks for. The row stays met with 4 uW to spare in the run of the cost table, section Loop mode, so a share of up to about twice the estimate would not change its verdict.

The share now comes from the logic flow instead of a transistor deck. `make flow` routes the counter with the stock OpenROAD flow, runs the routed netlist in Icarus with the kit's cell models in the loop mode (model/kevco_power_activity.sv, SD at the density of 0.4 V at 1.2 V), and reads its VCD into OpenROAD's power report at the typical Liberty corner with the routed parasitics. That run at commit c0b9fe1 gave 4.227 uW, of which the flip-flops' internal power is 3.18 uW and the clock tree 0.78 uW. The loop window adds that report's total to its analog supply. The bench's SD toggles 0.889 times a clock, and the transistor loop window at tt and 0.4 V of the CI rehearsal at commit 763fd32 gave 0.894 toggles a clock over its counted window, with every one isolated.
