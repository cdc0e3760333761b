# Reset test that passed a counter that never ran

## Symptom

With the counter's window phase left out of reset, the reset test printed no unknown output and zero windows, and logic_reset passed. The logic bench caught the same mutant with 89 failures.

## Cause

Icarus evaluates `if` on an unknown condition as false. The hold counter's compare therefore never set RUN, and RUN stayed a known 0, so none of the outputs was unknown. The test counted unknown outputs only, and it did not judge what the counter did after reset.

## Fix

The reset test now fails, with no figure, unless RUN rises on the 18th clock edge after RST_N rises and stays high, and at least two VALID pulses follow. It runs on the RTL and also on the Yosys netlist with the kit's cell models, where an unknown phase stays unknown through the gates. On the mutant (tests/faults/reset_phase_free.patch, a planted fault on logic_reset in kevco.toml) RUN never rises on either, and on the gate netlist all 11 outputs are unknown.
