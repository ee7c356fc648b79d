# TSPC transparent-low latch with its bottom NMOS row open
cell search_case
sites 9

pin D input column 3
pin CLK input column 4
pin Q output column 1

storage Y stage2

devices bottom-nmos  stage2/Y:0.55/VSS  VSS/stage2:0.55/output_b
row bottom-pmos  stage2 CLK:0.96 Y:0.96 VDD stage2:0.96 output_b
row top-pmos     .   .   .  Y  CLK:1.12  D:1.12  VDD  output_b:1.12  Q
row top-nmos     VSS stage2:0.15:0.3 stage2:0.15:0.3 stage2:0.15:0.3 Y D:0.56 VSS output_b:0.74 Q
