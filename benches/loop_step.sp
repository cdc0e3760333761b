* KEVCO channel, loop mode, input step

.include channel_fixture.spice
.include kevco_decimator_cosim.spice
.param vin=0.1 step=0.3 step_at=200u mode=1 mode_after_pulse=1

.save v(xdut.clkb) v(sd) v(fm) v(xdut.lfs) v(xdut.runb)

* RUN rises at 65.5 us in the loop mode. The electrode steps from 0.1 to 0.4 V at 200 us,
* and the sensor's 20 us pole and the loop have settled well before 450 us.
.control
set wr_singlescale
set wr_vecnames
tran 10n 450u 0 100n
let reached = time[length(time) - 1]
if reached < 449.9u
  echo "loop_step stopped at $&reached s, so the run ends"
  quit
end
let clk = v(xdut.clkb)
let sd = v(sd)
let fm = v(fm)
let lfs = v(xdut.lfs)
let run = v(xdut.runb)
wrdata loop_step.txt clk sd fm lfs run
echo loop_step done
.endc
