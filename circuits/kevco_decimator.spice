* KEVCO decimation counter on transistors

* The mapped cells come from make cells (build/netlist/kevco_decimator.spice), which a deck
* includes beside this file. The channel decks co-simulate the counter instead, through the
* subcircuit of the same name and ports in benches/kevco_decimator_cosim.spice.
.subckt kevco_decimator CLK RST_N PD SD WINDOW1 WINDOW0 MODE TSEL1 TSEL0 RUN LOOP TEN TEN_N SEL_EL SEL_P_N SEL_C_N COUNT14 COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 LENGTH1 LENGTH0 LOOPED SOURCE1 SOURCE0 VALID VDD VSS

* Gated rail
* With the clock stopped the counter's cells leak 42 nA at tt and 1.2 uA at ff_hot, so PD cuts
* their rail VDDC, and XCD holds VDDC at VSS, so that the counter's nodes rest at a rail.
* The always-on cells hold the counter's clear and its outputs until two clocks after PD falls.
XCH vddc PD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ refills the decoupling within a few ns of each clock edge and the rail within 30 ns of PD's fall; off it leaks about 2 nA/um at ff_hot
XCV1 vddc VSS cap_cmim w=50u l=50u $ 15 pF in four holds the rail within 5% of VDD at every clock edge, 55 mV at worst at ff_hot, where 7.5 pF let it fall 89 mV
XCV2 vddc VSS cap_cmim w=50u l=50u $ second quarter of the decoupling
XCV3 vddc VSS cap_cmim w=50u l=50u $ third quarter of the decoupling
XCV4 vddc VSS cap_cmim w=50u l=50u $ last quarter of the decoupling
XCD vddc PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ empties the rail and the decoupling within 1 us; off it leaks under 0.1 nA at tt

* Mapped cells
xcells CLK RST_N PD SD WINDOW1 WINDOW0 MODE TSEL1 TSEL0 RUN LOOP TEN TEN_N SEL_EL SEL_P_N SEL_C_N COUNT14 COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 LENGTH1 LENGTH0 LOOPED SOURCE1 SOURCE0 VALID vddc VDD VSS kevco_decimator_cells
.ends kevco_decimator
