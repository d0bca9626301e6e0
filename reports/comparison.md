# Domino cells beside their kit neighbours

Written by `make table` (`python -m domino.cli table`). Both sides measured by the same ngspice benches on Magic extractions (ours from the generated GDS, the kit's from its own GDS), at input slew 0.0966 ns (20-80 %) and the load stated per row (drive 1: 0.0234 pF, drive 2: twice that; the clock buffer: its stated CLK load). Reported figures, not pass marks.

Ours: CLK->Z = evaluate delay (slowest minimal evaluating pattern), data->Z = the latest input arriving in evaluate, precharge = CLK falling -> Z falling, E = energy of an evaluating precharge-evaluate cycle (supply plus clock charge), C in = largest data-input capacitance (CLK in brackets), droop = worst charge-sharing dip of X (limit 15 % of VDD). Kit: its slowest arc (every input, both edges), the energy of one rise-fall cycle of that input, its largest input capacitance.

## typ: mos_tt, 1.2 V, 25 C

| cell | load pF | sites | CLK->Z ps | data->Z ps | precharge ps | E fJ | C in fF | droop % | kit cell | kit sites | kit delay ps (arc) | kit E fJ | kit C in fF | delay ours/kit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dom_and2_1 | 0.0234 | 8 | 168.1 | 166.0 | 297.6 | 60.1 | 2.30 (2.89) | 0.4 | sg13g2_and2_1 | 5 | 175.3 (B cell_rise) | 49.9 | 3.70 | 0.96 |
| dom_and2_2 | 0.0468 | 10 | 195.7 | 193.0 | 373.9 | 101.8 | 2.41 (2.77) | 0.2 | sg13g2_and2_2 | 6 | 201.1 (B cell_rise) | 92.9 | 3.70 | 0.97 |
| dom_and3_1 | 0.0234 | 10 | 201.8 | 196.5 | 315.7 | 61.1 | 2.30 (2.62) | 1.0 | sg13g2_and3_1 | 7 | 219.9 (C cell_rise) | 52.9 | 3.77 | 0.92 |
| dom_and3_2 | 0.0468 | 11 | 243.5 | 238.9 | 381.5 | 101.8 | 2.19 (2.56) | 0.5 | sg13g2_and3_2 | 7 | 252.6 (C cell_rise) | 95.0 | 3.76 | 0.96 |
| dom_and4_1 | 0.0234 | 11 | 242.6 | 237.9 | 328.2 | 62.4 | 2.10 (2.46) | 1.2 | sg13g2_and4_1 | 8 | 271.7 (D cell_rise) | 55.4 | 3.68 | 0.89 |
| dom_and4_2 | 0.0468 | 10 | 290.3 | 286.5 | 396.8 | 96.7 | 2.08 (2.57) | 1.2 | sg13g2_and4_2 | 9 | 315.9 (D cell_rise) | 97.9 | 3.59 | 0.92 |
| dom_ao21_1 | 0.0234 | 9 | 193.4 | 187.6 | 294.4 | 59.5 | 2.03 (2.70) | 0.4 | sg13g2_a21o_1 | 7 | 203.6 (A2 cell_fall) | 53.7 | 4.01 | 0.95 |
| dom_ao21_2 | 0.0468 | 10 | 228.1 | 222.3 | 377.4 | 94.8 | 2.07 (2.60) | 0.2 | sg13g2_a21o_2 | 8 | 241.6 (A2 cell_fall) | 96.4 | 4.25 | 0.94 |
| dom_ao22_1 | 0.0234 | 9 | 220.7 | 211.4 | 331.6 | 54.5 | 1.81 (2.26) | 1.4 | sg13g2_a22oi_1 | 6 | 185.2 (A2 cell_rise) | 46.6 | 5.22 | 1.19 |
| dom_ao22_2 | 0.0468 | 9 | 355.0 | 347.3 | 452.0 | 88.2 | 1.81 (2.36) | 1.5 | sg13g2_a22oi_1 | 6 | 289.3 (A2 cell_rise) | 80.4 | 4.88 | 1.23 |
| dom_clkbuf_1 | 0.03133 | 7 | - | A->Z 152.2 (Z rise/fall 61/59) | - | 73.2 | 3.46 | - | sg13g2_buf_2 | 5 | 146.8 (A cell_fall) | 69.8 | 3.99 | 1.04 |
| dom_cmp_1 | 0.0234 | 12 | 251.0 | 245.2 | 214.8 | 66.3 | 4.73 (3.19) | 0.9 | sg13g2_a21o_1 | 7 | 203.6 (A2 cell_fall) | 53.7 | 4.01 | 1.23 |
| dom_maj3_1 | 0.0234 | 14 | 195.2 | 185.8 | 409.3 | 74.1 | 5.16 (2.75) | 0.2 | sg13g2_a21o_1 | 7 | 203.6 (A2 cell_fall) | 53.7 | 4.01 | 0.96 |
| dom_mux2_1 | 0.0234 | 10 | 199.0 | 195.4 | 282.9 | 58.4 | 1.99 (2.85) | 1.0 | sg13g2_mux2_1 | 10 | 220.0 (A1 cell_fall) | 54.4 | 6.98 | 0.90 |
| dom_or2_1 | 0.0234 | 8 | 185.2 | 176.6 | 318.8 | 53.3 | 1.82 (2.25) | 0.0 | sg13g2_or2_1 | 5 | 196.0 (A cell_fall) | 50.2 | 3.44 | 0.94 |
| dom_or2_2 | 0.0468 | 9 | 227.8 | 223.4 | 334.2 | 90.8 | 1.82 (2.52) | 0.0 | sg13g2_or2_2 | 6 | 239.1 (A cell_fall) | 92.9 | 3.56 | 0.95 |
| dom_or4_1 | 0.0234 | 9 | 261.3 | 250.6 | 333.4 | 58.6 | 1.77 (2.18) | 0.0 | sg13g2_or4_1 | 8 | 320.9 (A cell_fall) | 56.6 | 3.68 | 0.81 |
| dom_or4_2 | 0.0468 | 10 | 359.2 | 339.6 | 467.8 | 88.3 | 1.76 (1.88) | 0.0 | sg13g2_or4_2 | 9 | 387.9 (A cell_fall) | 99.2 | 3.72 | 0.93 |

## slow: mos_ss, 1.08 V, 125 C

| cell | load pF | sites | CLK->Z ps | data->Z ps | precharge ps | E fJ | C in fF | droop % | kit cell | kit sites | kit delay ps (arc) | kit E fJ | kit C in fF | delay ours/kit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dom_and2_1 | 0.0234 | 8 | 251.1 | 245.0 | 464.6 | 47.9 | 2.19 (2.74) | 0.4 | sg13g2_and2_1 | 5 | 261.9 (B cell_rise) | 40.4 | 3.54 | 0.96 |
| dom_and2_2 | 0.0468 | 10 | 294.6 | 289.0 | 580.1 | 81.4 | 2.27 (2.61) | 0.2 | sg13g2_and2_2 | 6 | 303.2 (B cell_rise) | 75.0 | 3.52 | 0.97 |
| dom_and3_1 | 0.0234 | 10 | 304.2 | 296.6 | 488.9 | 48.6 | 2.15 (2.47) | 1.0 | sg13g2_and3_1 | 7 | 339.0 (C cell_rise) | 42.8 | 3.59 | 0.90 |
| dom_and3_2 | 0.0468 | 11 | 371.3 | 364.8 | 587.7 | 81.4 | 2.04 (2.41) | 0.6 | sg13g2_and3_2 | 7 | 391.3 (C cell_rise) | 76.6 | 3.55 | 0.95 |
| dom_and4_1 | 0.0234 | 11 | 370.3 | 364.4 | 504.3 | 49.5 | 1.91 (2.30) | 1.3 | sg13g2_and4_1 | 8 | 425.9 (D cell_rise) | 44.8 | 3.47 | 0.87 |
| dom_and4_2 | 0.0468 | 10 | 444.3 | 439.2 | 614.3 | 77.2 | 1.94 (2.42) | 1.4 | sg13g2_and4_2 | 9 | 496.7 (D cell_rise) | 79.0 | 3.35 | 0.89 |
| dom_ao21_1 | 0.0234 | 9 | 290.9 | 279.6 | 457.5 | 47.4 | 1.93 (2.56) | 0.4 | sg13g2_a21o_1 | 7 | 307.1 (A2 cell_fall) | 43.4 | 3.84 | 0.95 |
| dom_ao21_2 | 0.0468 | 10 | 345.0 | 334.5 | 590.1 | 75.9 | 1.97 (2.46) | 0.2 | sg13g2_a21o_2 | 8 | 364.3 (A2 cell_fall) | 77.7 | 4.07 | 0.95 |
| dom_ao22_1 | 0.0234 | 9 | 333.0 | 317.8 | 522.2 | 43.5 | 1.73 (2.15) | 1.2 | sg13g2_a22oi_1 | 6 | 273.1 (A2 cell_rise) | 37.8 | 4.72 | 1.22 |
| dom_ao22_2 | 0.0468 | 9 | 541.0 | 528.6 | 724.1 | 70.5 | 1.73 (2.25) | 1.4 | sg13g2_a22oi_1 | 6 | 436.9 (A2 cell_rise) | 65.1 | 4.37 | 1.24 |
| dom_clkbuf_1 | 0.03133 | 7 | - | A->Z 218.0 (Z rise/fall 94/95) | - | 59.0 | 3.31 | - | sg13g2_buf_2 | 5 | 210.7 (A cell_fall) | 56.5 | 3.82 | 1.03 |
| dom_cmp_1 | 0.0234 | 12 | 382.9 | 372.5 | 325.3 | 52.7 | 4.45 (3.00) | 0.8 | sg13g2_a21o_1 | 7 | 307.1 (A2 cell_fall) | 43.4 | 3.84 | 1.25 |
| dom_maj3_1 | 0.0234 | 14 | 292.5 | 278.4 | 610.7 | 58.6 | 4.77 (2.56) | 0.3 | sg13g2_a21o_1 | 7 | 307.1 (A2 cell_fall) | 43.4 | 3.84 | 0.95 |
| dom_mux2_1 | 0.0234 | 10 | 301.1 | 292.2 | 438.8 | 46.5 | 1.90 (2.70) | 0.9 | sg13g2_mux2_1 | 10 | 333.6 (A1 cell_fall) | 44.2 | 6.63 | 0.90 |
| dom_or2_1 | 0.0234 | 8 | 274.4 | 258.6 | 506.0 | 42.6 | 1.75 (2.14) | 0.0 | sg13g2_or2_1 | 5 | 296.9 (A cell_fall) | 40.6 | 3.30 | 0.92 |
| dom_or2_2 | 0.0468 | 9 | 342.3 | 331.2 | 528.1 | 72.8 | 1.75 (2.40) | 0.0 | sg13g2_or2_2 | 6 | 362.3 (A cell_fall) | 75.0 | 3.41 | 0.94 |
| dom_or4_1 | 0.0234 | 9 | 393.1 | 372.1 | 528.1 | 46.5 | 1.69 (2.07) | 0.0 | sg13g2_or4_1 | 8 | 497.6 (A cell_fall) | 45.7 | 3.49 | 0.79 |
| dom_or4_2 | 0.0468 | 10 | 547.4 | 517.5 | 752.2 | 70.8 | 1.69 (1.80) | 0.0 | sg13g2_or4_2 | 9 | 600.0 (A cell_fall) | 79.9 | 3.53 | 0.91 |

No sg13g2_fa_1 exists in this kit: the carry (dom_maj3_1) and the comparator bit (dom_cmp_1) are set beside sg13g2_a21o_1, the kit's nearest AND-OR cell; dom_ao22 beside sg13g2_a22oi_1 (the kit has no a22o); dom_clkbuf_1 beside sg13g2_buf_2.
