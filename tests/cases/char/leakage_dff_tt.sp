Cairn flip-flop leakage of one state, tt
* CAIRN_NETLIST names a copy of a flip-flop's extracted netlist whose
* subcircuit flip_flop_nets brings the storage nets x, y and stage3 out as
* three more ports. The characteriser reaches the nets by their names inside
* its copies, and this deck takes them as ports, so that the two find the
* figure by routes apart.
* CAIRN_STATE names a file that sets the parameters clock_level, data_level,
* x_level, y_level and stage3_level, each 0 or 1, and x_held, y_held and
* stage3_held, 1 where the net floats in that state and is held at its level.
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
Vx x_level 0 {x_level*supply}
Rx x x_level {x_held ? 1e-3 : 1e15}
Vy y_level 0 {y_level*supply}
Ry y y_level {y_held ? 1e-3 : 1e15}
Vstage3 stage3_level 0 {stage3_level*supply}
Rstage3 stage3 stage3_level {stage3_held ? 1e-3 : 1e15}

* held flags, as node voltages for the sum
Vxflag x_held_flag 0 {x_held}
Vyflag y_held_flag 0 {y_held}
Vstage3flag stage3_held_flag 0 {stage3_held}

* cell, Q left open
Xcell d clk q vdd 0 x y stage3 flip_flop_nets

* power from the supply, the inputs and the sources that hold a net
* A net held at 1 leaks through its source what the clock would recharge
* from VDD. A net held at 0 gives nothing, and a net left free is not summed.
.control
op
let supply_voltage = v(vdd)
let supply_power = -v(vdd)*i(vsupply)
let clock_power = -v(clk)*i(vclock)
let data_power = -v(d)*i(vdata)
let x_power = -v(x_held_flag)*v(x_level)*i(vx)
let y_power = -v(y_held_flag)*v(y_level)*i(vy)
let stage3_power = -v(stage3_held_flag)*v(stage3_level)*i(vstage3)
let leakage_power = supply_power+clock_power+data_power+x_power+y_power+stage3_power
let q_voltage = v(q)
print supply_voltage supply_power clock_power data_power x_power y_power stage3_power leakage_power q_voltage
.endc

.end
