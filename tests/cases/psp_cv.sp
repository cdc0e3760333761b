* PSP gate capacitance grid of sg13_lv_nmos and sg13_lv_pmos

* Gate with its AC drive, mirrored for the pMOS
vgate g 0 dc 0 ac 1
egate g_p 0 g 0 -1

* Drain at VDS = 0 and 0.6 V, mirrored for the pMOS
vdrainn0 d_n0 0 0
vdrainn1 d_n1 0 0.6
vdrainp0 d_p0 0 0
vdrainp1 d_p1 0 -0.6

* sg13_lv_nmos at 10/10, 2/0.5 and 1/0.13 um, each gate behind its own ammeter
vmetern00 g g_n00 0
xn00 d_n0 g_n00 0 0 sg13_lv_nmos w=10u l=10u
vmetern01 g g_n01 0
xn01 d_n1 g_n01 0 0 sg13_lv_nmos w=10u l=10u
vmetern10 g g_n10 0
xn10 d_n0 g_n10 0 0 sg13_lv_nmos w=2u l=0.5u
vmetern11 g g_n11 0
xn11 d_n1 g_n11 0 0 sg13_lv_nmos w=2u l=0.5u
vmetern20 g g_n20 0
xn20 d_n0 g_n20 0 0 sg13_lv_nmos w=1u l=0.13u
vmetern21 g g_n21 0
xn21 d_n1 g_n21 0 0 sg13_lv_nmos w=1u l=0.13u

* sg13_lv_pmos at 10/10, 2/0.5 and 1/0.13 um, each gate behind its own ammeter
vmeterp00 g_p g_p00 0
xp00 d_p0 g_p00 0 0 sg13_lv_pmos w=10u l=10u
vmeterp01 g_p g_p01 0
xp01 d_p1 g_p01 0 0 sg13_lv_pmos w=10u l=10u
vmeterp10 g_p g_p10 0
xp10 d_p0 g_p10 0 0 sg13_lv_pmos w=2u l=0.5u
vmeterp11 g_p g_p11 0
xp11 d_p1 g_p11 0 0 sg13_lv_pmos w=2u l=0.5u
vmeterp20 g_p g_p20 0
xp20 d_p0 g_p20 0 0 sg13_lv_pmos w=1u l=0.13u
vmeterp21 g_p g_p21 0
xp21 d_p1 g_p21 0 0 sg13_lv_pmos w=1u l=0.13u

* One AC point at 1 MHz for each VGS from -1.2 to 1.2 V, appended to one file
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f psp_cv.txt
let bias = -1.2
while bias < 1.25
  alter vgate dc = $&bias
  ac lin 1 1meg 1meg
  let vgs = bias + 0 * frequency
  wrdata psp_cv.txt vgs i(vmetern00) i(vmetern01) i(vmetern10) i(vmetern11) i(vmetern20) i(vmetern21) i(vmeterp00) i(vmeterp01) i(vmeterp10) i(vmeterp11) i(vmeterp20) i(vmeterp21)
  let bias = bias + 0.1
end
.endc
