# Domino cells beside their kit neighbours

Written by `make table` (`python -m domino.cli table`). Both sides measured by the same ngspice benches on Magic extractions (ours from the generated GDS, the kit's from its own GDS), at input slew 0.0966 ns (20-80 %) and the load stated per row (drive 1: 0.0234 pF, drive 2: twice that; the clock buffer: its stated CLK load). Reported figures, not pass marks.

Ours: CLK->Z = evaluate delay (slowest minimal evaluating pattern), data->Z = the latest input arriving in evaluate, precharge = CLK falling -> Z falling, E = energy of an evaluating precharge-evaluate cycle (supply plus clock charge), C in = largest data-input capacitance (CLK in brackets), droop = worst charge-sharing dip of X (limit 15 % of VDD). Kit: its slowest arc (every input, both edges), the energy of one rise-fall cycle of that input, its largest input capacitance.

Second table of each corner: both sides again at a light load of 0.004 pF on Z (same slew, corner and extractions, the same ngspice session): our CLK->Z and latest data->Z, the kit's slowest arc, and delay ours/kit = the slower of ours over the kit's (which of ours in brackets); the clock buffer its A->Z over its neighbour's slowest arc. C data and C CLK = our largest data-input and CLK capacitance (the buffer: its A), kit C in = the neighbour's largest input, all at the row's load as above. W = total transistor width, the sum of W over the schematic's devices (ours written from the spec, every finger counted; the kit's from its own netlist, w x m).

## typ: mos_tt, 1.2 V, 25 C

| cell | load pF | sites | CLK->Z ps | data->Z ps | precharge ps | E fJ | C in fF | droop % | kit cell | kit sites | kit delay ps (arc) | kit E fJ | kit C in fF | delay ours/kit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dom_and2_1 | 0.0234 | 8 | 169.7 | 166.9 | 293.7 | 59.5 | 2.41 (2.89) | 0.5 | sg13g2_and2_1 | 5 | 175.3 (B cell_rise) | 49.9 | 3.70 | 0.97 |
| dom_and2_2 | 0.0468 | 10 | 195.7 | 193.0 | 373.9 | 101.8 | 2.41 (2.77) | 0.2 | sg13g2_and2_2 | 6 | 201.1 (B cell_rise) | 92.9 | 3.70 | 0.97 |
| dom_and3_1 | 0.0234 | 10 | 201.8 | 196.5 | 315.7 | 61.1 | 2.30 (2.63) | 1.0 | sg13g2_and3_1 | 7 | 219.9 (C cell_rise) | 52.9 | 3.77 | 0.92 |
| dom_and3_2 | 0.0468 | 11 | 243.5 | 238.9 | 381.5 | 101.9 | 2.19 (2.56) | 0.5 | sg13g2_and3_2 | 7 | 252.6 (C cell_rise) | 95.0 | 3.76 | 0.96 |
| dom_and4_1 | 0.0234 | 11 | 242.5 | 237.9 | 328.2 | 62.4 | 2.10 (2.46) | 1.2 | sg13g2_and4_1 | 8 | 271.7 (D cell_rise) | 55.4 | 3.68 | 0.89 |
| dom_and4_2 | 0.0468 | 10 | 290.2 | 286.5 | 396.8 | 96.7 | 2.08 (2.57) | 1.2 | sg13g2_and4_2 | 9 | 315.9 (D cell_rise) | 97.9 | 3.59 | 0.92 |
| dom_ao21_1 | 0.0234 | 9 | 193.4 | 187.6 | 307.7 | 59.9 | 2.03 (2.72) | 0.5 | sg13g2_a21o_1 | 7 | 203.6 (A2 cell_fall) | 53.7 | 4.01 | 0.95 |
| dom_ao21_2 | 0.0468 | 10 | 228.1 | 222.3 | 394.2 | 95.4 | 2.07 (2.63) | 0.2 | sg13g2_a21o_2 | 8 | 241.6 (A2 cell_fall) | 96.4 | 4.25 | 0.94 |
| dom_ao22_1 | 0.0234 | 9 | 220.0 | 213.6 | 362.9 | 56.6 | 1.83 (2.47) | 1.4 | sg13g2_a22oi_1 | 6 | 185.2 (A2 cell_rise) | 46.6 | 5.22 | 1.19 |
| dom_ao22_2 | 0.0468 | 9 | 355.8 | 342.1 | 484.1 | 89.5 | 1.81 (1.97) | 1.6 | sg13g2_a22oi_1 | 6 | 289.3 (A2 cell_rise) | 80.4 | 4.88 | 1.23 |
| dom_clkbuf_1 | 0.04061 | 8 | - | A->Z 155.1 (Z rise/fall 60/59) | - | 94.6 | 4.08 | - | sg13g2_buf_2 | 5 | 157.7 (A cell_fall) | 83.4 | 3.99 | 0.98 |
| dom_cmp_1 | 0.0234 | 12 | 251.0 | 245.2 | 221.6 | 66.7 | 4.73 (3.21) | 0.9 | sg13g2_a21o_1 | 7 | 203.6 (A2 cell_fall) | 53.7 | 4.01 | 1.23 |
| dom_maj3_1 | 0.0234 | 14 | 195.2 | 185.8 | 447.2 | 75.6 | 5.16 (2.77) | 0.2 | sg13g2_a21o_1 | 7 | 203.6 (A2 cell_fall) | 53.7 | 4.01 | 0.96 |
| dom_mux2_1 | 0.0234 | 10 | 203.3 | 197.3 | 314.2 | 60.5 | 2.07 (2.65) | 1.1 | sg13g2_mux2_1 | 10 | 220.0 (A1 cell_fall) | 54.4 | 6.98 | 0.92 |
| dom_or2_1 | 0.0234 | 8 | 185.2 | 176.6 | 329.0 | 53.7 | 1.82 (2.26) | 0.0 | sg13g2_or2_1 | 5 | 196.0 (A cell_fall) | 50.2 | 3.44 | 0.94 |
| dom_or2_2 | 0.0468 | 9 | 227.8 | 223.4 | 345.1 | 91.1 | 1.82 (2.53) | 0.0 | sg13g2_or2_2 | 6 | 239.1 (A cell_fall) | 92.9 | 3.56 | 0.95 |
| dom_or4_1 | 0.0234 | 13 | 142.9 | 144.3 | 319.5 | 68.1 | 1.93 (4.68) | 0.0 | sg13g2_or4_1 | 8 | 320.9 (A cell_fall) | 56.6 | 3.68 | 0.45 |
| dom_or4_2 | 0.0468 | 10 | 359.2 | 339.6 | 507.3 | 89.7 | 1.76 (1.89) | 0.0 | sg13g2_or4_2 | 9 | 387.9 (A cell_fall) | 99.2 | 3.72 | 0.93 |

typ, at 0.004 pF on Z; input capacitance at the row's load; transistor width:

| cell | kit cell | CLK->Z ps, 0.004 pF | data->Z ps, 0.004 pF | kit delay ps (arc), 0.004 pF | delay ours/kit, 0.004 pF | C data fF | C CLK fF | kit C in fF | C data ours/kit | W um | kit W um | W ours/kit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dom_and2_1 | sg13g2_and2_1 | 123.7 | 120.9 | 118.0 (B cell_rise) | 1.05 (CLK->Z) | 2.41 | 2.89 | 3.70 | 0.65 | 5.20 | 4.82 | 1.08 |
| dom_and2_2 | sg13g2_and2_2 | 134.6 | 132.0 | 131.2 (B cell_rise) | 1.03 (CLK->Z) | 2.41 | 2.77 | 3.70 | 0.65 | 6.75 | 6.68 | 1.01 |
| dom_and3_1 | sg13g2_and3_1 | 152.7 | 147.4 | 156.9 (C cell_rise) | 0.97 (CLK->Z) | 2.30 | 2.63 | 3.77 | 0.61 | 6.05 | 6.30 | 0.96 |
| dom_and3_2 | sg13g2_and3_2 | 170.5 | 165.9 | 172.7 (C cell_rise) | 0.99 (CLK->Z) | 2.19 | 2.56 | 3.76 | 0.58 | 7.20 | 8.16 | 0.88 |
| dom_and4_1 | sg13g2_and4_1 | 190.1 | 185.6 | 202.1 (D cell_rise) | 0.94 (CLK->Z) | 2.10 | 2.46 | 3.68 | 0.57 | 6.65 | 7.78 | 0.85 |
| dom_and4_2 | sg13g2_and4_2 | 187.0 | 183.4 | 225.4 (D cell_rise) | 0.83 (CLK->Z) | 2.08 | 2.57 | 3.59 | 0.58 | 6.60 | 9.64 | 0.68 |
| dom_ao21_1 | sg13g2_a21o_1 | 141.7 | 135.9 | 150.5 (A2 cell_fall) | 0.94 (CLK->Z) | 2.03 | 2.72 | 4.01 | 0.51 | 5.40 | 6.78 | 0.80 |
| dom_ao21_2 | sg13g2_a21o_2 | 139.9 | 134.1 | 172.3 (A2 cell_fall) | 0.81 (CLK->Z) | 2.07 | 2.63 | 4.25 | 0.49 | 5.70 | 8.94 | 0.64 |
| dom_ao22_1 | sg13g2_a22oi_1 | 150.2 | 143.8 | 98.1 (A2 cell_rise) | 1.53 (CLK->Z) | 1.83 | 2.47 | 5.22 | 0.35 | 4.85 | 7.44 | 0.65 |
| dom_ao22_2 | sg13g2_a22oi_1 | 176.8 | 162.9 | 98.1 (A2 cell_rise) | 1.80 (CLK->Z) | 1.81 | 1.97 | 4.88 | 0.37 | 4.40 | 7.44 | 0.59 |
| dom_clkbuf_1 | sg13g2_buf_2 | - | A->Z 118.8 | 108.8 (A cell_fall) | 1.09 (A->Z) | 4.08 (A) | - | 3.99 | 1.02 | 8.20 | 5.36 | 1.53 |
| dom_cmp_1 | sg13g2_a21o_1 | 176.8 | 171.1 | 150.5 (A2 cell_fall) | 1.18 (CLK->Z) | 4.73 | 3.21 | 4.01 | 1.18 | 7.93 | 6.78 | 1.17 |
| dom_maj3_1 | sg13g2_a21o_1 | 158.8 | 149.7 | 150.5 (A2 cell_fall) | 1.06 (CLK->Z) | 5.16 | 2.77 | 4.01 | 1.29 | 10.15 | 6.78 | 1.50 |
| dom_mux2_1 | sg13g2_mux2_1 | 146.9 | 141.0 | 159.7 (A1 cell_fall) | 0.92 (CLK->Z) | 2.07 | 2.65 | 6.98 | 0.30 | 6.00 | 10.21 | 0.59 |
| dom_or2_1 | sg13g2_or2_1 | 122.8 | 114.2 | 142.9 (A cell_fall) | 0.86 (CLK->Z) | 1.82 | 2.26 | 3.44 | 0.53 | 3.55 | 4.64 | 0.77 |
| dom_or2_2 | sg13g2_or2_2 | 119.0 | 114.6 | 168.3 (A cell_fall) | 0.71 (CLK->Z) | 1.82 | 2.53 | 3.56 | 0.51 | 4.25 | 6.50 | 0.65 |
| dom_or4_1 | sg13g2_or4_1 | 108.2 | 109.6 | 249.2 (A cell_fall) | 0.44 (A->Z) | 1.93 | 4.68 | 3.68 | 0.52 | 7.35 | 8.06 | 0.91 |
| dom_or4_2 | sg13g2_or4_2 | 161.0 | 141.2 | 291.5 (A cell_fall) | 0.55 (CLK->Z) | 1.76 | 1.89 | 3.72 | 0.47 | 4.25 | 9.92 | 0.43 |

## slow: mos_ss, 1.08 V, 125 C

| cell | load pF | sites | CLK->Z ps | data->Z ps | precharge ps | E fJ | C in fF | droop % | kit cell | kit sites | kit delay ps (arc) | kit E fJ | kit C in fF | delay ours/kit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dom_and2_1 | 0.0234 | 8 | 252.8 | 246.3 | 459.3 | 47.4 | 2.30 (2.74) | 0.4 | sg13g2_and2_1 | 5 | 261.9 (B cell_rise) | 40.4 | 3.54 | 0.97 |
| dom_and2_2 | 0.0468 | 10 | 294.6 | 289.0 | 580.1 | 81.4 | 2.27 (2.61) | 0.2 | sg13g2_and2_2 | 6 | 303.2 (B cell_rise) | 75.0 | 3.52 | 0.97 |
| dom_and3_1 | 0.0234 | 10 | 304.2 | 296.6 | 488.9 | 48.6 | 2.15 (2.47) | 1.0 | sg13g2_and3_1 | 7 | 339.0 (C cell_rise) | 42.8 | 3.59 | 0.90 |
| dom_and3_2 | 0.0468 | 11 | 371.3 | 364.8 | 587.7 | 81.4 | 2.04 (2.41) | 0.6 | sg13g2_and3_2 | 7 | 391.3 (C cell_rise) | 76.6 | 3.55 | 0.95 |
| dom_and4_1 | 0.0234 | 11 | 370.3 | 364.4 | 504.3 | 49.5 | 1.91 (2.30) | 1.3 | sg13g2_and4_1 | 8 | 425.9 (D cell_rise) | 44.8 | 3.47 | 0.87 |
| dom_and4_2 | 0.0468 | 10 | 444.3 | 439.2 | 614.3 | 77.2 | 1.94 (2.42) | 1.4 | sg13g2_and4_2 | 9 | 496.7 (D cell_rise) | 79.0 | 3.35 | 0.89 |
| dom_ao21_1 | 0.0234 | 9 | 290.8 | 279.6 | 484.7 | 47.7 | 1.93 (2.59) | 0.4 | sg13g2_a21o_1 | 7 | 307.1 (A2 cell_fall) | 43.4 | 3.84 | 0.95 |
| dom_ao21_2 | 0.0468 | 10 | 345.0 | 334.5 | 617.4 | 76.3 | 1.97 (2.49) | 0.2 | sg13g2_a21o_2 | 8 | 364.3 (A2 cell_fall) | 77.7 | 4.07 | 0.95 |
| dom_ao22_1 | 0.0234 | 9 | 332.3 | 320.8 | 570.5 | 45.0 | 1.74 (2.35) | 1.2 | sg13g2_a22oi_1 | 6 | 273.1 (A2 cell_rise) | 37.8 | 4.72 | 1.22 |
| dom_ao22_2 | 0.0468 | 9 | 542.3 | 523.3 | 773.6 | 71.5 | 1.72 (1.89) | 1.3 | sg13g2_a22oi_1 | 6 | 436.9 (A2 cell_rise) | 65.1 | 4.37 | 1.24 |
| dom_clkbuf_1 | 0.04061 | 8 | - | A->Z 222.3 (Z rise/fall 93/94) | - | 76.2 | 3.89 | - | sg13g2_buf_2 | 5 | 228.7 (A cell_fall) | 67.5 | 3.81 | 0.97 |
| dom_cmp_1 | 0.0234 | 12 | 382.9 | 372.5 | 337.8 | 52.9 | 4.45 (3.04) | 0.8 | sg13g2_a21o_1 | 7 | 307.1 (A2 cell_fall) | 43.4 | 3.84 | 1.25 |
| dom_maj3_1 | 0.0234 | 14 | 292.5 | 278.4 | 668.1 | 59.9 | 4.77 (2.62) | 0.3 | sg13g2_a21o_1 | 7 | 307.1 (A2 cell_fall) | 43.4 | 3.84 | 0.95 |
| dom_mux2_1 | 0.0234 | 10 | 306.2 | 295.4 | 489.6 | 48.1 | 1.96 (2.51) | 1.0 | sg13g2_mux2_1 | 10 | 333.6 (A1 cell_fall) | 44.2 | 6.63 | 0.92 |
| dom_or2_1 | 0.0234 | 8 | 274.4 | 258.6 | 525.7 | 42.9 | 1.75 (2.15) | 0.0 | sg13g2_or2_1 | 5 | 296.9 (A cell_fall) | 40.6 | 3.30 | 0.92 |
| dom_or2_2 | 0.0468 | 9 | 342.3 | 331.2 | 548.6 | 73.1 | 1.75 (2.41) | 0.0 | sg13g2_or2_2 | 6 | 362.3 (A cell_fall) | 75.0 | 3.41 | 0.94 |
| dom_or4_1 | 0.0234 | 13 | 214.2 | 207.2 | 507.6 | 54.3 | 1.85 (4.44) | 0.0 | sg13g2_or4_1 | 8 | 497.6 (A cell_fall) | 45.7 | 3.49 | 0.43 |
| dom_or4_2 | 0.0468 | 10 | 547.4 | 517.5 | 817.3 | 71.8 | 1.69 (1.81) | 0.0 | sg13g2_or4_2 | 9 | 600.0 (A cell_fall) | 79.9 | 3.53 | 0.91 |

slow, at 0.004 pF on Z; input capacitance at the row's load; transistor width:

| cell | kit cell | CLK->Z ps, 0.004 pF | data->Z ps, 0.004 pF | kit delay ps (arc), 0.004 pF | delay ours/kit, 0.004 pF | C data fF | C CLK fF | kit C in fF | C data ours/kit | W um | kit W um | W ours/kit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dom_and2_1 | sg13g2_and2_1 | 181.6 | 175.0 | 172.2 (B cell_rise) | 1.05 (CLK->Z) | 2.30 | 2.74 | 3.54 | 0.65 | 5.20 | 4.82 | 1.08 |
| dom_and2_2 | sg13g2_and2_2 | 199.8 | 194.2 | 193.8 (B cell_rise) | 1.03 (CLK->Z) | 2.27 | 2.61 | 3.52 | 0.64 | 6.75 | 6.68 | 1.01 |
| dom_and3_1 | sg13g2_and3_1 | 228.0 | 220.4 | 240.3 (C cell_rise) | 0.95 (CLK->Z) | 2.15 | 2.47 | 3.59 | 0.60 | 6.05 | 6.30 | 0.96 |
| dom_and3_2 | sg13g2_and3_2 | 257.8 | 251.3 | 265.7 (C cell_rise) | 0.97 (CLK->Z) | 2.04 | 2.41 | 3.55 | 0.58 | 7.20 | 8.16 | 0.88 |
| dom_and4_1 | sg13g2_and4_1 | 288.7 | 282.9 | 316.5 (D cell_rise) | 0.91 (CLK->Z) | 1.91 | 2.30 | 3.47 | 0.55 | 6.65 | 7.78 | 0.85 |
| dom_and4_2 | sg13g2_and4_2 | 284.2 | 279.1 | 353.8 (D cell_rise) | 0.80 (CLK->Z) | 1.94 | 2.42 | 3.35 | 0.58 | 6.60 | 9.64 | 0.68 |
| dom_ao21_1 | sg13g2_a21o_1 | 210.7 | 199.5 | 220.9 (A2 cell_fall) | 0.95 (CLK->Z) | 1.93 | 2.59 | 3.84 | 0.50 | 5.40 | 6.78 | 0.80 |
| dom_ao21_2 | sg13g2_a21o_2 | 208.2 | 197.6 | 253.3 (A2 cell_fall) | 0.82 (CLK->Z) | 1.97 | 2.49 | 4.07 | 0.49 | 5.70 | 8.94 | 0.64 |
| dom_ao22_1 | sg13g2_a22oi_1 | 224.3 | 212.6 | 138.2 (A2 cell_fall) | 1.62 (CLK->Z) | 1.74 | 2.35 | 4.72 | 0.37 | 4.85 | 7.44 | 0.65 |
| dom_ao22_2 | sg13g2_a22oi_1 | 265.3 | 245.1 | 138.2 (A2 cell_fall) | 1.92 (CLK->Z) | 1.72 | 1.89 | 4.37 | 0.39 | 4.40 | 7.44 | 0.59 |
| dom_clkbuf_1 | sg13g2_buf_2 | - | A->Z 163.8 | 149.1 (A cell_fall) | 1.10 (A->Z) | 3.89 (A) | - | 3.81 | 1.02 | 8.20 | 5.36 | 1.53 |
| dom_cmp_1 | sg13g2_a21o_1 | 267.1 | 256.8 | 220.9 (A2 cell_fall) | 1.21 (CLK->Z) | 4.45 | 3.04 | 3.84 | 1.16 | 7.93 | 6.78 | 1.17 |
| dom_maj3_1 | sg13g2_a21o_1 | 235.7 | 222.0 | 220.9 (A2 cell_fall) | 1.07 (CLK->Z) | 4.77 | 2.62 | 3.84 | 1.24 | 10.15 | 6.78 | 1.50 |
| dom_mux2_1 | sg13g2_mux2_1 | 218.8 | 208.0 | 236.4 (A1 cell_fall) | 0.93 (CLK->Z) | 1.96 | 2.51 | 6.63 | 0.30 | 6.00 | 10.21 | 0.59 |
| dom_or2_1 | sg13g2_or2_1 | 177.5 | 161.5 | 210.7 (A cell_fall) | 0.84 (CLK->Z) | 1.75 | 2.15 | 3.30 | 0.53 | 3.55 | 4.64 | 0.77 |
| dom_or2_2 | sg13g2_or2_2 | 172.6 | 161.4 | 249.0 (A cell_fall) | 0.69 (CLK->Z) | 1.75 | 2.41 | 3.41 | 0.51 | 4.25 | 6.50 | 0.65 |
| dom_or4_1 | sg13g2_or4_1 | 160.2 | 153.2 | 382.8 (A cell_fall) | 0.42 (CLK->Z) | 1.85 | 4.44 | 3.49 | 0.53 | 7.35 | 8.06 | 0.91 |
| dom_or4_2 | sg13g2_or4_2 | 239.3 | 208.1 | 446.0 (A cell_fall) | 0.54 (CLK->Z) | 1.69 | 1.81 | 3.53 | 0.48 | 4.25 | 9.92 | 0.43 |

No sg13g2_fa_1 exists in this kit: the carry (dom_maj3_1) and the comparator bit (dom_cmp_1) are set beside sg13g2_a21o_1, the kit's nearest AND-OR cell; dom_ao22 beside sg13g2_a22oi_1 (the kit has no a22o); dom_clkbuf_1 beside sg13g2_buf_2.
