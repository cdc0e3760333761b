* KEVCO voltage-to-current converter

.subckt kevco_vi GATE SRC DRN VSS
XM1 DRN GATE SRC VSS sg13_lv_nmos w=16u l=2u ng=4 $ gm/ID 18 at 2 uA; wide and long so that VGS stays under 0.5 V at ss_cold
XR1 SRC r1 VSS rppd w=1u l=96u b=0 $ eight 25 kohm segments make R = 200 kohm; 1 um wide for matching and low flicker
XR2 r1 r2 VSS rppd w=1u l=96u b=0
XR3 r2 r3 VSS rppd w=1u l=96u b=0
XR4 r3 r4 VSS rppd w=1u l=96u b=0
XR5 r4 r5 VSS rppd w=1u l=96u b=0
XR6 r5 r6 VSS rppd w=1u l=96u b=0
XR7 r6 r7 VSS rppd w=1u l=96u b=0
XR8 r7 VSS VSS rppd w=1u l=96u b=0
.ends kevco_vi
