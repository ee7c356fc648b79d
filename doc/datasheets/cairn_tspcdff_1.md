# cairn_tspcdff_1

cairn_tspcdff_1 is a flip-flop that takes D at each rising edge of CLK. Q gives the value that D had at that edge until the next rising edge of CLK. This page sets it beside the kit's sg13g2_dfrbpq_1 and sg13g2_dfrbp_1, and beside sg13g2_dfrbpq_1 as Cairn's characteriser gives it.

## Pins

| Pin | Direction | Role |
| --- | --- | --- |
| D | input | data, taken at CLK rising |
| CLK | input | clock, active on its rising edge |
| Q | output | the stored value |

## Reading the figures

You read every figure of every column at an input slew of 0.0966 ns and a load of 0.0234 pF, interpolated between the entries of each Liberty table. Setup and hold are read with D and CLK both at that slew, and the minimum pulse widths at that CLK slew. Each ratio is cairn_tspcdff_1 over the column named, given where both figures are positive.

The CLK energy is the rise_power plus the fall_power of the CLK pin, in the state of its internal_power groups that give both where that sum is greatest, named by its `when`. Cairn's characteriser gives both only in the states where CLK rising leaves Q as it is, with D equal to Q, and puts the energy of an edge that moves Q in Q's internal_power. So the CLK energy of cairn_tspcdff_1 and of sg13g2_dfrbpq_1 (characterised) comes from those states. The kit's Liberty gives both in every state, so a kit column's worst state may be one where CLK rising moves Q.

The leakage row is the mean of the cell's leakage_power groups. The kit's cells are read only in the states that hold RESET_B at 1, where their reset is released, as it is in normal operation. Cairn's characterisation of sg13g2_dfrbpq_1 holds RESET_B at 1 throughout, so its Liberty gives RESET_B a capacitance only and none of its states names RESET_B. You read all of its states.

The columns marked (kit) come from the kit's own Liberty files, not from Cairn's characteriser, so they do not compare like for like with the cairn_tspcdff_1 column. The column marked (characterised) is the kit's sg13g2_dfrbpq_1 extracted by Magic from the kit's GDS and characterised by `make kit-lib`, with the same characteriser, trial rules and extraction flow as cairn_tspcdff_1. It is the like-for-like comparison. `make kit-lib` runs no CLK slew sweep on that static cell, so its CLK max_transition is the kit's last slew rather than a limit that a trial found. Cairn has not characterised sg13g2_dfrbp_1, so it has a kit column only.

The figures of cairn_tspcdff_1 come from `make lib` and those of sg13g2_dfrbpq_1 (characterised) from `make kit-lib`, at commit 59b47ee. char/datasheet.py writes this page from the Liberty files, so you regenerate it rather than edit it.

## tt

cairn_mos_tt (`lib/cairn_mos_tt.lib`) beside the kit's sg13g2_stdcell_typ_1p20V_25C and Cairn's sg13g2_dfrbpq_1_mos_tt (`block/kit/sg13g2_dfrbpq_1_mos_tt.lib`), all at 1.2 V and 25 °C.

| Figure | Unit | cairn_tspcdff_1 | sg13g2_dfrbpq_1 (kit) | sg13g2_dfrbpq_1 (characterised) | sg13g2_dfrbp_1 (kit) | Ratio to sg13g2_dfrbpq_1 (kit) | Ratio to sg13g2_dfrbpq_1 (characterised) | Ratio to sg13g2_dfrbp_1 (kit) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Area | um² | 36.29 | 48.99 | 48.99 | 52.62 | 0.74 | 0.74 | 0.69 |
| CLK rising to Q delay, Q rising | ps | 217.3 | 259.6 | 232.0 | 286.6 | 0.84 | 0.94 | 0.76 |
| CLK rising to Q delay, Q falling | ps | 204.4 | 246.8 | 232.7 | 261.6 | 0.83 | 0.88 | 0.78 |
| Setup, D rising, before CLK rising | ps | 10.0 | 126.1 | 123.9 | 125.8 | 0.08 | 0.08 | 0.08 |
| Setup, D falling, before CLK rising | ps | 122.8 | 120.7 | 118.3 | 123.2 | 1.02 | 1.04 | 1.00 |
| Hold, D rising, after CLK rising | ps | 65.9 | -71.6 | -98.0 | -68.8 | n/a | n/a | n/a |
| Hold, D falling, after CLK rising | ps | 10.0 | -42.8 | -88.4 | -40.8 | n/a | n/a | n/a |
| D capacitance | fF | 2.94 | 1.42 | 2.05 | 1.55 | 2.07 | 1.43 | 1.90 |
| CLK capacitance | fF | 6.34 | 2.77 | 3.32 | 2.80 | 2.29 | 1.91 | 2.27 |
| CLK energy, rise plus fall, worst state | fJ | 11.63 | 35.33 | 21.42 | 39.16 | 0.33 | 0.54 | 0.30 |
| CLK energy state | when | `!D&!Q` | `(!D * RESET_B * Q)` | `D&Q` | `(!D * RESET_B * Q * !Q_N)` |  |  |  |
| Leakage, mean of the states | pW | 193.3 | 543.3 | 487.6 | 606.3 | 0.36 | 0.40 | 0.32 |
| CLK max_transition | ps | 426.7 | 2507.4 | 2507.4 | 2507.4 | 0.17 | 0.17 | 0.17 |
| CLK minimum pulse width, high | ps | 219.1 | 211.6 | 207.8 | 227.8 | 1.04 | 1.05 | 0.96 |
| CLK minimum pulse width, low | ps | 184.7 | 244.1 | 257.3 | 244.1 | 0.76 | 0.72 | 0.76 |

## ss

cairn_mos_ss (`lib/cairn_mos_ss.lib`) beside the kit's sg13g2_stdcell_slow_1p08V_125C and Cairn's sg13g2_dfrbpq_1_mos_ss (`block/kit/sg13g2_dfrbpq_1_mos_ss.lib`), all at 1.08 V and 125 °C.

| Figure | Unit | cairn_tspcdff_1 | sg13g2_dfrbpq_1 (kit) | sg13g2_dfrbpq_1 (characterised) | sg13g2_dfrbp_1 (kit) | Ratio to sg13g2_dfrbpq_1 (kit) | Ratio to sg13g2_dfrbpq_1 (characterised) | Ratio to sg13g2_dfrbp_1 (kit) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Area | um² | 36.29 | 48.99 | 48.99 | 52.62 | 0.74 | 0.74 | 0.69 |
| CLK rising to Q delay, Q rising | ps | 332.0 | 387.9 | 348.9 | 429.1 | 0.86 | 0.95 | 0.77 |
| CLK rising to Q delay, Q falling | ps | 308.2 | 374.9 | 357.1 | 398.3 | 0.82 | 0.86 | 0.77 |
| Setup, D rising, before CLK rising | ps | 35.2 | 207.0 | 200.8 | 205.2 | 0.17 | 0.18 | 0.17 |
| Setup, D falling, before CLK rising | ps | 158.1 | 187.1 | 196.3 | 191.3 | 0.85 | 0.81 | 0.83 |
| Hold, D rising, after CLK rising | ps | 88.1 | -114.3 | -148.1 | -109.0 | n/a | n/a | n/a |
| Hold, D falling, after CLK rising | ps | 9.8 | -57.9 | -126.9 | -55.3 | n/a | n/a | n/a |
| D capacitance | fF | 2.85 | 1.35 | 1.99 | 1.46 | 2.12 | 1.43 | 1.95 |
| CLK capacitance | fF | 6.20 | 2.59 | 3.20 | 2.61 | 2.40 | 1.94 | 2.37 |
| CLK energy, rise plus fall, worst state | fJ | 9.48 | 29.35 | 17.31 | 25.94 | 0.32 | 0.55 | 0.37 |
| CLK energy state | when | `!D&!Q` | `(D * RESET_B * Q)` | `D&Q` | `(D * RESET_B * Q * !Q_N)` |  |  |  |
| Leakage, mean of the states | pW | 1031.4 | 2516.2 | 2479.1 | 2822.7 | 0.41 | 0.42 | 0.37 |
| CLK max_transition | ps | 426.7 | 2507.4 | 2507.4 | 2507.4 | 0.17 | 0.17 | 0.17 |
| CLK minimum pulse width, high | ps | 268.8 | 254.9 | 254.5 | 281.9 | 1.05 | 1.06 | 0.95 |
| CLK minimum pulse width, low | ps | 204.6 | 314.3 | 339.7 | 314.3 | 0.65 | 0.60 | 0.65 |

## ff

cairn_mos_ff (`lib/cairn_mos_ff.lib`) beside the kit's sg13g2_stdcell_fast_1p32V_m40C and Cairn's sg13g2_dfrbpq_1_mos_ff (`block/kit/sg13g2_dfrbpq_1_mos_ff.lib`), all at 1.32 V and -40 °C.

| Figure | Unit | cairn_tspcdff_1 | sg13g2_dfrbpq_1 (kit) | sg13g2_dfrbpq_1 (characterised) | sg13g2_dfrbp_1 (kit) | Ratio to sg13g2_dfrbpq_1 (kit) | Ratio to sg13g2_dfrbpq_1 (characterised) | Ratio to sg13g2_dfrbp_1 (kit) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Area | um² | 36.29 | 48.99 | 48.99 | 52.62 | 0.74 | 0.74 | 0.69 |
| CLK rising to Q delay, Q rising | ps | 153.0 | 177.5 | 158.7 | 194.9 | 0.86 | 0.96 | 0.79 |
| CLK rising to Q delay, Q falling | ps | 146.4 | 172.0 | 161.7 | 182.4 | 0.85 | 0.91 | 0.80 |
| Setup, D rising, before CLK rising | ps | 1.1 | 85.8 | 89.4 | 84.0 | 0.01 | 0.01 | 0.01 |
| Setup, D falling, before CLK rising | ps | 84.4 | 74.8 | 76.4 | 74.9 | 1.13 | 1.10 | 1.13 |
| Hold, D rising, after CLK rising | ps | 59.4 | -51.2 | -70.6 | -48.7 | n/a | n/a | n/a |
| Hold, D falling, after CLK rising | ps | 10.0 | -27.8 | -58.3 | -27.4 | n/a | n/a | n/a |
| D capacitance | fF | 3.04 | 1.51 | 2.11 | 1.65 | 2.02 | 1.44 | 1.84 |
| CLK capacitance | fF | 6.47 | 2.99 | 3.44 | 3.02 | 2.16 | 1.88 | 2.14 |
| CLK energy, rise plus fall, worst state | fJ | 14.88 | 44.80 | 26.76 | 49.66 | 0.33 | 0.56 | 0.30 |
| CLK energy state | when | `!D&!Q` | `(!D * RESET_B * Q)` | `D&Q` | `(!D * RESET_B * Q * !Q_N)` |  |  |  |
| Leakage, mean of the states | pW | 393.8 | 1107.4 | 1006.9 | 1225.8 | 0.36 | 0.39 | 0.32 |
| CLK max_transition | ps | 426.7 | 2507.4 | 2507.4 | 2507.4 | 0.17 | 0.17 | 0.17 |
| CLK minimum pulse width, high | ps | 197.4 | 187.3 | 183.1 | 198.1 | 1.05 | 1.08 | 1.00 |
| CLK minimum pulse width, low | ps | 170.2 | 206.2 | 210.6 | 206.2 | 0.83 | 0.81 | 0.83 |
