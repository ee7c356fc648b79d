Cairn cairn_tspcdff_1 D rise hold after CLK rise, tt
* The extracted netlist is named by the environment variable CAIRN_NETLIST,
* and CAIRN_HOLD names a file that sets the parameters data_slew, clock_slew
* and hold from the Liberty table.
* ngspice needs the kit's .spiceinit with the osdi models and PDK=ihp-sg13g2.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $CAIRN_NETLIST
.include $CAIRN_HOLD
.temp 25

* corner and load
.param supply=1.2
.param load=1f

* edges
* A straight ramp of 20% to 80% slew s lasts s/0.6 rail to rail.
.param data_ramp={data_slew/0.6}
.param clock_ramp={clock_slew/0.6}

* walk
* Every copy starts at a DC point with CLK = 0, where stage 3 floats. The
* first CLK rise stores D, 0 in the copies whose names end in 0 and 1 in
* those whose names end in 1. CLK falls and D falls where it is 1, so that
* every copy samples D = 0 at the second CLK rise, which the half latch fights
* in the copies that stored 1. D then rises, in the copies named table at the
* Liberty hold after the 50% point of that edge, and in the copies named early
* at the hold less a margin of over twice the 5 ps to which the characteriser
* searches each entry.
.param margin=12p
.param first_rise=1n
.param clock_fall={first_rise+clock_ramp+1n}
.param data_fall={clock_fall+clock_ramp+1n}
.param clock_rise={data_fall+data_ramp+clock_ramp/2+2n}
.param data_rise_table={clock_rise+hold}
.param data_rise_early={clock_rise+hold-margin}

* judging times
* Each trial is judged 1 ns after the later of its two last edges ends.
.param settle=1n
.param start={clock_rise-clock_ramp/2}
.param clock_end={clock_rise+clock_ramp/2}
.param judge_table={max(clock_end, data_rise_table+data_ramp/2)+settle}
.param judge_early={max(clock_end, data_rise_early+data_ramp/2)+settle}
.param stop={max(judge_table, judge_early)+0.1n}

* supplies
Vsupply vdd 0 {supply}

* clock
Vclock clk 0 pwl(0 0 {first_rise} 0 {first_rise+clock_ramp} {supply}
+ {clock_fall} {supply} {clock_fall+clock_ramp} 0
+ {start} 0 {clock_end} {supply})

* copies at the Liberty hold, Q = 0 and Q = 1 stored
Vdata_table_0 d_table_0 0 pwl(0 0 {data_rise_table-data_ramp/2} 0
+ {data_rise_table+data_ramp/2} {supply})
Xtable_0 d_table_0 clk q_table_0 vdd 0 cairn_tspcdff_1
Cload_table_0 q_table_0 0 {load}

Vdata_table_1 d_table_1 0 pwl(0 {supply} {data_fall} {supply} {data_fall+data_ramp} 0
+ {data_rise_table-data_ramp/2} 0 {data_rise_table+data_ramp/2} {supply})
Xtable_1 d_table_1 clk q_table_1 vdd 0 cairn_tspcdff_1
Cload_table_1 q_table_1 0 {load}

* copies at the Liberty hold less the margin, Q = 0 and Q = 1 stored
Vdata_early_0 d_early_0 0 pwl(0 0 {data_rise_early-data_ramp/2} 0
+ {data_rise_early+data_ramp/2} {supply})
Xearly_0 d_early_0 clk q_early_0 vdd 0 cairn_tspcdff_1
Cload_early_0 q_early_0 0 {load}

Vdata_early_1 d_early_1 0 pwl(0 {supply} {data_fall} {supply} {data_fall+data_ramp} 0
+ {data_rise_early-data_ramp/2} 0 {data_rise_early+data_ramp/2} {supply})
Xearly_1 d_early_1 clk q_early_1 vdd 0 cairn_tspcdff_1
Cload_early_1 q_early_1 0 {load}

.tran 1p {stop}

* supply, edges and margin as simulated
.meas tran supply_voltage param='supply'
.meas tran early_margin param='margin'
.meas tran clock_slew_simulated trig v(clk) val={0.2*supply} rise=2
+ targ v(clk) val={0.8*supply} rise=2
.meas tran data_slew_simulated trig v(d_table_0) val={0.2*supply} rise=1
+ targ v(d_table_0) val={0.8*supply} rise=1
.meas tran hold_table_0 trig v(clk) val={supply/2} rise=2
+ targ v(d_table_0) val={supply/2} rise=1
.meas tran hold_table_1 trig v(clk) val={supply/2} rise=2
+ targ v(d_table_1) val={supply/2} rise=1
.meas tran hold_early_0 trig v(clk) val={supply/2} rise=2
+ targ v(d_early_0) val={supply/2} rise=1
.meas tran hold_early_1 trig v(clk) val={supply/2} rise=2
+ targ v(d_early_1) val={supply/2} rise=1

* state as CLK starts to rise
.meas tran q_table_0_start find v(q_table_0) at={start}
.meas tran x_table_0_start find v(xtable_0.x) at={start}
.meas tran y_table_0_start find v(xtable_0.y) at={start}
.meas tran stage3_table_0_start find v(xtable_0.stage3) at={start}
.meas tran q_table_1_start find v(q_table_1) at={start}
.meas tran x_table_1_start find v(xtable_1.x) at={start}
.meas tran y_table_1_start find v(xtable_1.y) at={start}
.meas tran stage3_table_1_start find v(xtable_1.stage3) at={start}
.meas tran q_early_0_start find v(q_early_0) at={start}
.meas tran x_early_0_start find v(xearly_0.x) at={start}
.meas tran y_early_0_start find v(xearly_0.y) at={start}
.meas tran stage3_early_0_start find v(xearly_0.stage3) at={start}
.meas tran q_early_1_start find v(q_early_1) at={start}
.meas tran x_early_1_start find v(xearly_1.x) at={start}
.meas tran y_early_1_start find v(xearly_1.y) at={start}
.meas tran stage3_early_1_start find v(xearly_1.stage3) at={start}

* state when judged
.meas tran q_table_0_final find v(q_table_0) at={judge_table}
.meas tran x_table_0_final find v(xtable_0.x) at={judge_table}
.meas tran y_table_0_final find v(xtable_0.y) at={judge_table}
.meas tran stage3_table_0_final find v(xtable_0.stage3) at={judge_table}
.meas tran q_table_1_final find v(q_table_1) at={judge_table}
.meas tran x_table_1_final find v(xtable_1.x) at={judge_table}
.meas tran y_table_1_final find v(xtable_1.y) at={judge_table}
.meas tran stage3_table_1_final find v(xtable_1.stage3) at={judge_table}
.meas tran q_early_0_final find v(q_early_0) at={judge_early}
.meas tran x_early_0_final find v(xearly_0.x) at={judge_early}
.meas tran y_early_0_final find v(xearly_0.y) at={judge_early}
.meas tran stage3_early_0_final find v(xearly_0.stage3) at={judge_early}
.meas tran q_early_1_final find v(q_early_1) at={judge_early}
.meas tran x_early_1_final find v(xearly_1.x) at={judge_early}
.meas tran y_early_1_final find v(xearly_1.y) at={judge_early}
.meas tran stage3_early_1_final find v(xearly_1.stage3) at={judge_early}

.end
