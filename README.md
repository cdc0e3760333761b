# KEVCO

KEVCO is a referenceless pH readout channel for a wearable sweat-analysis chip on IHP SG13G2. It turns a buffered electrode voltage of 0.1 to 0.4 V into a count, using sg13_lv devices from 1.08 to 1.32 V and 0 to 70 C. An op-amp and an nMOS follower force the input across an rppd resistor, a wide-swing cascode mirror copies that current into a five-stage current-starved ring oscillator, and a flip-flop, an XOR and a counter over windows of 256 to 16384 clocks turn the oscillator's edges into a count with first-order noise shaping. The only clock is the 1 MHz system clock, and no voltage reference is needed, because the system's two-point buffer calibration removes gain and offset at its own supply.

```
          sensor model                     kevco_osc_core
 VIN --1 Mohm--+--INP+-------+  GATE  +------+ DRN  +--------+ PB,PC,NB +------+ RING +----------+ FM
               |     | opamp |------->|  vi  |----->| mirror |--------->| ring |----->| restorer |---+
             20 pF +-INN-----+<-------|      |      +--------+          +------+      +----------+   |
               |      ^       SRC     +------+                              ^ EN                      v
              VSS     | NBIAS                                               |                 [sample] [previous]
                  +------+                                                  |                       XOR --> SD
                  | bias |   RST_N, CLK, WINDOW[1:0] --> kevco_decimator: [reset sync, 16-clock hold] --> RUN --+--> EN, flip-flop resets
                  +------+                                [counter of 256 to 16384 clocks] <-- SD
                                                              --> COUNT[14:0], LENGTH[1:0], VALID
```

To first order the frequency follows VIN / (R C VDD), but it falls faster with supply than 1/VDD, and a slow MOS corner runs faster than a fast one. Each ring node swings to within about 80 mV of the far rail before the next stage answers, and the ring sources' current sags near the end of each swing by 8% at 1.08 V and 17% at 1.32 V (tt, benches/ring_supply.sp on the schematic chain), so the supply sensitivity is -98 to -118 %/V at the corners' own supplies against -76 to -93 %/V from 1/VDD. The design note on the ring's supply sensitivity has the figures. On the extracted core at tt, 1.2 V and 27 C it runs from 61.3 kHz at 0.1 V to 250.1 kHz at 0.4 V, with a supply sensitivity of -117 %/V at 0.25 V (osc_sweep of signoff/kevco_core.toml at tt, in the CI rehearsal named below). One count is one oscillator edge. RST_N is asynchronous, and the logic block releases RUN on the 18th clock edge after it rises, which leaves a ring that was running at least 17 clock periods to come to rest with FM low. RUN then starts the ring, the two flip-flops and the counter on the same clock edge, and the phase quantizer's latency of one clock leaves 255 clock periods of ring edges in each window, so a window holds about 2 f (255 us) counts.

## Results

All four analog blocks are drawn, and every row of the channel runs on their merged extraction. The table is from the CI rehearsal of 2026-12-21 at commit af407b1: `.ci/run` on a clean clone with an empty HOME and TERM unset, on the machine of the cost table, section Window modes. It ran `signoff run` on every configuration in signoff/ and `make channel-check` beside them, and it ended with exit code 0. kevco.toml ended SIGNOFF OPEN, and kevco_bias.toml, kevco_opamp.toml, kevco_vi.toml and kevco_core.toml ended SIGNOFF PASS, each with DRC, LVS and its LEF view passed and its own row met at all five corners. The oscillator rows, core_startup and core_linearity ran at all five corners, and the other rows at tt, ss_cold and ff_hot. doc/datasheet.md has the same table with plots, written by `make datasheet` from that rehearsal. The kit's standard cells (the flip-flops, the XOR, the buffers and the mapped counter) have no layout of their own and run from the kit's SPICE netlists. Every row runs at WINDOW = 0, the 256-clock window.

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| channel_midscale_tt | at most 3 counts | 0 counts | tt | step-limited PSP build, extracted chain | met in make channel-check; signoff's row with the kit's model: 1 of 1 runs gave no value: at tt |
| channel_midscale_ss_cold | at most 3 counts | 1 counts | ss_cold | step-limited PSP build, extracted chain | met in make channel-check; signoff's row with the kit's model: 1 of 1 runs gave no value: at ss_cold |
| channel_midscale_ff_hot | at most 3 counts | 1 counts | ff_hot | extracted chain, the kit's standard cells from their SPICE netlists | met |
| supply_power | at most 40 uW | 14.67 uW | tt | extracted chain, the kit's standard cells from their SPICE netlists | met |
| model_agreement_tt | at most 1 % of span | 0.0198 % of span | tt | model against the whole channel on transistors, extracted chain | met |
| model_agreement_ss_cold | at most 1 % of span | 0.0201 % of span | ss_cold | step-limited PSP build, extracted chain | met in make channel-check; signoff's row with the kit's model: 1 of 1 runs gave no value: at ss_cold |
| model_agreement_ff_hot | at most 1 % of span | 0.0074 % of span | ff_hot | model against the whole channel on transistors, extracted chain | met |
| osc_linearity | at most 1 % of span | 0.6834 % of span | ff_hot temp=70.0 vdd=1.08 | extracted chain, the kit's standard cells from their SPICE netlists | met |
| osc_linearity_mismatch | at most 1 % of span | 0.3271 % of span | tt sample 7 | extracted chain, the kit's standard cells from their SPICE netlists | met |
| osc_linearity_stretch | at most 0.5 % of span | 0.6834 % of span | ff_hot temp=70.0 vdd=1.08 | extracted chain, the kit's standard cells from their SPICE netlists | missed (stretch, gates nothing) |
| osc_fmax | at most 400 kHz | 371.7 kHz | ss_cold_bcs temp=0.0 vdd=1.08 | extracted chain, the kit's standard cells from their SPICE netlists | met |
| osc_span | at least 120 kHz | 125.5 kHz | ff_hot_wcs temp=70.0 vdd=1.32 | extracted chain, the kit's standard cells from their SPICE netlists | met |
| opamp_phase_margin | at least 55 deg | 84.07 deg | ff_hot vin=0.4 | extracted chain | met |
| bias_startup | at most 50 us | 0.0004 us | ss_cold tramp=1e-05 | extracted chain | met |
| core_startup | at most 50 us | 2.051 us | ss_cold tramp=1e-05 vin=0.4 | extracted chain, the kit's standard cells from their SPICE netlists | met |
| model_snr | at least 50 dB | 60.34 dB | tt | model, from block runs on the extracted chain | met |
| model_sndr_stretch | at least 38 dB | 42.81 dB | ff_hot | model, from block runs on the extracted chain | met (stretch, gates nothing) |
| logic_bench | at most 0 failures | 0 failures | tt | RTL | met |
| logic_reset | at most 0 outputs | 0 outputs | tt | RTL and its gate netlist in the kit's cells | met |
| flow_setup_slack | at least 0 ns | 798.2 ns | slow corner, sg13g2_stdcell_slow_1p08V_125C.lib, maximum RC | routed counter | met |
| flow_hold_slack | at least 0 ns | 0.1263 ns | fast corner, sg13g2_stdcell_fast_1p32V_m40C.lib, minimum RC | routed counter | met |
| flow_route_violations | at most 0 violations | 0 violations | tt | routed counter | met |
| core_linearity | at most 1 % of span | 0.4701 % of span | ss_cold_bcs | extracted chain | met |

The kit's model stopped three of signoff's runs on the drawn chain with "Timestep too small": the tt channel at 49.0 us, the ss_cold channel at 205.0 us and the ss_cold agreement run at 58.5 us, in its 0.1 V input. These three rows are pending with 'tool:' reasons (the design note on the kit-model stops on the drawn chain), and `make channel-check` met each of them with the step-limited PSP build on the same netlists: 31, 79 and 127 counts at tt, 31, 79 and 125 counts at ss_cold, and the model's first-window counts at ss_cold equal to the channel's. signoff's own power deck, which stopped at 16.5 us before the counter gained its window modes, now runs through with the kit's model, and it met supply_power with 14.67 uW, against 14.06 uW with the narrower counter.

The model's SNR on SD was 60.34 dB at tt, 61.59 dB at ss_cold and 62.47 dB at ff_hot. Its control-current noise is taken from the ring sinks' gate line NB, with the flicker shape S(f) = S_w + K / f fitted to the .noise densities at 4 Hz and 1 kHz (an estimate with the ring held, see the design note on the control-current noise estimate). With white noise of the same in-band power the model gave 63.39 dB at tt in the CI rehearsal at commit 730b638. The plain 256-clock count gave 44.7 to 45.6 dB, so a system that needs the modulator's SNR must decimate SD with a sinc-squared filter.

The supply sets the gain. At tt the frequency at 0.25 V moves by -117 %/V of supply against -83 %/V from 1/VDD (osc_sweep of the same rehearsal). At tt, supply noise of 1.17 mV rms in the 1 kHz band alone limits the SNR to 50 dB, and 0.35 mV rms equals the modulator's own noise and takes 3 dB off its SNR, so you must keep the supply's noise in the band well below these figures.

In the same rehearsal `make channel-check` ran the window after a 1 us reset pulse at ss_cold and 0.1 V with the step-limited build, and it counted 31, the same as the ss_cold window from rest. In every channel window of the stand-in the count equalled the ones of SD and the FM edges.

The op-amp loop's unity-gain frequency and DC loop gain, and osc_sweep's supply sensitivity, are printed by their benches as well. Every open item and its reason is in `signoff/pending`.

## Window modes

WINDOW selects a window of 256, 1024, 4096 or 16384 clocks, so that you can trade the reading rate for resolution. A pH reading changes over seconds, so a long window serves a fine reading and the 256-clock window a fast one. The counter takes WINDOW on the edge on which RUN rises and again at each window boundary, so a change takes effect from the next window and no window mixes two lengths, and LENGTH gives the setting that the presented COUNT was taken with. A count holds at most one SD bit a clock, so COUNT[14:0] never wraps. WINDOW = 0 is the 256-clock window of every row of the specification, and every transistor bench holds it there.

The table gives the model's resolution in each mode from `make resolution` at commit 75cc31e: the rms of the count about its own mean, pooled over 16 constant inputs near 0.25 V whose fractional counts step evenly across one count, with 64 windows at each after the first. The worst corner is ff_hot_wcs in every mode, where the gain is lowest. The pH figures take 59 mV/pH.

| WINDOW | Clocks | Reading rate | Resolution at tt | At the input, tt | Worst corner | Quantization alone, tt |
|---|---|---|---|---|---|---|
| 0 | 256 | 3.9 kHz | 0.404 count rms | 1252 uV rms (0.021 pH) | 1885 uV rms | 1267 uV rms |
| 1 | 1024 | 977 Hz | 0.408 count rms | 316 uV rms (0.0054 pH) | 464 uV rms | 317 uV rms |
| 2 | 4096 | 244 Hz | 0.490 count rms | 95.0 uV rms (0.0016 pH) | 130.5 uV rms | 79.2 uV rms |
| 3 | 16384 | 61 Hz | 1.068 count rms | 51.8 uV rms (0.0009 pH) | 55.7 uV rms | 19.8 uV rms |

![Resolution against window length](doc/resolution.png)

Quantization sets the resolution of the two short windows, and the flicker noise of the control current that of the longest, which holds every corner between 49 and 56 uV rms. The model's noise is S(f) = S_w + K / f, fitted to the .noise densities of the ring-sink replica at 4 Hz and 1 kHz with the ring held. Below 4 Hz that shape is an extrapolation of the fit, so the figures of the long windows are estimates (the design notes on the control-current noise estimate and on the window modes' resolution). The datasheet gives every corner.

`make channel CORNER=tt VIN=0.25 WINDOW=1` ran one 1024-clock window of the whole channel on transistors, with the step-limited build on the extracted chain, from the channel netlist, counter and make target of commit 3d2598b, which later commits keep. It counted 316, equal to the ones of SD and to the FM edges, with LENGTH 1, in 3082.6 CPU-s beside other runs. The model at tt counts 316 in its first 1024-clock window at 0.25 V.

## Layout

Every analog block is drawn with gdstk, one script a block in layout/, on the primitives of layout/drawing.py. Each is signed off alone in its own configuration, with zero DRC errors in the kit's deck, an LVS match, a LEF view that Magic writes from the GDS and its own row at all five corners, and the rows of the whole channel run on the merged extraction of all four.

| Block | Matching | Configuration |
|---|---|---|
| kevco_bias | XM1 and the four XM2 units in one row as 2A 2B 1 2C 2D with end dummies, XM3 and XM4 interdigitated with end dummies, the four rppd segments between two dummies, the start-up leg and its cap_cmim at the far end | signoff/kevco_bias.toml, bias_startup |
| kevco_opamp | the input pair as ABBA with end dummies in an n-well of its own at TAIL, apart from the wells at VDD and at PB, the load mirror between two dummies, the 48 um Miller cap_cmim over the devices with its top plate at CZ | signoff/kevco_opamp.toml, opamp_phase_margin |
| kevco_vi | the eight rppd segments between two dummies, the follower's four fingers between its source strip and the first segment | signoff/kevco_vi.toml, opamp_phase_margin |
| kevco_osc_core | the mirror as an interdigitated array with dummies, the six triode degeneration devices in a row beside it, the five stages in a row with their cap_cmim above | signoff/kevco_core.toml, core_linearity |

![Bias reference](doc/layout_kevco_bias.png) ![Op-amp](doc/layout_kevco_opamp.png) ![V-I converter](doc/layout_kevco_vi.png)

![Oscillator core](doc/layout_kevco_osc_core.png)

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VIN | input | buffered electrode voltage, 0.1 to 0.4 V |
| CLK | input | 1 MHz system clock |
| RST_N | input | asynchronous reset, low holds the ring and the counter, and the conversion starts on the 18th clock edge after it rises |
| WINDOW[1:0] | input | window of 256, 1024, 4096 or 16384 clocks (0 to 3), a static setting synchronous to CLK, taken as the conversion starts and at each window boundary |
| SD | output | one bit a clock, 1 when the oscillator changed state |
| FM | output | restored oscillator output |
| COUNT[14:0] | output | ones of SD over the last window, at most the window's length |
| LENGTH[1:0] | output | the WINDOW setting that COUNT was taken with |
| VALID | output | high for one clock when COUNT is new |

## Set-up

You need the tools that this machine has on its PATH: ngspice 45 with XSPICE, OpenVAF-reloaded (openvaf-r), Verilator, Icarus Verilog 13, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), Magic and Netgen, GNU make and patch, `timeout`, `stdbuf` and `prlimit` (coreutils and util-linux), a C++ compiler, Python 3.11, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. You also need `signoff`, the sign-off command of this project's design flow, which judges every figure against the specification. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do the whole set-up on a fresh machine. The first target that needs Python makes a virtual environment in build/venv from requirements.txt (numpy, scipy, matplotlib, pytest and gdstk, from PyPI), and every Python step of the Makefile runs in it:

```
make channel CORNER=tt VIN=0.25   # the whole channel on transistors, one 256-clock window
make test                         # builds everything, runs pytest
```

`make channel` takes one of the corners tt, ss_cold, ff_hot, ss_cold_bcs and ff_hot_wcs, an input from 0 to 0.5 V, and a window setting WINDOW from 0 (256 clocks, the default) to 3 (16384 clocks). It prints the count, which its post checks against the ones of SD and against the FM edges that those SD bits cover. A 256-clock window took 10.3 to 17.3 CPU-minutes with the step-limited build in the CI rehearsal at commit af407b1 (the cost table, section Window modes), beside the other runs of CI, and the 1024-clock window at tt took 51.4 CPU-minutes. The longer windows take time in proportion, so WINDOW=2 and WINDOW=3 are hours of CPU time on transistors, and the model's `make resolution` covers them. The other targets are listed below.

| Target | What it does |
|---|---|
| `make build` | builds the co-simulated counter (Verilator), its Yosys-mapped cell netlist, the step-limited PSP model and the drawn blocks |
| `make osdi` | copies the kit's PSP 103.6 Verilog-A source to build/osdi, adds Newton step limiting from patches/psp103_limit.patch, and compiles it with openvaf-r, for x86-64-v3 where the CPU has AVX2 and FMA and for a generic x86-64 elsewhere |
| `make layout` | draws kevco_bias, kevco_opamp, kevco_vi and kevco_osc_core with their gdstk scripts in layout/ (build/layout/CELL.gds), extracts each with `signoff extract` against its own configuration, writes its merged netlist build/extracted/CELL_merged.spice with kevco/merge.py, which every configuration and every own run simulates, and writes its LEF view build/lef/CELL.lef with Magic |
| `make layout-png` | redraws doc/layout_CELL.png of each block from its GDS |
| `make channel-check` | the runs of every 'tool:' row of `signoff/pending` at the corners of its locked row (channel windows, the power deck, the agreement runs and the model's block runs, whose first-window counts must then agree with the channel's within one count, or the start-up runs at every corner with both ramps and both inputs), held to that row's limit, and in every case a window after a 1 us reset pulse at ss_cold and 0.1 V, which must count as the ss_cold window from rest at 0.1 V does. All runs use the step-limited model and the extracted chain. It fails on a 'tool:' row that it has no runs for. |
| `make sndr FIN=100` | block runs at tt on the extracted chain, then the real-number model with a full-span sine at FIN (under 1 kHz); prints snr_db and sndr_db and writes build/sndr/fin_FIN/sndr_FIN.png |
| `make resolution` | block runs at the five corners on the extracted chain, then the real-number model at 16 constant inputs near 0.25 V in each window mode, 64 windows an input after the first; prints the rms count about each input's mean and the rms at the input beside the quantization part alone, and writes build/resolution/resolution.csv, from which `python -m kevco.resolution plot` draws doc/resolution.png; `JOBS` sets the runs at a time (default 3) |
| `make datasheet` | writes doc/datasheet.md and its plots from signoff's last run of kevco.toml (build/signoff/kevco) and the log of `make channel-check`; `RUN="..."` names the run in the text |
| `make tables` | the gm/ID tables in tables/, which every device in circuits/ is sized from |

The kit's compiled PSP model, which signoff loads for every run, has no Newton step limiting, and with it the kit's flip-flops can stop ngspice with "Timestep too small" or change state with no clock edge. With the schematic chain and CLK driven from a kit inverter, signoff's own runs of the channel, power and agreement decks went through at every corner, but on the drawn chain the kit's model stops the tt and ss_cold channel runs and the ss_cold agreement run. The power deck stopped too until the counter gained its window modes, and now goes through. Any change of the netlist can move the failure to another edge. A row whose run stops goes on `signoff/pending` with a reason that starts with 'tool:', and `make channel-check` stands in for it. `make channel` and `make channel-check` run with the project's own build of the same PSP source, which `tests/test_psp_limited.py` compares with the kit's build over I-V and C-V grids and on transients. The design note on the flip-flop NaN holds the smallest deck that fails with the kit's build.

Every external tool run (ngspice, Yosys, Icarus, Verilator, OpenROAD, openvaf-r and `signoff extract` and the LEF views with Magic) has a CPU limit and a wall-time limit of four times as much plus a minute, and fails with the tool's name and the end of its log. Yosys always runs with TMPDIR=/tmp, because with TERM unset and a long TMPDIR its ABC process waits for good (see the design note on the Yosys hang).

CI runs `.ci/run`, which installs the Debian packages of the plain commands that it uses where any is missing, runs `make test`, then runs `signoff run` on every configuration in `signoff/` and `make channel-check` side by side, and prints each part's CPU-minutes and `signoff/pending`. It gives kevco.toml five eighths of the cores and at least two jobs, and `make channel-check` three eighths and at least one. It fails when a configuration ends other than SIGNOFF PASS or SIGNOFF OPEN, or when `make channel-check` misses a limit or cannot judge one. The cost table (Simulation cost) gives the CPU time of every part and the time on 8 and 2 cores.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, and kevco_channel |
| benches/ | ngspice decks and their fixtures |
| rtl/ | kevco_decimator and its d_cosim wrapper |
| model/ | the real-number channel model with its control-noise source, its bench, the noise source's own bench, the counter's self-checking testbench and its Icarus reset test |
| flow/ | the stock OpenROAD flow's configuration and constraints for kevco_decimator |
| kevco/ | Python: tables, line fit, count extraction, settling time, spectrum, bench posts, tool runs under CPU and wall-time limits, ngspice runs with the step-limited model, the model's block runs, the noise source's runs, the snr, agreement, logic and flow benches, the resolution of the window modes, channel-check, datasheet, netlist writer |
| layout/ | the drawing primitives (drawing.py), one gdstk script for each drawn block, the Magic script of the LEF views and the picture script |
| patches/ | the step-limiting patch of the kit's PSP source |
| tables/ | gm/ID tables and their plots, written by `make tables` |
| signoff/ | kevco.toml for the whole channel, kevco_bias.toml, kevco_opamp.toml, kevco_vi.toml and kevco_core.toml for each drawn block alone, their locked limits, and pending |
| tests/ | pytest, with tests/cases/ and tests/faults/ |
| doc/ | datasheet and its plots, design review table, design notes, cost table, layout pictures |
