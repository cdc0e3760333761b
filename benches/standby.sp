* KEVCO standby current

.include channel_fixture.spice
.include ../build/netlist/kevco_decimator.spice
.include ../circuits/kevco_decimator.spice

* The run starts from the running chain's operating point with PD low, because the operating
* point with PD high failed at ss_cold with the kit's model and the step-limited build alike.
* PD rises at 0.3 us, before CLK's first edge, and stays high, and CLK keeps running. The
* gated clock then never reaches the counter's flip-flops, whose kit model stopped the run at
* ss_cold on the first edge.
.param vin=0.25 sleep_at=0.3u

* ngspice's sparse solver picks its pivot order from the matrix's values. With
* the default pivrel of 1e-3 it picked an order at ff_hot with the kit's model whose factors
* filled in and went denormal, so each time point took about 15 times as long to factor.
.option pivrel=1e-4

.save i(vsupply) v(xdut.clkb) v(clk) v(vdd) v(xdut.xcount.vddc)

* The counter is the mapped netlist of make cells on transistors, its always-on cells on VDD and
* the rest behind its header, so the supply here is the whole channel's. The mean runs
* over the last 10 us, from 10.7 us after PD rises, because every time point costs the counter's
* 4,000 devices. The chain's settling after PD rises makes a shorter lead read high, not low.
.control
set wr_singlescale
set wr_vecnames
tran 10n 21u 0 100n
meas tran supply_mean avg i(vsupply) from=11u to=21u
meas tran rail_high max v(xdut.xcount.vddc) from=11u to=21u
let standby_na = -supply_mean * 1e9
echo "standby_run start 11e-6 stop 21e-6 current $&standby_na rail $&rail_high"
let clk = v(clk)
let gated = v(xdut.clkb)
wrdata standby.txt clk gated
.endc
