* KEVCO op-amp loop gain

.param vin=0.25

.include ../circuits/kevco_bias.spice
.include ../circuits/kevco_opamp.spice
.include ../circuits/kevco_vi.spice
.include ../circuits/kevco_osc_core.spice

* supply
Vsupply VDD 0 {vdd}

* sensor model
Vsensor SENSE 0 {vin}
Rsensor SENSE INP 1meg
Csensor INP 0 20p

* bias reference
Xbias VDD 0 NBIAS PBIAS 0 VDD kevco_bias

* loop
Xamp VDD 0 INP INN OUT NBIAS 0 VDD kevco_opamp
Xvi OUT SRC DRN 0 kevco_vi

* oscillator core
* EN is held low so that the ring rests at the rails and the operating point is a stable one.
Xcore VDD 0 DRN 0 FM kevco_osc_core

* estimated wire loads
Cw_gate OUT 0 5f
Cw_iin DRN 0 10f
Cw_fm FM 0 5f

* Tian probe at the feedback wire
Vprobe INN SRC dc 0 ac 0
Iprobe 0 SRC dc 0 ac 0

* Start the operating point in the running state, because the bias also has a zero-current solution.
.nodeset v(NBIAS)=0.2 v(PBIAS)={vdd-0.4} v(xbias.SU)={vdd}

.control
* inject voltage
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 50 1 100meg

* inject current
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 50 1 100meg

* combine both runs
* The return ratios of the two injections are merged as in Tian's method (Tian et al., Striving for
* small-signal stability, IEEE Circuits and Devices Magazine, 2001). -i(vprobe) flows into INN.
let tv = -ac1.v(src) / ac1.v(inn)
let ti = (1 + i(vprobe)) / (-i(vprobe))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

* measure crossing
meas ac loop_ugf when loop_db=0 fall=1
meas ac loop_phase find loop_deg at=loop_ugf
meas ac loop_dc find loop_db at=1

* print only when the loop crosses 0 dB
let pm = 180 + loop_phase
let ugf = loop_ugf / 1e3 + 0 * pm
let dc = loop_dc + 0 * pm
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf"
echo "dc_gain_db = $&dc"
.endc

.end
