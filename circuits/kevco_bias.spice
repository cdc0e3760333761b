* KEVCO bias reference

.subckt kevco_bias VDD VSS NBIAS PBIAS PD PDN

* pMOS mirror
XM3 NBIAS PBIAS VDD VDD sg13_lv_pmos w=8u l=4u ng=2 $ gm/ID 19; L = 4 um holds the copy error from the VSD difference near 2%
XM4 PBIAS PBIAS VDD VDD sg13_lv_pmos w=8u l=4u ng=2 $ gm/ID 19; diode, matched to XM3

* nMOS pair, K = 4
XM1 NBIAS NBIAS VSS VSS sg13_lv_nmos w=20u l=8u ng=2 $ gm/ID 27; weak inversion for the PTAT drop, L = 8 um like the NBIAS copies
XM2A PBIAS NBIAS NR VSS sg13_lv_nmos w=20u l=8u ng=2 $ gm/ID 31; unit matched to XM1
XM2B PBIAS NBIAS NR VSS sg13_lv_nmos w=20u l=8u ng=2 $ gm/ID 31; unit matched to XM1
XM2C PBIAS NBIAS NR VSS sg13_lv_nmos w=20u l=8u ng=2 $ gm/ID 31; unit matched to XM1
XM2D PBIAS NBIAS NR VSS sg13_lv_nmos w=20u l=8u ng=2 $ gm/ID 31; unit matched to XM1

* Degeneration
* The drop across R is 1.35 to 1.55 UT ln(K) rather than UT ln(K), because XM1 is at the edge of
* moderate inversion and XM2 sees 0.6 V more VDS, so R is 114 kohm for 0.46 uA a branch at tt.
XR1 NR R1 VSS rppd w=1u l=110u b=0
XR2 R1 R2 VSS rppd w=1u l=110u b=0
XR3 R2 R3 VSS rppd w=1u l=110u b=0
XR4 R3 RF VSS rppd w=1u l=110u b=0

* Power-down
* Gates at VSS do not stop XM2, whose 80 um at L = 8 um would leak 22 nA at tt and 240 nA at
* ff_hot from PBIAS, so XMF opens the string's foot. XM2's sources then float up and cut it off.
XMF RF PDN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ about 0.4 kohm on at ss_cold, 0.4% of R; off it leaks under 3 nA at ff_hot
XMD NBIAS PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ holds NBIAS at VSS; off it takes under 0.1% of XM1's current at ff_hot
XMU PBIAS PDN VDD VDD sg13_lv_pmos w=1u l=0.25u $ holds PBIAS at VDD against leakage alone; off it adds 0.24 nA to XM4 at ff_hot

* Start-up leg
* XCS holds SU low through the supply ramp, so XMS1 injects into NBIAS until the mirror conducts
* and XMS2 lifts SU to VDD. If the mirror stops, the leakage of XMS3 pulls SU down again over
* milliseconds, far enough for XMS1 to inject at least 0.3 uA at every corner. While PD is high,
* XMS4 opens XMS1's source and XMS5 empties XCS, so the leg fires again when PD falls.
XMS1 NBIAS SU SH VDD sg13_lv_pmos w=1u l=2u ng=1 $ gm/ID 3 to 15 while injecting; pMOS so that its off current at ff_hot stays near 50 pA
XMS2 SU PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1 $ gm/ID 19 in saturation; one eighth of XM4 lifts SU within a few us
XMS3 SU VSS VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 $ off; its leakage, 3 nA at ff_hot, and that of XMS5 are the leg's only current once running
XMS4 SH PD VDD VDD sg13_lv_pmos w=1u l=0.25u $ header, under 50 mV while XMS1 injects at ff_hot; 0.24 nA off at ff_hot
XMS5 SU PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ clears XCS in nanoseconds; off it leaks about 1 nA at ff_hot against the 60 to 80 nA of XMS2
XCS SU VSS cap_cmim w=8u l=8u
.ends kevco_bias
