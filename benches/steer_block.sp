* KEVCO DAC copy ratio of the steering block

.include ../circuits/kevco_bias.spice
.include ../circuits/kevco_opamp.spice
.include ../circuits/kevco_vi.spice
.include ../circuits/kevco_steer.spice

* supply
Vsupply VDD 0 {vdd}

* bias reference, as in the channel
Xbias VDD 0 NBIAS PBIAS 0 VDD kevco_bias

* LOOP and SD from kit buffers
Vmode MODE_DRIVE 0 {vdd}
Xloopbuffer LOOP MODE_DRIVE VDD 0 sg13g2_buf_2
Vbit SD_DRIVE 0 {vdd}
Xsdbuffer SD SD_DRIVE VDD 0 sg13g2_buf_1

* DAC, wired as kevco_dac, with I_d sensed between the V-I's drain and the input diode
Xsteer VDD 0 SD SUM LOOP NBIAS SUPPLY REFERENCE DIODE kevco_steer
Xamp SUPPLY 0 REFERENCE SOURCE GATE NBIAS 0 SUPPLY kevco_opamp
Xvi GATE SOURCE DRAIN 0 kevco_vi
Vdiode DIODE DRAIN 0

* virtual ground of the integrator
* The source stands for the loop op-amp's hold on SUM and senses the current into it.
Vsum SUM 0 {0.6 * vdd}

.nodeset v(NBIAS)=0.2 v(PBIAS)={vdd-0.4} v(xbias.SU)={vdd}

.control
set num_threads=1
save i(vsum) i(vdiode) v(vdd) v(sd)

* SD high
op
let sum_high = i(vsum)
let id = i(vdiode)
let sd_high = v(sd)
let supply = v(vdd)
set high_plot = $curplot

* SD low
alter vbit dc = 0
op
let sum_low = i(vsum)
let sd_low = v(sd)
let sum_high = {$high_plot}.sum_high
let id = {$high_plot}.id
let sd_high = {$high_plot}.sd_high
let supply = {$high_plot}.supply

* check the levels and currents before the figure
let id_ua = id * 1e6
let sum_ua = sum_high * 1e6
let low_na = sum_low * 1e9
echo "steer_block: SD $&sd_high V while high, $&sd_low V while low"
echo "steer_block: I_d $&id_ua uA, SUM $&sum_ua uA with SD high and $&low_na nA with SD low"
if sd_high lt 0.9 * supply or sd_low gt 0.1 * supply
  echo "steer_block: SD did not reach its levels, no figure"
  quit
end
if id lt 0.2e-6 or sum_high lt 0.2e-6
  echo "steer_block: the DAC carries no current, no figure"
  quit
end
if abs(sum_low) ge 0.01 * sum_high
  echo "steer_block: SUM still carries over 1% of the copy with SD low, no figure"
  quit
end
let copy_ratio_error_pct = 100 * (sum_high / id - 1)
echo "copy_ratio_error_pct = $&copy_ratio_error_pct"
.endc

.end
