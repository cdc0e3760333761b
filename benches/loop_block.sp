* KEVCO loop block

.param iin=2u tramp=10u

.include ../circuits/kevco_bias.spice
.include ../circuits/kevco_mirror.spice
.include ../circuits/kevco_loop.spice
.include ../circuits/kevco_gm.spice

* supply, ramped only for the start-up case
Vrampsel RAMPSEL 0 0
Bsupply VDD 0 v={vdd}*(v(RAMPSEL) > 0.5 ? min(time/{tramp}, 1) : 1)
Vloopdd VDD VDDL 0

* mode lines from kit buffers, at the supply
Vloopsel LOOPSEL 0 1
Vrunsel RUNSEL 0 0
Bloop LOOP 0 v=v(VDD)*v(LOOPSEL)
Brun RUN 0 v=v(VDD)*v(RUNSEL)

* input current, which follows the supply as the follower's would
Vinset INSET 0 {iin}
Bin DRN 0 i=v(INSET)*min(v(VDD)/{vdd}, 1)

* DAC stand-in
Idac 0 SUM 0

* bias, loop block, transconductor and core mirror
Xbias VDD 0 NBIAS PBIAS 0 VDD kevco_bias
Xloop VDDL 0 DRN IIN SUM LFS RUN LOOP NBIAS VDDL kevco_loop
Vgmsense IIN GMD 0
Xgm LFS GMD 0 LOOP kevco_gm
Vsense IIN IINM 0
Xmirror VDD 0 IINM PB PC NB kevco_mirror

* forced output
* Rforce closes a DC loop from LF to SUM through Vforce, so that LF can be set and the op-amp's
* output current read. It is opened (1e15 ohm) for the open-mode transient.
Rforce xloop.lf FORCE 1
Vforce FORCE SUM 0

* parameters as node voltages
Bvdd VDDSET 0 v={vdd}

.nodeset v(NBIAS)=0.2 v(PBIAS)={vdd-0.4} v(xbias.SU)={vdd}
.nodeset v(PB)={vdd-0.45} v(PC)={vdd-0.8} v(NB)=0.25

.control
* read the supply
op
let supply = v(vddset)
set supply = $&supply
echo "loop_block: loop mode, RUN low, LF held at SUM"

* copy error, with RUN high so that only Vforce feeds SUM
alter vrunsel dc = 1
foreach current 0.5e-6 1.25e-6 2e-6
  alter vinset dc = $current
  op
  let error = (i(vforce) / ($current / 4) - 1) * 100
  echo "loop_block: I_in $current A, copy $&i(vforce) A"
  if $current < 1e-6
    echo "copy_error_0p5ua_pct = $&error"
  end
  if $current > 1e-6 and $current < 1.5e-6
    echo "copy_error_1p25ua_pct = $&error"
  end
  if $current > 1.5e-6
    echo "copy_error_2ua_pct = $&error"
  end
end

* loop-mode supply at 2 uA, DAC balanced
alter vinset dc = 2e-6
alter idac dc = 0.5e-6
op
let loop_power_uw = i(vloopdd) * $supply * 1e6
let block_power_uw = loop_power_uw - 2e-6 * $supply * 1e6
let ref = v(xloop.ref)
set ref = $&ref
echo "loop_power_uw = $&loop_power_uw"
echo "loop_power_without_diode_uw = $&block_power_uw"
echo "sum_v = $&v(sum)"

* transconductor against LFS
let low = 0.1 - $ref
let high = $supply - 0.1 - $ref
dc vforce $&low $&high 2m
let igm = i(vgmsense)
meas dc lfs_0p4ua_v find v(lfs) when igm=0.4e-6
meas dc lfs_2p2ua_v find v(lfs) when igm=2.2e-6
meas dc lfs_0p9 find v(lfs) when igm=0.9e-6
meas dc lfs_1p1 find v(lfs) when igm=1.1e-6
let gm_us = 0.2 / (lfs_1p1 - lfs_0p9)
let gm_range_us = 1.8 / (lfs_2p2ua_v - lfs_0p4ua_v)
echo "lfs_0p4ua_v = $&lfs_0p4ua_v"
echo "lfs_2p2ua_v = $&lfs_2p2ua_v"
echo "gm_us = $&gm_us"
echo "gm_range_us = $&gm_range_us"
set lfs_low = $&lfs_0p4ua_v
set lfs_high = $&lfs_2p2ua_v

* smoothing pole, LF driven through Vforce
alter @vforce[acmag] = 1
ac dec 50 10k 10meg
let smoothing = vdb(lfs) - vdb(xloop.lf)
meas ac pole when smoothing=-3.0103
let smoothing_pole_khz = pole / 1e3
echo "smoothing_pole_khz = $&smoothing_pole_khz"
alter @vforce[acmag] = 0

* output current of 1.5 uA both ways
* Idac of 2 uA leaves 1.5 uA for the op-amp to sink, and -1 uA asks it to source 1.5 uA.
foreach level $lfs_low $ref $lfs_high
  let offset = $level - $ref
  alter vforce dc = $&offset
  alter idac dc = 0.5e-6
  op
  let sum_mid = v(sum)
  set sum_mid = $&sum_mid
  alter idac dc = 2e-6
  op
  let sink_mv = (v(sum) - $sum_mid) * 1000
  set sink_mv = $&sink_mv
  alter idac dc = -1e-6
  op
  let source_mv = (v(sum) - $sum_mid) * 1000
  set source_mv = $&source_mv
  echo "loop_block: LF at $level V, SUM moves $sink_mv mV sinking 1.5 uA and $source_mv mV sourcing 1.5 uA"
  if $level = $lfs_low
    echo "sum_shift_sink_lfs_low_mv = $sink_mv"
    echo "sum_shift_source_lfs_low_mv = $source_mv"
  end
  if $level = $ref
    echo "sum_shift_sink_mv = $sink_mv"
    echo "sum_shift_source_mv = $source_mv"
  end
  if $level = $lfs_high
    echo "sum_shift_sink_lfs_high_mv = $sink_mv"
    echo "sum_shift_source_lfs_high_mv = $source_mv"
  end
end
alter vforce dc = 0
alter idac dc = 0

* mode switch drop in the open mode
alter vloopsel dc = 0
alter vinset dc = 2.2e-6
op
let switch_drop_mv = (v(iin) - v(drn)) * 1000
let open_leak_na = (2.2e-6 + i(vsense)) * 1e9
echo "switch_drop_mv = $&switch_drop_mv"
echo "open_leak_na = $&open_leak_na"
echo "drn_open_2p2ua_v = $&v(drn)"
alter vloopsel dc = 1
op
echo "drn_loop_2p2ua_v = $&v(drn)"

* open-mode supply current from a transient, RUN high
alter vloopsel dc = 0
alter vinset dc = 2e-6
alter rforce = 1e15
tran 0.1u 20u
meas tran off_supply avg i(vloopdd) from=10u to=20u
meas tran off_gm avg i(vgmsense) from=10u to=20u
let off_current_na = (off_supply + off_gm) * 1e9
let off_gm_na = off_gm * 1e9
echo "off_gm_na = $&off_gm_na"
let last = length(time) - 1
let lf_open_mv = v(xloop.lf)[last] * 1000
let lfs_open_mv = v(lfs)[last] * 1000
echo "off_current_na = $&off_current_na"
echo "lf_open_mv = $&lf_open_mv"
echo "lfs_open_mv = $&lfs_open_mv"

* start-up reference, loop mode with RUN low
alter vloopsel dc = 1
alter vrunsel dc = 0
alter rforce = 1
op
let reference = i(vforce)
set reference = $&reference
echo "loop_block: start-up reference copy $&reference A"

* start-up from a supply ramp, no node set
alter vrampsel dc = 1
tran 0.1u 50u uic
let icopy = i(vforce)
let last = length(time) - 1
let final = icopy[last]
echo "loop_block: copy at the end $&final A"
if abs(final / $reference - 1) lt 0.05
  let outside = abs(icopy / $reference - 1) gt 0.05
  let startup_us = vecmax(time * outside) * 1e6
  echo "startup_us = $&startup_us"
  let sum_end = v(sum)[last]
  let lf_end = v(xloop.lf)[last]
  echo "startup_sum_v = $&sum_end"
  echo "startup_lf_v = $&lf_end"
end
.endc

.end
