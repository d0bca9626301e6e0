# Sizing report: dom_maj3_1

Targets (ps, at slew 0.0966 ns, load 0.0234 pF): CLK->Z {'typ': 196.9, 'slow': 292.8}, data->Z {'typ': 196.9, 'slow': 292.8}. Droop limit: domino/sim/bench.py DroopLimit.

Accepted: {"foot_w": 0.85, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.63, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.85}, 14 sites.

- sch typ: CLK->Z 182.92 ps, data->Z 171.98 ps, E 69.973 fJ, X min 1.1797 V, droop pass
- sch slow: CLK->Z 272.85 ps, data->Z 254.64 ps, E 55.538 fJ, X min 1.0511 V, droop pass
- pex typ: CLK->Z 195.15 ps, data->Z 185.82 ps, E 74.058 fJ, X min 1.1979 V, droop pass
- pex slow: CLK->Z 292.47 ps, data->Z 278.42 ps, E 58.612 fJ, X min 1.0773 V, droop pass

Points screened: 297; confirmed (layout, DRC, LVS, extraction): 2; paths searched: 1 (without the oversized start).

## Path

- grow invp_w+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.65, "stack_w": 0.75} schematic
- grow invp_w+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.95, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.65, "stack_w": 0.75} schematic
- grow keep_l+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.95, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.65, "stack_w": 0.75} schematic
- grow pre_w-0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.95, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75} schematic
- grow foot_w+0.1 {"foot_w": 0.85, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.95, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75} ok
- descend invn_w-0.1 {"foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75}  13
- descend stack_w-0.1 {"foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.65}  13
- descend pre_w-0.1 {"foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.35, "stack_w": 0.65}  13
- descend invp_w-0.1 {"foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.35, "stack_w": 0.65}  13
- descend pre_w-0.05 {"foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.65}  13
- descend invp_w-0.05 {"foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.8, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.65}  13
- confirm  {"foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.8, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.65} pex 13
- grow stack_w+0.2 {"foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.8, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.85} schematic
- grow inv_nf+0.2 {"foot_w": 0.85, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.8, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.85} schematic
- grow invp_w+0.1 {"foot_w": 0.85, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.85} schematic
- grow keep_l+0.1 {"foot_w": 0.85, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.58, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.85} schematic
- grow invp_w+0.05 {"foot_w": 0.85, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.58, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.85} schematic
- grow keep_l+0.05 {"foot_w": 0.85, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.63, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.85} schematic
- confirm  {"foot_w": 0.85, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.63, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.85} accepted 14

## Every screened point

point = stack_w foot_w pre_w keep_w keep_l invn_w invp_w inv_nf; margin = the screen margin.

| point | sites | CLK->Z typ/slow ps | E fJ | X min V | rejected by |
|---|---|---|---|---|---|
| 0.75 0.55 0.65 0.15 0.28 0.4 0.55 2 | 12 | 251.39/381.91 | 62.049 | 1.0671 | schematic: CLK->Z 251.4 ps > target 196.9 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.75 2 | 12 | 234.55/355.24 | 63.522 | 1.0682 | schematic: CLK->Z 234.5 ps > target 196.9 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.95 2 | 12 | 226.38/342.75 | 65.082 | 1.0692 | schematic: CLK->Z 226.4 ps > target 196.9 ps at typ |
| 0.75 0.55 0.45 0.15 0.48 0.4 0.95 2 | 13 | 218.4/329.26 | 63.716 | 1.0648 | schematic: CLK->Z 218.4 ps > target 196.9 ps at typ |
| 0.75 0.55 0.65 0.15 0.48 0.4 0.95 2 | 13 | 221.02/334.19 | 64.667 | 1.0724 | schematic: CLK->Z 221.0 ps > target 196.9 ps at typ |
| 0.75 0.65 0.45 0.15 0.48 0.4 0.95 2 | 13 | 207.38/311.86 | 64.085 | 1.0648 | schematic: CLK->Z 207.4 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 1 | 11 | 285.98/435.02 | 58.804 | 1.0607 | schematic: CLK->Z 286.0 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 1 | 11 | 249.13/376.58 | 59.275 | 1.0619 | schematic: CLK->Z 249.1 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 1 | 11 | 228.8/344.99 | 59.919 | 1.0629 | schematic: CLK->Z 228.8 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.95 1 | 12 | 222.49/334.62 | 58.607 | 1.0591 | schematic: CLK->Z 222.5 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.95 1 | 12 | 224.85/338.98 | 59.493 | 1.0679 | schematic: CLK->Z 224.9 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.1 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.2 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.48 0.8 1.2 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.48 0.8 1.2 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.35 0.15 0.48 0.3 0.85 2 | 13 | 198.91/299.6 | 60.802 | 1.0605 | schematic: CLK->Z 198.9 ps > target 196.9 ps at typ |
| 0.65 0.75 0.35 0.15 0.48 0.3 0.95 2 | 13 | 195.97/295.19 | 61.602 | 1.061 | schematic: CLK->Z 295.2 ps > target 292.8 ps at slow |
| 0.65 0.75 0.45 0.15 0.48 0.3 0.95 2 | 13 | 197.34/297.79 | 62.105 | 1.0675 | schematic: CLK->Z 197.3 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.95 2 | 13 | 194.64/292.09 | 63.442 | 1.0636 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.35 2 | 12 | 269.38/413.34 | 61.453 | 1.0656 | schematic: CLK->Z 269.4 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 | 12 | 227.9/344.31 | 61.796 | 1.0598 | schematic: CLK->Z 227.9 ps > target 196.9 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 | 12 | 230.28/348.69 | 62.7 | 1.067 | schematic: CLK->Z 230.3 ps > target 196.9 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.55 2 | 12 | 232.55/352.8 | 63.561 | 1.0706 | schematic: CLK->Z 232.6 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.55 2 | 12 | 255.09/395.4 | 66.998 | 1.0639 | schematic: CLK->Z 255.1 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.55 2 | 13 | 225.82/341.78 | 62.238 | 1.0708 | schematic: CLK->Z 225.8 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 | 12 | 211.3/318.02 | 63.254 | 1.0611 | schematic: CLK->Z 211.3 ps > target 196.9 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 | 12 | 213.64/322.34 | 64.182 | 1.0682 | schematic: CLK->Z 213.6 ps > target 196.9 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.75 2 | 12 | 215.87/326.39 | 65.061 | 1.0717 | schematic: CLK->Z 215.9 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.75 2 | 12 | 236.18/364.96 | 68.195 | 1.0649 | schematic: CLK->Z 236.2 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 2 | 13 | 207.09/311.42 | 62.878 | 1.0639 | schematic: CLK->Z 207.1 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.75 2 | 13 | 209.45/315.82 | 63.808 | 1.0716 | schematic: CLK->Z 209.5 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.85 2 | 13 | 202.42/304.18 | 63.668 | 1.0643 | schematic: CLK->Z 202.4 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.95 2 | 12 | 203.17/305.57 | 64.797 | 1.0621 | schematic: CLK->Z 203.2 ps > target 196.9 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.95 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 2 | 12 | 205.48/309.86 | 65.747 | 1.0691 | schematic: CLK->Z 205.5 ps > target 196.9 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.95 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.95 2 | 12 | 207.68/313.86 | 66.644 | 1.0725 | schematic: CLK->Z 207.7 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.95 2 | 12 | 226.83/350.41 | 69.607 | 1.0659 | schematic: CLK->Z 226.8 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.4 0.95 2 | 13 | 200.35/301.11 | 64.518 | 1.0636 | schematic: CLK->Z 200.3 ps > target 196.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.48 0.4 0.95 2 | 13 | 197.81/296.68 | 63.965 | 1.0573 | schematic: CLK->Z 197.8 ps > target 196.9 ps at typ |
| 0.55 0.75 0.45 0.15 0.48 0.4 0.95 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.45 0.15 0.48 0.4 0.95 2 | 13 | 202.24/305.56 | 63.128 | 1.0685 | schematic: CLK->Z 202.2 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.95 2 | 13 | 199.08/299.1 | 64.465 | 1.0647 | schematic: CLK->Z 199.1 ps > target 196.9 ps at typ |
| 0.85 0.75 0.45 0.15 0.48 0.4 0.95 2 | 13 | 197.49/295.52 | 65.813 | 1.0605 | schematic: CLK->Z 197.5 ps > target 196.9 ps at typ |
| 0.95 0.75 0.45 0.15 0.48 0.4 0.95 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.55 0.15 0.48 0.4 0.95 2 | 13 | 200.27/301.35 | 64.949 | 1.0695 | schematic: CLK->Z 200.3 ps > target 196.9 ps at typ |
| 0.55 0.75 0.65 0.15 0.48 0.4 0.95 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.95 2 | 13 | 201.41/303.48 | 65.417 | 1.0723 | schematic: CLK->Z 201.4 ps > target 196.9 ps at typ |
| 0.95 0.75 0.65 0.15 0.48 0.4 0.95 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.85 0.15 0.48 0.4 0.95 2 | 13 | 203.61/307.51 | 66.313 | 1.0752 | schematic: CLK->Z 203.6 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.25 0.48 0.4 0.95 2 | 13 | 207.24/313.69 | 66.266 | 1.0638 | schematic: CLK->Z 207.2 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.35 0.48 0.4 0.95 2 | 13 | 216.16/329.31 | 68.161 | 1.0634 | schematic: CLK->Z 216.2 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.35 0.48 0.4 0.95 2 | 13 | 218.52/333.69 | 69.121 | 1.0695 | schematic: CLK->Z 218.5 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.58 0.4 0.95 2 | 13 | 198.51/298.18 | 64.513 | 1.0654 | schematic: CLK->Z 198.5 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 1.05 2 | 13 | 196.69/295.54 | 65.266 | 1.065 | schematic: CLK->Z 295.5 ps > target 292.8 ps at slow |
| 0.75 0.75 0.65 0.15 0.28 0.4 1.15 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.48 0.4 1.15 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.48 0.4 1.15 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.48 0.5 0.95 2 | 13 | 203.48/306.04 | 65.477 | 1.0656 | schematic: CLK->Z 203.5 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.55 2 | 12 | 240.82/365.41 | 64.835 | 1.0693 | schematic: CLK->Z 240.8 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.75 2 | 12 | 223.36/337.73 | 66.281 | 1.0702 | schematic: CLK->Z 223.4 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.95 2 | 12 | 214.68/324.4 | 67.819 | 1.0709 | schematic: CLK->Z 214.7 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.6 0.95 2 | 13 | 207.85/312.94 | 66.484 | 1.0664 | schematic: CLK->Z 207.9 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.6 0.95 2 | 13 | 210.22/317.38 | 67.429 | 1.0735 | schematic: CLK->Z 210.2 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.35 3 | 13 | 236.76/361.63 | 63.114 | 1.0675 | schematic: CLK->Z 236.8 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.5 3 | 13 | 216.86/328.35 | 64.759 | 1.0687 | schematic: CLK->Z 216.9 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.65 3 | 13 | 207.64/313.62 | 66.508 | 1.0698 | schematic: CLK->Z 207.6 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.65 3 | 14 | 201.06/302.56 | 65.208 | 1.0653 | schematic: CLK->Z 201.1 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.3 0.65 3 | 14 | 203.41/306.97 | 66.161 | 1.0727 | schematic: CLK->Z 203.4 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 3 | 13 | 220.2/333.52 | 66.908 | 1.0705 | schematic: CLK->Z 220.2 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 3 | 13 | 211.06/319.15 | 69.25 | 1.0714 | schematic: CLK->Z 211.1 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 3 | 13 | 207.86/314.51 | 71.651 | 1.0722 | schematic: CLK->Z 207.9 ps > target 196.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.95 3 | 14 | 201.09/303.02 | 70.338 | 1.0674 | schematic: CLK->Z 201.1 ps > target 196.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.95 3 | 14 | 203.42/307.44 | 71.3 | 1.0743 | schematic: CLK->Z 203.4 ps > target 196.9 ps at typ |
| 0.65 0.8 0.3 0.15 0.48 0.3 0.8 2 | 13 | 196.98/296.52 | 60.341 | 1.0557 | schematic: CLK->Z 197.0 ps > target 196.9 ps at typ |
| 0.65 0.8 0.3 0.15 0.48 0.3 0.85 2 | 13 | 195.06/293.57 | 60.738 | 1.056 | schematic: CLK->Z 293.6 ps > target 292.8 ps at slow |
| 0.65 0.8 0.35 0.15 0.48 0.3 0.85 2 | 13 | 195.76/294.93 | 60.994 | 1.0605 | schematic: CLK->Z 294.9 ps > target 292.8 ps at slow |
| 0.65 0.85 0.3 0.15 0.48 0.3 0.8 1 | 12 | 226.24/341.42 | 55.823 | 1.0484 | schematic: CLK->Z 226.2 ps > target 196.9 ps at typ |
| 0.65 0.85 0.3 0.15 0.48 0.3 0.85 1 | 12 | 221.09/333.4 | 56.003 | 1.0487 | schematic: CLK->Z 221.1 ps > target 196.9 ps at typ |
| 0.65 0.85 0.35 0.15 0.48 0.3 0.85 1 | 12 | 221.79/334.73 | 56.243 | 1.0541 | schematic: CLK->Z 221.8 ps > target 196.9 ps at typ |
| 0.65 0.85 0.35 0.15 0.48 0.3 0.95 1 | 12 | 213.3/321.62 | 56.616 | 1.0547 | schematic: CLK->Z 213.3 ps > target 196.9 ps at typ |
| 0.65 0.85 0.45 0.15 0.48 0.3 0.95 1 | 12 | 214.64/324.1 | 57.081 | 1.0621 | schematic: CLK->Z 214.6 ps > target 196.9 ps at typ |
| 0.75 0.85 0.45 0.15 0.48 0.3 0.95 1 | 12 | 213.73/321.33 | 58.442 | 1.0579 | schematic: CLK->Z 213.7 ps > target 196.9 ps at typ |
| 0.75 0.85 0.45 0.15 0.48 0.4 0.95 1 | 12 | 216.37/325.51 | 58.987 | 1.059 | schematic: CLK->Z 216.4 ps > target 196.9 ps at typ |
| 0.65 0.85 0.3 0.15 0.48 0.6 1.2 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.35 0.15 0.48 0.6 1.2 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.45 0.15 0.48 0.6 1.2 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.45 0.15 0.48 0.6 1.2 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.45 0.15 0.48 0.8 1.2 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.3 0.15 0.48 0.3 0.75 2 | 13 | 196.51/296.01 | 60.137 | 1.0553 | schematic: CLK->Z 296.0 ps > target 292.8 ps at slow |
| 0.65 0.85 0.35 0.15 0.48 0.3 0.75 2 | 13 | 197.21/297.35 | 60.392 | 1.0599 | schematic: CLK->Z 197.2 ps > target 196.9 ps at typ |
| 0.65 0.85 0.3 0.15 0.43 0.3 0.8 2 | 13 | 194.74/293.3 | 60.542 | 1.0554 | schematic: CLK->Z 293.3 ps > target 292.8 ps at slow |
| 0.65 0.85 0.3 0.15 0.48 0.3 0.8 2 | 13 | 194.19/292.42 | 60.533 | 1.0557 |  |
| 0.6 0.85 0.3 0.15 0.48 0.3 0.8 2 | 13 | 196.12/296.37 | 59.869 | 1.0585 | schematic: CLK->Z 296.4 ps > target 292.8 ps at slow |
| 0.7 0.85 0.3 0.15 0.48 0.3 0.8 2 | 13 | 192.76/289.41 | 61.201 | 1.0528 |  |
| 0.65 0.85 0.35 0.15 0.48 0.3 0.8 2 | 13 | 194.89/293.76 | 60.788 | 1.0602 | schematic: CLK->Z 293.8 ps > target 292.8 ps at slow |
| 0.65 0.85 0.3 0.2 0.48 0.3 0.8 2 | 13 | 198.56/300.35 | 61.432 | 1.056 | schematic: CLK->Z 198.6 ps > target 196.9 ps at typ |
| 0.65 0.85 0.3 0.15 0.53 0.3 0.8 2 | 13 | 193.82/291.83 | 60.548 | 1.0559 |  |
| 0.65 0.85 0.35 0.15 0.38 0.3 0.85 2 | 13 | 194.3/292.94 | 61.236 | 1.0595 | schematic: CLK->Z 292.9 ps > target 292.8 ps at slow |
| 0.65 0.85 0.3 0.15 0.43 0.3 0.85 2 | 13 | 192.8/290.34 | 60.938 | 1.0557 |  |
| 0.65 0.85 0.35 0.15 0.43 0.3 0.85 2 | 13 | 193.49/291.67 | 61.194 | 1.06 |  |
| 0.65 0.85 0.3 0.15 0.48 0.3 0.85 2 | 13 | 192.25/289.46 | 60.93 | 1.056 |  |
| 0.6 0.85 0.3 0.15 0.48 0.3 0.85 2 | 13 | 194.27/293.55 | 60.267 | 1.0588 | schematic: CLK->Z 293.6 ps > target 292.8 ps at slow |
| 0.7 0.85 0.3 0.15 0.48 0.3 0.85 2 | 13 | 190.76/286.33 | 61.598 | 1.0532 |  |
| 0.55 0.85 0.35 0.15 0.48 0.3 0.85 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.85 0.35 0.15 0.48 0.3 0.85 2 | 13 | 192.95/290.8 | 61.186 | 1.0604 |  |
| 0.6 0.85 0.35 0.15 0.48 0.3 0.85 2 | 13 | 195.01/294.96 | 60.523 | 1.063 | schematic: CLK->Z 295.0 ps > target 292.8 ps at slow |
| 0.75 0.85 0.35 0.15 0.48 0.3 0.85 2 | 13 | 190.32/285.18 | 62.524 | 1.0552 |  |
| 0.7 0.85 0.35 0.15 0.48 0.3 0.85 2 | 13 | 191.43/287.6 | 61.854 | 1.0578 |  |
| 0.65 0.85 0.4 0.15 0.48 0.3 0.85 2 | 13 | 193.62/292.08 | 61.438 | 1.0641 |  |
| 0.65 0.85 0.45 0.15 0.48 0.3 0.85 2 | 13 | 194.28/293.31 | 61.685 | 1.067 | schematic: CLK->Z 293.3 ps > target 292.8 ps at slow |
| 0.75 0.85 0.45 0.15 0.48 0.3 0.85 2 | 13 | 191.53/287.49 | 63.026 | 1.0631 |  |
| 0.65 0.85 0.3 0.2 0.48 0.3 0.85 2 | 13 | 196.56/297.28 | 61.824 | 1.0563 | schematic: CLK->Z 297.3 ps > target 292.8 ps at slow |
| 0.65 0.85 0.35 0.2 0.48 0.3 0.85 2 | 13 | 197.25/298.61 | 62.08 | 1.0602 | schematic: CLK->Z 197.3 ps > target 196.9 ps at typ |
| 0.65 0.85 0.35 0.25 0.48 0.3 0.85 2 | 13 | 201.83/306.68 | 63.008 | 1.0602 | schematic: CLK->Z 201.8 ps > target 196.9 ps at typ |
| 0.65 0.85 0.3 0.15 0.53 0.3 0.85 2 | 13 | 191.88/288.87 | 60.946 | 1.0563 |  |
| 0.65 0.85 0.35 0.15 0.53 0.3 0.85 2 | 13 | 192.58/290.22 | 61.203 | 1.0608 |  |
| 0.65 0.85 0.35 0.15 0.58 0.3 0.85 2 | 13 | 192.35/289.84 | 61.238 | 1.0612 |  |
| 0.65 0.85 0.3 0.15 0.48 0.3 0.9 2 | 13 | 190.64/287.02 | 61.329 | 1.0563 |  |
| 0.65 0.85 0.35 0.15 0.48 0.3 0.9 2 | 13 | 191.34/288.36 | 61.586 | 1.0607 |  |
| 0.65 0.85 0.35 0.15 0.38 0.3 0.95 2 | 13 | 191.34/288.5 | 62.031 | 1.06 |  |
| 0.65 0.85 0.45 0.15 0.38 0.3 0.95 2 | 13 | 192.65/290.97 | 62.533 | 1.0662 |  |
| 0.75 0.85 0.45 0.15 0.38 0.3 0.95 2 | 13 | 189.38/284.28 | 63.86 | 1.0623 |  |
| 0.55 0.85 0.35 0.15 0.48 0.3 0.95 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.85 0.35 0.15 0.48 0.3 0.95 2 | 13 | 190.0/286.35 | 61.987 | 1.0609 |  |
| 0.75 0.85 0.35 0.15 0.48 0.3 0.95 2 | 13 | 187.1/280.27 | 63.323 | 1.0558 |  |
| 0.55 0.85 0.45 0.15 0.48 0.3 0.95 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.85 0.45 0.15 0.48 0.3 0.95 2 | 13 | 191.32/288.86 | 62.49 | 1.0675 |  |
| 0.75 0.85 0.45 0.15 0.48 0.3 0.95 2 | 13 | 188.3/282.58 | 63.828 | 1.0635 |  |
| 0.85 0.85 0.45 0.15 0.48 0.3 0.95 2 | 13 | 186.75/278.96 | 65.176 | 1.0592 |  |
| 0.65 0.85 0.55 0.15 0.48 0.3 0.95 2 | 13 | 192.57/291.2 | 62.972 | 1.0713 |  |
| 0.75 0.85 0.55 0.15 0.48 0.3 0.95 2 | 13 | 189.44/284.72 | 64.314 | 1.0685 |  |
| 0.65 0.85 0.35 0.25 0.48 0.3 0.95 2 | 13 | 198.66/301.9 | 63.79 | 1.0607 | schematic: CLK->Z 198.7 ps > target 196.9 ps at typ |
| 0.65 0.85 0.45 0.25 0.48 0.3 0.95 2 | 13 | 199.99/304.38 | 64.296 | 1.0661 | schematic: CLK->Z 200.0 ps > target 196.9 ps at typ |
| 0.75 0.85 0.45 0.25 0.48 0.3 0.95 2 | 13 | 195.91/296.07 | 65.604 | 1.0625 | schematic: CLK->Z 296.1 ps > target 292.8 ps at slow |
| 0.65 0.85 0.35 0.15 0.58 0.3 0.95 2 | 13 | 189.39/285.37 | 62.042 | 1.0616 |  |
| 0.65 0.85 0.45 0.15 0.58 0.3 0.95 2 | 13 | 190.72/287.9 | 62.546 | 1.0684 |  |
| 0.75 0.85 0.45 0.15 0.58 0.3 0.95 2 | 13 | 187.85/281.86 | 63.891 | 1.0643 |  |
| 0.65 0.85 0.35 0.15 0.48 0.3 1.05 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.45 0.15 0.48 0.3 1.05 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.45 0.15 0.48 0.3 1.05 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.3 0.15 0.48 0.35 0.8 2 | 13 | 196.66/296.33 | 61.052 | 1.0565 | schematic: CLK->Z 296.3 ps > target 292.8 ps at slow |
| 0.65 0.85 0.3 0.15 0.48 0.35 0.85 2 | 13 | 194.69/293.32 | 61.449 | 1.0568 | schematic: CLK->Z 293.3 ps > target 292.8 ps at slow |
| 0.65 0.85 0.35 0.15 0.48 0.35 0.85 2 | 13 | 195.39/294.67 | 61.704 | 1.0611 | schematic: CLK->Z 294.7 ps > target 292.8 ps at slow |
| 0.75 0.85 0.45 0.15 0.48 0.4 0.75 2 | 13 | 200.62/301.69 | 63.264 | 1.0638 | schematic: CLK->Z 200.6 ps > target 196.9 ps at typ |
| 0.65 0.85 0.35 0.15 0.48 0.4 0.85 2 | 13 | 197.81/298.5 | 62.217 | 1.0618 | schematic: CLK->Z 197.8 ps > target 196.9 ps at typ |
| 0.75 0.85 0.45 0.15 0.48 0.4 0.85 2 | 13 | 195.93/294.44 | 64.054 | 1.0642 | schematic: CLK->Z 294.4 ps > target 292.8 ps at slow |
| 0.75 0.85 0.45 0.15 0.28 0.4 0.95 2 | 12 | 196.31/295.22 | 65.157 | 1.062 | schematic: CLK->Z 295.2 ps > target 292.8 ps at slow |
| 0.75 0.85 0.45 0.15 0.38 0.4 0.95 2 | 13 | 193.72/291.16 | 64.895 | 1.0636 |  |
| 0.65 0.85 0.35 0.15 0.48 0.4 0.95 2 | 13 | 194.74/293.85 | 63.013 | 1.0622 | schematic: CLK->Z 293.9 ps > target 292.8 ps at slow |
| 0.75 0.85 0.35 0.15 0.48 0.4 0.95 2 | 13 | 191.36/287.01 | 64.351 | 1.0572 |  |
| 0.55 0.85 0.45 0.15 0.48 0.4 0.95 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.85 0.45 0.15 0.48 0.4 0.95 2 | 13 | 196.07/296.39 | 63.513 | 1.0684 | schematic: CLK->Z 296.4 ps > target 292.8 ps at slow |
| 0.75 0.85 0.45 0.15 0.48 0.4 0.95 2 | 13 | 192.58/289.35 | 64.851 | 1.0646 |  |
| 0.85 0.85 0.45 0.15 0.48 0.4 0.95 2 | 13 | 190.67/285.16 | 66.2 | 1.0604 |  |
| 0.95 0.85 0.45 0.15 0.48 0.4 0.95 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.55 0.15 0.48 0.4 0.95 2 | 13 | 193.73/291.51 | 65.336 | 1.0694 |  |
| 0.75 0.85 0.65 0.15 0.48 0.4 0.95 2 | 13 | 194.83/293.55 | 65.804 | 1.0723 | schematic: CLK->Z 293.6 ps > target 292.8 ps at slow |
| 0.75 0.85 0.45 0.25 0.48 0.4 0.95 2 | 13 | 200.29/303.06 | 66.632 | 1.0637 | schematic: CLK->Z 200.3 ps > target 196.9 ps at typ |
| 0.75 0.85 0.45 0.35 0.48 0.4 0.95 2 | 13 | 208.68/317.67 | 68.501 | 1.0634 | schematic: CLK->Z 208.7 ps > target 196.9 ps at typ |
| 0.75 0.85 0.45 0.15 0.58 0.4 0.95 2 | 13 | 192.08/288.54 | 64.905 | 1.0653 |  |
| 0.75 0.85 0.45 0.15 0.48 0.4 1.05 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.45 0.15 0.48 0.4 1.15 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.45 0.15 0.48 0.5 0.95 2 | 13 | 196.82/296.04 | 65.863 | 1.0655 | schematic: CLK->Z 296.0 ps > target 292.8 ps at slow |
| 0.75 0.85 0.45 0.15 0.48 0.6 0.95 2 | 13 | 201.04/302.68 | 66.87 | 1.0664 | schematic: CLK->Z 201.0 ps > target 196.9 ps at typ |
| 0.65 0.85 0.3 0.15 0.48 0.3 0.55 3 | 14 | 201.09/304.01 | 62.316 | 1.0582 | schematic: CLK->Z 201.1 ps > target 196.9 ps at typ |
| 0.65 0.85 0.35 0.15 0.48 0.3 0.55 3 | 14 | 201.8/305.38 | 62.567 | 1.0623 | schematic: CLK->Z 201.8 ps > target 196.9 ps at typ |
| 0.65 0.85 0.35 0.15 0.48 0.3 0.65 3 | 14 | 196.93/297.65 | 63.757 | 1.0629 | schematic: CLK->Z 196.9 ps > target 196.9 ps at typ |
| 0.65 0.85 0.45 0.15 0.48 0.3 0.65 3 | 14 | 198.26/300.2 | 64.256 | 1.069 | schematic: CLK->Z 198.3 ps > target 196.9 ps at typ |
| 0.75 0.85 0.45 0.15 0.48 0.3 0.65 3 | 14 | 194.45/292.62 | 65.594 | 1.0652 |  |
| 0.65 0.85 0.3 0.15 0.48 0.3 0.8 3 | 14 | 192.47/290.57 | 65.326 | 1.06 |  |
| 0.65 0.85 0.3 0.15 0.48 0.3 0.85 3 | 14 | 191.83/289.67 | 65.937 | 1.0603 |  |
| 0.65 0.85 0.35 0.15 0.48 0.3 0.85 3 | 14 | 192.54/291.03 | 66.17 | 1.0639 |  |
| 0.65 0.85 0.35 0.15 0.48 0.3 0.95 3 | 14 | 191.89/290.24 | 67.388 | 1.0644 |  |
| 0.65 0.85 0.45 0.15 0.48 0.3 0.95 3 | 14 | 193.22/292.79 | 67.882 | 1.07 |  |
| 0.75 0.85 0.45 0.15 0.48 0.3 0.95 3 | 14 | 188.28/283.33 | 69.215 | 1.0664 |  |
| 0.75 0.85 0.45 0.15 0.48 0.4 0.95 3 | 14 | 194.13/292.53 | 70.723 | 1.0674 |  |
| 0.65 0.9 0.3 0.15 0.48 0.3 0.8 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.9 0.3 0.15 0.48 0.3 0.85 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.9 0.35 0.15 0.48 0.3 0.85 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.35 0.15 0.48 0.3 0.85 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.35 0.15 0.48 0.3 0.95 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.95 0.45 0.15 0.48 0.3 0.95 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.45 0.15 0.48 0.3 0.95 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.95 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.45 0.15 0.48 0.4 0.95 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.65 0.15 0.48 0.4 0.95 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.3 0.15 0.48 0.3 0.8 2 | 13 | 207.65/312.54 | 59.771 | 1.0558 | schematic: CLK->Z 207.6 ps > target 180.23 ps at typ |
| 0.85 0.65 0.3 0.15 0.48 0.3 0.8 2 | 13 | 205.64/307.25 | 62.463 | 1.0444 | schematic: CLK->Z 205.6 ps > target 180.23 ps at typ |
| 0.85 0.65 0.3 0.15 0.48 0.3 0.8 3 | 14 | 201.48/301.35 | 67.26 | 1.0501 | schematic: CLK->Z 201.5 ps > target 180.23 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.8 3 | 14 | 192.66/287.67 | 67.639 | 1.0501 | schematic: CLK->Z 192.7 ps > target 180.23 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.9 3 | 14 | 190.99/285.18 | 68.86 | 1.051 | schematic: CLK->Z 191.0 ps > target 180.23 ps at typ |
| 0.85 0.75 0.3 0.15 0.58 0.3 0.9 3 | 14 | 190.45/284.25 | 68.913 | 1.0508 | schematic: CLK->Z 190.4 ps > target 180.23 ps at typ |
| 0.85 0.8 0.3 0.15 0.58 0.3 0.9 3 | 14 | 186.82/278.74 | 69.111 | 1.0508 | schematic: CLK->Z 186.8 ps > target 180.23 ps at typ |
| 0.85 0.8 0.3 0.15 0.58 0.3 0.95 3 | 14 | 186.27/277.95 | 69.726 | 1.0512 | schematic: CLK->Z 186.3 ps > target 180.23 ps at typ |
| 0.85 0.8 0.3 0.15 0.63 0.3 0.95 3 | 14 | 186.15/277.72 | 69.775 | 1.0511 | schematic: CLK->Z 186.1 ps > target 180.23 ps at typ |
| 0.65 0.85 0.3 0.15 0.48 0.3 0.8 1 | 12 | 226.24/341.42 | 55.823 | 1.0484 | schematic: CLK->Z 226.2 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.48 0.3 0.8 1 | 12 | 226.09/338.9 | 58.539 | 1.0353 | schematic: CLK->Z 226.1 ps > target 180.23 ps at typ |
| 0.65 0.85 0.3 0.15 0.48 0.6 1.2 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.3 0.15 0.48 0.6 1.2 1 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.3 0.15 0.48 0.3 0.6 2 | 13 | 206.81/312.23 | 58.968 | 1.0542 | schematic: CLK->Z 206.8 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.48 0.3 0.6 2 | 13 | 204.27/305.78 | 61.665 | 1.0424 | schematic: CLK->Z 204.3 ps > target 180.23 ps at typ |
| 0.65 0.85 0.3 0.15 0.28 0.3 0.8 2 | 12 | 198.62/299.44 | 60.874 | 1.0545 | schematic: CLK->Z 198.6 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.28 0.3 0.8 2 | 12 | 193.75/289.24 | 63.518 | 1.0448 | schematic: CLK->Z 193.8 ps > target 180.23 ps at typ |
| 0.45 0.85 0.3 0.15 0.48 0.3 0.8 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.85 0.3 0.15 0.48 0.3 0.8 2 | 13 | 194.19/292.42 | 60.533 | 1.0557 | schematic: CLK->Z 194.2 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.48 0.3 0.8 2 | 13 | 190.65/284.3 | 63.224 | 1.0444 | schematic: CLK->Z 190.6 ps > target 180.23 ps at typ |
| 0.65 0.85 0.5 0.15 0.48 0.3 0.8 2 | 13 | 196.85/297.47 | 61.522 | 1.069 | schematic: CLK->Z 196.9 ps > target 180.23 ps at typ |
| 0.85 0.85 0.5 0.15 0.48 0.3 0.8 2 | 13 | 192.91/288.63 | 64.221 | 1.0619 | schematic: CLK->Z 192.9 ps > target 180.23 ps at typ |
| 0.65 0.85 0.3 0.35 0.48 0.3 0.8 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.85 0.85 0.3 0.35 0.48 0.3 0.8 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.85 0.85 0.3 0.15 0.48 0.3 0.9 2 | 13 | 186.61/278.07 | 64.019 | 1.0453 | schematic: CLK->Z 186.6 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.9 2 | 13 | 186.24/277.45 | 64.081 | 1.0452 | schematic: CLK->Z 186.2 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.95 2 | 13 | 184.65/275.03 | 64.483 | 1.0456 | schematic: CLK->Z 184.6 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.3 0.95 2 | 13 | 184.58/274.9 | 64.535 | 1.0456 | schematic: CLK->Z 184.6 ps > target 180.23 ps at typ |
| 0.65 0.85 0.3 0.15 0.48 0.3 1.0 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.3 0.15 0.48 0.3 1.0 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.3 0.15 0.48 0.45 1.2 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.3 0.15 0.58 0.45 1.2 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.3 0.15 0.63 0.45 1.2 2 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.3 0.15 0.48 0.5 0.8 2 | 13 | 204.0/307.93 | 62.594 | 1.0587 | schematic: CLK->Z 204.0 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.48 0.5 0.8 2 | 13 | 198.78/297.1 | 65.301 | 1.0482 | schematic: CLK->Z 198.8 ps > target 180.23 ps at typ |
| 0.65 0.85 0.3 0.15 0.48 0.3 0.55 3 | 14 | 201.09/304.01 | 62.316 | 1.0582 | schematic: CLK->Z 201.1 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.48 0.3 0.55 3 | 14 | 196.12/293.56 | 65.016 | 1.0475 | schematic: CLK->Z 196.1 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.48 0.3 0.6 3 | 14 | 193.01/288.58 | 65.612 | 1.0481 | schematic: CLK->Z 193.0 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.48 0.3 0.7 3 | 14 | 188.57/281.56 | 66.815 | 1.0492 | schematic: CLK->Z 188.6 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.28 0.3 0.8 3 | 13 | 189.08/282.59 | 68.309 | 1.0507 | schematic: CLK->Z 189.1 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.38 0.3 0.8 3 | 14 | 186.8/278.92 | 68.065 | 1.0504 | schematic: CLK->Z 186.8 ps > target 180.23 ps at typ |
| 0.65 0.85 0.3 0.15 0.48 0.3 0.8 3 | 14 | 192.47/290.57 | 65.326 | 1.06 | schematic: CLK->Z 192.5 ps > target 180.23 ps at typ |
| 0.75 0.85 0.3 0.15 0.48 0.3 0.8 3 | 14 | 188.26/282.34 | 66.673 | 1.055 | schematic: CLK->Z 188.3 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.48 0.3 0.8 3 | 14 | 185.77/277.23 | 68.028 | 1.0501 | schematic: CLK->Z 185.8 ps > target 180.23 ps at typ |
| 0.95 0.85 0.3 0.15 0.48 0.3 0.8 3 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.85 0.4 0.15 0.48 0.3 0.8 3 | 14 | 186.96/279.53 | 68.498 | 1.0583 | schematic: CLK->Z 187.0 ps > target 180.23 ps at typ |
| 0.85 0.85 0.5 0.15 0.48 0.3 0.8 3 | 14 | 188.05/281.63 | 68.991 | 1.0649 | schematic: CLK->Z 188.0 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.25 0.48 0.3 0.8 3 | 14 | 192.47/289.26 | 69.761 | 1.0521 | schematic: CLK->Z 192.5 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.35 0.48 0.3 0.8 3 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.8 3 | 14 | 185.31/276.44 | 68.086 | 1.0499 | schematic: CLK->Z 185.3 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.85 3 | 14 | 184.34/274.97 | 68.697 | 1.0504 | schematic: CLK->Z 184.3 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.38 0.3 0.9 3 | 14 | 185.09/276.38 | 69.282 | 1.0513 | schematic: CLK->Z 185.1 ps > target 180.23 ps at typ |
| 0.75 0.85 0.3 0.15 0.48 0.3 0.9 3 | 14 | 186.84/280.28 | 67.895 | 1.0558 | schematic: CLK->Z 186.8 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.48 0.3 0.9 3 | 14 | 184.07/274.68 | 69.249 | 1.051 | schematic: CLK->Z 184.1 ps > target 180.23 ps at typ |
| 0.95 0.85 0.3 0.15 0.48 0.3 0.9 3 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.9 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.4 0.15 0.48 0.3 0.9 3 | 14 | 185.25/276.98 | 69.71 | 1.0588 | schematic: CLK->Z 185.2 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.25 0.48 0.3 0.9 3 | 14 | 190.63/286.51 | 70.97 | 1.0529 | schematic: CLK->Z 190.6 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.53 0.3 0.9 3 | 14 | 183.78/274.19 | 69.271 | 1.0509 | schematic: CLK->Z 183.8 ps > target 180.23 ps at typ |
| 0.75 0.85 0.3 0.15 0.58 0.3 0.9 3 | 14 | 186.26/279.3 | 67.949 | 1.0558 | schematic: CLK->Z 186.3 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.9 3 | 14 | 183.59/273.87 | 69.308 | 1.0508 | schematic: CLK->Z 183.6 ps > target 180.23 ps at typ |
| 0.8 0.85 0.3 0.15 0.58 0.3 0.9 3 | 14 | 184.75/276.26 | 68.628 | 1.0533 | schematic: CLK->Z 184.7 ps > target 180.23 ps at typ |
| 0.95 0.85 0.3 0.15 0.58 0.3 0.9 3 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.9 um do not fit the row: their sum must be at most 1.835 um |
| 0.9 0.85 0.3 0.15 0.58 0.3 0.9 3 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.85 0.35 0.15 0.58 0.3 0.9 3 | 14 | 184.21/275.08 | 69.538 | 1.0551 | schematic: CLK->Z 184.2 ps > target 180.23 ps at typ |
| 0.85 0.85 0.4 0.15 0.58 0.3 0.9 3 | 14 | 184.79/276.22 | 69.772 | 1.0591 | schematic: CLK->Z 184.8 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.2 0.58 0.3 0.9 3 | 14 | 186.78/279.54 | 70.209 | 1.0521 | schematic: CLK->Z 186.8 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.25 0.58 0.3 0.9 3 | 14 | 190.06/285.25 | 71.121 | 1.053 | schematic: CLK->Z 190.1 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.3 0.9 3 | 14 | 183.48/273.66 | 69.359 | 1.0507 | schematic: CLK->Z 183.5 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.53 0.3 0.95 3 | 14 | 183.22/273.39 | 69.885 | 1.0513 | schematic: CLK->Z 183.2 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.95 3 | 14 | 183.03/273.06 | 69.923 | 1.0512 | schematic: CLK->Z 183.0 ps > target 180.23 ps at typ |
| 0.8 0.85 0.3 0.15 0.58 0.3 0.95 3 | 14 | 184.26/275.57 | 69.242 | 1.0537 | schematic: CLK->Z 184.3 ps > target 180.23 ps at typ |
| 0.9 0.85 0.3 0.15 0.58 0.3 0.95 3 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.35 0.15 0.58 0.3 0.95 3 | 14 | 183.65/274.28 | 70.149 | 1.0554 | schematic: CLK->Z 183.6 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.2 0.58 0.3 0.95 3 | 14 | 186.19/278.7 | 70.821 | 1.0525 | schematic: CLK->Z 186.2 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.3 0.95 3 | 14 | 182.92/272.85 | 69.973 | 1.0511 | schematic: CLK->Z 182.9 ps > target 180.23 ps at typ |
| 0.8 0.85 0.3 0.15 0.63 0.3 0.95 3 | 14 | 184.12/275.33 | 69.292 | 1.0536 | schematic: CLK->Z 184.1 ps > target 180.23 ps at typ |
| 0.9 0.85 0.3 0.15 0.63 0.3 0.95 3 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.35 0.15 0.63 0.3 0.95 3 | 14 | 183.53/274.08 | 70.2 | 1.0554 | schematic: CLK->Z 183.5 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.2 0.63 0.3 0.95 3 | 14 | 186.09/278.44 | 70.901 | 1.0524 | schematic: CLK->Z 186.1 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.48 0.3 1.0 3 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.3 0.15 0.58 0.3 1.0 3 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.3 0.15 0.63 0.3 1.0 3 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.3 0.15 0.58 0.35 0.9 3 | 14 | 186.26/278.05 | 70.083 | 1.0518 | schematic: CLK->Z 186.3 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.35 0.95 3 | 14 | 185.67/277.19 | 70.698 | 1.0521 | schematic: CLK->Z 185.7 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.35 0.95 3 | 14 | 185.55/276.96 | 70.746 | 1.052 | schematic: CLK->Z 185.5 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.48 0.4 0.8 3 | 14 | 191.3/285.89 | 69.58 | 1.0521 | schematic: CLK->Z 191.3 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.48 0.4 0.9 3 | 14 | 189.45/283.11 | 70.809 | 1.0529 | schematic: CLK->Z 189.4 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.4 0.9 3 | 14 | 188.92/282.21 | 70.857 | 1.0526 | schematic: CLK->Z 188.9 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.48 0.5 0.8 3 | 14 | 196.79/294.47 | 71.136 | 1.0538 | schematic: CLK->Z 196.8 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.48 0.3 0.6 4 | 15 | 191.75/286.93 | 69.611 | 1.0521 | schematic: CLK->Z 191.8 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.48 0.3 0.7 4 | 15 | 189.38/283.21 | 71.249 | 1.0531 | schematic: CLK->Z 189.4 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.7 4 | 15 | 188.85/282.28 | 71.297 | 1.0529 | schematic: CLK->Z 188.8 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.3 0.7 4 | 15 | 188.71/282.03 | 71.342 | 1.0528 | schematic: CLK->Z 188.7 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.48 0.3 0.8 4 | 15 | 188.29/281.58 | 72.898 | 1.0541 | schematic: CLK->Z 188.3 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.48 0.3 0.9 4 | 15 | 188.05/281.36 | 74.555 | 1.0549 | schematic: CLK->Z 188.1 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.9 4 | 15 | 187.49/280.38 | 74.605 | 1.0546 | schematic: CLK->Z 187.5 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.95 4 | 15 | 187.6/280.63 | 75.437 | 1.055 | schematic: CLK->Z 187.6 ps > target 180.23 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.3 0.95 4 | 15 | 187.44/280.34 | 75.483 | 1.0549 | schematic: CLK->Z 187.4 ps > target 180.23 ps at typ |
| 0.85 0.9 0.3 0.15 0.58 0.3 0.9 3 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.9 0.3 0.15 0.58 0.3 0.95 3 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.9 0.3 0.15 0.63 0.3 0.95 3 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.95 0.3 0.15 0.48 0.3 0.8 3 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.95 0.3 0.15 0.48 0.3 0.9 3 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.9 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.95 0.3 0.15 0.58 0.3 0.9 3 |  |  |  |  | layout: dom_maj3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.9 um do not fit the row: their sum must be at most 1.835 um |
