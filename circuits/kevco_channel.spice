* KEVCO channel

.include kevco_bias.spice
.include kevco_opamp.spice
.include kevco_vi.spice
.include kevco_osc_core.spice
.include kevco_loop.spice
.include kevco_dac.spice
.include kevco_gm.spice
.include kevco_temp.spice

.subckt kevco_channel VDD VSS VIN CLK RST_N PD WINDOW1 WINDOW0 MODE TSEL1 TSEL0 SD FM COUNT14 COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 LENGTH1 LENGTH0 LOOPED SOURCE1 SOURCE0 VALID

* Power-down buffers
xpower pdb PD VDD VSS sg13g2_buf_1
xpower_n pdn pdb VDD VSS sg13g2_inv_1

* Input mux and temperature source
* The logic holds kevco_temp off and the electrode selected unless TSEL is 1 or 2, and PD clears
* TSEL's register.
xtemp VDD VSS ten ten_n sel_el sel_p_n sel_c_n VIN inp vp vc kevco_temp

* Analog front end
xbias VDD VSS nbias pbias pdb pdn kevco_bias
xamp VDD VSS inp src gate nbias pdb pdn kevco_opamp
xvi gate src drn VSS kevco_vi
xcore VDD VSS iin runb FM kevco_osc_core

* Loop mode
* In the open mode xloop passes the follower's drain current to the core, and every block
* below is off. In the loop mode the ring's control current comes from xgm.
xloop VDD VSS drn iin sum lfs runb loopb nbias pdn kevco_loop
xdac VDD VSS SD sum loopb nbias pdb pdn kevco_dac
xgm lfs iin VSS loopb kevco_gm

* Clock gate
* An AND gate in the clock buffer's place stops the channel's clock while PD is high. PD's rise
* can only cut a high phase short, and a falling edge clocks nothing. PD's fall can give a late or
* runt rising edge, and at that moment RUN is low, so the two flip-flops are held in reset, and
* every flip-flop of the counter has its input equal to its output but the first stages of its
* two synchronizers. A latched clock gate would give whole pulses, but its latch cost a quarter
* more CPU time in every channel deck.
xclock clkb CLK pdn VDD VSS sg13g2_and2_2

* Phase quantizer
* The sample flip-flop has a whole clock period to resolve before the previous-sample
* flip-flop and the counter read it, so no synchronizer stands in front of it.
xsample sample sample_n clkb FM runb VDD VSS sg13g2_dfrbp_1
xprevious previous previous_n clkb sample runb VDD VSS sg13g2_dfrbp_1
xdiff SD sample previous VDD VSS sg13g2_xor2_1

* Decimation counter and reset synchronizer
xcount clkb RST_N pdb SD WINDOW1 WINDOW0 MODE TSEL1 TSEL0 run loop ten ten_n sel_el sel_p_n sel_c_n COUNT14 COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 LENGTH1 LENGTH0 LOOPED SOURCE1 SOURCE0 VALID VDD VSS kevco_decimator

* Run buffer
xrun runb run VDD VSS sg13g2_buf_2

* Loop buffer
xloopbuffer loopb loop VDD VSS sg13g2_buf_2

* Estimated wire loads
cw_inp inp VSS 5f
cw_gate gate VSS 5f
cw_drn drn VSS 5f
cw_iin iin VSS 10f
cw_loop loopb VSS 10f
cw_run runb VSS 10f
cw_clkb clkb VSS 20f
cw_pd pdb VSS 10f
cw_pdn pdn VSS 10f
cw_fm FM VSS 5f
cw_sd SD VSS 5f
.ends kevco_channel
