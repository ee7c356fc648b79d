Cairn cairn_tspclath_1 CLK to Q at a slow CLK, ff
* The extracted netlist is named by the environment variable CAIRN_NETLIST,
* and CAIRN_ARC names a file that sets the parameters clock_slew, data_slew,
* small and large, the two loads, from the Liberty table.
* ngspice needs the kit's .spiceinit with the osdi models and PDK=ihp-sg13g2.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.include $CAIRN_NETLIST
.include $CAIRN_ARC
.temp -40

* corner
.param supply=1.32

* edges
* A straight ramp of 20% to 80% slew s lasts s/0.6 rail to rail.
.param clock_ramp={clock_slew/0.6}
.param data_ramp={data_slew/0.6}

* input walk, as in use
* Every cell starts at a DC point with CLK = 0 and D at the level that it
* takes first. CLK rises and falls, so that the cell holds that level. D then
* moves to the other level at data_slew, and the measured CLK rise, at
* clock_slew, takes Q to it. The cells on clk take every CLK edge at
* clock_slew, and those on clk_sharp take the CLK edges before the measured
* one at data_slew, the sharpest slew.
.param pause=2n
.param first_edge=1n
.param second_edge={first_edge+clock_ramp+pause}
.param data_change={second_edge+clock_ramp+pause}
.param measured={data_change+data_ramp+pause}
.param final={measured+clock_ramp+1n}
.param stop={final+0.1n}

* supplies
Vsupply vdd 0 {supply}

* clocks
Vclock clk 0 pwl(0 0 {first_edge} 0 {first_edge+clock_ramp} {supply}
+ {second_edge} {supply} {second_edge+clock_ramp} 0
+ {measured} 0 {measured+clock_ramp} {supply})
Vclock_sharp clk_sharp 0 pwl(0 0 {first_edge} 0 {first_edge+data_ramp} {supply}
+ {second_edge} {supply} {second_edge+data_ramp} 0
+ {measured} 0 {measured+clock_ramp} {supply})

* data, rising for the cells whose Q rises and falling for those whose Q falls
Vdata_rise d_rise 0 pwl(0 0 {data_change} 0 {data_change+data_ramp} {supply})
Vdata_fall d_fall 0 pwl(0 {supply} {data_change} {supply} {data_change+data_ramp} 0)

* cells
Xrise_small d_rise clk q_rise_small vdd 0 cairn_tspclath_1
Crise_small q_rise_small 0 {small}
Xrise_large d_rise clk q_rise_large vdd 0 cairn_tspclath_1
Crise_large q_rise_large 0 {large}
Xrise_small_sharp d_rise clk_sharp q_rise_small_sharp vdd 0 cairn_tspclath_1
Crise_small_sharp q_rise_small_sharp 0 {small}
Xrise_large_sharp d_rise clk_sharp q_rise_large_sharp vdd 0 cairn_tspclath_1
Crise_large_sharp q_rise_large_sharp 0 {large}
Xfall_small d_fall clk q_fall_small vdd 0 cairn_tspclath_1
Cfall_small q_fall_small 0 {small}
Xfall_large d_fall clk q_fall_large vdd 0 cairn_tspclath_1
Cfall_large q_fall_large 0 {large}
Xfall_small_sharp d_fall clk_sharp q_fall_small_sharp vdd 0 cairn_tspclath_1
Cfall_small_sharp q_fall_small_sharp 0 {small}
Xfall_large_sharp d_fall clk_sharp q_fall_large_sharp vdd 0 cairn_tspclath_1
Cfall_large_sharp q_fall_large_sharp 0 {large}

.tran 1p {stop}

* supply, edges and loads as simulated
.meas tran supply_voltage param='supply'
.meas tran small_load param='small'
.meas tran large_load param='large'
.meas tran clock_slew_simulated trig v(clk) val={0.2*supply} rise=2
+ targ v(clk) val={0.8*supply} rise=2
.meas tran sharp_slew_simulated trig v(clk_sharp) val={0.2*supply} rise=1
+ targ v(clk_sharp) val={0.8*supply} rise=1
.meas tran sharp_clock_slew_simulated trig v(clk_sharp) val={0.2*supply} rise=2
+ targ v(clk_sharp) val={0.8*supply} rise=2
.meas tran data_slew_simulated trig v(d_fall) val={0.8*supply} fall=1
+ targ v(d_fall) val={0.2*supply} fall=1

* state as the measured CLK edge starts
.meas tran q_rise_small_stored find v(q_rise_small) at={measured}
.meas tran q_rise_large_stored find v(q_rise_large) at={measured}
.meas tran q_rise_small_sharp_stored find v(q_rise_small_sharp) at={measured}
.meas tran q_rise_large_sharp_stored find v(q_rise_large_sharp) at={measured}
.meas tran q_fall_small_stored find v(q_fall_small) at={measured}
.meas tran q_fall_large_stored find v(q_fall_large) at={measured}
.meas tran q_fall_small_sharp_stored find v(q_fall_small_sharp) at={measured}
.meas tran q_fall_large_sharp_stored find v(q_fall_large_sharp) at={measured}
.meas tran stage2_rise_stored find v(xrise_small.stage2) at={measured}
.meas tran stage2_rise_sharp_stored find v(xrise_small_sharp.stage2) at={measured}
.meas tran stage2_fall_stored find v(xfall_small.stage2) at={measured}
.meas tran stage2_fall_sharp_stored find v(xfall_small_sharp.stage2) at={measured}

* delays from CLK 50% to Q 50%
.meas tran clk_to_q_rise_small trig v(clk) val={supply/2} rise=1 td={measured}
+ targ v(q_rise_small) val={supply/2} rise=1 td={measured}
.meas tran clk_to_q_rise_large trig v(clk) val={supply/2} rise=1 td={measured}
+ targ v(q_rise_large) val={supply/2} rise=1 td={measured}
.meas tran clk_to_q_rise_small_sharp trig v(clk_sharp) val={supply/2} rise=1 td={measured}
+ targ v(q_rise_small_sharp) val={supply/2} rise=1 td={measured}
.meas tran clk_to_q_rise_large_sharp trig v(clk_sharp) val={supply/2} rise=1 td={measured}
+ targ v(q_rise_large_sharp) val={supply/2} rise=1 td={measured}
.meas tran clk_to_q_fall_small trig v(clk) val={supply/2} rise=1 td={measured}
+ targ v(q_fall_small) val={supply/2} fall=1 td={measured}
.meas tran clk_to_q_fall_large trig v(clk) val={supply/2} rise=1 td={measured}
+ targ v(q_fall_large) val={supply/2} fall=1 td={measured}
.meas tran clk_to_q_fall_small_sharp trig v(clk_sharp) val={supply/2} rise=1 td={measured}
+ targ v(q_fall_small_sharp) val={supply/2} fall=1 td={measured}
.meas tran clk_to_q_fall_large_sharp trig v(clk_sharp) val={supply/2} rise=1 td={measured}
+ targ v(q_fall_large_sharp) val={supply/2} fall=1 td={measured}

* final state
.meas tran q_rise_small_final find v(q_rise_small) at={final}
.meas tran q_rise_large_final find v(q_rise_large) at={final}
.meas tran q_rise_small_sharp_final find v(q_rise_small_sharp) at={final}
.meas tran q_rise_large_sharp_final find v(q_rise_large_sharp) at={final}
.meas tran q_fall_small_final find v(q_fall_small) at={final}
.meas tran q_fall_large_final find v(q_fall_large) at={final}
.meas tran q_fall_small_sharp_final find v(q_fall_small_sharp) at={final}
.meas tran q_fall_large_sharp_final find v(q_fall_large_sharp) at={final}

.end
