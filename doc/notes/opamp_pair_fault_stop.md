# Op-amp pair fault stopped at ss_cold

The planted fault tests/faults/opamp_pair_default_size.patch leaves the op-amp's input pair XM1 and XM2 at the kit's default size of 0.15 um by 0.13 um, in the schematic and in the layout. The pair's flicker noise then reaches the channel's input, so the control-current noise that the model takes from .noise grows and model_snr falls under its 50 dB. The fault's [[fault]] entry in signoff/kevco.toml reruns the snr bench at tt, ss_cold and ff_hot on a patched copy.

## Symptom

signoff counts the fault as caught only where an item goes from pass to fail. On the faulted copy the kit's model stops the ss_cold block run, so the row is in error there and no catch is counted, although tt and ff_hot fail.

Every run in this note is `signoff sim signoff/kevco.toml snr --corner CORNER -j 1` with the venv's python3 first on PATH, on the merged extraction of all four drawn blocks, run on one machine beside other work. The clean tree is commit 4542cbf, and the faulted copy is the same tree with the patch applied by `patch -p1` and rebuilt with `make build`. The runs with a capped step used the same trees with only osc_sweep's `tran` line changed, as the fix below has it.

| Corner | Clean tree | Faulted copy |
|---|---|---|
| tt | 62.01 dB, osc_sweep 71.3 CPU-s | 41.64 dB, osc_sweep 72.1 CPU-s |
| ss_cold | 61.11 dB, osc_sweep 67.5 CPU-s | no value: "Timestep too small" at 85.848 us of the 0.1 V input ("trouble with node xbias.net_18_2_0_61") |
| ff_hot | 61.43 dB, osc_sweep 73.4 CPU-s | 41.13 dB, osc_sweep 70.3 CPU-s |

## Cause

The stop is the NaN of the kit's psp103.osdi, which has no Newton step limiting (the design note on the flip-flop NaN), on an FM edge of the 0.1 V input. It is not a fault of the faulted circuit, for these reasons:

- The front end is quiet up to the stop. A one-input deck cut from the run's run.sp (the same control steps for the 0.1 V input only) stops at the same 85.848 us after 9.0 CPU-s. In it INP, SRC and GATE stay at 0.1000, 0.0999 and 0.3276 V within 0.1 mV from 20 us to the stop, and the op-amp's TAIL, D1 and D2 do not move either. The operating point converged by dynamic gmin stepping, with SRC at 0.0999 V, and no transient operating point was taken.
- The stop lies about 12 ns ahead of the sixth FM rising edge (the edges come every 15.80 us from 6.86 us), after the step fell from 50 ns to 8.6 ns as the ring node moved.
- With `set ngdebug` the same deck printed "non-convergence, node inp is nan" ten times before it stopped, so the model returned NaN. The node that the message names is the first node of the list, not a node with a problem.
- The same deck with the step-limited build (build/osdi/psp103.osdi in place of the kit's) ran through in 12.9 CPU-s and gave 63288 Hz, against 63316 Hz for the clean tree's 0.1 V input with the kit's build.

The fault changes the op-amp's extraction, so it changes every step that ngspice takes, and the runaway iterate lands on an edge that the clean netlist passes.

## What was tried

A maximum step in the model's block runs alone (osc_sweep's `tran` where `model_sweep` is set) was tried, since it leaves the 30 osc_sweep runs of the oscillator rows as they are. The caps of 40 and 25 ns moved the stop instead of removing it, and the 40 ns cap let the faulted run through but stopped the clean one.

| Maximum step | Clean tree | Faulted copy |
|---|---|---|
| 50 ns (the default, from the print step) | met at tt, ss_cold and ff_hot | stopped at ss_cold, 0.1 V, 85.848 us |
| 40 ns | 61.99 dB at tt and 61.19 dB at ff_hot, stopped at ss_cold, 0.2 V, 11.88 us ("trouble with node xamp.tail") | 41.63 dB at tt, 41.96 dB at ss_cold, 41.14 dB at ff_hot |
| 25 ns | 62.03 dB at tt and 61.33 dB at ff_hot, stopped at ss_cold, 0.15 V, 15.46 us ("trouble with node xamp.net_0_8_1") | 41.63 dB at tt, stopped at ss_cold, 0.15 V, 68.20 us ("trouble with node gate"), and at ff_hot, 0.3 V, 16.31 us ("trouble with node xamp.net_0_8_1") |
| 10 ns | 62.02, 61.06 and 61.10 dB at tt, ss_cold and ff_hot | 41.64, 41.94 and 41.10 dB at tt, ss_cold and ff_hot |

One-input decks at ss_cold, cut from the two trees' run.sp files, gave these results with the kit's build.

| Case | 50 ns | 40 ns | 25 ns | 10 ns |
|---|---|---|---|---|
| clean, 0.1 V | 63316.0 Hz, 10.5 CPU-s | 63332.1 Hz, 9.8 CPU-s | 63343.6 Hz, 11.7 CPU-s | 63350.1 Hz, 19.6 CPU-s |
| clean, 0.15 V | 94812.8 Hz, 11.7 CPU-s | 94819.6 Hz, 10.5 CPU-s | stopped at 15.46 us | 94910.0 Hz, 19.4 CPU-s |
| faulted, 0.1 V | stopped at 85.848 us | 63304.2 Hz, 10.9 CPU-s | 63315.6 Hz, 10.7 CPU-s | 63322.1 Hz, 19.3 CPU-s |
| faulted, 0.15 V | 94752.7 Hz, 11.5 CPU-s | 94759.7 Hz, 9.8 CPU-s | stopped at 68.20 us | 94849.8 Hz, 13.8 CPU-s |

A 10 ns cap carried all four cases through, at about twice the cost of an input. The earlier notes on osc_sweep found that trtol, chgtol, abstol and trap against gear move such stops in the same way. The operating point was not the problem, so nodesets or operating-point settings have nothing to correct here.

## Fix

osc_sweep caps the step at 10 ns where `model_sweep` is set, which only the model's block runs set. The 30 osc_sweep runs of the oscillator rows keep the default step, so osc_linearity, osc_fmax and osc_span do not change. With the cap, all six runs went through, and the fault now fails model_snr at every corner.

| Corner | Clean, before | Clean, with the cap | Faulted, before | Faulted, with the cap |
|---|---|---|---|---|
| tt | 62.01 dB, 71.3 CPU-s | 62.02 dB, 96.2 CPU-s | 41.64 dB, 72.1 CPU-s | 41.64 dB, 100.0 CPU-s |
| ss_cold | 61.11 dB, 67.5 CPU-s | 61.06 dB, 100.0 CPU-s | no value | 41.94 dB, 99.8 CPU-s |
| ff_hot | 61.43 dB, 73.4 CPU-s | 61.10 dB, 98.2 CPU-s | 41.13 dB, 70.3 CPU-s | 41.10 dB, 94.1 CPU-s |

The CPU times are those of the osc_sweep block run alone, as kevco.spice prints them, and each whole snr run took 108 to 112 CPU-s with the cap against 77 to 83 CPU-s before. The block runs of the snr bench and of the agreement bench are the same, so the six block runs of a CI run cost about 2.8 CPU-minutes more, and the fault's three about 1.5 more.

The cap moves the clean tree's frequencies by at most 0.052% of span at tt (0.4 V), 0.066% at ss_cold (0.2 V) and 0.034% at ff_hot (0.4 V), against model_agreement's 1% of span. The caps of 25 and 40 ns moved ff_hot's SNR by as much as the 10 ns cap does (61.33 and 61.19 dB), so the 0.33 dB there comes from the step choice. model_sndr_stretch at ss_cold, which depends on the cubic's curvature, went from 50.50 to 49.42 dB against its 38 dB. The agreement bench itself was not rerun with the cap.

Note that the cap works on these netlists and is not known to remove the cause. A later change of any block's extraction can move the NaN onto another edge again. If a block run then stops, cut the input from its run.sp as above and compare the step-limited build with the kit's before you change the cap.

## Stand-in where the cap fails

Where the kit's model cannot finish the faulted ss_cold run, the fault's pending row must start with 'tool:', and an own check with the step-limited build must stand in at that corner. The smallest such check applies the patch to a copy, runs `make build/extracted/kevco_opamp_merged.spice` there, and runs the model's block runs and the model at ss_cold with the step-limited build, through kevco.model.block_runs with model "limited" and kevco.snr.figures. It fails unless the faulted copy's snr_db is under 50 dB. signoff still judges the clean tree's ss_cold row, so the check needs no clean run. It costs one extraction of the op-amp and one block run of about 80 CPU-s.

Runs of this kind by hand at ss_cold, with the default step, on the same trees and with the corner's header written by kevco.spice from the locked limits, gave these figures. The osc_sweep block run took 77.6 CPU-s on the clean tree and 75.9 CPU-s on the faulted copy.

| Tree | In-band control noise | snr_db |
|---|---|---|
| clean tree | 299.1 pA rms | 61.14 dB |
| faulted copy | 2888.9 pA rms | 41.95 dB |
