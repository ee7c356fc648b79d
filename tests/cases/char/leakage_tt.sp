Cairn latch leakage of one state, tt
* CAIRN_NETLIST names a copy of a latch's extracted netlist whose subcircuit
* latch_nets brings the storage nets y and stage2 out as two more ports.
* The characteriser reaches the nets by their names inside its copies, and this
* deck takes them as ports, so that the two find the figure by routes apart.
* CAIRN_STATE names a file that sets the parameters clock_level, data_level,
* y_level and stage2_level, each 0 or 1, and y_held and stage2_held, 1 where
* the net floats in that state and is held at its level.
* ngspice needs the kit's .spiceinit with the osdi models and PDK=ihp-sg13g2.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $CAIRN_NETLIST
.include $CAIRN_STATE
.temp 25

* corner
.param supply=1.2

* supplies
Vsupply vdd 0 {supply}

* inputs
Vclock clk 0 {clock_level*supply}
Vdata d 0 {data_level*supply}

* floating storage nets held by ideal sources
* A net that is not held hangs from its source through 1e15 ohm.
Vy y_level 0 {y_level*supply}
Ry y y_level {y_held ? 1e-3 : 1e15}
Vstage2 stage2_level 0 {stage2_level*supply}
Rstage2 stage2 stage2_level {stage2_held ? 1e-3 : 1e15}

* held flags, as node voltages for the sum
Vyflag y_held_flag 0 {y_held}
Vstage2flag stage2_held_flag 0 {stage2_held}

* cell, Q left open
Xcell d clk q vdd 0 y stage2 latch_nets

* power from the supply, the inputs and the sources that hold a net
* A net held at 1 leaks through its source what the clock would recharge
* from VDD. A net held at 0 gives nothing, and a net left free is not summed.
.control
op
let supply_voltage = v(vdd)
let supply_power = -v(vdd)*i(vsupply)
let clock_power = -v(clk)*i(vclock)
let data_power = -v(d)*i(vdata)
let y_power = -v(y_held_flag)*v(y_level)*i(vy)
let stage2_power = -v(stage2_held_flag)*v(stage2_level)*i(vstage2)
let leakage_power = supply_power+clock_power+data_power+y_power+stage2_power
let q_voltage = v(q)
print supply_voltage supply_power clock_power data_power y_power stage2_power leakage_power q_voltage
.endc

.end
