# TSPC transparent-high latch, rows left open for a width search
#
# The devices of cells/tspc_lath.sym with no row lines, with its bottom NMOS row
# in one group, so that a search may share the VSS contact of the inverter and
# stage 2.

cell cairn_tspclath_1
sites 8

pin D input column 2 track 1
pin CLK input column 5 track 10
pin Q output column 2 track 4

storage Y stage2

devices bottom-nmos  output_b/stage2:0.55/VSS  stage2/CLK:0.55/stage2_foot  stage2_foot/Y:0.55/VSS
devices bottom-pmos  output_b/stage2:0.96/VDD  stage2/Y:0.96/VDD
devices top-pmos     Q/output_b:1.12/VDD  VDD/D:0.96/Y  Y/stage2:0.15:0.3/VDD
devices top-nmos     Q/output_b:0.74/VSS  Y/CLK:0.56/stage1_foot  stage1_foot/D:0.56/VSS
