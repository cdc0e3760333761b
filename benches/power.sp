* KEVCO supply power

.include channel_fixture.spice
.include kevco_decimator_cosim.spice
.param vin=0.4

.save v(vdd) i(vsupply) v(xdut.clkb) v(sd) v(fm)

* The counter runs through d_cosim and draws no current, so the supply here is the analog
* chain's with the sample flip-flops, the XOR and the clock buffer. The post adds the routed
* counter's power in the open mode from the flow's report.
*
* RUN releases the ring at 17.5 us. The average runs over whole ring periods from the
* first rising edge of FM, five of them where five fit in 20 clock periods and four where the
* ring runs under 250 kHz, so that it holds 16 to 20 clock periods.
.control
set wr_singlescale
set wr_vecnames
tran 10n 40.5u 0 100n
let half = v(vdd) / 2
meas tran fm_start when v(fm)=half rise=1
meas tran fm_second when v(fm)=half rise=2
let ring_period = fm_second - fm_start
if ring_period > 4u
  meas tran fm_stop when v(fm)=half rise=5
else
  meas tran fm_stop when v(fm)=half rise=6
end
let power = -v(vdd) * i(vsupply)
meas tran power_avg avg power from=fm_start to=fm_stop
let analog_uw = power_avg * 1e6
let clock_periods = (fm_stop - fm_start) / 1u
echo "power: averaged from $&fm_start s to $&fm_stop s, $&clock_periods clock periods"
let clk = v(xdut.clkb)
let sd = v(sd)
let fm = v(fm)
wrdata power.txt clk sd fm
echo "power_window $&fm_start $&fm_stop"
echo "power_analog $&analog_uw"
.endc
