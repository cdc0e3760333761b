* PSP drain current grid of sg13_lv_nmos and sg13_lv_pmos

* Gate and drain sweeps, mirrored for the pMOS
vgate g 0 0
vdrain d 0 0
egate g_p 0 g 0 -1
edrain d_p 0 d 0 -1

* Bulk at VBS = 0, -0.4 and +0.2 V, mirrored for the pMOS
vbulkn0 b_n0 0 0
vbulkn1 b_n1 0 -0.4
vbulkn2 b_n2 0 0.2
vbulkp0 b_p0 0 0
vbulkp1 b_p1 0 0.4
vbulkp2 b_p2 0 -0.2

* sg13_lv_nmos at 10/10, 2/0.5 and 1/0.13 um, each behind its own ammeter
vmetern00 d d_n00 0
xn00 d_n00 g 0 b_n0 sg13_lv_nmos w=10u l=10u
vmetern01 d d_n01 0
xn01 d_n01 g 0 b_n1 sg13_lv_nmos w=10u l=10u
vmetern02 d d_n02 0
xn02 d_n02 g 0 b_n2 sg13_lv_nmos w=10u l=10u
vmetern10 d d_n10 0
xn10 d_n10 g 0 b_n0 sg13_lv_nmos w=2u l=0.5u
vmetern11 d d_n11 0
xn11 d_n11 g 0 b_n1 sg13_lv_nmos w=2u l=0.5u
vmetern12 d d_n12 0
xn12 d_n12 g 0 b_n2 sg13_lv_nmos w=2u l=0.5u
vmetern20 d d_n20 0
xn20 d_n20 g 0 b_n0 sg13_lv_nmos w=1u l=0.13u
vmetern21 d d_n21 0
xn21 d_n21 g 0 b_n1 sg13_lv_nmos w=1u l=0.13u
vmetern22 d d_n22 0
xn22 d_n22 g 0 b_n2 sg13_lv_nmos w=1u l=0.13u

* sg13_lv_pmos at 10/10, 2/0.5 and 1/0.13 um, each behind its own ammeter
vmeterp00 d_p d_p00 0
xp00 d_p00 g_p 0 b_p0 sg13_lv_pmos w=10u l=10u
vmeterp01 d_p d_p01 0
xp01 d_p01 g_p 0 b_p1 sg13_lv_pmos w=10u l=10u
vmeterp02 d_p d_p02 0
xp02 d_p02 g_p 0 b_p2 sg13_lv_pmos w=10u l=10u
vmeterp10 d_p d_p10 0
xp10 d_p10 g_p 0 b_p0 sg13_lv_pmos w=2u l=0.5u
vmeterp11 d_p d_p11 0
xp11 d_p11 g_p 0 b_p1 sg13_lv_pmos w=2u l=0.5u
vmeterp12 d_p d_p12 0
xp12 d_p12 g_p 0 b_p2 sg13_lv_pmos w=2u l=0.5u
vmeterp20 d_p d_p20 0
xp20 d_p20 g_p 0 b_p0 sg13_lv_pmos w=1u l=0.13u
vmeterp21 d_p d_p21 0
xp21 d_p21 g_p 0 b_p1 sg13_lv_pmos w=1u l=0.13u
vmeterp22 d_p d_p22 0
xp22 d_p22 g_p 0 b_p2 sg13_lv_pmos w=1u l=0.13u

* VGS from -0.2 V and VDS from -0.4 V, so weak inversion and reversed drain and source are both swept
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vgate -0.2 1.2 0.05 vdrain -0.4 1.2 0.2
wrdata psp_iv.txt v(d) i(vmetern00) i(vmetern01) i(vmetern02) i(vmetern10) i(vmetern11) i(vmetern12) i(vmetern20) i(vmetern21) i(vmetern22) i(vmeterp00) i(vmeterp01) i(vmeterp02) i(vmeterp10) i(vmeterp11) i(vmeterp12) i(vmeterp20) i(vmeterp21) i(vmeterp22)
.endc
