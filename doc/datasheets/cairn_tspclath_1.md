# cairn_tspclath_1

cairn_tspclath_1 is a latch that is transparent while CLK is high. While CLK is high, Q follows D. When CLK falls, Q keeps the value that D had until CLK rises again. This page sets it beside the kit's sg13g2_dlhq_1, whose GATE pin is the counterpart of CLK.

## Pins

| Pin | Direction | Role |
| --- | --- | --- |
| D | input | data, passed to Q while CLK is high |
| CLK | input | clock, transparent while high |
| Q | output | the stored value |

## Reading the figures

You read every figure of both cells at an input slew of 0.0966 ns and a load of 0.0234 pF, interpolated between the entries of each Liberty table. Setup and hold are read with D and CLK both at that slew. The CLK energy is the rise_power plus the fall_power of the CLK pin, in the state of its internal_power groups where that sum is greatest, named by its `when`. The leakage rows read the cell's leakage_power groups. The ratio is cairn_tspclath_1 over sg13g2_dlhq_1, given where both figures are positive.

The figures come from `make lib` at commit af4bc8d. char/datasheet.py writes this page from the Liberty files, so you regenerate it rather than edit it.

## tt

cairn_mos_tt (`lib/cairn_mos_tt.lib`) beside the kit's sg13g2_stdcell_typ_1p20V_25C, both at 1.2 V and 25 °C.

| Figure | Unit | cairn_tspclath_1 | sg13g2_dlhq_1 | Ratio |
| --- | --- | --- | --- | --- |
| Area | um² | 25.40 | 30.84 | 0.82 |
| D to Q delay, Q rising | ps | 261.4 | 276.8 | 0.94 |
| D to Q delay, Q falling | ps | 244.4 | 246.2 | 0.99 |
| CLK to Q delay, Q rising | ps | 264.3 | 250.9 | 1.05 |
| CLK to Q delay, Q falling | ps | 207.9 | 251.6 | 0.83 |
| Setup, D rising | ps | 124.5 | 117.6 | 1.06 |
| Setup, D falling | ps | 150.2 | 44.7 | 3.36 |
| Hold, D rising | ps | -86.0 | -108.0 | n/a |
| Hold, D falling | ps | -57.5 | -35.6 | n/a |
| CLK capacitance | fF | 3.51 | 2.28 | 1.54 |
| CLK energy, rise plus fall, worst state | fJ | -0.09 | 22.93 | n/a |
| CLK energy state | when | `D&Q` | `(!D * !Q)` |  |
| Leakage, mean of the states | pW | 172.4 | 368.5 | 0.47 |
| Leakage, worst state | pW | 217.1 | 417.2 | 0.52 |
| Leakage worst state | when | `CLK&!D&!Q` | `D&!GATE&!Q` |  |
| CLK max_transition | ps | 2507.4 | 2507.4 | 1.00 |

## ss

cairn_mos_ss (`lib/cairn_mos_ss.lib`) beside the kit's sg13g2_stdcell_slow_1p08V_125C, both at 1.08 V and 125 °C.

| Figure | Unit | cairn_tspclath_1 | sg13g2_dlhq_1 | Ratio |
| --- | --- | --- | --- | --- |
| Area | um² | 25.40 | 30.84 | 0.82 |
| D to Q delay, Q rising | ps | 403.9 | 417.1 | 0.97 |
| D to Q delay, Q falling | ps | 378.7 | 373.1 | 1.02 |
| CLK to Q delay, Q rising | ps | 406.7 | 377.3 | 1.08 |
| CLK to Q delay, Q falling | ps | 320.9 | 384.5 | 0.83 |
| Setup, D rising | ps | 174.4 | 178.9 | 0.97 |
| Setup, D falling | ps | 229.5 | 74.3 | 3.09 |
| Hold, D rising | ps | -122.8 | -164.0 | n/a |
| Hold, D falling | ps | -94.2 | -60.2 | n/a |
| CLK capacitance | fF | 3.46 | 2.13 | 1.62 |
| CLK energy, rise plus fall, worst state | fJ | -0.06 | 19.03 | n/a |
| CLK energy state | when | `D&Q` | `(!D * !Q)` |  |
| Leakage, mean of the states | pW | 849.7 | 1700.6 | 0.50 |
| Leakage, worst state | pW | 1064.3 | 2124.8 | 0.50 |
| Leakage worst state | when | `CLK&D&Q` | `D&!GATE&!Q` |  |
| CLK max_transition | ps | 2507.4 | 2507.4 | 1.00 |

## ff

cairn_mos_ff (`lib/cairn_mos_ff.lib`) beside the kit's sg13g2_stdcell_fast_1p32V_m40C, both at 1.32 V and -40 °C.

| Figure | Unit | cairn_tspclath_1 | sg13g2_dlhq_1 | Ratio |
| --- | --- | --- | --- | --- |
| Area | um² | 25.40 | 30.84 | 0.82 |
| D to Q delay, Q rising | ps | 178.5 | 186.6 | 0.96 |
| D to Q delay, Q falling | ps | 166.9 | 169.8 | 0.98 |
| CLK to Q delay, Q rising | ps | 183.0 | 170.4 | 1.07 |
| CLK to Q delay, Q falling | ps | 147.0 | 174.1 | 0.84 |
| Setup, D rising | ps | 90.0 | 80.4 | 1.12 |
| Setup, D falling | ps | 102.1 | 29.9 | 3.41 |
| Hold, D rising | ps | -59.1 | -73.3 | n/a |
| Hold, D falling | ps | -27.6 | -25.0 | n/a |
| CLK capacitance | fF | 3.57 | 2.48 | 1.44 |
| CLK energy, rise plus fall, worst state | fJ | -0.11 | 28.46 | n/a |
| CLK energy state | when | `D&Q` | `(!D * !Q)` |  |
| Leakage, mean of the states | pW | 351.0 | 747.9 | 0.47 |
| Leakage, worst state | pW | 452.5 | 843.2 | 0.54 |
| Leakage worst state | when | `CLK&!D&!Q` | `!D&GATE&!Q` |  |
| CLK max_transition | ps | 2507.4 | 2507.4 | 1.00 |
