* KEVCO transconductor current table

.include ../circuits/kevco_gm.spice

* feed the supply
Vsupply VDD 0 {vdd}

* drive LFS through the loop's smoothing resistor, as gm_block does
Vlf LF 0 0
XRS LF LFS 0 rppd w=0.5u l=1420u b=0

* drive LOOP high from a kit buffer
Vhigh HIGH 0 {vdd}
Xloopbuffer LOOP HIGH VDD 0 sg13g2_buf_1

* hold IIN where the core mirror's input sits, and sense the sunk current
Vmirror IIN 0 {vdd - 0.5}

Xgm LFS IIN 0 LOOP kevco_gm

.control
set num_threads=1
op
let supply = v(vdd)
set top = $&supply

* sweep LF from VSS to VDD in 5 mV steps
dc vlf 0 $top 5m
let sink = -i(vmirror)
let lfs = v(lfs)
let most = vecmax(sink) * 1e6
if most < 2.2
  echo "gm_table: kevco_gm sinks at most $&most uA, under the control range, no figure"
  quit
end

* print the table
let points = length(sink)
let k = 0
while k lt points
  let gate = lfs[k]
  let current = sink[k]
  echo "gm_point $&gate $&current"
  let k = k + 1
end
echo "gm_table: $&points points up to $&most uA"
.endc

.end
