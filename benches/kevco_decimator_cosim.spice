* KEVCO decimation counter, co-simulated

* The library comes from make cosim. The bridges switch at vdd/2 with a short
* delay of their own, so clock and data keep the order that the transistors gave them.
.subckt kevco_decimator CLK RST_N PD SD WINDOW1 WINDOW0 MODE RUN LOOP COUNT14 COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 LENGTH1 LENGTH0 LOOPED VALID VDD VSS
acapture [PD MODE WINDOW1 WINDOW0 SD RST_N CLK] [pd_d mode_d window1_d window0_d sd_d rst_n_d clk_d] kevco_adc
acount [pd_d mode_d window1_d window0_d sd_d rst_n_d clk_d] [run_d loop_d valid_d looped_d length1_d length0_d count14_d count13_d count12_d count11_d count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d] kevco_counter
adrive [run_d loop_d valid_d looped_d length1_d length0_d count14_d count13_d count12_d count11_d count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d] [RUN LOOP VALID LOOPED LENGTH1 LENGTH0 COUNT14 COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0] kevco_dac
.model kevco_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model kevco_counter d_cosim(simulation="$ROOT/build/cosim/kevco_decimator.so")
.model kevco_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)
.ends kevco_decimator
