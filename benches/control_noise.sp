* KEVCO control-current noise

.param vdd=1.2 vin=0.25

.include ../circuits/kevco_bias.spice
.include ../circuits/kevco_opamp.spice
.include ../circuits/kevco_vi.spice
.include ../circuits/kevco_osc_core.spice

* feed the supply
Vsupply VDD 0 {vdd}

* model the sensor
Vsensor SENSE 0 dc {vin} ac 1
Rsensor SENSE INP 1meg
Csensor INP 0 20p

* build the front end and core with the ring held
Xbias VDD 0 NBIAS PBIAS kevco_bias
Xamp VDD 0 INP SRC GATE NBIAS kevco_opamp
Xvi GATE SRC DRAIN 0 kevco_vi
Vcontrol IIN DRAIN 0
Xcore VDD 0 IIN 0 FM kevco_osc_core
Cw_gate GATE 0 5f
Cw_iin IIN 0 10f
Cw_fm FM 0 5f

* sense the control current as a voltage, 1 V an ampere
Hcontrol ISENSE 0 Vcontrol 1

.control
* Integrate the noise over the signal band, by default from the lowest bin of a 2^18-clock
* record to 1 kHz. The ring is held, because ngspice has no periodic noise analysis, so this
* is an estimate of the running circuit's noise.
if $?band_low = 0
  set band_low = 4
end
if $?band_high = 0
  set band_high = 1000
end
echo "control_band $band_low $band_high"
op
let current = abs(i(vcontrol))
echo "control_current $&current"
noise v(isense) vsensor dec 20 $band_low $band_high
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
let density_low = onoise_spectrum[0]
let density_high = onoise_spectrum[length(onoise_spectrum) - 1]
echo "control_transconductance $&gain"
echo "control_density $&density_low $&density_high"
setplot noise2
let band_rms = onoise_total
echo "control_band_rms $&band_rms"
.endc

.end
