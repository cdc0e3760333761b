# Mirror dead state after a supply ramp

The mirror biases its cascode gate PC from a quarter copy of the input current. XM8, a pMOS with its gate on PB and no cascode, feeds the nMOS diode XM9, and XM6 copies that current into the pMOS diode XM7 at PC. Because XM8 has no cascode, it conducts whenever PB lies below VDD, and so also in the zero state that a supply ramp leaves behind.

## Symptom

The first mirror took the gate of XM6 from NB. You can see its dead state with the startup_core bench, which ramps bias, op-amp, V-I and core from a zero supply with no operating point. On a temporary copy of the project that held the mirror of commit e882d53, `signoff sim signoff/kevco.toml startup_core --corner CORNER --at tramp=1e-5,1e-3 --at vin=0.1,0.4` printed no figure at tt with the 10 us ramp, and none at ss_cold with either ramp, because FM never rose after EN. The chain was still at these voltages when the run ended, 60 us after the ramp:

| Corner | Ramp | VIN | PB | PC | SRC | GATE | Follower current | FM rising edges |
|---|---|---|---|---|---|---|---|---|
| tt | 10 us | 0.1 V | 12.7 mV | 1.107 V | 12.6 mV | 1.199 V | 50 nA | 0 |
| tt | 10 us | 0.4 V | 12.7 mV | 1.107 V | 12.6 mV | 1.199 V | 50 nA | 0 |
| ss_cold | 10 us | 0.1 V | 2.6 mV | 0.966 V | 2.6 mV | 1.080 V | 10 nA | 0 |
| ss_cold | 10 us | 0.4 V | 2.6 mV | 0.965 V | 2.6 mV | 1.080 V | 10 nA | 0 |
| ss_cold | 1 ms | 0.1 V | 2.6 mV | 0.955 V | 2.6 mV | 1.080 V | 10 nA | 0 |
| ss_cold | 1 ms | 0.4 V | 2.6 mV | 0.954 V | 2.6 mV | 1.080 V | 10 nA | 0 |

The same mirror started at tt with the 1 ms ramp (settle_us 0 at both inputs) and at ff_hot with both ramps (settle_us 9.12 and 11.93 at 0.1 and 0.4 V with the 10 us ramp, 0 with the 1 ms ramp).

## Cause

In the zero state PB is near VSS, so XM1 and XM3 are on, but their cascodes XM2 and XM4 are gated by PC. Only XM6 pulls PC down, and its gate NB was set by XM5 from the current of XM4. With PC near VDD no cascode conducts, so NB stays at VSS, XM6 stays off and PC stays up. The follower then finds no current at its drain, and the op-amp drives GATE to VDD while SRC stays near VSS. Only leakage pulls PC down. At ff_hot it does so within the run, and at tt the 1 ms ramp gives it enough time, but at ss_cold it does not.

## Fix

XM8 (w = 6 um, l = 4 um, a quarter of XM1) feeds XM9 (w = 1 um, l = 4 um), and XM6 takes its gate from XM9 instead of NB. In the zero state XM8 is fully on, XM6 pulls PC down, and the cascodes conduct. No current path in the mirror now depends on PC alone.

The same command on the project gives these settle_us figures against the limit of 50 us:

| Corner | 10 us, 0.1 V | 10 us, 0.4 V | 1 ms, 0.1 V | 1 ms, 0.4 V |
|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0 |
| ss_cold | 0.937 | 2.0547 | 0 | 0 |
| ff_hot | 0 | 0 | 0 | 0 |

FM rose at least twice within 50 us of EN in every run, the first time 1.4 to 2.0 us after EN at 0.4 V and 5.7 to 6.1 us after it at 0.1 V. The follower current already lies in its band when the ramp ends, except at ss_cold with the 10 us ramp. Each run took 12 to 44 CPU-s (the user time of ngspice on a copy of each run's deck), the most with the 1 ms ramp at 0.4 V.

The new path carries more current than the old one, because XM8 sees about 0.8 V more VSD than XM1, and XM6 more VDS than XM9. A hand .op of the chain with EN low at tt gives 0.17 to 0.58 uA into PC over 0.1 to 0.4 V, against 0.12 to 0.42 uA before. PC falls by 23 to 35 mV, so XM1 has 0.106 V of VSD at 0.1 V and 0.156 V at 0.4 V, against 0.087 V and 0.126 V before. That moves the transfer a little. With the oscillator sweep of commit e882d53, `signoff sim signoff/kevco.toml osc_sweep --corner CORNER --samples 0 --at vdd=VDD --at temp=TEMP -j 1` gives:

| Case | Mirror | lin_pct | f_hi_khz | span_khz |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | PC from NB | 0.1931 | 252.53 | 190.24 |
| tt, 1.2 V, 27 C | PC from XM8 | 0.2787 | 254.12 | 191.77 |
| ff_hot, 1.08 V, 70 C | PC from NB | 0.5743 | 344.33 | 262.51 |
| ff_hot, 1.08 V, 70 C | PC from XM8 | 0.6680 | 346.58 | 264.70 |

The linearity stays within the specification's 1% limit, and at ff_hot, 1.08 V, 70 C it was already above the 0.5% stretch goal with the first mirror.
