# Reset test that passed a counter that never ran

## Symptom

With the counter's window phase left out of reset, the reset test printed no unknown output and zero windows, and logic_reset passed. The logic bench caught the same mutant with 89 failures.

## Cause

Icarus evaluates `if` on an unknown condition as false. The hold counter's compare therefore never set RUN, and RUN stayed a known 0, so none of the outputs was unknown. The test counted unknown outputs only, and it did not judge what the counter did after reset.

## Fix

The reset test now also checks that RUN rises on the 18th clock edge after RST_N rises and stays high, and that at least two VALID pulses follow. It runs on the RTL and also on the Yosys netlist with the kit's cell models, where an unknown phase stays unknown through the gates. A release that went wrong is listed as a reset_unjudged line. The bench then gives no figure if no output went unknown in either run, because a zero would pass a counter that was never judged, and it gives the count of unknown outputs otherwise, which fails the row. On the mutant (tests/faults/reset_phase_free.patch, a planted fault on logic_reset in kevco.toml) RUN never rises on either, and on the gate netlist all 11 outputs of the 9-bit counter were unknown, so the bench printed unknown_outputs = 11.

A first version stopped the test with $fatal on a wrong release. The CI rehearsal at commit ea3e335 then showed that signoff counts a bench that gives no figure as an error, not as a failed row, so the planted fault was not caught. The count of unknown outputs from the gate run is what fails the row.

With the window modes the test also drives WINDOW from a register that is unknown until RST_N clears it to 0 and that is written to 1 during the hold. The release is judged by the VALID edges and LENGTH that the setting taken on the RUN edge gives (edges 1042 and 2066 after the release, LENGTH 1), and by LENGTH holding 0 until the first of them. On the same mutant the gate netlist now leaves 18 of the 19 outputs unknown, and the bench prints unknown_outputs = 18. LENGTH[1] stays a known 0, because the setting's bit 1 is 0 both in reset and as written, so the cells' multiplexers give 0 though RUN and each window's end are unknown.

With the loop mode the test runs two releases. The first RST_N sets the mode register to the loop mode, whose release is judged by RUN on edge 66 and VALID on edges 2114 and 3138 (the first window closes on edge 1090 without VALID, with LOOPED high). MODE is then written low while RUN is high, and after a second RST_N pulse the open mode's release is judged as before. On the phase mutant the gate netlist leaves 20 of the 21 outputs unknown, LENGTH[1] again staying a known 0 (see loop_mode_reset_test.md for the order of the releases).
