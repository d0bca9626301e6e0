# Sizing report: dom_and2_1 -- INFEASIBLE

Targets (ps, at slew 0.0966 ns, load 0.0234 pF): CLK->Z {'typ': 140.2, 'slow': 209.5}, data->Z {'typ': 140.2, 'slow': 209.5}, largest data-input capacitance (fF) {'typ': 3.698, 'slow': 3.536}, precharge (ps) {'typ': 297.6, 'slow': 464.7}. Droop limit: domino/sim/bench.py DroopLimit.

No point met every target at both corners after extraction; the targets are not relaxed, no sizes are written and the cell keeps its spec's sizes.

The loop: dom_and2_1: infeasible. Best reached: stack_w=0.65 foot_w=0.45 pre_w=0.4 keep_w=0.15 keep_l=0.18 invn_w=0.5 invp_w=1.0 inv_nf=2 clk_nf=5 pre_nf=1 net_nf=2 (violation 0.083882); binding: data-input capacitance at typ (sch): 2.928 fF vs target 2.7014 fF; targets CLK->Z {'typ': 140.2, 'slow': 209.5} ps, data->Z {'typ': 140.2, 'slow': 209.5} ps (screen margin 1.0939, limits {"c_in_ff": 1.3689, "d_pre_ps": 1.1179})

Points screened: 978.

## Every screened point

point = stack_w foot_w pre_w keep_w keep_l invn_w invp_w inv_nf clk_nf pre_nf net_nf; margin = the screen margin.

| point | sites | CLK->Z typ/slow ps | E fJ | X min V | rejected by |
|---|---|---|---|---|---|
| 0.75 0.45 0.4 0.15 0.18 0.3 1.0 2 1 1 2 | 11 | 195.32/290.34 | 60.874 | 1.0309 | schematic: CLK->Z 195.3 ps > target 140.2 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.3 1.0 2 1 1 2 | 11 | 194.76/289.54 | 60.368 | 1.0343 | schematic: CLK->Z 194.8 ps > target 140.2 ps at typ |
| 0.75 0.5 0.4 0.15 0.18 0.3 1.0 2 1 1 2 | 11 | 186.58/275.8 | 60.959 | 1.0308 | schematic: CLK->Z 186.6 ps > target 140.2 ps at typ |
| 0.75 0.5 0.4 0.15 0.18 0.35 1.0 2 1 1 2 | 11 | 188.75/279.3 | 61.505 | 1.0323 | schematic: CLK->Z 188.7 ps > target 140.2 ps at typ |
| 0.75 0.55 0.4 0.15 0.13 0.35 1.0 2 1 1 2 | 11 | 191.38/280.3 | 63.33 | 1.0346 | schematic: CLK->Z 191.4 ps > target 140.2 ps at typ |
| 0.75 0.55 0.4 0.15 0.18 0.35 1.0 2 1 1 2 | 11 | 181.43/267.27 | 61.616 | 1.0322 | schematic: CLK->Z 181.4 ps > target 140.2 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.55 2 1 1 1 | 8 | 207.05/310.63 | 55.166 | 1.0625 | schematic: CLK->Z 207.0 ps > target 140.2 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.75 1.0 5 1 1 1 | 11 | 329.14/517.56 | 96.836 | 1.0762 | schematic: CLK->Z 329.1 ps > target 140.2 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.75 1.0 5 1 1 2 | 14 | 260.59/402.01 | 96.917 | 1.0684 | schematic: CLK->Z 260.6 ps > target 140.2 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 2 1 1 2 | 12 | 175.15/257.75 | 57.081 | 1.0318 | schematic: CLK->Z 175.1 ps > target 140.2 ps at typ |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.75 2 1 1 2 | 12 | 170.89/251.12 | 57.27 | 1.0317 | schematic: CLK->Z 170.9 ps > target 140.2 ps at typ |
| 0.65 0.65 0.35 0.15 0.48 0.3 0.75 2 1 1 2 | 12 | 170.38/250.4 | 57.282 | 1.0329 | schematic: CLK->Z 170.4 ps > target 140.2 ps at typ |
| 0.65 0.65 0.45 0.15 0.48 0.3 0.75 2 1 1 2 | 12 | 171.34/252.15 | 57.757 | 1.0425 | schematic: CLK->Z 171.3 ps > target 140.2 ps at typ |
| 0.75 0.65 0.45 0.15 0.48 0.3 0.75 2 1 1 2 | 12 | 172.22/252.83 | 58.783 | 1.0353 | schematic: CLK->Z 172.2 ps > target 140.2 ps at typ |
| 0.75 0.65 0.4 0.15 0.13 0.35 1.0 2 1 1 2 | 11 | 178.09/259.28 | 63.444 | 1.0345 | schematic: CLK->Z 178.1 ps > target 140.2 ps at typ |
| 0.75 0.65 0.4 0.25 0.13 0.35 1.0 2 1 1 2 | 11 | 182.85/271.06 | 64.557 | 1.0376 | schematic: CLK->Z 182.8 ps > target 140.2 ps at typ |
| 0.75 0.65 0.45 0.15 0.48 0.4 0.75 2 1 1 2 | 12 | 175.94/258.74 | 59.825 | 1.0383 | schematic: CLK->Z 175.9 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 1 1 1 1 | 7 | 245.55/371.21 | 51.823 | 1.05 | schematic: CLK->Z 245.5 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.1 1 1 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.4 0.25 0.13 0.35 1.0 2 1 1 2 | 11 | 172.59/254.37 | 64.72 | 1.0376 | schematic: CLK->Z 172.6 ps > target 140.2 ps at typ |
| 0.75 0.75 0.6 0.25 0.13 0.35 1.0 2 1 1 2 | 11 | 174.15/257.17 | 65.668 | 1.043 | schematic: CLK->Z 174.1 ps > target 140.2 ps at typ |
| 0.75 0.75 0.8 0.25 0.13 0.35 1.0 2 1 1 2 | 11 | 175.66/259.89 | 66.565 | 1.046 | schematic: CLK->Z 175.7 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 2 1 1 2 | 11 | 177.16/262.56 | 67.428 | 1.0482 | schematic: CLK->Z 177.2 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.35 2 1 1 1 | 8 | 229.3/349.68 | 54.554 | 1.0595 | schematic: CLK->Z 229.3 ps > target 140.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 1 1 1 | 8 | 189.63/283.87 | 55.036 | 1.0574 | schematic: CLK->Z 189.6 ps > target 140.2 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 1 | 8 | 203.91/309.97 | 54.995 | 1.0676 | schematic: CLK->Z 203.9 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 1 | 8 | 191.96/287.96 | 55.894 | 1.0622 | schematic: CLK->Z 192.0 ps > target 140.2 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.55 2 1 1 1 | 8 | 194.26/291.96 | 56.727 | 1.0657 | schematic: CLK->Z 194.3 ps > target 140.2 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.55 2 1 2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 1 2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.4 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 2 | 12 | 188.02/278.32 | 59.741 | 1.0418 | schematic: CLK->Z 188.0 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.55 2 1 1 1 | 8 | 213.48/327.01 | 59.727 | 1.0599 | schematic: CLK->Z 213.5 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.55 2 1 1 1 | 9 | 188.69/283.3 | 55.608 | 1.0676 | schematic: CLK->Z 188.7 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 1 1 1 | 8 | 177.04/264.42 | 57.447 | 1.0644 | schematic: CLK->Z 177.0 ps > target 140.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 1 1 2 | 12 | 169.91/249.19 | 60.364 | 1.0348 | schematic: CLK->Z 169.9 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 1 1 2 | 12 | 171.48/252.01 | 61.266 | 1.0449 | schematic: CLK->Z 171.5 ps > target 140.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 2 1 1 2 | 12 | 168.43/247.1 | 60.223 | 1.0381 | schematic: CLK->Z 168.4 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.55 2 1 1 1 | 8 | 202.75/305.18 | 58.052 | 1.0663 | schematic: CLK->Z 202.7 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.35 3 1 1 1 | 9 | 197.9/299.84 | 56.297 | 1.0632 | schematic: CLK->Z 197.9 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 3 1 1 2 | 12 | 176.3/262.75 | 73.309 | 1.0549 | schematic: CLK->Z 176.3 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 3 1 1 1 | 9 | 184.17/276.56 | 60.206 | 1.0683 | schematic: CLK->Z 184.2 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 4 1 1 2 | 13 | 181.58/272.28 | 79.268 | 1.0597 | schematic: CLK->Z 181.6 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 4 1 1 1 | 10 | 260.75/405.3 | 86.459 | 1.0745 | schematic: CLK->Z 260.7 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 4 1 1 2 | 13 | 206.64/312.4 | 87.907 | 1.0655 | schematic: CLK->Z 206.6 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.2 4 1 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.2 4 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 5 1 1 2 | 14 | 189.15/285.26 | 85.269 | 1.0632 | schematic: CLK->Z 189.2 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 5 1 1 1 | 11 | 259.57/404.5 | 89.328 | 1.0749 | schematic: CLK->Z 259.6 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 5 1 1 2 | 14 | 204.24/309.29 | 90.678 | 1.0661 | schematic: CLK->Z 204.2 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 0.8 5 1 1 1 | 11 | 280.7/437.1 | 91.112 | 1.0756 | schematic: CLK->Z 280.7 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 0.8 5 1 1 2 | 14 | 218.88/331.98 | 92.085 | 1.0674 | schematic: CLK->Z 218.9 ps > target 140.2 ps at typ |
| 0.75 0.75 0.8 0.25 0.13 0.75 1.0 5 1 1 1 | 11 | 282.25/439.91 | 94.739 | 1.075 | schematic: CLK->Z 282.3 ps > target 140.2 ps at typ |
| 0.55 0.75 1.0 0.25 0.13 0.75 1.0 5 1 1 1 | 11 | 364.64/583.59 | 99.125 | 1.0778 | schematic: CLK->Z 364.6 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 1 1 1 | 11 | 284.57/444.03 | 95.633 | 1.0761 | schematic: CLK->Z 284.6 ps > target 140.2 ps at typ |
| 0.95 0.75 1.0 0.25 0.13 0.75 1.0 5 1 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.75 1.0 5 1 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.75 1.0 5 1 2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 1 2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 0.8 0.25 0.13 0.75 1.0 5 1 1 2 | 14 | 218.0/330.84 | 95.398 | 1.0661 | schematic: CLK->Z 218.0 ps > target 140.2 ps at typ |
| 0.4 0.75 1.0 0.25 0.13 0.75 1.0 5 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.55 0.75 1.0 0.25 0.13 0.75 1.0 5 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 1 1 2 | 14 | 219.48/333.51 | 96.24 | 1.0683 | schematic: CLK->Z 219.5 ps > target 140.2 ps at typ |
| 0.95 0.75 1.0 0.25 0.13 0.75 1.0 5 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.75 1.0 5 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.75 1.0 5 1 2 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 1 2 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 1.0 0.45 0.13 0.75 1.0 5 1 1 1 | 11 | 398.09/671.53 | 113.038 | 1.0743 | schematic: CLK->Z 398.1 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.45 0.13 0.75 1.0 5 1 1 2 | 14 | 254.65/399.87 | 104.079 | 1.0666 | schematic: CLK->Z 254.6 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.75 1.0 5 1 1 1 | 12 | 246.52/381.96 | 90.613 | 1.0784 | schematic: CLK->Z 246.5 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.75 1.0 5 1 1 2 | 15 | 203.81/307.99 | 93.471 | 1.0723 | schematic: CLK->Z 203.8 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.2 5 1 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.2 5 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.0 5 1 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.0 5 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.6 0.85 6 1 1 1 | 12 | 281.78/439.8 | 95.113 | 1.076 | schematic: CLK->Z 281.8 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.6 0.85 6 1 1 2 | 16 | 217.69/330.76 | 95.838 | 1.0682 | schematic: CLK->Z 217.7 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 6 1 1 1 | 12 | 309.42/484.09 | 105.307 | 1.0772 | schematic: CLK->Z 309.4 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 6 1 1 2 | 16 | 233.45/356.23 | 104.848 | 1.0703 | schematic: CLK->Z 233.4 ps > target 140.2 ps at typ |
| 0.95 0.75 1.2 0.45 0.28 0.95 1.2 6 1 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.95 0.35 0.15 0.38 0.3 0.75 2 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.35 0.15 0.48 0.3 0.75 2 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.45 0.15 0.48 0.3 0.75 2 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.45 0.15 0.48 0.3 0.75 2 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.4 0.15 0.18 0.3 1.0 2 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.95 0.4 0.15 0.18 0.3 1.0 2 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.4 0.15 0.13 0.35 1.0 2 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.4 0.25 0.13 0.35 1.0 2 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.6 0.25 0.13 0.35 1.0 2 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.8 0.25 0.13 0.35 1.0 2 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.35 1.0 2 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.4 0.15 0.18 0.35 1.0 2 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.55 2 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.45 0.15 0.28 0.4 0.75 2 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.75 2 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.45 0.15 0.48 0.4 0.75 2 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 1.0 0.25 0.13 0.35 1.0 3 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.35 1.0 4 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.35 1.0 5 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.55 1.0 5 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.75 1.0 5 1 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.75 1.0 5 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.2 0.45 0.28 0.95 1.2 5 1 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.2 0.45 0.28 0.75 1.2 6 1 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.2 0.45 0.28 0.95 1.0 6 1 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.2 0.25 0.28 0.95 1.2 6 1 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.0 0.45 0.28 0.95 1.2 6 1 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.2 0.45 0.28 0.95 1.2 6 1 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.2 0.45 0.28 0.95 1.2 6 1 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.3 0.65 0.15 0.28 0.4 0.55 2 3 1 1 | 11 | 187.38/283.73 | 56.547 | 1.0619 | schematic: CLK->Z 187.4 ps > target 140.2 ps at typ |
| 0.75 0.3 1.0 0.25 0.13 0.75 1.0 5 3 1 1 | 13 | 270.51/427.18 | 95.697 | 1.0761 | schematic: CLK->Z 270.5 ps > target 140.2 ps at typ |
| 0.75 0.3 1.0 0.25 0.13 0.75 1.0 5 3 1 2 | 17 | 206.64/317.81 | 96.501 | 1.0683 | schematic: CLK->Z 206.6 ps > target 140.2 ps at typ |
| 0.75 0.4 0.4 0.15 0.18 0.3 1.0 2 3 1 2 | 13 | 143.37/210.21 | 63.395 | 1.0295 | schematic: CLK->Z 143.4 ps > target 140.2 ps at typ |
| 0.7 0.4 0.4 0.15 0.18 0.3 1.0 2 3 1 2 | 13 | 143.84/211.4 | 62.898 | 1.0329 | schematic: CLK->Z 143.8 ps > target 140.2 ps at typ |
| 0.75 0.45 0.4 0.15 0.18 0.3 1.0 1 3 1 2 | 12 | 166.8/246.84 | 58.526 | 1.0145 | schematic: CLK->Z 166.8 ps > target 140.2 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.3 1.0 1 3 1 2 | 12 | 166.81/247.29 | 58.013 | 1.0182 | schematic: CLK->Z 166.8 ps > target 140.2 ps at typ |
| 0.75 0.45 0.4 0.15 0.18 0.6 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.45 0.4 0.15 0.18 0.6 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.45 0.4 0.15 0.18 0.3 0.95 2 3 1 2 | 13 | 140.74/206.41 | 63.555 | 1.0285 | schematic: CLK->Z 140.7 ps > target 140.2 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.3 0.95 2 3 1 2 | 13 | 141.24/207.67 | 63.058 | 1.032 | schematic: CLK->Z 141.2 ps > target 140.2 ps at typ |
| 0.75 0.45 0.4 0.15 0.13 0.3 1.0 2 3 1 2 | 13 | 143.65/209.5 | 65.149 | 1.0324 | schematic: CLK->Z 143.6 ps > target 140.2 ps at typ |
| 0.7 0.45 0.4 0.15 0.13 0.3 1.0 2 3 1 2 | 13 | 144.52/211.26 | 64.676 | 1.0354 | schematic: CLK->Z 144.5 ps > target 140.2 ps at typ |
| 0.75 0.45 0.4 0.15 0.18 0.3 1.0 2 3 1 1 | 10 | 151.04/226.57 | 60.37 | 1.0552 | schematic: CLK->Z 151.0 ps > target 140.2 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.3 1.0 2 3 1 1 | 10 | 154.08/231.96 | 60.173 | 1.0568 | schematic: CLK->Z 154.1 ps > target 140.2 ps at typ |
| 0.95 0.45 0.4 0.15 0.18 0.3 1.0 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.45 0.35 0.15 0.18 0.3 1.0 2 3 1 2 | 13 | 138.99/203.66 | 63.701 | 1.0252 | schematic: precharge 310.3 ps > target 297.6 ps at typ |
| 0.7 0.45 0.35 0.15 0.18 0.3 1.0 2 3 1 2 | 13 | 139.51/204.97 | 63.204 | 1.0289 | schematic: precharge 304.1 ps > target 297.6 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.3 1.0 2 3 1 2 | 13 | 140.64/207.36 | 62.964 | 1.036 | schematic: CLK->Z 140.6 ps > target 140.2 ps at typ |
| 0.75 0.45 0.4 0.15 0.18 0.3 1.0 2 3 1 2 | 13 | 139.32/204.24 | 63.95 | 1.0292 |  |
| 0.7 0.45 0.4 0.15 0.18 0.3 1.0 2 3 1 2 | 13 | 139.85/205.57 | 63.454 | 1.0326 |  |
| 0.8 0.45 0.4 0.15 0.18 0.3 1.0 2 3 1 2 | 13 | 138.98/203.27 | 64.453 | 1.0257 |  |
| 0.75 0.45 0.45 0.15 0.18 0.3 1.0 2 3 1 2 | 13 | 139.64/204.8 | 64.197 | 1.0325 |  |
| 0.7 0.45 0.45 0.15 0.18 0.3 1.0 2 3 1 2 | 13 | 140.19/206.16 | 63.701 | 1.0356 |  |
| 0.75 0.45 0.3 0.15 0.18 0.3 1.0 2 3 2 2 | 13 | 140.66/206.59 | 64.907 | 1.039 | schematic: CLK->Z 140.7 ps > target 140.2 ps at typ |
| 0.7 0.45 0.3 0.15 0.18 0.3 1.0 2 3 2 2 | 13 | 141.25/208.02 | 64.409 | 1.0415 | schematic: CLK->Z 141.3 ps > target 140.2 ps at typ |
| 0.75 0.45 0.4 0.15 0.18 0.3 1.0 2 3 2 2 | 13 | 141.87/208.7 | 65.804 | 1.0445 | schematic: CLK->Z 141.9 ps > target 140.2 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.3 1.0 2 3 2 2 | 13 | 142.52/210.25 | 65.304 | 1.0466 | schematic: CLK->Z 142.5 ps > target 140.2 ps at typ |
| 0.75 0.45 0.4 0.2 0.18 0.3 1.0 2 3 1 2 | 13 | 140.55/206.98 | 64.402 | 1.0306 | schematic: CLK->Z 140.5 ps > target 140.2 ps at typ |
| 0.7 0.45 0.4 0.2 0.18 0.3 1.0 2 3 1 2 | 13 | 141.14/208.47 | 63.909 | 1.0339 | schematic: CLK->Z 141.1 ps > target 140.2 ps at typ |
| 0.75 0.45 0.4 0.15 0.23 0.3 1.0 2 3 1 2 | 14 | 137.84/202.29 | 63.579 | 1.0288 |  |
| 0.7 0.45 0.4 0.15 0.23 0.3 1.0 2 3 1 2 | 14 | 138.27/203.45 | 63.077 | 1.0324 |  |
| 0.75 0.45 0.4 0.15 0.18 0.3 1.05 2 3 1 2 | 13 | 138.08/202.37 | 64.348 | 1.0298 |  |
| 0.7 0.45 0.4 0.15 0.18 0.3 1.05 2 3 1 2 | 13 | 138.65/203.76 | 63.853 | 1.0332 |  |
| 0.75 0.45 0.4 0.15 0.13 0.35 1.0 2 3 1 2 | 13 | 145.15/211.85 | 65.717 | 1.0336 | schematic: CLK->Z 145.2 ps > target 140.2 ps at typ |
| 0.75 0.45 0.4 0.15 0.18 0.35 1.0 2 3 1 2 | 13 | 140.75/206.48 | 64.5 | 1.0307 | schematic: CLK->Z 140.7 ps > target 140.2 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.35 1.0 2 3 1 2 | 13 | 141.34/207.9 | 64.004 | 1.0341 | schematic: CLK->Z 141.3 ps > target 140.2 ps at typ |
| 0.75 0.45 0.4 0.15 0.18 0.3 0.65 3 3 1 2 | 15 | 144.45/212.46 | 65.434 | 1.0332 | schematic: CLK->Z 144.4 ps > target 140.2 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.3 0.65 3 3 1 2 | 15 | 145.16/214.07 | 64.939 | 1.0365 | schematic: CLK->Z 145.2 ps > target 140.2 ps at typ |
| 0.75 0.45 0.4 0.15 0.18 0.3 1.0 3 3 1 2 | 15 | 136.25/199.9 | 69.646 | 1.0379 |  |
| 0.7 0.45 0.4 0.15 0.18 0.3 1.0 3 3 1 2 | 15 | 137.29/202.1 | 69.151 | 1.0411 |  |
| 0.75 0.5 0.4 0.15 0.18 0.3 1.0 1 3 1 2 | 12 | 163.62/242.4 | 59.097 | 1.0141 | schematic: CLK->Z 163.6 ps > target 140.2 ps at typ |
| 0.75 0.5 0.4 0.15 0.18 0.35 1.0 1 3 1 2 | 12 | 164.55/243.83 | 59.389 | 1.0154 | schematic: CLK->Z 164.5 ps > target 140.2 ps at typ |
| 0.75 0.5 0.4 0.15 0.18 0.6 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.5 0.4 0.15 0.18 0.7 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.5 0.4 0.15 0.18 0.3 0.95 2 3 1 2 | 13 | 137.28/201.49 | 64.119 | 1.0283 |  |
| 0.75 0.5 0.4 0.15 0.13 0.3 1.0 2 3 1 2 | 13 | 139.9/204.17 | 65.68 | 1.0322 |  |
| 0.75 0.5 0.4 0.15 0.18 0.3 1.0 2 3 1 1 | 10 | 148.09/222.46 | 60.941 | 1.055 | schematic: CLK->Z 148.1 ps > target 140.2 ps at typ |
| 0.95 0.5 0.4 0.15 0.18 0.3 1.0 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.5 0.35 0.15 0.18 0.3 1.0 2 3 1 2 | 13 | 135.54/198.74 | 64.263 | 1.0249 | schematic: precharge 312.3 ps > target 297.6 ps at typ |
| 0.75 0.5 0.4 0.15 0.18 0.3 1.0 2 3 1 2 | 13 | 135.85/199.29 | 64.513 | 1.0289 |  |
| 0.7 0.5 0.4 0.15 0.18 0.3 1.0 2 3 1 2 | 13 | 136.45/200.73 | 64.017 | 1.0324 |  |
| 0.8 0.5 0.4 0.15 0.18 0.3 1.0 2 3 1 2 | 13 | 135.46/198.21 | 65.015 | 1.0254 |  |
| 0.75 0.5 0.45 0.15 0.18 0.3 1.0 2 3 1 2 | 13 | 136.16/199.84 | 64.761 | 1.0322 |  |
| 0.75 0.5 0.3 0.15 0.18 0.3 1.0 2 3 2 2 | 13 | 137.14/201.56 | 65.472 | 1.0388 |  |
| 0.75 0.5 0.4 0.15 0.18 0.3 1.0 2 3 2 2 | 13 | 138.31/203.59 | 66.371 | 1.0443 |  |
| 0.75 0.5 0.4 0.2 0.18 0.3 1.0 2 3 1 2 | 13 | 137.02/201.88 | 64.96 | 1.0303 |  |
| 0.75 0.5 0.4 0.15 0.23 0.3 1.0 2 3 1 2 | 14 | 134.49/197.49 | 64.154 | 1.0284 |  |
| 0.75 0.5 0.4 0.15 0.18 0.3 1.05 2 3 1 2 | 13 | 134.61/197.4 | 64.912 | 1.0295 |  |
| 0.75 0.5 0.4 0.15 0.18 0.35 0.95 2 3 1 2 | 13 | 138.69/203.69 | 64.67 | 1.0298 |  |
| 0.75 0.5 0.4 0.15 0.13 0.35 1.0 2 3 1 2 | 13 | 141.35/206.44 | 66.249 | 1.0334 | schematic: CLK->Z 141.3 ps > target 140.2 ps at typ |
| 0.75 0.5 0.4 0.15 0.18 0.35 1.0 2 3 1 1 | 10 | 150.28/225.91 | 61.496 | 1.0561 | schematic: CLK->Z 150.3 ps > target 140.2 ps at typ |
| 0.95 0.5 0.4 0.15 0.18 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.5 0.35 0.15 0.18 0.35 1.0 2 3 1 2 | 13 | 136.92/200.91 | 64.814 | 1.0264 | schematic: precharge 304.4 ps > target 297.6 ps at typ |
| 0.75 0.5 0.4 0.15 0.18 0.35 1.0 2 3 1 2 | 13 | 137.23/201.46 | 65.064 | 1.0304 |  |
| 0.7 0.5 0.4 0.15 0.18 0.35 1.0 2 3 1 2 | 13 | 137.88/202.99 | 64.568 | 1.0338 |  |
| 0.8 0.5 0.4 0.15 0.18 0.35 1.0 2 3 1 2 | 13 | 136.79/200.31 | 65.565 | 1.027 |  |
| 0.75 0.5 0.45 0.15 0.18 0.35 1.0 2 3 1 2 | 13 | 137.54/202.01 | 65.31 | 1.0337 |  |
| 0.75 0.5 0.3 0.15 0.18 0.35 1.0 2 3 2 2 | 13 | 138.53/203.73 | 66.021 | 1.0402 |  |
| 0.75 0.5 0.4 0.15 0.18 0.35 1.0 2 3 2 2 | 13 | 139.71/205.78 | 66.922 | 1.0456 |  |
| 0.75 0.5 0.4 0.2 0.18 0.35 1.0 2 3 1 2 | 13 | 138.41/204.08 | 65.513 | 1.0317 |  |
| 0.75 0.5 0.4 0.15 0.23 0.35 1.0 2 3 1 2 | 14 | 135.86/199.62 | 64.697 | 1.0301 |  |
| 0.75 0.5 0.4 0.15 0.18 0.35 1.05 2 3 1 2 | 13 | 135.98/199.54 | 65.461 | 1.031 |  |
| 0.75 0.5 0.4 0.15 0.18 0.4 1.0 2 3 1 2 | 13 | 138.61/203.61 | 65.61 | 1.0318 |  |
| 0.75 0.5 0.4 0.15 0.18 0.3 0.65 3 3 1 2 | 15 | 140.85/207.28 | 65.999 | 1.033 | schematic: CLK->Z 140.9 ps > target 140.2 ps at typ |
| 0.75 0.5 0.4 0.15 0.18 0.3 1.0 3 3 1 2 | 15 | 132.53/194.47 | 70.216 | 1.0377 |  |
| 0.75 0.5 0.4 0.15 0.18 0.35 1.0 3 3 1 2 | 15 | 134.36/197.33 | 71.016 | 1.0392 |  |
| 0.75 0.55 0.4 0.15 0.13 0.35 1.0 1 3 1 2 | 12 | 166.21/245.14 | 61.431 | 1.0222 | schematic: CLK->Z 166.2 ps > target 140.2 ps at typ |
| 0.75 0.55 0.4 0.15 0.18 0.35 1.0 1 3 1 2 | 12 | 161.77/240.06 | 59.966 | 1.0151 | schematic: CLK->Z 161.8 ps > target 140.2 ps at typ |
| 0.75 0.55 0.4 0.15 0.13 0.7 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.4 0.15 0.18 0.7 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 2 | 14 | 140.78/208.99 | 61.242 | 1.0285 | schematic: CLK->Z 140.8 ps > target 140.2 ps at typ |
| 0.65 0.55 0.35 0.15 0.48 0.3 0.75 2 3 1 2 | 14 | 140.69/208.89 | 61.294 | 1.0294 | schematic: CLK->Z 140.7 ps > target 140.2 ps at typ |
| 0.65 0.55 0.45 0.15 0.48 0.3 0.75 2 3 1 2 | 14 | 141.39/210.15 | 61.783 | 1.0398 | schematic: CLK->Z 141.4 ps > target 140.2 ps at typ |
| 0.75 0.55 0.45 0.15 0.48 0.3 0.75 2 3 1 2 | 14 | 140.72/207.99 | 62.815 | 1.0323 | schematic: CLK->Z 140.7 ps > target 140.2 ps at typ |
| 0.75 0.55 0.4 0.15 0.13 0.3 1.0 2 3 1 2 | 13 | 136.68/199.72 | 66.223 | 1.032 |  |
| 0.75 0.55 0.4 0.15 0.18 0.3 1.0 2 3 1 2 | 13 | 132.86/195.14 | 65.084 | 1.0286 |  |
| 0.75 0.55 0.4 0.15 0.13 0.35 0.9 2 3 1 2 | 13 | 141.35/206.88 | 66.049 | 1.0322 | schematic: CLK->Z 141.4 ps > target 140.2 ps at typ |
| 0.75 0.55 0.4 0.15 0.13 0.35 0.95 2 3 1 2 | 13 | 139.61/204.21 | 66.417 | 1.0327 |  |
| 0.75 0.55 0.4 0.15 0.18 0.35 0.95 2 3 1 2 | 13 | 135.7/199.51 | 65.242 | 1.0295 |  |
| 0.75 0.55 0.4 0.15 0.13 0.35 1.0 2 3 1 1 | 10 | 156.99/234.06 | 63.61 | 1.0564 | schematic: CLK->Z 157.0 ps > target 140.2 ps at typ |
| 0.95 0.55 0.4 0.15 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.3 0.15 0.13 0.35 1.0 2 3 1 2 | 13 | 137.47/200.88 | 66.296 | 1.0275 | schematic: precharge 335.5 ps > target 297.6 ps at typ |
| 0.75 0.55 0.35 0.15 0.13 0.35 1.0 2 3 1 2 | 13 | 137.78/201.4 | 66.542 | 1.0305 | schematic: precharge 306.2 ps > target 297.6 ps at typ |
| 0.65 0.55 0.4 0.15 0.13 0.35 1.0 2 3 1 2 | 13 | 140.49/206.61 | 65.861 | 1.0392 | schematic: CLK->Z 140.5 ps > target 140.2 ps at typ |
| 0.75 0.55 0.4 0.15 0.13 0.35 1.0 2 3 1 2 | 13 | 138.09/201.92 | 66.791 | 1.0332 |  |
| 0.7 0.55 0.4 0.15 0.13 0.35 1.0 2 3 1 2 | 13 | 139.12/203.98 | 66.319 | 1.0362 |  |
| 0.85 0.55 0.4 0.15 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.55 0.4 0.15 0.13 0.35 1.0 2 3 1 2 | 13 | 137.33/200.33 | 67.271 | 1.0301 |  |
| 0.75 0.55 0.45 0.15 0.13 0.35 1.0 2 3 1 2 | 13 | 138.39/202.44 | 67.037 | 1.0355 |  |
| 0.75 0.55 0.5 0.15 0.13 0.35 1.0 2 3 1 2 | 13 | 138.69/202.95 | 67.28 | 1.0373 |  |
| 0.75 0.55 0.3 0.15 0.13 0.35 1.0 2 3 2 2 | 13 | 139.36/204.11 | 67.751 | 1.0401 |  |
| 0.75 0.55 0.4 0.15 0.13 0.35 1.0 2 3 2 2 | 13 | 140.51/206.08 | 68.656 | 1.044 | schematic: CLK->Z 140.5 ps > target 140.2 ps at typ |
| 0.75 0.55 0.4 0.2 0.13 0.35 1.0 2 3 1 2 | 13 | 138.35/203.48 | 66.924 | 1.0341 |  |
| 0.75 0.55 0.4 0.25 0.13 0.35 1.0 2 3 1 2 | 13 | 140.72/207.77 | 67.73 | 1.0366 | schematic: CLK->Z 140.7 ps > target 140.2 ps at typ |
| 0.75 0.55 0.6 0.25 0.13 0.35 1.0 2 3 1 2 | 13 | 141.9/209.83 | 68.698 | 1.0421 | schematic: CLK->Z 141.9 ps > target 140.2 ps at typ |
| 0.75 0.55 0.8 0.25 0.13 0.35 1.0 2 3 1 2 | 13 | 143.05/211.81 | 69.61 | 1.0452 | schematic: CLK->Z 143.0 ps > target 140.2 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.35 1.0 2 3 1 2 | 13 | 144.19/213.76 | 70.485 | 1.0474 | schematic: CLK->Z 144.2 ps > target 140.2 ps at typ |
| 0.75 0.55 0.4 0.15 0.18 0.35 1.0 2 3 1 1 | 10 | 147.71/222.39 | 62.07 | 1.0559 | schematic: CLK->Z 147.7 ps > target 140.2 ps at typ |
| 0.95 0.55 0.4 0.15 0.18 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.35 0.15 0.18 0.35 1.0 2 3 1 2 | 13 | 133.91/196.71 | 65.385 | 1.0261 | schematic: precharge 306.3 ps > target 297.6 ps at typ |
| 0.75 0.55 0.4 0.15 0.18 0.35 1.0 2 3 1 2 | 13 | 134.23/197.25 | 65.634 | 1.0302 |  |
| 0.7 0.55 0.4 0.15 0.18 0.35 1.0 2 3 1 2 | 13 | 134.94/198.88 | 65.138 | 1.0336 |  |
| 0.8 0.55 0.4 0.15 0.18 0.35 1.0 2 3 1 2 | 13 | 133.72/196.01 | 66.135 | 1.0267 |  |
| 0.75 0.55 0.45 0.15 0.18 0.35 1.0 2 3 1 2 | 13 | 134.53/197.78 | 65.881 | 1.0334 |  |
| 0.75 0.55 0.3 0.15 0.18 0.35 1.0 2 3 2 2 | 13 | 135.49/199.46 | 66.593 | 1.04 |  |
| 0.75 0.55 0.4 0.15 0.18 0.35 1.0 2 3 2 2 | 13 | 136.62/201.44 | 67.496 | 1.0455 |  |
| 0.75 0.55 0.4 0.2 0.18 0.35 1.0 2 3 1 2 | 13 | 135.36/199.76 | 66.079 | 1.0315 |  |
| 0.75 0.55 0.4 0.15 0.23 0.35 1.0 2 3 1 2 | 14 | 132.91/195.53 | 65.277 | 1.0297 |  |
| 0.75 0.55 0.4 0.15 0.13 0.35 1.05 2 3 1 2 | 13 | 136.79/199.95 | 67.171 | 1.0336 |  |
| 0.75 0.55 0.4 0.15 0.18 0.35 1.05 2 3 1 2 | 13 | 132.94/195.31 | 66.03 | 1.0308 |  |
| 0.75 0.55 0.4 0.15 0.13 0.35 1.1 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.55 2 3 1 1 | 11 | 171.13/260.26 | 59.484 | 1.0609 | schematic: CLK->Z 171.1 ps > target 140.2 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.55 2 3 1 2 | 14 | 162.24/242.29 | 63.317 | 1.0401 | schematic: CLK->Z 162.2 ps > target 140.2 ps at typ |
| 0.75 0.55 0.45 0.15 0.28 0.4 0.75 2 3 1 2 | 14 | 144.1/213.11 | 63.924 | 1.0327 | schematic: CLK->Z 144.1 ps > target 140.2 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.75 2 3 1 2 | 14 | 145.29/215.22 | 64.846 | 1.0432 | schematic: CLK->Z 145.3 ps > target 140.2 ps at typ |
| 0.75 0.55 0.45 0.15 0.48 0.4 0.75 2 3 1 2 | 14 | 143.53/212.38 | 63.877 | 1.0356 | schematic: CLK->Z 143.5 ps > target 140.2 ps at typ |
| 0.75 0.55 0.4 0.15 0.13 0.4 1.0 2 3 1 2 | 13 | 139.5/204.12 | 67.355 | 1.0343 |  |
| 0.75 0.55 0.4 0.15 0.18 0.4 1.0 2 3 1 2 | 13 | 135.57/199.35 | 66.18 | 1.0316 |  |
| 0.75 0.55 0.4 0.15 0.13 0.45 1.0 2 3 1 2 | 13 | 140.89/206.3 | 67.915 | 1.0354 | schematic: CLK->Z 140.9 ps > target 140.2 ps at typ |
| 0.75 0.55 0.4 0.15 0.13 0.3 0.65 3 3 1 2 | 14 | 141.82/207.89 | 67.776 | 1.0352 | schematic: CLK->Z 141.8 ps > target 140.2 ps at typ |
| 0.75 0.55 0.4 0.15 0.18 0.3 0.65 3 3 1 2 | 15 | 137.75/202.94 | 66.569 | 1.0327 |  |
| 0.75 0.55 0.4 0.15 0.13 0.35 1.0 3 3 1 2 | 14 | 135.01/197.61 | 72.695 | 1.0406 |  |
| 0.75 0.55 1.0 0.25 0.13 0.35 1.0 3 3 1 2 | 14 | 140.87/209.3 | 76.421 | 1.0543 | schematic: CLK->Z 140.9 ps > target 140.2 ps at typ |
| 0.75 0.55 0.4 0.15 0.18 0.35 1.0 3 3 1 2 | 15 | 131.12/192.7 | 71.589 | 1.039 |  |
| 0.75 0.55 1.0 0.25 0.13 0.35 1.0 4 3 1 2 | 16 | 143.36/214.07 | 82.341 | 1.0591 | schematic: CLK->Z 143.4 ps > target 140.2 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.35 1.0 5 3 1 2 | 17 | 148.03/222.21 | 88.23 | 1.0627 | schematic: CLK->Z 148.0 ps > target 140.2 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.55 1.0 5 3 1 2 | 17 | 158.8/239.51 | 93.332 | 1.0657 | schematic: CLK->Z 158.8 ps > target 140.2 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.75 1.0 5 3 1 2 | 17 | 169.61/256.8 | 98.582 | 1.068 | schematic: CLK->Z 169.6 ps > target 140.2 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 1 3 1 2 | 13 | 179.76/270.25 | 57.324 | 1.0113 | schematic: CLK->Z 179.8 ps > target 140.2 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.6 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.7 2 3 1 2 | 14 | 141.55/210.76 | 61.442 | 1.0273 | schematic: CLK->Z 141.6 ps > target 140.2 ps at typ |
| 0.65 0.6 0.35 0.15 0.33 0.3 0.75 2 3 1 2 | 14 | 138.68/206.19 | 61.854 | 1.0277 |  |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 11 | 149.63/227.5 | 58.548 | 1.0575 | schematic: CLK->Z 149.6 ps > target 140.2 ps at typ |
| 0.95 0.6 0.35 0.15 0.38 0.3 0.75 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.75 2 3 1 2 | 14 | 138.13/205.29 | 61.585 | 1.0211 | schematic: precharge 313.7 ps > target 297.6 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 2 3 1 2 | 14 | 138.49/205.93 | 61.838 | 1.0281 |  |
| 0.6 0.6 0.35 0.15 0.38 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.7 0.6 0.35 0.15 0.38 0.3 0.75 2 3 1 2 | 14 | 138.01/204.61 | 62.35 | 1.0234 |  |
| 0.65 0.6 0.4 0.15 0.38 0.3 0.75 2 3 1 2 | 14 | 138.84/206.55 | 62.085 | 1.0335 |  |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.75 2 3 2 2 | 14 | 140.22/209.0 | 63.008 | 1.0458 | schematic: CLK->Z 140.2 ps > target 140.2 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 2 3 2 2 | 14 | 140.85/210.12 | 63.449 | 1.0496 | schematic: CLK->Z 140.9 ps > target 140.2 ps at typ |
| 0.65 0.6 0.35 0.2 0.38 0.3 0.75 2 3 1 2 | 14 | 140.48/209.29 | 62.562 | 1.0293 | schematic: CLK->Z 140.5 ps > target 140.2 ps at typ |
| 0.65 0.6 0.35 0.15 0.43 0.3 0.75 2 3 1 2 | 14 | 138.42/205.84 | 61.855 | 1.0285 |  |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.8 2 3 1 2 | 14 | 135.92/201.88 | 62.236 | 1.0288 |  |
| 0.65 0.6 0.35 0.15 0.38 0.35 0.75 2 3 1 2 | 14 | 140.03/208.3 | 62.375 | 1.03 | schematic: data->Z 140.2 ps > target 140.2 ps at typ |
| 0.75 0.6 0.4 0.15 0.13 0.35 1.0 2 3 1 2 | 13 | 135.29/198.09 | 67.343 | 1.033 |  |
| 0.75 0.6 0.4 0.15 0.18 0.35 1.0 2 3 1 2 | 13 | 131.61/193.67 | 66.21 | 1.0299 |  |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.5 3 3 1 2 | 15 | 143.22/214.04 | 63.476 | 1.0334 | schematic: CLK->Z 143.2 ps > target 140.2 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 3 3 1 2 | 15 | 130.23/193.15 | 66.495 | 1.0371 |  |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.75 1 3 1 2 | 13 | 177.89/267.81 | 57.922 | 1.0108 | schematic: CLK->Z 177.9 ps > target 140.2 ps at typ |
| 0.65 0.65 0.35 0.15 0.48 0.3 0.75 1 3 1 2 | 13 | 178.09/268.12 | 57.927 | 1.0123 | schematic: CLK->Z 178.1 ps > target 140.2 ps at typ |
| 0.65 0.65 0.45 0.15 0.48 0.3 0.75 1 3 1 2 | 13 | 178.76/269.34 | 58.379 | 1.0235 | schematic: CLK->Z 178.8 ps > target 140.2 ps at typ |
| 0.75 0.65 0.45 0.15 0.48 0.3 0.75 1 3 1 2 | 13 | 178.79/268.38 | 59.431 | 1.0155 | schematic: CLK->Z 178.8 ps > target 140.2 ps at typ |
| 0.75 0.65 0.4 0.15 0.13 0.35 1.0 1 3 1 2 | 12 | 161.28/238.64 | 62.553 | 1.0218 | schematic: CLK->Z 161.3 ps > target 140.2 ps at typ |
| 0.75 0.65 0.4 0.25 0.13 0.35 1.0 1 3 1 2 | 12 | 164.32/245.21 | 63.575 | 1.0278 | schematic: CLK->Z 164.3 ps > target 140.2 ps at typ |
| 0.75 0.65 0.45 0.15 0.48 0.4 0.75 1 3 1 2 | 13 | 180.71/271.36 | 59.992 | 1.0189 | schematic: CLK->Z 180.7 ps > target 140.2 ps at typ |
| 0.65 0.65 0.35 0.15 0.38 0.6 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.35 0.15 0.48 0.6 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.45 0.15 0.48 0.6 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.65 0.45 0.15 0.48 0.6 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.65 0.4 0.15 0.13 0.7 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.65 0.4 0.25 0.13 0.7 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.65 0.45 0.15 0.48 0.8 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.65 2 3 1 2 | 14 | 143.2/213.93 | 61.65 | 1.026 | schematic: CLK->Z 143.2 ps > target 140.2 ps at typ |
| 0.65 0.65 0.35 0.15 0.48 0.3 0.65 2 3 1 2 | 14 | 143.17/213.92 | 61.698 | 1.027 | schematic: CLK->Z 143.2 ps > target 140.2 ps at typ |
| 0.65 0.65 0.45 0.15 0.48 0.3 0.65 2 3 1 2 | 14 | 143.85/215.14 | 62.181 | 1.0375 | schematic: CLK->Z 143.9 ps > target 140.2 ps at typ |
| 0.75 0.65 0.45 0.15 0.48 0.3 0.65 2 3 1 2 | 14 | 143.12/212.91 | 63.22 | 1.0299 | schematic: CLK->Z 143.1 ps > target 140.2 ps at typ |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.7 2 3 1 2 | 14 | 139.56/208.11 | 62.041 | 1.0268 | schematic: data->Z 140.6 ps > target 140.2 ps at typ |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.75 2 3 1 2 | 14 | 137.01/204.0 | 62.517 | 1.027 |  |
| 0.65 0.65 0.35 0.15 0.33 0.3 0.75 2 3 1 2 | 14 | 136.66/203.5 | 62.45 | 1.0272 |  |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 11 | 147.99/225.37 | 59.137 | 1.0572 | schematic: CLK->Z 148.0 ps > target 140.2 ps at typ |
| 0.95 0.65 0.35 0.15 0.38 0.3 0.75 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.75 2 3 1 2 | 14 | 136.14/202.64 | 62.182 | 1.0207 | schematic: precharge 315.8 ps > target 297.6 ps at typ |
| 0.55 0.65 0.35 0.15 0.38 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.75 2 3 1 2 | 14 | 136.49/203.27 | 62.436 | 1.0276 |  |
| 0.6 0.65 0.35 0.15 0.38 0.3 0.75 2 3 1 2 | 14 | 137.24/205.09 | 61.924 | 1.0322 |  |
| 0.75 0.65 0.35 0.15 0.38 0.3 0.75 2 3 1 2 | 14 | 135.62/200.83 | 63.465 | 1.0182 | schematic: precharge 302.8 ps > target 297.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.38 0.3 0.75 2 3 1 2 | 14 | 135.97/201.88 | 62.95 | 1.023 |  |
| 0.65 0.65 0.4 0.15 0.38 0.3 0.75 2 3 1 2 | 14 | 136.83/203.88 | 62.683 | 1.0331 |  |
| 0.65 0.65 0.45 0.15 0.38 0.3 0.75 2 3 1 2 | 14 | 137.15/204.47 | 62.926 | 1.0373 |  |
| 0.75 0.65 0.45 0.15 0.38 0.3 0.75 2 3 1 2 | 14 | 136.23/201.92 | 63.957 | 1.03 |  |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.75 2 3 2 2 | 14 | 138.17/206.3 | 63.609 | 1.0455 |  |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.75 2 3 2 2 | 14 | 138.8/207.38 | 64.05 | 1.0493 |  |
| 0.65 0.65 0.35 0.2 0.38 0.3 0.75 2 3 1 2 | 14 | 138.42/206.56 | 63.157 | 1.0289 |  |
| 0.65 0.65 0.35 0.25 0.38 0.3 0.75 2 3 1 2 | 14 | 140.5/209.96 | 63.916 | 1.0303 | schematic: CLK->Z 140.5 ps > target 140.2 ps at typ |
| 0.65 0.65 0.35 0.15 0.43 0.3 0.75 2 3 1 2 | 14 | 136.43/203.19 | 62.454 | 1.0281 |  |
| 0.65 0.65 0.35 0.15 0.48 0.3 0.75 2 3 1 1 | 11 | 147.39/224.48 | 59.158 | 1.059 | schematic: CLK->Z 147.4 ps > target 140.2 ps at typ |
| 0.95 0.65 0.35 0.15 0.48 0.3 0.75 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.65 0.45 0.15 0.48 0.3 0.75 2 3 1 1 | 11 | 148.5/226.47 | 59.637 | 1.0634 | schematic: CLK->Z 148.5 ps > target 140.2 ps at typ |
| 0.75 0.65 0.45 0.15 0.48 0.3 0.75 2 3 1 1 | 11 | 143.97/218.19 | 60.137 | 1.06 | schematic: CLK->Z 144.0 ps > target 140.2 ps at typ |
| 0.95 0.65 0.45 0.15 0.48 0.3 0.75 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.55 0.65 0.35 0.15 0.48 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.35 0.15 0.48 0.3 0.75 2 3 1 2 | 14 | 136.44/203.22 | 62.494 | 1.0285 |  |
| 0.75 0.65 0.35 0.15 0.48 0.3 0.75 2 3 1 2 | 14 | 135.63/200.87 | 63.527 | 1.0186 | schematic: precharge 303.0 ps > target 297.6 ps at typ |
| 0.55 0.65 0.45 0.15 0.48 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.45 0.15 0.48 0.3 0.75 2 3 1 2 | 14 | 137.11/204.44 | 62.985 | 1.039 |  |
| 0.75 0.65 0.45 0.15 0.48 0.3 0.75 2 3 1 2 | 14 | 136.24/201.97 | 64.02 | 1.0314 |  |
| 0.85 0.65 0.45 0.15 0.48 0.3 0.75 2 3 1 2 | 14 | 135.95/200.61 | 65.059 | 1.0235 | schematic: data-input capacitance 3.84 fF > target 3.698 fF at typ |
| 0.65 0.65 0.55 0.15 0.48 0.3 0.75 2 3 1 2 | 14 | 137.74/205.59 | 63.453 | 1.0455 |  |
| 0.75 0.65 0.55 0.15 0.48 0.3 0.75 2 3 1 2 | 14 | 136.82/203.01 | 64.491 | 1.0394 |  |
| 0.65 0.65 0.3 0.15 0.48 0.3 0.75 2 3 2 2 | 14 | 138.13/206.27 | 63.668 | 1.0477 |  |
| 0.75 0.65 0.3 0.15 0.48 0.3 0.75 2 3 2 2 | 14 | 137.16/203.62 | 64.709 | 1.042 |  |
| 0.65 0.65 0.35 0.15 0.48 0.3 0.75 2 3 2 2 | 14 | 138.75/207.36 | 64.11 | 1.0518 |  |
| 0.65 0.65 0.45 0.15 0.48 0.3 0.75 2 3 2 2 | 14 | 139.97/209.48 | 64.967 | 1.0577 |  |
| 0.75 0.65 0.45 0.15 0.48 0.3 0.75 2 3 2 2 | 14 | 138.8/206.5 | 66.015 | 1.0534 |  |
| 0.65 0.65 0.35 0.25 0.48 0.3 0.75 2 3 1 2 | 14 | 140.62/210.03 | 64.087 | 1.0312 | schematic: CLK->Z 140.6 ps > target 140.2 ps at typ |
| 0.65 0.65 0.45 0.25 0.48 0.3 0.75 2 3 1 2 | 14 | 141.29/211.23 | 64.58 | 1.0395 | schematic: CLK->Z 141.3 ps > target 140.2 ps at typ |
| 0.75 0.65 0.45 0.25 0.48 0.3 0.75 2 3 1 2 | 14 | 140.08/208.14 | 65.605 | 1.0328 |  |
| 0.65 0.65 0.35 0.15 0.58 0.3 0.75 2 3 1 2 | 14 | 136.6/203.48 | 62.616 | 1.0292 |  |
| 0.65 0.65 0.45 0.15 0.58 0.3 0.75 2 3 1 2 | 14 | 137.27/204.71 | 63.108 | 1.0403 |  |
| 0.75 0.65 0.45 0.15 0.58 0.3 0.75 2 3 1 2 | 14 | 136.43/202.28 | 64.146 | 1.0326 |  |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.8 2 3 1 2 | 14 | 133.9/199.2 | 62.834 | 1.0284 |  |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.85 2 3 1 2 | 14 | 131.7/195.77 | 63.234 | 1.0291 |  |
| 0.65 0.65 0.35 0.15 0.48 0.3 0.85 2 3 1 2 | 14 | 131.62/195.68 | 63.299 | 1.0299 |  |
| 0.65 0.65 0.45 0.15 0.48 0.3 0.85 2 3 1 2 | 14 | 132.29/196.89 | 63.798 | 1.0404 |  |
| 0.75 0.65 0.45 0.15 0.48 0.3 0.85 2 3 1 2 | 14 | 131.27/194.18 | 64.83 | 1.0328 |  |
| 0.65 0.65 0.35 0.15 0.38 0.35 0.75 2 3 1 2 | 14 | 137.98/205.61 | 62.972 | 1.0295 |  |
| 0.75 0.65 0.4 0.15 0.13 0.35 0.9 2 3 1 2 | 13 | 136.11/199.83 | 67.162 | 1.0318 |  |
| 0.75 0.65 0.4 0.25 0.13 0.35 0.9 2 3 1 2 | 13 | 138.62/205.37 | 68.096 | 1.0355 |  |
| 0.75 0.65 0.4 0.15 0.13 0.35 1.0 2 3 1 1 | 10 | 152.28/227.78 | 64.726 | 1.0562 | schematic: CLK->Z 152.3 ps > target 140.2 ps at typ |
| 0.95 0.65 0.4 0.15 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.65 0.3 0.15 0.13 0.35 1.0 2 3 1 2 | 13 | 132.23/193.81 | 67.405 | 1.0272 | schematic: precharge 339.6 ps > target 297.6 ps at typ |
| 0.65 0.65 0.4 0.15 0.13 0.35 1.0 2 3 1 2 | 13 | 135.37/199.74 | 66.971 | 1.0388 |  |
| 0.75 0.65 0.4 0.15 0.13 0.35 1.0 2 3 1 2 | 13 | 132.81/194.81 | 67.902 | 1.0328 |  |
| 0.85 0.65 0.4 0.15 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.65 0.5 0.15 0.13 0.35 1.0 2 3 1 2 | 13 | 133.39/195.8 | 68.394 | 1.0369 |  |
| 0.75 0.65 0.3 0.15 0.13 0.35 1.0 2 3 2 2 | 13 | 134.03/196.89 | 68.866 | 1.0397 |  |
| 0.75 0.65 0.4 0.15 0.13 0.35 1.0 2 3 2 2 | 13 | 135.13/198.77 | 69.776 | 1.0437 |  |
| 0.75 0.65 0.4 0.25 0.13 0.35 1.0 2 3 1 1 | 10 | 157.6/240.7 | 65.847 | 1.0578 | schematic: CLK->Z 157.6 ps > target 140.2 ps at typ |
| 0.95 0.65 0.4 0.25 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.65 0.3 0.25 0.13 0.35 1.0 2 3 1 2 | 13 | 134.67/199.2 | 68.324 | 1.032 | schematic: precharge 341.7 ps > target 297.6 ps at typ |
| 0.65 0.65 0.4 0.25 0.13 0.35 1.0 2 3 1 2 | 13 | 138.17/206.12 | 67.921 | 1.0418 | schematic: data->Z 140.6 ps > target 140.2 ps at typ |
| 0.75 0.65 0.4 0.25 0.13 0.35 1.0 2 3 1 2 | 13 | 135.26/200.2 | 68.823 | 1.0363 |  |
| 0.85 0.65 0.4 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.65 0.5 0.25 0.13 0.35 1.0 2 3 1 2 | 13 | 135.84/201.19 | 69.317 | 1.0396 |  |
| 0.75 0.65 0.3 0.25 0.13 0.35 1.0 2 3 2 2 | 13 | 136.47/202.29 | 69.792 | 1.0418 |  |
| 0.75 0.65 0.4 0.25 0.13 0.35 1.0 2 3 2 2 | 13 | 137.57/204.19 | 70.706 | 1.045 |  |
| 0.75 0.65 0.4 0.35 0.13 0.35 1.0 2 3 1 2 | 13 | 141.23/210.32 | 70.908 | 1.0416 | schematic: CLK->Z 141.2 ps > target 140.2 ps at typ |
| 0.75 0.65 0.4 0.15 0.23 0.35 1.0 2 3 1 2 | 14 | 128.12/189.03 | 66.449 | 1.0291 |  |
| 0.75 0.65 0.4 0.25 0.23 0.35 1.0 2 3 1 2 | 14 | 131.22/194.56 | 67.697 | 1.0318 |  |
| 0.75 0.65 0.4 0.15 0.13 0.35 1.1 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.65 0.4 0.25 0.13 0.35 1.1 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.65 0.45 0.15 0.48 0.4 0.65 2 3 1 2 | 14 | 146.02/217.4 | 64.288 | 1.0335 | schematic: CLK->Z 146.0 ps > target 140.2 ps at typ |
| 0.65 0.65 0.35 0.15 0.38 0.4 0.75 2 3 1 2 | 14 | 139.48/207.92 | 63.506 | 1.0313 | schematic: data->Z 140.7 ps > target 140.2 ps at typ |
| 0.75 0.65 0.45 0.15 0.38 0.4 0.75 2 3 1 2 | 14 | 138.98/206.2 | 65.027 | 1.0335 |  |
| 0.75 0.65 0.45 0.15 0.48 0.4 0.75 2 3 1 1 | 11 | 148.08/224.63 | 61.203 | 1.0622 | schematic: CLK->Z 148.1 ps > target 140.2 ps at typ |
| 0.95 0.65 0.45 0.15 0.48 0.4 0.75 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.65 0.35 0.15 0.48 0.4 0.75 2 3 1 2 | 14 | 139.4/207.82 | 63.555 | 1.032 | schematic: data->Z 140.5 ps > target 140.2 ps at typ |
| 0.75 0.65 0.35 0.15 0.48 0.4 0.75 2 3 1 2 | 14 | 138.35/205.1 | 64.589 | 1.0225 |  |
| 0.65 0.65 0.45 0.15 0.48 0.4 0.75 2 3 1 2 | 14 | 140.08/209.06 | 64.047 | 1.0421 | schematic: data->Z 140.9 ps > target 140.2 ps at typ |
| 0.75 0.65 0.45 0.15 0.48 0.4 0.75 2 3 1 2 | 14 | 138.97/206.21 | 65.082 | 1.0348 |  |
| 0.85 0.65 0.45 0.15 0.48 0.4 0.75 2 3 1 2 | 14 | 138.5/204.56 | 66.121 | 1.0271 | schematic: data-input capacitance 3.84 fF > target 3.698 fF at typ |
| 0.75 0.65 0.55 0.15 0.48 0.4 0.75 2 3 1 2 | 14 | 139.56/207.26 | 65.555 | 1.0424 |  |
| 0.75 0.65 0.3 0.15 0.48 0.4 0.75 2 3 2 2 | 14 | 139.9/207.87 | 65.773 | 1.0449 |  |
| 0.75 0.65 0.45 0.15 0.48 0.4 0.75 2 3 2 2 | 14 | 141.55/210.77 | 67.086 | 1.0558 | schematic: CLK->Z 141.5 ps > target 140.2 ps at typ |
| 0.75 0.65 0.45 0.25 0.48 0.4 0.75 2 3 1 2 | 14 | 142.81/212.42 | 66.67 | 1.0359 | schematic: CLK->Z 142.8 ps > target 140.2 ps at typ |
| 0.75 0.65 0.45 0.15 0.58 0.4 0.75 2 3 1 2 | 14 | 139.15/206.5 | 65.201 | 1.0357 |  |
| 0.75 0.65 0.45 0.15 0.48 0.4 0.85 2 3 1 2 | 14 | 133.88/198.22 | 65.887 | 1.0359 |  |
| 0.75 0.65 0.4 0.15 0.13 0.45 1.0 2 3 1 2 | 13 | 135.51/198.99 | 69.025 | 1.035 |  |
| 0.75 0.65 0.4 0.25 0.13 0.45 1.0 2 3 1 2 | 13 | 137.97/204.51 | 69.956 | 1.0381 |  |
| 0.75 0.65 0.45 0.15 0.48 0.5 0.75 2 3 1 2 | 14 | 141.65/210.38 | 66.131 | 1.0376 | schematic: CLK->Z 141.7 ps > target 140.2 ps at typ |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.5 3 3 1 2 | 15 | 141.15/211.27 | 64.073 | 1.033 | schematic: CLK->Z 141.2 ps > target 140.2 ps at typ |
| 0.65 0.65 0.35 0.15 0.48 0.3 0.5 3 3 1 2 | 15 | 141.05/211.13 | 64.116 | 1.0336 | schematic: CLK->Z 141.0 ps > target 140.2 ps at typ |
| 0.65 0.65 0.45 0.15 0.48 0.3 0.5 3 3 1 2 | 15 | 141.72/212.37 | 64.608 | 1.0435 | schematic: CLK->Z 141.7 ps > target 140.2 ps at typ |
| 0.75 0.65 0.45 0.15 0.48 0.3 0.5 3 3 1 2 | 15 | 140.49/209.3 | 65.643 | 1.0363 | schematic: CLK->Z 140.5 ps > target 140.2 ps at typ |
| 0.75 0.65 0.4 0.15 0.13 0.3 0.65 3 3 1 2 | 14 | 136.42/200.57 | 68.886 | 1.0349 |  |
| 0.75 0.65 0.4 0.25 0.13 0.3 0.65 3 3 1 2 | 14 | 138.93/206.19 | 69.822 | 1.0379 |  |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.75 3 3 1 2 | 15 | 128.06/190.27 | 67.087 | 1.0368 |  |
| 0.65 0.65 0.35 0.15 0.48 0.3 0.75 3 3 1 2 | 15 | 127.9/190.03 | 67.15 | 1.0371 |  |
| 0.65 0.65 0.45 0.15 0.48 0.3 0.75 3 3 1 2 | 15 | 128.58/191.26 | 67.657 | 1.0469 |  |
| 0.75 0.65 0.45 0.15 0.48 0.3 0.75 3 3 1 2 | 15 | 126.81/187.29 | 68.681 | 1.0398 |  |
| 0.75 0.65 0.4 0.15 0.13 0.35 1.0 3 3 1 2 | 14 | 129.38/189.84 | 73.807 | 1.0403 |  |
| 0.75 0.65 0.4 0.25 0.13 0.35 1.0 3 3 1 2 | 14 | 131.68/195.09 | 74.707 | 1.0424 |  |
| 0.75 0.65 0.45 0.15 0.48 0.4 0.75 3 3 1 2 | 15 | 130.33/192.76 | 70.234 | 1.0428 |  |
| 0.65 0.7 0.35 0.15 0.38 0.3 0.75 2 3 1 2 | 14 | 134.71/200.94 | 63.035 | 1.0272 |  |
| 0.75 0.75 0.4 0.25 0.13 0.35 1.0 1 3 1 2 | 12 | 160.33/239.93 | 64.704 | 1.0275 | schematic: CLK->Z 160.3 ps > target 140.2 ps at typ |
| 0.75 0.75 0.6 0.25 0.13 0.35 1.0 1 3 1 2 | 12 | 161.43/241.84 | 65.614 | 1.0323 | schematic: CLK->Z 161.4 ps > target 140.2 ps at typ |
| 0.75 0.75 0.8 0.25 0.13 0.35 1.0 1 3 1 2 | 12 | 162.5/243.66 | 66.479 | 1.0351 | schematic: CLK->Z 162.5 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 1 3 1 2 | 12 | 163.57/245.46 | 67.324 | 1.0372 | schematic: CLK->Z 163.6 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 1 3 1 1 | 9 | 220.59/339.24 | 57.803 | 1.0473 | schematic: CLK->Z 220.6 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 1 3 1 2 | 13 | 214.87/326.8 | 61.736 | 1.0224 | schematic: CLK->Z 214.9 ps > target 140.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 1 3 1 2 | 13 | 177.32/266.82 | 61.368 | 1.0139 | schematic: CLK->Z 177.3 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 1 3 1 2 | 13 | 178.42/268.76 | 62.242 | 1.0255 | schematic: CLK->Z 178.4 ps > target 140.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 1 3 1 2 | 13 | 177.39/267.03 | 61.201 | 1.0179 | schematic: CLK->Z 177.4 ps > target 140.2 ps at typ |
| 0.75 0.75 0.4 0.25 0.13 0.7 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.6 0.25 0.13 0.7 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.8 0.25 0.13 0.7 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.7 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.1 1 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.1 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.28 0.8 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.48 0.8 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.75 2 3 1 2 | 14 | 133.1/198.88 | 63.635 | 1.0268 |  |
| 0.65 0.75 0.35 0.15 0.48 0.3 0.75 2 3 1 2 | 14 | 133.08/198.86 | 63.698 | 1.0275 |  |
| 0.65 0.75 0.45 0.15 0.48 0.3 0.75 2 3 1 2 | 14 | 133.74/200.06 | 64.192 | 1.0383 |  |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.75 2 3 1 2 | 14 | 132.7/197.34 | 65.23 | 1.0306 |  |
| 0.75 0.75 0.4 0.25 0.13 0.35 0.8 2 3 1 2 | 13 | 138.96/206.78 | 68.53 | 1.0344 | schematic: data->Z 141.3 ps > target 140.2 ps at typ |
| 0.75 0.75 0.6 0.25 0.13 0.35 0.8 2 3 1 2 | 13 | 140.07/208.69 | 69.488 | 1.0398 | schematic: data->Z 142.1 ps > target 140.2 ps at typ |
| 0.75 0.75 0.8 0.25 0.13 0.35 0.8 2 3 1 2 | 13 | 141.14/210.53 | 70.39 | 1.0428 | schematic: CLK->Z 141.1 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.35 0.8 2 3 1 2 | 13 | 142.19/212.32 | 71.259 | 1.045 | schematic: CLK->Z 142.2 ps > target 140.2 ps at typ |
| 0.75 0.75 0.4 0.25 0.13 0.35 0.9 2 3 1 2 | 13 | 134.42/199.73 | 69.22 | 1.0352 |  |
| 0.75 0.75 0.4 0.15 0.13 0.35 1.0 2 3 1 2 | 13 | 128.72/189.45 | 69.04 | 1.0324 |  |
| 0.75 0.75 0.4 0.25 0.13 0.35 1.0 2 3 1 1 | 10 | 153.78/235.44 | 66.964 | 1.0577 | schematic: CLK->Z 153.8 ps > target 140.2 ps at typ |
| 0.95 0.75 0.4 0.25 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.6 0.25 0.13 0.35 1.0 2 3 1 1 | 10 | 155.82/238.94 | 67.953 | 1.0597 | schematic: CLK->Z 155.8 ps > target 140.2 ps at typ |
| 0.95 0.75 0.6 0.25 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.8 0.25 0.13 0.35 1.0 2 3 1 1 | 10 | 157.82/242.36 | 68.878 | 1.0611 | schematic: CLK->Z 157.8 ps > target 140.2 ps at typ |
| 0.95 0.75 0.8 0.25 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 2 3 1 1 | 10 | 159.81/245.74 | 69.771 | 1.0623 | schematic: CLK->Z 159.8 ps > target 140.2 ps at typ |
| 0.95 0.75 1.0 0.25 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.25 0.13 0.35 1.0 2 3 1 2 | 13 | 130.46/193.56 | 69.445 | 1.0318 | schematic: precharge 345.7 ps > target 297.6 ps at typ |
| 0.55 0.75 0.4 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.4 0.25 0.13 0.35 1.0 2 3 1 2 | 13 | 134.06/200.6 | 69.042 | 1.0416 |  |
| 0.75 0.75 0.4 0.25 0.13 0.35 1.0 2 3 1 2 | 13 | 131.04/194.53 | 69.946 | 1.036 |  |
| 0.85 0.75 0.4 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.75 0.4 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.35 1.0 2 3 1 2 | 13 | 131.59/195.49 | 70.443 | 1.0393 |  |
| 0.55 0.75 0.6 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.6 0.25 0.13 0.35 1.0 2 3 1 2 | 13 | 132.13/196.42 | 70.925 | 1.0416 |  |
| 0.95 0.75 0.6 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.55 0.75 0.8 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.8 0.25 0.13 0.35 1.0 2 3 1 2 | 13 | 133.19/198.24 | 71.847 | 1.0447 |  |
| 0.95 0.75 0.8 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.55 0.75 1.0 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 2 3 1 2 | 13 | 134.25/200.04 | 72.73 | 1.0469 |  |
| 0.95 0.75 1.0 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.25 0.13 0.35 1.0 2 3 2 2 | 13 | 132.2/196.55 | 70.919 | 1.0415 |  |
| 0.75 0.75 0.4 0.25 0.13 0.35 1.0 2 3 2 2 | 13 | 133.26/198.38 | 71.837 | 1.0447 |  |
| 0.75 0.75 0.5 0.25 0.13 0.35 1.0 2 3 2 2 | 13 | 134.32/200.17 | 72.719 | 1.047 |  |
| 0.75 0.75 0.6 0.25 0.13 0.35 1.0 2 3 2 2 | 13 | 135.37/201.93 | 73.583 | 1.0489 |  |
| 0.75 0.75 0.8 0.25 0.13 0.35 1.0 2 3 2 2 | 13 | 137.42/205.42 | 75.27 | 1.0521 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 2 3 2 2 | 13 | 139.48/208.88 | 76.983 | 1.055 |  |
| 0.75 0.75 0.4 0.35 0.13 0.35 1.0 2 3 1 2 | 13 | 136.62/203.95 | 71.982 | 1.0414 |  |
| 0.75 0.75 0.4 0.45 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.45 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.75 0.6 0.45 0.13 0.35 1.0 2 3 1 2 | 13 | 144.44/217.23 | 75.34 | 1.0489 | schematic: CLK->Z 144.4 ps > target 140.2 ps at typ |
| 0.75 0.75 0.8 0.45 0.13 0.35 1.0 2 3 1 2 | 13 | 145.56/219.17 | 76.284 | 1.0505 | schematic: CLK->Z 145.6 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.45 0.13 0.35 1.0 2 3 1 2 | 13 | 146.68/221.08 | 77.189 | 1.0516 | schematic: CLK->Z 146.7 ps > target 140.2 ps at typ |
| 0.75 0.75 0.4 0.25 0.23 0.35 1.0 2 3 1 2 | 14 | 127.31/189.33 | 68.866 | 1.0313 |  |
| 0.75 0.75 0.4 0.25 0.33 0.35 1.0 2 3 1 2 | 14 | 126.65/188.16 | 68.809 | 1.031 |  |
| 0.75 0.75 0.6 0.25 0.33 0.35 1.0 2 3 1 2 | 14 | 127.76/190.13 | 69.789 | 1.0425 |  |
| 0.75 0.75 0.8 0.25 0.33 0.35 1.0 2 3 1 2 | 14 | 128.82/191.98 | 70.707 | 1.0485 |  |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.0 2 3 1 2 | 14 | 129.86/193.76 | 71.583 | 1.0527 |  |
| 0.75 0.75 0.4 0.25 0.13 0.35 1.1 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.4 0.25 0.13 0.35 1.2 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.6 0.25 0.13 0.35 1.2 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.8 0.25 0.13 0.35 1.2 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.2 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.35 2 3 1 1 | 11 | 202.09/313.8 | 60.52 | 1.0573 | schematic: CLK->Z 202.1 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.35 2 3 1 2 | 14 | 192.8/295.57 | 64.412 | 1.0353 | schematic: CLK->Z 192.8 ps > target 140.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 3 1 1 | 11 | 162.45/248.07 | 60.971 | 1.0551 | schematic: CLK->Z 162.5 ps > target 140.2 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 1 | 11 | 178.16/275.57 | 60.937 | 1.066 | schematic: CLK->Z 178.2 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 1 | 11 | 164.34/251.35 | 61.859 | 1.0602 | schematic: CLK->Z 164.3 ps > target 140.2 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.55 2 3 1 1 | 11 | 166.19/254.52 | 62.716 | 1.064 | schematic: CLK->Z 166.2 ps > target 140.2 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.55 2 3 2 1 | 11 | 164.93/252.37 | 62.06 | 1.0612 | schematic: CLK->Z 164.9 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 3 2 1 | 11 | 170.41/261.73 | 64.613 | 1.07 | schematic: CLK->Z 170.4 ps > target 140.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 3 1 2 | 14 | 152.82/229.25 | 64.814 | 1.0282 | schematic: CLK->Z 152.8 ps > target 140.2 ps at typ |
| 0.4 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 2 | 14 | 153.93/231.2 | 65.72 | 1.0391 | schematic: CLK->Z 153.9 ps > target 140.2 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.55 2 3 1 2 | 14 | 155.0/233.04 | 66.58 | 1.0454 | schematic: CLK->Z 155.0 ps > target 140.2 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.55 2 3 2 2 | 14 | 154.27/231.79 | 65.922 | 1.0408 | schematic: CLK->Z 154.3 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 3 2 2 | 14 | 157.37/237.13 | 68.434 | 1.0548 | schematic: CLK->Z 157.4 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.55 2 3 1 1 | 11 | 179.6/278.23 | 65.356 | 1.0585 | schematic: CLK->Z 179.6 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.55 2 3 1 2 | 14 | 162.4/245.36 | 68.848 | 1.0395 | schematic: CLK->Z 162.4 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.55 2 3 1 1 | 11 | 162.58/248.87 | 61.676 | 1.0658 | schematic: CLK->Z 162.6 ps > target 140.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.55 2 3 1 2 | 14 | 152.55/228.93 | 64.723 | 1.0313 | schematic: CLK->Z 152.5 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.55 2 3 1 2 | 14 | 153.66/230.93 | 65.631 | 1.0444 | schematic: CLK->Z 153.7 ps > target 140.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.65 2 3 1 2 | 14 | 142.45/212.73 | 65.5 | 1.0327 | schematic: CLK->Z 142.4 ps > target 140.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 3 1 1 | 11 | 146.93/223.39 | 62.508 | 1.0576 | schematic: CLK->Z 146.9 ps > target 140.2 ps at typ |
| 0.95 0.75 0.45 0.15 0.28 0.4 0.75 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 3 1 1 | 11 | 148.81/226.66 | 63.421 | 1.0626 | schematic: CLK->Z 148.8 ps > target 140.2 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.75 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.55 0.75 0.45 0.15 0.28 0.4 0.75 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 3 1 2 | 14 | 135.74/201.94 | 66.311 | 1.0313 |  |
| 0.95 0.75 0.45 0.15 0.28 0.4 0.75 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.75 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 3 1 2 | 14 | 136.84/203.89 | 67.242 | 1.0422 |  |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.75 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.75 2 3 1 2 | 14 | 137.88/205.73 | 68.121 | 1.0484 |  |
| 0.75 0.75 0.3 0.15 0.28 0.4 0.75 2 3 2 2 | 14 | 136.63/203.52 | 67.003 | 1.0399 |  |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.75 2 3 2 2 | 14 | 137.16/204.47 | 67.451 | 1.0439 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 3 2 2 | 14 | 138.2/206.29 | 68.32 | 1.0496 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 3 2 2 | 14 | 140.26/209.79 | 69.997 | 1.0574 | schematic: CLK->Z 140.3 ps > target 140.2 ps at typ |
| 0.75 0.75 0.45 0.35 0.28 0.4 0.75 2 3 1 2 | 14 | 143.0/214.14 | 69.207 | 1.0351 | schematic: CLK->Z 143.0 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.75 2 3 1 2 | 14 | 144.11/216.07 | 70.146 | 1.0419 | schematic: CLK->Z 144.1 ps > target 140.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.4 0.75 2 3 1 2 | 14 | 135.36/201.44 | 66.233 | 1.0328 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 2 3 1 1 | 11 | 145.21/220.89 | 62.393 | 1.0618 | schematic: CLK->Z 145.2 ps > target 140.2 ps at typ |
| 0.95 0.75 0.45 0.15 0.48 0.4 0.75 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.35 0.15 0.48 0.4 0.75 2 3 1 2 | 14 | 134.78/200.41 | 65.797 | 1.0215 |  |
| 0.55 0.75 0.45 0.15 0.48 0.4 0.75 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.45 0.15 0.48 0.4 0.75 2 3 1 2 | 14 | 136.64/204.57 | 65.253 | 1.0414 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 2 3 1 2 | 14 | 135.38/201.49 | 66.293 | 1.034 |  |
| 0.85 0.75 0.45 0.15 0.48 0.4 0.75 2 3 1 2 | 14 | 134.76/199.6 | 67.335 | 1.0262 | schematic: data-input capacitance 3.84 fF > target 3.698 fF at typ |
| 0.95 0.75 0.45 0.15 0.48 0.4 0.75 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.55 0.15 0.48 0.4 0.75 2 3 1 2 | 14 | 135.94/202.5 | 66.768 | 1.0418 |  |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.75 2 3 1 2 | 14 | 136.48/203.47 | 67.226 | 1.0471 |  |
| 0.75 0.75 0.3 0.15 0.48 0.4 0.75 2 3 2 2 | 14 | 136.27/203.09 | 66.986 | 1.0443 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 2 3 2 2 | 14 | 137.85/205.9 | 68.303 | 1.0554 |  |
| 0.75 0.75 0.45 0.25 0.48 0.4 0.75 2 3 1 2 | 14 | 139.1/207.5 | 67.872 | 1.0353 | schematic: data->Z 140.2 ps > target 140.2 ps at typ |
| 0.75 0.75 0.45 0.35 0.48 0.4 0.75 2 3 1 2 | 14 | 142.95/213.63 | 69.493 | 1.0368 | schematic: CLK->Z 143.0 ps > target 140.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.58 0.4 0.75 2 3 1 2 | 14 | 135.57/201.79 | 66.415 | 1.0349 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.85 2 3 1 2 | 14 | 130.26/193.45 | 67.096 | 1.0352 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.95 2 3 1 2 | 14 | 126.88/188.11 | 67.886 | 1.034 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 2 3 1 2 | 14 | 127.97/190.06 | 68.84 | 1.0449 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.95 2 3 1 2 | 14 | 126.46/187.55 | 67.905 | 1.0362 |  |
| 0.75 0.75 0.4 0.25 0.13 0.45 1.0 2 3 1 2 | 13 | 133.67/198.69 | 71.079 | 1.0378 |  |
| 0.75 0.75 0.45 0.15 0.48 0.5 0.75 2 3 1 2 | 14 | 137.98/205.55 | 67.341 | 1.0368 |  |
| 0.75 0.75 1.0 0.25 0.13 0.5 1.2 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.4 0.25 0.13 0.55 1.0 2 3 1 2 | 13 | 136.27/202.79 | 72.199 | 1.0395 |  |
| 0.75 0.75 0.6 0.25 0.13 0.55 1.0 2 3 1 2 | 13 | 137.37/204.71 | 73.167 | 1.0451 |  |
| 0.75 0.75 0.8 0.25 0.13 0.55 1.0 2 3 1 2 | 13 | 138.44/206.55 | 74.091 | 1.0483 | schematic: data->Z 140.2 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 2 3 1 2 | 13 | 139.5/208.34 | 74.979 | 1.0505 | schematic: data->Z 141.0 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.55 2 3 1 1 | 11 | 173.33/265.47 | 64.045 | 1.0647 | schematic: CLK->Z 173.3 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.55 2 3 1 2 | 14 | 159.94/240.59 | 67.884 | 1.0453 | schematic: CLK->Z 159.9 ps > target 140.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.6 0.75 2 3 1 2 | 14 | 141.05/210.2 | 68.437 | 1.0373 | schematic: CLK->Z 141.0 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.75 2 3 1 2 | 14 | 142.14/212.17 | 69.371 | 1.0476 | schematic: CLK->Z 142.1 ps > target 140.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.6 0.75 2 3 1 2 | 14 | 140.57/209.56 | 68.379 | 1.0393 | schematic: CLK->Z 140.6 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.35 3 3 1 1 | 12 | 169.7/262.16 | 62.266 | 1.0612 | schematic: CLK->Z 169.7 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.35 3 3 1 2 | 15 | 158.53/240.75 | 66.122 | 1.0405 | schematic: CLK->Z 158.5 ps > target 140.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.5 3 3 1 2 | 15 | 137.26/205.04 | 66.884 | 1.0331 |  |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.5 3 3 1 2 | 15 | 138.36/207.0 | 67.817 | 1.0438 |  |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.5 3 3 1 2 | 15 | 136.84/204.5 | 66.853 | 1.0356 |  |
| 0.75 0.75 0.4 0.25 0.13 0.3 0.65 3 3 1 2 | 14 | 134.62/200.35 | 70.945 | 1.0376 |  |
| 0.75 0.75 0.6 0.25 0.13 0.3 0.65 3 3 1 2 | 14 | 135.72/202.26 | 71.918 | 1.0433 |  |
| 0.75 0.75 0.8 0.25 0.13 0.3 0.65 3 3 1 2 | 14 | 136.79/204.1 | 72.839 | 1.0464 |  |
| 0.75 0.75 1.0 0.25 0.13 0.3 0.65 3 3 1 2 | 14 | 137.84/205.9 | 73.722 | 1.0486 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 0.8 3 3 1 2 | 14 | 134.16/200.13 | 76.289 | 1.0517 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 3 3 1 1 | 11 | 163.05/252.54 | 75.818 | 1.067 | schematic: CLK->Z 163.0 ps > target 140.2 ps at typ |
| 0.95 0.75 1.0 0.25 0.13 0.35 1.0 3 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.4 0.25 0.13 0.35 1.0 3 3 1 2 | 14 | 127.18/188.94 | 75.824 | 1.0422 | schematic: precharge 299.6 ps > target 297.6 ps at typ |
| 0.75 0.75 0.6 0.25 0.13 0.35 1.0 3 3 1 2 | 14 | 128.27/190.83 | 76.803 | 1.0482 |  |
| 0.75 0.75 0.8 0.25 0.13 0.35 1.0 3 3 1 2 | 14 | 129.33/192.64 | 77.761 | 1.0515 |  |
| 0.55 0.75 1.0 0.25 0.13 0.35 1.0 3 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 3 3 1 2 | 14 | 130.37/194.42 | 78.681 | 1.0538 |  |
| 0.95 0.75 1.0 0.25 0.13 0.35 1.0 3 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.35 1.0 3 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.35 1.0 3 3 2 2 | 14 | 130.43/194.55 | 78.673 | 1.0538 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 3 3 2 2 | 14 | 135.45/203.12 | 82.97 | 1.0614 |  |
| 0.75 0.75 1.0 0.45 0.13 0.35 1.0 3 3 1 2 | 14 | 142.23/215.09 | 82.91 | 1.0556 | schematic: CLK->Z 142.2 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.0 3 3 1 2 | 15 | 125.66/187.44 | 77.588 | 1.0603 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.2 3 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 3 3 1 1 | 12 | 153.86/235.15 | 66.212 | 1.0669 | schematic: CLK->Z 153.9 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 3 3 1 2 | 15 | 138.19/206.49 | 70.002 | 1.0484 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 3 3 1 2 | 15 | 127.05/188.44 | 71.434 | 1.0407 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 3 3 1 2 | 15 | 128.15/190.41 | 72.399 | 1.0512 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 3 3 1 2 | 15 | 126.47/187.61 | 71.434 | 1.0422 |  |
| 0.75 0.75 1.0 0.25 0.13 0.45 1.2 3 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 3 3 1 2 | 14 | 137.19/205.29 | 81.884 | 1.0575 |  |
| 0.75 0.75 1.0 0.25 0.13 0.3 0.75 4 3 1 2 | 16 | 132.23/197.44 | 79.533 | 1.0549 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 0.8 4 3 1 2 | 16 | 133.74/199.93 | 81.409 | 1.0567 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 4 3 1 1 | 12 | 171.77/267.78 | 81.888 | 1.0703 | schematic: CLK->Z 171.8 ps > target 140.2 ps at typ |
| 0.95 0.75 1.0 0.25 0.13 0.35 1.0 4 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.8 0.25 0.13 0.35 1.0 4 3 1 2 | 16 | 131.31/196.29 | 83.697 | 1.0564 |  |
| 0.55 0.75 1.0 0.25 0.13 0.35 1.0 4 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 4 3 1 2 | 16 | 132.31/198.05 | 84.632 | 1.0588 |  |
| 0.95 0.75 1.0 0.25 0.13 0.35 1.0 4 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.35 1.0 4 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.35 1.0 4 3 2 2 | 16 | 132.37/198.17 | 84.625 | 1.0588 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 4 3 2 2 | 16 | 137.23/206.62 | 88.981 | 1.0659 |  |
| 0.75 0.75 1.0 0.45 0.13 0.35 1.0 4 3 1 2 | 16 | 144.18/219.21 | 88.801 | 1.0589 | schematic: CLK->Z 144.2 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.0 4 3 1 2 | 16 | 127.28/190.33 | 83.525 | 1.0648 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.2 4 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.45 1.2 4 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 4 3 1 2 | 16 | 140.66/211.4 | 88.763 | 1.0622 | schematic: CLK->Z 140.7 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.7 1.2 4 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 4 3 1 2 | 16 | 148.92/224.61 | 92.865 | 1.0648 | schematic: CLK->Z 148.9 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.2 4 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.3 0.8 5 3 1 2 | 17 | 133.5/199.98 | 85.193 | 1.0593 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 0.8 5 3 1 2 | 17 | 136.14/204.2 | 86.497 | 1.0604 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 5 3 1 1 | 13 | 182.39/285.74 | 88.005 | 1.0726 | schematic: CLK->Z 182.4 ps > target 140.2 ps at typ |
| 0.95 0.75 1.0 0.25 0.13 0.35 1.0 5 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.8 0.25 0.13 0.35 1.0 5 3 1 2 | 17 | 135.39/203.31 | 89.605 | 1.0599 |  |
| 0.55 0.75 1.0 0.25 0.13 0.35 1.0 5 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 5 3 1 2 | 17 | 136.38/205.06 | 90.534 | 1.0624 |  |
| 0.95 0.75 1.0 0.25 0.13 0.35 1.0 5 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.35 1.0 5 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.35 1.0 5 3 2 2 | 17 | 136.43/205.17 | 90.526 | 1.0623 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 5 3 2 2 | 17 | 141.18/213.52 | 94.949 | 1.0691 | schematic: CLK->Z 141.2 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.45 0.13 0.35 1.0 5 3 1 2 | 17 | 148.5/226.98 | 94.734 | 1.0615 | schematic: CLK->Z 148.5 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.0 5 3 1 2 | 17 | 131.0/196.6 | 89.374 | 1.0677 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.2 5 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.55 0.8 5 3 1 2 | 17 | 146.53/220.84 | 91.636 | 1.0641 | schematic: CLK->Z 146.5 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 5 3 1 1 | 13 | 200.49/314.61 | 93.571 | 1.0745 | schematic: CLK->Z 200.5 ps > target 140.2 ps at typ |
| 0.95 0.75 1.0 0.25 0.13 0.55 1.0 5 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.8 0.25 0.13 0.55 1.0 5 3 1 2 | 17 | 145.25/219.08 | 94.758 | 1.0631 | schematic: CLK->Z 145.2 ps > target 140.2 ps at typ |
| 0.55 0.75 1.0 0.25 0.13 0.55 1.0 5 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 5 3 1 2 | 17 | 146.24/220.85 | 95.639 | 1.0655 | schematic: CLK->Z 146.2 ps > target 140.2 ps at typ |
| 0.95 0.75 1.0 0.25 0.13 0.55 1.0 5 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.55 1.0 5 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.55 1.0 5 3 2 2 | 17 | 146.3/220.95 | 95.628 | 1.0654 | schematic: CLK->Z 146.3 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 5 3 2 2 | 17 | 151.08/229.38 | 100.014 | 1.0718 | schematic: CLK->Z 151.1 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.45 0.13 0.55 1.0 5 3 1 2 | 17 | 159.31/244.58 | 100.081 | 1.0641 | schematic: CLK->Z 159.3 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.55 1.0 5 3 1 2 | 17 | 140.24/211.3 | 94.289 | 1.0701 | schematic: CLK->Z 140.2 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.2 5 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.75 0.8 5 3 1 2 | 17 | 156.87/237.35 | 96.785 | 1.0668 | schematic: CLK->Z 156.9 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 3 1 1 | 13 | 218.86/343.75 | 99.333 | 1.0758 | schematic: CLK->Z 218.9 ps > target 140.2 ps at typ |
| 0.95 0.75 1.0 0.25 0.13 0.75 1.0 5 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.8 0.25 0.13 0.75 1.0 5 3 1 2 | 17 | 155.1/234.78 | 99.977 | 1.0655 | schematic: CLK->Z 155.1 ps > target 140.2 ps at typ |
| 0.55 0.75 1.0 0.25 0.13 0.75 1.0 5 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 3 1 2 | 17 | 156.11/236.58 | 100.787 | 1.0678 | schematic: CLK->Z 156.1 ps > target 140.2 ps at typ |
| 0.95 0.75 1.0 0.25 0.13 0.75 1.0 5 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.75 1.0 5 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.75 1.0 5 3 2 2 | 17 | 156.16/236.68 | 100.772 | 1.0677 | schematic: CLK->Z 156.2 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 3 2 2 | 17 | 160.98/245.21 | 105.119 | 1.0736 | schematic: CLK->Z 161.0 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.45 0.13 0.75 1.0 5 3 1 2 | 17 | 170.2/262.21 | 105.607 | 1.0662 | schematic: CLK->Z 170.2 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.75 1.0 5 3 1 2 | 17 | 149.46/225.95 | 99.236 | 1.0717 | schematic: CLK->Z 149.5 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.2 5 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.0 5 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.3 0.85 6 3 1 2 | 18 | 137.11/206.3 | 91.234 | 1.0627 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 6 3 1 2 | 18 | 141.41/213.6 | 96.43 | 1.065 | schematic: CLK->Z 141.4 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.45 0.85 6 3 1 2 | 18 | 145.99/220.51 | 95.834 | 1.0655 | schematic: CLK->Z 146.0 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 6 3 1 2 | 18 | 152.84/231.82 | 102.558 | 1.0678 | schematic: CLK->Z 152.8 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.6 0.85 6 3 1 2 | 18 | 154.84/234.64 | 100.449 | 1.0676 | schematic: CLK->Z 154.8 ps > target 140.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 6 3 1 2 | 18 | 164.31/250.07 | 108.876 | 1.0698 | schematic: CLK->Z 164.3 ps > target 140.2 ps at typ |
| 0.75 0.85 0.4 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.45 0.15 0.48 0.4 0.75 2 3 1 2 | 14 | 132.45/197.73 | 67.504 | 1.0332 |  |
| 0.75 0.95 0.4 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.6 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.8 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.55 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.55 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.45 0.15 0.28 0.4 0.75 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.75 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.45 0.15 0.48 0.4 0.75 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 1.0 0.25 0.13 0.35 1.0 3 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.35 1.0 4 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.35 1.0 5 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.55 1.0 5 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.75 1.0 5 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.3 0.4 0.15 0.18 0.3 1.0 2 5 1 2 | 16 | 135.89/200.7 | 64.583 | 1.0288 |  |
| 0.7 0.3 0.4 0.15 0.18 0.3 1.0 2 5 1 2 | 16 | 136.49/202.13 | 64.086 | 1.0323 |  |
| 0.75 0.3 0.4 0.15 0.18 0.35 1.0 2 5 1 2 | 16 | 137.27/202.87 | 65.133 | 1.0304 |  |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.75 2 5 1 2 | 16 | 140.19/209.14 | 61.714 | 1.0281 |  |
| 0.75 0.35 0.4 0.15 0.13 0.35 1.0 2 5 1 2 | 16 | 137.21/201.78 | 67.244 | 1.033 |  |
| 0.75 0.35 0.4 0.15 0.18 0.35 1.0 2 5 1 2 | 16 | 133.44/197.19 | 66.099 | 1.0299 |  |
| 0.65 0.4 0.35 0.15 0.38 0.3 0.75 2 5 1 2 | 16 | 137.3/205.09 | 62.712 | 1.0273 |  |
| 0.65 0.4 0.35 0.15 0.48 0.3 0.75 2 5 1 2 | 16 | 137.25/205.04 | 62.77 | 1.0282 |  |
| 0.65 0.4 0.45 0.15 0.48 0.3 0.75 2 5 1 2 | 16 | 137.91/206.26 | 63.262 | 1.0388 |  |
| 0.75 0.4 0.45 0.15 0.48 0.3 0.75 2 5 1 2 | 16 | 137.03/203.78 | 64.299 | 1.0311 |  |
| 0.75 0.4 0.4 0.15 0.13 0.35 1.0 2 5 1 2 | 16 | 133.61/196.69 | 68.183 | 1.0327 |  |
| 0.75 0.4 0.4 0.25 0.13 0.35 1.0 2 5 1 2 | 16 | 136.05/202.11 | 69.104 | 1.0362 |  |
| 0.75 0.4 0.45 0.15 0.48 0.4 0.75 2 5 1 2 | 16 | 139.77/208.02 | 65.362 | 1.0345 |  |
| 0.75 0.45 0.4 0.15 0.18 0.3 1.0 2 5 1 2 | 16 | 125.94/186.47 | 67.5 | 1.0274 | schematic: precharge 298.5 ps > target 297.6 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.3 1.0 2 5 1 2 | 16 | 126.74/188.23 | 67.0 | 1.0309 |  |
| 0.75 0.45 0.4 0.25 0.13 0.35 1.0 2 5 1 2 | 16 | 132.85/197.63 | 70.044 | 1.0359 |  |
| 0.75 0.45 0.6 0.25 0.13 0.35 1.0 2 5 1 2 | 16 | 133.97/199.54 | 71.021 | 1.0415 |  |
| 0.75 0.45 0.8 0.25 0.13 0.35 1.0 2 5 1 2 | 16 | 135.04/201.38 | 71.942 | 1.0447 |  |
| 0.75 0.45 1.0 0.25 0.13 0.35 1.0 2 5 1 2 | 16 | 136.1/203.18 | 72.824 | 1.0469 |  |
| 0.75 0.45 0.65 0.15 0.28 0.4 0.55 2 5 1 1 | 13 | 166.01/254.07 | 61.935 | 1.0602 | schematic: CLK->Z 166.0 ps > target 140.2 ps at typ |
| 0.75 0.45 0.65 0.15 0.28 0.4 0.55 2 5 1 2 | 16 | 155.65/234.06 | 65.798 | 1.039 | schematic: CLK->Z 155.7 ps > target 140.2 ps at typ |
| 0.75 0.45 0.45 0.15 0.28 0.4 0.75 2 5 1 2 | 16 | 137.45/204.82 | 66.39 | 1.0312 |  |
| 0.75 0.45 0.65 0.15 0.28 0.4 0.75 2 5 1 2 | 16 | 138.56/206.78 | 67.321 | 1.0422 |  |
| 0.75 0.45 0.45 0.15 0.48 0.4 0.75 2 5 1 2 | 16 | 137.07/204.33 | 66.37 | 1.0338 |  |
| 0.75 0.45 1.0 0.25 0.13 0.35 1.0 3 5 1 2 | 17 | 132.26/197.72 | 78.779 | 1.0538 |  |
| 0.75 0.45 1.0 0.25 0.13 0.35 1.0 4 5 1 2 | 18 | 134.26/201.51 | 84.725 | 1.0588 |  |
| 0.75 0.45 1.0 0.25 0.13 0.35 1.0 5 5 1 2 | 19 | 138.37/208.67 | 90.624 | 1.0623 |  |
| 0.75 0.45 1.0 0.25 0.13 0.55 1.0 5 5 1 2 | 19 | 148.31/224.66 | 95.724 | 1.0654 | schematic: CLK->Z 148.3 ps > target 140.2 ps at typ |
| 0.75 0.45 1.0 0.25 0.13 0.75 1.0 5 5 1 2 | 19 | 158.26/240.59 | 100.877 | 1.0677 | schematic: CLK->Z 158.3 ps > target 140.2 ps at typ |
| 0.75 0.5 0.4 0.15 0.18 0.3 1.0 2 5 1 2 | 16 | 123.46/183.14 | 68.483 | 1.027 | schematic: precharge 301.2 ps > target 297.6 ps at typ |
| 0.75 0.5 0.4 0.15 0.18 0.35 1.0 2 5 1 2 | 16 | 124.73/185.1 | 69.031 | 1.0285 |  |
| 0.75 0.55 0.4 0.15 0.13 0.35 1.0 2 5 1 2 | 16 | 125.58/185.91 | 71.059 | 1.0317 |  |
| 0.75 0.55 0.4 0.15 0.18 0.35 1.0 2 5 1 2 | 16 | 122.55/182.23 | 70.018 | 1.0281 |  |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 2 5 1 2 | 16 | 129.03/194.07 | 66.703 | 1.0245 | schematic: precharge 303.3 ps > target 297.6 ps at typ |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.75 2 5 1 2 | 16 | 127.54/192.17 | 67.695 | 1.0238 | schematic: precharge 306.1 ps > target 297.6 ps at typ |
| 0.65 0.65 0.35 0.15 0.48 0.3 0.75 2 5 1 2 | 16 | 127.57/192.21 | 67.765 | 1.0243 | schematic: precharge 306.4 ps > target 297.6 ps at typ |
| 0.65 0.65 0.45 0.15 0.48 0.3 0.75 2 5 1 2 | 16 | 128.19/193.36 | 68.274 | 1.0357 |  |
| 0.75 0.65 0.45 0.15 0.48 0.3 0.75 2 5 1 2 | 16 | 126.79/190.16 | 69.327 | 1.0277 |  |
| 0.75 0.65 0.4 0.15 0.13 0.35 1.0 2 5 1 2 | 16 | 121.81/181.06 | 73.007 | 1.0312 | schematic: precharge 300.8 ps > target 297.6 ps at typ |
| 0.75 0.65 0.4 0.25 0.13 0.35 1.0 2 5 1 2 | 16 | 123.89/185.64 | 73.886 | 1.035 | schematic: precharge 302.6 ps > target 297.6 ps at typ |
| 0.75 0.65 0.45 0.15 0.48 0.4 0.75 2 5 1 2 | 16 | 129.34/194.13 | 70.394 | 1.0312 |  |
| 0.75 0.75 0.4 0.25 0.13 0.35 1.0 2 5 1 2 | 16 | 120.86/181.74 | 75.832 | 1.0346 | schematic: precharge 307.6 ps > target 297.6 ps at typ |
| 0.75 0.75 0.6 0.25 0.13 0.35 1.0 2 5 1 2 | 16 | 121.87/183.51 | 76.836 | 1.0404 |  |
| 0.75 0.75 0.8 0.25 0.13 0.35 1.0 2 5 1 2 | 16 | 122.85/185.22 | 77.778 | 1.0436 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 2 5 1 2 | 16 | 123.81/186.87 | 78.678 | 1.0459 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 5 1 1 | 13 | 157.62/243.14 | 67.853 | 1.0587 | schematic: CLK->Z 157.6 ps > target 140.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 5 1 2 | 16 | 145.12/220.32 | 71.818 | 1.0365 | schematic: CLK->Z 145.1 ps > target 140.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 5 1 2 | 16 | 126.85/190.96 | 72.382 | 1.028 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 5 1 2 | 16 | 127.85/192.79 | 73.342 | 1.0398 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 2 5 1 2 | 16 | 126.68/190.73 | 72.395 | 1.03 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 3 5 1 2 | 17 | 119.31/180.19 | 84.595 | 1.0529 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 4 5 1 2 | 18 | 120.7/182.77 | 90.552 | 1.0579 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 5 5 1 2 | 19 | 124.22/188.72 | 96.484 | 1.0616 |  |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 5 5 1 2 | 19 | 133.28/203.11 | 101.613 | 1.0648 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 5 1 2 | 19 | 142.27/217.42 | 106.758 | 1.0672 | schematic: CLK->Z 142.3 ps > target 140.2 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.3 1.0 2 1 1 2 | 11 | 194.76/289.54 | 60.368 | 1.0343 | schematic: CLK->Z 194.8 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 1.0 2 1 1 2 | 11 | 204.29/305.07 | 62.047 | 1.0425 | schematic: CLK->Z 204.3 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.5 1.0 2 1 1 2 | 11 | 204.29/304.89 | 62.543 | 1.0394 | schematic: CLK->Z 204.3 ps > target 129.44 ps at typ |
| 0.7 0.95 0.4 0.15 0.18 0.3 1.0 2 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.95 0.4 0.15 0.18 0.5 1.0 2 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.95 0.4 0.15 0.18 0.5 1.0 2 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.35 0.4 0.15 0.18 0.5 1.0 2 3 1 2 | 13 | 154.86/228.64 | 64.505 | 1.0384 | schematic: CLK->Z 154.9 ps > target 129.44 ps at typ |
| 0.65 0.4 0.4 0.15 0.18 0.5 1.0 2 3 1 2 | 13 | 150.91/223.16 | 64.577 | 1.0414 | schematic: CLK->Z 150.9 ps > target 129.44 ps at typ |
| 0.7 0.4 0.4 0.15 0.18 0.5 1.0 2 3 1 2 | 13 | 149.93/221.04 | 65.069 | 1.0382 | schematic: CLK->Z 149.9 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.3 1.0 1 3 1 2 | 12 | 166.81/247.29 | 58.013 | 1.0182 | schematic: CLK->Z 166.8 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 1.0 1 3 1 2 | 12 | 171.02/254.33 | 58.67 | 1.0266 | schematic: CLK->Z 171.0 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.5 1.0 1 3 1 2 | 12 | 170.69/253.31 | 59.175 | 1.023 | schematic: CLK->Z 170.7 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.6 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.4 0.15 0.18 0.95 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.45 0.4 0.15 0.18 0.95 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.45 0.4 0.15 0.18 0.3 0.8 2 3 1 2 | 13 | 146.95/216.5 | 61.894 | 1.03 | schematic: CLK->Z 146.9 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.3 1.0 2 3 1 1 | 10 | 154.08/231.96 | 60.173 | 1.0568 | schematic: CLK->Z 154.1 ps > target 129.44 ps at typ |
| 0.95 0.45 0.4 0.15 0.18 0.3 1.0 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.5 0.45 0.4 0.15 0.18 0.3 1.0 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.7 0.45 0.4 0.15 0.18 0.3 1.0 2 3 1 2 | 13 | 139.85/205.57 | 63.454 | 1.0326 | schematic: CLK->Z 139.9 ps > target 129.44 ps at typ |
| 0.9 0.45 0.4 0.15 0.18 0.3 1.0 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.45 0.6 0.15 0.18 0.3 1.0 2 3 1 2 | 13 | 141.17/207.87 | 64.413 | 1.0416 | schematic: CLK->Z 141.2 ps > target 129.44 ps at typ |
| 0.7 0.45 0.3 0.15 0.18 0.3 1.0 2 3 2 2 | 13 | 141.25/208.02 | 64.409 | 1.0415 | schematic: CLK->Z 141.3 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.3 1.0 2 3 2 2 | 13 | 142.52/210.25 | 65.304 | 1.0466 | schematic: CLK->Z 142.5 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.35 0.18 0.3 1.0 2 3 1 2 | 13 | 149.02/222.32 | 66.387 | 1.0396 | schematic: CLK->Z 149.0 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.38 0.3 1.0 2 3 1 2 | 14 | 136.84/201.47 | 62.844 | 1.0341 | schematic: CLK->Z 136.8 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.3 1.2 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.45 0.4 0.15 0.18 0.4 1.0 2 3 1 2 | 13 | 142.81/210.24 | 64.551 | 1.0354 | schematic: CLK->Z 142.8 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.45 1.0 2 3 1 2 | 13 | 145.28/214.69 | 64.604 | 1.04 | schematic: CLK->Z 145.3 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.45 1.0 2 3 1 2 | 13 | 144.28/212.54 | 65.093 | 1.0367 | schematic: CLK->Z 144.3 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.5 0.8 2 3 1 2 | 13 | 153.27/226.44 | 64.102 | 1.0359 | schematic: CLK->Z 153.3 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.5 0.9 2 3 1 2 | 13 | 148.94/219.73 | 64.858 | 1.037 | schematic: CLK->Z 148.9 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 0.95 2 3 1 2 | 13 | 148.24/219.29 | 64.753 | 1.0407 | schematic: CLK->Z 148.2 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.5 0.95 2 3 1 2 | 13 | 147.22/217.1 | 65.243 | 1.0375 | schematic: CLK->Z 147.2 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.15 0.13 0.5 1.0 2 3 1 2 | 13 | 152.2/223.87 | 66.464 | 1.0425 | schematic: CLK->Z 152.2 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.13 0.5 1.0 2 3 1 2 | 13 | 150.7/221.02 | 66.923 | 1.0397 | schematic: CLK->Z 150.7 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 1.0 2 3 1 1 | 10 | 167.71/254.36 | 62.174 | 1.0618 | schematic: CLK->Z 167.7 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.5 1.0 2 3 1 1 | 10 | 163.37/246.77 | 62.355 | 1.0604 | schematic: CLK->Z 163.4 ps > target 129.44 ps at typ |
| 0.95 0.45 0.4 0.15 0.18 0.5 1.0 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.45 0.3 0.15 0.18 0.5 1.0 2 3 1 2 | 13 | 145.05/213.62 | 65.15 | 1.0302 | schematic: CLK->Z 145.0 ps > target 129.44 ps at typ |
| 0.65 0.45 0.35 0.15 0.18 0.5 1.0 2 3 1 2 | 13 | 146.44/216.45 | 64.899 | 1.0379 | schematic: CLK->Z 146.4 ps > target 129.44 ps at typ |
| 0.7 0.45 0.35 0.15 0.18 0.5 1.0 2 3 1 2 | 13 | 145.4/214.23 | 65.39 | 1.0344 | schematic: CLK->Z 145.4 ps > target 129.44 ps at typ |
| 0.5 0.45 0.4 0.15 0.18 0.5 1.0 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.4 0.15 0.18 0.5 1.0 2 3 1 2 | 13 | 146.8/217.1 | 65.143 | 1.0411 | schematic: CLK->Z 146.8 ps > target 129.44 ps at typ |
| 0.6 0.45 0.4 0.15 0.18 0.5 1.0 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.45 0.4 0.15 0.18 0.5 1.0 2 3 1 2 | 13 | 144.97/213.12 | 66.128 | 1.0347 | schematic: CLK->Z 145.0 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.5 1.0 2 3 1 2 | 13 | 145.74/214.84 | 65.633 | 1.0379 | schematic: CLK->Z 145.7 ps > target 129.44 ps at typ |
| 0.8 0.45 0.4 0.15 0.18 0.5 1.0 2 3 1 2 | 13 | 144.43/211.83 | 66.63 | 1.0314 | schematic: CLK->Z 144.4 ps > target 129.44 ps at typ |
| 0.9 0.45 0.4 0.15 0.18 0.5 1.0 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.45 0.15 0.18 0.5 1.0 2 3 1 2 | 13 | 147.16/217.72 | 65.386 | 1.0437 | schematic: CLK->Z 147.2 ps > target 129.44 ps at typ |
| 0.7 0.45 0.45 0.15 0.18 0.5 1.0 2 3 1 2 | 13 | 146.08/215.45 | 65.876 | 1.0408 | schematic: CLK->Z 146.1 ps > target 129.44 ps at typ |
| 0.7 0.45 0.5 0.15 0.18 0.5 1.0 2 3 1 2 | 13 | 146.41/216.04 | 66.116 | 1.0431 | schematic: CLK->Z 146.4 ps > target 129.44 ps at typ |
| 0.7 0.45 0.6 0.15 0.18 0.5 1.0 2 3 1 2 | 13 | 147.06/217.19 | 66.585 | 1.0467 | schematic: CLK->Z 147.1 ps > target 129.44 ps at typ |
| 0.65 0.45 0.3 0.15 0.18 0.5 1.0 2 3 2 2 | 13 | 148.28/219.73 | 66.09 | 1.0489 | schematic: CLK->Z 148.3 ps > target 129.44 ps at typ |
| 0.7 0.45 0.3 0.15 0.18 0.5 1.0 2 3 2 2 | 13 | 147.14/217.33 | 66.58 | 1.0465 | schematic: CLK->Z 147.1 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 1.0 2 3 2 2 | 13 | 149.63/222.09 | 66.985 | 1.0534 | schematic: CLK->Z 149.6 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.5 1.0 2 3 2 2 | 13 | 148.42/219.59 | 67.477 | 1.0514 | schematic: CLK->Z 148.4 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.2 0.18 0.5 1.0 2 3 1 2 | 13 | 148.2/220.37 | 65.606 | 1.0418 | schematic: CLK->Z 148.2 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.2 0.18 0.5 1.0 2 3 1 2 | 13 | 147.06/217.88 | 66.091 | 1.0387 | schematic: CLK->Z 147.1 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.25 0.18 0.5 1.0 2 3 1 2 | 13 | 149.46/222.24 | 66.853 | 1.04 | schematic: CLK->Z 149.5 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.35 0.18 0.5 1.0 2 3 1 2 | 13 | 155.23/232.45 | 68.627 | 1.0429 | schematic: CLK->Z 155.2 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.15 0.23 0.5 1.0 2 3 1 2 | 14 | 144.97/214.57 | 64.727 | 1.0414 | schematic: CLK->Z 145.0 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.23 0.5 1.0 2 3 1 2 | 14 | 144.05/212.53 | 65.226 | 1.038 | schematic: CLK->Z 144.0 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.28 0.5 1.0 2 3 1 2 | 14 | 143.2/211.34 | 65.049 | 1.0385 | schematic: CLK->Z 143.2 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.38 0.5 1.0 2 3 1 2 | 14 | 142.46/210.28 | 64.952 | 1.0394 | schematic: CLK->Z 142.5 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 1.05 2 3 1 2 | 13 | 145.57/215.23 | 65.536 | 1.0416 | schematic: CLK->Z 145.6 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.5 1.05 2 3 1 2 | 13 | 144.46/212.9 | 66.025 | 1.0384 | schematic: CLK->Z 144.5 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.5 1.1 2 3 1 2 | 13 | 143.35/211.24 | 66.42 | 1.0388 | schematic: CLK->Z 143.3 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.5 1.2 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.4 0.15 0.18 0.55 1.0 2 3 1 2 | 13 | 148.31/219.5 | 65.679 | 1.0422 | schematic: CLK->Z 148.3 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.55 1.0 2 3 1 2 | 13 | 147.18/217.13 | 66.169 | 1.0391 | schematic: CLK->Z 147.2 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.6 1.0 2 3 1 2 | 13 | 148.62/219.41 | 66.702 | 1.0401 | schematic: CLK->Z 148.6 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.7 1.0 2 3 1 2 | 13 | 151.48/223.93 | 67.763 | 1.0421 | schematic: CLK->Z 151.5 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.3 0.65 3 3 1 2 | 15 | 145.16/214.07 | 64.939 | 1.0365 | schematic: CLK->Z 145.2 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.3 1.0 3 3 1 2 | 15 | 137.29/202.1 | 69.151 | 1.0411 | schematic: CLK->Z 137.3 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.35 0.65 3 3 1 2 | 15 | 148.46/219.88 | 65.262 | 1.0415 | schematic: CLK->Z 148.5 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.35 0.65 3 3 1 2 | 15 | 147.37/217.58 | 65.752 | 1.0383 | schematic: CLK->Z 147.4 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 1.0 3 3 1 2 | 15 | 146.79/217.86 | 71.796 | 1.0489 | schematic: CLK->Z 146.8 ps > target 129.44 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.5 1.0 3 3 1 2 | 15 | 145.02/214.41 | 72.294 | 1.046 | schematic: CLK->Z 145.0 ps > target 129.44 ps at typ |
| 0.65 0.5 0.4 0.15 0.18 0.5 1.0 2 3 1 2 | 13 | 143.3/212.08 | 65.71 | 1.0409 | schematic: CLK->Z 143.3 ps > target 129.44 ps at typ |
| 0.7 0.5 0.4 0.15 0.18 0.5 1.0 2 3 1 2 | 13 | 142.17/209.72 | 66.198 | 1.0377 | schematic: CLK->Z 142.2 ps > target 129.44 ps at typ |
| 0.7 0.55 0.4 0.15 0.18 0.5 1.0 2 3 1 2 | 13 | 139.11/205.43 | 66.77 | 1.0374 | schematic: CLK->Z 139.1 ps > target 129.44 ps at typ |
| 0.7 0.65 0.4 0.15 0.18 0.3 1.0 2 3 1 2 | 13 | 128.74/190.23 | 65.744 | 1.0316 | schematic: data->Z 129.6 ps > target 129.44 ps at typ |
| 0.7 0.65 0.4 0.15 0.18 0.5 1.0 2 3 1 2 | 13 | 134.13/198.64 | 67.924 | 1.037 | schematic: CLK->Z 134.1 ps > target 129.44 ps at typ |
| 0.65 0.75 0.4 0.15 0.18 0.5 1.0 2 3 1 2 | 13 | 131.59/196.2 | 68.603 | 1.0397 | schematic: CLK->Z 131.6 ps > target 129.44 ps at typ |
| 0.7 0.3 0.4 0.15 0.18 0.3 1.0 2 5 1 2 | 16 | 136.49/202.13 | 64.086 | 1.0323 | schematic: CLK->Z 136.5 ps > target 129.44 ps at typ |
| 0.65 0.3 0.4 0.15 0.18 0.5 1.0 2 5 1 2 | 16 | 143.33/213.51 | 65.778 | 1.0408 | schematic: CLK->Z 143.3 ps > target 129.44 ps at typ |
| 0.7 0.3 0.4 0.15 0.18 0.5 1.0 2 5 1 2 | 16 | 142.2/211.15 | 66.267 | 1.0376 | schematic: CLK->Z 142.2 ps > target 129.44 ps at typ |
| 0.65 0.4 0.4 0.15 0.18 0.5 1.0 2 5 1 2 | 16 | 136.21/203.11 | 67.716 | 1.04 | schematic: CLK->Z 136.2 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 1.0 1 5 1 2 | 15 | 158.96/238.78 | 62.241 | 1.0247 | schematic: CLK->Z 159.0 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.95 1.2 1 5 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.45 0.4 0.15 0.18 0.3 1.0 2 5 1 2 | 16 | 126.74/188.23 | 67.0 | 1.0309 | schematic: data-input capacitance 3.16 fF > target 2.7348 fF at typ |
| 0.65 0.45 0.4 0.15 0.18 0.45 1.0 2 5 1 2 | 16 | 131.98/197.0 | 68.149 | 1.0384 | schematic: CLK->Z 132.0 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 0.95 2 5 1 2 | 16 | 134.85/201.44 | 68.3 | 1.0392 | schematic: CLK->Z 134.8 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.15 0.13 0.5 1.0 2 5 1 2 | 16 | 137.53/204.37 | 69.887 | 1.0415 | schematic: CLK->Z 137.5 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 1.0 2 5 1 1 | 12 | 156.37/239.15 | 65.723 | 1.061 | schematic: CLK->Z 156.4 ps > target 129.44 ps at typ |
| 0.95 0.45 0.4 0.15 0.18 0.5 1.0 2 5 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.35 0.15 0.18 0.5 1.0 2 5 1 2 | 16 | 133.02/198.58 | 68.441 | 1.0364 | schematic: CLK->Z 133.0 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 1.0 2 5 1 2 | 16 | 133.34/199.16 | 68.69 | 1.0396 | schematic: CLK->Z 133.3 ps > target 129.44 ps at typ |
| 0.6 0.45 0.4 0.15 0.18 0.5 1.0 2 5 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.7 0.45 0.4 0.15 0.18 0.5 1.0 2 5 1 2 | 16 | 132.01/196.48 | 69.181 | 1.0364 | schematic: CLK->Z 132.0 ps > target 129.44 ps at typ |
| 0.65 0.45 0.45 0.15 0.18 0.5 1.0 2 5 1 2 | 16 | 133.66/199.72 | 68.937 | 1.0423 | schematic: CLK->Z 133.7 ps > target 129.44 ps at typ |
| 0.65 0.45 0.3 0.15 0.18 0.5 1.0 2 5 2 2 | 16 | 134.67/201.48 | 69.651 | 1.0477 | schematic: CLK->Z 134.7 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 1.0 2 5 2 2 | 16 | 135.87/203.57 | 70.562 | 1.0524 | schematic: CLK->Z 135.9 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.2 0.18 0.5 1.0 2 5 1 2 | 16 | 134.54/201.84 | 69.137 | 1.0405 | schematic: CLK->Z 134.5 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.15 0.23 0.5 1.0 2 5 1 2 | 16 | 131.94/197.22 | 68.318 | 1.0397 | schematic: CLK->Z 131.9 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 1.05 2 5 1 2 | 16 | 132.06/197.19 | 69.083 | 1.0401 | schematic: CLK->Z 132.1 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.55 1.0 2 5 1 2 | 16 | 134.72/201.3 | 69.229 | 1.0408 | schematic: CLK->Z 134.7 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.35 0.65 3 5 1 2 | 17 | 134.91/201.75 | 68.809 | 1.04 | schematic: CLK->Z 134.9 ps > target 129.44 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 1.0 3 5 1 2 | 17 | 132.13/197.69 | 75.409 | 1.0478 | schematic: CLK->Z 132.1 ps > target 129.44 ps at typ |
| 0.65 0.5 0.4 0.15 0.18 0.5 1.0 2 5 1 2 | 16 | 130.89/195.83 | 69.668 | 1.0393 | schematic: CLK->Z 130.9 ps > target 129.44 ps at typ |
| 0.65 0.6 0.35 0.15 0.23 0.3 0.75 2 1 1 2 | 11 | 178.42/262.57 | 57.509 | 1.0304 | schematic: CLK->Z 178.4 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.28 0.3 0.75 2 1 1 2 | 12 | 176.73/260.09 | 57.257 | 1.0307 | schematic: CLK->Z 176.7 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 2 1 1 2 | 12 | 175.15/257.75 | 57.081 | 1.0318 | schematic: CLK->Z 175.1 ps > target 129.15 ps at typ |
| 0.65 0.95 0.35 0.15 0.23 0.3 0.75 2 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.35 0.15 0.28 0.3 0.75 2 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.35 0.15 0.38 0.3 0.75 2 1 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.4 0.35 0.15 0.23 0.3 0.75 2 3 1 2 | 14 | 151.66/224.3 | 59.778 | 1.0288 | schematic: CLK->Z 151.7 ps > target 129.15 ps at typ |
| 0.65 0.4 0.35 0.15 0.38 0.3 0.75 2 3 1 2 | 14 | 149.92/221.86 | 59.471 | 1.0299 | schematic: CLK->Z 149.9 ps > target 129.15 ps at typ |
| 0.65 0.5 0.35 0.15 0.23 0.3 0.75 2 3 1 2 | 14 | 144.85/214.59 | 60.925 | 1.0281 | schematic: CLK->Z 144.9 ps > target 129.15 ps at typ |
| 0.65 0.5 0.35 0.15 0.28 0.3 0.75 2 3 1 2 | 14 | 144.04/213.47 | 60.745 | 1.0281 | schematic: CLK->Z 144.0 ps > target 129.15 ps at typ |
| 0.65 0.5 0.35 0.15 0.38 0.3 0.75 2 3 1 2 | 14 | 143.38/212.56 | 60.647 | 1.029 | schematic: CLK->Z 143.4 ps > target 129.15 ps at typ |
| 0.65 0.55 0.35 0.15 0.23 0.3 0.75 2 3 1 2 | 14 | 142.13/210.87 | 61.508 | 1.0278 | schematic: CLK->Z 142.1 ps > target 129.15 ps at typ |
| 0.65 0.55 0.35 0.15 0.28 0.3 0.75 2 3 1 2 | 14 | 141.38/209.83 | 61.333 | 1.0277 | schematic: CLK->Z 141.4 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.23 0.3 0.75 1 3 1 2 | 13 | 180.93/271.79 | 57.763 | 1.0117 | schematic: CLK->Z 180.9 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.28 0.3 0.75 1 3 1 2 | 13 | 180.18/270.79 | 57.506 | 1.0108 | schematic: CLK->Z 180.2 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 1 3 1 2 | 13 | 179.76/270.25 | 57.324 | 1.0113 | schematic: CLK->Z 179.8 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.23 0.6 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.6 0.35 0.15 0.28 0.6 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.6 0.35 0.15 0.38 0.6 1.2 1 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.6 0.35 0.15 0.23 0.3 0.55 2 3 1 2 | 14 | 156.17/233.83 | 60.623 | 1.024 | schematic: CLK->Z 156.2 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.55 2 3 1 2 | 14 | 154.85/232.04 | 60.285 | 1.0247 | schematic: CLK->Z 154.9 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.23 0.3 0.65 2 3 1 2 | 14 | 146.48/218.32 | 61.341 | 1.0258 | schematic: CLK->Z 146.5 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.28 0.3 0.65 2 3 1 2 | 14 | 145.75/217.31 | 61.155 | 1.0257 | schematic: CLK->Z 145.7 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.65 2 3 1 2 | 14 | 145.2/216.55 | 61.051 | 1.0265 | schematic: CLK->Z 145.2 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.23 0.3 0.7 2 3 1 2 | 14 | 142.83/212.52 | 61.714 | 1.0266 | schematic: CLK->Z 142.8 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.28 0.3 0.7 2 3 1 2 | 14 | 142.11/211.53 | 61.537 | 1.0265 | schematic: CLK->Z 142.1 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.13 0.3 0.75 2 3 1 2 | 13 | 145.87/215.21 | 63.78 | 1.0332 | schematic: CLK->Z 145.9 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.18 0.3 0.75 2 3 1 2 | 13 | 141.29/209.7 | 62.493 | 1.0286 | schematic: CLK->Z 141.3 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.23 0.3 0.75 2 3 1 1 | 10 | 153.22/232.76 | 58.943 | 1.0545 | schematic: CLK->Z 153.2 ps > target 129.15 ps at typ |
| 0.95 0.6 0.35 0.15 0.23 0.3 0.75 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.6 0.3 0.15 0.23 0.3 0.75 2 3 1 2 | 14 | 139.43/207.08 | 61.843 | 1.0223 | schematic: CLK->Z 139.4 ps > target 129.15 ps at typ |
| 0.45 0.6 0.35 0.15 0.23 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.55 0.6 0.35 0.15 0.23 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.6 0.35 0.15 0.23 0.3 0.75 2 3 1 2 | 14 | 139.78/207.69 | 62.094 | 1.0274 | schematic: CLK->Z 139.8 ps > target 129.15 ps at typ |
| 0.6 0.6 0.35 0.15 0.23 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.6 0.35 0.15 0.23 0.3 0.75 2 3 1 2 | 14 | 138.75/205.03 | 63.107 | 1.019 | schematic: CLK->Z 138.8 ps > target 129.15 ps at typ |
| 0.7 0.6 0.35 0.15 0.23 0.3 0.75 2 3 1 2 | 14 | 139.16/206.17 | 62.598 | 1.0233 | schematic: CLK->Z 139.2 ps > target 129.15 ps at typ |
| 0.85 0.6 0.35 0.15 0.23 0.3 0.75 2 3 1 2 | 14 | 138.38/203.58 | 64.132 | 1.0105 | schematic: CLK->Z 138.4 ps > target 129.15 ps at typ |
| 0.65 0.6 0.4 0.15 0.23 0.3 0.75 2 3 1 2 | 14 | 140.12/208.29 | 62.339 | 1.0315 | schematic: CLK->Z 140.1 ps > target 129.15 ps at typ |
| 0.65 0.6 0.45 0.15 0.23 0.3 0.75 2 3 1 2 | 14 | 140.45/208.88 | 62.58 | 1.0347 | schematic: CLK->Z 140.4 ps > target 129.15 ps at typ |
| 0.65 0.6 0.55 0.15 0.23 0.3 0.75 2 3 1 2 | 14 | 141.09/210.02 | 63.045 | 1.0395 | schematic: CLK->Z 141.1 ps > target 129.15 ps at typ |
| 0.65 0.6 0.3 0.15 0.23 0.3 0.75 2 3 2 2 | 14 | 141.49/210.71 | 63.263 | 1.0412 | schematic: CLK->Z 141.5 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.23 0.3 0.75 2 3 2 2 | 14 | 142.11/211.81 | 63.704 | 1.0443 | schematic: CLK->Z 142.1 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.2 0.23 0.3 0.75 2 3 1 2 | 14 | 141.47/210.94 | 62.679 | 1.0292 | schematic: CLK->Z 141.5 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.25 0.23 0.3 0.75 2 3 1 2 | 14 | 143.69/214.77 | 63.424 | 1.0312 | schematic: CLK->Z 143.7 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.35 0.23 0.3 0.75 2 3 1 2 | 14 | 148.67/223.19 | 65.064 | 1.0357 | schematic: CLK->Z 148.7 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.28 0.3 0.75 2 3 1 1 | 11 | 151.35/230.05 | 58.705 | 1.0554 | schematic: CLK->Z 151.4 ps > target 129.15 ps at typ |
| 0.95 0.6 0.35 0.15 0.28 0.3 0.75 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.6 0.3 0.15 0.28 0.3 0.75 2 3 1 2 | 14 | 138.7/206.08 | 61.672 | 1.0215 | schematic: CLK->Z 138.7 ps > target 129.15 ps at typ |
| 0.55 0.6 0.35 0.15 0.28 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.6 0.35 0.15 0.28 0.3 0.75 2 3 1 2 | 14 | 139.06/206.7 | 61.924 | 1.0273 | schematic: CLK->Z 139.1 ps > target 129.15 ps at typ |
| 0.6 0.6 0.35 0.15 0.28 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.6 0.35 0.15 0.28 0.3 0.75 2 3 1 2 | 14 | 138.15/204.22 | 62.945 | 1.0185 | schematic: CLK->Z 138.1 ps > target 129.15 ps at typ |
| 0.7 0.6 0.35 0.15 0.28 0.3 0.75 2 3 1 2 | 14 | 138.51/205.28 | 62.433 | 1.023 | schematic: CLK->Z 138.5 ps > target 129.15 ps at typ |
| 0.65 0.6 0.4 0.15 0.28 0.3 0.75 2 3 1 2 | 14 | 139.4/207.31 | 62.17 | 1.032 | schematic: CLK->Z 139.4 ps > target 129.15 ps at typ |
| 0.65 0.6 0.45 0.15 0.28 0.3 0.75 2 3 1 2 | 14 | 139.73/207.9 | 62.411 | 1.0356 | schematic: CLK->Z 139.7 ps > target 129.15 ps at typ |
| 0.65 0.6 0.3 0.15 0.28 0.3 0.75 2 3 2 2 | 14 | 140.78/209.75 | 63.094 | 1.0428 | schematic: CLK->Z 140.8 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.28 0.3 0.75 2 3 2 2 | 14 | 141.4/210.85 | 63.534 | 1.0462 | schematic: CLK->Z 141.4 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.2 0.28 0.3 0.75 2 3 1 2 | 14 | 140.9/210.02 | 62.572 | 1.0288 | schematic: CLK->Z 140.9 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.25 0.28 0.3 0.75 2 3 1 2 | 14 | 143.03/213.64 | 63.312 | 1.0305 | schematic: CLK->Z 143.0 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.33 0.3 0.75 2 3 1 2 | 14 | 138.68/206.19 | 61.854 | 1.0277 | schematic: CLK->Z 138.7 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 11 | 149.63/227.5 | 58.548 | 1.0575 | schematic: CLK->Z 149.6 ps > target 129.15 ps at typ |
| 0.95 0.6 0.35 0.15 0.38 0.3 0.75 2 3 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.45 0.6 0.35 0.15 0.38 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.55 0.6 0.35 0.15 0.38 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 2 3 1 2 | 14 | 138.49/205.93 | 61.838 | 1.0281 | schematic: CLK->Z 138.5 ps > target 129.15 ps at typ |
| 0.75 0.6 0.35 0.15 0.38 0.3 0.75 2 3 1 2 | 14 | 137.71/203.63 | 62.866 | 1.0187 | schematic: CLK->Z 137.7 ps > target 129.15 ps at typ |
| 0.85 0.6 0.35 0.15 0.38 0.3 0.75 2 3 1 2 | 14 | 137.52/202.43 | 63.898 | 1.0089 | schematic: CLK->Z 137.5 ps > target 129.15 ps at typ |
| 0.65 0.6 0.45 0.15 0.38 0.3 0.75 2 3 1 2 | 14 | 139.18/207.15 | 62.326 | 1.0377 | schematic: CLK->Z 139.2 ps > target 129.15 ps at typ |
| 0.65 0.6 0.55 0.15 0.38 0.3 0.75 2 3 1 2 | 14 | 139.83/208.3 | 62.792 | 1.0437 | schematic: CLK->Z 139.8 ps > target 129.15 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.75 2 3 2 2 | 14 | 140.22/209.0 | 63.008 | 1.0458 | schematic: CLK->Z 140.2 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 2 3 2 2 | 14 | 140.85/210.12 | 63.449 | 1.0496 | schematic: CLK->Z 140.9 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.25 0.38 0.3 0.75 2 3 1 2 | 14 | 142.58/212.75 | 63.325 | 1.0306 | schematic: CLK->Z 142.6 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.35 0.38 0.3 0.75 2 3 1 2 | 14 | 147.0/219.95 | 64.902 | 1.0336 | schematic: CLK->Z 147.0 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.43 0.3 0.75 2 3 1 2 | 14 | 138.42/205.84 | 61.855 | 1.0285 | schematic: CLK->Z 138.4 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.48 0.3 0.75 2 3 1 2 | 14 | 138.42/205.86 | 61.893 | 1.029 | schematic: CLK->Z 138.4 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.75 2 3 1 2 | 14 | 138.58/206.1 | 62.014 | 1.0297 | schematic: CLK->Z 138.6 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.23 0.3 0.8 2 3 1 2 | 14 | 137.19/203.64 | 62.479 | 1.0282 | schematic: CLK->Z 137.2 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.28 0.3 0.8 2 3 1 2 | 14 | 136.48/202.65 | 62.316 | 1.0281 | schematic: CLK->Z 136.5 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.23 0.3 0.85 2 3 1 2 | 14 | 135.0/200.23 | 62.87 | 1.0289 | schematic: CLK->Z 135.0 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.28 0.3 0.85 2 3 1 2 | 14 | 134.29/199.25 | 62.711 | 1.0289 | schematic: CLK->Z 134.3 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.85 2 3 1 2 | 14 | 133.72/198.45 | 62.637 | 1.0295 | schematic: CLK->Z 133.7 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.23 0.3 0.95 2 3 1 2 | 14 | 131.53/194.87 | 63.662 | 1.0303 | schematic: CLK->Z 131.5 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.95 2 3 1 2 | 14 | 130.25/193.07 | 63.446 | 1.0309 | schematic: CLK->Z 130.3 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.23 0.35 0.75 2 3 1 2 | 14 | 141.35/210.14 | 62.643 | 1.0293 | schematic: CLK->Z 141.3 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.28 0.35 0.75 2 3 1 2 | 14 | 140.61/209.11 | 62.468 | 1.0293 | schematic: CLK->Z 140.6 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.23 0.4 0.75 2 3 1 2 | 14 | 142.89/212.56 | 63.19 | 1.031 | schematic: CLK->Z 142.9 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.28 0.4 0.75 2 3 1 2 | 14 | 142.14/211.51 | 63.009 | 1.031 | schematic: CLK->Z 142.1 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.4 0.75 2 3 1 2 | 14 | 141.53/210.66 | 62.909 | 1.0317 | schematic: CLK->Z 141.5 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.23 0.5 0.75 2 3 1 2 | 14 | 145.96/217.36 | 64.273 | 1.0341 | schematic: CLK->Z 146.0 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.5 0.75 2 3 1 2 | 14 | 144.51/215.31 | 63.968 | 1.0348 | schematic: CLK->Z 144.5 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.23 0.3 0.5 3 3 1 2 | 15 | 144.67/216.09 | 63.773 | 1.0327 | schematic: CLK->Z 144.7 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.28 0.3 0.5 3 3 1 2 | 15 | 143.88/214.97 | 63.585 | 1.0327 | schematic: CLK->Z 143.9 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.5 3 3 1 2 | 15 | 143.22/214.04 | 63.476 | 1.0334 | schematic: CLK->Z 143.2 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.23 0.3 0.75 3 3 1 2 | 15 | 131.65/195.22 | 66.726 | 1.0367 | schematic: CLK->Z 131.7 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.28 0.3 0.75 3 3 1 2 | 15 | 130.9/194.13 | 66.569 | 1.0367 | schematic: CLK->Z 130.9 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 3 3 1 2 | 15 | 130.23/193.15 | 66.495 | 1.0371 | schematic: CLK->Z 130.2 ps > target 129.15 ps at typ |
| 0.65 0.65 0.35 0.15 0.23 0.3 0.75 2 3 1 2 | 14 | 137.69/204.94 | 62.683 | 1.0271 | schematic: CLK->Z 137.7 ps > target 129.15 ps at typ |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.75 2 3 1 2 | 14 | 137.01/204.0 | 62.517 | 1.027 | schematic: CLK->Z 137.0 ps > target 129.15 ps at typ |
| 0.65 0.7 0.35 0.15 0.23 0.3 0.75 2 3 1 2 | 14 | 135.86/202.53 | 63.275 | 1.0267 | schematic: CLK->Z 135.9 ps > target 129.15 ps at typ |
| 0.65 0.7 0.35 0.15 0.28 0.3 0.75 2 3 1 2 | 14 | 135.2/201.63 | 63.113 | 1.0266 | schematic: CLK->Z 135.2 ps > target 129.15 ps at typ |
| 0.65 0.7 0.35 0.15 0.38 0.3 0.75 2 3 1 2 | 14 | 134.71/200.94 | 63.035 | 1.0272 | schematic: CLK->Z 134.7 ps > target 129.15 ps at typ |
| 0.65 0.8 0.35 0.15 0.23 0.3 0.75 2 3 1 2 | 14 | 132.72/198.51 | 64.463 | 1.0261 | schematic: CLK->Z 132.7 ps > target 129.15 ps at typ |
| 0.65 0.8 0.35 0.15 0.38 0.3 0.75 2 3 1 2 | 14 | 131.67/197.04 | 64.235 | 1.0263 | schematic: CLK->Z 131.7 ps > target 129.15 ps at typ |
| 0.65 0.35 0.35 0.15 0.23 0.3 0.75 2 5 1 2 | 16 | 141.51/210.98 | 61.975 | 1.0274 | schematic: CLK->Z 141.5 ps > target 129.15 ps at typ |
| 0.65 0.35 0.35 0.15 0.28 0.3 0.75 2 5 1 2 | 16 | 140.77/209.96 | 61.803 | 1.0273 | schematic: CLK->Z 140.8 ps > target 129.15 ps at typ |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.75 2 5 1 2 | 16 | 140.19/209.14 | 61.714 | 1.0281 | schematic: CLK->Z 140.2 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.23 0.3 0.75 2 5 1 2 | 16 | 129.98/195.42 | 66.916 | 1.0246 | schematic: CLK->Z 130.0 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.28 0.3 0.75 2 5 1 2 | 16 | 129.42/194.63 | 66.767 | 1.0242 | schematic: CLK->Z 129.4 ps > target 129.15 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 2 5 1 2 | 16 | 129.03/194.07 | 66.703 | 1.0245 | schematic: data->Z 133.7 ps > target 129.15 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 1.0 2 3 1 2 | 13 | 146.8/217.1 | 65.143 | 1.0411 | schematic: CLK->Z 146.8 ps > target 128.17 ps at typ |
| 0.65 0.75 0.4 0.15 0.18 0.5 1.0 2 3 1 2 | 13 | 131.59/196.2 | 68.603 | 1.0397 | schematic: CLK->Z 131.6 ps > target 128.17 ps at typ |
| 0.65 0.35 0.4 0.15 0.18 0.5 1.0 2 5 1 2 | 16 | 139.53/207.85 | 66.745 | 1.0404 | schematic: CLK->Z 139.5 ps > target 128.17 ps at typ |
| 0.65 0.4 0.4 0.15 0.18 0.5 1.0 2 5 1 2 | 16 | 136.21/203.11 | 67.716 | 1.04 | schematic: CLK->Z 136.2 ps > target 128.17 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 1.0 1 5 1 2 | 15 | 158.96/238.78 | 62.241 | 1.0247 | schematic: CLK->Z 159.0 ps > target 128.17 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.95 1.2 1 5 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.4 0.15 0.18 0.3 1.0 2 5 1 2 | 16 | 127.79/190.46 | 66.506 | 1.0344 | schematic: data->Z 130.0 ps > target 128.17 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.4 1.0 2 5 1 2 | 16 | 130.6/194.84 | 67.604 | 1.0372 | schematic: CLK->Z 130.6 ps > target 128.17 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.45 1.0 2 5 1 2 | 16 | 131.98/197.0 | 68.149 | 1.0384 | schematic: CLK->Z 132.0 ps > target 128.17 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 0.8 2 5 1 2 | 16 | 140.95/210.87 | 67.159 | 1.0376 | schematic: CLK->Z 140.9 ps > target 128.17 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 0.9 2 5 1 2 | 16 | 136.58/204.1 | 67.915 | 1.0387 | schematic: CLK->Z 136.6 ps > target 128.17 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 0.95 2 5 1 2 | 16 | 134.85/201.44 | 68.3 | 1.0392 | schematic: CLK->Z 134.8 ps > target 128.17 ps at typ |
| 0.65 0.45 0.4 0.15 0.13 0.5 1.0 2 5 1 2 | 16 | 137.53/204.37 | 69.887 | 1.0415 | schematic: CLK->Z 137.5 ps > target 128.17 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 1.0 2 5 1 1 | 12 | 156.37/239.15 | 65.723 | 1.061 | schematic: CLK->Z 156.4 ps > target 128.17 ps at typ |
| 0.95 0.45 0.4 0.15 0.18 0.5 1.0 2 5 1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.3 0.15 0.18 0.5 1.0 2 5 1 2 | 16 | 132.69/198.0 | 68.197 | 1.0326 | schematic: CLK->Z 132.7 ps > target 128.17 ps at typ |
| 0.65 0.45 0.35 0.15 0.18 0.5 1.0 2 5 1 2 | 16 | 133.02/198.58 | 68.441 | 1.0364 | schematic: CLK->Z 133.0 ps > target 128.17 ps at typ |
| 0.45 0.45 0.4 0.15 0.18 0.5 1.0 2 5 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.55 0.45 0.4 0.15 0.18 0.5 1.0 2 5 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.4 0.15 0.18 0.5 1.0 2 5 1 2 | 16 | 133.34/199.16 | 68.69 | 1.0396 | schematic: CLK->Z 133.3 ps > target 128.17 ps at typ |
| 0.6 0.45 0.4 0.15 0.18 0.5 1.0 2 5 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.45 0.4 0.15 0.18 0.5 1.0 2 5 1 2 | 16 | 130.98/194.32 | 69.679 | 1.0331 | schematic: CLK->Z 131.0 ps > target 128.17 ps at typ |
| 0.7 0.45 0.4 0.15 0.18 0.5 1.0 2 5 1 2 | 16 | 132.01/196.48 | 69.181 | 1.0364 | schematic: CLK->Z 132.0 ps > target 128.17 ps at typ |
| 0.85 0.45 0.4 0.15 0.18 0.5 1.0 2 5 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.45 0.15 0.18 0.5 1.0 2 5 1 2 | 16 | 133.66/199.72 | 68.937 | 1.0423 | schematic: CLK->Z 133.7 ps > target 128.17 ps at typ |
| 0.65 0.45 0.5 0.15 0.18 0.5 1.0 2 5 1 2 | 16 | 133.98/200.28 | 69.182 | 1.0445 | schematic: CLK->Z 134.0 ps > target 128.17 ps at typ |
| 0.65 0.45 0.6 0.15 0.18 0.5 1.0 2 5 1 2 | 16 | 134.6/201.35 | 69.659 | 1.0479 | schematic: CLK->Z 134.6 ps > target 128.17 ps at typ |
| 0.65 0.45 0.3 0.15 0.18 0.5 1.0 2 5 2 2 | 16 | 134.67/201.48 | 69.651 | 1.0477 | schematic: CLK->Z 134.7 ps > target 128.17 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 1.0 2 5 2 2 | 16 | 135.87/203.57 | 70.562 | 1.0524 | schematic: CLK->Z 135.9 ps > target 128.17 ps at typ |
| 0.65 0.45 0.4 0.2 0.18 0.5 1.0 2 5 1 2 | 16 | 134.54/201.84 | 69.137 | 1.0405 | schematic: CLK->Z 134.5 ps > target 128.17 ps at typ |
| 0.65 0.45 0.4 0.25 0.18 0.5 1.0 2 5 1 2 | 16 | 136.63/205.64 | 69.869 | 1.0417 | schematic: CLK->Z 136.6 ps > target 128.17 ps at typ |
| 0.65 0.45 0.4 0.35 0.18 0.5 1.0 2 5 1 2 | 16 | 141.67/214.46 | 71.569 | 1.0447 | schematic: CLK->Z 141.7 ps > target 128.17 ps at typ |
| 0.65 0.45 0.4 0.15 0.23 0.5 1.0 2 5 1 2 | 16 | 131.94/197.22 | 68.318 | 1.0397 | schematic: CLK->Z 131.9 ps > target 128.17 ps at typ |
| 0.65 0.45 0.4 0.15 0.28 0.5 1.0 2 5 1 2 | 16 | 131.25/196.23 | 68.161 | 1.0401 | schematic: CLK->Z 131.3 ps > target 128.17 ps at typ |
| 0.65 0.45 0.4 0.15 0.38 0.5 1.0 2 5 1 2 | 16 | 130.67/195.39 | 68.087 | 1.0411 | schematic: CLK->Z 130.7 ps > target 128.17 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 1.05 2 5 1 2 | 16 | 132.06/197.19 | 69.083 | 1.0401 | schematic: CLK->Z 132.1 ps > target 128.17 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 1.1 2 5 1 2 | 16 | 130.94/195.5 | 69.479 | 1.0406 | schematic: CLK->Z 130.9 ps > target 128.17 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 1.2 2 5 1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.4 0.15 0.18 0.55 1.0 2 5 1 2 | 16 | 134.72/201.3 | 69.229 | 1.0408 | schematic: CLK->Z 134.7 ps > target 128.17 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.6 1.0 2 5 1 2 | 16 | 136.07/203.42 | 69.766 | 1.0418 | schematic: CLK->Z 136.1 ps > target 128.17 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.7 1.0 2 5 1 2 | 16 | 138.76/207.65 | 70.834 | 1.0438 | schematic: CLK->Z 138.8 ps > target 128.17 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.35 0.65 3 5 1 2 | 17 | 134.91/201.75 | 68.809 | 1.04 | schematic: CLK->Z 134.9 ps > target 128.17 ps at typ |
| 0.65 0.45 0.4 0.15 0.18 0.5 1.0 3 5 1 2 | 17 | 132.13/197.69 | 75.409 | 1.0478 | schematic: CLK->Z 132.1 ps > target 128.17 ps at typ |
| 0.65 0.5 0.4 0.15 0.18 0.5 1.0 2 5 1 2 | 16 | 130.89/195.83 | 69.668 | 1.0393 | schematic: CLK->Z 130.9 ps > target 128.17 ps at typ |
| 0.65 0.55 0.4 0.15 0.18 0.5 1.0 2 5 1 2 | 16 | 128.76/192.99 | 70.65 | 1.0389 | schematic: CLK->Z 128.8 ps > target 128.17 ps at typ |
| 0.65 0.65 0.4 0.15 0.18 0.5 1.0 2 5 1 2 | 16 | 125.26/188.44 | 72.619 | 1.0382 | schematic: data->Z 131.5 ps > target 128.17 ps at typ |
