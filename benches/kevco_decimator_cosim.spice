* KEVCO decimation counter, co-simulated

* The library comes from make cosim. The bridges switch at vdd/2 with a short
* delay of their own, so clock and data keep the order that the transistors gave them.
.subckt kevco_decimator CLK RST_N PD SD WINDOW1 WINDOW0 MODE TSEL1 TSEL0 RUN LOOP TEN TEN_N SEL_EL SEL_P_N SEL_C_N COUNT14 COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 LENGTH1 LENGTH0 LOOPED SOURCE1 SOURCE0 VALID VDD VSS
acapture [TSEL1 TSEL0 PD MODE WINDOW1 WINDOW0 SD RST_N CLK] [tsel1_d tsel0_d pd_d mode_d window1_d window0_d sd_d rst_n_d clk_d] kevco_adc
acount [tsel1_d tsel0_d pd_d mode_d window1_d window0_d sd_d rst_n_d clk_d] [ten_d ten_n_d sel_el_d sel_p_n_d sel_c_n_d source1_d source0_d run_d loop_d valid_d looped_d length1_d length0_d count14_d count13_d count12_d count11_d count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d] kevco_counter
aselect [ten_n_d sel_el_d sel_p_n_d sel_c_n_d] [TEN_N SEL_EL SEL_P_N SEL_C_N] kevco_inverting_dac
adrive [ten_d source1_d source0_d run_d loop_d valid_d looped_d length1_d length0_d count14_d count13_d count12_d count11_d count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d] [TEN SOURCE1 SOURCE0 RUN LOOP VALID LOOPED LENGTH1 LENGTH0 COUNT14 COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0] kevco_dac
.model kevco_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model kevco_counter d_cosim(simulation="$ROOT/build/cosim/kevco_decimator.so")
.model kevco_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

* The wrapper gives the selects that reset high inverted, so that d_cosim's zeros at the operating
* point hold kevco_temp off and the electrode selected, and these bridges invert them back.
.model kevco_inverting_dac dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=200p t_fall=200p)
.ends kevco_decimator
