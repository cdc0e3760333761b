* KEVCO oscillator frequency sweep

.param vdd=1.2 vin=0.25 dvdd=0 ten=1u

* Tighten trtol and vntol. With the defaults, about one input in five stops with "timestep
* too small" near an FM edge, and the first edge moves by up to 4 ns between step choices.
.option trtol=1 vntol=1e-7

.include ../circuits/kevco_bias.spice
.include ../circuits/kevco_opamp.spice
.include ../circuits/kevco_vi.spice
.include ../circuits/kevco_osc_core.spice

* feed the supply
Vsupply VDD 0 {vdd+dvdd}

* model the sensor
Vsensor SENSE 0 {vin}
Rsensor SENSE INP 1meg
Csensor INP 0 20p

* build the front end and core
Xbias VDD 0 NBIAS PBIAS 0 VDD kevco_bias
Xamp VDD 0 INP SRC GATE NBIAS 0 VDD kevco_opamp
Xvi GATE SRC IIN 0 kevco_vi
Xcore VDD 0 IIN EN FM kevco_osc_core
Cw_gate GATE 0 5f
Cw_iin IIN 0 10f
Cw_fm FM 0 5f

* release EN at ten through a gate-like source
Ven ENS 0 pwl(0 0 {ten} 0 {ten+1n} {vdd+dvdd})
Ren ENS EN 5k

* load FM with the sample flip-flop
* Hold its clock high, so the master latch stays closed and D loads FM as it does in the
* channel. A held-low clock leaves the master open, and a moving D then toggles its inner nodes.
Vclock CLKS 0 {vdd+dvdd}
Rclock CLKS CLK 1k
Cw_clk CLK 0 20f
Vreset RSTS 0 {vdd+dvdd}
Rreset RSTS RESET_B 1k
Cw_reset RESET_B 0 20f
Xsample SAMPLE SAMPLE_N CLK FM RESET_B VDD 0 sg13g2_dfrbp_1

.save v(fm) v(en)

.control
* Each input starts from its own operating point with the ring held, and two periods are
* timed from the first rising edge of FM. The ring in a simulation has no jitter, and two
* periods gave the frequency of three within 40 ppm at every corner, supply end and mismatch
* sample (the design note on the bench cost levers). The run pauses at the first two rising
* edges, and then stops 2.7 periods after the first, past the third falling edge that the duty
* needs, so no corner simulates more periods than it needs. The stop time only bounds a ring
* that runs too slow, and voids it. It is taken from the slowest corner, ff_hot_wcs at 1.32 V
* and 70 C (41.9 kHz at 0.1 V), where 20 us / VIN allows 8.4 periods, against the 3.1 that the
* first edge and 2.7 periods need.
* The last two cases step the supply at 0.25 V. They feed no row, so mismatch samples after
* the first, and the model's block runs (which set model_sweep), skip them to save time.
* The model's block runs cap the step at 10 ns. With the default 50 ns the kit's PSP model
* returned NaN on an FM edge of the op-amp pair fault's ss_cold run, and caps of 25 and 40 ns
* only moved the stop to other inputs (the design note on the op-amp pair fault's stop).
set inputs = ( 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.25 0.25 )
set steps = ( 0 0 0 0 0 0 0 -0.01 0.01 )
set cases = ( 1 2 3 4 5 6 7 8 9 )
if $rndseed > 1
  set cases = ( 1 2 3 4 5 6 7 )
  echo "osc_supply_skipped in mismatch sample $rndseed"
end
if $?model_sweep
  set cases = ( 1 2 3 4 5 6 7 )
  echo "osc_supply_skipped in the model's block run"
end
foreach case $cases
  set input = $inputs[$case]
  set step = $steps[$case]
  alterparam vin=$input
  alterparam dvdd=$step
  reset
  let longest = 1u + 20u / $input
  stop when v(fm) > 0.6
  if $?model_sweep
    tran 50n $&longest 0 10n
  else
    tran 50n $&longest
  end
  delete all
  stop when v(fm) < 0.6
  resume
  delete all
  stop when v(fm) > 0.6
  resume
  delete all
  meas tran rise1 when v(fm)=0.6 rise=1
  meas tran rise2 when v(fm)=0.6 rise=2
  let enough = rise1 + 2.7 * (rise2 - rise1)
  stop when time > $&enough
  resume
  delete all
  meas tran edge1 when v(fm)=0.6 rise=1
  meas tran edge3 when v(fm)=0.6 rise=3
  meas tran fall1 when v(fm)=0.6 fall=1
  meas tran fall3 when v(fm)=0.6 fall=3
  let frequency = 2 / (edge3 - edge1)
  let duty = (fall1 - edge1 + fall3 - edge3) * frequency / 2
  meas tran enable when v(en)=0.6 rise=1
  let first = (edge1 - enable) * frequency
  if $case > 7
    echo "osc_supply $step $&frequency"
  else
    echo "osc_point $input $&frequency"
    echo "osc_shape $input $&duty $&first"
  end
end
.endc

.end
