# Sizing report: dom_cmp_1 -- INFEASIBLE

Targets (ps, at slew 0.0966 ns, load 0.0234 pF): CLK->Z {'typ': 196.9, 'slow': 292.8}, data->Z {'typ': 196.9, 'slow': 292.8}. Droop limit: domino/sim/bench.py DroopLimit.

No point met every target at both corners after extraction; the targets are not relaxed, no sizes are written and the cell keeps its spec's sizes.

The loop: dom_cmp_1: infeasible. Best reached: stack_w=0.85 foot_w=0.85 pre_w=0.3 keep_w=0.15 keep_l=0.63 invn_w=0.3 invp_w=0.95 inv_nf=3 (violation 0.035195); binding: CLK->Z at slow (sch): 279.72 ps vs target 270.21 ps; targets CLK->Z {'typ': 196.9, 'slow': 292.8} ps, data->Z {'typ': 196.9, 'slow': 292.8} ps (screen margin 1.0836)

Points screened: 301.

## Every screened point

point = stack_w foot_w pre_w keep_w keep_l invn_w invp_w inv_nf; margin = the screen margin.

| point | sites | CLK->Z typ/slow ps | E fJ | X min V | rejected by |
|---|---|---|---|---|---|
| 0.75 0.55 0.65 0.15 0.28 0.4 0.55 2 | 12 | 257.8/394.32 | 62.555 | 1.0448 | schematic: CLK->Z 257.8 ps > target 196.9 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.75 2 | 12 | 239.79/365.72 | 64.0 | 1.0471 | schematic: CLK->Z 239.8 ps > target 196.9 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.95 2 | 12 | 230.67/351.67 | 65.54 | 1.049 | schematic: CLK->Z 230.7 ps > target 196.9 ps at typ |
| 0.75 0.55 0.45 0.15 0.48 0.4 0.95 2 | 13 | 222.32/337.69 | 64.122 | 1.0373 | schematic: CLK->Z 222.3 ps > target 196.9 ps at typ |
| 0.75 0.55 0.65 0.15 0.48 0.4 0.95 2 | 13 | 224.93/342.6 | 65.071 | 1.0527 | schematic: CLK->Z 224.9 ps > target 196.9 ps at typ |
| 0.75 0.65 0.45 0.15 0.48 0.3 0.95 2 | 13 | 206.8/313.21 | 63.469 | 1.0348 | schematic: CLK->Z 206.8 ps > target 196.9 ps at typ |
| 0.75 0.65 0.45 0.15 0.48 0.4 0.95 2 | 13 | 211.42/320.53 | 64.492 | 1.0371 | schematic: CLK->Z 211.4 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 1 | 11 | 293.56/449.36 | 59.348 | 1.0327 | schematic: CLK->Z 293.6 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 1 | 11 | 256.18/390.03 | 59.798 | 1.0348 | schematic: CLK->Z 256.2 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 1 | 11 | 235.31/357.56 | 60.426 | 1.0367 | schematic: CLK->Z 235.3 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.95 1 | 12 | 228.51/346.46 | 59.037 | 1.0257 | schematic: CLK->Z 228.5 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.95 1 | 12 | 230.89/350.86 | 59.929 | 1.0425 | schematic: CLK->Z 230.9 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.1 1 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.2 1 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.48 0.8 1.2 1 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.48 0.8 1.2 1 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.35 0.15 0.48 0.3 0.95 2 | 13 | 197.56/298.63 | 63.349 | 1.0205 | schematic: CLK->Z 197.6 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.95 2 | 13 | 198.81/300.97 | 63.85 | 1.0346 | schematic: CLK->Z 198.8 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.35 2 | 12 | 276.89/427.67 | 61.991 | 1.0419 | schematic: CLK->Z 276.9 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 | 12 | 234.2/356.6 | 62.294 | 1.0316 | schematic: CLK->Z 234.2 ps > target 196.9 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 | 12 | 236.6/361.01 | 63.202 | 1.0446 | schematic: CLK->Z 236.6 ps > target 196.9 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.55 2 | 12 | 238.88/365.16 | 64.068 | 1.0514 | schematic: CLK->Z 238.9 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.55 2 | 12 | 262.84/410.49 | 67.699 | 1.0437 | schematic: CLK->Z 262.8 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.55 2 | 13 | 231.68/353.42 | 62.671 | 1.0492 | schematic: CLK->Z 231.7 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 | 12 | 216.59/328.66 | 63.729 | 1.0338 | schematic: CLK->Z 216.6 ps > target 196.9 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 | 12 | 218.94/333.0 | 64.66 | 1.0468 | schematic: CLK->Z 218.9 ps > target 196.9 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.75 2 | 12 | 221.18/337.07 | 65.544 | 1.0536 | schematic: CLK->Z 221.2 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.75 2 | 12 | 242.69/377.9 | 68.842 | 1.0456 | schematic: CLK->Z 242.7 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 2 | 13 | 212.02/321.54 | 63.295 | 1.0354 | schematic: CLK->Z 212.0 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.75 2 | 13 | 214.38/325.94 | 64.226 | 1.051 | schematic: CLK->Z 214.4 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.85 2 | 13 | 206.94/313.64 | 64.081 | 1.0362 | schematic: CLK->Z 206.9 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.95 2 | 12 | 207.62/314.85 | 65.256 | 1.0357 | schematic: CLK->Z 207.6 ps > target 196.9 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.95 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 2 | 12 | 209.94/319.13 | 66.206 | 1.0488 | schematic: CLK->Z 209.9 ps > target 196.9 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.95 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.95 2 | 12 | 212.14/323.15 | 67.107 | 1.0555 | schematic: CLK->Z 212.1 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.95 2 | 12 | 232.33/361.62 | 70.213 | 1.0473 | schematic: CLK->Z 232.3 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.4 0.95 2 | 13 | 204.59/310.11 | 64.945 | 1.0364 | schematic: CLK->Z 204.6 ps > target 196.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.48 0.4 0.95 2 | 13 | 201.97/305.59 | 64.379 | 1.0236 | schematic: CLK->Z 202.0 ps > target 196.9 ps at typ |
| 0.55 0.75 0.45 0.15 0.48 0.4 0.95 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.45 0.15 0.48 0.4 0.95 2 | 13 | 206.51/314.61 | 63.494 | 1.0453 | schematic: CLK->Z 206.5 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.95 2 | 13 | 203.22/307.96 | 64.873 | 1.037 | schematic: CLK->Z 203.2 ps > target 196.9 ps at typ |
| 0.85 0.75 0.45 0.15 0.48 0.4 0.95 2 | 13 | 201.53/304.2 | 66.264 | 1.0281 | schematic: CLK->Z 201.5 ps > target 196.9 ps at typ |
| 0.95 0.75 0.45 0.15 0.48 0.4 0.95 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.55 0.15 0.48 0.4 0.95 2 | 13 | 204.41/310.19 | 65.356 | 1.0463 | schematic: CLK->Z 204.4 ps > target 196.9 ps at typ |
| 0.55 0.75 0.65 0.15 0.48 0.4 0.95 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.95 2 | 13 | 205.55/312.31 | 65.825 | 1.0525 | schematic: CLK->Z 205.6 ps > target 196.9 ps at typ |
| 0.95 0.75 0.65 0.15 0.48 0.4 0.95 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.85 0.15 0.48 0.4 0.95 2 | 13 | 207.74/316.34 | 66.724 | 1.06 | schematic: CLK->Z 207.7 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.25 0.48 0.4 0.95 2 | 13 | 211.72/323.14 | 66.719 | 1.0385 | schematic: CLK->Z 211.7 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.35 0.48 0.4 0.95 2 | 13 | 221.01/339.4 | 68.662 | 1.0399 | schematic: CLK->Z 221.0 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.35 0.48 0.4 0.95 2 | 13 | 223.38/343.8 | 69.623 | 1.0511 | schematic: CLK->Z 223.4 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.58 0.4 0.95 2 | 13 | 202.59/306.95 | 64.91 | 1.0373 | schematic: CLK->Z 202.6 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 1.05 2 | 13 | 200.49/303.83 | 65.672 | 1.0376 | schematic: CLK->Z 200.5 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 1.15 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.48 0.4 1.15 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.48 0.4 1.15 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.48 0.5 0.95 2 | 13 | 207.59/314.86 | 65.885 | 1.039 | schematic: CLK->Z 207.6 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.55 2 | 12 | 247.07/377.65 | 65.332 | 1.0493 | schematic: CLK->Z 247.1 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.75 2 | 12 | 228.6/348.31 | 66.756 | 1.0509 | schematic: CLK->Z 228.6 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.95 2 | 12 | 219.07/333.6 | 68.278 | 1.0524 | schematic: CLK->Z 219.1 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.6 0.95 2 | 13 | 211.94/321.71 | 66.893 | 1.0408 | schematic: CLK->Z 211.9 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.6 0.95 2 | 13 | 214.29/326.12 | 67.835 | 1.0554 | schematic: CLK->Z 214.3 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.35 3 | 13 | 243.42/374.63 | 63.624 | 1.0457 | schematic: CLK->Z 243.4 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.5 3 | 13 | 222.32/339.32 | 65.239 | 1.048 | schematic: CLK->Z 222.3 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.65 3 | 13 | 212.11/322.96 | 66.968 | 1.05 | schematic: CLK->Z 212.1 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.65 3 | 14 | 205.22/311.47 | 65.616 | 1.0382 | schematic: CLK->Z 205.2 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.3 0.65 3 | 14 | 207.56/315.85 | 66.568 | 1.0535 | schematic: CLK->Z 207.6 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 3 | 13 | 225.25/343.84 | 67.379 | 1.0516 | schematic: CLK->Z 225.3 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 3 | 13 | 214.93/327.52 | 69.699 | 1.0535 | schematic: CLK->Z 214.9 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 3 | 13 | 210.81/321.38 | 72.086 | 1.0551 | schematic: CLK->Z 210.8 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.95 3 | 14 | 203.83/309.64 | 70.74 | 1.043 | schematic: CLK->Z 203.8 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.95 3 | 14 | 206.14/314.0 | 71.694 | 1.0575 | schematic: CLK->Z 206.1 ps > target 196.9 ps at typ |
| 0.7 0.8 0.3 0.15 0.48 0.3 0.95 2 | 13 | 194.83/295.04 | 62.6 | 1.0179 | schematic: CLK->Z 295.0 ps > target 292.8 ps at slow |
| 0.75 0.8 0.35 0.15 0.48 0.3 0.95 2 | 13 | 194.28/293.7 | 63.541 | 1.0205 | schematic: CLK->Z 293.7 ps > target 292.8 ps at slow |
| 0.7 0.8 0.35 0.15 0.48 0.3 0.95 2 | 13 | 195.5/296.29 | 62.85 | 1.0257 | schematic: CLK->Z 296.3 ps > target 292.8 ps at slow |
| 0.7 0.85 0.3 0.15 0.48 0.3 0.95 1 | 12 | 218.15/330.78 | 57.448 | 1.0022 | schematic: CLK->Z 218.2 ps > target 196.9 ps at typ |
| 0.75 0.85 0.35 0.15 0.48 0.3 0.95 1 | 12 | 218.49/330.88 | 58.392 | 1.0064 | schematic: CLK->Z 218.5 ps > target 196.9 ps at typ |
| 0.7 0.85 0.35 0.15 0.48 0.3 0.95 1 | 12 | 218.83/332.02 | 57.694 | 1.0125 | schematic: CLK->Z 218.8 ps > target 196.9 ps at typ |
| 0.75 0.85 0.45 0.15 0.48 0.3 0.95 1 | 12 | 219.72/333.15 | 58.866 | 1.0232 | schematic: CLK->Z 219.7 ps > target 196.9 ps at typ |
| 0.75 0.85 0.45 0.15 0.48 0.4 0.95 1 | 12 | 222.36/337.32 | 59.414 | 1.0254 | schematic: CLK->Z 222.4 ps > target 196.9 ps at typ |
| 0.7 0.85 0.3 0.15 0.48 0.6 1.2 1 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.35 0.15 0.48 0.6 1.2 1 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.85 0.35 0.15 0.48 0.6 1.2 1 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.45 0.15 0.48 0.6 1.2 1 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.45 0.15 0.48 0.8 1.2 1 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.45 0.15 0.48 0.3 0.75 2 | 13 | 201.07/304.74 | 62.643 | 1.0325 | schematic: CLK->Z 201.1 ps > target 196.9 ps at typ |
| 0.75 0.85 0.35 0.15 0.48 0.3 0.85 2 | 13 | 194.93/294.82 | 62.937 | 1.0192 | schematic: CLK->Z 294.8 ps > target 292.8 ps at slow |
| 0.75 0.85 0.45 0.15 0.48 0.3 0.85 2 | 13 | 196.14/297.09 | 63.437 | 1.0335 | schematic: CLK->Z 297.1 ps > target 292.8 ps at slow |
| 0.7 0.85 0.3 0.15 0.48 0.3 0.9 2 | 13 | 193.57/293.25 | 62.392 | 1.0172 | schematic: CLK->Z 293.2 ps > target 292.8 ps at slow |
| 0.75 0.85 0.35 0.15 0.48 0.3 0.9 2 | 13 | 193.0/291.86 | 63.334 | 1.0198 |  |
| 0.7 0.85 0.35 0.15 0.48 0.3 0.9 2 | 13 | 194.24/294.48 | 62.643 | 1.025 | schematic: CLK->Z 294.5 ps > target 292.8 ps at slow |
| 0.75 0.85 0.45 0.15 0.28 0.3 0.95 2 | 12 | 196.38/297.56 | 64.561 | 1.0329 | schematic: CLK->Z 297.6 ps > target 292.8 ps at slow |
| 0.75 0.85 0.35 0.15 0.38 0.3 0.95 2 | 13 | 192.52/291.21 | 63.785 | 1.0208 |  |
| 0.75 0.85 0.45 0.15 0.38 0.3 0.95 2 | 13 | 193.72/293.43 | 64.286 | 1.0337 | schematic: CLK->Z 293.4 ps > target 292.8 ps at slow |
| 0.7 0.85 0.3 0.15 0.43 0.3 0.95 2 | 13 | 192.51/291.68 | 62.803 | 1.0182 |  |
| 0.75 0.85 0.35 0.15 0.43 0.3 0.95 2 | 13 | 191.82/290.1 | 63.742 | 1.0206 |  |
| 0.7 0.85 0.35 0.15 0.43 0.3 0.95 2 | 13 | 193.17/292.9 | 63.053 | 1.0257 | schematic: CLK->Z 292.9 ps > target 292.8 ps at slow |
| 0.65 0.85 0.3 0.15 0.48 0.3 0.95 2 | 13 | 193.69/294.3 | 62.102 | 1.0233 | schematic: CLK->Z 294.3 ps > target 292.8 ps at slow |
| 0.75 0.85 0.3 0.15 0.48 0.3 0.95 2 | 13 | 190.71/288.16 | 63.486 | 1.0125 |  |
| 0.7 0.85 0.3 0.15 0.48 0.3 0.95 2 | 13 | 191.98/290.83 | 62.792 | 1.0179 |  |
| 0.65 0.85 0.35 0.15 0.48 0.3 0.95 2 | 13 | 194.39/295.6 | 62.355 | 1.0308 | schematic: CLK->Z 295.6 ps > target 292.8 ps at slow |
| 0.75 0.85 0.35 0.15 0.48 0.3 0.95 2 | 13 | 191.35/289.34 | 63.733 | 1.0204 |  |
| 0.7 0.85 0.35 0.15 0.48 0.3 0.95 2 | 13 | 192.64/292.07 | 63.043 | 1.0256 |  |
| 0.85 0.85 0.35 0.15 0.48 0.3 0.95 2 | 13 | 189.76/285.72 | 65.126 | 1.0101 |  |
| 0.8 0.85 0.35 0.15 0.48 0.3 0.95 2 | 13 | 190.41/287.26 | 64.428 | 1.0152 |  |
| 0.75 0.85 0.4 0.15 0.48 0.3 0.95 2 | 13 | 191.96/290.48 | 63.986 | 1.0278 |  |
| 0.7 0.85 0.4 0.15 0.48 0.3 0.95 2 | 13 | 193.28/293.26 | 63.295 | 1.0327 | schematic: CLK->Z 293.3 ps > target 292.8 ps at slow |
| 0.55 0.85 0.45 0.15 0.48 0.3 0.95 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.85 0.45 0.15 0.48 0.3 0.95 2 | 13 | 195.71/298.08 | 62.857 | 1.043 | schematic: CLK->Z 298.1 ps > target 292.8 ps at slow |
| 0.75 0.85 0.45 0.15 0.48 0.3 0.95 2 | 13 | 192.55/291.6 | 64.236 | 1.0344 |  |
| 0.85 0.85 0.45 0.15 0.48 0.3 0.95 2 | 13 | 190.88/287.8 | 65.625 | 1.0253 |  |
| 0.95 0.85 0.45 0.15 0.48 0.3 0.95 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.55 0.15 0.48 0.3 0.95 2 | 13 | 193.69/293.73 | 64.722 | 1.0441 | schematic: CLK->Z 293.7 ps > target 292.8 ps at slow |
| 0.75 0.85 0.65 0.15 0.48 0.3 0.95 2 | 13 | 194.79/295.76 | 65.191 | 1.0505 | schematic: CLK->Z 295.8 ps > target 292.8 ps at slow |
| 0.7 0.85 0.3 0.2 0.48 0.3 0.95 2 | 13 | 196.07/298.25 | 63.692 | 1.0208 | schematic: CLK->Z 298.3 ps > target 292.8 ps at slow |
| 0.75 0.85 0.35 0.2 0.48 0.3 0.95 2 | 13 | 195.2/296.29 | 64.628 | 1.0228 | schematic: CLK->Z 296.3 ps > target 292.8 ps at slow |
| 0.7 0.85 0.35 0.2 0.48 0.3 0.95 2 | 13 | 196.73/299.47 | 63.942 | 1.0276 | schematic: CLK->Z 299.5 ps > target 292.8 ps at slow |
| 0.75 0.85 0.35 0.25 0.48 0.3 0.95 2 | 13 | 199.28/303.43 | 65.553 | 1.0248 | schematic: CLK->Z 199.3 ps > target 196.9 ps at typ |
| 0.75 0.85 0.45 0.25 0.48 0.3 0.95 2 | 13 | 200.49/305.66 | 66.057 | 1.0361 | schematic: CLK->Z 200.5 ps > target 196.9 ps at typ |
| 0.75 0.85 0.45 0.35 0.48 0.3 0.95 2 | 13 | 209.14/320.67 | 67.97 | 1.0377 | schematic: CLK->Z 209.1 ps > target 196.9 ps at typ |
| 0.7 0.85 0.3 0.15 0.53 0.3 0.95 2 | 13 | 191.62/290.26 | 62.806 | 1.0176 |  |
| 0.75 0.85 0.35 0.15 0.53 0.3 0.95 2 | 13 | 191.03/288.83 | 63.749 | 1.0202 |  |
| 0.7 0.85 0.35 0.15 0.53 0.3 0.95 2 | 13 | 192.29/291.5 | 63.057 | 1.0256 |  |
| 0.75 0.85 0.35 0.15 0.58 0.3 0.95 2 | 13 | 190.83/288.51 | 63.783 | 1.0201 |  |
| 0.75 0.85 0.45 0.15 0.58 0.3 0.95 2 | 13 | 192.04/290.79 | 64.287 | 1.0349 |  |
| 0.7 0.85 0.3 0.15 0.48 0.3 1.0 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.35 0.15 0.48 0.3 1.0 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.85 0.35 0.15 0.48 0.3 1.0 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.35 0.15 0.48 0.3 1.05 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.45 0.15 0.48 0.3 1.05 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.45 0.15 0.48 0.3 1.15 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.85 0.3 0.15 0.48 0.35 0.95 2 | 13 | 194.22/294.37 | 63.313 | 1.0196 | schematic: CLK->Z 294.4 ps > target 292.8 ps at slow |
| 0.75 0.85 0.35 0.15 0.48 0.35 0.95 2 | 13 | 193.48/292.71 | 64.251 | 1.022 |  |
| 0.7 0.85 0.35 0.15 0.48 0.35 0.95 2 | 13 | 194.88/295.61 | 63.559 | 1.0271 | schematic: CLK->Z 295.6 ps > target 292.8 ps at slow |
| 0.75 0.85 0.45 0.15 0.48 0.4 0.85 2 | 13 | 200.52/304.01 | 64.467 | 1.036 | schematic: CLK->Z 200.5 ps > target 196.9 ps at typ |
| 0.75 0.85 0.45 0.15 0.38 0.4 0.95 2 | 13 | 198.05/300.28 | 65.323 | 1.0362 | schematic: CLK->Z 198.1 ps > target 196.9 ps at typ |
| 0.75 0.85 0.35 0.15 0.48 0.4 0.95 2 | 13 | 195.6/296.06 | 64.765 | 1.0234 | schematic: CLK->Z 296.1 ps > target 292.8 ps at slow |
| 0.65 0.85 0.45 0.15 0.48 0.4 0.95 2 | 13 | 200.43/305.56 | 63.881 | 1.0452 | schematic: CLK->Z 200.4 ps > target 196.9 ps at typ |
| 0.75 0.85 0.45 0.15 0.48 0.4 0.95 2 | 13 | 196.81/298.33 | 65.261 | 1.0368 | schematic: CLK->Z 298.3 ps > target 292.8 ps at slow |
| 0.85 0.85 0.45 0.15 0.48 0.4 0.95 2 | 13 | 194.8/293.98 | 66.651 | 1.0279 | schematic: CLK->Z 294.0 ps > target 292.8 ps at slow |
| 0.75 0.85 0.55 0.15 0.48 0.4 0.95 2 | 13 | 197.96/300.48 | 65.744 | 1.0462 | schematic: CLK->Z 198.0 ps > target 196.9 ps at typ |
| 0.75 0.85 0.45 0.25 0.48 0.4 0.95 2 | 13 | 204.84/312.61 | 67.085 | 1.0384 | schematic: CLK->Z 204.8 ps > target 196.9 ps at typ |
| 0.75 0.85 0.45 0.15 0.58 0.4 0.95 2 | 13 | 196.25/297.45 | 65.303 | 1.0371 | schematic: CLK->Z 297.4 ps > target 292.8 ps at slow |
| 0.75 0.85 0.45 0.15 0.48 0.4 1.05 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.45 0.15 0.48 0.5 0.95 2 | 13 | 201.03/304.99 | 66.273 | 1.0388 | schematic: CLK->Z 201.0 ps > target 196.9 ps at typ |
| 0.7 0.85 0.3 0.15 0.48 0.3 0.65 3 | 14 | 198.47/301.43 | 64.582 | 1.023 | schematic: CLK->Z 198.5 ps > target 196.9 ps at typ |
| 0.75 0.85 0.35 0.15 0.48 0.3 0.65 3 | 14 | 197.48/299.37 | 65.512 | 1.0251 | schematic: CLK->Z 197.5 ps > target 196.9 ps at typ |
| 0.7 0.85 0.35 0.15 0.48 0.3 0.65 3 | 14 | 199.14/302.69 | 64.818 | 1.03 | schematic: CLK->Z 199.1 ps > target 196.9 ps at typ |
| 0.75 0.85 0.45 0.15 0.48 0.3 0.65 3 | 14 | 198.7/301.66 | 66.004 | 1.0381 | schematic: CLK->Z 198.7 ps > target 196.9 ps at typ |
| 0.7 0.85 0.3 0.15 0.48 0.3 0.95 3 | 14 | 191.5/290.86 | 68.233 | 1.0276 |  |
| 0.75 0.85 0.35 0.15 0.48 0.3 0.95 3 | 14 | 189.99/287.94 | 69.146 | 1.0292 |  |
| 0.7 0.85 0.35 0.15 0.48 0.3 0.95 3 | 14 | 192.16/292.11 | 68.448 | 1.0337 |  |
| 0.75 0.85 0.45 0.15 0.48 0.3 0.95 3 | 14 | 191.19/290.2 | 69.616 | 1.0407 |  |
| 0.75 0.85 0.45 0.15 0.48 0.4 0.95 3 | 14 | 197.01/299.35 | 71.127 | 1.0429 | schematic: CLK->Z 197.0 ps > target 196.9 ps at typ |
| 0.7 0.9 0.3 0.15 0.48 0.3 0.95 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.9 0.35 0.15 0.48 0.3 0.95 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.9 0.35 0.15 0.48 0.3 0.95 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.35 0.15 0.48 0.3 0.95 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.45 0.15 0.48 0.3 0.95 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.95 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.45 0.15 0.48 0.4 0.95 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.65 0.15 0.48 0.4 0.95 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.65 0.3 0.15 0.48 0.3 0.95 2 | 13 | 205.69/311.46 | 62.029 | 1.0181 | schematic: CLK->Z 205.7 ps > target 183.52 ps at typ |
| 0.7 0.75 0.3 0.15 0.48 0.3 0.95 2 | 13 | 198.01/299.79 | 62.408 | 1.018 | schematic: CLK->Z 198.0 ps > target 183.52 ps at typ |
| 0.8 0.75 0.3 0.15 0.48 0.3 0.95 2 | 13 | 196.15/295.66 | 63.799 | 1.0072 | schematic: CLK->Z 196.2 ps > target 183.52 ps at typ |
| 0.8 0.75 0.3 0.15 0.48 0.3 0.95 3 | 14 | 194.34/293.49 | 69.244 | 1.0185 | schematic: CLK->Z 194.3 ps > target 183.52 ps at typ |
| 0.8 0.75 0.3 0.15 0.58 0.3 0.95 3 | 14 | 193.71/292.43 | 69.287 | 1.0174 | schematic: CLK->Z 193.7 ps > target 183.52 ps at typ |
| 0.85 0.8 0.3 0.15 0.58 0.3 0.95 3 | 14 | 189.04/284.72 | 70.189 | 1.0127 | schematic: CLK->Z 189.0 ps > target 183.52 ps at typ |
| 0.8 0.8 0.3 0.15 0.58 0.3 0.95 3 | 14 | 190.22/287.16 | 69.485 | 1.0174 | schematic: CLK->Z 190.2 ps > target 183.52 ps at typ |
| 0.85 0.8 0.3 0.15 0.63 0.3 0.95 3 | 14 | 188.9/284.48 | 70.234 | 1.0122 | schematic: CLK->Z 188.9 ps > target 183.52 ps at typ |
| 0.7 0.85 0.3 0.15 0.48 0.3 0.95 1 | 12 | 218.15/330.78 | 57.448 | 1.0022 | schematic: CLK->Z 218.2 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.15 0.48 0.3 0.95 1 | 12 | 217.77/329.06 | 58.842 | 0.9895 | schematic: CLK->Z 217.8 ps > target 183.52 ps at typ |
| 0.7 0.85 0.3 0.15 0.48 0.6 1.2 1 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.85 0.3 0.15 0.48 0.6 1.2 1 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.85 0.3 0.15 0.48 0.3 0.75 2 | 13 | 200.23/303.53 | 61.204 | 1.0149 | schematic: CLK->Z 200.2 ps > target 183.52 ps at typ |
| 0.7 0.85 0.3 0.15 0.48 0.3 0.85 2 | 13 | 195.44/296.11 | 61.994 | 1.0164 | schematic: CLK->Z 195.4 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.15 0.48 0.3 0.85 2 | 13 | 193.49/291.79 | 63.385 | 1.0055 | schematic: CLK->Z 193.5 ps > target 183.52 ps at typ |
| 0.7 0.85 0.3 0.15 0.28 0.3 0.95 2 | 12 | 196.21/297.52 | 63.137 | 1.0202 | schematic: CLK->Z 196.2 ps > target 183.52 ps at typ |
| 0.7 0.85 0.3 0.15 0.38 0.3 0.95 2 | 13 | 193.29/292.92 | 62.849 | 1.0187 | schematic: CLK->Z 193.3 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.15 0.38 0.3 0.95 2 | 13 | 190.88/287.86 | 64.231 | 1.0086 | schematic: CLK->Z 190.9 ps > target 183.52 ps at typ |
| 0.5 0.85 0.3 0.15 0.48 0.3 0.95 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.6 0.85 0.3 0.15 0.48 0.3 0.95 2 | 13 | 195.96/298.77 | 61.417 | 1.0288 | schematic: CLK->Z 196.0 ps > target 183.52 ps at typ |
| 0.7 0.85 0.3 0.15 0.48 0.3 0.95 2 | 13 | 191.98/290.83 | 62.792 | 1.0179 | schematic: CLK->Z 192.0 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.15 0.48 0.3 0.95 2 | 13 | 189.8/286.13 | 64.182 | 1.0072 | schematic: CLK->Z 189.8 ps > target 183.52 ps at typ |
| 0.9 0.85 0.3 0.15 0.48 0.3 0.95 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.85 0.4 0.15 0.48 0.3 0.95 2 | 13 | 193.28/293.26 | 63.295 | 1.0327 | schematic: CLK->Z 193.3 ps > target 183.52 ps at typ |
| 0.8 0.85 0.4 0.15 0.48 0.3 0.95 2 | 13 | 191.0/288.36 | 64.679 | 1.0229 | schematic: CLK->Z 191.0 ps > target 183.52 ps at typ |
| 0.7 0.85 0.5 0.15 0.48 0.3 0.95 2 | 13 | 194.51/295.55 | 63.79 | 1.0437 | schematic: CLK->Z 194.5 ps > target 183.52 ps at typ |
| 0.7 0.85 0.3 0.25 0.48 0.3 0.95 2 | 13 | 200.41/305.89 | 64.624 | 1.0233 | schematic: CLK->Z 200.4 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.25 0.48 0.3 0.95 2 | 13 | 197.33/299.47 | 65.992 | 1.0141 | schematic: CLK->Z 197.3 ps > target 183.52 ps at typ |
| 0.7 0.85 0.3 0.35 0.48 0.3 0.95 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.7 0.85 0.3 0.15 0.58 0.3 0.95 2 | 13 | 191.39/289.87 | 62.838 | 1.0173 | schematic: CLK->Z 191.4 ps > target 183.52 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.95 2 | 13 | 188.75/283.92 | 64.932 | 1.0008 | schematic: CLK->Z 188.7 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.15 0.58 0.3 0.95 2 | 13 | 189.33/285.36 | 64.233 | 1.0062 | schematic: CLK->Z 189.3 ps > target 183.52 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.3 0.95 2 | 13 | 188.66/283.78 | 64.98 | 1.0003 | schematic: CLK->Z 188.7 ps > target 183.52 ps at typ |
| 0.7 0.85 0.3 0.15 0.48 0.3 1.05 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.85 0.3 0.15 0.48 0.3 1.05 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.85 0.3 0.15 0.48 0.3 1.15 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.85 0.3 0.15 0.48 0.4 0.95 2 | 13 | 196.44/297.88 | 63.831 | 1.0211 | schematic: CLK->Z 196.4 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.15 0.48 0.4 0.95 2 | 13 | 193.86/292.53 | 65.227 | 1.0109 | schematic: CLK->Z 193.9 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.15 0.48 0.45 1.2 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.3 0.15 0.58 0.45 1.2 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.85 0.3 0.15 0.58 0.45 1.2 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.3 0.15 0.63 0.45 1.2 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.85 0.3 0.15 0.48 0.5 0.95 2 | 13 | 200.86/304.85 | 64.861 | 1.024 | schematic: CLK->Z 200.9 ps > target 183.52 ps at typ |
| 0.7 0.85 0.3 0.15 0.48 0.3 0.65 3 | 14 | 198.47/301.43 | 64.582 | 1.023 | schematic: CLK->Z 198.5 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.15 0.48 0.3 0.65 3 | 14 | 195.61/295.63 | 65.981 | 1.0129 | schematic: CLK->Z 195.6 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.15 0.48 0.3 0.85 3 | 14 | 189.23/285.72 | 68.408 | 1.0168 | schematic: CLK->Z 189.2 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.15 0.58 0.3 0.85 3 | 14 | 188.67/284.8 | 68.455 | 1.0157 | schematic: CLK->Z 188.7 ps > target 183.52 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.9 3 | 14 | 186.6/281.04 | 69.772 | 1.0119 | schematic: CLK->Z 186.6 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.15 0.58 0.3 0.9 3 | 14 | 187.8/283.49 | 69.067 | 1.0166 | schematic: CLK->Z 187.8 ps > target 183.52 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.3 0.9 3 | 14 | 186.48/280.82 | 69.818 | 1.0113 | schematic: CLK->Z 186.5 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.15 0.38 0.3 0.95 3 | 14 | 188.86/285.36 | 69.683 | 1.0199 | schematic: CLK->Z 188.9 ps > target 183.52 ps at typ |
| 0.7 0.85 0.3 0.15 0.48 0.3 0.95 3 | 14 | 191.5/290.86 | 68.233 | 1.0276 | schematic: CLK->Z 191.5 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.15 0.48 0.3 0.95 3 | 14 | 187.68/283.43 | 69.633 | 1.0185 | schematic: CLK->Z 187.7 ps > target 183.52 ps at typ |
| 0.9 0.85 0.3 0.15 0.48 0.3 0.95 3 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.85 0.4 0.15 0.48 0.3 0.95 3 | 14 | 188.87/285.69 | 70.07 | 1.0309 | schematic: CLK->Z 188.9 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.25 0.48 0.3 0.95 3 | 14 | 194.79/296.26 | 71.392 | 1.024 | schematic: CLK->Z 194.8 ps > target 183.52 ps at typ |
| 0.85 0.85 0.3 0.15 0.53 0.3 0.95 3 | 14 | 186.06/280.28 | 70.352 | 1.0134 | schematic: CLK->Z 186.1 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.15 0.53 0.3 0.95 3 | 14 | 187.34/282.88 | 69.649 | 1.0179 | schematic: CLK->Z 187.3 ps > target 183.52 ps at typ |
| 0.75 0.85 0.3 0.15 0.58 0.3 0.95 3 | 14 | 188.74/285.7 | 68.978 | 1.0221 | schematic: CLK->Z 188.7 ps > target 183.52 ps at typ |
| 0.7 0.85 0.3 0.15 0.58 0.3 0.95 3 | 14 | 190.8/289.7 | 68.275 | 1.0269 | schematic: CLK->Z 190.8 ps > target 183.52 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.95 3 | 14 | 185.86/279.94 | 70.386 | 1.0128 | schematic: CLK->Z 185.9 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.15 0.58 0.3 0.95 3 | 14 | 187.12/282.5 | 69.682 | 1.0174 | schematic: CLK->Z 187.1 ps > target 183.52 ps at typ |
| 0.9 0.85 0.3 0.15 0.58 0.3 0.95 3 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.35 0.15 0.58 0.3 0.95 3 | 14 | 186.45/281.09 | 70.604 | 1.0195 | schematic: CLK->Z 186.4 ps > target 183.52 ps at typ |
| 0.8 0.85 0.35 0.15 0.58 0.3 0.95 3 | 14 | 187.73/283.68 | 69.898 | 1.024 | schematic: CLK->Z 187.7 ps > target 183.52 ps at typ |
| 0.8 0.85 0.4 0.15 0.58 0.3 0.95 3 | 14 | 188.32/284.8 | 70.121 | 1.0305 | schematic: CLK->Z 188.3 ps > target 183.52 ps at typ |
| 0.85 0.85 0.3 0.2 0.58 0.3 0.95 3 | 14 | 189.13/285.75 | 71.298 | 1.0165 | schematic: CLK->Z 189.1 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.2 0.58 0.3 0.95 3 | 14 | 190.54/288.62 | 70.598 | 1.0208 | schematic: CLK->Z 190.5 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.25 0.58 0.3 0.95 3 | 14 | 194.09/294.77 | 71.527 | 1.0234 | schematic: CLK->Z 194.1 ps > target 183.52 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.3 0.95 3 | 14 | 185.73/279.72 | 70.434 | 1.0123 | schematic: CLK->Z 185.7 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.15 0.63 0.3 0.95 3 | 14 | 186.97/282.25 | 69.728 | 1.017 | schematic: CLK->Z 187.0 ps > target 183.52 ps at typ |
| 0.9 0.85 0.3 0.15 0.63 0.3 0.95 3 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.35 0.15 0.63 0.3 0.95 3 | 14 | 186.33/280.88 | 70.652 | 1.0191 | schematic: CLK->Z 186.3 ps > target 183.52 ps at typ |
| 0.85 0.85 0.3 0.2 0.63 0.3 0.95 3 | 14 | 189.01/285.48 | 71.373 | 1.0161 | schematic: CLK->Z 189.0 ps > target 183.52 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.3 1.0 3 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.85 0.3 0.15 0.58 0.3 1.0 3 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.3 0.15 0.63 0.3 1.0 3 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.85 0.3 0.15 0.48 0.3 1.05 3 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.85 0.3 0.15 0.58 0.3 1.05 3 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.3 0.15 0.58 0.35 0.95 3 | 14 | 188.49/284.06 | 71.167 | 1.0147 | schematic: CLK->Z 188.5 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.15 0.58 0.35 0.95 3 | 14 | 189.86/286.8 | 70.461 | 1.0193 | schematic: CLK->Z 189.9 ps > target 183.52 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.35 0.95 3 | 14 | 188.35/283.82 | 71.212 | 1.0142 | schematic: CLK->Z 188.4 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.15 0.48 0.4 0.95 3 | 14 | 193.21/292.11 | 71.204 | 1.0221 | schematic: CLK->Z 193.2 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.15 0.58 0.4 0.95 3 | 14 | 192.59/291.08 | 71.241 | 1.021 | schematic: CLK->Z 192.6 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.15 0.48 0.3 0.7 4 | 15 | 193.89/293.33 | 71.028 | 1.0219 | schematic: CLK->Z 193.9 ps > target 183.52 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.7 4 | 15 | 191.79/289.38 | 71.771 | 1.0164 | schematic: CLK->Z 191.8 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.15 0.58 0.3 0.7 4 | 15 | 193.26/292.28 | 71.064 | 1.0208 | schematic: CLK->Z 193.3 ps > target 183.52 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.3 0.7 4 | 15 | 191.64/289.12 | 71.813 | 1.0158 | schematic: CLK->Z 191.6 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.15 0.48 0.3 0.95 4 | 15 | 192.0/290.68 | 75.181 | 1.0264 | schematic: CLK->Z 192.0 ps > target 183.52 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.95 4 | 15 | 189.47/285.99 | 75.929 | 1.0212 | schematic: CLK->Z 189.5 ps > target 183.52 ps at typ |
| 0.8 0.85 0.3 0.15 0.58 0.3 0.95 4 | 15 | 191.35/289.58 | 75.22 | 1.0253 | schematic: CLK->Z 191.3 ps > target 183.52 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.3 0.95 4 | 15 | 189.31/285.7 | 75.973 | 1.0207 | schematic: CLK->Z 189.3 ps > target 183.52 ps at typ |
| 0.85 0.9 0.3 0.15 0.58 0.3 0.95 3 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.9 0.3 0.15 0.58 0.3 0.95 3 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.9 0.3 0.15 0.63 0.3 0.95 3 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.95 0.3 0.15 0.48 0.3 0.95 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.95 0.3 0.15 0.48 0.3 0.95 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.95 0.3 0.15 0.48 0.3 0.95 3 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.95 0.3 0.15 0.58 0.3 0.95 3 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.65 0.3 0.15 0.63 0.3 0.95 3 | 14 | 201.06/303.18 | 69.643 | 1.0121 | schematic: CLK->Z 201.1 ps > target 181.71 ps at typ |
| 0.85 0.75 0.3 0.15 0.63 0.3 0.95 3 | 14 | 192.45/289.88 | 70.035 | 1.0122 | schematic: CLK->Z 192.5 ps > target 181.71 ps at typ |
| 0.85 0.8 0.3 0.15 0.63 0.3 0.95 3 | 14 | 188.9/284.48 | 70.234 | 1.0122 | schematic: CLK->Z 188.9 ps > target 181.71 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.3 0.95 2 | 13 | 188.66/283.78 | 64.98 | 1.0003 | schematic: CLK->Z 188.7 ps > target 181.71 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.45 1.2 2 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.3 0.15 0.63 0.3 0.75 3 | 14 | 190.07/286.32 | 67.98 | 1.0084 | schematic: CLK->Z 190.1 ps > target 181.71 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.3 0.85 3 | 14 | 187.43/282.25 | 69.205 | 1.0104 | schematic: CLK->Z 187.4 ps > target 181.71 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.3 0.9 3 | 14 | 186.48/280.82 | 69.818 | 1.0113 | schematic: CLK->Z 186.5 ps > target 181.71 ps at typ |
| 0.85 0.85 0.3 0.15 0.43 0.3 0.95 3 | 14 | 186.81/281.53 | 70.341 | 1.0148 | schematic: CLK->Z 186.8 ps > target 181.71 ps at typ |
| 0.85 0.85 0.3 0.15 0.53 0.3 0.95 3 | 14 | 186.06/280.28 | 70.352 | 1.0134 | schematic: CLK->Z 186.1 ps > target 181.71 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.95 3 | 14 | 185.86/279.94 | 70.386 | 1.0128 | schematic: CLK->Z 185.9 ps > target 181.71 ps at typ |
| 0.65 0.85 0.3 0.15 0.63 0.3 0.95 3 | 14 | 193.2/294.3 | 67.616 | 1.0315 | schematic: CLK->Z 193.2 ps > target 181.71 ps at typ |
| 0.75 0.85 0.3 0.15 0.63 0.3 0.95 3 | 14 | 188.57/285.42 | 69.023 | 1.0218 | schematic: CLK->Z 188.6 ps > target 181.71 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.3 0.95 3 | 14 | 185.73/279.72 | 70.434 | 1.0123 | schematic: CLK->Z 185.7 ps > target 181.71 ps at typ |
| 0.8 0.85 0.3 0.15 0.63 0.3 0.95 3 | 14 | 186.97/282.25 | 69.728 | 1.017 | schematic: CLK->Z 187.0 ps > target 181.71 ps at typ |
| 0.95 0.85 0.3 0.15 0.63 0.3 0.95 3 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.9 0.85 0.3 0.15 0.63 0.3 0.95 3 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.35 0.15 0.63 0.3 0.95 3 | 14 | 186.33/280.88 | 70.652 | 1.0191 | schematic: CLK->Z 186.3 ps > target 181.71 ps at typ |
| 0.85 0.85 0.4 0.15 0.63 0.3 0.95 3 | 14 | 186.9/281.98 | 70.873 | 1.0258 | schematic: CLK->Z 186.9 ps > target 181.71 ps at typ |
| 0.85 0.85 0.5 0.15 0.63 0.3 0.95 3 | 14 | 187.99/284.04 | 71.352 | 1.0379 | schematic: CLK->Z 188.0 ps > target 181.71 ps at typ |
| 0.85 0.85 0.3 0.2 0.63 0.3 0.95 3 | 14 | 189.01/285.48 | 71.373 | 1.0161 | schematic: CLK->Z 189.0 ps > target 181.71 ps at typ |
| 0.85 0.85 0.3 0.25 0.63 0.3 0.95 3 | 14 | 192.36/291.25 | 72.322 | 1.019 | schematic: CLK->Z 192.4 ps > target 181.71 ps at typ |
| 0.85 0.85 0.3 0.35 0.63 0.3 0.95 3 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.85 0.85 0.3 0.15 0.63 0.3 1.0 3 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.3 0.15 0.63 0.3 1.05 3 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.3 0.15 0.63 0.3 1.15 3 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.3 0.15 0.63 0.35 0.95 3 | 14 | 188.35/283.82 | 71.212 | 1.0142 | schematic: CLK->Z 188.4 ps > target 181.71 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.4 0.95 3 | 14 | 190.96/287.9 | 71.992 | 1.0161 | schematic: CLK->Z 191.0 ps > target 181.71 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.5 0.95 3 | 14 | 196.16/296.02 | 73.564 | 1.0194 | schematic: CLK->Z 196.2 ps > target 181.71 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.3 0.7 4 | 15 | 191.64/289.12 | 71.813 | 1.0158 | schematic: CLK->Z 191.6 ps > target 181.71 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.3 0.95 4 | 15 | 189.31/285.7 | 75.973 | 1.0207 | schematic: CLK->Z 189.3 ps > target 181.71 ps at typ |
| 0.85 0.9 0.3 0.15 0.63 0.3 0.95 3 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.95 0.3 0.15 0.63 0.3 0.95 3 |  |  |  |  | layout: dom_cmp_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
