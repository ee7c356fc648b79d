# Inverter with contacts in both edge columns

cell case_inverter
sites 3

pin A input column 1
pin Y output column 1

row bottom-nmos  VSS  A:0.74  Y
row bottom-pmos  VDD  A:1.12  Y
