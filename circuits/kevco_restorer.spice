* KEVCO level restorer

.subckt kevco_restorer VDD VSS IN OUT

* slow first inverter
XP1 mid IN VDD VDD sg13_lv_pmos w=0.5u l=2u $ switching, gm/ID 6 at 1 uA; long to limit shoot-through, 1.6 uA peak at tt and 2.8 uA at ff_hot in a DC sweep
XN1 mid IN VSS VSS sg13_lv_nmos w=0.5u l=4u $ switching, gm/ID 9 at 1 uA; long to limit shoot-through, 1.6 uA peak at tt and 2.8 uA at ff_hot in a DC sweep

* output inverter
* Its own shoot-through sets the restorer's peak, because mid crosses its threshold slowly. Driven
* by the ring at 0.5 and 2 uA, the restorer drew 16 uA peak at tt, 47 uA at ff_hot (1.32 V, 70 C)
* and 3.3 uA at ss_cold, and 0.04 to 0.44 uA on average, which is within the power budget.
XP2 OUT mid VDD VDD sg13_lv_pmos w=1.12u l=0.13u $ switching, no bias point; minimum size for one flip-flop D input
XN2 OUT mid VSS VSS sg13_lv_nmos w=0.74u l=0.13u $ switching, no bias point; minimum size for one flip-flop D input
.ends kevco_restorer
