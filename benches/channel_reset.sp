* KEVCO channel, reset pulse while running

.include channel_fixture.spice
.include kevco_decimator_cosim.spice
.param vin=0.1 pulse_at=29u

.save v(xdut.clkb) v(sd) v(fm) v(valid) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8)

* The ring runs from 17.5 us until RST_N falls at 29 us, with FM high at 0.1 V, and RUN
* rises again on the 18th clock edge after RST_N returns at 30 us, at 47.5 us. The window
* that follows closes at 303.5 us and must count as a window from rest does.
.control
set wr_singlescale
set wr_vecnames
tran 10n 304.5u 0 100n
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
wrdata channel_reset.txt clk sd fm valid count0 count1 count2 count3 count4 count5 count6 count7 count8
.endc
