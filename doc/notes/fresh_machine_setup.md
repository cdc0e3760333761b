# Set-up on a fresh machine

## Symptom

On a clean clone with an empty HOME, `make build` stopped with "No module named 'gdstk'", and scipy was missing too, although the README named `make channel` and `make test` as the whole set-up.

## Cause

Only .ci/run made the virtual environment. The Makefile called the system's python3, which has numpy but neither gdstk nor scipy.

## Fix

The Makefile makes build/venv from requirements.txt before its first Python step, runs every Python step with the venv's python, and puts the venv first on PATH for the posts that signoff starts from its recipes. .ci/run calls `make test`. On a clean clone of commit 5597329 with an empty HOME, `make channel CORNER=tt VIN=0.25` made the venv, built everything and counted 79 in 8.5 minutes of wall time.
