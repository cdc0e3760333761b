* One sg13g2_dfrbp_1 with its clock held low

* The clock is held low, so the master latch is open and follows D.
.option method=gear reltol=1e-4
vsupply vdd 0 {vdd}
vdata d 0 pulse(0 1.2 3.3u 20n 20n 1.97u 3.97u)
xflop q q_n 0 d vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 10u 0 100n
wrdata flipflop_nan.txt v(d) v(xflop.net6) v(xflop.net4) v(xflop.net12)
.endc
