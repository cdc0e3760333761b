* A toggling sg13g2_dfrbp_1 and an inverter chain

* Keep trtol at 1, because the kit's flip-flops miss toggles at the default of 7.
.option trtol=1
vsupply vdd 0 {vdd}

* Clock and reset through kit buffers
vclock clock_drive 0 pulse(0 {vdd} 0.1u 2n 2n 98n 200n)
xclockdrive clk clock_drive vdd 0 sg13g2_buf_1
vreset reset_drive 0 pwl(0 0 0.3u 0 0.302u {vdd})
xresetdrive rst_n reset_drive vdd 0 sg13g2_buf_1

* Flip-flop with Q_N fed back to D
xflop q q_n clk q_n rst_n vdd 0 sg13g2_dfrbp_1

* Inverter chain on Q
xinv1 a1 q vdd 0 sg13g2_inv_1
xinv2 a2 a1 vdd 0 sg13g2_inv_1
xinv3 a3 a2 vdd 0 sg13g2_inv_1
cload a3 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 1.6u
wrdata psp_toggle.txt v(clk) v(rst_n) v(q) v(a3)
.endc
