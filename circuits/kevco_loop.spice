* KEVCO loop filter and mode switch

.subckt kevco_loop VDD VSS DRN IIN SUM LFS RUN LOOP NBIAS

* Mode switch
XS1 IIN LOOP DRN IIN sg13_lv_pmos w=16u l=0.13u ng=2 $ switch, no bias point; 2.5 mV at 2.2 uA at ss_cold, body at the mirror side
XI1 LOOPN LOOP VDD VDD sg13_lv_pmos w=0.5u l=0.5u $ logic, no bias point
XI2 LOOPN LOOP VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ logic, no bias point; minimum size, since the nMOS leaks several nA/um at ff_hot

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
XRD1 VDD REF VSS rppd w=0.5u l=2300u b=0 $ 1.2 Mohm; with XRD2 0.4 uA at tt
XRD2 REF LOW VSS rppd w=0.5u l=3450u b=0 $ 1.8 Mohm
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
XC1 SUM LF cap_cmim w=78u l=78u $ 9.1 pF puts the loop's unity-gain frequency at 10 kHz or more at ff_hot_wcs and 0.1 V, where K_ring and G_m are least; bottom plate on LF, so that its substrate capacitance does not load SUM
XSH LF RUN SUM VDD sg13_lv_pmos w=1u l=0.13u $ switch, no bias point; shorts C1 while RUN is low
XPD LF LOOPN VSS VSS sg13_lv_nmos w=0.5u l=0.5u $ switch, no bias point; holds LF at VSS in the open mode

* Smoothing pole
XRS LF LFS VSS rppd w=0.5u l=1420u b=0 $ 720 kohm at tt
XCS LFS VSS cap_cmim w=26u l=26u $ 1.02 pF, 201 kHz with XRS at tt
.ends kevco_loop
