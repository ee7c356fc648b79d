Cairn cairn_tspcdff_1 CLK to Q delay, tt
* The extracted netlist is named by the environment variable CAIRN_NETLIST.
* ngspice needs the kit's .spiceinit with the osdi models and PDK=ihp-sg13g2.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $CAIRN_NETLIST
.temp 25

* corner, edge and load
* A straight ramp of 20% to 80% slew s lasts s/0.6 rail to rail. The slew and
* the load lie between the first two CLK slews and the third and fourth loads
* of the kit's index, inside any CLK max_transition above 0.05 ns.
.param supply=1.2
.param slew=0.05n
.param load=0.05p
.param ramp={slew/0.6}

* input walk
* Both cells start at a DC point with CLK = 0, one with D = 0 and one with
* D = 1, where stage 3 floats. The first CLK rise stores D in each. CLK falls
* and then D changes, so that each cell holds the opposite of its new D.
* The second CLK rise is the one measured.
.param first_rise=1n
.param clock_fall=3n
.param data_change=4n
.param clock_rise=6n
.param final=8n
.param stop=9n

* supplies
Vsupply vdd 0 {supply}

* clock
Vclock clk 0 pwl(0 0 {first_rise} 0 {first_rise+ramp} {supply}
+ {clock_fall} {supply} {clock_fall+ramp} 0
+ {clock_rise} 0 {clock_rise+ramp} {supply})

* Q rises, D = 1 with Q = 0 stored
Vdata_rise d_rise 0 pwl(0 0 {data_change} 0 {data_change+ramp} {supply})
Xrise d_rise clk q_rise vdd 0 cairn_tspcdff_1
Cload_rise q_rise 0 {load}

* Q falls, D = 0 with Q = 1 stored
Vdata_fall d_fall 0 pwl(0 {supply} {data_change} {supply} {data_change+ramp} 0)
Xfall d_fall clk q_fall vdd 0 cairn_tspcdff_1
Cload_fall q_fall 0 {load}

.tran 1p {stop}

* supply, edge and load as simulated
.meas tran supply_voltage param='supply'
.meas tran input_slew param='slew'
.meas tran output_load param='load'

* stored state before the measured clock edge
.meas tran q_rise_stored find v(q_rise) at={clock_rise}
.meas tran q_fall_stored find v(q_fall) at={clock_rise}

* delays from CLK 50% to Q 50% at the measured edge
.meas tran clk_to_q_rise trig v(clk) val={supply/2} rise=1 td={clock_rise}
+ targ v(q_rise) val={supply/2} rise=1 td={clock_rise}
.meas tran clk_to_q_fall trig v(clk) val={supply/2} rise=1 td={clock_rise}
+ targ v(q_fall) val={supply/2} fall=1 td={clock_rise}

* final state
.meas tran q_rise_final find v(q_rise) at={final}
.meas tran q_fall_final find v(q_fall) at={final}

.end
