* KEVCO core frequency against control current

.param vdd=1.2 icore=1u ten=1u

* Tighten trtol and vntol, as osc_sweep does
.option trtol=1 vntol=1e-7

.include ../circuits/kevco_osc_core.spice

* feed the supply
Vsupply VDD 0 {vdd}

* control current, as kevco_gm sinks it from IIN
Icore IIN 0 {icore}
Xcore VDD 0 IIN EN FM kevco_osc_core
* IIN's load in the loop mode: the 10 fF wire estimate of the channel, and about 20 fF of
* kevco_loop's mode switch XS1, whose n-well sits at IIN, and of kevco_gm's drain. With the
* wire alone the kit's model stopped the 0.1 V runs at ss_cold and ss_cold_bcs with "Timestep
* too small" at node iin, 6.2 us after EN rose.
Cw_iin IIN 0 30f
Cw_fm FM 0 5f

* release EN at ten through a gate-like source
Ven ENS 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
Ren ENS EN 5k

* load FM with the sample flip-flop, its clock held high as in osc_sweep
Vclock CLKS 0 {vdd}
Rclock CLKS CLK 1k
Cw_clk CLK 0 20f
Vreset RSTS 0 {vdd}
Rreset RSTS RESET_B 1k
Cw_reset RESET_B 0 20f
Xsample SAMPLE SAMPLE_N CLK FM RESET_B VDD 0 sg13g2_dfrbp_1

.save v(fm)

.control
* The caller sets core_currents, core_periods and core_last (core_periods + 1) in .spiceinit.
* Each current starts from its own operating point with the ring held. The run pauses at the
* first two rising edges of FM and stops 0.3 periods after the last one that it times. The stop
* time of 1 us + 12 periods at 40 kHz only bounds a ring that runs too slow, and voids it.
foreach current $core_currents
  alterparam icore=$current
  reset
  stop when v(fm) > 0.6
  tran 50n 301u
  delete all
  stop when v(fm) < 0.6
  resume
  delete all
  stop when v(fm) > 0.6
  resume
  delete all
  meas tran rise1 when v(fm)=0.6 rise=1
  meas tran rise2 when v(fm)=0.6 rise=2
  let enough = rise1 + ($core_periods + 0.3) * (rise2 - rise1)
  stop when time > $&enough
  resume
  delete all

  * time the periods, refusing a measure that kept the last current's value
  let edge1 = -1
  let edgen = -1
  meas tran edge1 when v(fm)=0.6 rise=1
  meas tran edgen when v(fm)=0.6 rise=$core_last
  let reached = time[length(time) - 1]
  if (edge1 > 0) & (edgen > edge1) & (reached > edgen)
    let frequency = $core_periods / (edgen - edge1)
    echo "core_point $current $&frequency $core_periods"
  else
    echo "core_stalled $current"
  end
end
.endc

.end
