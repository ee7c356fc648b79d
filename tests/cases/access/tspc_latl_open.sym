# TSPC transparent-low latch, rows left open for a width search
#
# The devices of cells/tspc_latl.sym with no row lines, and the pin places that
# the search tries first.

cell cairn_tspclatl_1
sites 9

pin D input column 3
pin CLK input column 4
pin Q output column 1

storage Y stage2

devices bottom-nmos  stage2/Y:0.55/VSS  VSS/stage2:0.55/output_b
devices bottom-pmos  VDD/Y:0.96/stage2_head  stage2_head/CLK:0.96/stage2  VDD/stage2:0.96/output_b
devices top-pmos     Q/output_b:1.12/VDD  VDD/D:1.12/stage1_head  stage1_head/CLK:1.12/Y
devices top-nmos     Q/output_b:0.74/VSS  Y/D:0.56/VSS  Y/stage2:0.15:0.3/half_latch_upper  half_latch_upper/stage2:0.15:0.3/half_latch_lower  half_latch_lower/stage2:0.15:0.3/VSS
