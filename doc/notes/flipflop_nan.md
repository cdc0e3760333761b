# Flip-flop NaN and the step-limited PSP build

The kit's compiled PSP 103.6 model (psp103.osdi) has no Newton step limiting, and with it ngspice stops in decks of the kit's flip-flops with "Timestep too small". The project builds the kit's own PSP 103.6 Verilog-A source with `$limit` on the terminal voltages and loads that build in place of the kit's. You build it with `make osdi` (`make build` depends on it), and you run a deck with it through kevco.spice.

## The build

`make osdi` copies the kit's libs.tech/verilog-a/psp103 folder to build/osdi/src, applies patches/psp103_limit.patch there with `patch -p1`, and compiles build/osdi/psp103.osdi with `openvaf-r -D__NGSPICE__`, for `--target_cpu x86-64-v3` where the CPU has AVX2 and FMA and `generic` elsewhere. It rebuilds when the patch or the Makefile changes. The patch changes one place in PSP103_module.include, where Vgs, Vds, Vsb, Vjun_s and Vjun_d are assigned. Each of the following voltages goes through `$limit(V(...), "limitlog", 0.5)`, which ngspice serves with its limitlog function at a step of 0.5 V.

| Limited voltage | Gives |
|---|---|
| V(GP, SI) | Vgs |
| V(GP, DI) | Vds, as Vgs - Vgd |
| V(SI, BP) | Vsb |
| V(SI, BS) | Vjun_s |
| V(DI, BD) | Vjun_d |

Two parts of the patch are unusual:

- openvaf-r refuses `$limit` inside `if (CHNL_TYPE == NMOS)`, because that condition is not a constant. The five voltages are therefore limited once ahead of the branch, and the nMOS and pMOS branches both use them.
- Limiting is skipped while `analysis("ic")` is true, which in ngspice is the first iteration of a transient. ngspice stores the charges of that iteration as their values at t = 0. With a first build that also limited this iteration, a steady sg13g2_inv_1 output with no load dipped from 1.2 V to 0.94 V at the first time step, and the toggling flip-flop testbench differed from the kit's build by up to 76 mV near t = 0. Both differences were gone once that iteration took the operating point unlimited.

Limiting changes only the Newton iterates. ngspice's OSDI loader counts an iteration in which a step was cut as not converged, so a converged solution is the kit model's. On the toggling flip-flop testbench the limited build took 9768 transient iterations and 3349 time points, against 9613 and 3301 with the kit's build.

## Running a deck with it

signoff cannot use this build, because its start-up file loads the kit's psp103.osdi first and ngspice keeps the first module of a name. kevco.spice writes a run folder of its own instead:

- .spiceinit loads the kit's mosvar.osdi, psp103_nqs.osdi and r3_cmc.osdi, with build/osdi/psp103.osdi in place of the kit's psp103.osdi (or the kit's one with `--model kit`).
- run.sp holds the corner's .lib lines from signoff/kevco.limits.toml, the kit's standard cells, the options of signoff/kevco.toml, `.temp`, `.param vdd=` and any extra parameters, then the deck with the project's includes read in and $ROOT replaced, then the parameters again so that they override the deck's defaults.

```
make osdi
python3 -m kevco.spice tests/cases/flipflop_nan.sp --corner tt --output flipflop_nan.txt
python3 -m kevco.spice tests/cases/flipflop_nan.sp --corner tt --model kit --output flipflop_nan.txt
```

A run fails when ngspice exits non-zero, prints an error ("Timestep too small" among them), leaves a named output missing or empty, or uses up its CPU time (`--cpu-minutes`, 30 by default). The limit counts CPU seconds, so a loaded machine gives the same verdict. From Python, `spice.run` raises `SpiceError` in each of these cases and prints one line for every run that finishes.

## Smallest failing deck

tests/cases/flipflop_nan.sp holds one sg13g2_dfrbp_1 with CLK tied low and RESET_B high, and D driven by `pulse(0 1.2 3.3u 20n 20n 1.97u 3.97u)`, with `method=gear reltol=1e-4` and `tran 10n 10u 0 100n`. With CLK low the master latch is open, so each D edge toggles its inner nodes. To run it outside the project, load the kit's four OSDI files in .spiceinit and put `.lib cornerMOSlv.lib mos_tt` and the kit's sg13g2_stdcell.spice ahead of it.

| Corner | Kit's psp103.osdi | Limited build |
|---|---|---|
| tt | stops at 5.30043 us after 1.0 CPU-s: "Timestep too small; time = 5.30043e-06, timestep = 1.25e-19: trouble with node xflop.net12" | runs to 10 us in 1.0 CPU-s |
| ss_cold | runs to 10 us | runs to 10 us |
| ff_hot | runs to 10 us | runs to 10 us |

With `set ngdebug` added to the start-up file, the tt run with the kit's build printed "non-convergence, node xflop.net12 is nan" ten times before it stopped, so the step falls because the model returns NaN, not because the circuit is stiff. Up to 5.2 us, where both builds ran, D, net6, net4 and net12 of the two runs cross 0.6 V within 0.011 ps of each other and differ by at most 3.6 uV elsewhere.

## Equivalence with the kit's build

tests/test_psp_limited.py runs each case with both builds and compares them. Currents must agree within 1e-4 of their value or 1 pA, whichever is larger, which is the reltol of these runs and ngspice's default abstol. Waveforms must have the same number of 0.6 V crossings on every saved node, each within 1 ps, and must agree within 1 mV further than 2 ns from any crossing.

| Case | Grid | Largest difference |
|---|---|---|
| Drain current, tt, ss_cold, ff_hot | sg13_lv_nmos and sg13_lv_pmos at W/L of 10/10, 2/0.5 and 1/0.13 um, VGS -0.2 to 1.2 V in 50 mV steps, VDS -0.4 to 1.2 V in 0.2 V steps, VBS 0, -0.4 and +0.2 V (4698 currents a corner) | 7.9e-14 A (ff_hot), and 2.6e-11 relative at 1 nA or more. The largest relative difference at 1 pA or more is 4.2e-2, on a current of 1.08 pA at VDS = 0, which is 8% of the tolerance. |
| Gate capacitance, tt, ss_cold, ff_hot | the same devices, VDS 0 and 0.6 V, VBS 0, VGS -1.2 to 1.2 V in 0.1 V steps, one AC point at 1 MHz (1.0 fF to 1.27 pF at tt) | None. The gate currents are equal to every printed digit. |
| Steady inverter, tt | sg13g2_inv_1 with 2 fF, first 1 ns | 0.3 nV |
| Toggling flip-flop, tt | sg13g2_dfrbp_1 with Q_N fed back to D, clock and reset through sg13g2_buf_1, three sg13g2_inv_1 on Q, trtol=1, 1.6 us (15 clock edges, 6 toggles) | 0.31 ps on the edges, 51 nV elsewhere |
| Smallest failing deck, tt | up to 5.2 us | 0.011 ps on the edges, 3.6 uV elsewhere |

One .op of a 1/0.13 um sg13_lv_nmos at VGS = 0.6 V and VDS = 0.8 V also gave the same gm, gds, ids, cgg and vth with both builds, to ten digits. The whole test file takes about 27 CPU-s.

## Not shown

- .noise was not compared between the two builds.
- The Tool notes (section "Flip-flops on transistors: the NaN behind Timestep too small") report that a limited build carried a 261 us deck of five flip-flops through at tt, ss and ff. That build had no `analysis("ic")` exception, and the deck was not run again with this build.

## Seen again in the agreement bench

The agreement bench runs the whole channel at 0.1, 0.25 and 0.4 V for about six FM periods each, with the kit's build because signoff loads it. `signoff sim signoff/kevco.toml agreement` on 2026-12-19 went through at tt and ff_hot, and at ss_cold ngspice stopped the 0.1 V input with "Timestep too small" at 58.5 us. The same deck with the step-limited build and the extracted core ran through at tt in 837 CPU-s and timed FM at 61.306, 154.828 and 250.325 kHz, within 18 Hz of the block sweep's 61.308, 154.816 and 250.307 kHz.
