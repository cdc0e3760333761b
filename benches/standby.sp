* KEVCO standby current

.include channel_fixture.spice
.include kevco_decimator_cosim.spice

* The run starts from the running chain's operating point with PD low, because the operating
* point with PD high failed at ss_cold with the kit's model and the step-limited build alike.
* PD rises at 1 us and stays high, and CLK keeps running.
.param vin=0.25 sleep_at=1u

.save i(vsupply) v(xdut.clkb) v(clk) v(vdd)

* The counter runs through d_cosim and draws no current, so the supply here is the analog chain's
* with the clock gate, the sample flip-flops, the XOR and the buffers. The post prints the routed
* counter's leakage from the flow's report beside it. The mean runs over the last 20 us, from 20 us
* after PD rises.
.control
set wr_singlescale
set wr_vecnames
tran 10n 41u 0 100n
meas tran supply_mean avg i(vsupply) from=21u to=41u
let standby_na = -supply_mean * 1e9
echo "standby_run start 21e-6 stop 41e-6 current $&standby_na"
let clk = v(clk)
let gated = v(xdut.clkb)
wrdata standby.txt clk gated
.endc
