* KEVCO loop mode noise at SUM

.param vin=0.25

.include ../circuits/kevco_bias.spice
.include ../circuits/kevco_opamp.spice
.include ../circuits/kevco_vi.spice
.include ../circuits/kevco_mirror.spice
.include ../circuits/kevco_loop.spice
.include ../circuits/kevco_dac.spice
.include ../circuits/kevco_gm.spice

* supply
Vsupply VDD 0 {vdd}

* sensor model
Vsensor SENSE 0 dc {vin} ac 1
Rsensor SENSE VIN 1meg
Csensor VIN 0 20p

* front end as in the channel
Xbias VDD 0 NBIAS PBIAS 0 VDD kevco_bias
Xamp VDD 0 VIN SRC GATE NBIAS 0 VDD kevco_opamp
Xvi GATE SRC DRN 0 kevco_vi

* RUN and LOOP from kit buffers, as the logic block drives them
Vmode MODE_DRIVE 0 {vdd}
Xrun RUN MODE_DRIVE VDD 0 sg13g2_buf_2
Xloopbuffer LOOP MODE_DRIVE VDD 0 sg13g2_buf_2

* SD from the phase quantizer's XOR, one input held low
Vsample SAMPLE 0 {vdd}
Vprevious PREVIOUS 0 0
Xdiff SD SAMPLE PREVIOUS VDD 0 sg13g2_xor2_1

* loop block, DAC and transconductor, with the core's mirror on IIN
* The ring is left out, as in the balance deck, because a held-open loop has no DC point
* with the ring running. The loop suppresses the ring's own noise below its bandwidth.
Xloop VDD 0 DRN IIN SUM LFS RUN LOOP NBIAS VDD kevco_loop
Xdac VDD 0 SD SUM LOOP NBIAS 0 VDD kevco_dac
Xgm LFS IIN 0 LOOP kevco_gm
Xmirror VDD 0 IIN PB PC NB kevco_mirror

* virtual ground of the integrator
* The source stands for the op-amp's hold on SUM. Its current is the net current into SUM,
* sensed as a voltage of 1 V an ampere for .noise.
Vsum SUM 0 {0.6 * vdd}
Hsum ISUM 0 Vsum 1

* integrator output, held where RUN leaves it
* With SUM held by a source the op-amp runs open loop, and its output noise would reach SUM
* through C1, which the closed loop does not do. LF is therefore held too, so the op-amp's
* noise, like the ring's, stays out of the current into SUM.
Vlf xloop.lf 0 {0.6 * vdd}

.nodeset v(NBIAS)=0.2 v(PBIAS)={vdd-0.4} v(xbias.SU)={vdd}
.nodeset v(SRC)=0.25 v(GATE)=0.6 v(DRN)={vdd-0.45}
.nodeset v(PB)={vdd-0.45} v(PC)={vdd-0.8} v(NB)=0.25

.control
set num_threads=1
if $?inputs = 0
  set inputs = ( 0.1 0.25 0.4 )
end
if $?band_low = 0
  set band_low = 4
end
if $?band_high = 0
  set band_high = 1000
end
echo "loop_noise_band $band_low $band_high"
let supply = @vsupply[dc]
echo "loop_noise_supply $&supply"

foreach input $inputs
  alter vsensor dc = $input

  * balance slope d(I_in / 4)/dVIN with SD low
  * i(vsum) is minus I_in / 4 while SD is low, so the slope of I_in / 4 is minus its slope.
  alter vsample dc = 0
  let low = $input - 0.01
  let high = $input + 0.01
  dc vsensor $&low $&high 0.01
  let sweep = i(vsum)
  let slope = (sweep[0] - sweep[2]) / 0.02
  let sd_low = vecmax(v(sd))
  set slope = "$&slope"
  set sd_low = "$&sd_low"

  * currents at the input with SD low, then high
  op
  let copy = -i(vsum)
  set copy = "$&copy"
  alter vsample dc = $&supply
  op
  let dac = i(vsum) + $copy
  let sd_high = v(sd)
  set dac = "$&dac"
  set sd_high = "$&sd_high"
  echo "loop_noise_balance $input $copy $dac $slope $sd_high $sd_low"
  if $sd_high lt 0.9 * $&supply or $sd_low gt 0.1 * $&supply
    echo "loop_noise: SD did not reach its levels at $input V, no figure"
    quit
  end

  * noise at SUM with SD high, then low
  * Each noise run leaves its totals as the current plot, and its spectra as the one before.
  * The summary argument 1 makes ngspice keep every device's sources in both plots.
  foreach level 1 0
    alter vsample dc = $level * $&supply
    noise v(isum) vsensor dec 20 $band_low $band_high 1
    let band_rms = onoise_total
    set band_rms = "$&band_rms"
    echo "loop_noise_devices $input $level"
    print all
    echo "loop_noise_devices_end $input $level"
    setplot previous
    let last = length(onoise_spectrum) - 1
    let density_low = onoise_spectrum[0]
    let density_high = onoise_spectrum[last]
    let gain = onoise_spectrum[0] / inoise_spectrum[0]
    echo "loop_noise_state $input $level $band_rms $&density_low $&density_high $&gain"
  end
end
.endc

.end
