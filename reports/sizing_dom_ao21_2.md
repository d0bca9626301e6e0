# Sizing report: dom_ao21_2

Targets (ps, at slew 0.0966 ns, load 0.0468 pF): CLK->Z {'typ': 235.2, 'slow': 350.3}, data->Z {'typ': 235.2, 'slow': 350.3}. Droop limit: domino/sim/bench.py DroopLimit.

Accepted: {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.7}, 10 sites.

- sch typ: CLK->Z 214.25 ps, data->Z 209.88 ps, E 91.353 fJ, X min 1.1838 V, droop pass
- sch slow: CLK->Z 323.3 ps, data->Z 314.64 ps, E 73.26 fJ, X min 1.0599 V, droop pass
- pex typ: CLK->Z 228.08 ps, data->Z 222.27 ps, E 94.828 fJ, X min 1.1971 V, droop pass
- pex slow: CLK->Z 345.01 ps, data->Z 334.51 ps, E 75.946 fJ, X min 1.0775 V, droop pass

Points screened: 271; confirmed (layout, DRC, LVS, extraction): 3; paths searched: 1 (without the oversized start).

## Path

- grow invp_w+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.65, "stack_w": 0.75} schematic
- grow invp_w+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.95, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.65, "stack_w": 0.75} ok
- descend pre_w-0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.95, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75}  9
- descend invn_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75}  9
- descend invp_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75}  9
- descend invp_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75}  9
- descend pre_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.35, "stack_w": 0.75}  9
- descend pre_w-0.05 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75}  9
- confirm  {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75} pex 9
- grow invp_w+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75} ok
- descend invp_w-0.05 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75}  9
- descend stack_w-0.05 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.7}  9
- confirm  {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.7} pex 9
- grow keep_l+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.7} ok
- confirm  {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.7} accepted 10

## Every screened point

point = stack_w foot_w pre_w keep_w keep_l invn_w invp_w inv_nf; margin = the screen margin.

| point | sites | CLK->Z typ/slow ps | E fJ | X min V | rejected by |
|---|---|---|---|---|---|
| 0.75 0.55 0.65 0.15 0.28 0.4 0.55 2 | 10 | 290.11/441.98 | 91.54 | 1.0677 | schematic: CLK->Z 290.1 ps > target 235.2 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.75 2 | 10 | 257.63/390.65 | 92.97 | 1.0691 | schematic: CLK->Z 257.6 ps > target 235.2 ps at typ |
| 0.75 0.55 0.45 0.15 0.28 0.4 0.95 2 | 10 | 238.77/361.01 | 93.65 | 1.0655 | schematic: CLK->Z 238.8 ps > target 235.2 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.95 2 | 10 | 241.43/365.81 | 94.552 | 1.0703 | schematic: CLK->Z 241.4 ps > target 235.2 ps at typ |
| 0.75 0.65 0.35 0.15 0.28 0.3 0.75 2 | 10 | 237.96/358.9 | 90.831 | 1.0579 | schematic: CLK->Z 238.0 ps > target 235.2 ps at typ |
| 0.75 0.65 0.45 0.15 0.28 0.3 0.75 2 | 10 | 239.25/361.22 | 91.292 | 1.0625 | schematic: CLK->Z 239.2 ps > target 235.2 ps at typ |
| 0.75 0.65 0.45 0.15 0.28 0.3 0.85 2 | 10 | 229.89/346.75 | 92.07 | 1.0633 |  |
| 0.75 0.65 0.45 0.15 0.28 0.3 0.95 2 | 10 | 223.09/336.4 | 92.868 | 1.0639 |  |
| 0.75 0.65 0.45 0.15 0.28 0.4 0.95 2 | 10 | 228.35/344.75 | 93.978 | 1.0654 |  |
| 0.75 0.7 0.3 0.15 0.28 0.3 0.75 2 | 10 | 233.45/351.89 | 90.763 | 1.0543 | schematic: CLK->Z 351.9 ps > target 350.3 ps at slow |
| 0.75 0.7 0.35 0.15 0.28 0.3 0.75 2 | 10 | 234.09/353.05 | 91.004 | 1.0578 | schematic: CLK->Z 353.1 ps > target 350.3 ps at slow |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.75 1 | 8 | 314.1/476.17 | 86.788 | 1.0459 | schematic: CLK->Z 314.1 ps > target 235.2 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.75 1 | 8 | 314.72/477.38 | 87.007 | 1.0494 | schematic: CLK->Z 314.7 ps > target 235.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.75 1 | 8 | 315.93/479.63 | 87.436 | 1.0541 | schematic: CLK->Z 315.9 ps > target 235.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.85 1 | 8 | 293.23/444.23 | 87.661 | 1.0549 | schematic: CLK->Z 293.2 ps > target 235.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.95 1 | 8 | 275.66/417.04 | 87.937 | 1.0557 | schematic: CLK->Z 275.7 ps > target 235.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 1 | 8 | 394.09/604.51 | 88.705 | 1.0598 | schematic: CLK->Z 394.1 ps > target 235.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 1 | 8 | 321.57/489.42 | 88.878 | 1.0613 | schematic: CLK->Z 321.6 ps > target 235.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.95 1 | 8 | 278.69/422.27 | 88.532 | 1.0572 | schematic: CLK->Z 278.7 ps > target 235.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 1 | 8 | 281.04/426.39 | 89.377 | 1.0627 | schematic: CLK->Z 281.0 ps > target 235.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.28 0.6 1.2 1 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.35 0.15 0.28 0.6 1.2 1 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.28 0.6 1.2 1 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.1 1 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.28 0.8 1.2 1 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.2 1 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.65 2 | 9 | 243.94/368.84 | 90.446 | 1.0569 | schematic: CLK->Z 243.9 ps > target 235.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.65 2 | 9 | 245.16/371.03 | 90.899 | 1.0616 | schematic: CLK->Z 245.2 ps > target 235.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.7 2 | 9 | 236.12/356.35 | 90.57 | 1.0538 | schematic: CLK->Z 236.1 ps > target 235.2 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.7 2 | 9 | 236.74/357.48 | 90.809 | 1.0573 | schematic: CLK->Z 236.7 ps > target 235.2 ps at typ |
| 0.75 0.75 0.35 0.15 0.18 0.3 0.75 2 | 9 | 240.02/361.25 | 92.483 | 1.0558 | schematic: CLK->Z 240.0 ps > target 235.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.18 0.3 0.75 2 | 9 | 241.25/363.45 | 92.948 | 1.0594 | schematic: CLK->Z 241.3 ps > target 235.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.23 0.3 0.75 2 | 9 | 233.21/351.48 | 91.362 | 1.0535 | schematic: CLK->Z 351.5 ps > target 350.3 ps at slow |
| 0.75 0.75 0.35 0.15 0.23 0.3 0.75 2 | 9 | 233.84/352.6 | 91.603 | 1.0566 | schematic: CLK->Z 352.6 ps > target 350.3 ps at slow |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.75 2 | 9 | 230.07/346.87 | 90.941 | 1.0542 |  |
| 0.7 0.75 0.3 0.15 0.28 0.3 0.75 2 | 9 | 231.96/350.43 | 90.611 | 1.0563 | schematic: CLK->Z 350.4 ps > target 350.3 ps at slow |
| 0.8 0.75 0.3 0.15 0.28 0.3 0.75 2 | 10 | 228.61/344.05 | 91.276 | 1.0521 |  |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.75 2 | 9 | 235.07/356.18 | 90.529 | 1.0612 | schematic: CLK->Z 356.2 ps > target 350.3 ps at slow |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.75 2 | 9 | 230.7/348.0 | 91.182 | 1.0577 |  |
| 0.7 0.75 0.35 0.15 0.28 0.3 0.75 2 | 9 | 232.61/351.62 | 90.852 | 1.0594 | schematic: CLK->Z 351.6 ps > target 350.3 ps at slow |
| 0.85 0.75 0.35 0.15 0.28 0.3 0.75 2 | 10 | 228.05/342.87 | 91.858 | 1.0541 |  |
| 0.8 0.75 0.35 0.15 0.28 0.3 0.75 2 | 10 | 229.21/345.14 | 91.518 | 1.0559 |  |
| 0.75 0.75 0.4 0.15 0.28 0.3 0.75 2 | 9 | 231.31/349.11 | 91.416 | 1.0603 |  |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.75 2 | 9 | 236.43/358.62 | 90.989 | 1.065 | schematic: CLK->Z 236.4 ps > target 235.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.75 2 | 9 | 231.91/350.19 | 91.644 | 1.0624 |  |
| 0.85 0.75 0.45 0.15 0.28 0.3 0.75 2 | 10 | 229.17/344.88 | 92.324 | 1.0596 |  |
| 0.75 0.75 0.55 0.15 0.28 0.3 0.75 2 | 9 | 233.1/352.31 | 92.088 | 1.0654 | schematic: CLK->Z 352.3 ps > target 350.3 ps at slow |
| 0.75 0.75 0.3 0.2 0.28 0.3 0.75 2 | 9 | 234.6/355.87 | 91.816 | 1.0542 | schematic: CLK->Z 355.9 ps > target 350.3 ps at slow |
| 0.75 0.75 0.35 0.2 0.28 0.3 0.75 2 | 9 | 235.23/357.0 | 92.058 | 1.0573 | schematic: CLK->Z 235.2 ps > target 235.2 ps at typ |
| 0.75 0.75 0.35 0.25 0.28 0.3 0.75 2 | 9 | 240.96/367.44 | 93.121 | 1.0572 | schematic: CLK->Z 241.0 ps > target 235.2 ps at typ |
| 0.75 0.75 0.45 0.25 0.28 0.3 0.75 2 | 9 | 242.19/369.66 | 93.589 | 1.0609 | schematic: CLK->Z 242.2 ps > target 235.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.33 0.3 0.75 2 | 10 | 228.18/344.07 | 90.711 | 1.0549 |  |
| 0.75 0.75 0.35 0.15 0.33 0.3 0.75 2 | 10 | 228.81/345.21 | 90.953 | 1.0587 |  |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.75 2 | 10 | 227.59/343.39 | 90.825 | 1.0596 |  |
| 0.75 0.75 0.45 0.15 0.38 0.3 0.75 2 | 10 | 228.81/345.6 | 91.287 | 1.0648 |  |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.8 2 | 9 | 224.97/338.93 | 91.319 | 1.0546 |  |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.8 2 | 9 | 225.59/340.07 | 91.563 | 1.0581 |  |
| 0.75 0.75 0.45 0.15 0.18 0.3 0.85 2 | 9 | 231.5/348.44 | 93.659 | 1.0601 |  |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.85 2 | 9 | 221.25/333.36 | 91.951 | 1.0584 |  |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.85 2 | 9 | 227.26/344.47 | 91.772 | 1.0658 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.85 2 | 9 | 222.46/335.56 | 92.423 | 1.0631 |  |
| 0.85 0.75 0.45 0.15 0.28 0.3 0.85 2 | 10 | 219.51/329.88 | 93.097 | 1.0604 |  |
| 0.75 0.75 0.55 0.15 0.28 0.3 0.85 2 | 9 | 223.65/337.67 | 92.873 | 1.0661 |  |
| 0.75 0.75 0.45 0.25 0.28 0.3 0.85 2 | 9 | 232.36/354.37 | 94.313 | 1.0616 | schematic: CLK->Z 354.4 ps > target 350.3 ps at slow |
| 0.75 0.75 0.45 0.15 0.38 0.3 0.85 2 | 10 | 219.45/331.07 | 92.091 | 1.0655 |  |
| 0.75 0.75 0.45 0.15 0.18 0.3 0.95 2 | 9 | 224.4/337.68 | 94.407 | 1.0609 |  |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.95 2 | 9 | 214.36/322.84 | 92.739 | 1.0591 |  |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.95 2 | 9 | 220.67/334.46 | 92.575 | 1.0664 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.95 2 | 9 | 215.58/325.04 | 93.221 | 1.0638 |  |
| 0.85 0.75 0.45 0.15 0.28 0.3 0.95 2 | 10 | 212.4/318.98 | 93.892 | 1.0611 |  |
| 0.75 0.75 0.55 0.15 0.28 0.3 0.95 2 | 9 | 216.76/327.15 | 93.679 | 1.0668 |  |
| 0.75 0.75 0.45 0.25 0.28 0.3 0.95 2 | 9 | 225.2/343.38 | 95.072 | 1.0622 |  |
| 0.75 0.75 0.45 0.15 0.38 0.3 0.95 2 | 10 | 212.61/320.61 | 92.908 | 1.066 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 1.05 2 | 9 | 210.5/317.37 | 94.032 | 1.0644 |  |
| 0.75 0.75 0.3 0.15 0.28 0.35 0.75 2 | 9 | 232.71/351.05 | 91.504 | 1.0552 | schematic: CLK->Z 351.0 ps > target 350.3 ps at slow |
| 0.75 0.75 0.35 0.15 0.28 0.35 0.75 2 | 9 | 233.34/352.19 | 91.747 | 1.0586 | schematic: CLK->Z 352.2 ps > target 350.3 ps at slow |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.35 2 | 9 | 348.14/539.6 | 91.216 | 1.0659 | schematic: CLK->Z 348.1 ps > target 235.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 | 9 | 269.99/410.52 | 91.358 | 1.0626 | schematic: CLK->Z 270.0 ps > target 235.2 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 | 9 | 272.37/414.76 | 92.216 | 1.0676 | schematic: CLK->Z 272.4 ps > target 235.2 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.55 2 | 9 | 274.71/418.86 | 93.052 | 1.0705 | schematic: CLK->Z 274.7 ps > target 235.2 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.55 2 | 9 | 299.68/465.18 | 97.066 | 1.0642 | schematic: CLK->Z 299.7 ps > target 235.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.55 2 | 10 | 267.16/407.07 | 91.587 | 1.0718 | schematic: CLK->Z 267.2 ps > target 235.2 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.75 2 | 9 | 235.97/356.35 | 92.306 | 1.0595 | schematic: CLK->Z 236.0 ps > target 235.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 | 9 | 237.19/358.56 | 92.772 | 1.0641 | schematic: CLK->Z 237.2 ps > target 235.2 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 | 9 | 239.57/362.78 | 93.651 | 1.069 | schematic: CLK->Z 239.6 ps > target 235.2 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.75 2 | 9 | 241.88/366.87 | 94.498 | 1.0717 | schematic: CLK->Z 241.9 ps > target 235.2 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.75 2 | 9 | 263.84/407.81 | 98.064 | 1.0655 | schematic: CLK->Z 263.8 ps > target 235.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.75 2 | 10 | 234.83/355.77 | 93.164 | 1.0727 | schematic: CLK->Z 355.8 ps > target 350.3 ps at slow |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.85 2 | 9 | 227.59/343.68 | 93.541 | 1.0647 |  |
| 0.75 0.75 0.45 0.15 0.18 0.4 0.95 2 | 9 | 229.76/346.19 | 95.564 | 1.0623 |  |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.95 2 | 9 | 219.35/330.75 | 93.847 | 1.0606 |  |
| 0.55 0.75 0.45 0.15 0.28 0.4 0.95 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.45 0.15 0.28 0.4 0.95 2 | 9 | 226.22/343.3 | 93.689 | 1.0678 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.95 2 | 9 | 220.58/332.96 | 94.331 | 1.0652 |  |
| 0.85 0.75 0.45 0.15 0.28 0.4 0.95 2 | 10 | 216.99/326.24 | 94.998 | 1.0626 |  |
| 0.95 0.75 0.45 0.15 0.28 0.4 0.95 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.55 0.15 0.28 0.4 0.95 2 | 9 | 221.77/335.1 | 94.791 | 1.0681 |  |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.95 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 2 | 9 | 222.93/337.19 | 95.235 | 1.0701 |  |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.95 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.95 2 | 9 | 225.24/341.26 | 96.095 | 1.0727 |  |
| 0.75 0.75 0.45 0.25 0.28 0.4 0.95 2 | 9 | 230.43/351.83 | 96.207 | 1.0636 | schematic: CLK->Z 351.8 ps > target 350.3 ps at slow |
| 0.75 0.75 0.45 0.35 0.28 0.4 0.95 2 | 9 | 243.18/375.12 | 98.494 | 1.0631 | schematic: CLK->Z 243.2 ps > target 235.2 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.95 2 | 9 | 245.67/379.6 | 99.419 | 1.0666 | schematic: CLK->Z 245.7 ps > target 235.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.4 0.95 2 | 10 | 217.47/328.3 | 93.998 | 1.0673 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.95 2 | 10 | 216.06/326.18 | 93.918 | 1.0687 |  |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.95 2 | 10 | 218.4/330.41 | 94.82 | 1.0734 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 1.05 2 | 9 | 215.39/325.13 | 95.134 | 1.0658 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 1.15 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.4 1.15 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.28 0.5 0.95 2 | 9 | 225.53/340.82 | 95.424 | 1.0665 |  |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.55 2 | 9 | 283.6/432.62 | 94.47 | 1.0703 | schematic: CLK->Z 283.6 ps > target 235.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.75 2 | 9 | 249.98/379.33 | 95.864 | 1.0712 | schematic: CLK->Z 250.0 ps > target 235.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.6 0.95 2 | 9 | 230.44/348.61 | 96.504 | 1.0675 |  |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.95 2 | 9 | 232.82/352.89 | 97.414 | 1.072 | schematic: CLK->Z 352.9 ps > target 350.3 ps at slow |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.35 3 | 11 | 281.27/433.25 | 92.667 | 1.0682 | schematic: CLK->Z 281.3 ps > target 235.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.5 3 | 11 | 238.36/361.38 | 92.661 | 1.057 | schematic: CLK->Z 238.4 ps > target 235.2 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.5 3 | 11 | 239.0/362.54 | 92.905 | 1.0603 | schematic: CLK->Z 239.0 ps > target 235.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.5 3 | 11 | 240.24/364.78 | 93.372 | 1.0648 | schematic: CLK->Z 240.2 ps > target 235.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.5 3 | 11 | 242.62/369.04 | 94.253 | 1.0696 | schematic: CLK->Z 242.6 ps > target 235.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.55 3 | 11 | 232.63/352.54 | 93.941 | 1.0653 | schematic: CLK->Z 352.5 ps > target 350.3 ps at slow |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.65 3 | 11 | 221.82/335.38 | 95.116 | 1.066 |  |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.65 3 | 11 | 224.19/339.63 | 96.025 | 1.0708 |  |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.75 3 | 11 | 213.02/321.2 | 95.557 | 1.0588 |  |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.75 3 | 11 | 213.65/322.35 | 95.819 | 1.0621 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.75 3 | 11 | 214.88/324.59 | 96.32 | 1.0667 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.85 3 | 11 | 210.43/317.85 | 97.539 | 1.0673 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.95 3 | 11 | 207.63/313.8 | 98.766 | 1.0678 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 3 | 11 | 242.71/369.04 | 96.486 | 1.0716 | schematic: CLK->Z 242.7 ps > target 235.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 3 | 11 | 224.43/340.25 | 98.871 | 1.0726 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.95 3 | 11 | 214.46/324.62 | 100.358 | 1.069 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 3 | 11 | 216.81/328.88 | 101.331 | 1.0735 |  |
| 0.75 0.8 0.3 0.15 0.28 0.3 0.75 2 | 9 | 227.08/342.49 | 91.121 | 1.0541 |  |
| 0.75 0.8 0.35 0.15 0.28 0.3 0.75 2 | 9 | 227.69/343.6 | 91.363 | 1.0576 |  |
| 0.75 0.85 0.35 0.15 0.28 0.3 0.75 2 | 9 | 225.02/339.72 | 91.546 | 1.0575 |  |
| 0.75 0.85 0.45 0.15 0.28 0.3 0.75 2 | 9 | 226.19/341.82 | 92.01 | 1.0622 |  |
| 0.75 0.85 0.45 0.15 0.28 0.3 0.85 2 | 9 | 216.67/327.05 | 92.788 | 1.063 |  |
| 0.75 0.85 0.45 0.15 0.28 0.3 0.95 2 | 9 | 209.71/316.4 | 93.587 | 1.0637 |  |
| 0.75 0.85 0.45 0.15 0.28 0.4 0.95 2 | 9 | 214.53/324.01 | 94.697 | 1.0651 |  |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.45 0.15 0.28 0.4 0.95 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.95 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.3 0.15 0.28 0.3 0.75 2 | 10 | 246.97/372.63 | 90.261 | 1.0546 | schematic: CLK->Z 247.0 ps > target 221.95 ps at typ |
| 0.75 0.55 0.3 0.15 0.28 0.3 0.95 2 | 10 | 231.09/348.28 | 91.805 | 1.0559 | schematic: CLK->Z 231.1 ps > target 221.95 ps at typ |
| 0.75 0.65 0.3 0.15 0.28 0.3 0.95 2 | 10 | 221.17/332.89 | 92.135 | 1.0557 | schematic: CLK->Z 332.9 ps > target 330.57 ps at slow |
| 0.75 0.7 0.3 0.15 0.28 0.3 0.9 2 | 10 | 220.36/331.69 | 91.915 | 1.0553 | schematic: CLK->Z 331.7 ps > target 330.57 ps at slow |
| 0.7 0.7 0.3 0.15 0.28 0.3 0.9 2 | 9 | 222.39/335.5 | 91.59 | 1.0574 | schematic: CLK->Z 222.4 ps > target 221.95 ps at typ |
| 0.75 0.7 0.3 0.15 0.28 0.3 0.95 2 | 10 | 217.21/326.89 | 92.309 | 1.0556 |  |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.75 1 | 8 | 314.1/476.17 | 86.788 | 1.0459 | schematic: CLK->Z 314.1 ps > target 221.95 ps at typ |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.9 1 | 8 | 282.09/426.34 | 87.137 | 1.0469 | schematic: CLK->Z 282.1 ps > target 221.95 ps at typ |
| 0.7 0.75 0.3 0.15 0.28 0.3 0.9 1 | 8 | 283.21/428.63 | 86.796 | 1.0491 | schematic: CLK->Z 283.2 ps > target 221.95 ps at typ |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.95 1 | 8 | 273.83/413.59 | 87.278 | 1.0473 | schematic: CLK->Z 273.8 ps > target 221.95 ps at typ |
| 0.75 0.75 0.3 0.15 0.28 0.6 1.2 1 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.28 0.6 1.2 1 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.55 2 | 9 | 262.43/398.15 | 89.534 | 1.0526 | schematic: CLK->Z 262.4 ps > target 221.95 ps at typ |
| 0.55 0.75 0.3 0.15 0.28 0.3 0.75 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.75 2 | 9 | 230.07/346.87 | 90.941 | 1.0542 | schematic: CLK->Z 230.1 ps > target 221.95 ps at typ |
| 0.95 0.75 0.3 0.15 0.28 0.3 0.75 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.5 0.15 0.28 0.3 0.75 2 | 9 | 232.51/351.26 | 91.868 | 1.064 | schematic: CLK->Z 232.5 ps > target 221.95 ps at typ |
| 0.75 0.75 0.3 0.35 0.28 0.3 0.75 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.75 0.3 0.15 0.48 0.3 0.75 2 | 10 | 225.59/340.2 | 90.49 | 1.0568 | schematic: CLK->Z 225.6 ps > target 221.95 ps at typ |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.85 2 | 9 | 220.63/332.23 | 91.703 | 1.0549 | schematic: CLK->Z 332.2 ps > target 330.57 ps at slow |
| 0.7 0.75 0.3 0.15 0.28 0.3 0.85 2 | 9 | 222.64/336.02 | 91.377 | 1.057 | schematic: CLK->Z 222.6 ps > target 221.95 ps at typ |
| 0.75 0.75 0.3 0.15 0.23 0.3 0.9 2 | 9 | 219.93/330.99 | 92.482 | 1.0546 | schematic: CLK->Z 331.0 ps > target 330.57 ps at slow |
| 0.7 0.75 0.3 0.15 0.23 0.3 0.9 2 | 9 | 222.29/335.33 | 92.169 | 1.0566 | schematic: CLK->Z 222.3 ps > target 221.95 ps at typ |
| 0.65 0.75 0.3 0.15 0.28 0.3 0.9 2 | 9 | 221.65/335.34 | 91.449 | 1.0593 | schematic: CLK->Z 335.3 ps > target 330.57 ps at slow |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.9 2 | 9 | 216.92/326.55 | 92.093 | 1.0552 |  |
| 0.7 0.75 0.3 0.15 0.28 0.3 0.9 2 | 9 | 219.0/330.45 | 91.767 | 1.0573 |  |
| 0.8 0.75 0.3 0.15 0.28 0.3 0.9 2 | 10 | 215.28/323.43 | 92.424 | 1.0532 |  |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.9 2 | 9 | 217.54/327.68 | 92.343 | 1.0587 |  |
| 0.7 0.75 0.35 0.15 0.28 0.3 0.9 2 | 9 | 219.66/331.64 | 92.017 | 1.0605 | schematic: CLK->Z 331.6 ps > target 330.57 ps at slow |
| 0.75 0.75 0.3 0.2 0.28 0.3 0.9 2 | 9 | 221.21/335.12 | 92.937 | 1.0552 | schematic: CLK->Z 335.1 ps > target 330.57 ps at slow |
| 0.7 0.75 0.3 0.2 0.28 0.3 0.9 2 | 9 | 223.61/339.71 | 92.624 | 1.0571 | schematic: CLK->Z 223.6 ps > target 221.95 ps at typ |
| 0.75 0.75 0.3 0.15 0.33 0.3 0.9 2 | 10 | 215.11/323.83 | 91.884 | 1.0559 |  |
| 0.7 0.75 0.3 0.15 0.33 0.3 0.9 2 | 10 | 217.02/327.47 | 91.551 | 1.058 |  |
| 0.75 0.75 0.3 0.15 0.18 0.3 0.95 2 | 9 | 222.55/334.37 | 93.67 | 1.0546 | schematic: CLK->Z 222.5 ps > target 221.95 ps at typ |
| 0.75 0.75 0.3 0.15 0.23 0.3 0.95 2 | 9 | 216.72/326.12 | 92.867 | 1.0549 |  |
| 0.55 0.75 0.3 0.15 0.28 0.3 0.95 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.3 0.15 0.28 0.3 0.95 2 | 9 | 218.61/330.76 | 91.845 | 1.0596 | schematic: CLK->Z 330.8 ps > target 330.57 ps at slow |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.95 2 | 9 | 213.74/321.71 | 92.486 | 1.0555 |  |
| 0.7 0.75 0.3 0.15 0.28 0.3 0.95 2 | 9 | 215.89/325.73 | 92.162 | 1.0576 |  |
| 0.85 0.75 0.3 0.15 0.28 0.3 0.95 2 | 10 | 210.72/315.92 | 93.152 | 1.0514 |  |
| 0.8 0.75 0.3 0.15 0.28 0.3 0.95 2 | 10 | 212.04/318.49 | 92.817 | 1.0535 |  |
| 0.95 0.75 0.3 0.15 0.28 0.3 0.95 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.95 2 | 9 | 214.36/322.84 | 92.739 | 1.0591 |  |
| 0.75 0.75 0.4 0.15 0.28 0.3 0.95 2 | 9 | 214.98/323.95 | 92.984 | 1.0617 |  |
| 0.75 0.75 0.5 0.15 0.28 0.3 0.95 2 | 9 | 216.17/326.1 | 93.452 | 1.0654 |  |
| 0.75 0.75 0.3 0.2 0.28 0.3 0.95 2 | 9 | 217.97/330.19 | 93.323 | 1.0555 |  |
| 0.75 0.75 0.3 0.25 0.28 0.3 0.95 2 | 9 | 223.33/340.01 | 94.331 | 1.0558 | schematic: CLK->Z 223.3 ps > target 221.95 ps at typ |
| 0.75 0.75 0.3 0.35 0.28 0.3 0.95 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.75 0.3 0.15 0.33 0.3 0.95 2 | 10 | 211.94/319.01 | 92.282 | 1.0562 |  |
| 0.75 0.75 0.3 0.15 0.38 0.3 0.95 2 | 10 | 210.77/317.25 | 92.173 | 1.0568 |  |
| 0.75 0.75 0.3 0.15 0.48 0.3 0.95 2 | 10 | 209.43/315.24 | 92.104 | 1.0578 |  |
| 0.75 0.75 0.3 0.15 0.28 0.3 1.0 2 | 9 | 211.01/317.58 | 92.883 | 1.0558 |  |
| 0.75 0.75 0.3 0.15 0.28 0.3 1.05 2 | 9 | 208.66/314.05 | 93.282 | 1.0561 |  |
| 0.75 0.75 0.3 0.15 0.28 0.3 1.15 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.28 0.35 0.9 2 | 9 | 219.45/330.55 | 92.65 | 1.0561 |  |
| 0.7 0.75 0.3 0.15 0.28 0.35 0.9 2 | 9 | 221.66/334.67 | 92.326 | 1.0581 | schematic: CLK->Z 334.7 ps > target 330.57 ps at slow |
| 0.75 0.75 0.3 0.15 0.28 0.35 0.95 2 | 9 | 216.24/325.67 | 93.042 | 1.0564 |  |
| 0.75 0.75 0.3 0.15 0.28 0.4 0.95 2 | 9 | 218.72/329.6 | 93.593 | 1.0572 |  |
| 0.75 0.75 0.3 0.15 0.28 0.5 0.75 2 | 9 | 240.54/363.45 | 93.171 | 1.0577 | schematic: CLK->Z 240.5 ps > target 221.95 ps at typ |
| 0.75 0.75 0.3 0.15 0.28 0.5 0.95 2 | 9 | 223.66/337.43 | 94.685 | 1.0586 | schematic: CLK->Z 223.7 ps > target 221.95 ps at typ |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.5 3 | 11 | 238.36/361.38 | 92.661 | 1.057 | schematic: CLK->Z 238.4 ps > target 221.95 ps at typ |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.6 3 | 11 | 224.75/339.56 | 93.792 | 1.0577 | schematic: CLK->Z 224.8 ps > target 221.95 ps at typ |
| 0.7 0.75 0.3 0.15 0.28 0.3 0.6 3 | 11 | 227.24/344.14 | 93.47 | 1.0597 | schematic: CLK->Z 227.2 ps > target 221.95 ps at typ |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.65 3 | 11 | 219.95/331.99 | 94.374 | 1.0581 | schematic: CLK->Z 332.0 ps > target 330.57 ps at slow |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.75 3 | 11 | 213.02/321.2 | 95.557 | 1.0588 |  |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.9 3 | 11 | 207.01/312.18 | 97.363 | 1.0597 |  |
| 0.7 0.75 0.3 0.15 0.28 0.3 0.9 3 | 11 | 210.1/317.76 | 97.048 | 1.0615 |  |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.95 3 | 11 | 205.79/310.42 | 97.97 | 1.0599 |  |
| 0.75 0.8 0.3 0.15 0.28 0.3 0.9 2 | 9 | 213.87/322.06 | 92.273 | 1.0551 |  |
| 0.7 0.8 0.3 0.15 0.28 0.3 0.9 2 | 9 | 216.0/326.05 | 91.948 | 1.0572 |  |
| 0.75 0.8 0.3 0.15 0.28 0.3 0.95 2 | 9 | 210.68/317.19 | 92.667 | 1.0554 |  |
| 0.75 0.85 0.3 0.15 0.28 0.3 0.95 2 | 9 | 207.93/313.2 | 92.85 | 1.0554 |  |
| 0.75 0.95 0.3 0.15 0.28 0.3 0.75 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.3 0.15 0.28 0.3 0.95 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.55 0.3 0.15 0.28 0.3 0.9 2 | 10 | 235.97/356.3 | 91.086 | 1.0577 | schematic: CLK->Z 236.0 ps > target 219.75 ps at typ |
| 0.7 0.55 0.3 0.15 0.48 0.3 0.9 2 | 10 | 229.88/346.99 | 90.596 | 1.0603 | schematic: CLK->Z 229.9 ps > target 219.75 ps at typ |
| 0.7 0.65 0.3 0.15 0.48 0.3 0.9 2 | 10 | 220.98/333.32 | 90.971 | 1.0601 | schematic: CLK->Z 221.0 ps > target 219.75 ps at typ |
| 0.7 0.7 0.3 0.15 0.48 0.3 0.9 2 | 10 | 217.39/327.95 | 91.161 | 1.06 | schematic: CLK->Z 328.0 ps > target 327.29 ps at slow |
| 0.7 0.75 0.3 0.15 0.28 0.3 0.9 1 | 8 | 283.21/428.63 | 86.796 | 1.0491 | schematic: CLK->Z 283.2 ps > target 219.75 ps at typ |
| 0.7 0.75 0.3 0.15 0.48 0.3 0.9 1 | 9 | 278.0/421.08 | 86.136 | 1.0528 | schematic: CLK->Z 278.0 ps > target 219.75 ps at typ |
| 0.7 0.75 0.3 0.15 0.28 0.6 1.2 1 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.48 0.6 1.2 1 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.28 0.3 0.7 2 | 9 | 237.93/359.8 | 90.24 | 1.0559 | schematic: CLK->Z 237.9 ps > target 219.75 ps at typ |
| 0.7 0.75 0.3 0.15 0.48 0.3 0.7 2 | 10 | 232.94/352.36 | 89.747 | 1.0588 | schematic: CLK->Z 232.9 ps > target 219.75 ps at typ |
| 0.7 0.75 0.3 0.15 0.48 0.3 0.8 2 | 10 | 222.07/335.35 | 90.544 | 1.0594 | schematic: CLK->Z 222.1 ps > target 219.75 ps at typ |
| 0.7 0.75 0.3 0.15 0.48 0.3 0.85 2 | 10 | 217.84/328.82 | 90.948 | 1.0596 | schematic: CLK->Z 328.8 ps > target 327.29 ps at slow |
| 0.5 0.75 0.3 0.15 0.28 0.3 0.9 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.7 0.75 0.3 0.15 0.28 0.3 0.9 2 | 9 | 219.0/330.45 | 91.767 | 1.0573 | schematic: CLK->Z 330.5 ps > target 327.29 ps at slow |
| 0.9 0.75 0.3 0.15 0.28 0.3 0.9 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.7 0.75 0.5 0.15 0.28 0.3 0.9 2 | 9 | 221.56/335.07 | 92.721 | 1.0663 | schematic: CLK->Z 221.6 ps > target 219.75 ps at typ |
| 0.7 0.75 0.3 0.35 0.28 0.3 0.9 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.9 2 | 10 | 215.73/325.53 | 91.433 | 1.0587 |  |
| 0.7 0.75 0.3 0.15 0.43 0.3 0.9 2 | 10 | 214.85/324.21 | 91.374 | 1.0593 |  |
| 0.5 0.75 0.3 0.15 0.48 0.3 0.9 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.3 0.15 0.48 0.3 0.9 2 | 10 | 216.38/327.38 | 91.013 | 1.062 | schematic: CLK->Z 327.4 ps > target 327.29 ps at slow |
| 0.6 0.75 0.3 0.15 0.48 0.3 0.9 2 | 10 | 219.1/332.5 | 90.676 | 1.0641 | schematic: CLK->Z 332.5 ps > target 327.29 ps at slow |
| 0.75 0.75 0.3 0.15 0.48 0.3 0.9 2 | 10 | 212.58/320.05 | 91.697 | 1.0576 |  |
| 0.7 0.75 0.3 0.15 0.48 0.3 0.9 2 | 10 | 214.25/323.3 | 91.353 | 1.0599 |  |
| 0.8 0.75 0.3 0.15 0.48 0.3 0.9 2 | 10 | 211.29/317.46 | 92.044 | 1.0553 |  |
| 0.9 0.75 0.3 0.15 0.48 0.3 0.9 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.7 0.75 0.35 0.15 0.48 0.3 0.9 2 | 10 | 214.91/324.52 | 91.603 | 1.0638 |  |
| 0.7 0.75 0.4 0.15 0.48 0.3 0.9 2 | 10 | 215.56/325.69 | 91.845 | 1.0666 |  |
| 0.7 0.75 0.5 0.15 0.48 0.3 0.9 2 | 10 | 216.81/327.97 | 92.307 | 1.0702 | schematic: CLK->Z 328.0 ps > target 327.29 ps at slow |
| 0.7 0.75 0.3 0.2 0.48 0.3 0.9 2 | 10 | 218.63/331.13 | 92.298 | 1.0595 | schematic: CLK->Z 331.1 ps > target 327.29 ps at slow |
| 0.7 0.75 0.3 0.25 0.48 0.3 0.9 2 | 10 | 223.28/339.21 | 93.279 | 1.0594 | schematic: CLK->Z 223.3 ps > target 219.75 ps at typ |
| 0.7 0.75 0.3 0.35 0.48 0.3 0.9 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.7 0.75 0.3 0.15 0.53 0.3 0.9 2 | 10 | 213.83/322.68 | 91.36 | 1.0603 |  |
| 0.7 0.75 0.3 0.15 0.58 0.3 0.9 2 | 10 | 213.55/322.27 | 91.387 | 1.0608 |  |
| 0.7 0.75 0.3 0.15 0.48 0.3 0.95 2 | 10 | 211.17/318.6 | 91.761 | 1.0601 |  |
| 0.7 0.75 0.3 0.15 0.48 0.3 1.0 2 | 10 | 208.53/314.61 | 92.17 | 1.0603 |  |
| 0.7 0.75 0.3 0.15 0.28 0.3 1.1 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.48 0.3 1.1 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.48 0.35 0.9 2 | 10 | 216.78/327.3 | 91.895 | 1.0606 | schematic: CLK->Z 327.3 ps > target 327.29 ps at slow |
| 0.7 0.75 0.3 0.15 0.48 0.4 0.9 2 | 10 | 219.3/331.29 | 92.431 | 1.0613 | schematic: CLK->Z 331.3 ps > target 327.29 ps at slow |
| 0.7 0.75 0.3 0.15 0.28 0.5 0.9 2 | 9 | 229.56/347.19 | 93.976 | 1.0603 | schematic: CLK->Z 229.6 ps > target 219.75 ps at typ |
| 0.7 0.75 0.3 0.15 0.48 0.5 0.9 2 | 10 | 224.31/339.21 | 93.494 | 1.0624 | schematic: CLK->Z 224.3 ps > target 219.75 ps at typ |
| 0.7 0.75 0.3 0.15 0.28 0.3 0.6 3 | 11 | 227.24/344.14 | 93.47 | 1.0597 | schematic: CLK->Z 227.2 ps > target 219.75 ps at typ |
| 0.7 0.75 0.3 0.15 0.48 0.3 0.6 3 | 11 | 222.03/336.22 | 92.999 | 1.0619 | schematic: CLK->Z 222.0 ps > target 219.75 ps at typ |
| 0.7 0.75 0.3 0.15 0.28 0.3 0.9 3 | 11 | 210.1/317.76 | 97.048 | 1.0615 |  |
| 0.7 0.75 0.3 0.15 0.48 0.3 0.9 3 | 11 | 205.04/309.93 | 96.651 | 1.0631 |  |
| 0.7 0.8 0.3 0.15 0.48 0.3 0.9 2 | 10 | 211.45/319.22 | 91.546 | 1.0598 |  |
| 0.7 0.85 0.3 0.15 0.48 0.3 0.9 2 | 10 | 208.95/315.62 | 91.74 | 1.0596 |  |
| 0.7 0.95 0.3 0.15 0.28 0.3 0.9 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.9 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.95 0.3 0.15 0.48 0.3 0.9 2 |  |  |  |  | layout: dom_ao21_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.9 um do not fit the row: their sum must be at most 1.835 um |
