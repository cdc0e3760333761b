* KEVCO channel oscillator timing, five inputs

.include channel_fixture.spice
.include kevco_decimator_cosim.spice

.save v(fm) v(xdut.clkb) v(sd) v(xdut.runb)

* Loop blocks at rest
* In the open mode the loop mode's blocks are off, with SUM and LFS near VSS. Starting them there
* lets the operating point converge at ss_cold and 0.325 V with the kit's PSP build, where gmin
* stepping, source stepping and the transient operating point all failed.
.nodeset v(xdut.sum)=0 v(xdut.lfs)=0

* Each input starts from its own operating point with RST_N low, and RUN releases the ring
* at 17.5 us. As in osc_sweep, the run pauses at the first two rising edges of FM and stops
* 2.3 periods after the first, so two whole periods are timed. The stop time only bounds a
* ring that runs too slow. It allows 6.7 periods after RUN down to a gain of 370 kHz/V,
* below the slowest corner's 420 kHz/V. make channel-check sets the variable inputs in
* .spiceinit to run one input. CLK, SD and RUN are written too, for the ones of SD that the
* model must match over the clocks of each run.
.control
set wr_singlescale
set wr_vecnames
if $?inputs = 0
  set inputs = ( 0.1 0.175 0.25 0.325 0.4 )
end
foreach input $inputs
  alterparam vin=$input
  reset
  let longest = 20u + 18u / $input
  stop when v(fm) > 0.6
  tran 10n $&longest 0 100n
  delete all
  stop when v(fm) < 0.6
  resume
  delete all
  stop when v(fm) > 0.6
  resume
  delete all
  meas tran rise1 when v(fm)=0.6 rise=1
  meas tran rise2 when v(fm)=0.6 rise=2
  let enough = rise1 + 2.3 * (rise2 - rise1)
  stop when time > $&enough
  resume
  delete all

  * End the run at an input that ngspice aborted, because the error voids the run anyway.
  * The pause can leave the last time point a hair before enough, so 1 ns is allowed.
  let reached = time[length(time) - 1]
  if reached < enough - 1n
    echo "agreement_run $input stopped at $&reached s, so the run ends"
    quit
  end
  let fm = v(fm)
  let clk = v(xdut.clkb)
  let sd = v(sd)
  let run = v(xdut.runb)
  wrdata agreement_{$input}.txt fm clk sd run
  echo agreement_run $input done
end
.endc
