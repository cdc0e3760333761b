# Model bench argument that Icarus could not read

## Symptom

The first long-window runs of the model's loop mode counted 8 in every 16384-clock window at every input from 0.1 to 0.4 V, with a mean LF of -0.58 V, and the linearity fit refused them for want of a span.

## Cause

The inputs came from numpy, and Python's repr of a numpy float is `np.float64(0.1)`, which went into the bench's `+middle=` argument. Icarus printed "Invalid real value passed to $value$plusargs" as a warning and ran on with the bench's default, so every run had no input at all.

## Fix

The inputs are plain floats, and the loop model writes its input with `float()`. kevco.model.run_bench now fails a run whose log holds that warning, for every bench of the model, and a test runs a small bench with a good and an unreadable argument.
