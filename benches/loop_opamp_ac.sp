* KEVCO loop op-amp stability

.param iin=2u

.include ../circuits/kevco_bias.spice
.include ../circuits/kevco_mirror.spice
.include ../circuits/kevco_loop.spice
.include ../circuits/kevco_gm.spice

* supply and mode
Vsupply VDD 0 {vdd}
Vloop LOOP 0 {vdd}
Vmode MODE 0 0
Brun RUN 0 v={vdd}*v(MODE)

* bias, input current and DAC stand-in
* The DAC stand-in balances the input copy, so that the integrating case has a DC point.
Xbias VDD 0 NBIAS PBIAS 0 VDD kevco_bias
Iin DRN 0 {iin}
Idac 0 SUM {iin/4}
Cdac SUM 0 50f

* loop block, transconductor and core mirror
Xloop VDD 0 DRN IIN SUM LFS RUN LOOP NBIAS VDD kevco_loop
Xgm LFS IIN 0 LOOP kevco_gm
Xmirror VDD 0 IIN PB PC NB kevco_mirror

* DC path for the integrating case
* Lhold closes the op-amp loop at DC only. It resonates with C1 at 0.05 Hz, below the sweep.
Lhold xloop.lf SUM 1e12

* Tian probe across XRI, between SUM and the op-amp input
* The probe's voltage source sits in parallel with XRI. XRI takes its current from the source
* in the voltage run and carries none in the current run, so neither return ratio sees it.
Vprobe xloop.inn SUM dc 0 ac 0
Iprobe 0 SUM dc 0 ac 0

.nodeset v(NBIAS)=0.2 v(PBIAS)={vdd-0.4} v(xbias.SU)={vdd}
.nodeset v(PB)={vdd-0.45} v(PC)={vdd-0.8} v(NB)=0.25

.control
* RUN low shorts C1, and RUN high lets it integrate
foreach run 0 1
  alter vmode dc = $run
  set mode = shorted
  if $run > 0
    set mode = integrating
  end

  * inject voltage
  alter @vprobe[acmag]=1
  alter @iprobe[acmag]=0
  ac dec 50 1 100meg
  let tv = -v(sum) / v(xloop.inn)
  set voltage_run = $curplot

  * inject current
  alter @vprobe[acmag]=0
  alter @iprobe[acmag]=1
  ac dec 50 1 100meg

  * combine both runs
  * Tian et al., Striving for small-signal stability, IEEE Circuits and Devices Magazine, 2001.
  * -i(vprobe) flows into the op-amp input.
  let tv = {$voltage_run}.tv
  let ti = (1 + i(vprobe)) / (-i(vprobe))
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)

  * print the margin only when the loop crosses 0 dB
  let ugf = -1
  meas ac ugf when loop_db=0 fall=1
  if ugf > 0
    meas ac phase find loop_deg at=ugf
    * count the phase from its value at 1 Hz, a whole number of turns from 0
    let pm = 180 + phase - 360 * floor((loop_deg[0] + 180) / 360)
    let ugf_khz = ugf / 1e3
    echo "pm_{$mode}_deg = $&pm"
    echo "ugf_{$mode}_khz = $&ugf_khz"
  end
end
.endc

.end
