* KEVCO loop filter and mode switch

.subckt kevco_loop VDD VSS DRN IIN SUM LFS RUN LOOP NBIAS PDN

* Mode switch
* XS1 opens in the loop mode and in power-down, so that the follower's leakage at DRN does not
* reach the core's mirror, which copies it about 2.5 times.
XS1 IIN SWITCH DRN IIN sg13_lv_pmos w=16u l=0.13u ng=2 $ switch, no bias point; 2.5 mV at 2.2 uA at ss_cold, body at the mirror side
XI1 LOOPN LOOP VDD VDD sg13_lv_pmos w=0.5u l=0.5u $ logic, no bias point
XI2 LOOPN LOOP VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ logic, no bias point; minimum size, since the nMOS leaks several nA/um at ff_hot

* Switch gate, NAND of LOOPN and PDN
XI3 SWITCH LOOPN VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ logic, no bias point; narrowest contacted pMOS, drives only the gate of XS1
XI4 SWITCH PDN VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ logic, no bias point; as XI3
XI5 SWITCH LOOPN STACK VSS sg13_lv_nmos w=0.15u l=0.13u $ logic, no bias point; minimum size, since one of the pair leaks at VGS = 0 whenever SWITCH is high
XI6 STACK PDN VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ logic, no bias point; as XI5

* Input diode and 4:1 copy
* In the open mode PB sits at VDD and XD1 is open, so that DRN sees no leakage from the
* diode's 60 um of gate width, which would be taken from the core's input current.
XD1 PB LOOP DRN VSS sg13_lv_nmos w=1u l=0.13u $ switch, no bias point; closes the diode, carries gate current only
XD2 PB LOOP VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ switch, no bias point
XL1 X1 PB VDD VDD sg13_lv_pmos w=48u l=8u ng=8 $ gm/ID 16.7 at 2.02 uA; W/L 6 as XM1 of kevco_mirror, so DRN sits where the core input does, and four units of XL3
XL2 DRN PC X1 VDD sg13_lv_pmos w=24u l=2u ng=4 $ gm/ID 21; same as XM2 of kevco_mirror
XL3 X3 PB VDD VDD sg13_lv_pmos w=12u l=8u ng=2 $ one unit of XL1 for I_in / 4; 96 um2 holds the ratio's sigma to 0.42% at gm/ID 16.7
XL4 NC PC X3 VDD sg13_lv_pmos w=6u l=2u ng=1 $ one finger of XL2, so X3 follows X1

* Cascode bias from a sixteenth of the current
* XB1 has no cascode, so it conducts as soon as the follower pulls DRN down.
XB1 NP PB VDD VDD sg13_lv_pmos w=1.5u l=4u ng=1 $ gm/ID 17 at 2 uA input; a quarter of XL3, I_in / 16
XB2 NP NP VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 $ gm/ID 17 at 0.14 uA; narrow for its off current at ff_hot
XB3 PC NP VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 $ copy of XB2, 0.16 uA from its larger VDS
XB4 PC PC VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 $ gm/ID 8 at 0.16 uA; leaves 0.10 to 0.18 V across XL1 over the inputs and corners

* Sink mirror to SUM
* A plain cascode, because the nMOS output conductance barely falls with L and SUM sits
* about half a volt above the diode.
XN1 NG NG VSS VSS sg13_lv_nmos w=6u l=48u ng=1 $ gm/ID 11.5 at 0.51 uA, 15 at 0.25 uA; 288 um2 holds the ratio's sigma to 0.49% at gm/ID 15, and W/L 1/8 keeps NG high enough to hold XN2 saturated at ff_hot
XN3 NC NC NG VSS sg13_lv_nmos w=2u l=4u ng=1 $ gm/ID 18; same VSB as XN4, so NX follows NG
XN2 NX NG VSS VSS sg13_lv_nmos w=6u l=48u ng=1 $ 1:1 copy of XN1
XN4 SUM NC NX VSS sg13_lv_nmos w=2u l=4u ng=1 $ cascode, matched to XN3

* 0.6 VDD reference
* XRD1 and XRD2 are drawn as 32 and 48 side-by-side segments of 71.875 um, written here as
* drawn, so that LVS compares like with like.
XRD1_01 VDD ra1 VSS rppd w=0.5u l=71.875u b=0 $ 1.2 Mohm; with XRD2 0.4 uA at tt
XRD1_02 ra1 ra2 VSS rppd w=0.5u l=71.875u b=0
XRD1_03 ra2 ra3 VSS rppd w=0.5u l=71.875u b=0
XRD1_04 ra3 ra4 VSS rppd w=0.5u l=71.875u b=0
XRD1_05 ra4 ra5 VSS rppd w=0.5u l=71.875u b=0
XRD1_06 ra5 ra6 VSS rppd w=0.5u l=71.875u b=0
XRD1_07 ra6 ra7 VSS rppd w=0.5u l=71.875u b=0
XRD1_08 ra7 ra8 VSS rppd w=0.5u l=71.875u b=0
XRD1_09 ra8 ra9 VSS rppd w=0.5u l=71.875u b=0
XRD1_10 ra9 ra10 VSS rppd w=0.5u l=71.875u b=0
XRD1_11 ra10 ra11 VSS rppd w=0.5u l=71.875u b=0
XRD1_12 ra11 ra12 VSS rppd w=0.5u l=71.875u b=0
XRD1_13 ra12 ra13 VSS rppd w=0.5u l=71.875u b=0
XRD1_14 ra13 ra14 VSS rppd w=0.5u l=71.875u b=0
XRD1_15 ra14 ra15 VSS rppd w=0.5u l=71.875u b=0
XRD1_16 ra15 ra16 VSS rppd w=0.5u l=71.875u b=0
XRD1_17 ra16 ra17 VSS rppd w=0.5u l=71.875u b=0
XRD1_18 ra17 ra18 VSS rppd w=0.5u l=71.875u b=0
XRD1_19 ra18 ra19 VSS rppd w=0.5u l=71.875u b=0
XRD1_20 ra19 ra20 VSS rppd w=0.5u l=71.875u b=0
XRD1_21 ra20 ra21 VSS rppd w=0.5u l=71.875u b=0
XRD1_22 ra21 ra22 VSS rppd w=0.5u l=71.875u b=0
XRD1_23 ra22 ra23 VSS rppd w=0.5u l=71.875u b=0
XRD1_24 ra23 ra24 VSS rppd w=0.5u l=71.875u b=0
XRD1_25 ra24 ra25 VSS rppd w=0.5u l=71.875u b=0
XRD1_26 ra25 ra26 VSS rppd w=0.5u l=71.875u b=0
XRD1_27 ra26 ra27 VSS rppd w=0.5u l=71.875u b=0
XRD1_28 ra27 ra28 VSS rppd w=0.5u l=71.875u b=0
XRD1_29 ra28 ra29 VSS rppd w=0.5u l=71.875u b=0
XRD1_30 ra29 ra30 VSS rppd w=0.5u l=71.875u b=0
XRD1_31 ra30 ra31 VSS rppd w=0.5u l=71.875u b=0
XRD1_32 ra31 REF VSS rppd w=0.5u l=71.875u b=0
XRD2_01 REF rb1 VSS rppd w=0.5u l=71.875u b=0 $ 1.8 Mohm
XRD2_02 rb1 rb2 VSS rppd w=0.5u l=71.875u b=0
XRD2_03 rb2 rb3 VSS rppd w=0.5u l=71.875u b=0
XRD2_04 rb3 rb4 VSS rppd w=0.5u l=71.875u b=0
XRD2_05 rb4 rb5 VSS rppd w=0.5u l=71.875u b=0
XRD2_06 rb5 rb6 VSS rppd w=0.5u l=71.875u b=0
XRD2_07 rb6 rb7 VSS rppd w=0.5u l=71.875u b=0
XRD2_08 rb7 rb8 VSS rppd w=0.5u l=71.875u b=0
XRD2_09 rb8 rb9 VSS rppd w=0.5u l=71.875u b=0
XRD2_10 rb9 rb10 VSS rppd w=0.5u l=71.875u b=0
XRD2_11 rb10 rb11 VSS rppd w=0.5u l=71.875u b=0
XRD2_12 rb11 rb12 VSS rppd w=0.5u l=71.875u b=0
XRD2_13 rb12 rb13 VSS rppd w=0.5u l=71.875u b=0
XRD2_14 rb13 rb14 VSS rppd w=0.5u l=71.875u b=0
XRD2_15 rb14 rb15 VSS rppd w=0.5u l=71.875u b=0
XRD2_16 rb15 rb16 VSS rppd w=0.5u l=71.875u b=0
XRD2_17 rb16 rb17 VSS rppd w=0.5u l=71.875u b=0
XRD2_18 rb17 rb18 VSS rppd w=0.5u l=71.875u b=0
XRD2_19 rb18 rb19 VSS rppd w=0.5u l=71.875u b=0
XRD2_20 rb19 rb20 VSS rppd w=0.5u l=71.875u b=0
XRD2_21 rb20 rb21 VSS rppd w=0.5u l=71.875u b=0
XRD2_22 rb21 rb22 VSS rppd w=0.5u l=71.875u b=0
XRD2_23 rb22 rb23 VSS rppd w=0.5u l=71.875u b=0
XRD2_24 rb23 rb24 VSS rppd w=0.5u l=71.875u b=0
XRD2_25 rb24 rb25 VSS rppd w=0.5u l=71.875u b=0
XRD2_26 rb25 rb26 VSS rppd w=0.5u l=71.875u b=0
XRD2_27 rb26 rb27 VSS rppd w=0.5u l=71.875u b=0
XRD2_28 rb27 rb28 VSS rppd w=0.5u l=71.875u b=0
XRD2_29 rb28 rb29 VSS rppd w=0.5u l=71.875u b=0
XRD2_30 rb29 rb30 VSS rppd w=0.5u l=71.875u b=0
XRD2_31 rb30 rb31 VSS rppd w=0.5u l=71.875u b=0
XRD2_32 rb31 rb32 VSS rppd w=0.5u l=71.875u b=0
XRD2_33 rb32 rb33 VSS rppd w=0.5u l=71.875u b=0
XRD2_34 rb33 rb34 VSS rppd w=0.5u l=71.875u b=0
XRD2_35 rb34 rb35 VSS rppd w=0.5u l=71.875u b=0
XRD2_36 rb35 rb36 VSS rppd w=0.5u l=71.875u b=0
XRD2_37 rb36 rb37 VSS rppd w=0.5u l=71.875u b=0
XRD2_38 rb37 rb38 VSS rppd w=0.5u l=71.875u b=0
XRD2_39 rb38 rb39 VSS rppd w=0.5u l=71.875u b=0
XRD2_40 rb39 rb40 VSS rppd w=0.5u l=71.875u b=0
XRD2_41 rb40 rb41 VSS rppd w=0.5u l=71.875u b=0
XRD2_42 rb41 rb42 VSS rppd w=0.5u l=71.875u b=0
XRD2_43 rb42 rb43 VSS rppd w=0.5u l=71.875u b=0
XRD2_44 rb43 rb44 VSS rppd w=0.5u l=71.875u b=0
XRD2_45 rb44 rb45 VSS rppd w=0.5u l=71.875u b=0
XRD2_46 rb45 rb46 VSS rppd w=0.5u l=71.875u b=0
XRD2_47 rb46 rb47 VSS rppd w=0.5u l=71.875u b=0
XRD2_48 rb47 LOW VSS rppd w=0.5u l=71.875u b=0
XLS LOW LOOP VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ switch, no bias point; under 1 mV for the divider and the tail, narrow for its off current

* Integrator op-amp
* XRI carries no current. It keeps SUM and the op-amp input apart, so that a loop-gain probe
* can be placed across it.
XRI SUM INN VSS rppd w=0.5u l=2u b=0 $ no current, so no drop and no noise
XA1 D1 INN TAIL VSS sg13_lv_nmos w=4u l=2u ng=1 $ gm/ID 32; nMOS pair for the 0.65 V common mode at ss_cold
XA2 D2 REF TAIL VSS sg13_lv_nmos w=4u l=2u ng=1 $ matched to XA1
XA3 D1 D1 VDD VDD sg13_lv_pmos w=1u l=2u ng=1 $ gm/ID 25 at 0.05 uA
XA4 D2 D1 VDD VDD sg13_lv_pmos w=1u l=2u ng=1 $ matched to XA3
XA7 TAIL NBIAS LOW VSS sg13_lv_nmos w=5u l=8u ng=1 $ gm/ID 28; a quarter of the NBIAS diode, 0.09 uA at tt
XA8 D2 LOOP VDD VDD sg13_lv_pmos w=0.5u l=0.5u $ switch, no bias point; holds XA5 off in the open mode
XCC D2 LF cap_cmim w=26u l=26u $ 1.0 pF Miller capacitor

* Push-pull output
* XA6 takes its gate from the pair's diode side, so its current rises as SUM rises above REF
* and the output can sink up to twice its current at rest.
XA5 LF D2 VDD VDD sg13_lv_pmos w=24u l=2u ng=4 $ gm/ID 20 at 2.5 uA; sources 3.2 uA when the output gives 1.5 uA
XA9 D3 D1 VDD VDD sg13_lv_pmos w=1u l=2u ng=1 $ copy of XA3
XA10 D3 D3 VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 $ gm/ID 23 at 0.05 uA; 4 um long, because DIBL sets the ratio to XA6
XA6 LF D3 VSS VSS sg13_lv_nmos w=10u l=4u ng=2 $ gm/ID 21; 20 times XA10 in W and 35 times in current from its larger VDS, 1.65 uA at rest at tt

* Integrating capacitor and reset
* C1 is drawn as two halves of 78 um by 39 um, because the kit's deck allows at most 5625 um2
* of MIM in one device (MIM.g).
XC1A SUM LF cap_cmim w=78u l=39u $ 9.1 pF in both halves puts the loop's unity-gain frequency at 10 kHz or more at ff_hot_wcs and 0.1 V, where K_ring and G_m are least; bottom plate on LF, so that its substrate capacitance does not load SUM
XC1B SUM LF cap_cmim w=78u l=39u $ second half of C1
XSH LF RUN SUM VDD sg13_lv_pmos w=1u l=0.13u $ switch, no bias point; shorts C1 while RUN is low
XPD LF LOOPN VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ switch, no bias point; holds LF at VSS in the open mode

* Smoothing pole
* XRS is drawn as 20 side-by-side segments of 71 um.
XRS_01 LF rs1 VSS rppd w=0.5u l=71u b=0 $ 720 kohm at tt
XRS_02 rs1 rs2 VSS rppd w=0.5u l=71u b=0
XRS_03 rs2 rs3 VSS rppd w=0.5u l=71u b=0
XRS_04 rs3 rs4 VSS rppd w=0.5u l=71u b=0
XRS_05 rs4 rs5 VSS rppd w=0.5u l=71u b=0
XRS_06 rs5 rs6 VSS rppd w=0.5u l=71u b=0
XRS_07 rs6 rs7 VSS rppd w=0.5u l=71u b=0
XRS_08 rs7 rs8 VSS rppd w=0.5u l=71u b=0
XRS_09 rs8 rs9 VSS rppd w=0.5u l=71u b=0
XRS_10 rs9 rs10 VSS rppd w=0.5u l=71u b=0
XRS_11 rs10 rs11 VSS rppd w=0.5u l=71u b=0
XRS_12 rs11 rs12 VSS rppd w=0.5u l=71u b=0
XRS_13 rs12 rs13 VSS rppd w=0.5u l=71u b=0
XRS_14 rs13 rs14 VSS rppd w=0.5u l=71u b=0
XRS_15 rs14 rs15 VSS rppd w=0.5u l=71u b=0
XRS_16 rs15 rs16 VSS rppd w=0.5u l=71u b=0
XRS_17 rs16 rs17 VSS rppd w=0.5u l=71u b=0
XRS_18 rs17 rs18 VSS rppd w=0.5u l=71u b=0
XRS_19 rs18 rs19 VSS rppd w=0.5u l=71u b=0
XRS_20 rs19 LFS VSS rppd w=0.5u l=71u b=0
XCS LFS VSS cap_cmim w=26u l=26u $ 1.02 pF, 201 kHz with XRS at tt
.ends kevco_loop
