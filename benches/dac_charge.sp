* KEVCO DAC steering charge

.include ../circuits/kevco_bias.spice
.include ../circuits/kevco_dac.spice

* supply
Vsupply VDD 0 {vdd}

* bias reference, as in the channel
Xbias VDD 0 NBIAS PBIAS 0 VDD kevco_bias

* SUM held at 0.6 VDD, the current into it sensed
Esum SUM_HOLD 0 VDD 0 0.6
Vsum SUM SUM_HOLD 0

* SD from a kit buffer, one bit a microsecond from 2 us
* The bits are 0 0 1 0 0 1 1 0 0 0 1 0 1 0 1 0 0 1 1 1 0 0 1 0 0 1 1 0 0 0, which holds
* isolated ones, pairs, a run of three and alternate bits.
Vpattern PATTERN 0 pwl(0 0 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0 7u 0 7.002u {vdd} 9u {vdd} 9.002u 0
+ 12u 0 12.002u {vdd} 13u {vdd} 13.002u 0 14u 0 14.002u {vdd} 15u {vdd} 15.002u 0 16u 0 16.002u {vdd}
+ 17u {vdd} 17.002u 0 19u 0 19.002u {vdd} 22u {vdd} 22.002u 0 24u 0 24.002u {vdd} 25u {vdd} 25.002u 0
+ 27u 0 27.002u {vdd} 29u {vdd} 29.002u 0)
Xsd SD PATTERN VDD 0 sg13g2_buf_1
Cw_sd SD 0 5f

* LOOP, a static level
Vloop LOOP 0 {vdd}

Xdac VDD 0 SD SUM LOOP NBIAS 0 VDD kevco_dac
Cw_sum SUM 0 10f

.nodeset v(NBIAS)=0.2 v(PBIAS)={vdd-0.4} v(xbias.SU)={vdd}

.control
set num_threads=1
save i(vsum) v(sd) v(vdd)
tran 2n 32u 0 20n
let supply = v(vdd)[0]
meas tran sd_high min v(sd) from=4.1u to=5u
meas tran sd_low max v(sd) from=10.1u to=11u
if (sd_high lt 0.9 * supply) | (sd_low gt 0.1 * supply)
  echo "dac_charge: SD did not reach its levels, no figure"
  quit
end

* print each bit's level and the charge into SUM over its clock
let nbits = 30
let k = 0
while k lt nbits
  let t0 = 2e-6 + k * 1e-6
  let t1 = t0 + 1e-6
  let tmid = t0 + 0.5e-6
  meas tran qbit integ i(vsum) from=$&t0 to=$&t1
  meas tran sdbit find v(sd) at=$&tmid
  let level = sdbit gt 0.5 * sd_high
  echo "dac_charge_bit $&k $&level $&qbit"
  let k = k + 1
end
.endc

.end
