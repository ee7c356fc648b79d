# Seven-site TSPC latch that the block could not reach
#
# The stick of cairn_tspclath_1 before commit 4215169. In the routed block, pin D had no
# access point at 4 of its 8 placements. The pin-access fixture must fail it.
#
# Bottom half: stage 2 and the output inverter that drives Q.
# Top half: stage 1, the half latch on Y and the first output inverter.
# Columns are site columns, 0 at the left. A gate is NET:W or NET:W:L in um,
# a contacted diffusion is its net, and '.' is a break.
#
# The half latch is one minimum-width PMOS, 0.3 um long, between Y and VDD.
# A longer gate would crowd the CLK gate contact in the column beside it.

cell cairn_tspclath_1
sites 7

pin D input column 2 track 10
pin CLK input column 5 track 10
pin Q output column 1 track 0

storage Y stage2

row bottom-nmos  .         Q  output_b:0.74  VSS  Y:0.55  CLK:0.55  stage2
row bottom-pmos  .         Q  output_b:1.12  VDD  Y:0.96  stage2    .
row top-pmos     output_b  stage2:0.96  VDD  D:0.96    Y         stage2:0.15:0.3  VDD
row top-nmos     output_b  stage2:0.55  VSS  D:0.56    CLK:0.56  Y                .
