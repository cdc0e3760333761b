* KEVCO channel, loop mode, settled ring for the model's agreement

.include channel_fixture.spice
.include kevco_decimator_cosim.spice
.param vin=0.4 mode=1 mode_after_pulse=1

.save v(xdut.clkb) v(fm) v(xdut.runb) v(xdut.xloop.lf) v(xdut.lfs)

* RUN rises at 65.5 us and LF settles within about 35 us of it, so the run ends 100 us after
* RUN, with its last 60 us settled.
.control
set wr_singlescale
set wr_vecnames
stop when v(xdut.runb) > 0.5 when v(xdut.lfs) < 0.1
stop when v(xdut.runb) > 0.5 when v(xdut.lfs) > 0.95
tran 10n 165.5u 0 100n
let last = length(time) - 1
let reached = time[last]
let lfs_end = v(xdut.lfs)[last]
if reached lt 165.4u
  if (lfs_end lt 0.1) | (lfs_end gt 0.95)
    echo "loop_agreement: LFS reached $&lfs_end V at $&reached s, no figure"
  else
    echo "loop_agreement stopped at $&reached s, so the run ends"
  end
  quit
end
let clk = v(xdut.clkb)
let fm = v(fm)
let run = v(xdut.runb)
let lf = v(xdut.xloop.lf)
wrdata loop_agreement.txt clk fm run lf
echo loop_agreement done
.endc
