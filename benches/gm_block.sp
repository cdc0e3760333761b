* KEVCO transconductor across the control range

.include ../circuits/kevco_gm.spice

* feed the supply
Vsupply VDD 0 {vdd}

* drive LFS through the loop's smoothing resistor
* XRS is kevco_loop's Rs, so LFS sees the source that it has in the channel. The gate draws no
* current, so XRS drops nothing in the sweep, and the capacitor behind it is left out at DC.
Vlf LF 0 0
XRS LF LFS 0 rppd w=0.5u l=1420u b=0

* drive LOOP high from a kit buffer
Vhigh HIGH 0 {vdd}
Xloopbuffer LOOP HIGH VDD 0 sg13g2_buf_1

* hold IIN where the core mirror's input sits
* The source stands for the mirror's diode, about one VSG below VDD, and senses the current
* that kevco_gm sinks from it.
Vmirror IIN 0 {vdd - 0.5}

Xgm LFS IIN 0 LOOP kevco_gm

.control
set num_threads=1
op
let supply = v(vdd)
set top = $&supply

* sweep LF from VSS to VDD
dc vlf 0 $top 1m
let sink = -i(vmirror)
let gm = deriv(sink) / deriv(v(lfs))
let least = vecmin(sink) * 1e6
let most = vecmax(sink) * 1e6
echo "gm_block: kevco_gm sinks $&least to $&most uA over LF from 0 to $top V"

* print G_m only where the current covers both ends of the control range
if (least > 0.4) | (most < 2.2)
  echo "gm_block: the current does not cover 0.4 to 2.2 uA, no figure"
  quit
end
meas dc gm_low find gm when sink=0.4e-6
meas dc gm_high find gm when sink=2.2e-6
meas dc lfs_low find v(lfs) when sink=0.4e-6
meas dc lfs_high find v(lfs) when sink=2.2e-6
let gm_low_us = gm_low * 1e6
let gm_high_us = gm_high * 1e6
echo "gm_block: LFS at $&lfs_low V for 0.4 uA and $&lfs_high V for 2.2 uA"
echo "gm_low_us = $&gm_low_us"
echo "gm_high_us = $&gm_high_us"
.endc

.end
