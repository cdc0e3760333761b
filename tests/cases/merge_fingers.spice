* Written for tests/test_merge.py, not generated, in the form of Magic's extraction: two fingers of one pMOS drawn in opposite orientations, a rail dummy, a resistor and wiring
.subckt cell VDD VSS A B
X0 VSS VSS VSS VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.19437n ps=1.11684m w=4u l=4u pre_layout=0
X1 a g VDD VDD sg13_lv_pmos ad=2p pd=12u as=1p ps=6u w=6u l=2u pre_layout=0
X2 VDD g a VDD sg13_lv_pmos ad=3p pd=14u as=0.5p ps=4u w=6u l=2u pre_layout=0
X3 B g a VDD sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=6u l=1u pre_layout=0
X4 a VDD VSS rppd l=10u w=1u
Cw0 a VSS 1.5e-15
.ends cell
