# Inverter whose output holds its input node through a three-gate weak PMOS stack

cell case_weak_stack
sites 7

pin A input column 1
pin W output column 5

row bottom-nmos  VSS  A:0.55  Y  .  .  .  .
row bottom-pmos  VDD  A:0.96  Y  W:0.15:0.2  W:0.15:0.2  W:0.15:0.2  VDD
row top-pmos     .  .  .  .  VDD  Y:0.96  W
row top-nmos     .  .  .  .  VSS  Y:0.55  W
