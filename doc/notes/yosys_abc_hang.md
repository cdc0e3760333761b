# Yosys hang with TERM unset

## Symptom

With TERM unset, `make test` never ended. Every Yosys run inside pytest (the reset test's gate netlist) stopped for good: yosys waited on its pipe from yosys-abc, and yosys-abc waited on its input, both at 0% CPU. kevco/logic.py limited only CPU time, which a deadlock never uses, so nothing ended the run. With TERM=xterm the same runs passed in about a second.

## Repro

The counter's mapping alone, run from any folder on this machine (Yosys 0.69, its yosys-abc):

```
mkdir -p /tmp/bbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbb
env -u TERM TMPDIR=/tmp/bbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbb timeout 30 \
    yosys -q -p "read_slang rtl/kevco_decimator.sv; synth -top kevco_decimator -flatten"
```

It ends at the 30 s time-out (exit code 124). With TMPDIR=/tmp, or with TERM=xterm or vt100, it ends in under a second. TERM=dumb hangs as TERM unset does. The hang needs a TMPDIR of 36 characters or more, and it needs ABC to run: `synth -noabc` alone never hangs, and `abc` on that netlist does.

## Cause

Yosys keeps yosys-abc running as a command interpreter on a pipe and sends it `source TMPDIR/yosys-abc-XXXXXX/abc.script`. ABC's line editor echoes the command behind its prompt `abc 01> `. Where TERM is unset or dumb it takes the line to be 80 columns wide, and a TMPDIR of 36 characters makes the prompt and the command exactly 80. ABC then echoes the command as a carriage return, `<` and the line's tail (strace shows `\r<aaaa.../abc.script`), not as the command itself. ABC runs the script and prints its end marker YOSYS_ABC_DONE, and strace shows yosys reading that marker and the next prompt, but yosys still waits on the pipe, while ABC waits for its next command. The code in this Yosys build that reads the pipe was not read, so why the redrawn echo hides the marker from it is not shown. pytest's work folders and signoff's run folders are well over 36 characters long, and kevco/logic.py gave Yosys its work folder as TMPDIR.

## Fix

Every Yosys run gets TMPDIR=/tmp, which keeps the line at 47 columns: kevco/logic.py and the flow through `kevco.tools.yosys_environment`, and the Makefile's cells target by hand. Every external tool run now has a wall-time limit of four times its CPU limit plus a minute (kevco/tools.py, and `timeout` with `prlimit` in the Makefile), and fails with the tool's name and the tail of its log. tests/test_logic.py maps the counter with TERM unset and a TMPDIR of over 100 characters, and tests/test_tools.py stops a tool that sleeps at its wall-time limit and a tool that spins at its CPU limit.
