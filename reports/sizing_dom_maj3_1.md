# Sizing report: dom_maj3_1 -- INFEASIBLE

Targets (ps, at slew 0.0966 ns, load 0.0234 pF): CLK->Z {'typ': 162.9, 'slow': 245.7}, data->Z {'typ': 162.9, 'slow': 245.7}, largest data-input capacitance (fF) {'typ': 4.015, 'slow': 3.84}, precharge (ps) {'typ': 409.4, 'slow': 610.8}. Droop limit: domino/sim/bench.py DroopLimit.

No point met every target at both corners after extraction; the targets are not relaxed, no sizes are written and the cell keeps its spec's sizes.

The loop: dom_maj3_1: infeasible. Best reached: stack_w=0.75 foot_w=0.8 pre_w=0.3 keep_w=0.15 keep_l=0.33 invn_w=0.3 invp_w=0.8 inv_nf=6 clk_nf=5 pre_nf=1 net_nf=1 (violation 0.145385); binding: data-input capacitance at typ (sch): 3.275 fF vs target 2.8593 fF; targets CLK->Z {'typ': 162.9, 'slow': 245.7} ps, data->Z {'typ': 162.9, 'slow': 245.7} ps (screen margin 1.0946, limits {"c_in_ff": 1.4042, "d_pre_ps": 1.0896})

Points screened: 541.

## Every screened point

point = stack_w foot_w pre_w keep_w keep_l invn_w invp_w inv_nf clk_nf pre_nf net_nf; margin = the screen margin.

| point | sites | CLK->Z typ/slow ps | E fJ | X min V | rejected by |
|---|---|---|---|---|---|
| 0.75 0.55 0.65 0.15 0.28 0.4 0.55 2 1 1 1 | 12 | 251.39/381.91 | 62.049 | 1.0671 | schematic: CLK->Z 251.4 ps > target 162.9 ps at typ |
| 0.75 0.7 0.3 0.15 0.38 0.3 0.95 2 1 1 1 | 13 | 197.75/296.19 | 62.543 | 1.051 | schematic: CLK->Z 197.8 ps > target 162.9 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 2 1 1 1 | 13 | 196.99/294.95 | 62.501 | 1.0511 | schematic: CLK->Z 197.0 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 1 1 1 1 | 11 | 285.98/435.02 | 58.804 | 1.0607 | schematic: CLK->Z 286.0 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.1 1 1 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.38 0.3 0.95 2 1 1 1 | 13 | 193.94/290.38 | 62.728 | 1.051 | schematic: CLK->Z 193.9 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.95 2 1 1 1 | 13 | 194.59/291.62 | 62.98 | 1.0552 | schematic: CLK->Z 194.6 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.48 0.3 0.95 2 1 1 1 | 13 | 193.39/289.69 | 62.937 | 1.0559 | schematic: CLK->Z 193.4 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.35 2 1 1 1 | 12 | 269.38/413.34 | 61.453 | 1.0656 | schematic: CLK->Z 269.4 ps > target 162.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 1 1 1 | 12 | 227.9/344.31 | 61.796 | 1.0598 | schematic: CLK->Z 227.9 ps > target 162.9 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 1 | 12 | 230.28/348.69 | 62.7 | 1.067 | schematic: CLK->Z 230.3 ps > target 162.9 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.55 2 1 1 1 | 12 | 232.55/352.8 | 63.561 | 1.0706 | schematic: CLK->Z 232.6 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.55 2 1 2 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 1 2 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.4 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.55 2 1 1 1 | 12 | 255.09/395.4 | 66.998 | 1.0639 | schematic: CLK->Z 255.1 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.55 2 1 1 1 | 13 | 225.82/341.78 | 62.238 | 1.0708 | schematic: CLK->Z 225.8 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 1 1 1 | 12 | 213.64/322.34 | 64.182 | 1.0682 | schematic: CLK->Z 213.6 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 2 1 1 1 | 12 | 205.48/309.86 | 65.747 | 1.0691 | schematic: CLK->Z 205.5 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.55 2 1 1 1 | 12 | 240.82/365.41 | 64.835 | 1.0693 | schematic: CLK->Z 240.8 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.35 3 1 1 1 | 13 | 236.76/361.63 | 63.114 | 1.0675 | schematic: CLK->Z 236.8 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 3 1 1 1 | 13 | 220.2/333.52 | 66.908 | 1.0705 | schematic: CLK->Z 220.2 ps > target 162.9 ps at typ |
| 0.75 0.95 0.3 0.15 0.38 0.3 0.95 2 1 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.35 0.15 0.38 0.3 0.95 2 1 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.3 0.15 0.43 0.3 0.95 2 1 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.35 0.15 0.48 0.3 0.95 2 1 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.75 2 1 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.95 2 1 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.3 0.65 0.15 0.28 0.4 0.55 2 3 1 1 | 15 | 223.37/341.23 | 63.329 | 1.0669 | schematic: CLK->Z 223.4 ps > target 162.9 ps at typ |
| 0.75 0.45 0.35 0.15 0.48 0.3 0.95 2 3 1 1 | 15 | 173.23/261.51 | 65.371 | 1.0553 | schematic: CLK->Z 173.2 ps > target 162.9 ps at typ |
| 0.75 0.55 0.35 0.15 0.48 0.3 0.95 2 3 1 1 | 15 | 166.88/252.36 | 66.543 | 1.0551 | schematic: CLK->Z 166.9 ps > target 162.9 ps at typ |
| 0.75 0.55 0.45 0.15 0.48 0.3 0.95 2 3 1 1 | 15 | 167.95/254.41 | 67.053 | 1.0627 | schematic: CLK->Z 168.0 ps > target 162.9 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.55 2 3 1 1 | 15 | 201.12/307.09 | 66.205 | 1.0664 | schematic: CLK->Z 201.1 ps > target 162.9 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.75 2 3 1 1 | 15 | 184.63/280.93 | 67.702 | 1.0676 | schematic: CLK->Z 184.6 ps > target 162.9 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.95 2 3 1 1 | 15 | 176.46/268.36 | 69.273 | 1.0687 | schematic: CLK->Z 176.5 ps > target 162.9 ps at typ |
| 0.75 0.65 0.3 0.15 0.38 0.3 0.95 2 3 1 1 | 15 | 162.2/245.75 | 67.45 | 1.0503 | schematic: data->Z 163.6 ps > target 162.9 ps at typ |
| 0.75 0.65 0.35 0.15 0.38 0.3 0.95 2 3 1 1 | 15 | 162.75/246.8 | 67.71 | 1.0543 | schematic: data->Z 164.3 ps > target 162.9 ps at typ |
| 0.75 0.65 0.3 0.15 0.43 0.3 0.95 2 3 1 1 | 15 | 161.77/245.05 | 67.433 | 1.0504 | schematic: data->Z 163.2 ps > target 162.9 ps at typ |
| 0.75 0.65 0.35 0.15 0.48 0.3 0.95 2 3 1 1 | 15 | 162.06/245.67 | 67.708 | 1.0548 | schematic: data->Z 163.7 ps > target 162.9 ps at typ |
| 0.75 0.65 0.45 0.15 0.48 0.3 0.95 2 3 1 1 | 15 | 163.12/247.67 | 68.224 | 1.0624 | schematic: CLK->Z 163.1 ps > target 162.9 ps at typ |
| 0.75 0.7 0.3 0.15 0.38 0.3 0.95 1 3 1 1 | 14 | 186.75/283.88 | 62.686 | 1.0409 | schematic: CLK->Z 186.7 ps > target 162.9 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 1 3 1 1 | 14 | 186.4/283.32 | 62.651 | 1.041 | schematic: CLK->Z 186.4 ps > target 162.9 ps at typ |
| 0.75 0.7 0.3 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.7 0.3 0.15 0.43 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.7 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 15 | 161.7/245.31 | 67.628 | 1.0498 | schematic: data->Z 164.2 ps > target 162.9 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.9 2 3 1 1 | 15 | 161.28/244.63 | 67.612 | 1.0498 | schematic: data->Z 163.8 ps > target 162.9 ps at typ |
| 0.75 0.7 0.3 0.15 0.33 0.3 0.95 2 3 1 1 | 15 | 160.84/244.05 | 68.086 | 1.0502 | schematic: data->Z 163.3 ps > target 162.9 ps at typ |
| 0.75 0.7 0.3 0.15 0.38 0.3 0.95 2 3 1 1 | 15 | 160.19/243.0 | 68.028 | 1.0502 |  |
| 0.7 0.7 0.3 0.15 0.38 0.3 0.95 2 3 1 1 | 15 | 162.24/246.92 | 67.357 | 1.0527 | schematic: data->Z 165.7 ps > target 162.9 ps at typ |
| 0.8 0.7 0.3 0.15 0.38 0.3 0.95 2 3 1 1 | 15 | 158.51/239.76 | 68.701 | 1.0478 |  |
| 0.75 0.7 0.35 0.15 0.38 0.3 0.95 2 3 1 1 | 15 | 160.74/244.05 | 68.29 | 1.0541 | schematic: data->Z 163.4 ps > target 162.9 ps at typ |
| 0.75 0.7 0.3 0.15 0.38 0.3 0.95 2 3 2 1 | 15 | 163.34/248.87 | 69.535 | 1.0677 | schematic: CLK->Z 163.3 ps > target 162.9 ps at typ |
| 0.4 0.7 0.3 0.15 0.38 0.3 0.95 2 3 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.7 0.3 0.15 0.38 0.3 0.95 2 3 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.7 0.3 0.2 0.38 0.3 0.95 2 3 1 1 | 15 | 163.13/248.46 | 68.814 | 1.051 | schematic: CLK->Z 163.1 ps > target 162.9 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 2 3 1 1 | 15 | 159.77/242.32 | 68.013 | 1.0503 |  |
| 0.7 0.7 0.3 0.15 0.43 0.3 0.95 2 3 1 1 | 15 | 161.76/246.14 | 67.339 | 1.0528 | schematic: data->Z 165.2 ps > target 162.9 ps at typ |
| 0.8 0.7 0.3 0.15 0.43 0.3 0.95 2 3 1 1 | 15 | 158.14/239.15 | 68.689 | 1.0477 |  |
| 0.75 0.7 0.35 0.15 0.43 0.3 0.95 2 3 1 1 | 15 | 160.33/243.38 | 68.276 | 1.0544 | schematic: data->Z 163.0 ps > target 162.9 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 2 3 2 1 | 15 | 162.93/248.23 | 69.522 | 1.0685 | schematic: CLK->Z 162.9 ps > target 162.9 ps at typ |
| 0.4 0.7 0.3 0.15 0.43 0.3 0.95 2 3 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 2 3 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.7 0.3 0.2 0.43 0.3 0.95 2 3 1 1 | 15 | 162.72/247.66 | 68.826 | 1.0511 | schematic: data->Z 165.2 ps > target 162.9 ps at typ |
| 0.75 0.7 0.3 0.15 0.48 0.3 0.95 2 3 1 1 | 15 | 159.51/241.88 | 68.026 | 1.0503 |  |
| 0.75 0.7 0.3 0.15 0.38 0.3 1.0 2 3 1 1 | 15 | 158.91/241.06 | 68.429 | 1.0506 |  |
| 0.75 0.7 0.3 0.15 0.43 0.3 1.0 2 3 1 1 | 15 | 158.48/240.38 | 68.415 | 1.0507 |  |
| 0.75 0.7 0.3 0.15 0.38 0.35 0.95 2 3 1 1 | 15 | 162.07/245.95 | 68.56 | 1.0511 | schematic: data->Z 164.5 ps > target 162.9 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.35 0.95 2 3 1 1 | 15 | 161.64/245.25 | 68.542 | 1.0512 | schematic: data->Z 164.2 ps > target 162.9 ps at typ |
| 0.75 0.7 0.3 0.15 0.38 0.3 0.65 3 3 1 1 | 16 | 165.41/251.48 | 69.85 | 1.053 | schematic: CLK->Z 165.4 ps > target 162.9 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.65 3 3 1 1 | 16 | 164.94/250.7 | 69.827 | 1.0531 | schematic: CLK->Z 164.9 ps > target 162.9 ps at typ |
| 0.75 0.7 0.3 0.15 0.38 0.3 0.95 3 3 1 1 | 16 | 158.84/241.46 | 73.49 | 1.0558 |  |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 3 3 1 1 | 16 | 158.36/240.65 | 73.473 | 1.0558 |  |
| 0.75 0.75 0.3 0.15 0.38 0.3 0.95 1 3 1 1 | 14 | 185.03/281.59 | 63.267 | 1.0407 | schematic: CLK->Z 185.0 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.95 1 3 1 1 | 14 | 185.57/282.6 | 63.524 | 1.0457 | schematic: CLK->Z 185.6 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.48 0.3 0.95 1 3 1 1 | 14 | 185.08/281.81 | 63.491 | 1.0466 | schematic: CLK->Z 185.1 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 1 3 1 1 | 13 | 249.23/383.62 | 64.594 | 1.0595 | schematic: CLK->Z 249.2 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 1 3 1 1 | 13 | 212.71/325.61 | 65.079 | 1.0607 | schematic: CLK->Z 212.7 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 1 3 1 1 | 13 | 192.52/294.17 | 65.732 | 1.0618 | schematic: CLK->Z 192.5 ps > target 162.9 ps at typ |
| 0.75 0.75 0.3 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.35 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.35 0.15 0.48 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.1 1 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.2 1 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.85 2 3 1 1 | 15 | 162.23/246.66 | 68.073 | 1.0533 | schematic: data->Z 165.9 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.48 0.3 0.85 2 3 1 1 | 15 | 161.59/245.6 | 68.069 | 1.0538 | schematic: data->Z 165.3 ps > target 162.9 ps at typ |
| 0.75 0.75 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 15 | 159.91/242.89 | 68.207 | 1.0497 | schematic: data->Z 163.4 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.9 2 3 1 1 | 15 | 160.46/243.92 | 68.471 | 1.0537 | schematic: data->Z 164.1 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.95 2 3 1 1 | 14 | 160.58/244.21 | 69.052 | 1.0534 | schematic: data->Z 164.1 ps > target 162.9 ps at typ |
| 0.75 0.75 0.3 0.15 0.33 0.3 0.95 2 3 1 1 | 15 | 159.03/241.61 | 68.664 | 1.0501 |  |
| 0.75 0.75 0.35 0.15 0.33 0.3 0.95 2 3 1 1 | 15 | 159.57/242.62 | 68.926 | 1.0537 | schematic: data->Z 163.2 ps > target 162.9 ps at typ |
| 0.75 0.75 0.3 0.15 0.38 0.3 0.95 2 3 1 1 | 15 | 158.39/240.59 | 68.607 | 1.0501 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.95 2 3 1 1 | 15 | 160.49/244.56 | 67.935 | 1.0526 | schematic: data->Z 164.9 ps > target 162.9 ps at typ |
| 0.8 0.75 0.3 0.15 0.38 0.3 0.95 2 3 1 1 | 15 | 156.68/237.28 | 69.282 | 1.0477 |  |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.95 2 3 1 1 | 15 | 163.67/250.51 | 67.53 | 1.0588 | schematic: CLK->Z 163.7 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.95 2 3 1 1 | 15 | 158.94/241.62 | 68.871 | 1.054 |  |
| 0.7 0.75 0.35 0.15 0.38 0.3 0.95 2 3 1 1 | 15 | 161.07/245.65 | 68.198 | 1.0564 | schematic: data->Z 165.6 ps > target 162.9 ps at typ |
| 0.85 0.75 0.35 0.15 0.38 0.3 0.95 2 3 1 1 | 15 | 155.78/235.46 | 70.226 | 1.0493 |  |
| 0.8 0.75 0.35 0.15 0.38 0.3 0.95 2 3 1 1 | 15 | 157.2/238.26 | 69.547 | 1.0517 |  |
| 0.75 0.75 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 15 | 159.47/242.61 | 69.132 | 1.0577 | schematic: data->Z 163.1 ps > target 162.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.3 0.95 2 3 1 1 | 15 | 159.98/243.56 | 69.388 | 1.061 | schematic: data->Z 163.6 ps > target 162.9 ps at typ |
| 0.75 0.75 0.3 0.15 0.38 0.3 0.95 2 3 2 1 | 15 | 161.53/246.41 | 70.119 | 1.0676 | schematic: data->Z 164.9 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.95 2 3 2 1 | 15 | 162.45/248.09 | 70.587 | 1.0704 | schematic: data->Z 165.6 ps > target 162.9 ps at typ |
| 0.4 0.75 0.3 0.15 0.38 0.3 0.95 2 3 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.75 0.3 0.15 0.38 0.3 0.95 2 3 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.4 0.75 0.35 0.15 0.38 0.3 0.95 2 3 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.95 2 3 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.75 0.3 0.2 0.38 0.3 0.95 2 3 1 1 | 15 | 161.3/245.97 | 69.391 | 1.0509 | schematic: data->Z 164.7 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.2 0.38 0.3 0.95 2 3 1 1 | 15 | 161.85/246.98 | 69.655 | 1.0543 | schematic: data->Z 165.4 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.25 0.38 0.3 0.95 2 3 1 1 | 15 | 165.03/252.59 | 70.49 | 1.0547 | schematic: CLK->Z 165.0 ps > target 162.9 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.3 0.95 2 3 1 1 | 15 | 157.98/239.92 | 68.592 | 1.0502 |  |
| 0.75 0.75 0.35 0.15 0.43 0.3 0.95 2 3 1 1 | 15 | 158.54/240.97 | 68.857 | 1.0543 |  |
| 0.65 0.75 0.35 0.15 0.48 0.3 0.95 2 3 1 1 | 15 | 162.79/249.08 | 67.519 | 1.0596 | schematic: data->Z 168.2 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.48 0.3 0.95 2 3 1 1 | 15 | 158.28/240.55 | 68.872 | 1.0546 |  |
| 0.85 0.75 0.35 0.15 0.48 0.3 0.95 2 3 1 1 | 15 | 155.27/234.63 | 70.236 | 1.0495 |  |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.95 2 3 1 1 | 15 | 159.33/242.53 | 69.391 | 1.0621 | schematic: data->Z 163.0 ps > target 162.9 ps at typ |
| 0.75 0.75 0.3 0.15 0.48 0.3 0.95 2 3 2 1 | 15 | 160.88/245.4 | 70.122 | 1.069 | schematic: data->Z 164.4 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.48 0.3 0.95 2 3 2 1 | 15 | 161.8/247.09 | 70.59 | 1.0718 | schematic: data->Z 165.1 ps > target 162.9 ps at typ |
| 0.4 0.75 0.35 0.15 0.48 0.3 0.95 2 3 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.75 0.35 0.15 0.48 0.3 0.95 2 3 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.75 0.35 0.25 0.48 0.3 0.95 2 3 1 1 | 15 | 164.27/251.0 | 70.575 | 1.0553 | schematic: CLK->Z 164.3 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.58 0.3 0.95 2 3 1 1 | 15 | 158.07/240.17 | 68.956 | 1.055 |  |
| 0.75 0.75 0.3 0.15 0.38 0.3 1.0 2 3 1 1 | 15 | 157.11/238.64 | 69.009 | 1.0506 |  |
| 0.75 0.75 0.35 0.15 0.38 0.3 1.0 2 3 1 1 | 15 | 157.65/239.67 | 69.273 | 1.0544 |  |
| 0.75 0.75 0.35 0.15 0.38 0.3 1.05 2 3 1 1 | 15 | 156.56/238.02 | 69.676 | 1.0548 |  |
| 0.75 0.75 0.35 0.15 0.48 0.3 1.05 2 3 1 1 | 15 | 155.9/236.94 | 69.681 | 1.0552 |  |
| 0.75 0.75 0.3 0.15 0.38 0.35 0.95 2 3 1 1 | 15 | 160.26/243.51 | 69.139 | 1.0511 | schematic: data->Z 163.7 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.38 0.35 0.95 2 3 1 1 | 15 | 160.81/244.55 | 69.4 | 1.0549 | schematic: data->Z 164.4 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.35 2 3 1 1 | 14 | 230.61/358.27 | 67.256 | 1.0646 | schematic: CLK->Z 230.6 ps > target 162.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 3 1 1 | 14 | 190.04/290.84 | 67.603 | 1.0584 | schematic: CLK->Z 190.0 ps > target 162.9 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 1 | 14 | 192.0/294.41 | 68.531 | 1.0661 | schematic: CLK->Z 192.0 ps > target 162.9 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.55 2 3 1 1 | 14 | 193.86/297.73 | 69.41 | 1.07 | schematic: CLK->Z 193.9 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.55 2 3 2 1 | 14 | 192.58/295.46 | 68.743 | 1.0671 | schematic: CLK->Z 192.6 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 3 2 1 | 14 | 198.04/305.09 | 71.294 | 1.0745 | schematic: CLK->Z 198.0 ps > target 162.9 ps at typ |
| 0.4 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.55 2 3 1 1 | 14 | 209.21/325.86 | 72.36 | 1.0631 | schematic: CLK->Z 209.2 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.55 2 3 1 1 | 15 | 189.45/290.5 | 68.207 | 1.07 | schematic: CLK->Z 189.5 ps > target 162.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 3 1 1 | 14 | 173.59/264.71 | 69.077 | 1.0597 | schematic: CLK->Z 173.6 ps > target 162.9 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.75 2 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 3 1 1 | 14 | 175.53/268.24 | 70.03 | 1.0673 | schematic: CLK->Z 175.5 ps > target 162.9 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.75 2 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.75 2 3 1 1 | 14 | 177.37/271.53 | 70.928 | 1.0711 | schematic: CLK->Z 177.4 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.75 2 3 2 1 | 14 | 176.1/269.27 | 70.248 | 1.0683 | schematic: CLK->Z 176.1 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 3 2 1 | 14 | 181.46/278.77 | 72.835 | 1.0752 | schematic: CLK->Z 181.5 ps > target 162.9 ps at typ |
| 0.4 0.75 0.65 0.15 0.28 0.4 0.75 2 3 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 3 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.75 2 3 1 1 | 14 | 190.96/296.63 | 73.6 | 1.0642 | schematic: CLK->Z 191.0 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.75 2 3 1 1 | 15 | 173.09/264.48 | 69.786 | 1.0709 | schematic: CLK->Z 173.1 ps > target 162.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.95 2 3 1 1 | 14 | 165.42/252.1 | 70.632 | 1.0609 | schematic: CLK->Z 165.4 ps > target 162.9 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.95 2 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 2 3 1 1 | 14 | 167.33/255.62 | 71.603 | 1.0684 | schematic: CLK->Z 167.3 ps > target 162.9 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.95 2 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.95 2 3 1 1 | 14 | 169.15/258.88 | 72.52 | 1.072 | schematic: CLK->Z 169.1 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.95 2 3 2 1 | 14 | 167.89/256.63 | 71.828 | 1.0693 | schematic: CLK->Z 167.9 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 2 3 2 1 | 14 | 173.17/266.02 | 74.45 | 1.0757 | schematic: CLK->Z 173.2 ps > target 162.9 ps at typ |
| 0.4 0.75 0.65 0.15 0.28 0.4 0.95 2 3 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 2 3 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.95 2 3 1 1 | 14 | 181.83/282.44 | 75.032 | 1.0652 | schematic: CLK->Z 181.8 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.38 0.4 0.95 2 3 1 1 | 15 | 162.66/247.45 | 69.926 | 1.0557 | schematic: data->Z 166.3 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.48 0.4 0.95 2 3 1 1 | 15 | 161.96/246.3 | 69.917 | 1.0561 | schematic: data->Z 165.7 ps > target 162.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.95 2 3 1 1 | 15 | 163.0/248.3 | 70.429 | 1.0633 | schematic: CLK->Z 163.0 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.95 2 3 1 1 | 15 | 164.94/251.89 | 71.403 | 1.0716 | schematic: CLK->Z 164.9 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 1.15 2 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.55 2 3 1 1 | 14 | 200.74/308.23 | 70.674 | 1.0685 | schematic: CLK->Z 200.7 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.75 2 3 1 1 | 14 | 183.5/280.86 | 72.134 | 1.0694 | schematic: CLK->Z 183.5 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.95 2 3 1 1 | 14 | 174.83/267.47 | 73.677 | 1.0702 | schematic: CLK->Z 174.8 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.35 3 3 1 1 | 16 | 197.68/305.91 | 68.941 | 1.0666 | schematic: CLK->Z 197.7 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.5 3 3 1 1 | 16 | 178.08/273.11 | 70.606 | 1.0679 | schematic: CLK->Z 178.1 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.65 3 3 1 1 | 16 | 168.87/258.34 | 72.366 | 1.069 | schematic: CLK->Z 168.9 ps > target 162.9 ps at typ |
| 0.75 0.75 0.3 0.15 0.38 0.3 0.65 3 3 1 1 | 16 | 163.56/248.97 | 70.43 | 1.053 | schematic: CLK->Z 163.6 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.65 3 3 1 1 | 16 | 164.12/250.03 | 70.685 | 1.0566 | schematic: CLK->Z 164.1 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.48 0.3 0.65 3 3 1 1 | 16 | 163.37/248.8 | 70.67 | 1.057 | schematic: CLK->Z 163.4 ps > target 162.9 ps at typ |
| 0.75 0.75 0.3 0.15 0.38 0.3 0.95 3 3 1 1 | 16 | 156.97/238.9 | 74.072 | 1.0558 |  |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.95 3 3 1 1 | 16 | 157.52/239.97 | 74.321 | 1.059 |  |
| 0.75 0.75 0.35 0.15 0.48 0.3 0.95 3 3 1 1 | 16 | 156.75/238.68 | 74.32 | 1.0592 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 3 3 1 1 | 16 | 180.13/276.23 | 72.761 | 1.0698 | schematic: CLK->Z 180.1 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 3 3 1 1 | 16 | 170.91/261.67 | 75.107 | 1.0708 | schematic: CLK->Z 170.9 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 3 3 1 1 | 16 | 167.33/256.38 | 77.502 | 1.0716 | schematic: CLK->Z 167.3 ps > target 162.9 ps at typ |
| 0.75 0.8 0.3 0.15 0.38 0.3 0.95 2 3 1 1 | 15 | 156.78/238.43 | 69.186 | 1.05 |  |
| 0.75 0.8 0.35 0.15 0.38 0.3 0.95 2 3 1 1 | 15 | 157.33/239.46 | 69.452 | 1.0539 |  |
| 0.75 0.85 0.35 0.15 0.38 0.3 0.95 2 3 1 1 | 15 | 155.87/237.52 | 70.033 | 1.0538 |  |
| 0.75 0.85 0.35 0.15 0.48 0.3 0.95 2 3 1 1 | 15 | 155.25/236.5 | 70.037 | 1.0543 |  |
| 0.75 0.9 0.35 0.15 0.48 0.3 0.95 2 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.9 0.45 0.15 0.48 0.3 0.95 2 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.45 0.15 0.48 0.3 0.95 2 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.55 2 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.75 2 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.95 2 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.45 0.15 0.48 0.4 0.95 2 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.65 0.15 0.48 0.4 0.95 2 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.35 0.35 0.15 0.48 0.3 0.95 2 5 1 1 | 17 | 166.11/252.3 | 67.007 | 1.0549 | schematic: CLK->Z 166.1 ps > target 162.9 ps at typ |
| 0.75 0.4 0.3 0.15 0.38 0.3 0.95 2 5 1 1 | 17 | 162.98/247.61 | 67.723 | 1.0502 | schematic: CLK->Z 163.0 ps > target 162.9 ps at typ |
| 0.75 0.4 0.3 0.15 0.43 0.3 0.95 2 5 1 1 | 17 | 162.56/246.91 | 67.707 | 1.0503 | schematic: data->Z 163.2 ps > target 162.9 ps at typ |
| 0.75 0.45 0.35 0.15 0.48 0.3 0.95 1 5 1 1 | 16 | 186.78/284.68 | 63.571 | 1.0465 | schematic: CLK->Z 186.8 ps > target 162.9 ps at typ |
| 0.75 0.45 0.35 0.15 0.48 0.6 1.2 1 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.45 0.35 0.15 0.48 0.3 0.85 2 5 1 1 | 17 | 163.32/248.55 | 68.151 | 1.0538 | schematic: CLK->Z 163.3 ps > target 162.9 ps at typ |
| 0.75 0.45 0.3 0.15 0.38 0.3 0.95 2 5 1 1 | 17 | 160.14/243.56 | 68.69 | 1.0501 |  |
| 0.75 0.45 0.35 0.15 0.38 0.3 0.95 2 5 1 1 | 17 | 160.69/244.6 | 68.954 | 1.054 | schematic: data->Z 162.9 ps > target 162.9 ps at typ |
| 0.65 0.45 0.35 0.15 0.48 0.3 0.95 2 5 1 1 | 17 | 164.51/251.99 | 67.6 | 1.0595 | schematic: CLK->Z 164.5 ps > target 162.9 ps at typ |
| 0.75 0.45 0.35 0.15 0.48 0.3 0.95 2 5 1 1 | 17 | 160.03/243.51 | 68.955 | 1.0545 |  |
| 0.85 0.45 0.35 0.15 0.48 0.3 0.95 2 5 1 1 | 17 | 157.03/237.63 | 70.319 | 1.0495 |  |
| 0.75 0.45 0.45 0.15 0.48 0.3 0.95 2 5 1 1 | 17 | 161.08/245.5 | 69.474 | 1.0621 | schematic: data->Z 163.4 ps > target 162.9 ps at typ |
| 0.75 0.45 0.3 0.15 0.48 0.3 0.95 2 5 2 1 | 17 | 162.62/248.38 | 70.205 | 1.069 | schematic: data->Z 164.7 ps > target 162.9 ps at typ |
| 0.75 0.45 0.35 0.15 0.48 0.3 0.95 2 5 2 1 | 17 | 163.55/250.09 | 70.673 | 1.0717 | schematic: CLK->Z 163.6 ps > target 162.9 ps at typ |
| 0.4 0.45 0.35 0.15 0.48 0.3 0.95 2 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.45 0.35 0.15 0.48 0.3 0.95 2 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.45 0.35 0.25 0.48 0.3 0.95 2 5 1 1 | 17 | 166.04/254.05 | 70.659 | 1.0553 | schematic: CLK->Z 166.0 ps > target 162.9 ps at typ |
| 0.75 0.45 0.35 0.15 0.58 0.3 0.95 2 5 1 1 | 17 | 159.81/243.12 | 69.039 | 1.0549 |  |
| 0.75 0.45 0.35 0.15 0.48 0.3 1.05 2 5 1 1 | 17 | 157.64/239.91 | 69.764 | 1.0552 |  |
| 0.75 0.45 0.65 0.15 0.28 0.4 0.55 2 5 1 1 | 17 | 193.78/297.47 | 68.614 | 1.066 | schematic: CLK->Z 193.8 ps > target 162.9 ps at typ |
| 0.75 0.45 0.65 0.15 0.28 0.4 0.75 2 5 1 1 | 17 | 177.3/271.31 | 70.113 | 1.0673 | schematic: CLK->Z 177.3 ps > target 162.9 ps at typ |
| 0.75 0.45 0.65 0.15 0.28 0.4 0.95 2 5 1 1 | 17 | 169.11/258.69 | 71.686 | 1.0683 | schematic: CLK->Z 169.1 ps > target 162.9 ps at typ |
| 0.75 0.45 0.35 0.15 0.48 0.4 0.95 2 5 1 1 | 17 | 163.71/249.29 | 70.0 | 1.0561 | schematic: CLK->Z 163.7 ps > target 162.9 ps at typ |
| 0.75 0.45 0.35 0.15 0.48 0.3 0.65 3 5 1 1 | 18 | 165.14/251.82 | 70.753 | 1.057 | schematic: CLK->Z 165.1 ps > target 162.9 ps at typ |
| 0.75 0.45 0.35 0.15 0.48 0.3 0.95 3 5 1 1 | 18 | 158.52/241.73 | 74.399 | 1.0592 |  |
| 0.75 0.55 0.35 0.15 0.48 0.3 0.95 1 5 1 1 | 16 | 182.42/278.73 | 65.513 | 1.0458 | schematic: CLK->Z 182.4 ps > target 162.9 ps at typ |
| 0.75 0.55 0.45 0.15 0.48 0.3 0.95 1 5 1 1 | 16 | 183.44/280.66 | 66.009 | 1.0551 | schematic: CLK->Z 183.4 ps > target 162.9 ps at typ |
| 0.75 0.55 0.35 0.15 0.48 0.6 1.2 1 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.45 0.15 0.48 0.6 1.2 1 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.35 0.15 0.48 0.3 0.85 2 5 1 1 | 17 | 158.78/242.27 | 70.091 | 1.0533 | schematic: data->Z 163.6 ps > target 162.9 ps at typ |
| 0.75 0.55 0.45 0.15 0.48 0.3 0.85 2 5 1 1 | 17 | 159.81/244.23 | 70.614 | 1.061 | schematic: data->Z 164.7 ps > target 162.9 ps at typ |
| 0.75 0.55 0.35 0.15 0.38 0.3 0.95 2 5 1 1 | 17 | 156.08/238.21 | 70.891 | 1.0536 |  |
| 0.75 0.55 0.45 0.15 0.38 0.3 0.95 2 5 1 1 | 17 | 157.11/240.14 | 71.413 | 1.0605 |  |
| 0.65 0.55 0.35 0.15 0.48 0.3 0.95 2 5 1 1 | 17 | 160.2/246.02 | 69.532 | 1.0591 | schematic: data->Z 166.7 ps > target 162.9 ps at typ |
| 0.75 0.55 0.35 0.15 0.48 0.3 0.95 2 5 1 1 | 17 | 155.47/237.2 | 70.896 | 1.0541 |  |
| 0.85 0.55 0.35 0.15 0.48 0.3 0.95 2 5 1 1 | 17 | 152.23/231.0 | 72.266 | 1.0491 |  |
| 0.65 0.55 0.45 0.15 0.48 0.3 0.95 2 5 1 1 | 17 | 161.36/248.2 | 70.056 | 1.0657 | schematic: data->Z 167.7 ps > target 162.9 ps at typ |
| 0.75 0.55 0.45 0.15 0.48 0.3 0.95 2 5 1 1 | 17 | 156.5/239.16 | 71.42 | 1.0616 |  |
| 0.85 0.55 0.45 0.15 0.48 0.3 0.95 2 5 1 1 | 17 | 153.17/232.78 | 72.792 | 1.0572 |  |
| 0.75 0.55 0.55 0.15 0.48 0.3 0.95 2 5 1 1 | 17 | 157.46/240.97 | 71.921 | 1.067 |  |
| 0.75 0.55 0.3 0.15 0.48 0.3 0.95 2 5 2 1 | 17 | 158.02/241.99 | 72.155 | 1.0686 |  |
| 0.75 0.55 0.35 0.15 0.48 0.3 0.95 2 5 2 1 | 17 | 158.93/243.66 | 72.626 | 1.0715 | schematic: data->Z 163.4 ps > target 162.9 ps at typ |
| 0.75 0.55 0.45 0.15 0.48 0.3 0.95 2 5 2 1 | 17 | 160.69/246.84 | 73.532 | 1.0746 | schematic: data->Z 164.7 ps > target 162.9 ps at typ |
| 0.4 0.55 0.35 0.15 0.48 0.3 0.95 2 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.55 0.35 0.15 0.48 0.3 0.95 2 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.4 0.55 0.45 0.15 0.48 0.3 0.95 2 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.55 0.45 0.15 0.48 0.3 0.95 2 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.55 0.35 0.25 0.48 0.3 0.95 2 5 1 1 | 17 | 161.3/247.39 | 72.589 | 1.0549 | schematic: data->Z 166.0 ps > target 162.9 ps at typ |
| 0.75 0.55 0.45 0.25 0.48 0.3 0.95 2 5 1 1 | 17 | 162.33/249.32 | 73.114 | 1.0609 | schematic: data->Z 167.1 ps > target 162.9 ps at typ |
| 0.75 0.55 0.35 0.15 0.58 0.3 0.95 2 5 1 1 | 17 | 155.28/236.85 | 70.982 | 1.0545 |  |
| 0.75 0.55 0.45 0.15 0.58 0.3 0.95 2 5 1 1 | 17 | 156.31/238.84 | 71.507 | 1.0624 |  |
| 0.75 0.55 0.35 0.15 0.48 0.3 1.05 2 5 1 1 | 17 | 153.06/233.57 | 71.705 | 1.0548 |  |
| 0.75 0.55 0.45 0.15 0.48 0.3 1.05 2 5 1 1 | 17 | 154.1/235.53 | 72.23 | 1.0621 |  |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.95 2 5 1 1 | 17 | 164.29/251.94 | 73.63 | 1.0681 | schematic: CLK->Z 164.3 ps > target 162.9 ps at typ |
| 0.75 0.55 0.35 0.15 0.48 0.4 0.95 2 5 1 1 | 17 | 159.08/242.85 | 71.941 | 1.0557 | schematic: data->Z 163.9 ps > target 162.9 ps at typ |
| 0.75 0.55 0.45 0.15 0.48 0.4 0.95 2 5 1 1 | 17 | 160.12/244.84 | 72.459 | 1.0628 | schematic: data->Z 165.0 ps > target 162.9 ps at typ |
| 0.75 0.55 0.65 0.15 0.48 0.4 0.95 2 5 1 1 | 17 | 162.02/248.38 | 73.439 | 1.0713 | schematic: data->Z 166.5 ps > target 162.9 ps at typ |
| 0.75 0.55 0.35 0.15 0.48 0.3 0.65 3 5 1 1 | 18 | 160.45/245.28 | 72.695 | 1.0566 | schematic: data->Z 165.2 ps > target 162.9 ps at typ |
| 0.75 0.55 0.45 0.15 0.48 0.3 0.65 3 5 1 1 | 18 | 161.5/247.29 | 73.209 | 1.0635 | schematic: data->Z 166.3 ps > target 162.9 ps at typ |
| 0.75 0.55 0.35 0.15 0.48 0.3 0.95 3 5 1 1 | 18 | 153.78/235.07 | 76.349 | 1.0589 |  |
| 0.75 0.55 0.45 0.15 0.48 0.3 0.95 3 5 1 1 | 18 | 154.81/237.08 | 76.848 | 1.0651 |  |
| 0.75 0.65 0.45 0.15 0.48 0.3 0.95 1 5 1 1 | 16 | 180.08/276.19 | 67.95 | 1.0544 | schematic: CLK->Z 180.1 ps > target 162.9 ps at typ |
| 0.75 0.65 0.45 0.15 0.48 0.6 1.2 1 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.65 0.45 0.15 0.48 0.3 0.85 2 5 1 1 | 17 | 156.32/239.53 | 72.557 | 1.0606 | schematic: data->Z 163.2 ps > target 162.9 ps at typ |
| 0.75 0.65 0.45 0.15 0.38 0.3 0.95 2 5 1 1 | 17 | 153.57/235.37 | 73.352 | 1.0601 |  |
| 0.75 0.65 0.35 0.15 0.48 0.3 0.95 2 5 1 1 | 17 | 151.97/232.49 | 72.831 | 1.0537 |  |
| 0.65 0.65 0.45 0.15 0.48 0.3 0.95 2 5 1 1 | 17 | 158.04/243.73 | 71.987 | 1.0653 | schematic: data->Z 166.4 ps > target 162.9 ps at typ |
| 0.75 0.65 0.45 0.15 0.48 0.3 0.95 2 5 1 1 | 17 | 152.99/234.44 | 73.362 | 1.0611 |  |
| 0.85 0.65 0.45 0.15 0.48 0.3 0.95 2 5 1 1 | 17 | 149.49/227.81 | 74.743 | 1.0567 |  |
| 0.75 0.65 0.55 0.15 0.48 0.3 0.95 2 5 1 1 | 17 | 153.95/236.23 | 73.867 | 1.0666 |  |
| 0.75 0.65 0.3 0.15 0.48 0.3 0.95 2 5 2 1 | 17 | 154.5/237.24 | 74.102 | 1.0683 |  |
| 0.75 0.65 0.45 0.15 0.48 0.3 0.95 2 5 2 1 | 17 | 157.13/242.03 | 75.486 | 1.0745 | schematic: data->Z 163.2 ps > target 162.9 ps at typ |
| 0.4 0.65 0.45 0.15 0.48 0.3 0.95 2 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.65 0.45 0.15 0.48 0.3 0.95 2 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.65 0.45 0.25 0.48 0.3 0.95 2 5 1 1 | 17 | 158.7/244.37 | 75.048 | 1.0605 | schematic: data->Z 165.5 ps > target 162.9 ps at typ |
| 0.75 0.65 0.45 0.15 0.58 0.3 0.95 2 5 1 1 | 17 | 152.82/234.14 | 73.452 | 1.0619 |  |
| 0.75 0.65 0.45 0.15 0.48 0.3 1.05 2 5 1 1 | 17 | 150.58/230.79 | 74.172 | 1.0617 |  |
| 0.75 0.65 0.45 0.15 0.48 0.4 0.95 2 5 1 1 | 17 | 156.56/240.03 | 74.4 | 1.0624 | schematic: data->Z 163.5 ps > target 162.9 ps at typ |
| 0.75 0.65 0.45 0.15 0.48 0.3 0.65 3 5 1 1 | 18 | 157.9/242.41 | 75.15 | 1.0631 | schematic: data->Z 164.8 ps > target 162.9 ps at typ |
| 0.75 0.65 0.45 0.15 0.48 0.3 0.95 3 5 1 1 | 18 | 151.18/232.12 | 78.796 | 1.0648 |  |
| 0.75 0.7 0.3 0.15 0.38 0.3 0.95 2 5 1 1 | 17 | 150.55/230.49 | 73.508 | 1.0494 |  |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 2 5 1 1 | 17 | 150.19/229.89 | 73.498 | 1.0494 |  |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.95 1 5 1 1 | 16 | 177.42/272.72 | 69.883 | 1.0538 | schematic: CLK->Z 177.4 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 1 5 1 1 | 16 | 183.36/282.46 | 71.645 | 1.0607 | schematic: CLK->Z 183.4 ps > target 162.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.95 1 5 1 1 | 16 | 179.66/276.22 | 70.436 | 1.0551 | schematic: CLK->Z 179.7 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.95 1 5 1 1 | 16 | 181.52/279.65 | 71.376 | 1.0657 | schematic: CLK->Z 181.5 ps > target 162.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.6 1.2 1 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.2 1 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.48 0.8 1.2 1 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.48 0.8 1.2 1 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.85 2 5 1 1 | 17 | 153.55/235.89 | 74.491 | 1.0601 |  |
| 0.75 0.75 0.3 0.15 0.38 0.3 0.95 2 5 1 1 | 17 | 149.23/228.76 | 74.468 | 1.0493 |  |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.95 2 5 1 1 | 17 | 149.77/229.78 | 74.75 | 1.0529 |  |
| 0.75 0.75 0.45 0.15 0.38 0.3 0.95 2 5 1 1 | 17 | 150.78/231.69 | 75.285 | 1.0596 |  |
| 0.75 0.75 0.35 0.15 0.48 0.3 0.95 2 5 1 1 | 17 | 149.21/228.84 | 74.761 | 1.0533 |  |
| 0.65 0.75 0.45 0.15 0.48 0.3 0.95 2 5 1 1 | 17 | 155.43/240.27 | 73.912 | 1.0649 | schematic: data->Z 165.4 ps > target 162.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.95 2 5 1 1 | 17 | 150.23/230.78 | 75.298 | 1.0607 |  |
| 0.85 0.75 0.45 0.15 0.48 0.3 0.95 2 5 1 1 | 17 | 146.58/223.98 | 76.687 | 1.0563 |  |
| 0.75 0.75 0.55 0.15 0.48 0.3 0.95 2 5 1 1 | 17 | 151.18/232.56 | 75.809 | 1.0663 |  |
| 0.75 0.75 0.3 0.15 0.48 0.3 0.95 2 5 2 1 | 17 | 151.72/233.57 | 76.043 | 1.068 |  |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.95 2 5 2 1 | 17 | 154.33/238.31 | 77.435 | 1.0744 |  |
| 0.4 0.75 0.45 0.15 0.48 0.3 0.95 2 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.95 2 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.75 0.45 0.25 0.48 0.3 0.95 2 5 1 1 | 17 | 155.84/240.55 | 76.976 | 1.0602 | schematic: data->Z 164.4 ps > target 162.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.58 0.3 0.95 2 5 1 1 | 17 | 150.07/230.5 | 75.389 | 1.0614 |  |
| 0.75 0.75 0.45 0.15 0.48 0.3 1.05 2 5 1 1 | 17 | 147.8/227.12 | 76.109 | 1.0613 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 5 1 1 | 17 | 182.44/282.01 | 74.442 | 1.0651 | schematic: CLK->Z 182.4 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 5 1 1 | 17 | 165.96/255.81 | 75.935 | 1.0664 | schematic: CLK->Z 166.0 ps > target 162.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 2 5 1 1 | 17 | 161.94/248.98 | 74.742 | 1.061 | schematic: data->Z 170.6 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.75 2 5 1 1 | 17 | 163.82/252.48 | 75.72 | 1.07 | schematic: CLK->Z 163.8 ps > target 162.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.85 2 5 1 1 | 17 | 157.19/241.59 | 75.535 | 1.0615 | schematic: data->Z 165.8 ps > target 162.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.95 2 5 1 1 | 17 | 155.87/239.71 | 76.511 | 1.0598 | schematic: data->Z 164.4 ps > target 162.9 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.95 2 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 2 5 1 1 | 17 | 157.73/243.12 | 77.506 | 1.0675 | schematic: data->Z 165.9 ps > target 162.9 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.95 2 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.95 2 5 1 1 | 17 | 159.49/246.27 | 78.441 | 1.0715 | schematic: data->Z 167.2 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.95 2 5 2 1 | 17 | 158.27/244.1 | 77.732 | 1.0686 | schematic: data->Z 166.4 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 2 5 2 1 | 17 | 163.36/253.11 | 80.398 | 1.0755 | schematic: CLK->Z 163.4 ps > target 162.9 ps at typ |
| 0.4 0.75 0.65 0.15 0.28 0.4 0.95 2 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 2 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.95 2 5 1 1 | 17 | 171.12/267.77 | 80.86 | 1.0646 | schematic: CLK->Z 171.1 ps > target 162.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.4 0.95 2 5 1 1 | 17 | 154.36/237.29 | 76.332 | 1.0611 | schematic: data->Z 162.9 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.48 0.4 0.95 2 5 1 1 | 17 | 152.72/234.34 | 75.804 | 1.055 |  |
| 0.55 0.75 0.45 0.15 0.48 0.4 0.95 2 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.45 0.15 0.48 0.4 0.95 2 5 1 1 | 17 | 159.42/246.55 | 74.948 | 1.0661 | schematic: data->Z 169.4 ps > target 162.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.95 2 5 1 1 | 17 | 153.75/236.31 | 76.334 | 1.062 |  |
| 0.85 0.75 0.45 0.15 0.48 0.4 0.95 2 5 1 1 | 17 | 149.76/228.95 | 77.727 | 1.0578 |  |
| 0.95 0.75 0.45 0.15 0.48 0.4 0.95 2 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.55 0.15 0.48 0.4 0.95 2 5 1 1 | 17 | 154.71/238.11 | 76.844 | 1.0673 | schematic: data->Z 163.2 ps > target 162.9 ps at typ |
| 0.55 0.75 0.65 0.15 0.48 0.4 0.95 2 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.95 2 5 1 1 | 17 | 155.62/239.8 | 77.331 | 1.0708 | schematic: data->Z 163.9 ps > target 162.9 ps at typ |
| 0.95 0.75 0.65 0.15 0.48 0.4 0.95 2 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.85 0.15 0.48 0.4 0.95 2 5 1 1 | 17 | 157.36/242.96 | 78.263 | 1.0745 | schematic: data->Z 165.2 ps > target 162.9 ps at typ |
| 0.75 0.75 0.3 0.15 0.48 0.4 0.95 2 5 2 1 | 17 | 155.26/239.12 | 77.078 | 1.0689 | schematic: data->Z 163.7 ps > target 162.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.48 0.4 0.95 2 5 2 1 | 17 | 156.16/240.78 | 77.555 | 1.0719 | schematic: data->Z 164.4 ps > target 162.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.95 2 5 2 1 | 17 | 157.87/243.9 | 78.474 | 1.075 | schematic: data->Z 165.7 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.95 2 5 2 1 | 17 | 161.19/249.77 | 80.209 | 1.0772 | schematic: data->Z 168.2 ps > target 162.9 ps at typ |
| 0.4 0.75 0.45 0.15 0.48 0.4 0.95 2 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.95 2 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.4 0.75 0.65 0.15 0.48 0.4 0.95 2 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.95 2 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.75 0.45 0.25 0.48 0.4 0.95 2 5 1 1 | 17 | 159.43/246.22 | 78.019 | 1.0615 | schematic: data->Z 167.9 ps > target 162.9 ps at typ |
| 0.75 0.75 0.45 0.35 0.48 0.4 0.95 2 5 1 1 | 17 | 165.49/256.57 | 79.769 | 1.0614 | schematic: CLK->Z 165.5 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.35 0.48 0.4 0.95 2 5 1 1 | 17 | 167.39/260.05 | 80.777 | 1.0681 | schematic: CLK->Z 167.4 ps > target 162.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.58 0.4 0.95 2 5 1 1 | 17 | 153.56/235.98 | 76.418 | 1.0627 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 1.05 2 5 1 1 | 17 | 151.24/232.5 | 77.141 | 1.0625 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 1.15 2 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.48 0.4 1.15 2 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.48 0.4 1.15 2 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.48 0.5 0.95 2 5 1 1 | 17 | 157.24/241.77 | 77.36 | 1.0632 | schematic: data->Z 165.9 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.95 2 5 1 1 | 17 | 164.93/254.45 | 79.587 | 1.0695 | schematic: CLK->Z 164.9 ps > target 162.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.6 0.95 2 5 1 1 | 17 | 160.69/247.18 | 78.377 | 1.0641 | schematic: data->Z 169.3 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.6 0.95 2 5 1 1 | 17 | 162.57/250.74 | 79.362 | 1.0722 | schematic: data->Z 170.9 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.65 3 5 1 1 | 18 | 159.16/245.65 | 78.269 | 1.0682 | schematic: data->Z 167.3 ps > target 162.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.65 3 5 1 1 | 18 | 155.07/238.64 | 77.085 | 1.0627 | schematic: data->Z 163.7 ps > target 162.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.3 0.65 3 5 1 1 | 18 | 156.95/242.16 | 78.08 | 1.0713 | schematic: data->Z 165.2 ps > target 162.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.95 3 5 1 1 | 18 | 148.31/228.28 | 80.735 | 1.0645 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 3 5 1 1 | 18 | 157.29/243.08 | 83.416 | 1.071 | schematic: data->Z 165.4 ps > target 162.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.95 3 5 1 1 | 18 | 153.04/235.71 | 82.248 | 1.0657 |  |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.95 3 5 1 1 | 18 | 154.91/239.27 | 83.235 | 1.0732 | schematic: data->Z 163.2 ps > target 162.9 ps at typ |
| 0.75 0.85 0.45 0.15 0.48 0.3 0.95 2 5 1 1 | 17 | 147.97/227.85 | 77.225 | 1.0603 |  |
| 0.75 0.85 0.45 0.15 0.48 0.4 0.95 2 5 1 1 | 17 | 151.48/233.33 | 78.261 | 1.0616 |  |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.95 2 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.45 0.15 0.48 0.4 0.95 2 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.65 0.15 0.48 0.4 0.95 2 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 2 1 1 1 | 13 | 196.99/294.95 | 62.501 | 1.0511 | schematic: CLK->Z 197.0 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 3 1 1 1 | 14 | 197.65/296.77 | 67.939 | 1.0562 | schematic: CLK->Z 197.6 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 4 1 1 1 | 15 | 204.45/308.04 | 73.481 | 1.0595 | schematic: CLK->Z 204.4 ps > target 148.82 ps at typ |
| 0.75 0.95 0.3 0.15 0.43 0.3 0.95 2 1 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.3 0.15 0.43 0.3 0.95 3 1 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.3 0.15 0.43 0.3 0.95 4 1 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.5 0.3 0.15 0.43 0.3 0.95 2 3 1 1 | 15 | 169.55/255.96 | 65.692 | 1.0506 | schematic: CLK->Z 169.6 ps > target 148.82 ps at typ |
| 0.75 0.5 0.3 0.15 0.43 0.3 0.95 3 3 1 1 | 16 | 168.57/255.1 | 71.137 | 1.056 | schematic: CLK->Z 168.6 ps > target 148.82 ps at typ |
| 0.75 0.5 0.3 0.15 0.43 0.3 0.95 4 3 1 1 | 17 | 173.49/263.39 | 76.646 | 1.0595 | schematic: CLK->Z 173.5 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 1 3 1 1 | 14 | 186.4/283.32 | 62.651 | 1.041 | schematic: CLK->Z 186.4 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.75 2 3 1 1 | 15 | 167.63/254.47 | 66.42 | 1.0485 | schematic: CLK->Z 167.6 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.23 0.3 0.95 2 3 1 1 | 14 | 163.61/248.38 | 68.473 | 1.0504 | schematic: CLK->Z 163.6 ps > target 148.82 ps at typ |
| 0.55 0.7 0.3 0.15 0.43 0.3 0.95 2 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 2 3 1 1 | 15 | 159.77/242.32 | 68.013 | 1.0503 | schematic: CLK->Z 159.8 ps > target 148.82 ps at typ |
| 0.95 0.7 0.3 0.15 0.43 0.3 0.95 2 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.7 0.5 0.15 0.43 0.3 0.95 2 3 1 1 | 15 | 161.87/246.28 | 69.043 | 1.0646 | schematic: CLK->Z 161.9 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 2 3 2 1 | 15 | 162.93/248.23 | 69.522 | 1.0685 | schematic: CLK->Z 162.9 ps > target 148.82 ps at typ |
| 0.4 0.7 0.3 0.15 0.43 0.3 0.95 2 3 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 2 3 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.7 0.3 0.35 0.43 0.3 0.95 2 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.7 0.3 0.15 0.63 0.3 0.95 2 3 1 1 | 15 | 159.26/241.41 | 68.168 | 1.0505 | schematic: CLK->Z 159.3 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 1.15 2 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.7 0.3 0.15 0.43 0.45 1.2 2 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.7 0.3 0.15 0.43 0.5 0.95 2 3 1 1 | 15 | 167.15/253.9 | 70.113 | 1.0536 | schematic: CLK->Z 167.2 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.65 3 3 1 1 | 16 | 164.94/250.7 | 69.827 | 1.0531 | schematic: CLK->Z 164.9 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.75 3 3 1 1 | 16 | 161.6/245.48 | 71.034 | 1.0541 | schematic: CLK->Z 161.6 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.23 0.3 0.95 3 3 1 1 | 15 | 162.48/247.34 | 73.93 | 1.0559 | schematic: CLK->Z 162.5 ps > target 148.82 ps at typ |
| 0.55 0.7 0.3 0.15 0.43 0.3 0.95 3 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 3 3 1 1 | 16 | 158.36/240.65 | 73.473 | 1.0558 | schematic: CLK->Z 158.4 ps > target 148.82 ps at typ |
| 0.95 0.7 0.3 0.15 0.43 0.3 0.95 3 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.7 0.5 0.15 0.43 0.3 0.95 3 3 1 1 | 16 | 160.47/244.71 | 74.459 | 1.0678 | schematic: CLK->Z 160.5 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 3 3 2 1 | 16 | 161.5/246.65 | 74.947 | 1.0712 | schematic: CLK->Z 161.5 ps > target 148.82 ps at typ |
| 0.4 0.7 0.3 0.15 0.43 0.3 0.95 3 3 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 3 3 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.7 0.3 0.35 0.43 0.3 0.95 3 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.7 0.3 0.15 0.63 0.3 0.95 3 3 1 1 | 16 | 157.63/239.35 | 73.62 | 1.0557 | schematic: CLK->Z 157.6 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 1.15 3 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.7 0.3 0.15 0.43 0.4 1.2 3 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.7 0.3 0.15 0.43 0.5 0.95 3 3 1 1 | 16 | 168.31/256.25 | 76.592 | 1.0589 | schematic: CLK->Z 168.3 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.7 4 3 1 1 | 17 | 163.83/249.33 | 74.856 | 1.0574 | schematic: CLK->Z 163.8 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.75 4 3 1 1 | 17 | 163.22/248.42 | 75.675 | 1.0578 | schematic: CLK->Z 163.2 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.23 0.3 0.95 4 3 1 1 | 17 | 167.27/255.47 | 79.472 | 1.0597 | schematic: CLK->Z 167.3 ps > target 148.82 ps at typ |
| 0.55 0.7 0.3 0.15 0.43 0.3 0.95 4 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 4 3 1 1 | 17 | 162.8/248.09 | 78.974 | 1.0594 | schematic: CLK->Z 162.8 ps > target 148.82 ps at typ |
| 0.95 0.7 0.3 0.15 0.43 0.3 0.95 4 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.7 0.5 0.15 0.43 0.3 0.95 4 3 1 1 | 17 | 164.92/252.29 | 79.852 | 1.0697 | schematic: CLK->Z 164.9 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 4 3 2 1 | 17 | 165.95/254.24 | 80.318 | 1.0727 | schematic: CLK->Z 165.9 ps > target 148.82 ps at typ |
| 0.4 0.7 0.3 0.15 0.43 0.3 0.95 4 3 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 4 3 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: net_nf=2: network '(A*B)+(B*C)+(C*A)' has a series stack; only a network of parallel inputs (A+B+...) takes network fingers in this template |
| 0.75 0.7 0.3 0.35 0.43 0.3 0.95 4 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.7 0.3 0.15 0.63 0.3 0.95 4 3 1 1 | 17 | 161.89/246.46 | 79.1 | 1.0591 | schematic: CLK->Z 161.9 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 1.15 4 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.7 0.3 0.15 0.43 0.5 0.95 4 3 1 1 | 17 | 175.27/267.57 | 83.245 | 1.0622 | schematic: CLK->Z 175.3 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.75 5 3 1 1 | 18 | 167.73/255.85 | 80.375 | 1.0605 | schematic: CLK->Z 167.7 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 5 3 1 1 | 18 | 169.43/258.88 | 84.587 | 1.062 | schematic: CLK->Z 169.4 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.8 6 3 1 1 | 19 | 174.31/266.53 | 86.475 | 1.0629 | schematic: CLK->Z 174.3 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.33 0.3 0.8 6 3 1 1 | 19 | 171.88/263.6 | 87.748 | 1.0631 | schematic: CLK->Z 171.9 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.43 0.3 0.8 6 3 1 1 | 19 | 170.39/261.03 | 87.624 | 1.0629 | schematic: CLK->Z 170.4 ps > target 148.82 ps at typ |
| 0.75 0.9 0.3 0.15 0.43 0.3 0.95 2 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.9 0.3 0.15 0.43 0.3 0.95 3 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.9 0.3 0.15 0.43 0.3 0.95 4 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.3 0.15 0.43 0.3 0.95 4 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.3 0.15 0.43 0.3 0.95 5 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.3 0.15 0.33 0.3 0.8 6 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.3 0.15 0.43 0.3 0.8 6 3 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.4 0.3 0.15 0.43 0.3 0.95 2 5 1 1 | 17 | 162.56/246.91 | 67.707 | 1.0503 | schematic: CLK->Z 162.6 ps > target 148.82 ps at typ |
| 0.75 0.4 0.3 0.15 0.43 0.3 0.95 3 5 1 1 | 18 | 161.23/245.43 | 73.162 | 1.0558 | schematic: CLK->Z 161.2 ps > target 148.82 ps at typ |
| 0.75 0.4 0.3 0.15 0.43 0.3 0.95 4 5 1 1 | 19 | 165.75/253.06 | 78.663 | 1.0594 | schematic: CLK->Z 165.7 ps > target 148.82 ps at typ |
| 0.75 0.5 0.3 0.15 0.43 0.3 0.95 4 5 1 1 | 19 | 160.01/244.73 | 80.604 | 1.0593 | schematic: CLK->Z 160.0 ps > target 148.82 ps at typ |
| 0.75 0.5 0.3 0.15 0.43 0.3 0.95 5 5 1 1 | 20 | 166.47/255.24 | 86.206 | 1.062 | schematic: CLK->Z 166.5 ps > target 148.82 ps at typ |
| 0.75 0.5 0.3 0.15 0.43 0.3 0.8 6 5 1 1 | 21 | 171.26/262.75 | 88.09 | 1.0629 | schematic: CLK->Z 171.3 ps > target 148.82 ps at typ |
| 0.75 0.6 0.3 0.15 0.33 0.3 0.8 6 5 1 1 | 21 | 168.1/258.68 | 90.121 | 1.0631 | schematic: CLK->Z 168.1 ps > target 148.82 ps at typ |
| 0.75 0.6 0.3 0.15 0.43 0.3 0.8 6 5 1 1 | 21 | 166.67/256.19 | 90.003 | 1.0628 | schematic: CLK->Z 166.7 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 2 5 1 1 | 17 | 150.19/229.89 | 73.498 | 1.0494 | schematic: CLK->Z 150.2 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 3 5 1 1 | 18 | 148.36/227.45 | 78.967 | 1.0553 | schematic: data->Z 155.7 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.4 1.2 3 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.75 4 5 1 1 | 19 | 152.94/234.72 | 81.164 | 1.0574 | schematic: CLK->Z 152.9 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.23 0.3 0.95 4 5 1 1 | 19 | 156.35/240.78 | 84.918 | 1.0595 | schematic: CLK->Z 156.4 ps > target 148.82 ps at typ |
| 0.55 0.7 0.3 0.15 0.43 0.3 0.95 4 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 4 5 1 1 | 19 | 152.36/234.07 | 84.469 | 1.0591 | schematic: CLK->Z 152.4 ps > target 148.82 ps at typ |
| 0.95 0.7 0.3 0.15 0.43 0.3 0.95 4 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.7 0.5 0.15 0.43 0.3 0.95 4 5 1 1 | 19 | 154.43/238.27 | 85.408 | 1.069 | schematic: CLK->Z 154.4 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 4 5 2 1 | 19 | 155.42/240.18 | 85.877 | 1.0722 | schematic: CLK->Z 155.4 ps > target 148.82 ps at typ |
| 0.4 0.7 0.3 0.15 0.43 0.3 0.95 4 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(B*C)+(C*A)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 4 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(B*C)+(C*A)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.7 0.3 0.35 0.43 0.3 0.95 4 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.7 0.3 0.15 0.63 0.3 0.95 4 5 1 1 | 20 | 151.57/232.6 | 84.609 | 1.0588 | schematic: CLK->Z 151.6 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 1.15 4 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.7 0.3 0.15 0.43 0.4 1.2 4 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.7 0.3 0.15 0.43 0.5 0.95 4 5 1 1 | 19 | 164.22/252.5 | 88.684 | 1.062 | schematic: CLK->Z 164.2 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.75 5 5 1 1 | 20 | 157.05/241.42 | 85.847 | 1.0602 | schematic: CLK->Z 157.0 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.8 5 5 1 1 | 20 | 157.2/241.72 | 86.893 | 1.0607 | schematic: CLK->Z 157.2 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.23 0.3 0.95 5 5 1 1 | 20 | 162.86/251.41 | 90.557 | 1.0623 | schematic: CLK->Z 162.9 ps > target 148.82 ps at typ |
| 0.55 0.7 0.3 0.15 0.43 0.3 0.95 5 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 5 5 1 1 | 20 | 158.52/244.01 | 90.049 | 1.0618 | schematic: CLK->Z 158.5 ps > target 148.82 ps at typ |
| 0.95 0.7 0.3 0.15 0.43 0.3 0.95 5 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.7 0.5 0.15 0.43 0.3 0.95 5 5 1 1 | 20 | 160.62/248.47 | 90.843 | 1.0705 | schematic: CLK->Z 160.6 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 5 5 2 1 | 20 | 161.62/250.4 | 91.257 | 1.0733 | schematic: CLK->Z 161.6 ps > target 148.82 ps at typ |
| 0.4 0.7 0.3 0.15 0.43 0.3 0.95 5 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(B*C)+(C*A)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 5 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(B*C)+(C*A)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.7 0.3 0.35 0.43 0.3 0.95 5 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.7 0.3 0.15 0.63 0.3 0.95 5 5 1 1 | 21 | 157.58/242.24 | 90.164 | 1.0614 | schematic: CLK->Z 157.6 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 1.15 5 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.7 0.3 0.15 0.43 0.35 0.95 5 5 1 1 | 20 | 162.07/249.52 | 91.395 | 1.0625 | schematic: CLK->Z 162.1 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.5 0.95 5 5 1 1 | 20 | 172.73/265.99 | 95.614 | 1.0644 | schematic: CLK->Z 172.7 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.6 6 5 1 1 | 21 | 161.88/249.09 | 86.813 | 1.0611 | schematic: CLK->Z 161.9 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.7 6 5 1 1 | 21 | 162.08/249.46 | 89.349 | 1.062 | schematic: CLK->Z 162.1 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.23 0.3 0.8 6 5 1 1 | 21 | 167.71/259.02 | 92.472 | 1.0632 | schematic: CLK->Z 167.7 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.33 0.3 0.8 6 5 1 1 | 21 | 164.52/253.66 | 92.027 | 1.063 | schematic: CLK->Z 164.5 ps > target 148.82 ps at typ |
| 0.55 0.7 0.3 0.15 0.43 0.3 0.8 6 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.7 0.3 0.15 0.43 0.3 0.8 6 5 1 1 | 21 | 173.95/270.0 | 90.543 | 1.0661 | schematic: CLK->Z 174.0 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.8 6 5 1 1 | 21 | 163.14/251.21 | 91.913 | 1.0628 | schematic: CLK->Z 163.1 ps > target 148.82 ps at typ |
| 0.85 0.7 0.3 0.15 0.43 0.3 0.8 6 5 1 1 | 21 | 155.22/237.39 | 93.328 | 1.0595 | schematic: CLK->Z 155.2 ps > target 148.82 ps at typ |
| 0.95 0.7 0.3 0.15 0.43 0.3 0.8 6 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.7 0.4 0.15 0.43 0.3 0.8 6 5 1 1 | 21 | 164.25/253.74 | 92.249 | 1.0672 | schematic: CLK->Z 164.3 ps > target 148.82 ps at typ |
| 0.75 0.7 0.5 0.15 0.43 0.3 0.8 6 5 1 1 | 21 | 165.27/255.81 | 92.621 | 1.0711 | schematic: CLK->Z 165.3 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.8 6 5 2 1 | 21 | 166.28/257.79 | 93.001 | 1.0737 | schematic: CLK->Z 166.3 ps > target 148.82 ps at typ |
| 0.4 0.7 0.3 0.15 0.43 0.3 0.8 6 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(B*C)+(C*A)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.8 6 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(B*C)+(C*A)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.7 0.3 0.25 0.43 0.3 0.8 6 5 1 1 | 21 | 168.65/261.66 | 93.541 | 1.0637 | schematic: CLK->Z 168.6 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.35 0.43 0.3 0.8 6 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.7 0.3 0.15 0.53 0.3 0.8 6 5 1 1 | 21 | 162.44/249.95 | 91.928 | 1.0625 | schematic: CLK->Z 162.4 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.63 0.3 0.8 6 5 1 1 | 22 | 162.11/249.3 | 92.008 | 1.0623 | schematic: CLK->Z 162.1 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.9 6 5 1 1 | 21 | 164.73/253.87 | 94.501 | 1.0635 | schematic: CLK->Z 164.7 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.95 6 5 1 1 | 21 | 165.67/255.44 | 95.804 | 1.0638 | schematic: CLK->Z 165.7 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 1.0 6 5 1 1 | 21 | 166.7/257.14 | 97.112 | 1.0641 | schematic: CLK->Z 166.7 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.4 0.8 6 5 1 1 | 21 | 171.66/264.4 | 95.25 | 1.0642 | schematic: CLK->Z 171.7 ps > target 148.82 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.5 0.8 6 5 1 1 | 21 | 180.19/277.55 | 98.756 | 1.0654 | schematic: CLK->Z 180.2 ps > target 148.82 ps at typ |
| 0.75 0.75 0.3 0.15 0.33 0.3 0.8 6 5 1 1 | 21 | 163.02/251.57 | 92.978 | 1.063 | schematic: CLK->Z 163.0 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.33 0.3 0.8 5 5 1 1 | 20 | 155.71/240.16 | 88.898 | 1.0608 | schematic: CLK->Z 155.7 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.43 0.3 0.8 5 5 1 1 | 20 | 154.48/237.98 | 88.809 | 1.0606 | schematic: CLK->Z 154.5 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.33 0.35 0.95 5 5 1 1 | 20 | 160.6/248.0 | 93.409 | 1.0627 | schematic: CLK->Z 160.6 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.43 0.35 0.95 5 5 1 1 | 20 | 159.27/245.63 | 93.303 | 1.0625 | schematic: CLK->Z 159.3 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.33 0.3 0.6 6 5 1 1 | 21 | 160.42/247.57 | 88.829 | 1.0612 | schematic: CLK->Z 160.4 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.33 0.3 0.7 6 5 1 1 | 21 | 160.62/247.94 | 91.365 | 1.0621 | schematic: CLK->Z 160.6 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.43 0.3 0.7 6 5 1 1 | 21 | 159.3/245.6 | 91.258 | 1.0619 | schematic: CLK->Z 159.3 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.33 0.3 0.75 6 5 1 1 | 21 | 161.06/248.68 | 92.644 | 1.0625 | schematic: CLK->Z 161.1 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.13 0.3 0.8 6 5 1 1 | 21 | 178.55/274.85 | 96.788 | 1.0638 | schematic: CLK->Z 178.5 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.23 0.3 0.8 6 5 1 1 | 21 | 164.79/254.98 | 94.368 | 1.0632 | schematic: CLK->Z 164.8 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.28 0.3 0.8 6 5 1 1 | 21 | 162.87/251.76 | 94.081 | 1.063 | schematic: CLK->Z 162.9 ps > target 148.82 ps at typ |
| 0.55 0.8 0.3 0.15 0.33 0.3 0.8 6 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.8 0.3 0.15 0.33 0.3 0.8 6 5 1 1 | 21 | 173.04/269.33 | 92.577 | 1.066 | schematic: CLK->Z 173.0 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.33 0.3 0.8 6 5 1 1 | 21 | 161.67/249.7 | 93.929 | 1.0629 | schematic: CLK->Z 161.7 ps > target 148.82 ps at typ |
| 0.7 0.8 0.3 0.15 0.33 0.3 0.8 6 5 1 1 | 21 | 166.88/258.72 | 93.247 | 1.0645 | schematic: CLK->Z 166.9 ps > target 148.82 ps at typ |
| 0.85 0.8 0.3 0.15 0.33 0.3 0.8 6 5 1 1 | 21 | 153.37/235.27 | 95.339 | 1.0599 | schematic: CLK->Z 153.4 ps > target 148.82 ps at typ |
| 0.8 0.8 0.3 0.15 0.33 0.3 0.8 6 5 1 1 | 21 | 157.21/241.96 | 94.628 | 1.0614 | schematic: CLK->Z 157.2 ps > target 148.82 ps at typ |
| 0.95 0.8 0.3 0.15 0.33 0.3 0.8 6 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.8 0.35 0.15 0.33 0.3 0.8 6 5 1 1 | 21 | 162.23/250.98 | 94.079 | 1.065 | schematic: CLK->Z 162.2 ps > target 148.82 ps at typ |
| 0.75 0.8 0.4 0.15 0.33 0.3 0.8 6 5 1 1 | 21 | 162.76/252.12 | 94.271 | 1.0669 | schematic: CLK->Z 162.8 ps > target 148.82 ps at typ |
| 0.75 0.8 0.5 0.15 0.33 0.3 0.8 6 5 1 1 | 21 | 163.76/254.14 | 94.658 | 1.0705 | schematic: CLK->Z 163.8 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.33 0.3 0.8 6 5 2 1 | 21 | 164.76/256.08 | 95.038 | 1.073 | schematic: CLK->Z 164.8 ps > target 148.82 ps at typ |
| 0.4 0.8 0.3 0.15 0.33 0.3 0.8 6 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(B*C)+(C*A)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.8 0.3 0.15 0.33 0.3 0.8 6 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(B*C)+(C*A)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.8 0.3 0.2 0.33 0.3 0.8 6 5 1 1 | 21 | 164.35/255.2 | 94.676 | 1.0633 | schematic: CLK->Z 164.4 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.25 0.33 0.3 0.8 6 5 1 1 | 21 | 167.42/261.05 | 95.497 | 1.0636 | schematic: CLK->Z 167.4 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.35 0.33 0.3 0.8 6 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.8 0.3 0.15 0.38 0.3 0.8 6 5 1 1 | 21 | 160.86/248.3 | 93.852 | 1.0628 | schematic: CLK->Z 160.9 ps > target 148.82 ps at typ |
| 0.65 0.8 0.3 0.15 0.43 0.3 0.8 6 5 1 1 | 21 | 171.24/266.21 | 92.432 | 1.066 | schematic: CLK->Z 171.2 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.43 0.3 0.8 6 5 1 1 | 21 | 160.31/247.3 | 93.819 | 1.0627 | schematic: CLK->Z 160.3 ps > target 148.82 ps at typ |
| 0.85 0.8 0.3 0.15 0.43 0.3 0.8 6 5 1 1 | 21 | 152.29/233.34 | 95.256 | 1.0594 | schematic: CLK->Z 152.3 ps > target 148.82 ps at typ |
| 0.75 0.8 0.4 0.15 0.43 0.3 0.8 6 5 1 1 | 21 | 161.43/249.87 | 94.166 | 1.0671 | schematic: CLK->Z 161.4 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.43 0.3 0.8 6 5 2 1 | 21 | 163.47/253.94 | 94.937 | 1.0736 | schematic: CLK->Z 163.5 ps > target 148.82 ps at typ |
| 0.4 0.8 0.3 0.15 0.43 0.3 0.8 6 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(B*C)+(C*A)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.8 0.3 0.15 0.43 0.3 0.8 6 5 1 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(B*C)+(C*A)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.8 0.3 0.25 0.43 0.3 0.8 6 5 1 1 | 21 | 165.73/257.6 | 95.438 | 1.0636 | schematic: CLK->Z 165.7 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.53 0.3 0.8 6 5 1 1 | 21 | 159.64/246.05 | 93.835 | 1.0625 | schematic: CLK->Z 159.6 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.33 0.3 0.85 6 5 1 1 | 21 | 162.41/250.94 | 95.221 | 1.0633 | schematic: CLK->Z 162.4 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.33 0.3 0.9 6 5 1 1 | 21 | 163.27/252.37 | 96.519 | 1.0637 | schematic: CLK->Z 163.3 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.43 0.3 0.9 6 5 1 1 | 21 | 161.87/249.89 | 96.403 | 1.0634 | schematic: CLK->Z 161.9 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.33 0.3 1.0 6 5 1 1 | 21 | 165.24/255.63 | 99.131 | 1.0644 | schematic: CLK->Z 165.2 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.33 0.35 0.8 6 5 1 1 | 21 | 165.95/256.33 | 95.585 | 1.0637 | schematic: CLK->Z 166.0 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.33 0.4 0.8 6 5 1 1 | 21 | 170.23/262.95 | 97.282 | 1.0644 | schematic: CLK->Z 170.2 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.43 0.4 0.8 6 5 1 1 | 21 | 168.75/260.3 | 97.143 | 1.0642 | schematic: CLK->Z 168.7 ps > target 148.82 ps at typ |
| 0.75 0.8 0.3 0.15 0.33 0.5 0.8 6 5 1 1 | 21 | 178.8/276.15 | 100.803 | 1.0657 | schematic: CLK->Z 178.8 ps > target 148.82 ps at typ |
| 0.75 0.85 0.3 0.15 0.33 0.3 0.8 6 5 1 1 | 21 | 160.44/248.02 | 94.878 | 1.0629 | schematic: CLK->Z 160.4 ps > target 148.82 ps at typ |
| 0.75 0.9 0.3 0.15 0.43 0.3 0.95 4 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.9 0.3 0.15 0.43 0.3 0.95 5 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.9 0.3 0.15 0.33 0.3 0.8 6 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.9 0.3 0.15 0.43 0.3 0.8 6 5 1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
