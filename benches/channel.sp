* KEVCO channel, three inputs

.include channel_fixture.spice
.include kevco_decimator_cosim.spice

.save v(xdut.clkb) v(sd) v(fm) v(valid) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8)

* RUN rises on the 18th clock edge after RST_N, at 17.5 us, and the window closes at 273.5 us.
* make channel sets the variable inputs in .spiceinit to run one input.
.control
set wr_singlescale
set wr_vecnames
if $?inputs = 0
  set inputs = ( 0.1 0.25 0.4 )
end
foreach input $inputs
  alterparam vin=$input
  reset
  tran 10n 274.5u 0 100n

  * End the run at a window that ngspice aborted, because the error voids the run anyway.
  let reached = time[length(time) - 1]
  if reached < 274.4e-6
    echo "channel_run $input stopped at $&reached s, so the run ends"
    quit
  end
  let clk = v(xdut.clkb)
  let sd = v(sd)
  let fm = v(fm)
  let valid = v(valid)
  let count0 = v(count0)
  let count1 = v(count1)
  let count2 = v(count2)
  let count3 = v(count3)
  let count4 = v(count4)
  let count5 = v(count5)
  let count6 = v(count6)
  let count7 = v(count7)
  let count8 = v(count8)
  wrdata channel_{$input}.txt clk sd fm valid count0 count1 count2 count3 count4 count5 count6 count7 count8
  echo channel_run $input done
end
.endc
