* A steady sg13g2_inv_1 over its first nanosecond

vsupply vdd 0 {vdd}
vinput a 0 0
xinv y a vdd 0 sg13g2_inv_1
cload y 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 1n
wrdata psp_steady.txt v(y)
.endc
