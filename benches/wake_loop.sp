* KEVCO wake from power-down in the loop mode

.param vin=0.25

* PD falls at 200 us with the supply steady, and LOOP rises 3.5 us later, on the fourth clock
* edge after PD's fall, as the logic raises it after the release of PD. RUN stays low, so C1
* stays shorted. The running references are an operating point with PD low, LOOP high and the
* nodesets below, set by reference=1. The transient drops all three and uses uic, so it starts
* from zero on every node with PD high and sets nothing.
.param tfall=200u tloop={tfall+3.5u} reference=0

.include ../circuits/kevco_bias.spice
.include ../circuits/kevco_opamp.spice
.include ../circuits/kevco_vi.spice
.include ../circuits/kevco_osc_core.spice
.include ../circuits/kevco_loop.spice
.include ../circuits/kevco_dac.spice
.include ../circuits/kevco_gm.spice

* supply through the source impedance
* It ramps up over 10 us from the transient's zero state, with PD high, and is steady long before
* PD falls. The DC value gives the running reference.
Vsupply SUPPLY 0 dc {vdd} pwl(0 0 10u {vdd})
Rsupply SUPPLY VDD 5

* sensor model
Vsensor SENSE 0 {vin}
Rsensor SENSE INP 1meg
Csensor INP 0 20p

* PD, LOOP and RUN through kit cells, as the channel drives them
Vpower PDS 0 pwl(0 {vdd * (1 - reference)} {tfall} {vdd * (1 - reference)} {tfall+2n} 0)
Xpower PD PDS VDD 0 sg13g2_buf_1
Xpower_n PDN PD VDD 0 sg13g2_inv_1
Vloop LOOPS 0 pwl(0 {vdd * reference} {tloop} {vdd * reference} {tloop+2n} {vdd})
Xloopbuffer LOOP LOOPS VDD 0 sg13g2_buf_2
Vrun RUN 0 0
Vsd SD 0 0
Cw_pd PD 0 10f
Cw_pdn PDN 0 10f
Cw_loop LOOP 0 10f

* front end, loop blocks and core, the ring held
Xbias VDD 0 NBIAS PBIAS PD PDN kevco_bias
Xamp VDD 0 INP SRC GATE NBIAS PD PDN kevco_opamp
Xvi GATE SRC DRN 0 kevco_vi
Xloop VDD 0 DRN IIN SUM LFS RUN LOOP NBIAS PDN kevco_loop
Xdac VDD 0 SD SUM LOOP NBIAS PD PDN kevco_dac
Xgm LFS IIN 0 LOOP kevco_gm
Xcore VDD 0 IIN 0 FM kevco_osc_core
Cw_gate GATE 0 5f
Cw_drn DRN 0 5f
Cw_iin IIN 0 10f
Cw_fm FM 0 5f

* parameters as node voltages
Bfall FALLSET 0 v={tfall}

* Shunt every node, as the channel decks do, for the nodes that the open mode leaves to leakage
.option rshunt=1e12

.if (reference == 1)
.nodeset v(NBIAS)=0.2 v(PBIAS)={vdd-0.4} v(xbias.SU)={vdd}
.nodeset v(SRC)={vin} v(GATE)={vin+0.35} v(DRN)={vdd-0.45}
.nodeset v(SUM)={0.6 * vdd} v(LFS)={0.6 * vdd}
.endif

.save @n.xdac.xsteer.xm3.nsg13_lv_pmos[ids] @n.xloop.xn4.nsg13_lv_nmos[ids] v(fallset)

.control

* find the running references
alterparam reference=1
reset
op
let id_op = abs(@n.xdac.xsteer.xm3.nsg13_lv_pmos[ids])
let copy_op = abs(@n.xloop.xn4.nsg13_lv_nmos[ids])
echo "wake_loop: reference I_d $&id_op A, I_in / 4 $&copy_op A"
if id_op < 0.5e-6 or copy_op < 0.01e-6
  echo "wake_loop: references off their running state, no figure"
  quit
end
set id_ref = $&id_op
set copy_ref = $&copy_op

* run the standby and the wake
let fall = v(fallset)
let tstop = fall + 150e-6
set fall = $&fall
set stop = $&tstop
alterparam reference=0
reset
tran 0.5u $stop uic

* hand the waveforms to the post
set wr_singlescale
set wr_vecnames
let dac = abs(@n.xdac.xsteer.xm3.nsg13_lv_pmos[ids])
let copy = abs(@n.xloop.xn4.nsg13_lv_nmos[ids])
wrdata wake_loop.txt dac copy
echo "wake_loop_run reference_dac $id_ref reference_copy $copy_ref fall $fall stop $stop"
.endc

.end
