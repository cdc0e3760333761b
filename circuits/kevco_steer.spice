* KEVCO DAC divider, copy and steering

.subckt kevco_steer VDD VSS SD SUM LOOP NBIAS SUPPLY REFERENCE DIODE

* Mode and bit complements
XIL1 loop_n LOOP VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter; static input
XIL2 loop_n LOOP VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum inverter; static input
XIS1 sd_n SD VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter; drives only the gate of XS1
XIS2 sd_n SD VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum inverter; drives only the gate of XS1

* Reference divider, 3/16 of VDD
* Sixteen equal segments of 389 um, thirteen above the tap and three below, as they are drawn. Each
* end's 70 ohm then scales with its segment, so the ends do not move the ratio.
XHD divider_top loop_n VDD VDD sg13_lv_pmos w=4u l=0.25u $ opens the divider in the open mode; on, it leaves the tap 0.02% low
XRU1 divider_top upper1 VSS rppd w=0.5u l=389u b=0 $ thirteen sixteenths above the tap, 2.6 Mohm; 3.2 Mohm in all keeps the divider at 0.45 uW at tt
XRU2 upper1 upper2 VSS rppd w=0.5u l=389u b=0
XRU3 upper2 upper3 VSS rppd w=0.5u l=389u b=0
XRU4 upper3 upper4 VSS rppd w=0.5u l=389u b=0
XRU5 upper4 upper5 VSS rppd w=0.5u l=389u b=0
XRU6 upper5 upper6 VSS rppd w=0.5u l=389u b=0
XRU7 upper6 upper7 VSS rppd w=0.5u l=389u b=0
XRU8 upper7 upper8 VSS rppd w=0.5u l=389u b=0
XRU9 upper8 upper9 VSS rppd w=0.5u l=389u b=0
XRU10 upper9 upper10 VSS rppd w=0.5u l=389u b=0
XRU11 upper10 upper11 VSS rppd w=0.5u l=389u b=0
XRU12 upper11 upper12 VSS rppd w=0.5u l=389u b=0
XRU13 upper12 REFERENCE VSS rppd w=0.5u l=389u b=0
XRL1 REFERENCE lower1 VSS rppd w=0.5u l=389u b=0 $ three sixteenths below the tap, 0.6 Mohm
XRL2 lower1 lower2 VSS rppd w=0.5u l=389u b=0
XRL3 lower2 VSS VSS rppd w=0.5u l=389u b=0

* Header
* The op-amp, the copy and the cascode bias run from a header. With its NBIAS pin at VSS the op-amp
* would still draw about 20 nA at tt, four copies of its NBIAS copy's leakage by the gm/ID table. The
* copy's gates rest near VSS in the open mode, where gate tunneling drew 16 nA into each of XM1 and
* XM3 at ff_hot while their sources sat at VDD.
XHA SUPPLY loop_n VDD VDD sg13_lv_pmos w=4u l=0.25u $ header for 4.6 uA at tt, 4.4 mV on; l = 0.25 um leaks a quarter of the minimum length at ff_hot

* Input diode, low-voltage cascode
XM1 diode_source DIODE SUPPLY VDD sg13_lv_pmos w=18u l=6u ng=3 $ gm/ID 16.0 at 1.14 uA; W/L 3 keeps VSG at 0.47 V at ss_cold, and 108 um2 holds the ratio's sigma to 0.48%
XM2 DIODE cascode diode_source VDD sg13_lv_pmos w=12u l=2u ng=2 $ gm/ID 20; cascode as in the core mirror

* Cascoded copy
XM3 copy_source DIODE SUPPLY VDD sg13_lv_pmos w=18u l=6u ng=3 $ gm/ID 16; 1:1 copy of XM1
XM4 steer cascode copy_source VDD sg13_lv_pmos w=12u l=2u ng=2 $ gm/ID 20; 1:1 copy of XM2, keeps the copy flat as the steered node moves

* Cascode bias
* XMC takes its gate from NBIAS, which the bias reference starts on its own, so the cascode gate is
* pulled down while the follower carries no current yet. In the open mode XMS cuts the leg and XMU
* ties the cascode gate to VDD, so that SUM cannot feed the header's side through XM4 and XM3.
XMP cascode cascode SUPPLY VDD sg13_lv_pmos w=0.25u l=8u ng=1 $ strong inversion at 0.1 uA; leaves 0.14 V across XM1 and XM3 at ss_cold, 0.17 V at tt
XMC cascode NBIAS cascode_leg VSS sg13_lv_nmos w=5u l=8u ng=1 $ a quarter of the NBIAS diode of kevco_bias, 0.1 uA at tt
XMS cascode_leg LOOP VSS VSS sg13_lv_nmos w=1u l=0.13u $ cuts the leg in the open mode; drop under 0.1 mV
XMU cascode LOOP VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ open-mode pull-up; its leakage in the loop mode is under 1 nA

* Steering
XS1 SUM sd_n steer VDD sg13_lv_pmos w=1u l=0.13u $ on while SD is high; minimum length for little channel charge, triode at 0.6 VDD at ss_cold
XS2 dump SD steer VDD sg13_lv_pmos w=1u l=0.13u $ on while SD is low; matched to XS1

* Dump clamp
* I_d flows through 3.2 R of the V-I converter's rppd while SD is low, so the dump sits at 0.6 VDD, the
* level at which the integrator holds SUM, at every corner and temperature, and the steered node
* barely moves between the two. The string's own capacitance sets a time constant of about 0.1 us, so
* the drawn dump is back within 1.5 mV of its level 0.7 us after a fall. The string has 14 ends where
* 3.2 R counts 51.2, so each segment is 0.71 um longer than a seventh of 3.2 times 768 um, which holds
* the string within 0.04% of 3.2 R.
XRD1 dump dump1 VSS rppd w=1u l=351.8u b=0 $ seven segments; with their ends 3.2 times the eight 96 um segments of kevco_vi
XRD2 dump1 dump2 VSS rppd w=1u l=351.8u b=0
XRD3 dump2 dump3 VSS rppd w=1u l=351.8u b=0
XRD4 dump3 dump4 VSS rppd w=1u l=351.8u b=0
XRD5 dump4 dump5 VSS rppd w=1u l=351.8u b=0
XRD6 dump5 dump6 VSS rppd w=1u l=351.8u b=0
XRD7 dump6 VSS VSS rppd w=1u l=351.8u b=0
.ends kevco_steer
