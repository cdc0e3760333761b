# The core mirror's input pole in the loop margin

kevco_gm's drain current reaches the ring through the core mirror's input diode. PB carries the gates of XM1, XM3, XM8 and the five ring sources, 7.25 units of 24 um by 4 um, and only the diode's gm drives it, so the ring's source current lags the control current by a pole of PB. The sink current lags once more, because it comes through XM3, XM4 and the NB diode that the five sinks copy. K_ring is a DC slope of the core's f(I), and the loop's .ac stops at LFS, so the loop gain of the first cut left both poles out.

## The bench

The loop_dynamics bench now makes a fourth block run. benches/core_input.sp feeds the held core's IIN with the balance current that the slope run found, as a bench current with an AC part drawn from IIN, and loads IIN with the same 30 fF as benches/core_current.sp, so that K_ring and the transfer come from one netlist and one source. An .ac from 10 Hz to 100 MHz gives v(PB) and v(NB) per ampere.

The transfer of the ring's speed is taken as the mean of the two copies, H(f) = (v(PB)(f) / v(PB)(f0) + v(NB)(f) / v(NB)(f0)) / 2, with f0 the sweep's lowest frequency. A stage's rise takes its time from the source current and its fall from the sink current, and the two are equal at the balance, so the period follows their mean to first order. H multiplies Z(f) ahead of the clock's images, since it stands between LFS and the ring's frequency. The bench prints the frequency at which v(PB)'s phase reaches -45 degrees as mirror_pole_khz, and H's phase lag at the unity-gain frequency as mirror_lag_deg. Its log also gives PB's 1 / gm, the capacitance that the pole implies, the -45 degree point of NB and that of H, and the margin without H.

The ring is held (EN low) for the .ac. Each ring source and sink then sits in triode at zero VDS, which is also where every stage spends the time between its own edges in the running ring, so the held ring loads PB and NB as the running one does outside its edges. This follows from the circuit and was not checked in a transient.

The bench fails when the core_input log holds fewer than 20 lines mirror_input, when a line does not read as five numbers, when the frequencies do not rise, when the sweep does not cover Z's, or when PB does not fall and NB does not rise by 10 kohm to 10 Mohm per ampere at the lowest frequency.

## Results

Every figure below is from `signoff sim signoff/kevco_loop.toml loop_dynamics --corner CORNER -j 1` at commit 4bee8d4, on the merged extraction of all seven blocks with the kit's model. The figures before are signoff's record of the CI rehearsal of commit 764289f.

| Corner | VIN | Margin before | Margin | f_u before | f_u | PB pole | Lag at f_u | Overshoot before | Overshoot |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1 V | 74.18 deg | 71.96 deg | 17.08 kHz | 17.08 kHz | 451.8 kHz | 2.22 deg | 0.0009 % | 0.0033 % |
| tt | 0.4 V | 69.88 deg | 68.44 deg | 21.85 kHz | 21.84 kHz | 951.7 kHz | 1.44 deg | 0.0371 % | 0.2341 % |
| ss_cold | 0.1 V | 74.89 deg | 73.24 deg | 13.61 kHz | 13.61 kHz | 479.7 kHz | 1.64 deg | 0.0009 % | 0.003 % |
| ss_cold | 0.4 V | 71.86 deg | 70.85 deg | 16.42 kHz | 16.42 kHz | 1016.0 kHz | 1.01 deg | 0.0011 % | 0.011 % |
| ff_hot | 0.1 V | 73.30 deg | 70.26 deg | 21.30 kHz | 21.29 kHz | 412.9 kHz | 3.05 deg | 0.0095 % | 0.0114 % |
| ff_hot | 0.4 V | 67.85 deg | 65.81 deg | 28.43 kHz | 28.42 kHz | 876.3 kHz | 2.04 deg | 0.3331 % | 1.198 % |
| ss_cold_bcs | 0.1 V | 67.03 deg | 63.50 deg | 26.48 kHz | 26.47 kHz | 431.6 kHz | 3.53 deg | 0.8761 % | 3.025 % |
| ss_cold_bcs | 0.4 V | 60.29 deg | 57.96 deg | 34.51 kHz | 34.50 kHz | 910.4 kHz | 2.34 deg | 6.265 % | 8.758 % |
| ff_hot_wcs | 0.1 V | 79.29 deg | 77.87 deg | 10.96 kHz | 10.96 kHz | 458.9 kHz | 1.42 deg | 0.0106 % | 0.0122 % |
| ff_hot_wcs | 0.4 V | 76.67 deg | 75.78 deg | 13.71 kHz | 13.71 kHz | 972.6 kHz | 0.89 deg | 0.0015 % | 0.0026 % |

The mirror's input costs 0.9 to 3.5 degrees, most at the low input end of ss_cold_bcs, where the balance current is least (0.370 uA) and f_u is high. The least margin is now 57.96 degrees at ss_cold_bcs and 0.4 V, against 45. The unity-gain frequency moves by under 0.1%, so the band of 10 to 40 kHz is not affected. The overshoot of a bare step of I_in / 4 rises with the lost phase. Through the sensor's 20 us pole it stays under 0.02%.

The pole follows the diode's gm, so it scales roughly with the balance current. PB's capacitance from 1 / (2 pi f gm) reads 3.8 to 4.0 pF at 0.1 V and 5.1 to 5.4 pF at 0.4 V, where the gates are further in strong inversion. An estimate of 0.6 to 1.1 MHz from the gate area was high at the low input end.

The new run costs 0.4 to 0.5 CPU-s of ngspice. Side by side at tt and 0.4 V, one after the other on this machine (`signoff sim signoff/kevco_loop.toml loop_dynamics --corner tt --at vin=0.4 -j 1`), the whole bench took 42.7 CPU-s at commit c720dcc and 44.9 CPU-s at commit 4bee8d4, of which ngspice took 35.6 and 36.7 CPU-s.

## The current drawn from IIN inside the loop block

The first cut of this bench drew the AC current from IIN inside benches/loop_response.sp, at the operating point that kevco_gm sets. There v(PB) showed a phase lag of 0.014 degrees at 10 Hz that fell to 0.007 degrees at 30 Hz before the pole's lag took over, and the transfer then carried a slow tail into the predicted step (0.034% above its final value for 3000 clocks at tt and 0.1 V). The core alone showed no such term (its lag rises as f from 10 Hz), so the term came from the loop block around IIN, not from the mirror. Its cause was not pinned down further, and the hold of the held-open loop, which the running loop does not have, is the likely one. The .ac therefore runs on the core alone, with the same bench current as the slope run.
