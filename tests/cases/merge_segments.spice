* Written for tests/test_merge.py, not generated, in the form of Magic's extraction: a chain of three rppd segments with wiring on its straps, a chain whose strap a MOS gate touches, a lone segment and a rail dummy
.subckt cell VDD VSS A B G
X1 A s1 VSS rppd l=100u w=0.5u
X2 s2 s1 VSS rppd l=100u w=0.5u
X3 s2 B VSS rppd l=50u w=0.5u
X4 B t1 VSS rppd l=10u w=1u
X5 t1 VSS VSS rppd l=10u w=1u
X6 G t1 VSS VSS sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=2u l=1u pre_layout=0
X7 G A VSS rppd l=20u w=0.5u
X8 VSS VSS VSS rppd l=20u w=0.5u
Rfloat0 body 0 1e15
Cw0 s1 VSS 2e-15
Cw1 s2 VSS 3e-15
Cw2 s1 s2 1e-16
Cw3 s1 B 4e-16
Cw4 body VSS 5e-15
Cw5 s2 B 6e-16
.ends cell
