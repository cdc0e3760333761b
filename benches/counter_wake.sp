* KEVCO counter wake behind its supply header

.include channel_fixture.spice
.include ../build/netlist/kevco_decimator.spice
.include ../circuits/kevco_decimator.spice

* The run starts from the running chain's operating point, as the standby run does, PD rises at
* 0.3 us, before CLK's first edge, and falls at 5.7 us, while CLK is high, so that the clock gate
* passes its late edge. The counter is the mapped netlist of make cells on transistors. The run
* ends after the release of PD and the counter's own synchronizer, a few clocks into the hold,
* because the hold and a window with the counter on transistors would cost over an hour a corner.
.param vin=0.25 sleep_at=0.3u wake_at=5.7u

* ngspice's sparse solver picks its pivot order from the matrix's values. With
* the default pivrel of 1e-3 it picked an order at ff_hot with the kit's model whose factors
* filled in and went denormal, so each time point took about 15 times as long to factor.
.option pivrel=1e-4

.save v(xdut.clkb) v(pd) v(xdut.xcount.vddc) v(xdut.run) v(xdut.loop) v(xdut.ten) v(xdut.ten_n) v(xdut.sel_el)
+ v(xdut.sel_p_n) v(xdut.sel_c_n) v(valid) v(looped) v(length0) v(length1) v(source0) v(source1)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9)
+ v(count10) v(count11) v(count12) v(count13) v(count14)

.control
set wr_singlescale
set wr_vecnames
tran 10n 12u 0 100n
meas tran rail_low min v(xdut.xcount.vddc) from=6.5u to=12u
echo "counter_wake_run sleep 0.3e-6 wake 5.7e-6 stop 12e-6"
echo "counter_wake: the gated rail's lowest level once the counter runs is $&rail_low V"
set names = ( clk pd rail run loop ten ten_n sel_el sel_p_n sel_c_n valid looped length0 length1 source0 source1 )
let clk = v(xdut.clkb)
let pd = v(pd)
let rail = v(xdut.xcount.vddc)
let run = v(xdut.run)
let loop = v(xdut.loop)
let ten = v(xdut.ten)
let ten_n = v(xdut.ten_n)
let sel_el = v(xdut.sel_el)
let sel_p_n = v(xdut.sel_p_n)
let sel_c_n = v(xdut.sel_c_n)
let valid = v(valid)
let looped = v(looped)
let length0 = v(length0)
let length1 = v(length1)
let source0 = v(source0)
let source1 = v(source1)
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let count{$bit} = v(count{$bit})
  set names = ( $names count{$bit} )
end
wrdata counter_wake.txt $names
.endc
