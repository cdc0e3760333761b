* KEVCO loop mode balance at DC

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
Vsensor SENSE 0 0.25
Rsensor SENSE VIN 1meg
Csensor VIN 0 20p

* front end as in the channel
Xbias VDD 0 NBIAS PBIAS kevco_bias
Xamp VDD 0 VIN SRC GATE NBIAS kevco_opamp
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
* The ring is left out, because a held-open loop has no DC point with the ring running, and
* the mirror is what loads IIN at DC.
Xloop VDD 0 DRN IIN SUM LFS RUN LOOP NBIAS kevco_loop
Xdac VDD 0 SD SUM LOOP NBIAS kevco_dac
Xgm LFS IIN 0 LOOP kevco_gm
Xmirror VDD 0 IIN PB PC NB kevco_mirror

* virtual ground of the integrator
* The source stands for the op-amp's hold on SUM and senses the net current into it.
Vsum SUM 0 {0.6 * vdd}

.nodeset v(NBIAS)=0.2 v(PBIAS)={vdd-0.4} v(xbias.SU)={vdd}
.nodeset v(SRC)=0.25 v(GATE)=0.6 v(DRN)={vdd-0.45}
.nodeset v(PB)={vdd-0.45} v(PC)={vdd-0.8} v(NB)=0.25

.control
set num_threads=1
save i(vsum) v(vdd) v(sense) v(drn) v(src) v(sd) v(xloop.lf)

* SD high, then low, each at 0 C and 70 C
* The outer sweep is the temperature, so the first seven points are at 0 C. Both temperatures
* come from one netlist, so a mismatch sample holds one draw at both.
dc vsensor 0.1 0.4 0.05 temp 0 70 70
let high = i(vsum)
let sd_high = vecmin(v(sd))
set high_plot = $curplot
alter vsample dc = 0
dc vsensor 0.1 0.4 0.05 temp 0 70 70
let low = i(vsum)
let sd_low = vecmax(v(sd))
let high = {$high_plot}.high
let sd_high = {$high_plot}.sd_high

let points = length(low)
if points ne 14
  echo "loop_balance: the sweep gave $&points points, not 14, no figure"
  quit
end
echo "loop_balance: SD at least $&sd_high V while high, at most $&sd_low V while low"
let supply = v(vdd)[0]
if sd_high lt 0.9 * supply or sd_low gt 0.1 * supply
  echo "loop_balance: SD did not reach its levels, no figure"
  quit
end

* print I_d and I_in / 4 at each point
let inputs = v(sense)
let headroom = v(drn) - v(src)
let lf = v(xloop.lf)
let k = 0
while k lt points
  let temperature = 70 * floor(k / 7)
  let input = inputs[k]
  let id = high[k] - low[k]
  let copy = -low[k]
  let drain = headroom[k]
  let output = lf[k]
  echo "balance_point $&temperature $&input $&id $&copy $&drain $&output"
  let k = k + 1
end
.endc

.end
