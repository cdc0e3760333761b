* KEVCO wake from power-down

.param vin=0.25

* PD falls at 200 us with the supply steady, ten sensor time constants after the start.
* The running reference is an operating point with PD low and the nodesets below, set by
* reference=1. The transient drops both and uses uic, so it starts from zero on every node with PD
* high and sets nothing.
.param tfall=200u reference=0

.include ../circuits/kevco_bias.spice
.include ../circuits/kevco_opamp.spice
.include ../circuits/kevco_vi.spice
.include ../circuits/kevco_osc_core.spice
.include ../circuits/kevco_loop.spice

* supply through the source impedance
* It ramps up over 10 us from the transient's zero state, with PD high, and is steady long before
* PD falls. The DC value gives the running reference.
Vsupply SUPPLY 0 dc {vdd} pwl(0 0 10u {vdd})
Rsupply SUPPLY VDD 5

* sensor model
Vsensor SENSE 0 {vin}
Rsensor SENSE INP 1meg
Csensor INP 0 20p

* PD through the channel's buffer and inverter
Vpower PDS 0 pwl(0 {vdd * (1 - reference)} {tfall} {vdd * (1 - reference)} {tfall+2n} 0)
Rpower PDS PDIN 5k
Xpower PD PDIN VDD 0 sg13g2_buf_1
Xpower_n PDN PD VDD 0 sg13g2_inv_1
Cw_pd PD 0 10f
Cw_pdn PDN 0 10f

* front end and core, the follower current sensed, the ring held
Xbias VDD 0 NBIAS PBIAS PD PDN kevco_bias
Xamp VDD 0 INP SRC GATE NBIAS PD PDN kevco_opamp
Xvi GATE SRC FOLLOWER 0 kevco_vi
Vsense DRN FOLLOWER 0
Xcore VDD 0 IIN RUN FM kevco_osc_core
Cw_gate GATE 0 5f
Cw_drn DRN 0 5f
Cw_iin IIN 0 10f
Cw_fm FM 0 5f

* mode switch
* The follower reaches the core only through XS1 of kevco_loop, which PD opens, so that the
* mirror does not carry the follower's leakage in power-down. RUN and LOOP stay low, as the
* logic holds them through the wake hold. kevco_gm is left out, because its source node, held by
* leakage behind its open switch, made the reference's operating point fail at ss_cold_bcs.
Xloop VDD 0 DRN IIN SUM LFS RUN LOOP NBIAS PDN kevco_loop
Vrun RUN 0 0
Vloop LOOP 0 0

* copy of the V-I resistor string, read at the corner
Itest 0 RCOPY 1u
XRC1 RCOPY RC1 0 rppd w=1u l=96u b=0
XRC2 RC1 RC2 0 rppd w=1u l=96u b=0
XRC3 RC2 RC3 0 rppd w=1u l=96u b=0
XRC4 RC3 RC4 0 rppd w=1u l=96u b=0
XRC5 RC4 RC5 0 rppd w=1u l=96u b=0
XRC6 RC5 RC6 0 rppd w=1u l=96u b=0
XRC7 RC6 RC7 0 rppd w=1u l=96u b=0
XRC8 RC7 0 0 rppd w=1u l=96u b=0

* parameters as node voltages
Bvin VINSET 0 v={vin}
Bfall FALLSET 0 v={tfall}

* Shunt every node, so that the nodes that PD leaves to leakage have a DC path
.option rshunt=1e12

.if (reference == 1)
.nodeset v(NBIAS)=0.2 v(PBIAS)={vdd-0.4} v(xbias.SU)={vdd}
.nodeset v(SRC)={vin} v(GATE)={vin+0.35} v(DRN)={vdd-0.5} v(IIN)={vdd-0.5}
.nodeset v(xcore.PB)={vdd-0.45} v(xcore.PC)={vdd-0.8} v(xcore.NB)=0.25
.endif

.save i(vsense) v(rcopy) v(vinset) v(fallset) v(nbias) v(gate) v(xcore.pb)

.control

* find the running reference
* The loop block's nodes that leakage holds in the open mode made this operating point fail at
* ss_cold_bcs, so it alone takes a gmin of 1e-10, which moves the reference by under 1e-8. The
* transient keeps the default of 1e-12.
alterparam reference=1
reset
option gmin=1e-10
op
let iref = i(vsense)
let rcorner = v(rcopy) / 1e-6
let iexp = v(vinset) / rcorner
let ratio = iref / iexp
echo "wake: R $&rcorner ohm, reference $&iref A, expected VIN / R $&iexp A, ratio $&ratio"
if ratio < 0.9 or ratio > 1.1
  echo "wake: reference outside 10% of VIN / R, no figure"
  quit
end

* run the standby and the wake
* Scalars are carried as variables because vectors stay behind in the op plot.
set reference = $&iref
let fall = v(fallset)
let tstop = fall + 150e-6
set fall = $&fall
set stop = $&tstop
alterparam reference=0
reset
option gmin=1e-12
tran 0.5u $stop uic

* report the standby level and the end
let last = length(time) - 1
let gate_end = v(gate)[last]
let nbias_end = v(nbias)[last]
meas tran gate_standby find v(gate) at=$fall
meas tran nbias_standby find v(nbias) at=$fall
meas tran pb_standby find v(xcore.pb) at=$fall
echo "wake: before PD falls GATE $&gate_standby V, NBIAS $&nbias_standby V, the mirror's PB $&pb_standby V; at the end GATE $&gate_end V, NBIAS $&nbias_end V"

* hand the waveform to the post
set wr_singlescale
set wr_vecnames
let isense = i(vsense)
wrdata wake.txt isense
echo "wake_run reference $reference fall $fall stop $stop"
.endc

.end
