* KEVCO feedback DAC

.include kevco_opamp.spice
.include kevco_vi.spice
.include kevco_steer.spice

.subckt kevco_dac VDD VSS SD SUM LOOP NBIAS PD PDN

* Divider, copy and steering
Xsteer VDD VSS SD SUM LOOP NBIAS amp_supply reference diode kevco_steer

* Op-amp and V-I converter, run from the header's output
Xamp amp_supply VSS reference source gate NBIAS PD PDN kevco_opamp
Xvi gate source diode VSS kevco_vi
.ends kevco_dac
