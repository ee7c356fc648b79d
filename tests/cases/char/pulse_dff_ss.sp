Cairn cairn_tspcdff_1 least CLK high pulse, ss
* The extracted netlist is named by the environment variable CAIRN_NETLIST,
* and CAIRN_PULSE names a file that sets the parameters clock_slew and width,
* the Liberty min_pulse_width rise_constraint at that CLK slew, and
* signoff_width, the high pulse at which the sign-off tool finds the cell
* working.
* ngspice needs the kit's .spiceinit with the osdi models and PDK=ihp-sg13g2.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include $CAIRN_NETLIST
.include $CAIRN_PULSE
.temp 125

* corner and load
.param supply=1.08
.param load=1f

* edges
* A straight ramp of 20% to 80% slew s lasts s/0.6 rail to rail. Each edge
* is placed by its 50% point, 2 ns after the one before. D moves with the
* same ramp as CLK, since its slew does not matter so long before the pulse.
.param clock_ramp={clock_slew/0.6}
.param half={clock_ramp/2}

* walk
* Every copy starts at a DC point with CLK = 0, where stage 3 floats. The
* first CLK rise stores the level other than D's final one, 0 in the copies
* whose names end in 1 and 1 in those whose names end in 0. CLK falls and D
* moves to its final level, so that each copy waits with D and Q apart. CLK
* then rises and falls once more, a high pulse whose width is taken between
* the 50% points of its edges, and the flip-flop must end storing D. The
* copies named table pulse for the Liberty width, those named short for the
* width less a margin of over twice the 5 ps to which the characteriser
* searches each entry, and those named signoff for the sign-off tool's width.
.param margin=12p
.param pause=2n
.param first_rise=1n
.param first_fall={first_rise+pause}
.param data_move={first_fall+pause}
.param pulse_rise={data_move+pause}
.param pulse_start={pulse_rise-half}
.param width_table={width}
.param width_short={width-margin}
.param width_signoff={signoff_width}

* judging times
* Each trial is judged 0.5 ns after the pulse's falling edge ends.
.param after=0.5n
.param judge_table={pulse_rise+width_table+half+after}
.param judge_short={pulse_rise+width_short+half+after}
.param judge_signoff={pulse_rise+width_signoff+half+after}
.param stop={max(judge_table, max(judge_short, judge_signoff))+0.1n}

* supplies and temperature
* The simulator's temperature is read back as a node voltage.
Vsupply vdd 0 {supply}
Btemperature temperature 0 v=temper

* clocks, one for each pulse width
Vclock_table clk_table 0 pwl(0 0 {first_rise-half} 0 {first_rise+half} {supply}
+ {first_fall-half} {supply} {first_fall+half} 0
+ {pulse_rise-half} 0 {pulse_rise+half} {supply}
+ {pulse_rise+width_table-half} {supply} {pulse_rise+width_table+half} 0)
Vclock_short clk_short 0 pwl(0 0 {first_rise-half} 0 {first_rise+half} {supply}
+ {first_fall-half} {supply} {first_fall+half} 0
+ {pulse_rise-half} 0 {pulse_rise+half} {supply}
+ {pulse_rise+width_short-half} {supply} {pulse_rise+width_short+half} 0)
Vclock_signoff clk_signoff 0 pwl(0 0 {first_rise-half} 0 {first_rise+half} {supply}
+ {first_fall-half} {supply} {first_fall+half} 0
+ {pulse_rise-half} 0 {pulse_rise+half} {supply}
+ {pulse_rise+width_signoff-half} {supply} {pulse_rise+width_signoff+half} 0)

* data, rising to 1 after a stored 0, and falling to 0 after a stored 1
Vdata_1 d_1 0 pwl(0 0 {data_move-half} 0 {data_move+half} {supply})
Vdata_0 d_0 0 pwl(0 {supply} {data_move-half} {supply} {data_move+half} 0)

* copies at the Liberty width
Xtable_1 d_1 clk_table q_table_1 vdd 0 cairn_tspcdff_1
Cload_table_1 q_table_1 0 {load}
Xtable_0 d_0 clk_table q_table_0 vdd 0 cairn_tspcdff_1
Cload_table_0 q_table_0 0 {load}

* copies at the Liberty width less the margin
Xshort_1 d_1 clk_short q_short_1 vdd 0 cairn_tspcdff_1
Cload_short_1 q_short_1 0 {load}
Xshort_0 d_0 clk_short q_short_0 vdd 0 cairn_tspcdff_1
Cload_short_0 q_short_0 0 {load}

* copies at the sign-off tool's width
Xsignoff_1 d_1 clk_signoff q_signoff_1 vdd 0 cairn_tspcdff_1
Cload_signoff_1 q_signoff_1 0 {load}
Xsignoff_0 d_0 clk_signoff q_signoff_0 vdd 0 cairn_tspcdff_1
Cload_signoff_0 q_signoff_0 0 {load}

.tran 1p {stop}

* supply, temperature, edges and margin as simulated
.meas tran supply_voltage find v(vdd) at={pulse_start}
.meas tran deck_temperature find v(temperature) at={pulse_start}
.meas tran short_margin param='margin'
.meas tran rise_slew_simulated trig v(clk_table) val={0.2*supply} rise=2
+ targ v(clk_table) val={0.8*supply} rise=2
.meas tran fall_slew_simulated trig v(clk_table) val={0.8*supply} fall=2
+ targ v(clk_table) val={0.2*supply} fall=2
.meas tran width_table trig v(clk_table) val={supply/2} rise=2
+ targ v(clk_table) val={supply/2} fall=2
.meas tran width_short trig v(clk_short) val={supply/2} rise=2
+ targ v(clk_short) val={supply/2} fall=2
.meas tran width_signoff trig v(clk_signoff) val={supply/2} rise=2
+ targ v(clk_signoff) val={supply/2} fall=2

* state as the pulse starts to rise
.meas tran q_table_1_start find v(q_table_1) at={pulse_start}
.meas tran x_table_1_start find v(xtable_1.x) at={pulse_start}
.meas tran y_table_1_start find v(xtable_1.y) at={pulse_start}
.meas tran stage3_table_1_start find v(xtable_1.stage3) at={pulse_start}
.meas tran q_table_0_start find v(q_table_0) at={pulse_start}
.meas tran x_table_0_start find v(xtable_0.x) at={pulse_start}
.meas tran y_table_0_start find v(xtable_0.y) at={pulse_start}
.meas tran stage3_table_0_start find v(xtable_0.stage3) at={pulse_start}
.meas tran q_short_1_start find v(q_short_1) at={pulse_start}
.meas tran x_short_1_start find v(xshort_1.x) at={pulse_start}
.meas tran y_short_1_start find v(xshort_1.y) at={pulse_start}
.meas tran stage3_short_1_start find v(xshort_1.stage3) at={pulse_start}
.meas tran q_short_0_start find v(q_short_0) at={pulse_start}
.meas tran x_short_0_start find v(xshort_0.x) at={pulse_start}
.meas tran y_short_0_start find v(xshort_0.y) at={pulse_start}
.meas tran stage3_short_0_start find v(xshort_0.stage3) at={pulse_start}
.meas tran q_signoff_1_start find v(q_signoff_1) at={pulse_start}
.meas tran x_signoff_1_start find v(xsignoff_1.x) at={pulse_start}
.meas tran y_signoff_1_start find v(xsignoff_1.y) at={pulse_start}
.meas tran stage3_signoff_1_start find v(xsignoff_1.stage3) at={pulse_start}
.meas tran q_signoff_0_start find v(q_signoff_0) at={pulse_start}
.meas tran x_signoff_0_start find v(xsignoff_0.x) at={pulse_start}
.meas tran y_signoff_0_start find v(xsignoff_0.y) at={pulse_start}
.meas tran stage3_signoff_0_start find v(xsignoff_0.stage3) at={pulse_start}

* state when judged
.meas tran q_table_1_final find v(q_table_1) at={judge_table}
.meas tran x_table_1_final find v(xtable_1.x) at={judge_table}
.meas tran y_table_1_final find v(xtable_1.y) at={judge_table}
.meas tran stage3_table_1_final find v(xtable_1.stage3) at={judge_table}
.meas tran q_table_0_final find v(q_table_0) at={judge_table}
.meas tran x_table_0_final find v(xtable_0.x) at={judge_table}
.meas tran y_table_0_final find v(xtable_0.y) at={judge_table}
.meas tran stage3_table_0_final find v(xtable_0.stage3) at={judge_table}
.meas tran q_short_1_final find v(q_short_1) at={judge_short}
.meas tran x_short_1_final find v(xshort_1.x) at={judge_short}
.meas tran y_short_1_final find v(xshort_1.y) at={judge_short}
.meas tran stage3_short_1_final find v(xshort_1.stage3) at={judge_short}
.meas tran q_short_0_final find v(q_short_0) at={judge_short}
.meas tran x_short_0_final find v(xshort_0.x) at={judge_short}
.meas tran y_short_0_final find v(xshort_0.y) at={judge_short}
.meas tran stage3_short_0_final find v(xshort_0.stage3) at={judge_short}
.meas tran q_signoff_1_final find v(q_signoff_1) at={judge_signoff}
.meas tran x_signoff_1_final find v(xsignoff_1.x) at={judge_signoff}
.meas tran y_signoff_1_final find v(xsignoff_1.y) at={judge_signoff}
.meas tran stage3_signoff_1_final find v(xsignoff_1.stage3) at={judge_signoff}
.meas tran q_signoff_0_final find v(q_signoff_0) at={judge_signoff}
.meas tran x_signoff_0_final find v(xsignoff_0.x) at={judge_signoff}
.meas tran y_signoff_0_final find v(xsignoff_0.y) at={judge_signoff}
.meas tran stage3_signoff_0_final find v(xsignoff_0.stage3) at={judge_signoff}

.end
