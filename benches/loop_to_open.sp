* KEVCO channel, back from the loop mode to the open mode

.include channel_fixture.spice
.include kevco_decimator_cosim.spice
.param vin=0.25 mode=1 mode_after_pulse=0 pulse_at=330u

.save v(xdut.clkb) v(sd) v(fm) v(valid) v(looped) v(length0) v(length1) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14)

* The loop mode's RUN rises at 65.5 us, and its settling span ends at 129.5 us. RST_N falls
* at 330 us, within the loop mode's first window, with MODE falling beside it, and the counter
* takes the open mode while RUN is low.
* RUN rises again on the 18th clock edge after RST_N returns at 331 us, at 348.5 us, and the
* open mode's window closes at 604.5 us with VALID, the first VALID of the run.
.control
set wr_singlescale
set wr_vecnames
tran 10n 605.5u 0 100n
let reached = time[length(time) - 1]
if reached < 605.4u
  echo "loop_to_open stopped at $&reached s, so the run ends"
  quit
end
set names = ( clk sd fm valid looped length0 length1 )
let clk = v(xdut.clkb)
let sd = v(sd)
let fm = v(fm)
let valid = v(valid)
let looped = v(looped)
let length0 = v(length0)
let length1 = v(length1)
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let count{$bit} = v(count{$bit})
  set names = ( $names count{$bit} )
end
wrdata loop_to_open.txt $names
echo loop_to_open done
.endc
