* KEVCO cascode current mirror

.subckt kevco_mirror VDD VSS IIN PB PC NB

* input diode, low-voltage cascode
XM1 x1 PB VDD VDD sg13_lv_pmos w=24u l=4u ng=4 $ gm/ID 17 at 2 uA; W/L 6 keeps VSG at 0.47 V at ss_cold for the follower headroom
XM2 PB PC x1 VDD sg13_lv_pmos w=24u l=2u ng=4 $ gm/ID 21; cascode as in the ring sources
XR1 PB IIN VSS rppd w=0.5u l=2u b=0 $ keeps IIN and PB apart as ports, since ports join only through a device and LVS takes no ideal part; 1.5 mV at 1.26 uA (tt, 0.25 V), and no current noise in series with the follower drain

* nMOS bias leg for the ring sinks
* XT1 matches the degeneration of the ring sources, so the sinks follow the sources.
XT1 t3 VSS VDD VDD sg13_lv_pmos w=4.3u l=1u $ same as the ring's triode degeneration
XM3 x3 PB t3 VDD sg13_lv_pmos w=24u l=4u ng=4 $ gm/ID 17; same as the ring sources
XM4 NB PC x3 VDD sg13_lv_pmos w=24u l=2u ng=4 $ gm/ID 21; same as the ring cascodes
XM5 NB NB VSS VSS sg13_lv_nmos w=4u l=4u $ gm/ID 15 at 2 uA; same as the ring sinks

* cascode bias from a quarter of the current
* XM8 has no cascode, so it conducts while PC still sits at VDD after a supply ramp. A PC bias
* that flows only through cascodes gated by PC lets the mirror stay dead.
XM8 nc PB VDD VDD sg13_lv_pmos w=6u l=4u ng=1 $ gm/ID 17 at 0.5 uA; a quarter of XM1, and on hard while PB is near VSS
XM9 nc nc VSS VSS sg13_lv_nmos w=1u l=4u $ gm/ID 15 at 0.5 uA; diode that XM6 copies 1:1
XM6 PC nc VSS VSS sg13_lv_nmos w=1u l=4u $ gm/ID 14 at 0.6 uA; 1:1 copy of XM9, 10% high from its larger VDS
XM7 PC PC VDD VDD sg13_lv_pmos w=1u l=4u $ gm/ID 8 at 0.6 uA; narrow diode leaves 0.11 to 0.16 V across XM1 at tt
.ends kevco_mirror
