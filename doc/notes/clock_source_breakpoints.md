# Clock source without breakpoints

## Symptom

The pulse source that drives the fixture's clock inverter sets a breakpoint at the start and at the end of each 2 ns ramp, and in the profile of the open-mode window (the cost table, section "Channel window profile") 918 of the 8,205 time points within 20 ns after a clock edge after RUN lie in the 2 ns after the ramp's end, where the step grows again. A source without breakpoints was priced against it: a B source of `vdd * (0.5 + 0.5 * tanh(219 * sin(2 * pi * (time - 1n) / 1u)))`, held at vdd until 0.25 us, whose edges cross the middle at the pulse's instants with about the same 10-to-90% time. On the first 60 us of the window at tt and 0.25 V (run smooth_clock, beside the unchanged deck ref_3) it cost 128.7 CPU-s against 114.7, and every one of the 13 ones of SD came at the wrong time. SD rose from 0 to 1.197 V within one step of 0.8 ns at 19.992 us, 9 ns before the clock's falling edge, with CLK and FM both flat, and at 23.49 us it rose and fell again within 9 ns. The reference's SD moved only at rising clock edges.

## Cause

A flip-flop changed state with no input change, as with trap or reltol=1e-3 in the design note on the channel window's cost. After every breakpoint ngspice takes its next step at first order and at a tenth of the last step, so the pulse source's breakpoints restart each clock edge that way. Without them nothing restarts an edge that way, and a latch node landed in its other stable state between two edges. The run cannot show which step did it. It took 77,012 Newton iterations against the reference's 71,267, though fewer time points (14,820 against 15,107).

## Fix

The fixture keeps the pulse source with its breakpoints at every clock edge. Any clock source for the channel decks must set breakpoints at its edges. The channel post checks the ones of SD against the FM edges in every window, and that check refuses a window with such a transition.
