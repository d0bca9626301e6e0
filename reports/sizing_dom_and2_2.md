# Sizing report: dom_and2_2

Targets (ps, at slew 0.0966 ns, load 0.0468 pF): CLK->Z {'typ': 198.5, 'slow': 295.3}, data->Z {'typ': 198.5, 'slow': 295.3}. Droop limit: domino/sim/bench.py DroopLimit.

Accepted: {"foot_w": 0.85, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.63, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.85}, 10 sites.

- sch typ: CLK->Z 181.01 ps, data->Z 178.54 ps, E 97.062 fJ, X min 1.1835 V, droop pass
- sch slow: CLK->Z 270.31 ps, data->Z 264.78 ps, E 77.726 fJ, X min 1.057 V, droop pass
- pex typ: CLK->Z 195.69 ps, data->Z 193.02 ps, E 101.755 fJ, X min 1.1981 V, droop pass
- pex slow: CLK->Z 294.58 ps, data->Z 288.96 ps, E 81.439 fJ, X min 1.0779 V, droop pass

Points screened: 324; confirmed (layout, DRC, LVS, extraction): 2; paths searched: 1 (without the oversized start).

## Path

- grow invp_w+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.65, "stack_w": 0.75} schematic
- grow invp_w+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.95, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.65, "stack_w": 0.75} schematic
- grow inv_nf+0.2 {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.4, "invp_w": 0.95, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.65, "stack_w": 0.75} schematic
- grow keep_l+0.2 {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.4, "invp_w": 0.95, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.65, "stack_w": 0.75} schematic
- grow pre_w-0.2 {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.4, "invp_w": 0.95, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75} schematic
- grow stack_w+0.1 {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.4, "invp_w": 0.95, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.85} ok
- descend invn_w-0.1 {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.85}  10
- descend invp_w-0.1 {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.85}  10
- descend invp_w-0.1 {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.85}  10
- descend pre_w-0.1 {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.35, "stack_w": 0.85}  10
- descend pre_w-0.05 {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.85}  10
- descend stack_w-0.05 {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.8}  10
- confirm  {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.8} pex 10
- grow invp_w+0.2 {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.8} schematic
- grow foot_w+0.1 {"foot_w": 0.85, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.8} schematic
- grow keep_l+0.1 {"foot_w": 0.85, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.58, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.8} schematic
- grow stack_w+0.05 {"foot_w": 0.85, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.58, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.85} schematic
- grow keep_l+0.05 {"foot_w": 0.85, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.63, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.85} ok
- confirm  {"foot_w": 0.85, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.63, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.85} accepted 10

## Every screened point

point = stack_w foot_w pre_w keep_w keep_l invn_w invp_w inv_nf; margin = the screen margin.

| point | sites | CLK->Z typ/slow ps | E fJ | X min V | rejected by |
|---|---|---|---|---|---|
| 0.75 0.55 0.65 0.15 0.28 0.4 0.55 2 | 8 | 277.86/421.2 | 89.861 | 1.0625 | schematic: CLK->Z 277.9 ps > target 198.5 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.75 2 | 8 | 245.61/370.25 | 91.305 | 1.0647 | schematic: CLK->Z 245.6 ps > target 198.5 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.95 2 | 8 | 229.65/345.83 | 92.9 | 1.0665 | schematic: CLK->Z 229.7 ps > target 198.5 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.95 3 | 10 | 226.44/342.5 | 99.038 | 1.0716 | schematic: CLK->Z 226.4 ps > target 198.5 ps at typ |
| 0.75 0.55 0.45 0.15 0.48 0.4 0.95 3 | 10 | 217.82/328.55 | 97.628 | 1.07 | schematic: CLK->Z 217.8 ps > target 198.5 ps at typ |
| 0.85 0.55 0.45 0.15 0.48 0.4 0.95 3 | 10 | 213.21/320.21 | 98.112 | 1.0675 | schematic: CLK->Z 213.2 ps > target 198.5 ps at typ |
| 0.75 0.55 0.65 0.15 0.48 0.4 0.95 3 | 10 | 220.44/333.29 | 98.582 | 1.0742 | schematic: CLK->Z 220.4 ps > target 198.5 ps at typ |
| 0.85 0.65 0.35 0.15 0.48 0.3 0.75 3 | 10 | 202.58/302.7 | 93.967 | 1.0594 | schematic: CLK->Z 202.6 ps > target 198.5 ps at typ |
| 0.85 0.65 0.45 0.15 0.48 0.3 0.75 3 | 10 | 203.75/304.84 | 94.462 | 1.0647 | schematic: CLK->Z 203.8 ps > target 198.5 ps at typ |
| 0.85 0.65 0.45 0.15 0.48 0.3 0.85 3 | 10 | 199.3/298.07 | 95.704 | 1.0654 | schematic: CLK->Z 199.3 ps > target 198.5 ps at typ |
| 0.85 0.65 0.45 0.15 0.48 0.3 0.95 3 | 10 | 196.48/293.94 | 96.946 | 1.066 |  |
| 0.75 0.65 0.45 0.15 0.48 0.4 0.95 3 | 10 | 207.72/312.89 | 98.012 | 1.0699 | schematic: CLK->Z 207.7 ps > target 198.5 ps at typ |
| 0.85 0.65 0.45 0.15 0.48 0.4 0.95 3 | 10 | 202.85/304.04 | 98.497 | 1.0674 | schematic: CLK->Z 202.9 ps > target 198.5 ps at typ |
| 0.85 0.7 0.3 0.15 0.48 0.3 0.75 3 | 10 | 198.22/295.95 | 93.903 | 1.0554 | schematic: CLK->Z 295.9 ps > target 295.3 ps at slow |
| 0.8 0.7 0.3 0.15 0.48 0.3 0.75 3 | 10 | 199.87/299.04 | 93.658 | 1.0575 | schematic: CLK->Z 199.9 ps > target 198.5 ps at typ |
| 0.85 0.7 0.35 0.15 0.48 0.3 0.75 3 | 10 | 198.81/297.02 | 94.163 | 1.0593 | schematic: CLK->Z 198.8 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 1 | 7 | 383.23/586.64 | 87.005 | 1.05 | schematic: CLK->Z 383.2 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 1 | 7 | 310.82/471.67 | 87.183 | 1.0524 | schematic: CLK->Z 310.8 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 1 | 7 | 270.39/408.75 | 87.692 | 1.0545 | schematic: CLK->Z 270.4 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.1 1 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.2 1 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.75 2 | 9 | 213.16/318.98 | 89.4 | 1.0494 | schematic: CLK->Z 213.2 ps > target 198.5 ps at typ |
| 0.8 0.75 0.3 0.15 0.48 0.3 0.75 2 | 9 | 214.19/321.06 | 89.152 | 1.0517 | schematic: CLK->Z 214.2 ps > target 198.5 ps at typ |
| 0.85 0.75 0.35 0.15 0.48 0.3 0.75 2 | 9 | 213.73/320.0 | 89.64 | 1.0535 | schematic: CLK->Z 213.7 ps > target 198.5 ps at typ |
| 0.85 0.75 0.45 0.15 0.48 0.3 0.75 2 | 9 | 214.85/321.96 | 90.098 | 1.0589 | schematic: CLK->Z 214.8 ps > target 198.5 ps at typ |
| 0.85 0.75 0.45 0.15 0.48 0.3 0.85 2 | 9 | 205.37/307.2 | 90.923 | 1.06 | schematic: CLK->Z 205.4 ps > target 198.5 ps at typ |
| 0.85 0.75 0.45 0.15 0.48 0.3 0.95 2 | 9 | 198.41/296.5 | 91.757 | 1.0609 | schematic: CLK->Z 296.5 ps > target 295.3 ps at slow |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.35 2 | 8 | 337.41/521.69 | 89.542 | 1.0595 | schematic: CLK->Z 337.4 ps > target 198.5 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 | 8 | 259.45/392.97 | 89.708 | 1.0574 | schematic: CLK->Z 259.5 ps > target 198.5 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.55 2 | 8 | 275.29/421.36 | 89.696 | 1.0676 | schematic: CLK->Z 275.3 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 | 8 | 261.83/397.13 | 90.559 | 1.0622 | schematic: CLK->Z 261.8 ps > target 198.5 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.55 2 | 8 | 264.16/401.18 | 91.39 | 1.0656 | schematic: CLK->Z 264.2 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.55 2 | 8 | 288.24/445.21 | 95.286 | 1.0599 | schematic: CLK->Z 288.2 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.55 2 | 9 | 256.94/390.12 | 89.977 | 1.0677 | schematic: CLK->Z 256.9 ps > target 198.5 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 | 8 | 226.82/341.26 | 91.14 | 1.0597 | schematic: CLK->Z 226.8 ps > target 198.5 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.75 2 | 8 | 243.77/371.69 | 91.156 | 1.0694 | schematic: CLK->Z 243.8 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 | 8 | 229.18/345.42 | 92.008 | 1.0644 | schematic: CLK->Z 229.2 ps > target 198.5 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.75 2 | 8 | 231.5/349.46 | 92.848 | 1.0676 | schematic: CLK->Z 231.5 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.75 2 | 8 | 252.62/388.26 | 96.303 | 1.0616 | schematic: CLK->Z 252.6 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.75 2 | 9 | 224.76/339.04 | 91.566 | 1.0693 | schematic: CLK->Z 224.8 ps > target 198.5 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.95 2 | 8 | 210.38/315.95 | 92.714 | 1.0616 | schematic: CLK->Z 210.4 ps > target 198.5 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.95 2 | 8 | 228.65/348.72 | 92.765 | 1.0709 | schematic: CLK->Z 228.7 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 2 | 8 | 212.73/320.1 | 93.604 | 1.0662 | schematic: CLK->Z 212.7 ps > target 198.5 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.95 2 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.95 2 | 8 | 215.03/324.13 | 94.457 | 1.0693 | schematic: CLK->Z 215.0 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.95 2 | 8 | 234.67/360.47 | 97.676 | 1.0631 | schematic: CLK->Z 234.7 ps > target 198.5 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.95 2 | 9 | 206.16/309.79 | 92.345 | 1.0656 | schematic: CLK->Z 206.2 ps > target 198.5 ps at typ |
| 0.85 0.75 0.45 0.15 0.48 0.4 0.95 2 | 9 | 202.86/303.5 | 92.841 | 1.0627 | schematic: CLK->Z 202.9 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.95 2 | 9 | 208.48/313.93 | 93.231 | 1.0706 | schematic: CLK->Z 208.5 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 1.15 2 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.3 0.15 0.48 0.45 1.1 2 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.75 0.3 0.15 0.48 0.45 1.1 2 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.35 0.15 0.48 0.45 1.1 2 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.45 0.15 0.48 0.45 1.1 2 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.45 0.15 0.48 0.45 1.2 2 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.55 2 | 8 | 273.12/415.1 | 92.822 | 1.0663 | schematic: CLK->Z 273.1 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.75 2 | 8 | 239.66/362.07 | 94.229 | 1.0679 | schematic: CLK->Z 239.7 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.95 2 | 8 | 222.67/335.92 | 95.791 | 1.0691 | schematic: CLK->Z 222.7 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 1.2 2 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.48 0.6 1.2 2 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.45 0.15 0.48 0.6 1.2 2 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.48 0.6 1.2 2 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.35 3 | 9 | 270.65/415.46 | 91.01 | 1.0631 | schematic: CLK->Z 270.6 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.5 3 | 9 | 232.2/351.59 | 92.61 | 1.0654 | schematic: CLK->Z 232.2 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.65 3 | 9 | 213.98/322.53 | 94.397 | 1.0673 | schematic: CLK->Z 214.0 ps > target 198.5 ps at typ |
| 0.85 0.75 0.35 0.15 0.48 0.3 0.65 3 | 10 | 202.55/303.16 | 93.134 | 1.0585 | schematic: CLK->Z 202.6 ps > target 198.5 ps at typ |
| 0.85 0.75 0.45 0.15 0.48 0.3 0.65 3 | 10 | 203.67/305.18 | 93.616 | 1.0637 | schematic: CLK->Z 203.7 ps > target 198.5 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.7 3 | 10 | 198.07/295.97 | 93.489 | 1.0549 | schematic: CLK->Z 296.0 ps > target 295.3 ps at slow |
| 0.8 0.75 0.3 0.15 0.48 0.3 0.7 3 | 10 | 199.69/299.02 | 93.243 | 1.057 | schematic: CLK->Z 199.7 ps > target 198.5 ps at typ |
| 0.85 0.75 0.35 0.15 0.48 0.3 0.7 3 | 10 | 198.65/297.02 | 93.746 | 1.0589 | schematic: CLK->Z 198.7 ps > target 198.5 ps at typ |
| 0.85 0.75 0.35 0.15 0.38 0.3 0.75 3 | 10 | 196.64/293.76 | 94.406 | 1.0581 |  |
| 0.85 0.75 0.45 0.15 0.38 0.3 0.75 3 | 10 | 197.75/295.77 | 94.902 | 1.0631 | schematic: CLK->Z 295.8 ps > target 295.3 ps at slow |
| 0.85 0.75 0.3 0.15 0.43 0.3 0.75 3 | 10 | 195.4/291.73 | 94.105 | 1.0549 |  |
| 0.8 0.75 0.3 0.15 0.43 0.3 0.75 3 | 10 | 197.12/294.98 | 93.863 | 1.057 |  |
| 0.85 0.75 0.35 0.15 0.43 0.3 0.75 3 | 10 | 195.97/292.77 | 94.366 | 1.0587 |  |
| 0.75 0.75 0.3 0.15 0.48 0.3 0.75 3 | 10 | 198.67/298.06 | 93.611 | 1.0595 | schematic: CLK->Z 198.7 ps > target 198.5 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.75 3 | 10 | 194.93/291.06 | 94.099 | 1.0553 |  |
| 0.8 0.75 0.3 0.15 0.48 0.3 0.75 3 | 10 | 196.62/294.23 | 93.854 | 1.0574 |  |
| 0.9 0.75 0.3 0.15 0.48 0.3 0.75 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.35 0.15 0.48 0.3 0.75 3 | 10 | 199.3/299.2 | 93.87 | 1.0628 | schematic: CLK->Z 199.3 ps > target 198.5 ps at typ |
| 0.85 0.75 0.35 0.15 0.48 0.3 0.75 3 | 10 | 195.51/292.1 | 94.359 | 1.0593 |  |
| 0.8 0.75 0.35 0.15 0.48 0.3 0.75 3 | 10 | 197.21/295.32 | 94.114 | 1.0611 | schematic: CLK->Z 295.3 ps > target 295.3 ps at slow |
| 0.95 0.75 0.35 0.15 0.48 0.3 0.75 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.9 0.75 0.35 0.15 0.48 0.3 0.75 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.75 0.4 0.15 0.48 0.3 0.75 3 | 10 | 196.07/293.12 | 94.611 | 1.0622 |  |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.75 3 | 10 | 200.51/301.4 | 94.363 | 1.0673 | schematic: CLK->Z 200.5 ps > target 198.5 ps at typ |
| 0.85 0.75 0.45 0.15 0.48 0.3 0.75 3 | 10 | 196.62/294.12 | 94.855 | 1.0645 |  |
| 0.95 0.75 0.45 0.15 0.48 0.3 0.75 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.75 0.55 0.15 0.48 0.3 0.75 3 | 10 | 197.69/296.06 | 95.323 | 1.0678 | schematic: CLK->Z 296.1 ps > target 295.3 ps at slow |
| 0.85 0.75 0.3 0.2 0.48 0.3 0.75 3 | 10 | 198.45/297.27 | 94.992 | 1.0553 | schematic: CLK->Z 297.3 ps > target 295.3 ps at slow |
| 0.8 0.75 0.3 0.2 0.48 0.3 0.75 3 | 10 | 200.32/300.81 | 94.753 | 1.0573 | schematic: CLK->Z 200.3 ps > target 198.5 ps at typ |
| 0.85 0.75 0.35 0.2 0.48 0.3 0.75 3 | 10 | 199.03/298.32 | 95.253 | 1.0589 | schematic: CLK->Z 199.0 ps > target 198.5 ps at typ |
| 0.85 0.75 0.35 0.25 0.48 0.3 0.75 3 | 10 | 202.74/304.69 | 96.176 | 1.0587 | schematic: CLK->Z 202.7 ps > target 198.5 ps at typ |
| 0.85 0.75 0.45 0.25 0.48 0.3 0.75 3 | 10 | 203.86/306.71 | 96.675 | 1.0631 | schematic: CLK->Z 203.9 ps > target 198.5 ps at typ |
| 0.85 0.75 0.3 0.15 0.53 0.3 0.75 3 | 10 | 194.62/290.6 | 94.117 | 1.0556 |  |
| 0.8 0.75 0.3 0.15 0.53 0.3 0.75 3 | 10 | 196.27/293.73 | 93.87 | 1.0578 |  |
| 0.85 0.75 0.35 0.15 0.53 0.3 0.75 3 | 10 | 195.2/291.65 | 94.377 | 1.0597 |  |
| 0.85 0.75 0.35 0.15 0.58 0.3 0.75 3 | 10 | 194.99/291.37 | 94.413 | 1.0601 |  |
| 0.85 0.75 0.45 0.15 0.58 0.3 0.75 3 | 10 | 196.11/293.39 | 94.909 | 1.0656 |  |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.8 3 | 10 | 192.38/287.14 | 94.71 | 1.0556 |  |
| 0.8 0.75 0.3 0.15 0.48 0.3 0.8 3 | 10 | 194.14/290.44 | 94.465 | 1.0577 |  |
| 0.85 0.75 0.35 0.15 0.48 0.3 0.8 3 | 10 | 192.95/288.18 | 94.974 | 1.0596 |  |
| 0.85 0.75 0.45 0.15 0.38 0.3 0.85 3 | 10 | 193.14/288.74 | 96.138 | 1.0639 |  |
| 0.85 0.75 0.35 0.15 0.48 0.3 0.85 3 | 10 | 190.91/285.07 | 95.589 | 1.06 |  |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.85 3 | 10 | 196.22/294.9 | 95.609 | 1.068 |  |
| 0.85 0.75 0.45 0.15 0.48 0.3 0.85 3 | 10 | 192.01/287.08 | 96.098 | 1.0653 |  |
| 0.95 0.75 0.45 0.15 0.48 0.3 0.85 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.75 0.55 0.15 0.48 0.3 0.85 3 | 10 | 193.08/289.02 | 96.578 | 1.0686 |  |
| 0.85 0.75 0.45 0.25 0.48 0.3 0.85 3 | 10 | 199.06/299.37 | 97.896 | 1.0639 | schematic: CLK->Z 199.1 ps > target 198.5 ps at typ |
| 0.85 0.75 0.45 0.15 0.58 0.3 0.85 3 | 10 | 191.49/286.33 | 96.157 | 1.0662 |  |
| 0.85 0.75 0.45 0.15 0.38 0.3 0.95 3 | 10 | 190.19/284.37 | 97.376 | 1.0647 |  |
| 0.85 0.75 0.35 0.15 0.48 0.3 0.95 3 | 10 | 187.93/280.67 | 96.819 | 1.0605 |  |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.95 3 | 10 | 193.56/291.03 | 96.855 | 1.0686 |  |
| 0.85 0.75 0.45 0.15 0.48 0.3 0.95 3 | 10 | 189.05/282.68 | 97.341 | 1.0659 |  |
| 0.95 0.75 0.45 0.15 0.48 0.3 0.95 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.55 0.15 0.48 0.3 0.95 3 | 10 | 190.12/284.62 | 97.832 | 1.0692 |  |
| 0.85 0.75 0.45 0.25 0.48 0.3 0.95 3 | 10 | 195.94/294.78 | 99.122 | 1.0646 |  |
| 0.85 0.75 0.45 0.15 0.58 0.3 0.95 3 | 10 | 188.5/281.91 | 97.402 | 1.0668 |  |
| 0.85 0.75 0.45 0.15 0.48 0.3 1.05 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.3 0.15 0.48 0.35 0.75 3 | 10 | 198.1/296.08 | 94.89 | 1.0564 | schematic: CLK->Z 296.1 ps > target 295.3 ps at slow |
| 0.8 0.75 0.3 0.15 0.48 0.35 0.75 3 | 10 | 199.92/299.46 | 94.644 | 1.0584 | schematic: CLK->Z 199.9 ps > target 198.5 ps at typ |
| 0.85 0.75 0.35 0.15 0.48 0.35 0.75 3 | 10 | 198.69/297.13 | 95.15 | 1.0603 | schematic: CLK->Z 198.7 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 3 | 9 | 232.4/351.78 | 94.854 | 1.0684 | schematic: CLK->Z 232.4 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 3 | 9 | 214.41/323.48 | 97.256 | 1.0701 | schematic: CLK->Z 214.4 ps > target 198.5 ps at typ |
| 0.85 0.75 0.35 0.15 0.48 0.4 0.75 3 | 10 | 201.85/302.13 | 95.933 | 1.0612 | schematic: CLK->Z 201.9 ps > target 198.5 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 3 | 10 | 207.41/312.33 | 95.938 | 1.0688 | schematic: CLK->Z 207.4 ps > target 198.5 ps at typ |
| 0.85 0.75 0.45 0.15 0.48 0.4 0.75 3 | 10 | 202.97/304.17 | 96.431 | 1.0662 | schematic: CLK->Z 203.0 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.75 3 | 10 | 209.76/316.55 | 96.855 | 1.0732 | schematic: CLK->Z 209.8 ps > target 198.5 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.85 3 | 10 | 202.94/305.56 | 97.171 | 1.0693 | schematic: CLK->Z 202.9 ps > target 198.5 ps at typ |
| 0.85 0.75 0.45 0.15 0.48 0.4 0.85 3 | 10 | 198.2/296.87 | 97.662 | 1.0668 | schematic: CLK->Z 296.9 ps > target 295.3 ps at slow |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.95 3 | 9 | 204.76/308.43 | 98.772 | 1.0671 | schematic: CLK->Z 204.8 ps > target 198.5 ps at typ |
| 0.85 0.75 0.45 0.15 0.28 0.4 0.95 3 | 10 | 198.96/298.05 | 99.218 | 1.0646 | schematic: CLK->Z 199.0 ps > target 198.5 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.95 3 | 9 | 228.87/351.14 | 98.943 | 1.0749 | schematic: CLK->Z 228.9 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 3 | 9 | 207.09/312.62 | 99.731 | 1.0714 | schematic: CLK->Z 207.1 ps > target 198.5 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.95 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.95 3 | 9 | 209.36/316.66 | 100.625 | 1.0738 | schematic: CLK->Z 209.4 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.95 3 | 9 | 228.77/353.37 | 103.697 | 1.068 | schematic: CLK->Z 228.8 ps > target 198.5 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.4 0.95 3 | 10 | 201.62/303.68 | 98.47 | 1.0688 | schematic: CLK->Z 201.6 ps > target 198.5 ps at typ |
| 0.85 0.75 0.45 0.15 0.38 0.4 0.95 3 | 10 | 196.32/294.08 | 98.944 | 1.0662 |  |
| 0.75 0.75 0.35 0.15 0.48 0.4 0.95 3 | 10 | 198.92/299.23 | 97.887 | 1.0654 | schematic: CLK->Z 198.9 ps > target 198.5 ps at typ |
| 0.85 0.75 0.35 0.15 0.48 0.4 0.95 3 | 10 | 193.97/290.21 | 98.374 | 1.0621 |  |
| 0.55 0.75 0.45 0.15 0.48 0.4 0.95 3 | 10 | 218.38/334.13 | 97.471 | 1.0743 | schematic: CLK->Z 218.4 ps > target 198.5 ps at typ |
| 0.65 0.75 0.45 0.15 0.48 0.4 0.95 3 | 10 | 207.47/314.65 | 97.929 | 1.0722 | schematic: CLK->Z 207.5 ps > target 198.5 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.95 3 | 10 | 200.14/301.45 | 98.405 | 1.0698 | schematic: CLK->Z 200.1 ps > target 198.5 ps at typ |
| 0.85 0.75 0.45 0.15 0.48 0.4 0.95 3 | 10 | 195.09/292.24 | 98.894 | 1.0673 |  |
| 0.95 0.75 0.45 0.15 0.48 0.4 0.95 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.55 0.15 0.48 0.4 0.95 3 | 10 | 201.32/303.58 | 98.895 | 1.0724 | schematic: CLK->Z 201.3 ps > target 198.5 ps at typ |
| 0.85 0.75 0.55 0.15 0.48 0.4 0.95 3 | 10 | 196.17/294.2 | 99.385 | 1.0704 |  |
| 0.55 0.75 0.65 0.15 0.48 0.4 0.95 3 | 10 | 221.32/339.45 | 98.418 | 1.0768 | schematic: CLK->Z 221.3 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.95 3 | 10 | 202.46/305.65 | 99.361 | 1.0741 | schematic: CLK->Z 202.5 ps > target 198.5 ps at typ |
| 0.85 0.75 0.65 0.15 0.48 0.4 0.95 3 | 10 | 197.22/296.1 | 99.855 | 1.0724 | schematic: CLK->Z 296.1 ps > target 295.3 ps at slow |
| 0.95 0.75 0.65 0.15 0.48 0.4 0.95 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.85 0.15 0.48 0.4 0.95 3 | 10 | 204.71/309.66 | 100.25 | 1.076 | schematic: CLK->Z 204.7 ps > target 198.5 ps at typ |
| 0.75 0.75 0.45 0.25 0.48 0.4 0.95 3 | 10 | 208.09/315.6 | 100.233 | 1.0685 | schematic: CLK->Z 208.1 ps > target 198.5 ps at typ |
| 0.85 0.75 0.45 0.25 0.48 0.4 0.95 3 | 10 | 202.14/304.68 | 100.687 | 1.0661 | schematic: CLK->Z 202.1 ps > target 198.5 ps at typ |
| 0.75 0.75 0.45 0.35 0.48 0.4 0.95 3 | 10 | 216.8/330.74 | 102.151 | 1.0678 | schematic: CLK->Z 216.8 ps > target 198.5 ps at typ |
| 0.85 0.75 0.45 0.35 0.48 0.4 0.95 3 | 10 | 209.81/317.87 | 102.561 | 1.0654 | schematic: CLK->Z 209.8 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.35 0.48 0.4 0.95 3 | 10 | 219.19/335.04 | 103.121 | 1.0716 | schematic: CLK->Z 219.2 ps > target 198.5 ps at typ |
| 0.75 0.75 0.45 0.15 0.58 0.4 0.95 3 | 10 | 199.4/300.35 | 98.446 | 1.0705 | schematic: CLK->Z 199.4 ps > target 198.5 ps at typ |
| 0.85 0.75 0.45 0.15 0.58 0.4 0.95 3 | 10 | 194.49/291.37 | 98.944 | 1.068 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 1.05 3 | 10 | 198.48/299.18 | 99.638 | 1.0702 | schematic: CLK->Z 299.2 ps > target 295.3 ps at slow |
| 0.85 0.75 0.45 0.15 0.48 0.4 1.05 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.4 1.15 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.48 0.4 1.15 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.45 0.15 0.48 0.4 1.15 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.48 0.4 1.15 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.48 0.5 0.95 3 | 10 | 206.66/311.78 | 99.933 | 1.0707 | schematic: CLK->Z 206.7 ps > target 198.5 ps at typ |
| 0.85 0.75 0.45 0.15 0.48 0.5 0.95 3 | 10 | 201.08/301.71 | 100.423 | 1.0683 | schematic: CLK->Z 201.1 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.95 3 | 9 | 220.7/334.21 | 102.859 | 1.0734 | schematic: CLK->Z 220.7 ps > target 198.5 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.6 0.95 3 | 10 | 213.13/322.02 | 101.447 | 1.0715 | schematic: CLK->Z 213.1 ps > target 198.5 ps at typ |
| 0.85 0.75 0.45 0.15 0.48 0.6 0.95 3 | 10 | 207.02/311.11 | 101.938 | 1.0692 | schematic: CLK->Z 207.0 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.6 0.95 3 | 10 | 215.49/326.29 | 102.406 | 1.0753 | schematic: CLK->Z 215.5 ps > target 198.5 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.55 4 | 11 | 202.56/303.71 | 95.505 | 1.0573 | schematic: CLK->Z 202.6 ps > target 198.5 ps at typ |
| 0.8 0.75 0.3 0.15 0.48 0.3 0.55 4 | 11 | 204.5/307.27 | 95.259 | 1.0593 | schematic: CLK->Z 204.5 ps > target 198.5 ps at typ |
| 0.85 0.75 0.35 0.15 0.48 0.3 0.55 4 | 11 | 203.15/304.77 | 95.764 | 1.0611 | schematic: CLK->Z 203.1 ps > target 198.5 ps at typ |
| 0.85 0.75 0.45 0.15 0.48 0.3 0.55 4 | 11 | 204.28/306.82 | 96.259 | 1.0662 | schematic: CLK->Z 204.3 ps > target 198.5 ps at typ |
| 0.85 0.75 0.45 0.15 0.48 0.3 0.65 4 | 11 | 197.79/296.56 | 97.899 | 1.0669 | schematic: CLK->Z 296.6 ps > target 295.3 ps at slow |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.7 4 | 11 | 207.72/313.7 | 99.558 | 1.0713 | schematic: CLK->Z 207.7 ps > target 198.5 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.7 4 | 11 | 200.72/302.45 | 98.231 | 1.0697 | schematic: CLK->Z 200.7 ps > target 198.5 ps at typ |
| 0.85 0.75 0.45 0.15 0.48 0.3 0.7 4 | 11 | 195.69/293.29 | 98.72 | 1.0672 |  |
| 0.75 0.75 0.65 0.15 0.48 0.3 0.7 4 | 11 | 203.04/306.66 | 99.183 | 1.074 | schematic: CLK->Z 203.0 ps > target 198.5 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.75 4 | 11 | 192.43/287.82 | 98.748 | 1.0585 |  |
| 0.8 0.75 0.3 0.15 0.48 0.3 0.75 4 | 11 | 194.74/292.04 | 98.503 | 1.0605 |  |
| 0.85 0.75 0.35 0.15 0.48 0.3 0.75 4 | 11 | 193.01/288.89 | 99.016 | 1.0623 |  |
| 0.85 0.75 0.45 0.15 0.48 0.3 0.75 4 | 11 | 194.13/290.93 | 99.54 | 1.0675 |  |
| 0.85 0.75 0.45 0.15 0.48 0.3 0.85 4 | 11 | 192.24/288.24 | 101.179 | 1.068 |  |
| 0.85 0.75 0.45 0.15 0.48 0.3 0.95 4 | 11 | 191.54/287.45 | 102.816 | 1.0684 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 4 | 11 | 213.21/323.4 | 105.777 | 1.074 | schematic: CLK->Z 213.2 ps > target 198.5 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.95 4 | 11 | 205.77/311.29 | 104.352 | 1.0718 | schematic: CLK->Z 205.8 ps > target 198.5 ps at typ |
| 0.85 0.75 0.45 0.15 0.48 0.4 0.95 4 | 11 | 199.09/299.4 | 104.836 | 1.0695 | schematic: CLK->Z 199.1 ps > target 198.5 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.95 4 | 11 | 208.08/315.51 | 105.362 | 1.0757 | schematic: CLK->Z 208.1 ps > target 198.5 ps at typ |
| 0.85 0.8 0.3 0.15 0.48 0.3 0.75 3 | 10 | 192.01/286.78 | 94.296 | 1.0552 |  |
| 0.8 0.8 0.3 0.15 0.48 0.3 0.75 3 | 10 | 193.73/290.03 | 94.051 | 1.0573 |  |
| 0.85 0.8 0.35 0.15 0.48 0.3 0.75 3 | 10 | 192.57/287.8 | 94.557 | 1.0592 |  |
| 0.85 0.85 0.35 0.15 0.48 0.3 0.75 3 | 10 | 189.96/284.01 | 94.755 | 1.0591 |  |
| 0.85 0.85 0.45 0.15 0.48 0.3 0.75 3 | 10 | 191.02/285.94 | 95.252 | 1.0644 |  |
| 0.85 0.85 0.45 0.15 0.48 0.3 0.85 3 | 10 | 186.3/278.69 | 96.496 | 1.0651 |  |
| 0.85 0.85 0.45 0.15 0.48 0.3 0.95 3 | 10 | 183.22/274.1 | 97.739 | 1.0658 |  |
| 0.75 0.85 0.45 0.15 0.48 0.4 0.95 3 | 10 | 194.22/292.73 | 98.804 | 1.0697 |  |
| 0.85 0.85 0.45 0.15 0.48 0.4 0.95 3 | 10 | 189.02/283.25 | 99.294 | 1.0671 |  |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.95 2 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.95 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.45 0.15 0.48 0.4 0.95 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.95 0.45 0.15 0.48 0.4 0.95 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.65 0.15 0.48 0.4 0.95 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.55 0.3 0.15 0.48 0.3 0.75 3 | 10 | 212.77/318.75 | 93.079 | 1.0578 | schematic: CLK->Z 212.8 ps > target 181.78 ps at typ |
| 0.8 0.55 0.3 0.15 0.48 0.3 0.95 3 | 10 | 206.22/309.08 | 95.528 | 1.0589 | schematic: CLK->Z 206.2 ps > target 181.78 ps at typ |
| 0.8 0.65 0.3 0.15 0.48 0.3 0.95 3 | 10 | 196.6/294.19 | 95.912 | 1.0588 | schematic: CLK->Z 196.6 ps > target 181.78 ps at typ |
| 0.85 0.65 0.3 0.15 0.63 0.3 0.95 3 | 10 | 193.89/289.49 | 96.256 | 1.0574 | schematic: CLK->Z 193.9 ps > target 181.78 ps at typ |
| 0.8 0.75 0.3 0.15 0.48 0.3 0.75 2 | 9 | 214.19/321.06 | 89.152 | 1.0517 | schematic: CLK->Z 214.2 ps > target 181.78 ps at typ |
| 0.8 0.75 0.3 0.15 0.48 0.3 0.95 2 | 9 | 197.97/295.93 | 90.783 | 1.0535 | schematic: CLK->Z 198.0 ps > target 181.78 ps at typ |
| 0.8 0.75 0.3 0.15 0.48 0.45 1.1 2 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.75 0.3 0.15 0.48 0.45 1.2 2 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.75 0.3 0.15 0.48 0.3 0.55 3 | 10 | 214.23/322.11 | 91.426 | 1.0558 | schematic: CLK->Z 214.2 ps > target 181.78 ps at typ |
| 0.8 0.75 0.3 0.15 0.28 0.3 0.75 3 | 10 | 200.58/300.1 | 94.189 | 1.0553 | schematic: CLK->Z 200.6 ps > target 181.78 ps at typ |
| 0.6 0.75 0.3 0.15 0.48 0.3 0.75 3 | 10 | 208.06/315.24 | 92.901 | 1.0653 | schematic: CLK->Z 208.1 ps > target 181.78 ps at typ |
| 0.8 0.75 0.3 0.15 0.48 0.3 0.75 3 | 10 | 196.62/294.23 | 93.854 | 1.0574 | schematic: CLK->Z 196.6 ps > target 181.78 ps at typ |
| 0.8 0.75 0.5 0.15 0.48 0.3 0.75 3 | 10 | 198.94/298.44 | 94.844 | 1.0676 | schematic: CLK->Z 198.9 ps > target 181.78 ps at typ |
| 0.8 0.75 0.3 0.35 0.48 0.3 0.75 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.8 0.75 0.3 0.15 0.48 0.3 0.85 3 | 10 | 192.16/287.45 | 95.078 | 1.0581 | schematic: CLK->Z 192.2 ps > target 181.78 ps at typ |
| 0.8 0.75 0.3 0.15 0.28 0.3 0.95 3 | 10 | 193.3/289.24 | 96.609 | 1.0569 | schematic: CLK->Z 193.3 ps > target 181.78 ps at typ |
| 0.8 0.75 0.3 0.15 0.38 0.3 0.95 3 | 10 | 190.6/285.18 | 96.346 | 1.0579 | schematic: CLK->Z 190.6 ps > target 181.78 ps at typ |
| 0.6 0.75 0.3 0.15 0.48 0.3 0.95 3 | 10 | 202.47/307.16 | 95.361 | 1.0664 | schematic: CLK->Z 202.5 ps > target 181.78 ps at typ |
| 0.7 0.75 0.3 0.15 0.48 0.3 0.95 3 | 10 | 194.63/292.98 | 95.825 | 1.0626 | schematic: CLK->Z 194.6 ps > target 181.78 ps at typ |
| 0.8 0.75 0.3 0.15 0.48 0.3 0.95 3 | 10 | 189.35/283.3 | 96.304 | 1.0586 | schematic: CLK->Z 189.3 ps > target 181.78 ps at typ |
| 0.9 0.75 0.3 0.15 0.48 0.3 0.95 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.75 0.4 0.15 0.48 0.3 0.95 3 | 10 | 190.53/285.45 | 96.841 | 1.0651 | schematic: CLK->Z 190.5 ps > target 181.78 ps at typ |
| 0.8 0.75 0.5 0.15 0.48 0.3 0.95 3 | 10 | 191.66/287.5 | 97.345 | 1.0689 | schematic: CLK->Z 191.7 ps > target 181.78 ps at typ |
| 0.8 0.75 0.3 0.25 0.48 0.3 0.95 3 | 10 | 196.63/296.14 | 98.096 | 1.0587 | schematic: CLK->Z 196.6 ps > target 181.78 ps at typ |
| 0.8 0.75 0.3 0.35 0.48 0.3 0.95 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.8 0.75 0.3 0.15 0.58 0.3 0.95 3 | 10 | 188.74/282.4 | 96.36 | 1.0591 | schematic: CLK->Z 188.7 ps > target 181.78 ps at typ |
| 0.85 0.75 0.3 0.15 0.63 0.3 0.95 3 | 10 | 186.68/278.62 | 96.659 | 1.0572 | schematic: CLK->Z 186.7 ps > target 181.78 ps at typ |
| 0.8 0.75 0.3 0.15 0.48 0.3 1.05 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.75 0.3 0.15 0.48 0.3 1.15 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.75 0.3 0.15 0.48 0.4 0.95 3 | 10 | 195.62/293.22 | 97.861 | 1.0603 | schematic: CLK->Z 195.6 ps > target 181.78 ps at typ |
| 0.8 0.75 0.3 0.15 0.48 0.5 0.75 3 | 10 | 209.74/314.97 | 96.979 | 1.0609 | schematic: CLK->Z 209.7 ps > target 181.78 ps at typ |
| 0.8 0.75 0.3 0.15 0.48 0.5 0.95 3 | 10 | 201.84/303.05 | 99.401 | 1.0616 | schematic: CLK->Z 201.8 ps > target 181.78 ps at typ |
| 0.8 0.75 0.3 0.15 0.48 0.3 0.55 4 | 11 | 204.5/307.27 | 95.259 | 1.0593 | schematic: CLK->Z 204.5 ps > target 181.78 ps at typ |
| 0.8 0.75 0.3 0.15 0.48 0.3 0.7 4 | 11 | 196.21/294.24 | 97.689 | 1.0602 | schematic: CLK->Z 196.2 ps > target 181.78 ps at typ |
| 0.8 0.75 0.3 0.15 0.48 0.3 0.75 4 | 11 | 194.74/292.04 | 98.503 | 1.0605 | schematic: CLK->Z 194.7 ps > target 181.78 ps at typ |
| 0.8 0.75 0.3 0.15 0.48 0.3 0.95 4 | 11 | 192.52/289.18 | 101.767 | 1.0614 | schematic: CLK->Z 192.5 ps > target 181.78 ps at typ |
| 0.85 0.8 0.3 0.15 0.58 0.3 0.95 3 | 10 | 183.81/274.39 | 96.808 | 1.0569 | schematic: CLK->Z 183.8 ps > target 181.78 ps at typ |
| 0.8 0.8 0.3 0.15 0.58 0.3 0.95 3 | 10 | 185.78/278.04 | 96.56 | 1.0591 | schematic: CLK->Z 185.8 ps > target 181.78 ps at typ |
| 0.85 0.8 0.3 0.15 0.63 0.3 0.95 3 | 10 | 183.68/274.2 | 96.861 | 1.0571 | schematic: CLK->Z 183.7 ps > target 181.78 ps at typ |
| 0.8 0.85 0.3 0.15 0.48 0.3 0.95 2 | 9 | 192.91/288.73 | 91.168 | 1.0533 | schematic: CLK->Z 192.9 ps > target 181.78 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.95 2 | 9 | 191.24/285.67 | 91.474 | 1.052 | schematic: CLK->Z 191.2 ps > target 181.78 ps at typ |
| 0.8 0.85 0.3 0.15 0.58 0.3 0.95 2 | 9 | 192.49/288.15 | 91.227 | 1.0543 | schematic: CLK->Z 192.5 ps > target 181.78 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.3 0.95 2 | 9 | 191.17/285.6 | 91.526 | 1.0524 | schematic: CLK->Z 191.2 ps > target 181.78 ps at typ |
| 0.8 0.85 0.3 0.15 0.48 0.45 1.2 2 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.3 0.15 0.58 0.45 1.2 2 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.85 0.3 0.15 0.58 0.45 1.2 2 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.3 0.15 0.63 0.45 1.2 2 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.3 0.15 0.63 0.3 0.75 3 | 10 | 188.84/282.22 | 94.603 | 1.056 | schematic: CLK->Z 188.8 ps > target 181.78 ps at typ |
| 0.8 0.85 0.3 0.15 0.48 0.3 0.85 3 | 10 | 186.59/279.32 | 95.472 | 1.0579 | schematic: CLK->Z 186.6 ps > target 181.78 ps at typ |
| 0.8 0.85 0.3 0.15 0.58 0.3 0.85 3 | 10 | 186.07/278.56 | 95.532 | 1.0585 | schematic: CLK->Z 186.1 ps > target 181.78 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.3 0.85 3 | 10 | 184.1/274.94 | 95.833 | 1.0566 | schematic: CLK->Z 184.1 ps > target 181.78 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.9 3 | 10 | 182.5/272.51 | 96.394 | 1.0566 | schematic: CLK->Z 182.5 ps > target 181.78 ps at typ |
| 0.8 0.85 0.3 0.15 0.58 0.3 0.9 3 | 10 | 184.43/276.11 | 96.146 | 1.0587 | schematic: CLK->Z 184.4 ps > target 181.78 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.3 0.9 3 | 10 | 182.39/272.35 | 96.448 | 1.0568 | schematic: CLK->Z 182.4 ps > target 181.78 ps at typ |
| 0.8 0.85 0.3 0.15 0.38 0.3 0.95 3 | 10 | 184.8/276.66 | 96.732 | 1.0578 | schematic: CLK->Z 184.8 ps > target 181.78 ps at typ |
| 0.85 0.85 0.3 0.15 0.43 0.3 0.95 3 | 10 | 182.03/271.79 | 96.941 | 1.0561 | schematic: CLK->Z 182.0 ps > target 181.78 ps at typ |
| 0.7 0.85 0.3 0.15 0.48 0.3 0.95 3 | 10 | 189.1/284.92 | 96.218 | 1.0625 | schematic: CLK->Z 189.1 ps > target 181.78 ps at typ |
| 0.8 0.85 0.3 0.15 0.48 0.3 0.95 3 | 10 | 183.66/274.98 | 96.699 | 1.0585 | schematic: CLK->Z 183.7 ps > target 181.78 ps at typ |
| 0.9 0.85 0.3 0.15 0.48 0.3 0.95 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.85 0.4 0.15 0.48 0.3 0.95 3 | 10 | 184.8/277.04 | 97.237 | 1.065 | schematic: CLK->Z 184.8 ps > target 181.78 ps at typ |
| 0.8 0.85 0.3 0.25 0.48 0.3 0.95 3 | 10 | 190.53/287.0 | 98.472 | 1.0585 | schematic: CLK->Z 190.5 ps > target 181.78 ps at typ |
| 0.85 0.85 0.3 0.15 0.53 0.3 0.95 3 | 10 | 181.32/270.75 | 96.968 | 1.0567 | schematic: CLK->Z 270.7 ps > target 270.42 ps at slow |
| 0.8 0.85 0.3 0.15 0.53 0.3 0.95 3 | 10 | 183.34/274.5 | 96.721 | 1.0587 | schematic: CLK->Z 183.3 ps > target 181.78 ps at typ |
| 0.75 0.85 0.3 0.15 0.58 0.3 0.95 3 | 10 | 185.52/278.61 | 96.515 | 1.061 | schematic: CLK->Z 185.5 ps > target 181.78 ps at typ |
| 0.7 0.85 0.3 0.15 0.58 0.3 0.95 3 | 10 | 188.4/283.89 | 96.271 | 1.063 | schematic: CLK->Z 188.4 ps > target 181.78 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.95 3 | 10 | 181.13/270.47 | 97.009 | 1.0569 | schematic: CLK->Z 270.5 ps > target 270.42 ps at slow |
| 0.8 0.85 0.3 0.15 0.58 0.3 0.95 3 | 10 | 183.12/274.19 | 96.761 | 1.059 | schematic: CLK->Z 183.1 ps > target 181.78 ps at typ |
| 0.9 0.85 0.3 0.15 0.58 0.3 0.95 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.35 0.15 0.58 0.3 0.95 3 | 10 | 181.68/271.48 | 97.282 | 1.0611 | schematic: CLK->Z 271.5 ps > target 270.42 ps at slow |
| 0.8 0.85 0.35 0.15 0.58 0.3 0.95 3 | 10 | 183.7/275.25 | 97.034 | 1.0629 | schematic: CLK->Z 183.7 ps > target 181.78 ps at typ |
| 0.8 0.85 0.4 0.15 0.58 0.3 0.95 3 | 10 | 184.26/276.27 | 97.299 | 1.0658 | schematic: CLK->Z 184.3 ps > target 181.78 ps at typ |
| 0.85 0.85 0.3 0.2 0.58 0.3 0.95 3 | 10 | 184.26/275.89 | 97.93 | 1.0572 | schematic: CLK->Z 184.3 ps > target 181.78 ps at typ |
| 0.8 0.85 0.3 0.2 0.58 0.3 0.95 3 | 10 | 186.43/279.93 | 97.687 | 1.0591 | schematic: CLK->Z 186.4 ps > target 181.78 ps at typ |
| 0.8 0.85 0.3 0.25 0.58 0.3 0.95 3 | 10 | 189.84/285.71 | 98.626 | 1.0593 | schematic: CLK->Z 189.8 ps > target 181.78 ps at typ |
| 0.65 0.85 0.3 0.15 0.63 0.3 0.95 3 | 10 | 191.68/289.91 | 96.075 | 1.0652 | schematic: CLK->Z 191.7 ps > target 181.78 ps at typ |
| 0.75 0.85 0.3 0.15 0.63 0.3 0.95 3 | 10 | 185.36/278.38 | 96.565 | 1.0613 | schematic: CLK->Z 185.4 ps > target 181.78 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.3 0.95 3 | 10 | 181.01/270.31 | 97.062 | 1.057 |  |
| 0.8 0.85 0.3 0.15 0.63 0.3 0.95 3 | 10 | 182.99/273.99 | 96.813 | 1.0592 | schematic: CLK->Z 183.0 ps > target 181.78 ps at typ |
| 0.95 0.85 0.3 0.15 0.63 0.3 0.95 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.9 0.85 0.3 0.15 0.63 0.3 0.95 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.35 0.15 0.63 0.3 0.95 3 | 10 | 181.56/271.32 | 97.336 | 1.0613 | schematic: CLK->Z 271.3 ps > target 270.42 ps at slow |
| 0.85 0.85 0.4 0.15 0.63 0.3 0.95 3 | 10 | 182.1/272.3 | 97.602 | 1.0645 | schematic: CLK->Z 182.1 ps > target 181.78 ps at typ |
| 0.85 0.85 0.5 0.15 0.63 0.3 0.95 3 | 10 | 183.15/274.2 | 98.109 | 1.0688 | schematic: CLK->Z 183.2 ps > target 181.78 ps at typ |
| 0.85 0.85 0.3 0.2 0.63 0.3 0.95 3 | 10 | 184.15/275.69 | 98.013 | 1.0574 | schematic: CLK->Z 184.2 ps > target 181.78 ps at typ |
| 0.85 0.85 0.3 0.25 0.63 0.3 0.95 3 | 10 | 187.37/281.08 | 98.972 | 1.0578 | schematic: CLK->Z 187.4 ps > target 181.78 ps at typ |
| 0.85 0.85 0.3 0.35 0.63 0.3 0.95 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.85 0.85 0.3 0.15 0.58 0.3 1.0 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.85 0.3 0.15 0.58 0.3 1.0 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.3 0.15 0.63 0.3 1.0 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.85 0.3 0.15 0.48 0.3 1.05 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.85 0.3 0.15 0.58 0.3 1.05 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.3 0.15 0.63 0.3 1.05 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.3 0.15 0.63 0.3 1.15 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.3 0.15 0.58 0.35 0.95 3 | 10 | 184.0/275.0 | 97.787 | 1.0577 | schematic: CLK->Z 184.0 ps > target 181.78 ps at typ |
| 0.8 0.85 0.3 0.15 0.58 0.35 0.95 3 | 10 | 186.12/278.91 | 97.538 | 1.0598 | schematic: CLK->Z 186.1 ps > target 181.78 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.35 0.95 3 | 10 | 183.87/274.81 | 97.838 | 1.0579 | schematic: CLK->Z 183.9 ps > target 181.78 ps at typ |
| 0.8 0.85 0.3 0.15 0.48 0.4 0.95 3 | 10 | 189.7/284.5 | 98.259 | 1.0601 | schematic: CLK->Z 189.7 ps > target 181.78 ps at typ |
| 0.8 0.85 0.3 0.15 0.58 0.4 0.95 3 | 10 | 189.1/283.61 | 98.31 | 1.0605 | schematic: CLK->Z 189.1 ps > target 181.78 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.4 0.95 3 | 10 | 186.72/279.3 | 98.609 | 1.0586 | schematic: CLK->Z 186.7 ps > target 181.78 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.5 0.95 3 | 10 | 192.37/288.21 | 100.138 | 1.0599 | schematic: CLK->Z 192.4 ps > target 181.78 ps at typ |
| 0.8 0.85 0.3 0.15 0.48 0.3 0.7 4 | 11 | 190.28/285.52 | 98.087 | 1.0601 | schematic: CLK->Z 190.3 ps > target 181.78 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.7 4 | 11 | 187.45/280.53 | 98.387 | 1.0585 | schematic: CLK->Z 187.4 ps > target 181.78 ps at typ |
| 0.8 0.85 0.3 0.15 0.58 0.3 0.7 4 | 11 | 189.68/284.62 | 98.137 | 1.0605 | schematic: CLK->Z 189.7 ps > target 181.78 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.3 0.7 4 | 11 | 187.31/280.33 | 98.436 | 1.0586 | schematic: CLK->Z 187.3 ps > target 181.78 ps at typ |
| 0.8 0.85 0.3 0.15 0.48 0.3 0.95 4 | 11 | 186.26/279.86 | 102.165 | 1.0613 | schematic: CLK->Z 186.3 ps > target 181.78 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.95 4 | 11 | 182.93/274.02 | 102.469 | 1.0596 | schematic: CLK->Z 182.9 ps > target 181.78 ps at typ |
| 0.8 0.85 0.3 0.15 0.58 0.3 0.95 4 | 11 | 185.61/278.87 | 102.218 | 1.0615 | schematic: CLK->Z 185.6 ps > target 181.78 ps at typ |
| 0.85 0.85 0.3 0.15 0.63 0.3 0.95 4 | 11 | 182.77/273.78 | 102.519 | 1.0597 | schematic: CLK->Z 182.8 ps > target 181.78 ps at typ |
| 0.85 0.9 0.3 0.15 0.58 0.3 0.95 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.9 0.3 0.15 0.58 0.3 0.95 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.9 0.3 0.15 0.63 0.3 0.95 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.95 0.3 0.15 0.48 0.3 0.75 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.8 0.95 0.3 0.15 0.48 0.3 0.95 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.95 0.3 0.15 0.58 0.3 0.95 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.95 0.3 0.15 0.63 0.3 0.95 3 |  |  |  |  | layout: dom_and2_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
