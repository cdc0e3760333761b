* KEVCO temperature source, start-up and settling

.include ../circuits/kevco_bias.spice
.include ../circuits/kevco_opamp.spice
.include ../circuits/kevco_vi.spice
.include ../circuits/kevco_mirror.spice
.include ../circuits/kevco_temp.spice
.include kevco_decimator_cosim.spice

* RST_N rises at 2.25 us with TSEL at 1, so RUN rises after the loop mode's hold of 64 clocks. A
* one-clock RST_N pulse at pulse_at ends the first conversion of 320 clocks (the settling span and
* one window) and changes TSEL to 2, and RUN rises after a second hold. The run ends at 800 us,
* more than 300 clocks after that.
.param pulse_at=400u

* supply, steady from the start
Vsupply VDD 0 {vdd}

* sensor model
Vsensor SENSE 0 0.25
Rsensor SENSE VIN 1meg
Csensor VIN 0 20p

* clock, reset and settings
* The bridges of the co-simulated counter take ideal sources. TSEL changes within the pulse, while
* RUN is low.
Vclock CLK 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
Vreset RST_N 0 pwl(0 0 2.25u 0 2.252u {vdd} {pulse_at} {vdd} {pulse_at+2n} 0 {pulse_at+1u} 0 {pulse_at+1.002u} {vdd})
Vtsel1 TSEL1 0 pwl(0 0 {pulse_at+0.5u} 0 {pulse_at+0.502u} {vdd})
Vtsel0 TSEL0 0 pwl(0 {vdd} {pulse_at+0.5u} {vdd} {pulse_at+0.502u} 0)
Vmode MODE 0 {vdd}
Vpower PD 0 0
Vwindow1 WINDOW1 0 0
Vwindow0 WINDOW0 0 0
Vsd SD 0 0

* counter
Xcount CLK RST_N PD SD WINDOW1 WINDOW0 MODE TSEL1 TSEL0 RUN LOOP TEN TEN_N SEL_EL SEL_P_N SEL_C_N
+ COUNT14 COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0
+ LENGTH1 LENGTH0 LOOPED SOURCE1 SOURCE0 VALID VDD 0 kevco_decimator

* temperature source and mux
Xtemp VDD 0 TEN TEN_N SEL_EL SEL_P_N SEL_C_N VIN INP VP VC kevco_temp

* front end as in the channel, its follower into the core's mirror
* The op-amp's own input loads INP.
Xbias VDD 0 NBIAS PBIAS 0 VDD kevco_bias
Xamp VDD 0 INP SRC GATE NBIAS 0 VDD kevco_opamp
Xvi GATE SRC DRN 0 kevco_vi
Xmirror VDD 0 DRN PB PC NB kevco_mirror
Cw_gate GATE 0 5f
Cw_drn DRN 0 5f

* parameters as node voltages
Bpulse PULSE_AT 0 v={pulse_at}

.nodeset v(NBIAS)=0.2 v(PBIAS)={vdd-0.4} v(xbias.SU)={vdd}
.nodeset v(SRC)=0.25 v(GATE)=0.6 v(DRN)={vdd-0.45}

.save v(run) v(ten) v(vp) v(vc) v(inp) v(pulse_at)

.control
set num_threads=1
option rshunt=1e12
tran 10n 800u 0 100n

* hand the waveforms to the post
set wr_singlescale
set wr_vecnames
wrdata temp_startup.txt run ten vp vc inp
let pulse = v(pulse_at)[0]
let last = length(time) - 1
let end = time[last]
echo "temp_startup_run pulse $&pulse stop $&end"
.endc

.end
