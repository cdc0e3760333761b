# Sinc-cubed decimator's clock tree power

## Symptom

The first signoff run of kevco_sinc3 at 1 MHz on the loop mode's workload gave 40.1 uW, and the second, after the area mapping and the comb's isolation, 42.1 uW. Of that, 19.7 uW was in the clock tree, more than the 19.6 uW that the 322 flip-flops drew themselves.

## Cause

With no CTS_BUF_LIST, the flow built the whole tree from sg13g2_buf_16, its root and sink buffer alike. The Liberty's fanout limit of 8 needs clusters of at most 8 sinks, so the tree holds 87 buffers, and each sg13g2_buf_16 toggles its large internal load twice a clock. The first run's synthesis also mapped with ABC's speed script, which gave 3940 cells where 3210 serve, and the comb's subtractors followed the third accumulator on every clock.

## Fix

flow/kevco_sinc3.mk sets CTS_BUF_LIST = sg13g2_buf_4 and ABC_AREA = 1, and the RTL holds the comb's input at 0 except on the last clock of a window. The run at commit 8bb1771 then gave 29.4 uW, with 7.1 uW in the clock tree, 19.5 uW in the flip-flops and 2.8 uW in the other cells. The flow's detailed routing also fell from 511 s to about 240 s.

The flip-flops' own clock pins then set two thirds of the power, about 60 nW each. The 174 flip-flops of the differences, WORD and LENGTH change only on the last clock of a window and while RUN is low, so the RTL clocks them through the kit's clock gate, sg13g2_lgcp_1, with that condition as its enable. The run at commit ef02e23 gave 15.7 uW, with 9.8 uW in the flip-flops, 3.2 uW in the clock tree and 2.7 uW in the other cells, and a clock slew of 49.8 ps at the typical corner.
