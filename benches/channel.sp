* KEVCO channel, three inputs

.include channel_fixture.spice
.include kevco_decimator_cosim.spice

.save v(xdut.clkb) v(sd) v(fm) v(valid) v(length0) v(length1) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14)

* RUN rises on the 18th clock edge after RST_N, at 17.5 us, and a window of 256 clocks
* closes at 273.5 us, one of 1024 at 1041.5 us. make channel sets the variables inputs and
* window in .spiceinit to run one input in another mode.
* The inputs run from the fastest ring down. Its window holds the most FM edges at the
* flip-flops, where the kit's PSP build can stop the run, and a stop voids the whole run, so
* the run then ends before it has spent the other two windows.
.control
set wr_singlescale
set wr_vecnames
if $?inputs = 0
  set inputs = ( 0.4 0.25 0.1 )
end
if $?window = 0
  set window = 0
end
let clocks = 256 * 4^$window
let stop = 18.5u + clocks * 1u
foreach input $inputs
  alterparam vin=$input
  alterparam window=$window
  reset
  tran 10n $&stop 0 100n

  * End the run at a window that ngspice aborted, because the error voids the run anyway.
  let reached = time[length(time) - 1]
  if reached < stop - 0.1u
    echo "channel_run $input stopped at $&reached s, so the run ends"
    quit
  end
  set names = ( clk sd fm valid length0 length1 )
  let clk = v(xdut.clkb)
  let sd = v(sd)
  let fm = v(fm)
  let valid = v(valid)
  let length0 = v(length0)
  let length1 = v(length1)
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let count{$bit} = v(count{$bit})
    set names = ( $names count{$bit} )
  end
  wrdata channel_{$input}.txt $names
  echo channel_run $input done
end
.endc
