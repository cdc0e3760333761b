* KEVCO analog chain start-up

.param tramp=10u vin=0.25

* The supply ramp starts at 200 us, ten sensor time constants after the sensor source.
.param tstart=200u

* Tighten trtol, as in every deck with the kit's flip-flops
.option trtol=1

.include ../circuits/kevco_bias.spice
.include ../circuits/kevco_opamp.spice
.include ../circuits/kevco_vi.spice
.include ../circuits/kevco_osc_core.spice

* supply ramp through the source impedance
Vsupply SUPPLY 0 dc {vdd} pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
Rsupply SUPPLY VDD 5

* sensor model, on from t = 0
Vsensor SENSE 0 {vin}
Rsensor SENSE INP 1meg
Csensor INP 0 20p

* front end and core, the follower current sensed
Xbias VDD 0 NBIAS PBIAS 0 VDD kevco_bias
Xamp VDD 0 INP SRC GATE NBIAS 0 VDD kevco_opamp
Xvi GATE SRC DRN 0 kevco_vi
Vsense IIN DRN 0
Xcore VDD 0 IIN EN FM kevco_osc_core
Cw_gate GATE 0 5f
Cw_iin IIN 0 10f
Cw_fm FM 0 5f

* hold EN low until the ramp ends
Ven ENS 0 pwl(0 0 {tstart+tramp} 0 {tstart+tramp+5n} {vdd})
Ren ENS EN 5k

* load FM with the sample flip-flop
* CLK and RESET_B follow the supply through 1 kohm, so the clock is high from the start and
* the master latch stays closed while FM moves.
Rclock VDD CLK 1k
Cw_clk CLK 0 20f
Rreset VDD RESET_B 1k
Cw_reset RESET_B 0 20f
Xsample SAMPLE SAMPLE_N CLK FM RESET_B VDD 0 sg13g2_dfrbp_1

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
Bvdd VDDSET 0 v={vdd}
Bramp RAMPEND 0 v={tstart+tramp}

* The nodesets reach only the .op of the reference. The transient uses uic, so it starts
* from zero on every node and sets nothing.
.nodeset v(NBIAS)=0.2 v(PBIAS)={vdd-0.4} v(xbias.SU)={vdd}
.nodeset v(SRC)={vin} v(GATE)={vin+0.35} v(IIN)={vdd-0.5}
.nodeset v(xcore.PB)={vdd-0.45} v(xcore.PC)={vdd-0.8} v(xcore.NB)=0.25

.control
save i(vsense) v(fm) v(rcopy) v(vinset) v(vddset) v(rampend) v(xcore.pb) v(xcore.pc) v(src) v(gate)

* find the running reference
op
let iref = i(vsense)
let rcorner = v(rcopy) / 1e-6
let iexp = v(vinset) / rcorner
let ratio = iref / iexp
echo "startup_core: R $&rcorner ohm, reference $&iref A, expected VIN / R $&iexp A, ratio $&ratio"
if ratio < 0.9 or ratio > 1.1
  echo "startup_core: reference outside 10% of VIN / R, no figure"
  quit
end

* ramp the whole chain from zero
* Scalars are carried as variables because vectors stay behind in the op plot.
set reference = $&iref
let ramp_end = v(rampend)
let tstop = ramp_end + 60e-6
let level = v(vddset) / 2
set rampend = $&ramp_end
set stop = $&tstop
set level = $&level
tran 0.5u $&tstop uic

* report the chain at the end
let last = length(time) - 1
let pb_end = v(xcore.pb)[last]
let pc_end = v(xcore.pc)[last]
let src_end = v(src)[last]
let gate_end = v(gate)[last]
echo "startup_core: at the end PB $&pb_end V, PC $&pc_end V, SRC $&src_end V, GATE $&gate_end V"

* hand the waveforms to the post
set wr_singlescale
set wr_vecnames
let isense = i(vsense)
let fm = v(fm)
wrdata startup_core.txt isense fm
echo "settle_run reference $reference ramp_end $rampend stop $stop"
echo "settle_fm enable $rampend level $level"
.endc

.end
