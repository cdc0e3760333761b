* KEVCO level restorer

.subckt kevco_restorer VDD VSS IN OUT

* slow first inverter
XP1 mid IN VDD VDD sg13_lv_pmos w=0.5u l=2u $ switching, gm/ID 6 at 1 uA; long so that slow ring edges draw under 10 uA peak
XN1 mid IN VSS VSS sg13_lv_nmos w=0.5u l=4u $ switching, gm/ID 9 at 1 uA; long so that slow ring edges draw under 10 uA peak

* output inverter
XP2 OUT mid VDD VDD sg13_lv_pmos w=1.12u l=0.13u $ switching, no bias point; minimum size for one flip-flop D input
XN2 OUT mid VSS VSS sg13_lv_nmos w=0.74u l=0.13u $ switching, no bias point; minimum size for one flip-flop D input
.ends kevco_restorer
