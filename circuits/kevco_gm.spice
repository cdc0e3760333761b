* KEVCO loop transconductor

.subckt kevco_gm LFS IIN VSS LOOP
XG1 IIN LFS GS VSS sg13_lv_nmos w=2u l=2u ng=1 $ gm/ID 18 at 1.2 uA
XR1 GS GX VSS rppd w=1u l=654u b=0 $ 170 kohm sets Gm near 4 uS
XG2 GX LOOP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ switch, no bias point; minimum L for its high threshold, so that little leaks into IIN in the open mode at ff_hot
.ends kevco_gm
