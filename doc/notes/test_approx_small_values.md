# pytest.approx passes every noise figure

## Symptom

The first tests of kevco/loop_noise.py passed with the DAC path weighted by the density instead of its square, with S_w doubled, and with every device's share weighted wrongly.

## Cause

pytest.approx takes an absolute tolerance of 1e-12 unless one is given, so any two figures in A^2/Hz, A^2 or A rms compare as equal, whatever rel says. Where abs is given and rel is not, pytest uses only abs.

## Fix

Every comparison of tests/test_loop_noise.py passes both rel and abs=0. Each of the mutations above then fails at least one test.
