* KEVCO loop transconductor

.subckt kevco_gm LFS IIN VSS LOOP
XG1 IIN LFS GS VSS sg13_lv_nmos w=2u l=2u ng=1 $ gm/ID 18 at 1.2 uA
XR1 GS r1 VSS rppd w=1u l=102u b=0 $ six 102 um segments make 612 um and 160 kohm, which sets Gm from 3.1 to 5.1 uS over the control range
XR2 r1 r2 VSS rppd w=1u l=102u b=0
XR3 r2 r3 VSS rppd w=1u l=102u b=0
XR4 r3 r4 VSS rppd w=1u l=102u b=0
XR5 r4 r5 VSS rppd w=1u l=102u b=0
XR6 r5 GX VSS rppd w=1u l=102u b=0
XG2 GX LOOP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ switch, no bias point; minimum L for its high threshold, so that little leaks into IIN in the open mode at ff_hot
.ends kevco_gm
