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

The figures come from `make lib` at commit 59b47ee. char/datasheet.py writes this page from the Liberty files, so you regenerate it rather than edit it.

## tt

cairn_mos_tt (`lib/cairn_mos_tt.lib`) beside the kit's sg13g2_stdcell_typ_1p20V_25C, both at 1.2 V and 25 °C.

| Figure | Unit | cairn_tspclath_1 | sg13g2_dlhq_1 | Ratio |
| --- | --- | --- | --- | --- |
| Area | um² | 29.03 | 30.84 | 0.94 |
| D to Q delay, Q rising | ps | 280.9 | 276.8 | 1.01 |
| D to Q delay, Q falling | ps | 269.2 | 246.2 | 1.09 |
| CLK rising to Q delay, Q rising | ps | 281.2 | 250.9 | 1.12 |
| CLK rising to Q delay, Q falling | ps | 239.4 | 251.6 | 0.95 |
| Setup, D rising, before CLK falling | ps | 154.8 | 117.6 | 1.32 |
| Setup, D falling, before CLK falling | ps | 201.7 | 44.7 | 4.51 |
| Hold, D rising, after CLK falling | ps | -116.6 | -108.0 | n/a |
| Hold, D falling, after CLK falling | ps | -93.9 | -35.6 | n/a |
| CLK capacitance | fF | 3.29 | 2.28 | 1.44 |
| CLK energy, rise plus fall, worst state | fJ | -0.10 | 22.93 | n/a |
| CLK energy state | when | `D&Q` | `(!D * !Q)` |  |
| Leakage, mean of the states | pW | 193.7 | 368.5 | 0.53 |
| Leakage, worst state | pW | 217.1 | 417.2 | 0.52 |
| Leakage worst state | when | `CLK&!D&!Q` | `D&!GATE&!Q` |  |
| CLK max_transition | ps | 2507.4 | 2507.4 | 1.00 |

## ss

cairn_mos_ss (`lib/cairn_mos_ss.lib`) beside the kit's sg13g2_stdcell_slow_1p08V_125C, both at 1.08 V and 125 °C.

| Figure | Unit | cairn_tspclath_1 | sg13g2_dlhq_1 | Ratio |
| --- | --- | --- | --- | --- |
| Area | um² | 29.03 | 30.84 | 0.94 |
| D to Q delay, Q rising | ps | 435.5 | 417.1 | 1.04 |
| D to Q delay, Q falling | ps | 421.3 | 373.1 | 1.13 |
| CLK rising to Q delay, Q rising | ps | 433.5 | 377.3 | 1.15 |
| CLK rising to Q delay, Q falling | ps | 373.3 | 384.5 | 0.97 |
| Setup, D rising, before CLK falling | ps | 206.3 | 178.9 | 1.15 |
| Setup, D falling, before CLK falling | ps | 283.9 | 74.3 | 3.82 |
| Hold, D rising, after CLK falling | ps | -153.0 | -164.0 | n/a |
| Hold, D falling, after CLK falling | ps | -130.3 | -60.2 | n/a |
| CLK capacitance | fF | 3.24 | 2.13 | 1.52 |
| CLK energy, rise plus fall, worst state | fJ | -0.09 | 19.03 | n/a |
| CLK energy state | when | `D&Q` | `(!D * !Q)` |  |
| Leakage, mean of the states | pW | 973.5 | 1700.6 | 0.57 |
| Leakage, worst state | pW | 1064.4 | 2124.8 | 0.50 |
| Leakage worst state | when | `CLK&D&Q` | `D&!GATE&!Q` |  |
| CLK max_transition | ps | 2507.4 | 2507.4 | 1.00 |

## ff

cairn_mos_ff (`lib/cairn_mos_ff.lib`) beside the kit's sg13g2_stdcell_fast_1p32V_m40C, both at 1.32 V and -40 °C.

| Figure | Unit | cairn_tspclath_1 | sg13g2_dlhq_1 | Ratio |
| --- | --- | --- | --- | --- |
| Area | um² | 29.03 | 30.84 | 0.94 |
| D to Q delay, Q rising | ps | 190.7 | 186.6 | 1.02 |
| D to Q delay, Q falling | ps | 182.4 | 169.8 | 1.07 |
| CLK rising to Q delay, Q rising | ps | 193.6 | 170.4 | 1.14 |
| CLK rising to Q delay, Q falling | ps | 167.9 | 174.1 | 0.96 |
| Setup, D rising, before CLK falling | ps | 122.3 | 80.4 | 1.52 |
| Setup, D falling, before CLK falling | ps | 149.2 | 29.9 | 4.99 |
| Hold, D rising, after CLK falling | ps | -86.9 | -73.3 | n/a |
| Hold, D falling, after CLK falling | ps | -64.7 | -25.0 | n/a |
| CLK capacitance | fF | 3.36 | 2.48 | 1.35 |
| CLK energy, rise plus fall, worst state | fJ | -0.10 | 28.46 | n/a |
| CLK energy state | when | `D&Q` | `(!D * !Q)` |  |
| Leakage, mean of the states | pW | 384.1 | 747.9 | 0.51 |
| Leakage, worst state | pW | 452.5 | 843.2 | 0.54 |
| Leakage worst state | when | `CLK&!D&!Q` | `!D&GATE&!Q` |  |
| CLK max_transition | ps | 2507.4 | 2507.4 | 1.00 |
