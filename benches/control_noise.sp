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
Xbias VDD 0 NBIAS PBIAS 0 VDD kevco_bias
Xamp VDD 0 INP SRC GATE NBIAS 0 VDD kevco_opamp
Xvi GATE SRC DRAIN 0 kevco_vi
Vcontrol IIN DRAIN 0
Xcore VDD 0 IIN 0 FM kevco_osc_core
Cw_gate GATE 0 5f
Cw_iin IIN 0 10f
Cw_fm FM 0 5f

* sense the follower current as a voltage, 1 V an ampere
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

* take the V-I transconductance from the follower current
* Each noise run leaves its totals as the current plot, and its spectra as the one before.
noise v(isense) vsensor dec 20 $band_low $band_high
let follower_rms = onoise_total
echo "control_follower_rms $&follower_rms"
setplot previous
let gain = onoise_spectrum[0] / inoise_spectrum[0]
set transconductance = "$&gain"
echo "control_transconductance $&gain"

* refer the ring sources' gate line PB to the input
noise v(xcore.pb) vsensor dec 20 $band_low $band_high
let source_rms = inoise_total * $transconductance
echo "control_source_rms $&source_rms"

* refer the ring sinks' gate line NB to the input
* NB holds the follower, the mirror input, the replica leg and the sink diode, so the sinks'
* current is the noisier of the ring's two currents. The model takes it for the control current.
noise v(xcore.nb) vsensor dec 20 $band_low $band_high
let nb_rms = onoise_total
let band_rms = inoise_total * $transconductance
echo "control_nb_rms $&nb_rms"
echo "control_band_rms $&band_rms"
setplot previous
let density_low = inoise_spectrum[0] * $transconductance
let density_high = inoise_spectrum[length(inoise_spectrum) - 1] * $transconductance
echo "control_density $&density_low $&density_high"
.endc

.end
