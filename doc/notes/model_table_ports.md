# Tables in the model under Icarus

## Symptom

The first cut of the model's loop mode passed each table to one interpolating function as array arguments. Icarus 13.0 refused to compile the model bench with "sorry: Reference ports not supported yet" and "sorry: Subroutine ports with unpacked dimensions are not yet supported", so no run of either mode could start.

## Cause

Icarus takes only scalar inputs in functions and tasks. An unpacked real array can be neither an input nor a ref argument, so one function cannot serve two tables.

## Fix

Each table is an instance of its own small module, kevco_table, which reads its file in an initial block, holds its arrays and offers a function `at(x)` that the model calls by hierarchical name (`gm.at(lfs)` and `ring.at(current)`), as the model already calls its noise source's `draw`. A file that cannot be opened, holds a line that is not two numbers, or does not rise stops the run with model_error. tests/test_loop_model.py has a case of a table that does not rise.
