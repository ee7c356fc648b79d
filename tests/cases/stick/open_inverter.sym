# Inverter whose NMOS row is open, with two trails

cell case_open_inverter
sites 3

pin A input column 1
pin Y output column 1

devices bottom-nmos VSS/A:0.74/Y
row bottom-pmos VDD A:1.12 Y
