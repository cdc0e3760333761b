# Control-current noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the model's noise comes from benches/control_noise.sp. That deck holds the ring with EN low, senses the follower's drain current through a 0 V source and a 1 V/A CCVS, and integrates the .noise output from 4 Hz (the lowest bin of a 2^18-clock record) to 1 kHz. The model spreads the same in-band power as white noise over the clock's Nyquist band, and refers it to the input through the V-I transconductance that the same run gives. The figure is an estimate, because the running ring's own noise and its cyclostationary folding are not in it.

Before relying on the kit's rppd for thermal noise, a .noise run of the V-I's eight 25 kohm rppd segments alone (198 kohm at tt, 0.25 V across them) was made with the kit's build. It gave 0.290 pA/rtHz from 1 kHz to 10 kHz, against sqrt(4 k T / R) = 0.288 pA/rtHz, so the kit's rppd does make thermal noise.

With the ring held, `python3 -c "from kevco import model; ..."` runs of the deck on the extracted core gave these in-band figures:

| Corner | Control current | Transconductance | In-band noise (4 Hz to 1 kHz) | Density at 4 Hz | Density at 1 kHz |
|---|---|---|---|---|---|
| tt | 1.263 uA | 5.051 uA/V | 106.1 pA rms | 22.2 pA/rtHz | 1.71 pA/rtHz |
| ss_cold | 1.153 uA | 4.613 uA/V | 95.3 pA rms | 19.9 pA/rtHz | 1.54 pA/rtHz |
| ff_hot | 1.392 uA | 5.566 uA/V | 121.6 pA rms | 25.4 pA/rtHz | 1.95 pA/rtHz |

Flicker noise dominates the band. Referred to the input, 106 pA rms is 21 uV rms, which alone would limit the SNR with the full-span sine to about 74 dB. With the op-amp's input pair left at the kit's default size (0.15 um by 0.13 um, the planted fault tests/faults/opamp_pair_default_size.patch), the same run gave 3.26 nA rms at tt, and `signoff sim signoff/kevco.toml snr --corner ss_cold` on a copy with the fault gave 45.63 dB.
