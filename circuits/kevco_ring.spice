* KEVCO current-starved ring oscillator

.subckt kevco_ring VDD VSS PB PC NB EN OUT

* Each source has 2.6 kohm of rppd degeneration that the mirror input lacks, so the copy falls by
* about 4% from 0.5 to 2 uA. This cancels the rise of frequency over current that comes from the
* switch thresholds and keeps the transfer within 0.2% of a line at tt.

* stage 1, held high while EN is low
XR1 VDD t1 VSS rppd w=1u l=10u b=0
XP1 s1 PB t1 VDD sg13_lv_pmos w=24u l=4u ng=4 $ gm/ID 17 at 2 uA; 1:1 copy of the mirror input
XQ1 c1 PC s1 VDD sg13_lv_pmos w=24u l=2u ng=4 $ gm/ID 21; cascode, flat current up to 1.0 V on the stage output
XU1 n1 n5 c1 VDD sg13_lv_pmos w=1u l=0.5u $ switch, no bias point; small gate to load the previous stage lightly
XD1 n1 n5 e1 VSS sg13_lv_nmos w=1u l=0.5u $ switch, no bias point; small gate to load the previous stage lightly
XE1 e1 EN d1 VSS sg13_lv_nmos w=1u l=0.13u $ enable switch, no bias point; minimum length so that it adds no drop
XH1 n1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ hold pull-up, no bias point; off while EN is high
XN1 d1 NB VSS VSS sg13_lv_nmos w=4u l=4u $ gm/ID 15 at 2 uA; 1:1 copy of the mirror nMOS diode
XC1 n1 VSS cap_cmim w=27.4u l=27.4u

* stage 2
XR2 VDD t2 VSS rppd w=1u l=10u b=0
XP2 s2 PB t2 VDD sg13_lv_pmos w=24u l=4u ng=4 $ gm/ID 17 at 2 uA; 1:1 copy of the mirror input
XQ2 c2 PC s2 VDD sg13_lv_pmos w=24u l=2u ng=4 $ gm/ID 21; cascode, flat current up to 1.0 V on the stage output
XU2 n2 n1 c2 VDD sg13_lv_pmos w=1u l=0.5u $ switch, no bias point; small gate to load the previous stage lightly
XD2 n2 n1 d2 VSS sg13_lv_nmos w=1u l=0.5u $ switch, no bias point; small gate to load the previous stage lightly
XN2 d2 NB VSS VSS sg13_lv_nmos w=4u l=4u $ gm/ID 15 at 2 uA; 1:1 copy of the mirror nMOS diode
XC2 n2 VSS cap_cmim w=27.4u l=27.4u

* stage 3
XR3 VDD t3 VSS rppd w=1u l=10u b=0
XP3 s3 PB t3 VDD sg13_lv_pmos w=24u l=4u ng=4 $ gm/ID 17 at 2 uA; 1:1 copy of the mirror input
XQ3 c3 PC s3 VDD sg13_lv_pmos w=24u l=2u ng=4 $ gm/ID 21; cascode, flat current up to 1.0 V on the stage output
XU3 n3 n2 c3 VDD sg13_lv_pmos w=1u l=0.5u $ switch, no bias point; small gate to load the previous stage lightly
XD3 n3 n2 d3 VSS sg13_lv_nmos w=1u l=0.5u $ switch, no bias point; small gate to load the previous stage lightly
XN3 d3 NB VSS VSS sg13_lv_nmos w=4u l=4u $ gm/ID 15 at 2 uA; 1:1 copy of the mirror nMOS diode
XC3 n3 VSS cap_cmim w=27.4u l=27.4u

* stage 4, drives OUT
XR4 VDD t4 VSS rppd w=1u l=10u b=0
XP4 s4 PB t4 VDD sg13_lv_pmos w=24u l=4u ng=4 $ gm/ID 17 at 2 uA; 1:1 copy of the mirror input
XQ4 c4 PC s4 VDD sg13_lv_pmos w=24u l=2u ng=4 $ gm/ID 21; cascode, flat current up to 1.0 V on the stage output
XU4 OUT n3 c4 VDD sg13_lv_pmos w=1u l=0.5u $ switch, no bias point; small gate to load the previous stage lightly
XD4 OUT n3 d4 VSS sg13_lv_nmos w=1u l=0.5u $ switch, no bias point; small gate to load the previous stage lightly
XN4 d4 NB VSS VSS sg13_lv_nmos w=4u l=4u $ gm/ID 15 at 2 uA; 1:1 copy of the mirror nMOS diode
XC4 OUT VSS cap_cmim w=27.4u l=27.4u

* stage 5
XR5 VDD t5 VSS rppd w=1u l=10u b=0
XP5 s5 PB t5 VDD sg13_lv_pmos w=24u l=4u ng=4 $ gm/ID 17 at 2 uA; 1:1 copy of the mirror input
XQ5 c5 PC s5 VDD sg13_lv_pmos w=24u l=2u ng=4 $ gm/ID 21; cascode, flat current up to 1.0 V on the stage output
XU5 n5 OUT c5 VDD sg13_lv_pmos w=1u l=0.5u $ switch, no bias point; small gate to load the previous stage lightly
XD5 n5 OUT d5 VSS sg13_lv_nmos w=1u l=0.5u $ switch, no bias point; small gate to load the previous stage lightly
XN5 d5 NB VSS VSS sg13_lv_nmos w=4u l=4u $ gm/ID 15 at 2 uA; 1:1 copy of the mirror nMOS diode
XC5 n5 VSS cap_cmim w=27.4u l=27.4u
.ends kevco_ring
