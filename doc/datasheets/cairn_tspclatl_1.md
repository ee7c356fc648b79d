# cairn_tspclatl_1

cairn_tspclatl_1 is a latch that is transparent while CLK is low. While CLK is low, Q follows D. When CLK rises, Q keeps the value that D had until CLK falls again. This page sets it beside the kit's sg13g2_dlhq_1, whose GATE pin is the counterpart of CLK.

## Pins

| Pin | Direction | Role |
| --- | --- | --- |
| D | input | data, passed to Q while CLK is low |
| CLK | input | clock, transparent while low |
| Q | output | the stored value |

## Reading the figures

You read every figure of both cells at an input slew of 0.0966 ns and a load of 0.0234 pF, interpolated between the entries of each Liberty table. Setup and hold are read with D and CLK both at that slew. The CLK energy is the rise_power plus the fall_power of the CLK pin, in the state of its internal_power groups where that sum is greatest, named by its `when`. The leakage rows read the cell's leakage_power groups. The ratio is cairn_tspclatl_1 over sg13g2_dlhq_1, given where both figures are positive.

sg13g2_dlhq_1 is transparent while GATE is high, so you read its figures at its own edges. GATE rising opens it where CLK falling opens cairn_tspclatl_1, and GATE falling closes it where CLK rising closes cairn_tspclatl_1.

The figures come from `make lib` at commit 59b47ee. char/datasheet.py writes this page from the Liberty files, so you regenerate it rather than edit it.

## tt

cairn_mos_tt (`lib/cairn_mos_tt.lib`) beside the kit's sg13g2_stdcell_typ_1p20V_25C, both at 1.2 V and 25 °C.

| Figure | Unit | cairn_tspclatl_1 | sg13g2_dlhq_1 | Ratio |
| --- | --- | --- | --- | --- |
| Area | um² | 32.66 | 30.84 | 1.06 |
| D to Q delay, Q rising | ps | 290.8 | 276.8 | 1.05 |
| D to Q delay, Q falling | ps | 275.0 | 246.2 | 1.12 |
| CLK falling to Q delay, Q rising | ps | 254.6 | 250.9 | 1.01 |
| CLK falling to Q delay, Q falling | ps | 276.2 | 251.6 | 1.10 |
| Setup, D rising, before CLK rising | ps | 213.4 | 117.6 | 1.81 |
| Setup, D falling, before CLK rising | ps | 157.5 | 44.7 | 3.52 |
| Hold, D rising, after CLK rising | ps | -97.3 | -108.0 | n/a |
| Hold, D falling, after CLK rising | ps | -124.4 | -35.6 | n/a |
| CLK capacitance | fF | 3.79 | 2.28 | 1.66 |
| CLK energy, rise plus fall, worst state | fJ | -0.10 | 22.93 | n/a |
| CLK energy state | when | `!D&!Q` | `(!D * !Q)` |  |
| Leakage, mean of the states | pW | 254.2 | 368.5 | 0.69 |
| Leakage, worst state | pW | 304.0 | 417.2 | 0.73 |
| Leakage worst state | when | `!CLK&D&Q` | `D&!GATE&!Q` |  |
| CLK max_transition | ps | 2507.4 | 2507.4 | 1.00 |

## ss

cairn_mos_ss (`lib/cairn_mos_ss.lib`) beside the kit's sg13g2_stdcell_slow_1p08V_125C, both at 1.08 V and 125 °C.

| Figure | Unit | cairn_tspclatl_1 | sg13g2_dlhq_1 | Ratio |
| --- | --- | --- | --- | --- |
| Area | um² | 32.66 | 30.84 | 1.06 |
| D to Q delay, Q rising | ps | 444.6 | 417.1 | 1.07 |
| D to Q delay, Q falling | ps | 425.4 | 373.1 | 1.14 |
| CLK falling to Q delay, Q rising | ps | 386.8 | 377.3 | 1.03 |
| CLK falling to Q delay, Q falling | ps | 424.6 | 384.5 | 1.10 |
| Setup, D rising, before CLK rising | ps | 295.5 | 178.9 | 1.65 |
| Setup, D falling, before CLK rising | ps | 208.9 | 74.3 | 2.81 |
| Hold, D rising, after CLK rising | ps | -133.8 | -164.0 | n/a |
| Hold, D falling, after CLK rising | ps | -156.7 | -60.2 | n/a |
| CLK capacitance | fF | 3.73 | 2.13 | 1.75 |
| CLK energy, rise plus fall, worst state | fJ | -0.06 | 19.03 | n/a |
| CLK energy state | when | `!D&!Q` | `(!D * !Q)` |  |
| Leakage, mean of the states | pW | 1200.1 | 1700.6 | 0.71 |
| Leakage, worst state | pW | 1449.0 | 2124.8 | 0.68 |
| Leakage worst state | when | `CLK&!D&!Q` | `D&!GATE&!Q` |  |
| CLK max_transition | ps | 2507.4 | 2507.4 | 1.00 |

## ff

cairn_mos_ff (`lib/cairn_mos_ff.lib`) beside the kit's sg13g2_stdcell_fast_1p32V_m40C, both at 1.32 V and -40 °C.

| Figure | Unit | cairn_tspclatl_1 | sg13g2_dlhq_1 | Ratio |
| --- | --- | --- | --- | --- |
| Area | um² | 32.66 | 30.84 | 1.06 |
| D to Q delay, Q rising | ps | 195.5 | 186.6 | 1.05 |
| D to Q delay, Q falling | ps | 184.4 | 169.8 | 1.09 |
| CLK falling to Q delay, Q rising | ps | 171.6 | 170.4 | 1.01 |
| CLK falling to Q delay, Q falling | ps | 188.0 | 174.1 | 1.08 |
| Setup, D rising, before CLK rising | ps | 157.5 | 80.4 | 1.96 |
| Setup, D falling, before CLK rising | ps | 121.7 | 29.9 | 4.07 |
| Hold, D rising, after CLK rising | ps | -69.2 | -73.3 | n/a |
| Hold, D falling, after CLK rising | ps | -91.3 | -25.0 | n/a |
| CLK capacitance | fF | 3.86 | 2.48 | 1.56 |
| CLK energy, rise plus fall, worst state | fJ | -0.11 | 28.46 | n/a |
| CLK energy state | when | `!D&!Q` | `(!D * !Q)` |  |
| Leakage, mean of the states | pW | 548.5 | 747.9 | 0.73 |
| Leakage, worst state | pW | 747.8 | 843.2 | 0.89 |
| Leakage worst state | when | `!CLK&D&Q` | `!D&GATE&!Q` |  |
| CLK max_transition | ps | 2507.4 | 2507.4 | 1.00 |
