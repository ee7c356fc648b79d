# TSPC transparent-high latch
#
# Bottom half: stage 1, stage 2 and the half latch on Y.
# Top half: the two output inverters.
# Columns are site columns, 0 at the left. A gate is NET:W or NET:W:L in um,
# a contacted diffusion is its net, and '.' is a break.

cell cairn_tspclath_1
sites 9

pin D input column 1
pin CLK input column 2
pin Q output column 6

row bottom-nmos  VSS  D:0.55  CLK:0.55  Y  .  stage2  CLK:0.55  Y:0.55  VSS
row bottom-pmos  VDD  D:0.96  Y  stage2:0.15:0.17  stage2:0.15:0.17  stage2:0.15:0.17  VDD  Y:0.96  stage2
row top-pmos     .  .  VDD  stage2:0.96  output_b  .  Q  output_b:1.12  VDD
row top-nmos     .  .  VSS  stage2:0.55  output_b  .  Q  output_b:0.74  VSS
