* KEVCO bias start-up

.param tramp=10u

.include ../circuits/kevco_bias.spice
.include ../circuits/kevco_opamp.spice
.include ../circuits/kevco_vi.spice

* supply ramp through the source impedance
Vsupply SUPPLY 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Rsupply SUPPLY VDD 5

* bias, its supply current sensed
Vsense VDD VDDBIAS 0
Xbias VDDBIAS 0 NBIAS PBIAS 0 VDDBIAS kevco_bias

* op-amp follower as the NBIAS load
Vsensor SENSE 0 0.25
Rsensor SENSE INP 1meg
Csensor INP 0 20p
Xamp VDD 0 INP INN OUT NBIAS 0 VDD kevco_opamp
Xvi OUT INN DRN 0 kevco_vi
XMdiode DRN DRN VDD VDD sg13_lv_pmos w=10u l=2u ng=2

* copy of the bias resistor string, read at the corner
Itest 0 RCOPY 0.5u
XRC1 RCOPY RC1 0 rppd w=1u l=110u b=0
XRC2 RC1 RC2 0 rppd w=1u l=110u b=0
XRC3 RC2 RC3 0 rppd w=1u l=110u b=0
XRC4 RC3 0 0 rppd w=1u l=110u b=0

* corner temperature and ramp time as node voltages
Btemp TEMP 0 v=temper
Btramp TRAMP 0 v={tramp}

.nodeset v(NBIAS)=0.2 v(PBIAS)={vdd-0.4} v(xbias.SU)={vdd}

.control
save i(vsense) v(rcopy) v(temp) v(tramp)

* find the running reference
op
* one branch is half the supply current of the bias
let iref = i(vsense) / 2
let rref = v(rcopy) / 0.5e-6
let ut = 1.380649e-23 * (v(temp) + 273.15) / 1.602176634e-19
* Take n = 1.3. With the bulk at VSS the drop is UT ln(K) in deep weak inversion, and moderate
* inversion of XM1 and the VDS difference of the pair lift it by up to half again.
let iexp = 1.3 * ut * ln(4) / rref
let ratio = iref / iexp
let tramp = v(tramp)
echo "startup: ramp $&tramp s, R $&rref ohm, reference $&iref A a branch, expected $&iexp A, ratio $&ratio"
if ratio < 0.7 or ratio > 1.3
  echo "startup: reference outside 30% of n UT ln(K) / R, no figure"
  quit
end

* ramp the supply from zero
* The reference and the stop time are carried as variables because vectors stay behind in the
* op plot. The post reads them from the settle_run line and the current from startup.txt.
set reference = $&iref
let tstop = tramp + 150e-6
set stop = $&tstop
set rampend = $&tramp
tran 0.1u $&tstop

* hand the waveform to the post
set wr_singlescale
set wr_vecnames
let isense = i(vsense) / 2
wrdata startup.txt isense
echo "settle_run reference $reference ramp_end $rampend stop $stop"
.endc

.end
