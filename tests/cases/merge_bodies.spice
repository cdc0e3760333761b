* Written for tests/test_merge.py, not generated, in the form of Magic's extraction: a serpentine of two rppd segments with their bodies as floating nets, a rail dummy segment with its body, and a wire that crosses two bodies
.subckt cell A B VSS
X0 A mid VSS rppd l=10u w=1u
X1 mid B VSS rppd l=10u w=1u
X2 VSS VSS VSS rppd l=10u w=1u
Cw0 A VSS 1e-15
Cw1 VSS body_a 4e-15
Cw2 A body_a 2e-16
Cw3 mid body_a 2e-16
Cw4 VSS body_b 4e-15
Cw5 mid body_b 2e-16
Cw6 B body_b 2e-16
Cw7 body_a body_b 1e-16
Cw8 VSS body_dummy 3e-15
Cw9 B body_dummy 1e-17
Rfloat0 body_a 0 1e15
Rfloat1 body_b 0 1e15
Rfloat2 body_dummy 0 1e15
.ends cell
