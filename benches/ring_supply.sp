* KEVCO ring supply dependence

.param vdd=1.2 vin=0.25
.option trtol=1 vntol=1e-7

.include ../circuits/kevco_bias.spice
.include ../circuits/kevco_opamp.spice
.include ../circuits/kevco_vi.spice
.include ../circuits/kevco_osc_core.spice

* feed the supply
Vsupply VDD 0 {vdd}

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

* release EN at 1 us
Ven ENS 0 pwl(0 0 1u 0 1.001u {vdd})
Ren ENS EN 5k

.save v(xcore.xring.n2) v(xcore.xring.n3) v(xcore.xring.s2) v(xcore.xring.c2) v(xcore.xring.t2)

.control
* Stage 2 is read as its node n2 rises and stage 3 answers. The source current is the drop
* across the stage's triode degeneration (t2), taken where n2 has risen 0.2 V, on the flat part
* of its charge, and where n3 crosses mid-rail, which ends the stage's delay.
foreach supply 1.08 1.2 1.32
  alterparam vdd=$supply
  reset
  tran 20n 60u 0 20n
  let half = $supply / 2
  meas tran rise3 when v(xcore.xring.n2)=half rise=3
  meas tran rise5 when v(xcore.xring.n2)=half rise=5
  let period = (rise5 - rise3) / 2
  meas tran answer when v(xcore.xring.n3)=half fall=3
  meas tran trip_up find v(xcore.xring.n2) at=answer
  meas tran source_at_trip find v(xcore.xring.s2) at=answer
  meas tran drain_at_trip find v(xcore.xring.c2) at=answer
  meas tran degeneration_at_trip find v(xcore.xring.t2) at=answer
  meas tran charging when v(xcore.xring.n2)=0.2 rise=3
  meas tran degeneration_flat find v(xcore.xring.t2) at=charging
  meas tran answer_down when v(xcore.xring.n3)=half rise=3
  meas tran trip_down find v(xcore.xring.n2) at=answer_down
  let cascode_vsd = source_at_trip - drain_at_trip
  let current_ratio = ($supply - degeneration_at_trip) / ($supply - degeneration_flat)
  let frequency = 1 / period
  echo "ring_supply $supply $&frequency $&trip_up $&trip_down $&cascode_vsd $&current_ratio"
end
.endc

.end
