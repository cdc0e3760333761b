* KEVCO channel, one window after a power-down

.include channel_fixture.spice
.include kevco_decimator_cosim.spice

* PD is high from 1 us to 101 us. RUN rises on the 84th clock edge after PD falls in the open mode,
* at 184.5 us, and on the 132nd in the loop mode, at 232.5 us, where the settling span of 64 clocks
* follows. The first window closes at 440.5 us or 552.5 us with the run's first VALID. A deck run
* with sleep_at=0 gives the same window from rest, which closes at 273.5 us or 385.5 us. The
* runner sets the variable stop.
.param vin=0.25 sleep_at=1u wake_at=101u

.save v(xdut.clkb) v(sd) v(fm) v(valid) v(looped) v(length0) v(length1) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14)

.control
set wr_singlescale
set wr_vecnames
tran 10n $stop 0 100n
let reached = time[length(time) - 1]
if reached < $stop - 0.1u
  echo "power_down_window stopped at $&reached s, so the run ends"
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
wrdata power_down_window.txt $names
echo power_down_window done
.endc
