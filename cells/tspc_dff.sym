# TSPC flip-flop
#
# Bottom half: stage 1 and the precharged stage 2. Top half: the half latch on
# Y, stage 3 and the output inverter that drives Q. Y and CLK cross the VDD
# rail on Metal2.
# Each devices line gives a row's devices as NET/GATE:W[:L]/NET in um, and the
# row line below it their order. The top PMOS row needs a diffusion break,
# because four of its nets each end an odd number of its devices.
#
# The rows come from a scan, not kept in the project, that routed every
# arrangement of these devices lines at 10 sites with cairn route. Of those
# that routed, this one passes the abutment fixture and both pin-access runs.

cell cairn_tspcdff_1
sites 10

pin D input column 3
pin CLK input column 4
pin Q output column 8

storage X Y stage3

devices bottom-nmos  X/D:0.56/VSS  Y/CLK:0.74/stage2_foot  stage2_foot/X:0.74/VSS
row bottom-nmos  . .        .               .        X        D:0.56 VSS         X:0.74 CLK:0.74    Y
devices bottom-pmos  stage1_head/D:0.96/VDD  X/CLK:0.96/stage1_head  Y/CLK:0.96/VDD
row bottom-pmos  Y CLK:0.96 VDD             D:0.96   CLK:0.96 X
devices top-pmos     stage3/Y:0.96/VDD  Y/stage3:0.15:0.3/VDD  .  Q/stage3:1.12/VDD
row top-pmos     . Y        stage3:0.15:0.3 VDD      Y:0.96   stage3 .           Q      stage3:1.12 VDD
devices top-nmos     stage3/CLK:0.42/stage3_foot  stage3_foot/Y:0.42/VSS  Q/stage3:0.74/VSS
row top-nmos     . .        stage3          CLK:0.42 Y:0.42   VSS    stage3:0.74 Q
