# TSPC transparent-low latch
#
# Top half: stage 1, the half latch on Y and the output inverter that drives Q.
# Bottom half: stage 2 and the first output inverter.
# Each devices line gives a row's devices as NET/GATE:W[:L]/NET in um. The row
# lines give their order, found by make search CELL=cairn_tspclatl_1.
#
# The half latch is three minimum-width NMOS gates of 0.3 um in series between
# Y and VSS, on uncontacted diffusion, as the schematic draws it.

cell cairn_tspclatl_1
sites 9

pin D input column 5
pin CLK input column 4
pin Q output column 8

storage Y stage2

devices bottom-nmos  stage2/Y:0.55/VSS  VSS/stage2:0.55/output_b
row bottom-nmos  .      stage2          Y:0.55          VSS             stage2:0.55 output_b
devices bottom-pmos  VDD/Y:0.96/stage2_head  stage2_head/CLK:0.96/stage2  VDD/stage2:0.96/output_b
row bottom-pmos  stage2 CLK:0.96        Y:0.96          VDD             stage2:0.96 output_b
devices top-pmos     Q/output_b:1.12/VDD  VDD/D:1.12/stage1_head  stage1_head/CLK:1.12/Y
row top-pmos     .      .               .               Y               CLK:1.12    D:1.12   VDD output_b:1.12 Q
devices top-nmos     Q/output_b:0.74/VSS  Y/D:0.56/VSS  Y/stage2:0.15:0.3/half_latch_upper  half_latch_upper/stage2:0.15:0.3/half_latch_lower  half_latch_lower/stage2:0.15:0.3/VSS
row top-nmos     VSS    stage2:0.15:0.3 stage2:0.15:0.3 stage2:0.15:0.3 Y           D:0.56   VSS output_b:0.74 Q
