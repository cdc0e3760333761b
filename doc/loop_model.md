# Model of the loop mode

The real-number model (model/kevco_channel_model.sv) runs the loop mode from block runs at one corner, as it runs the open mode from osc_sweep and control_noise. With MODE high the model's counter drives LOOP, and while RUN is high the model no longer feeds I_in to the ring. It integrates the current into SUM on C1, smooths LF onto LFS through Rs and Cs, turns LFS into the ring's control current through kevco_gm's curve and the control current into a frequency through the core's own curve:

- dLF/dt = (I_in / 4 - SD I_d - i_n) / C1, where i_n is the noise current into SUM
- dLFS/dt = (LF - LFS) / (Rs Cs)
- I_ctrl = G(LFS), from the .dc of kevco_gm
- f = F(I_ctrl), from the core's timed periods

The phase quantizer is the open mode's. SD is high for each clock in which FM had an edge, and the DAC holds that bit's current over the whole next clock. At each rise or fall of SD the steering's own charge into SUM is added to LF as a step of -q / C1. While RUN is low in the loop mode, C1 is shorted, so LF sits at 0.6 VDD and LFS settles to it through Rs and Cs. In the open mode the loop's state is unused, and the model gives exactly the figures that it gave before it had a loop mode.

Within a clock SD, I_in / 4, I_d and i_n are held, so LF is a ramp and LFS follows it through Rs and Cs in closed form. The model takes the ring's frequency at the middle of each of 20 substeps of the clock and places FM's edges where the phase crosses n or n + 0.5 within them. The noise current is drawn once a clock from the same kind of seeded source as the open mode's control-current noise, and it is zero by default.

## Running the model

You run the block runs and the model at one corner with `make loop-model CORNER=tt` (the command `python3 -m kevco.loop_model --corner tt`). It needs the drawn blocks' extractions from `make layout`, and each corner takes about 40 CPU-s, most of it in the ring's seven timed currents. The command prints each block run's figures, then runs the model at 0.1, 0.25 and 0.4 V for a settling window and 16 counted windows of 256 clocks. For each input it prints the mean ring frequency after the settling window, timed from the model's own FM edges, the fastest period after settling and from RUN, the mean LF after settling, and each counted window's count against 256 VIN / (0.75 VDD) at the corner's supply. The parameters are saved in build/loop_model/CORNER/blocks/loop_parameters.json, and `--parameters FILE` runs the model again from them without the block runs.

`python3 -m kevco.loop_model bench` is the same run as a command bench of signoff, at the corner, supply, temperature and input (`--at vin=...`) that signoff gives it, through signoff's header and netlist. It lists all seven drawn blocks in its cells and prints these figures:

| Figure | What it is |
|---|---|
| model_count_error_counts | the worst count of the 16 counted windows against 256 VIN / (0.75 VDD) |
| model_ring_error_pct | the mean ring frequency after settling against VIN / (1.5 VDD T), less 1 |
| model_lf_v | the mean LF after settling |
| model_fastest_khz | the fastest period from RUN, between FM edges of one direction |

| Block run | Deck | What the model takes |
|---|---|---|
| Balance | benches/loop_balance.sp | I_in / 4 and I_d at seven inputs from 0.1 to 0.4 V, fitted with a cubic each |
| Transconductor | benches/gm_table.sp | the current that kevco_gm sinks against LFS, every 5 mV from VSS to VDD, interpolated |
| Ring | benches/core_current.sp | the core's frequency at seven currents from half the least to 1.3 times the largest current of the loop's swing, two periods each, interpolated |
| Passives | written from kevco_loop's own C1, Rs and Cs lines | C1, Rs and Cs from one .ac point at 1 kHz, each biased at 0.6 VDD |
| Steering charge | benches/dac_charge.sp | the charge into SUM of each of 30 bits with isolated ones, pairs, a run of three and alternate bits, fitted as the charge of a one and a zero and the extra charge at a rise and at a fall of SD |

Every block run but the passives' runs on the merged extraction of the seven drawn blocks with the kit's PSP model. The passives deck holds the schematic's device lines with the kit's models at the corner. The balance deck holds each point at 0 C and at 70 C, so at tt the currents are taken on the line between them at 27 C. The steering deck runs at 27 C itself, and its charge of a one lies within 0.04% of that I_d times the clock.

## Ports and parameters

The model keeps its open-mode ports and gains these:

| Port | Direction | Function |
|---|---|---|
| mode | input | MODE, to the model's counter |
| loop | output | LOOP from the counter, which selects the loop mode |
| looped | output | LOOPED from the counter |
| lf, lfs | output | LF and LFS at the clock edge, in V |
| lf_mean | output | LF averaged over the clock that starts at this edge, in V |

| Parameter | Unit | Value |
|---|---|---|
| COPY0 to COPY3 | A, A/V, A/V^2, A/V^3 | I_in / 4 against VIN |
| DAC0 to DAC3 | A, A/V, A/V^2, A/V^3 | I_d against VIN |
| C1, RS, CS | F, ohm, F | the loop filter |
| SUM_LEVEL | V | 0.6 VDD |
| RISE_CHARGE, FALL_CHARGE | C | the steering's extra charge into SUM at a rise and at a fall of SD |
| GM_TABLE | file | lines of LFS in V and the sunk current in A, LFS rising |
| RING_TABLE | file | lines of the control current in A and the ring's frequency in Hz, the current rising |
| SUM_WHITE_DENSITY, SUM_FLICKER_K | A/rtHz, A^2 | the noise current into SUM, S(f) = SUM_WHITE_DENSITY^2 + SUM_FLICKER_K / f |

A table is interpolated linearly and carried on along its end segment beyond either end. A table file that cannot be read, holds a line that is not two numbers or does not rise stops the run, and so does a loop mode without its tables.

## Block-run figures

These are from `make loop-model CORNER=tt`, `CORNER=ss_cold` and `CORNER=ff_hot` at commit df6c766, with the block runs on the extracted layout as above. G_m and K_ring are the slopes of the tables at the balance, where the ring runs at VIN / (1.5 VDD T).

| Corner | C1 | Rs | Cs | Charge of a one | Extra charge at a rise | At a fall |
|---|---|---|---|---|---|---|
| tt | 9.1447 pF | 723.89 kohm | 1.0182 pF | 1.13610 pC | -5.586 fC | +2.231 fC |
| ss_cold | 10.0564 pF | 792.67 kohm | 1.1195 pF | 0.93360 pC | -3.297 fC | +2.420 fC |
| ff_hot | 8.2334 pF | 656.90 kohm | 0.9169 pF | 1.37734 pC | -7.726 fC | +2.290 fC |

| Corner | VIN | I_in / 4 | I_d | Balance current | LFS at the balance | K_ring | G_m |
|---|---|---|---|---|---|---|---|
| tt | 0.1 V | 0.12649 uA | 1.13572 uA | 0.4483 uA | 0.3139 V | 123.37 kHz/uA | 3.540 uS |
| tt | 0.25 V | 0.31581 uA | 1.13572 uA | 1.1254 uA | 0.4838 V | 123.08 kHz/uA | 4.280 uS |
| tt | 0.4 V | 0.50505 uA | 1.13572 uA | 1.8017 uA | 0.6363 V | 123.45 kHz/uA | 4.558 uS |
| ss_cold | 0.1 V | 0.11543 uA | 0.93369 uA | 0.4501 uA | 0.3871 V | 136.90 kHz/uA | 3.428 uS |
| ss_cold | 0.25 V | 0.28832 uA | 0.93369 uA | 1.1290 uA | 0.5662 V | 135.70 kHz/uA | 4.038 uS |
| ss_cold | 0.4 V | 0.46116 uA | 0.93369 uA | 1.8155 uA | 0.7313 V | 132.70 kHz/uA | 4.256 uS |
| ff_hot | 0.1 V | 0.13948 uA | 1.37736 uA | 0.4444 uA | 0.2301 V | 112.55 kHz/uA | 3.614 uS |
| ff_hot | 0.25 V | 0.34801 uA | 1.37736 uA | 1.1193 uA | 0.3942 V | 111.84 kHz/uA | 4.478 uS |
| ff_hot | 0.4 V | 0.55650 uA | 1.37736 uA | 1.7951 uA | 0.5388 V | 112.38 kHz/uA | 4.828 uS |

## Model results

These are from the same runs, with 16 counted windows after the settling window at each input.

| Corner | VIN | Mean ring | At the balance | Fastest after settling | Fastest from RUN | Mean LF | Counts | Expected |
|---|---|---|---|---|---|---|---|---|
| tt | 0.1 V | 55.852 kHz | 55.556 kHz | 58.2 kHz | 242.7 kHz | 0.3139 V | 28 to 29, mean 28.56 | 28.444 |
| tt | 0.25 V | 139.461 kHz | 138.889 kHz | 146.7 kHz | 280.6 kHz | 0.4848 V | 71 to 72, mean 71.44 | 71.111 |
| tt | 0.4 V | 223.005 kHz | 222.222 kHz | 236.8 kHz | 311.1 kHz | 0.6376 V | 114 to 115, mean 114.19 | 113.778 |
| ss_cold | 0.1 V | 61.876 kHz | 61.728 kHz | 64.4 kHz | 173.6 kHz | 0.3871 V | 31 to 32, mean 31.69 | 31.605 |
| ss_cold | 0.25 V | 154.543 kHz | 154.321 kHz | 162.0 kHz | 213.2 kHz | 0.5666 V | 79 to 80, mean 79.13 | 79.012 |
| ss_cold | 0.4 V | 247.167 kHz | 246.914 kHz | 260.1 kHz | 260.1 kHz | 0.7318 V | 126 to 127, mean 126.56 | 126.420 |
| ff_hot | 0.1 V | 50.828 kHz | 50.505 kHz | 53.2 kHz | 317.7 kHz | 0.2290 V | 26 to 27, mean 26.06 | 25.859 |
| ff_hot | 0.25 V | 126.836 kHz | 126.263 kHz | 136.1 kHz | 357.3 kHz | 0.3950 V | 64 to 65, mean 64.94 | 64.646 |
| ff_hot | 0.4 V | 202.824 kHz | 202.020 kHz | 222.0 kHz | 389.9 kHz | 0.5402 V | 103 to 104, mean 103.88 | 103.434 |

Every count lies within 1.23 counts of 256 VIN / (0.75 VDD). The mean ring runs 0.10% to 0.64% above the balance, which the block runs account for. The balance's ratio of I_in / 4 to I_d lies from 0.003% below to 0.25% above VIN / (0.75 VDD), largest at 0.1 V. The steering's rise and fall together take 0.88 fC (ss_cold) to 5.44 fC (ff_hot) from a lone one, 0.09% to 0.40% of its charge, so the loop needs that many more ones. The fastest period from RUN is set while LF runs from 0.6 VDD to its balance in the settling window. The recorded transistor windows of `make loop-counts` at commit 381e806 (the step-limited PSP build on the extracted chain, with the loop mode's blocks from their schematics) gave a fastest ring of 178.8, 205.9 and 258.8 kHz at ss_cold and 326.3, 348.3 and 367.9 kHz at ff_hot over the whole run, and counts of 32, 79 and 127 at ss_cold and 26, 65 and 103 at ff_hot.

## Limits of the model

The model holds SUM exactly at 0.6 VDD, so the loop op-amp's own response and offset are left out, and LFS is loaded by Cs alone, without the gate of kevco_gm's transistor or the wiring. The ring's duty and rest phase are the model's defaults of 0.5 and 0.6, not fitted from osc_sweep, since the loop's counts follow the balance and not the ring's shape. The noise current into SUM stays zero until a .noise run of the two current paths into SUM gives its densities, and the figures above are without noise.
