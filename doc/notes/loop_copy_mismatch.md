# Loop mode's current copies sized for drift

In a settled loop the density of SD is the ratio of the two currents that meet at SUM, d = (I_in / 4) / I_d, so every copy between the follower and SUM, and between the DAC's follower and SUM, sets the loop mode's gain. A threshold mismatch in a copy gives a ratio error of the mismatch times gm/ID, and in weak inversion gm/ID falls as 1 / T, so the error also drifts. The copies of kevco_loop and kevco_dac are sized so that the sigma of each ratio is about 0.5% at the gm/ID of its own operating point, and the balance bench shows the gain, its drift and its linearity at every corner and over ten mismatch samples.

## Sizing

The kit's mismatch library draws delvto with a sigma of 3.9 mV um (sg13_lv_nmos) and 2.2 mV um (sg13_lv_pmos) over the square root of m W L, where W is the whole width of the device. A device with ng fingers is therefore one draw with the sigma of its whole area, and devices copied with m= share one draw. Each device of a ratio is a separate instance, and a device with fingers counts as one. The beta term (factuo, 0.5% um and 0.33% um) adds under 0.05% to any pair below.

| Ratio | Devices before | Devices now | Area a device | gm/ID at tt, 1.2 V | Sigma of the ratio |
|---|---|---|---|---|---|
| 4:1 copy | XL1 24/4 um ng=4, XL3 6/4 um | XL1 48/8 um ng=8, XL3 12/8 um ng=2 | 384 and 96 um2 | 16.7 at 2.02 uA (0.4 V), 19.2 at 1.26 uA (0.25 V), 24.0 at 0.51 uA (0.1 V) | 0.42%, 0.48%, 0.60% (0.85% at gm/ID 17 before) |
| nMOS sink mirror | XN1, XN2 1/4 um | XN1, XN2 6/48 um | 288 um2 | 11.5 at 0.51 uA, 13.7 at 0.32 uA, 18.5 at 0.13 uA | 0.37%, 0.45%, 0.60% (4.1% at gm/ID 15 before) |
| DAC copy | XM1, XM3 12/4 um ng=2 | XM1, XM3 18/6 um ng=3 | 108 um2 | 16.0 at 1.14 uA | 0.48% (0.72% before) |

The gm/ID values are from a hand .op of the balance deck at tt and 1.2 V at commit f548e6a. The cascodes XL2, XL4, XN3 and XN4, the cascode bias legs and every switch keep their sizes, so the start-up paths are those of the first cut. XL1 keeps the W/L of 6 of the core mirror's input device, so DRN sits where the core's input does. At ss_cold, 1.08 V, 0 C and 0.4 V, the follower's drain-source voltage in the loop mode was 213.9 mV before and 215.1 mV after. XN1 and XN2 have W/L = 1/8 so that NG holds them saturated at ff_hot (the design note on the long sink mirror at the fast corners), and XL1 and XL3 are 8 um long rather than 10 um (the design note on the loop start-up deck at ss_cold).

In the open mode PB sits at VDD and SUM is apart from DRN, so the larger devices add no load to DRN or IIN. A hand .op of the balance deck at ff_hot (1.32 V, 70 C) with LOOP low, the follower's current and the core mirror's input current each sensed by a 0 V source, gave the current that the loop blocks take at DRN and IIN:

| Input | Before (4542cbf) | After (f548e6a) |
|---|---|---|
| 0.1 V, 557.0 nA | -0.342 nA | -0.314 nA |
| 0.4 V, 2226.6 nA | -0.173 nA | -0.145 nA |

The change is 0.005% of the input current at 0.1 V. osc_sweep does not hold the loop blocks, and `signoff sim signoff/kevco.toml osc_sweep --corner ff_hot --samples 0` at f548e6a gave the same frequency at every input as signoff's run of kevco.toml in the CI rehearsal at 4542cbf, on the extracted chain:

| Run | lin_pct | f_hi_khz | span_khz |
|---|---|---|---|
| 0 C, 1.08 V | 0.1394 | 341.575 | 256.585 |
| 0 C, 1.32 V | 0.0324 | 262.253 | 195.518 |
| 70 C, 1.08 V | 0.2541 | 325.331 | 245.286 |
| 70 C, 1.32 V | 0.0903 | 250.595 | 187.250 |

## Balance bench

benches/loop_balance.sp holds the bias, the sensor model (1 Mohm, 20 pF), the op-amp and V-I converter, kevco_loop with RUN and LOOP high from kit buffers, kevco_dac with SD from the kit's XOR, and kevco_gm with the core's mirror on IIN. A bench source holds SUM at 0.6 VDD in place of the integrator's virtual ground and senses the net current into it. One .dc sweeps the input over 0.1 to 0.4 V in seven steps inside a temperature sweep of 0 C and 70 C, first with SD high and then with SD low. With SD low the source carries -I_in / 4, and I_d is the difference of the two runs. `python3 -m kevco.loop balance` fits d against VIN at each temperature and prints the figures below. It prints no figure when a current is not positive or when d reaches 1.

| Figure | Meaning |
|---|---|
| gain_0c, gain_70c | slope of d against VIN times 0.75 VDD |
| gain_error_0c_pct, gain_error_70c_pct | gain less 1, in % |
| gain_error_pct | the larger magnitude of the two, for loop_gain_error |
| offset_0c_mv, offset_70c_mv | input at which the fitted line reaches d = 0 |
| lin_0c_pct, lin_70c_pct, lin_pct | largest distance of d from its best-fit line, in % of span, and the larger of the two |
| gain_drift_signed_ppm_per_k, gain_drift_ppm_per_k | (gain_70c / gain_0c - 1) / 70 K, and its magnitude for loop_gain_drift and loop_drift_mismatch |
| follower_vds_min_mv | least drain-source voltage of the input follower over the run |

A .dc sweep of TEMP does reach the kit's OSDI models. Sample 3 at tt, run again by hand with the same seed at a fixed .temp of 0 C and then of 70 C, gave the same currents to six digits as the swept run (circuits of 4542cbf):

| Point | Swept run, seed 3 | Fixed .temp, seed 3 |
|---|---|---|
| 0 C, 0.1 V | I_d 1.15486 uA, I_in / 4 0.122013 uA | 1.15486 uA, 0.122013 uA |
| 0 C, 0.4 V | 1.15486 uA, 0.491248 uA | 1.15486 uA, 0.491248 uA |
| 70 C, 0.1 V | 1.13995 uA, 0.122239 uA | 1.13995 uA, 0.122239 uA |
| 70 C, 0.4 V | 1.13995 uA, 0.489377 uA | 1.13995 uA, 0.489377 uA |

Both temperatures of a sample come from one netlist, parsed once, so they share one mismatch draw, and each matches the seed's own draw at its temperature. A run takes about 2.5 CPU-s with its post (twelve runs in 30.5 CPU-s at ss_cold).

## Results at the corners

Each corner runs at both supply ends, and each run holds 0 C and 70 C, so the corner's own temperature does not enter. Before is the circuits of commit 4542cbf and after those of commit f548e6a, both with the bench and post of commit 3e20b2d, from `signoff sim signoff/kevco_loop.toml loop_balance --corner CORNER`. The loop mode's blocks and the core's mirror run from their schematics, and the bias, op-amp and V-I converter from their merged extractions.

| Corner | VDD | Gain error 0 C / 70 C, before | After | Linearity, before | After | Drift, before | After |
|---|---|---|---|---|---|---|---|
| tt | 1.08 V | -0.051 / -0.020 % | -0.036 / -0.050 % | 0.0138 % | 0.0049 % | +4.3 ppm/K | -1.9 ppm/K |
| tt | 1.32 V | +0.057 / +0.086 % | +0.006 / -0.007 % | 0.0176 % | 0.0059 % | +4.1 ppm/K | -1.8 ppm/K |
| ss_cold | 1.08 V | -0.117 / -0.080 % | -0.040 / -0.039 % | 0.0114 % | 0.0049 % | +5.2 ppm/K | +0.1 ppm/K |
| ss_cold | 1.32 V | +0.004 / +0.035 % | +0.007 / +0.008 % | 0.0155 % | 0.0063 % | +4.5 ppm/K | +0.1 ppm/K |
| ff_hot | 1.08 V | +0.003 / +0.019 % | -0.070 / -0.139 % | 0.0139 % | 0.0051 % | +2.3 ppm/K | -9.9 ppm/K |
| ff_hot | 1.32 V | +0.100 / +0.119 % | -0.034 / -0.100 % | 0.0167 % | 0.0058 % | +2.6 ppm/K | -9.3 ppm/K |
| ss_cold_bcs | 1.08 V | -0.131 / -0.101 % | -0.047 / -0.049 % | 0.0098 % | 0.0042 % | +4.2 ppm/K | -0.3 ppm/K |
| ss_cold_bcs | 1.32 V | -0.016 / +0.005 % | -0.002 / -0.006 % | 0.0133 % | 0.0052 % | +3.1 ppm/K | -0.6 ppm/K |
| ff_hot_wcs | 1.08 V | +0.026 / +0.050 % | -0.060 / -0.131 % | 0.0148 % | 0.0058 % | +3.5 ppm/K | -10.1 ppm/K |
| ff_hot_wcs | 1.32 V | +0.127 / +0.157 % | -0.024 / -0.089 % | 0.0176 % | 0.0066 % | +4.4 ppm/K | -9.3 ppm/K |

Every corner and end meets loop_gain_error (1%), loop_dc_linearity (0.1% of span) and loop_gain_drift (50 ppm/K) before and after. The nominal drift at the fast corners rose from about 3 to about 10 ppm/K, because the long sink mirror sits closer to triode at 70 C.

## Mismatch samples

The ten fixed-seed samples run at tt process and 1.2 V, each holding 0 C and 70 C, from the same commands at `--corner tt`.

| Sample | Gain 0 C, before | Gain 70 C, before | Drift, before | Linearity, before | Gain 0 C, after | Gain 70 C, after | Drift, after | Linearity, after |
|---|---|---|---|---|---|---|---|---|
| 1 | 1.0180 | 1.0151 | -41.2 ppm/K | 0.073 % | 1.0071 | 1.0064 | -9.9 ppm/K | 0.021 % |
| 2 | 1.0346 | 1.0313 | -45.4 ppm/K | 0.085 % | 1.0060 | 1.0066 | +8.5 ppm/K | 0.010 % |
| 3 | 0.9594 | 0.9664 | +103.6 ppm/K | 0.132 % | 0.9833 | 0.9845 | +17.8 ppm/K | 0.003 % |
| 4 | 1.0221 | 1.0192 | -39.7 ppm/K | 0.072 % | 0.9920 | 0.9925 | +6.9 ppm/K | 0.019 % |
| 5 | 1.0231 | 1.0197 | -47.1 ppm/K | 0.082 % | 1.0086 | 1.0082 | -6.3 ppm/K | 0.015 % |
| 6 | 1.0339 | 1.0296 | -59.7 ppm/K | 0.127 % | 1.0014 | 1.0010 | -4.8 ppm/K | 0.007 % |
| 7 | 0.9767 | 0.9806 | +57.1 ppm/K | 0.082 % | 1.0016 | 1.0013 | -4.4 ppm/K | 0.001 % |
| 8 | 0.9995 | 1.0024 | +41.3 ppm/K | 0.086 % | 0.9945 | 0.9957 | +17.6 ppm/K | 0.020 % |
| 9 | 0.9580 | 0.9642 | +91.8 ppm/K | 0.108 % | 0.9925 | 0.9931 | +9.2 ppm/K | 0.015 % |
| 10 | 1.0360 | 1.0285 | -103.2 ppm/K | 0.185 % | 0.9991 | 0.9982 | -13.1 ppm/K | 0.040 % |

Before, five samples missed loop_drift_mismatch (50 ppm/K) and four missed loop_dc_linearity_mismatch (0.1% of span). After, the worst drift is 17.8 ppm/K (sample 3) and the worst linearity 0.040% of span (sample 10). The sigma of the gain over the samples fell from 3.08% to 0.80% at 0 C and from 2.61% to 0.75% at 70 C, and the offset's sigma from 2.97 mV to 1.82 mV. What remains of the gain spread changes little with temperature, since it comes from terms such as the DAC op-amp's offset against 0.1875 VDD, so you must still calibrate the gain at the channel's own supply.

## Other rows after the sizing

| Row | Run | Figure |
|---|---|---|
| loop_startup_dac, loop_startup_copy | `signoff sim signoff/kevco_loop.toml loop_startup --corner ss_cold` at f548e6a | 0.0001%, 0.1984% (at most 5%) |
| loop_startup_dac, loop_startup_copy | the same with `--corner ff_hot` | 0.0007%, 0.19% |
| loop_opamp_pm_shorted, loop_opamp_pm_integrating | `signoff sim signoff/kevco_loop.toml loop_opamp_ac --corner CORNER` at the five corners at f548e6a | 113.1 to 122.4 deg (at least 45 deg) |
