Cairn cairn_tspclath_1 D fall hold after CLK fall, tt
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

* trials
* The copy named table takes the Liberty hold and the copy named early takes
* it less a margin of over twice the 5 ps to which the characteriser searches
* each entry.
.param margin=12p
.param clock_fall=2n
.param data_fall_table={clock_fall+hold}
.param data_fall_early={clock_fall+hold-margin}

* judging times
* Each trial is judged 1 ns after the later of its two input edges ends.
.param settle=1n
.param start={clock_fall-clock_ramp/2}
.param clock_end={clock_fall+clock_ramp/2}
.param judge_table={max(clock_end, data_fall_table+data_ramp/2)+settle}
.param judge_early={max(clock_end, data_fall_early+data_ramp/2)+settle}
.param stop={max(judge_table, judge_early)+0.1n}

* supplies
Vsupply vdd 0 {supply}

* clock
Vclock clk 0 pwl(0 {supply} {start} {supply} {clock_end} 0)

* copy at the Liberty hold
Vdata_table d_table 0 pwl(0 {supply} {data_fall_table-data_ramp/2} {supply}
+ {data_fall_table+data_ramp/2} 0)
Xtable d_table clk q_table vdd 0 cairn_tspclath_1
Cload_table q_table 0 {load}

* copy at the Liberty hold less the margin
Vdata_early d_early 0 pwl(0 {supply} {data_fall_early-data_ramp/2} {supply}
+ {data_fall_early+data_ramp/2} 0)
Xearly d_early clk q_early vdd 0 cairn_tspclath_1
Cload_early q_early 0 {load}

.tran 1p {stop}

* supply, edges and margin as simulated
.meas tran supply_voltage param='supply'
.meas tran early_margin param='margin'
.meas tran clock_slew_simulated trig v(clk) val={0.8*supply} fall=1
+ targ v(clk) val={0.2*supply} fall=1
.meas tran data_slew_simulated trig v(d_table) val={0.8*supply} fall=1
+ targ v(d_table) val={0.2*supply} fall=1
.meas tran hold_table trig v(clk) val={supply/2} fall=1
+ targ v(d_table) val={supply/2} fall=1
.meas tran hold_early trig v(clk) val={supply/2} fall=1
+ targ v(d_early) val={supply/2} fall=1

* state as CLK starts to fall
.meas tran q_table_start find v(q_table) at={start}
.meas tran y_table_start find v(xtable.y) at={start}
.meas tran stage2_table_start find v(xtable.stage2) at={start}
.meas tran q_early_start find v(q_early) at={start}
.meas tran y_early_start find v(xearly.y) at={start}
.meas tran stage2_early_start find v(xearly.stage2) at={start}

* state when judged
.meas tran q_table_final find v(q_table) at={judge_table}
.meas tran y_table_final find v(xtable.y) at={judge_table}
.meas tran stage2_table_final find v(xtable.stage2) at={judge_table}
.meas tran q_early_final find v(q_early) at={judge_early}
.meas tran y_early_final find v(xearly.y) at={judge_early}
.meas tran stage2_early_final find v(xearly.stage2) at={judge_early}

.end
