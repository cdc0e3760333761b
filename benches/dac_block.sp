* KEVCO feedback DAC block

.include ../circuits/kevco_bias.spice
.include ../circuits/kevco_dac.spice

* supply, turned into a 10 us ramp from zero for the start-up case
Vsupply VDD 0 dc {vdd} pulse({vdd} {vdd} 0 1n 1n 1 2)
Vdac VDD DAC_SUPPLY 0

* bias reference, as in the channel
Xbias VDD 0 NBIAS PBIAS 0 VDD kevco_bias

* SUM held at 0.6 VDD, the current into it sensed
Esum SUM_HOLD 0 VDD 0 0.6
Vsum SUM SUM_HOLD 0

* SD from a kit buffer, one bit a microsecond from 2 us
* The bits are 0 0 1 0 0 1 1 1 1 0 1 0 1 1 0 0 0 1 0 1 1 1 0 0. The control block reads them
* back from SD itself.
Vpattern PATTERN 0 pwl(0 0 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0 7u 0 7.002u {vdd} 11u {vdd} 11.002u 0
+ 12u 0 12.002u {vdd} 13u {vdd} 13.002u 0 14u 0 14.002u {vdd} 16u {vdd} 16.002u 0
+ 19u 0 19.002u {vdd} 20u {vdd} 20.002u 0 21u 0 21.002u {vdd} 24u {vdd} 24.002u 0)
Xsd SD PATTERN VDD 0 sg13g2_buf_1
Cw_sd SD 0 5f

* LOOP, a static level
Vloop LOOP 0 dc {vdd} pulse({vdd} {vdd} 0 1n 1n 1 2)

Xdac DAC_SUPPLY 0 SD SUM LOOP NBIAS 0 DAC_SUPPLY kevco_dac
Cw_sum SUM 0 10f

* copy of the V-I resistor string at the reference voltage
Vcopy RCOPY 0 {0.1875 * vdd}
XRC1 RCOPY RC1 0 rppd w=1u l=96u b=0
XRC2 RC1 RC2 0 rppd w=1u l=96u b=0
XRC3 RC2 RC3 0 rppd w=1u l=96u b=0
XRC4 RC3 RC4 0 rppd w=1u l=96u b=0
XRC5 RC4 RC5 0 rppd w=1u l=96u b=0
XRC6 RC5 RC6 0 rppd w=1u l=96u b=0
XRC7 RC6 RC7 0 rppd w=1u l=96u b=0
XRC8 RC7 0 0 rppd w=1u l=96u b=0

* copy of the divider, for its power
Vdivider VDD DIVIDER_TOP 0
XDT DIVIDER_TOP DIVIDER_TAP 0 rppd w=0.5u l=5057u b=0
XDB DIVIDER_TAP 0 0 rppd w=0.5u l=1167u b=0

* parameters as node voltages
Bvdd VDDSET 0 v={vdd}

.nodeset v(NBIAS)=0.2 v(PBIAS)={vdd-0.4} v(xbias.SU)={vdd}

.control
set num_threads=1
save i(vsum) i(vdac) i(vcopy) i(vdivider) v(sd) v(vddset) v(xdac.reference) v(xdac.source) v(xdac.xsteer.cascode) v(xdac.xsteer.steer)
+ v(xdac.xsteer.dump) v(xdac.diode) v(xdac.gate) v(xdac.amp_supply) v(xdac.xsteer.diode_source)

* loop mode with the bit pattern
echo "dac_block: loop mode"
tran 2n 26u 0 20n
let supply = v(vddset)[0]
let rcorner = -v(vddset)[0] * 0.1875 / i(vcopy)[0]
let iexpected = 0.1875 * supply / rcorner
set supply = $&supply
let nbits = 24
let bits = vector(24)
let charge = vector(24)
let k = 0
while k lt nbits
  let t0 = 2e-6 + k * 1e-6
  let t1 = t0 + 1e-6
  let tmid = t0 + 0.5e-6
  meas tran qbit integ i(vsum) from=$&t0 to=$&t1
  meas tran sdbit find v(sd) at=$&tmid
  let charge[k] = qbit
  let bits[k] = sdbit gt supply / 2
  let k = k + 1
end

* sort the ones by the bit before them
let ones = 0
let total = 0
let highest = 0
let lowest = 1
let after_zero = 0
let after_one = 0
let count_after_zero = 0
let count_after_one = 0
let zeros_total = 0
let zeros = 0
let k = 1
while k lt nbits
  if bits[k] gt 0.5
    let q = charge[k]
    let ones = ones + 1
    let total = total + q
    if q gt highest
      let highest = q
    end
    if q lt lowest
      let lowest = q
    end
    if bits[k - 1] gt 0.5
      let after_one = after_one + q
      let count_after_one = count_after_one + 1
    else
      let after_zero = after_zero + q
      let count_after_zero = count_after_zero + 1
    end
  else
    let zeros_total = zeros_total + charge[k]
    let zeros = zeros + 1
  end
  let k = k + 1
end
print bits charge

* loop-mode power and bias points
meas tran iloop avg i(vdac) from=2u to=26u
meas tran idivider avg i(vdivider) from=2u to=26u
meas tran steer_one find v(xdac.xsteer.steer) at=10.5u
meas tran steer_zero find v(xdac.xsteer.steer) at=17.5u
meas tran dump_one find v(xdac.xsteer.dump) at=10.9u
meas tran dump_zero find v(xdac.xsteer.dump) at=17.5u
meas tran cascode_v find v(xdac.xsteer.cascode) at=17.5u
meas tran diode_v find v(xdac.diode) at=17.5u
meas tran source_v find v(xdac.source) at=17.5u
meas tran reference_v find v(xdac.reference) at=17.5u
meas tran header_v find v(xdac.amp_supply) at=17.5u
meas tran diode_source_v find v(xdac.xsteer.diode_source) at=17.5u

if ones gt 3 and count_after_zero gt 1 and count_after_one gt 1
  let id = total / ones / 1e-6
  let id_ua = id * 1e6
  let id_error_pct = 100 * (id / iexpected - 1)
  let q_after_zero_pc = after_zero / count_after_zero * 1e12
  let q_after_one_pc = after_one / count_after_one * 1e12
  let bit_charge_spread_pct = 100 * (highest - lowest) / (total / ones)
  let zero_charge_fc = zeros_total / zeros * 1e15
  let r_kohm = rcorner / 1e3
  let iexpected_ua = iexpected * 1e6
  let loop_power_uw = iloop * supply * 1e6
  let divider_uw = idivider * supply * 1e6
  echo "r_kohm = $&r_kohm"
  echo "id_expected_ua = $&iexpected_ua"
  echo "id_ua = $&id_ua"
  echo "id_error_pct = $&id_error_pct"
  echo "q_after_zero_pc = $&q_after_zero_pc"
  echo "q_after_one_pc = $&q_after_one_pc"
  echo "bit_charge_spread_pct = $&bit_charge_spread_pct"
  echo "zero_charge_fc = $&zero_charge_fc"
  echo "loop_power_uw = $&loop_power_uw"
  echo "divider_uw = $&divider_uw"
  echo "dac_block: steered node $&steer_one V into SUM, $&steer_zero V into the dump"
  echo "dac_block: dump $&dump_zero V while in use, $&dump_one V after four ones"
  echo "dac_block: cascode gate $&cascode_v V, diode $&diode_v V, divider $&reference_v V, follower source $&source_v V"
  echo "dac_block: header output $&header_v V, input cascode source $&diode_source_v V"
  set reference = $&id
else
  echo "dac_block: SD did not carry the pattern, no figure"
  quit
end

* open mode, the pattern still running
* The operating point takes the DC value of a source, so both the DC value and the pulse are changed.
echo "dac_block: open mode"
alter vloop dc = 0
alter @vloop[pulse] = [ 0 0 0 1n 1n 1 2 ]
tran 2n 26u 0 20n
meas tran ioff avg i(vdac) from=6u to=26u
meas tran isumoff avg i(vsum) from=6u to=26u
let off_current_na = ioff * 1e9
let off_sum_na = isumoff * 1e9
echo "off_current_na = $&off_current_na"
echo "off_sum_na = $&off_sum_na"
meas tran cascode_off find v(xdac.xsteer.cascode) at=26u
meas tran diode_off find v(xdac.diode) at=26u
meas tran gate_off find v(xdac.gate) at=26u
meas tran amp_off find v(xdac.amp_supply) at=26u
echo "dac_block: open mode, cascode gate $&cascode_off V, diode $&diode_off V, follower gate $&gate_off V, op-amp supply $&amp_off V"

* start-up from a 10 us ramp with SD high, no operating point
* The band is 5% about the loop-mode run's I_d, and the time is that of the last sample outside it,
* counted from the start of the ramp.
* LOOP and the SD buffer's input ramp with the supply, as kit cells would drive them.
echo "dac_block: start-up"
alter @vsupply[pulse] = [ 0 $supply 0 10u 10u 1 2 ]
alter @vloop[pulse] = [ 0 $supply 0 10u 10u 1 2 ]
alter @vpattern[pwl] = [ 0 0 10u $supply ]
tran 20n 60u uic
let current = i(vsum)
let outside = abs(current - $reference) gt 0.05 * $reference
let last = vecmax(time * outside)
let tstop = time[length(time) - 1]
let final = current[length(current) - 1]
let final_ua = final * 1e6
echo "dac_block: I_d $&final_ua uA at the end of the start-up run"
if last lt tstop
  let startup_us = last * 1e6
  let after_ramp_us = startup_us - 10
  if after_ramp_us lt 0
    let after_ramp_us = 0
  end
  echo "startup_us = $&startup_us"
  echo "startup_after_ramp_us = $&after_ramp_us"
else
  echo "dac_block: I_d outside its 5% band at the end of the run, no figure"
end

* start from the open mode, LOOP rising at 2 us with the supply on
echo "dac_block: mode change"
alter @vsupply[pulse] = [ $supply $supply 0 1n 1n 1 2 ]
alter @vloop[pulse] = [ 0 $supply 2u 2n 2n 1 2 ]
alter @vpattern[pwl] = [ 0 $supply 1 $supply ]
tran 20n 42u
let current = i(vsum)
let outside = abs(current - $reference) gt 0.05 * $reference
let last = vecmax(time * outside)
let tstop = time[length(time) - 1]
if last lt tstop
  let loop_start_us = (last - 2e-6) * 1e6
  echo "loop_start_us = $&loop_start_us"
else
  echo "dac_block: I_d outside its 5% band 40 us after LOOP rose, no figure"
end
.endc

.end
