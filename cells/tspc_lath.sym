# TSPC transparent-high latch
#
# Top half: stage 1, the half latch on Y and the output inverter that drives Q.
# Bottom half: stage 2 and the first output inverter.
# Each devices line gives a row's devices as NET/GATE:W[:L]/NET in um, and the
# row line below it their order. In a row line, columns are site columns, 0 at
# the left. A gate is NET:W or NET:W:L in um, a contacted diffusion is its net,
# and '.' is a break.
#
# The half latch is one minimum-width PMOS, 0.3 um long, between Y and VDD.
# A longer gate would crowd the CLK gate contact in the column beside it.
#
# Pin D's bar sits in the bottom half, so that the router carries D up column 3
# on Metal2 across the VDD rail. A block reaches that Metal2 from Metal3, clear of
# the storage nodes. A Metal1 bar beside D's gates leaves a block via no room.
#
# The top half starts one column in, so that no pin or storage node needs Metal2
# in column 0 or 7. The router keeps them out of both, and a neighbour's Metal2
# across the cell's side is then at least one column away.

cell cairn_tspclath_1
sites 8

pin D input column 2 track 1
pin CLK input column 5 track 10
pin Q output column 2 track 4

storage Y stage2

devices bottom-nmos  output_b/stage2:0.55/VSS  .  stage2/CLK:0.55/stage2_foot  stage2_foot/Y:0.55/VSS
row bottom-nmos  output_b  stage2:0.55    VSS            .        stage2        CLK:0.55         Y:0.55  VSS
devices bottom-pmos  output_b/stage2:0.96/VDD  stage2/Y:0.96/VDD
row bottom-pmos  .         .              .              output_b stage2:0.96   VDD              Y:0.96  stage2
devices top-pmos     Q/output_b:1.12/VDD  VDD/D:0.96/Y  Y/stage2:0.15:0.3/VDD
row top-pmos     .         Q              output_b:1.12  VDD      D:0.96        Y                stage2:0.15:0.3  VDD
devices top-nmos     Q/output_b:0.74/VSS  Y/CLK:0.56/stage1_foot  stage1_foot/D:0.56/VSS
row top-nmos     .         Q              output_b:0.74  VSS      D:0.56        CLK:0.56         Y       .
