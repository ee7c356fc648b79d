# Inverter whose output Y is held low through a three-gate weak NMOS stack
#
# The top NMOS row is open. Its devices are the weak stack, gated by stage2, and the
# NMOS of the inverter from Y to stage2, whose PMOS is in the fixed row above it.

cell case_open_weak_stack
sites 7

pin A input column 1
pin Y output column 2

row bottom-nmos VSS A:0.55 Y . . . .
row bottom-pmos VDD A:0.96 Y . . . .
row top-pmos    . . . . VDD Y:0.96 stage2
devices top-nmos Y/stage2:0.15:0.3/h1 h1/stage2:0.15:0.3/h2 h2/stage2:0.15:0.3/VSS VSS/Y:0.55/stage2
