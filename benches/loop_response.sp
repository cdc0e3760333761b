* KEVCO loop filter response and transconductance at the balance

.param vin=0.25

.include ../circuits/kevco_bias.spice
.include ../circuits/kevco_opamp.spice
.include ../circuits/kevco_vi.spice
.include ../circuits/kevco_osc_core.spice
.include ../circuits/kevco_loop.spice
.include ../circuits/kevco_dac.spice
.include ../circuits/kevco_gm.spice

* feed the supply
Vsupply VDD 0 {vdd}

* model the sensor, and the front end that feeds DRN
Vsensor SENSE 0 {vin}
Rsensor SENSE INP 1meg
Csensor INP 0 20p
Xbias VDD 0 NBIAS PBIAS 0 VDD kevco_bias
Xamp VDD 0 INP SRC GATE NBIAS 0 VDD kevco_opamp
Xvi GATE SRC DRN 0 kevco_vi

* drive LOOP, RUN and SD high from kit buffers
Vhigh HIGH 0 {vdd}
Xloopbuffer LOOP HIGH VDD 0 sg13g2_buf_2
Xrunbuffer RUN HIGH VDD 0 sg13g2_buf_2
Xsdbuffer SD HIGH VDD 0 sg13g2_buf_1

* loop block, DAC, transconductor and core
* The ring is held (EN low), so that the operating point is a DC one. Its mirror input loads
* kevco_gm's drain as it does in the channel.
Xloop VDD 0 DRN IIN SUM LFS RUN LOOP NBIAS VDD kevco_loop
Vdacsense SUM DACSUM 0
Xdac VDD 0 SD DACSUM LOOP NBIAS 0 VDD kevco_dac
Vgmsense IIN GMD 0
Xgm LFS GMD 0 LOOP kevco_gm
Xcore VDD 0 IIN EN FM kevco_osc_core
Ren EN 0 5k

* estimated wire loads, as in the channel
Cw_gate GATE 0 5f
Cw_drn DRN 0 5f
Cw_iin IIN 0 10f
Cw_loop LOOP 0 10f
Cw_run RUN 0 10f
Cw_fm FM 0 5f
Cw_sd SD 0 5f

* DC hold at the balance
* The loop is open, so the integrator has no DC point of its own. Lhold closes the op-amp
* loop at DC only, with LF held Vlevel above SUM, and with C1 it resonates near 0.05 Hz,
* far below the sweep. Ibalance takes the share of I_d that SD's density leaves out at the
* balance, so that the op-amp's output carries no current at rest, as in the running loop.
Lhold xloop.lf HOLD 1e12
Vlevel HOLD SUM 0
Ibalance SUM 0 0

* current injected into SUM
Iinject 0 SUM dc 0 ac 0

.nodeset v(NBIAS)=0.2 v(PBIAS)={vdd-0.4}

.control
* The caller sets loop_current, the balance current of the core, in .spiceinit.
op
let sum_v = v(sum)
let supply = v(vdd)
let low = 0.1 - sum_v
let high = supply - 0.1 - sum_v
set low = $&low
set high = $&high

* sweep LF for the transconductance
dc vlevel $low $high 1m
let igm = i(vgmsense)
let level = v(hold) - v(sum)
let below = $loop_current * 0.98
let above = $loop_current * 1.02
let lfs_below = -1
let lfs_above = -1
let lfs_balance = -1
let level_balance = 0
meas dc lfs_below find v(lfs) when igm=$&below
meas dc lfs_above find v(lfs) when igm=$&above
meas dc lfs_balance find v(lfs) when igm=$loop_current
meas dc level_balance find level when igm=$loop_current
if (lfs_below > 0) & (lfs_above > lfs_below)
  let gm = (above - below) / (lfs_above - lfs_below)
  echo "loop_gm $&gm"
  echo "loop_lfs_balance $&lfs_balance"
else
  echo "loop_gm_missing: kevco_gm does not reach $loop_current A over LF from $low to $high V above SUM"
end
set level_balance = $&level_balance

* operating point at the balance
alter vlevel dc = $level_balance
op
let id = -i(vdacsense)
let copy = id + i(vlevel)
set rest = $&copy
set dac = $&id
echo "loop_id $&id"
echo "loop_copy $&copy"

* take the DAC's surplus off SUM, and check the rest
let surplus = id - copy
alter ibalance dc = $&surplus
op
let lfs_rest = v(lfs)
let output_rest = i(vlevel)
let gm_rest = i(vgmsense)
echo "loop_lfs_rest $&lfs_rest"
echo "loop_output_rest $&output_rest"
echo "loop_gm_rest $&gm_rest"

* response of LFS to a current into SUM
alter @iinject[acmag] = 1
ac dec 20 10 100meg
let hz = real(frequency)
let re_lfs = real(v(lfs))
let im_lfs = imag(v(lfs))
let count = length(hz)
let k = 0
while k < count
  let f_k = hz[k]
  let re_k = re_lfs[k]
  let im_k = im_lfs[k]
  echo "loop_z $&f_k $&re_k $&im_k"
  let k = k + 1
end
.endc

.end
