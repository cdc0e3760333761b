* KEVCO op-amp

.subckt kevco_opamp VDD VSS INP INN OUT NBIAS PD PDN

* Bias copy
* XMB3 drops one VSG under PB, so that XMB1 sees a VDS close to that of the NBIAS diode. With its
* drain at PB the copy came out 34% high at tt, because the nMOS output conductance is large.
XMB1 COPY NBIAS VSS VSS sg13_lv_nmos w=20u l=8u ng=2 $ gm/ID 26; same size as the NBIAS diode of kevco_bias for a 1:1 copy
XMB2 PB PB VDD VDD sg13_lv_pmos w=10u l=4u ng=2 $ gm/ID 19; unit pMOS diode for the tail and the output source
XMB3 PB2 PB2 PB PB sg13_lv_pmos w=10u l=4u ng=2 $ gm/ID 19; level shift only, body tied to its source

* Power-down
* XMB1 would leak about 5 nA at tt and 60 nA at ff_hot with NBIAS at VSS, because long nMOS leak more
* than short ones, so XMS opens its path. XMS sits at the drain, where its drop acts only through
* XMB1's output conductance. With PD high the op-amp draws 0.09 nA at tt and 2.0 nA at ff_hot.
XMS PB2 PDN COPY VSS sg13_lv_nmos w=1u l=0.13u $ drops 0.7 to 2.9 mV, so the op-amp's current moves by under 0.2%; short, so it leaks only 1.3 nA off at ff_hot
XMU PB PDN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ turns XM5 and XM7 off, PB within 10 mV of VDD in 9 ns at ss_cold; off it adds 0.5 nA to PB at ff_hot
XMD OUT PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ holds OUT at VSS, so the follower is off; adds 0.5 fF to OUT and leaks 0.6 nA off at ff_hot

* Input pair and mirror load
XM5 TAIL PB VDD VDD sg13_lv_pmos w=10u l=4u ng=2 $ gm/ID 19; 0.55 uA tail at tt, VSD,sat near 0.1 V for the 0.4 V common mode at ss_cold
XM1 D1 INN TAIL TAIL sg13_lv_pmos w=8u l=2u ng=2 $ gm/ID 25; weak inversion keeps VSG near 0.4 V at ss_cold, body tied to TAIL
XM2 D2 INP TAIL TAIL sg13_lv_pmos w=8u l=2u ng=2 $ gm/ID 25; matched to XM1
XM3 D1 D1 VSS VSS sg13_lv_nmos w=4u l=8u ng=1 $ gm/ID 21; L = 8 um because the nMOS output resistance barely grows with L
XM4 D2 D1 VSS VSS sg13_lv_nmos w=4u l=8u ng=1 $ gm/ID 21; matched to XM3

* Output stage
XM6 OUT D2 VSS VSS sg13_lv_nmos w=16u l=8u ng=4 $ gm/ID 21; four times XM4 so that D2 sits at the XM3 gate voltage
XM7 OUT PB VDD VDD sg13_lv_pmos w=20u l=4u ng=4 $ gm/ID 19; two units of XMB2 give 1.1 uA and keep 0.36 V of VSD at 0.4 V input at ss_cold

* Miller compensation
XRZ D2 CZ VSS rppd w=0.5u l=80u b=0
XCC CZ OUT cap_cmim w=48u l=48u
.ends kevco_opamp
