* KEVCO channel, reset pulse while running

.include channel_fixture.spice
.include kevco_decimator_cosim.spice
.param vin=0.1 pulse_at=29u

.save v(xdut.clkb) v(sd) v(fm) v(valid) v(length0) v(length1) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14)

* The ring runs from 17.5 us until RST_N falls at 29 us, with FM high at 0.1 V, and RUN
* rises again on the 18th clock edge after RST_N returns at 30 us, at 47.5 us. The window
* that follows closes at 303.5 us and must count as a window from rest does.
.control
set wr_singlescale
set wr_vecnames
tran 10n 304.5u 0 100n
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
wrdata channel_reset.txt $names
.endc
