* KEVCO channel, loop mode, settling after RUN

.include channel_fixture.spice
.include kevco_decimator_cosim.spice
.param vin=0.4 mode=1 mode_after_pulse=1

.save v(xdut.clkb) v(sd) v(fm) v(xdut.runb) v(xdut.xloop.lf) v(xdut.sum) v(xdut.lfs)

* RUN rises at 65.5 us. The run ends 193 clocks after it, so that a first count from 64 or
* 128 clocks after RUN can be set against LF's settled level over the last 48 clocks.
.control
set wr_singlescale
set wr_vecnames
stop when v(xdut.runb) > 0.5 when v(xdut.lfs) < 0.1
stop when v(xdut.runb) > 0.5 when v(xdut.lfs) > 0.95
tran 10n 258.5u 0 100n
let last = length(time) - 1
let reached = time[last]
let lfs_end = v(xdut.lfs)[last]
if reached lt 258.4u
  if (lfs_end lt 0.1) | (lfs_end gt 0.95)
    echo "loop_settle: LFS reached $&lfs_end V at $&reached s, no figure"
  else
    echo "loop_settle stopped at $&reached s, so the run ends"
  end
  quit
end
let clk = v(xdut.clkb)
let sd = v(sd)
let fm = v(fm)
let run = v(xdut.runb)
let lf = v(xdut.xloop.lf)
let sum = v(xdut.sum)
let lfs = v(xdut.lfs)
wrdata loop_settle.txt clk sd fm run lf sum lfs
echo loop_settle done
.endc
