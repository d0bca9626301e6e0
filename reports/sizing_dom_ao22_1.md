# Sizing report: dom_ao22_1

Targets (ps, at slew 0.0966 ns, load 0.0234 pF): CLK->Z {'typ': 226.0, 'slow': 334.4}, data->Z {'typ': 226.0, 'slow': 334.4}. Droop limit: domino/sim/bench.py DroopLimit.

Accepted: {"clk_nf": 1, "foot_w": 0.65, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6}, 9 sites.

- sch typ: CLK->Z 205.72 ps, data->Z 201.74 ps, precharge 339.41 ps, C in 1.353 fF, E 53.09 fJ, X min 1.1453 V, droop pass
- sch slow: CLK->Z 310.56 ps, data->Z 302.34 ps, precharge 532.18 ps, C in 1.274 fF, E 42.324 fJ, X min 1.0175 V, droop pass
- pex typ: CLK->Z 219.95 ps, data->Z 213.65 ps, precharge 362.89 ps, C in 1.826 fF, E 56.551 fJ, X min 1.1828 V, droop pass
- pex slow: CLK->Z 332.35 ps, data->Z 320.8 ps, precharge 570.5 ps, C in 1.742 fF, E 45.032 fJ, X min 1.0669 V, droop pass

Points screened: 370; confirmed (layout, DRC, LVS, extraction): 2; paths searched: 1 (without the oversized start).

## Path

- descend pre_w-0.2 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.55, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.75}  10
- descend invn_w-0.1 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.55, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.75}  10
- descend stack_w-0.1 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.55, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.65}  10
- descend pre_w-0.1 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.55, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65}  10
- descend foot_w-0.1 {"clk_nf": 1, "foot_w": 0.65, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.55, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65}  10
- descend inv_nf-1 {"clk_nf": 1, "foot_w": 0.65, "inv_nf": 1, "invn_w": 0.6, "invp_w": 1.1, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65}  9
- descend invn_w-0.1 {"clk_nf": 1, "foot_w": 0.65, "inv_nf": 1, "invn_w": 0.5, "invp_w": 1.1, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65}  9
- descend invn_w-0.1 {"clk_nf": 1, "foot_w": 0.65, "inv_nf": 1, "invn_w": 0.4, "invp_w": 1.1, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65}  9
- descend invn_w-0.1 {"clk_nf": 1, "foot_w": 0.65, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.1, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65}  9
- descend invp_w-0.1 {"clk_nf": 1, "foot_w": 0.65, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.0, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65}  9
- descend invp_w-0.1 {"clk_nf": 1, "foot_w": 0.65, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65}  9
- descend keep_l+0.1 {"clk_nf": 1, "foot_w": 0.65, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65}  9
- descend stack_w-0.05 {"clk_nf": 1, "foot_w": 0.65, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.6}  9
- descend pre_w-0.05 {"clk_nf": 1, "foot_w": 0.65, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6}  9
- descend invp_w-0.05 {"clk_nf": 1, "foot_w": 0.65, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6}  9
- confirm  {"clk_nf": 1, "foot_w": 0.65, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6} pex 9
- grow invp_w+0.2 {"clk_nf": 1, "foot_w": 0.65, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6} ok
- confirm  {"clk_nf": 1, "foot_w": 0.65, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6} accepted 9

## Every screened point

point = stack_w foot_w pre_w keep_w keep_l invn_w invp_w inv_nf clk_nf pre_nf net_nf; margin = the screen margin.

| point | sites | CLK->Z typ/slow ps | E fJ | X min V | rejected by |
|---|---|---|---|---|---|
| 0.65 0.55 0.35 0.15 0.28 0.3 0.9 1 1 1 1 | 9 | 227.92/343.76 | 53.161 | 1.016 | schematic: CLK->Z 227.9 ps > target 226.0 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 224.02/337.89 | 52.918 | 1.0175 | schematic: CLK->Z 337.9 ps > target 334.4 ps at slow |
| 0.65 0.55 0.35 0.15 0.28 0.3 1.0 1 1 1 1 | 9 | 220.46/332.32 | 53.514 | 1.0173 |  |
| 0.65 0.55 0.35 0.15 0.28 0.3 1.1 1 1 1 1 | 9 | 214.6/323.4 | 53.881 | 1.0185 |  |
| 0.65 0.55 0.35 0.15 0.28 0.4 1.1 1 1 1 1 | 9 | 217.95/328.77 | 54.441 | 1.0212 |  |
| 0.65 0.55 0.35 0.15 0.28 0.5 1.1 1 1 1 1 | 9 | 221.26/334.07 | 54.994 | 1.0238 |  |
| 0.65 0.55 0.35 0.15 0.28 0.6 1.1 1 1 1 1 | 9 | 224.54/339.33 | 55.54 | 1.0261 | schematic: CLK->Z 339.3 ps > target 334.4 ps at slow |
| 0.65 0.55 0.35 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 225.29/341.3 | 55.585 | 1.0263 | schematic: CLK->Z 341.3 ps > target 334.4 ps at slow |
| 0.75 0.55 0.45 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 230.37/348.74 | 58.162 | 1.0313 | schematic: CLK->Z 230.4 ps > target 226.0 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 233.0/353.54 | 59.037 | 1.0416 | schematic: CLK->Z 233.0 ps > target 226.0 ps at typ |
| 0.6 0.6 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 224.17/338.71 | 52.166 | 1.0149 | schematic: CLK->Z 338.7 ps > target 334.4 ps at slow |
| 0.6 0.6 0.3 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 219.76/331.89 | 52.347 | 1.0156 |  |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 219.56/331.1 | 53.093 | 1.0173 |  |
| 0.6 0.6 0.35 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 220.54/333.32 | 52.575 | 1.022 |  |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.55 1 1 1 1 | 9 | 270.91/411.97 | 52.503 | 1.01 | schematic: CLK->Z 270.9 ps > target 226.0 ps at typ |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.8 1 1 1 1 | 9 | 228.8/345.4 | 53.159 | 1.0143 | schematic: CLK->Z 228.8 ps > target 226.0 ps at typ |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.8 1 1 1 1 | 9 | 225.52/341.06 | 52.167 | 1.0139 | schematic: CLK->Z 341.1 ps > target 334.4 ps at slow |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.8 1 1 1 1 | 9 | 225.28/340.17 | 52.912 | 1.0156 | schematic: CLK->Z 340.2 ps > target 334.4 ps at slow |
| 0.6 0.65 0.3 0.15 0.33 0.3 0.85 1 1 1 1 | 9 | 221.93/335.4 | 52.421 | 1.0142 | schematic: CLK->Z 335.4 ps > target 334.4 ps at slow |
| 0.55 0.65 0.3 0.15 0.38 0.3 0.85 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 219.45/330.92 | 52.862 | 1.0091 |  |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 220.45/333.19 | 52.344 | 1.0147 |  |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 220.17/332.24 | 53.09 | 1.0164 |  |
| 0.6 0.65 0.35 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 221.22/334.58 | 52.571 | 1.0211 | schematic: CLK->Z 334.6 ps > target 334.4 ps at slow |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.85 1 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.3 0.65 0.3 0.15 0.38 0.3 0.85 1 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.85 1 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.65 0.3 0.2 0.38 0.3 0.85 1 1 1 1 | 9 | 226.57/344.39 | 53.199 | 1.0174 | schematic: CLK->Z 226.6 ps > target 226.0 ps at typ |
| 0.6 0.65 0.3 0.15 0.43 0.3 0.85 1 1 1 1 | 10 | 219.5/331.76 | 52.315 | 1.0157 |  |
| 0.65 0.65 0.35 0.15 0.18 0.3 0.9 1 1 1 1 | 9 | 229.99/345.92 | 54.712 | 1.019 | schematic: CLK->Z 230.0 ps > target 226.0 ps at typ |
| 0.55 0.65 0.35 0.15 0.28 0.3 0.9 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.9 1 1 1 1 | 9 | 219.11/330.41 | 53.492 | 1.0157 |  |
| 0.75 0.65 0.35 0.15 0.28 0.3 0.9 1 1 1 1 | 9 | 217.54/326.83 | 54.533 | 1.0065 |  |
| 0.65 0.65 0.45 0.15 0.28 0.3 0.9 1 1 1 1 | 9 | 220.52/332.94 | 53.935 | 1.0231 |  |
| 0.65 0.65 0.3 0.15 0.28 0.3 0.9 1 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.9 1 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.35 0.65 0.35 0.15 0.28 0.3 0.9 1 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.9 1 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.65 0.35 0.25 0.28 0.3 0.9 1 1 1 1 | 9 | 231.95/354.64 | 55.392 | 1.021 | schematic: CLK->Z 232.0 ps > target 226.0 ps at typ |
| 0.6 0.65 0.3 0.15 0.33 0.3 0.9 1 1 1 1 | 9 | 217.48/328.55 | 52.598 | 1.0149 |  |
| 0.65 0.65 0.35 0.15 0.33 0.3 0.9 1 1 1 1 | 9 | 217.02/327.29 | 53.343 | 1.0158 |  |
| 0.6 0.65 0.35 0.15 0.33 0.3 0.9 1 1 1 1 | 9 | 218.25/329.94 | 52.826 | 1.0205 |  |
| 0.55 0.65 0.3 0.15 0.38 0.3 0.9 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 214.99/324.02 | 53.042 | 1.0099 |  |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 216.03/326.36 | 52.525 | 1.0154 |  |
| 0.55 0.65 0.35 0.15 0.38 0.3 0.9 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 215.71/325.34 | 53.272 | 1.0171 |  |
| 0.6 0.65 0.35 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 216.79/327.75 | 52.754 | 1.0218 |  |
| 0.75 0.65 0.35 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 214.67/322.58 | 54.313 | 1.0074 |  |
| 0.7 0.65 0.35 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 215.03/323.66 | 53.792 | 1.0123 |  |
| 0.65 0.65 0.4 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 216.42/326.62 | 53.496 | 1.0221 |  |
| 0.6 0.65 0.4 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 217.54/329.11 | 52.977 | 1.0263 |  |
| 0.65 0.65 0.45 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 217.11/327.87 | 53.716 | 1.0262 |  |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.9 1 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.9 1 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.9 1 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.6 0.65 0.35 0.15 0.38 0.3 0.9 1 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.3 0.65 0.3 0.15 0.38 0.3 0.9 1 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.9 1 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.35 0.65 0.35 0.15 0.38 0.3 0.9 1 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.3 0.65 0.35 0.15 0.38 0.3 0.9 1 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.9 1 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.65 0.35 0.15 0.38 0.3 0.9 1 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.65 0.3 0.2 0.38 0.3 0.9 1 1 1 1 | 9 | 222.02/337.33 | 53.37 | 1.018 | schematic: CLK->Z 337.3 ps > target 334.4 ps at slow |
| 0.65 0.65 0.35 0.2 0.38 0.3 0.9 1 1 1 1 | 9 | 221.32/335.55 | 54.115 | 1.0185 | schematic: CLK->Z 335.6 ps > target 334.4 ps at slow |
| 0.6 0.65 0.35 0.2 0.38 0.3 0.9 1 1 1 1 | 9 | 222.78/338.73 | 53.599 | 1.0229 | schematic: CLK->Z 338.7 ps > target 334.4 ps at slow |
| 0.65 0.65 0.35 0.25 0.38 0.3 0.9 1 1 1 1 | 9 | 227.61/346.58 | 55.029 | 1.0208 | schematic: CLK->Z 227.6 ps > target 226.0 ps at typ |
| 0.6 0.65 0.3 0.15 0.43 0.3 0.9 1 1 1 1 | 10 | 215.09/324.95 | 52.501 | 1.0163 |  |
| 0.65 0.65 0.35 0.15 0.43 0.3 0.9 1 1 1 1 | 10 | 214.87/324.09 | 53.248 | 1.018 |  |
| 0.6 0.65 0.35 0.15 0.43 0.3 0.9 1 1 1 1 | 10 | 215.85/326.35 | 52.73 | 1.0228 |  |
| 0.65 0.65 0.35 0.15 0.48 0.3 0.9 1 1 1 1 | 10 | 214.33/323.29 | 53.255 | 1.0194 |  |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.95 1 1 1 1 | 9 | 212.15/320.41 | 52.711 | 1.0161 |  |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.95 1 1 1 1 | 9 | 211.79/319.31 | 53.458 | 1.0178 |  |
| 0.6 0.65 0.35 0.15 0.38 0.3 0.95 1 1 1 1 | 9 | 212.91/321.79 | 52.941 | 1.0225 |  |
| 0.65 0.65 0.35 0.15 0.18 0.3 1.0 1 1 1 1 | 9 | 222.18/334.02 | 55.0 | 1.0199 |  |
| 0.55 0.65 0.35 0.15 0.28 0.3 1.0 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.35 0.15 0.28 0.3 1.0 1 1 1 1 | 9 | 211.65/318.95 | 53.846 | 1.017 |  |
| 0.75 0.65 0.35 0.15 0.28 0.3 1.0 1 1 1 1 | 9 | 209.95/315.15 | 54.884 | 1.0078 |  |
| 0.65 0.65 0.45 0.15 0.28 0.3 1.0 1 1 1 1 | 9 | 213.05/321.48 | 54.294 | 1.0245 |  |
| 0.65 0.65 0.3 0.15 0.28 0.3 1.0 1 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.65 0.35 0.15 0.28 0.3 1.0 1 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.35 0.65 0.35 0.15 0.28 0.3 1.0 1 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.65 0.35 0.15 0.28 0.3 1.0 1 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.65 0.35 0.25 0.28 0.3 1.0 1 1 1 1 | 9 | 224.02/342.36 | 55.692 | 1.022 | schematic: CLK->Z 342.4 ps > target 334.4 ps at slow |
| 0.65 0.65 0.35 0.15 0.38 0.3 1.0 1 1 1 1 | 9 | 208.33/314.0 | 53.647 | 1.0185 |  |
| 0.65 0.65 0.35 0.15 0.18 0.3 1.1 1 1 1 1 | 9 | 216.06/324.75 | 55.317 | 1.0208 |  |
| 0.55 0.65 0.35 0.15 0.28 0.3 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.35 0.15 0.28 0.3 1.1 1 1 1 1 | 9 | 205.79/310.02 | 54.215 | 1.0182 |  |
| 0.75 0.65 0.35 0.15 0.28 0.3 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.45 0.15 0.28 0.3 1.1 1 1 1 1 | 9 | 207.18/312.53 | 54.667 | 1.0259 |  |
| 0.65 0.65 0.3 0.15 0.28 0.3 1.1 1 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.65 0.35 0.15 0.28 0.3 1.1 1 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.35 0.65 0.35 0.15 0.28 0.3 1.1 1 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.65 0.35 0.15 0.28 0.3 1.1 1 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.65 0.35 0.25 0.28 0.3 1.1 1 1 1 1 | 9 | 217.78/332.77 | 56.016 | 1.0229 |  |
| 0.65 0.65 0.35 0.15 0.38 0.3 1.1 1 1 1 1 | 9 | 202.53/305.15 | 54.032 | 1.0197 |  |
| 0.65 0.65 0.35 0.15 0.28 0.3 1.2 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.65 0.3 0.15 0.38 0.35 0.85 1 1 1 1 | 9 | 222.2/335.96 | 52.626 | 1.0164 | schematic: CLK->Z 336.0 ps > target 334.4 ps at slow |
| 0.6 0.65 0.3 0.15 0.38 0.35 0.9 1 1 1 1 | 9 | 217.75/329.09 | 52.807 | 1.0171 |  |
| 0.65 0.65 0.35 0.15 0.38 0.35 0.9 1 1 1 1 | 9 | 217.34/327.92 | 53.553 | 1.0187 |  |
| 0.6 0.65 0.35 0.15 0.38 0.35 0.9 1 1 1 1 | 9 | 218.51/330.49 | 53.036 | 1.0234 |  |
| 0.65 0.65 0.35 0.15 0.28 0.4 0.9 1 1 1 1 | 9 | 222.48/335.77 | 54.063 | 1.0186 | schematic: CLK->Z 335.8 ps > target 334.4 ps at slow |
| 0.65 0.65 0.35 0.15 0.38 0.4 0.9 1 1 1 1 | 9 | 218.96/330.5 | 53.833 | 1.0202 |  |
| 0.65 0.65 0.35 0.15 0.28 0.4 1.0 1 1 1 1 | 9 | 214.92/324.15 | 54.413 | 1.0198 |  |
| 0.65 0.65 0.35 0.15 0.18 0.4 1.1 1 1 1 1 | 9 | 219.51/330.26 | 55.915 | 1.0229 |  |
| 0.55 0.65 0.35 0.15 0.28 0.4 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.35 0.15 0.28 0.4 1.1 1 1 1 1 | 9 | 208.97/315.08 | 54.778 | 1.0209 |  |
| 0.75 0.65 0.35 0.15 0.28 0.4 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.45 0.15 0.28 0.4 1.1 1 1 1 1 | 9 | 210.37/317.6 | 55.232 | 1.0287 |  |
| 0.65 0.65 0.3 0.15 0.28 0.4 1.1 1 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.65 0.35 0.15 0.28 0.4 1.1 1 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.35 0.65 0.35 0.15 0.28 0.4 1.1 1 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.65 0.35 0.15 0.28 0.4 1.1 1 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.65 0.35 0.25 0.28 0.4 1.1 1 1 1 1 | 9 | 221.12/338.22 | 56.597 | 1.025 | schematic: CLK->Z 338.2 ps > target 334.4 ps at slow |
| 0.65 0.65 0.35 0.15 0.38 0.4 1.1 1 1 1 1 | 9 | 205.61/310.02 | 54.586 | 1.0226 |  |
| 0.65 0.65 0.35 0.15 0.28 0.4 1.2 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.35 0.15 0.28 0.5 1.0 1 1 1 1 | 9 | 218.13/329.29 | 54.973 | 1.0224 |  |
| 0.65 0.65 0.35 0.15 0.18 0.5 1.1 1 1 1 1 | 9 | 222.9/335.71 | 56.503 | 1.0249 | schematic: CLK->Z 335.7 ps > target 334.4 ps at slow |
| 0.55 0.65 0.35 0.15 0.28 0.5 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.35 0.15 0.28 0.5 1.1 1 1 1 1 | 9 | 212.1/320.08 | 55.334 | 1.0235 |  |
| 0.75 0.65 0.35 0.15 0.28 0.5 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.45 0.15 0.28 0.5 1.1 1 1 1 1 | 9 | 213.5/322.62 | 55.789 | 1.0313 |  |
| 0.65 0.65 0.3 0.15 0.28 0.5 1.1 1 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.65 0.35 0.15 0.28 0.5 1.1 1 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.35 0.65 0.35 0.15 0.28 0.5 1.1 1 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.65 0.35 0.15 0.28 0.5 1.1 1 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.65 0.35 0.25 0.28 0.5 1.1 1 1 1 1 | 9 | 224.4/343.6 | 57.169 | 1.027 | schematic: CLK->Z 343.6 ps > target 334.4 ps at slow |
| 0.65 0.65 0.35 0.15 0.38 0.5 1.1 1 1 1 1 | 9 | 208.64/314.85 | 55.134 | 1.0252 |  |
| 0.65 0.65 0.35 0.15 0.28 0.5 1.2 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.35 0.15 0.28 0.6 1.0 1 1 1 1 | 9 | 221.33/334.37 | 55.526 | 1.0249 |  |
| 0.65 0.65 0.35 0.15 0.18 0.6 1.1 1 1 1 1 | 9 | 226.27/341.09 | 57.085 | 1.0267 | schematic: CLK->Z 226.3 ps > target 226.0 ps at typ |
| 0.55 0.65 0.35 0.15 0.28 0.6 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.35 0.15 0.28 0.6 1.1 1 1 1 1 | 9 | 215.21/325.04 | 55.884 | 1.0259 |  |
| 0.75 0.65 0.35 0.15 0.28 0.6 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.45 0.15 0.28 0.6 1.1 1 1 1 1 | 9 | 216.62/327.59 | 56.339 | 1.0338 |  |
| 0.65 0.65 0.3 0.15 0.28 0.6 1.1 1 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.65 0.35 0.15 0.28 0.6 1.1 1 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.35 0.65 0.35 0.15 0.28 0.6 1.1 1 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.65 0.35 0.15 0.28 0.6 1.1 1 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.65 0.35 0.25 0.28 0.6 1.1 1 1 1 1 | 9 | 227.65/348.92 | 57.733 | 1.0289 | schematic: CLK->Z 227.7 ps > target 226.0 ps at typ |
| 0.65 0.65 0.35 0.15 0.38 0.6 1.1 1 1 1 1 | 9 | 211.64/319.62 | 55.674 | 1.0276 |  |
| 0.65 0.65 0.35 0.15 0.28 0.6 1.2 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.35 0.15 0.28 0.7 1.1 1 1 1 1 | 9 | 218.29/329.95 | 56.428 | 1.0281 |  |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.4 2 1 1 1 | 10 | 236.88/362.06 | 53.885 | 1.0236 | schematic: CLK->Z 236.9 ps > target 226.0 ps at typ |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.45 2 1 1 1 | 10 | 230.02/349.73 | 55.231 | 1.024 | schematic: CLK->Z 230.0 ps > target 226.0 ps at typ |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.45 2 1 1 1 | 10 | 227.0/345.73 | 54.232 | 1.0245 | schematic: CLK->Z 227.0 ps > target 226.0 ps at typ |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.45 2 1 1 1 | 10 | 226.14/343.83 | 54.977 | 1.0258 | schematic: CLK->Z 226.1 ps > target 226.0 ps at typ |
| 0.6 0.65 0.35 0.15 0.38 0.3 0.45 2 1 1 1 | 10 | 227.77/347.16 | 54.462 | 1.0303 | schematic: CLK->Z 227.8 ps > target 226.0 ps at typ |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.5 2 1 1 1 | 10 | 222.12/336.89 | 55.572 | 1.025 | schematic: CLK->Z 336.9 ps > target 334.4 ps at slow |
| 0.65 0.65 0.35 0.15 0.18 0.3 0.55 2 1 1 1 | 10 | 227.21/343.39 | 57.159 | 1.0268 | schematic: CLK->Z 227.2 ps > target 226.0 ps at typ |
| 0.55 0.65 0.35 0.15 0.28 0.3 0.55 2 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 215.86/326.82 | 55.928 | 1.026 |  |
| 0.75 0.65 0.35 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 213.12/321.3 | 56.956 | 1.0173 |  |
| 0.65 0.65 0.45 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 217.27/329.4 | 56.383 | 1.0339 |  |
| 0.75 0.65 0.45 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 214.41/323.64 | 57.415 | 1.0269 |  |
| 0.65 0.65 0.3 0.15 0.28 0.3 0.55 2 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.55 2 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.35 0.65 0.35 0.15 0.28 0.3 0.55 2 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.55 2 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.65 0.35 0.25 0.28 0.3 0.55 2 1 1 1 | 10 | 228.54/351.29 | 57.802 | 1.029 | schematic: CLK->Z 228.5 ps > target 226.0 ps at typ |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.55 2 1 1 1 | 10 | 212.19/321.23 | 55.715 | 1.0278 |  |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.65 2 1 1 1 | 10 | 206.77/312.41 | 56.67 | 1.0278 |  |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 10 | 194.79/294.63 | 57.316 | 1.0309 |  |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.9 2 1 1 1 | 10 | 195.15/294.57 | 58.618 | 1.0317 |  |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.9 2 1 1 1 | 10 | 193.38/292.55 | 57.716 | 1.0316 |  |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.9 2 1 1 1 | 10 | 191.75/289.34 | 58.472 | 1.0332 |  |
| 0.6 0.65 0.35 0.15 0.38 0.3 0.9 2 1 1 1 | 10 | 194.14/293.94 | 57.967 | 1.0375 |  |
| 0.65 0.65 0.35 0.15 0.28 0.3 1.0 2 1 1 1 | 10 | 192.91/291.34 | 59.416 | 1.0331 |  |
| 0.65 0.65 0.35 0.15 0.28 0.3 1.1 2 1 1 1 | 10 | 191.47/289.36 | 60.219 | 1.0344 |  |
| 0.65 0.65 0.35 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 222.09/336.77 | 57.019 | 1.0303 | schematic: CLK->Z 336.8 ps > target 334.4 ps at slow |
| 0.75 0.65 0.45 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 220.08/332.69 | 58.505 | 1.0311 |  |
| 0.65 0.65 0.35 0.15 0.28 0.4 1.1 2 1 1 1 | 10 | 196.73/297.75 | 61.267 | 1.0371 |  |
| 0.65 0.65 0.35 0.15 0.28 0.5 1.1 2 1 1 1 | 10 | 201.94/306.05 | 62.304 | 1.0396 |  |
| 0.65 0.65 0.35 0.15 0.28 0.6 1.1 2 1 1 1 | 10 | 207.14/314.29 | 63.335 | 1.0417 |  |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.35 3 1 1 1 | 11 | 228.91/350.26 | 57.422 | 1.0319 | schematic: CLK->Z 228.9 ps > target 226.0 ps at typ |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.55 3 1 1 1 | 11 | 206.66/313.32 | 59.655 | 1.0358 |  |
| 0.6 0.7 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 217.2/328.44 | 52.526 | 1.0145 |  |
| 0.6 0.7 0.3 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 212.78/321.61 | 52.707 | 1.0152 |  |
| 0.65 0.7 0.35 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 212.35/320.4 | 53.453 | 1.0169 |  |
| 0.6 0.7 0.35 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 213.53/322.97 | 52.936 | 1.0217 |  |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.55 1 1 1 1 | 9 | 264.2/402.15 | 52.853 | 1.0096 | schematic: CLK->Z 264.2 ps > target 226.0 ps at typ |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.55 1 1 1 1 | 9 | 265.56/404.58 | 53.28 | 1.0174 | schematic: CLK->Z 265.6 ps > target 226.0 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.55 1 1 1 1 | 9 | 263.78/400.69 | 54.332 | 1.0099 | schematic: CLK->Z 263.8 ps > target 226.0 ps at typ |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.9 1 1 1 1 | 9 | 212.46/320.65 | 53.84 | 1.0154 |  |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 209.4/316.11 | 53.637 | 1.0168 |  |
| 0.65 0.75 0.35 0.15 0.28 0.3 1.0 1 1 1 1 | 9 | 205.0/309.17 | 54.194 | 1.0167 |  |
| 0.65 0.75 0.35 0.15 0.28 0.3 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 1 1 1 1 | 9 | 267.33/406.29 | 54.918 | 1.0135 | schematic: CLK->Z 267.3 ps > target 226.0 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 1 1 1 1 | 9 | 269.71/410.5 | 55.753 | 1.0245 | schematic: CLK->Z 269.7 ps > target 226.0 ps at typ |
| 0.65 0.75 0.35 0.15 0.28 0.4 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.35 0.15 0.28 0.5 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.35 0.15 0.28 0.6 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.45 0.15 0.28 0.6 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.28 0.6 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.28 0.8 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.45 2 1 1 1 | 10 | 222.9/339.15 | 55.582 | 1.0237 | schematic: CLK->Z 339.2 ps > target 334.4 ps at slow |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.45 2 1 1 1 | 10 | 224.28/341.63 | 56.031 | 1.0314 | schematic: CLK->Z 341.6 ps > target 334.4 ps at slow |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.45 2 1 1 1 | 10 | 221.31/335.69 | 57.066 | 1.0244 | schematic: CLK->Z 335.7 ps > target 334.4 ps at slow |
| 0.65 0.75 0.35 0.15 0.18 0.3 0.55 2 1 1 1 | 10 | 219.06/331.17 | 57.45 | 1.0266 |  |
| 0.65 0.75 0.45 0.15 0.18 0.3 0.55 2 1 1 1 | 10 | 220.44/333.66 | 57.914 | 1.0319 |  |
| 0.75 0.75 0.45 0.15 0.18 0.3 0.55 2 1 1 1 | 10 | 215.53/324.72 | 58.757 | 1.0254 |  |
| 0.55 0.75 0.35 0.15 0.28 0.3 0.55 2 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 208.77/316.26 | 56.282 | 1.0257 |  |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 205.72/310.17 | 57.307 | 1.017 |  |
| 0.55 0.75 0.45 0.15 0.28 0.3 0.55 2 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 210.13/318.72 | 56.739 | 1.0336 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 206.94/312.39 | 57.769 | 1.0267 |  |
| 0.85 0.75 0.45 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 205.28/308.79 | 58.807 | 1.0196 |  |
| 0.65 0.75 0.55 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 211.45/321.09 | 57.18 | 1.0385 |  |
| 0.75 0.75 0.55 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 208.12/314.53 | 58.213 | 1.0326 |  |
| 0.65 0.75 0.3 0.15 0.28 0.3 0.55 2 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.55 2 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.55 2 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.55 2 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.55 2 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.35 0.75 0.35 0.15 0.28 0.3 0.55 2 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.55 2 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.35 0.75 0.45 0.15 0.28 0.3 0.55 2 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.4 0.75 0.45 0.15 0.28 0.3 0.55 2 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.55 2 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.55 2 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.75 0.35 0.25 0.28 0.3 0.55 2 1 1 1 | 10 | 220.53/338.75 | 58.109 | 1.0288 | schematic: CLK->Z 338.7 ps > target 334.4 ps at slow |
| 0.65 0.75 0.45 0.25 0.28 0.3 0.55 2 1 1 1 | 10 | 221.91/341.27 | 58.575 | 1.0345 | schematic: CLK->Z 341.3 ps > target 334.4 ps at slow |
| 0.75 0.75 0.45 0.25 0.28 0.3 0.55 2 1 1 1 | 10 | 217.16/331.68 | 59.435 | 1.0282 |  |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.55 2 1 1 1 | 10 | 205.45/311.24 | 56.086 | 1.0275 |  |
| 0.65 0.75 0.45 0.15 0.38 0.3 0.55 2 1 1 1 | 10 | 206.81/313.7 | 56.545 | 1.0365 |  |
| 0.75 0.75 0.45 0.15 0.38 0.3 0.55 2 1 1 1 | 10 | 204.19/308.27 | 57.579 | 1.0293 |  |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.65 2 1 1 1 | 10 | 199.67/301.82 | 57.027 | 1.0276 |  |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.65 2 1 1 1 | 10 | 201.02/304.26 | 57.494 | 1.0355 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.65 2 1 1 1 | 10 | 197.58/297.51 | 58.518 | 1.0287 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.35 2 1 1 1 | 10 | 250.93/384.77 | 57.577 | 1.0273 | schematic: CLK->Z 250.9 ps > target 226.0 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.35 2 1 1 1 | 10 | 253.32/389.08 | 58.431 | 1.0373 | schematic: CLK->Z 253.3 ps > target 226.0 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.45 2 1 1 1 | 10 | 227.08/344.88 | 58.175 | 1.0292 | schematic: CLK->Z 227.1 ps > target 226.0 ps at typ |
| 0.75 0.75 0.45 0.15 0.18 0.4 0.55 2 1 1 1 | 10 | 221.33/333.98 | 59.905 | 1.0293 |  |
| 0.65 0.75 0.35 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 214.75/325.79 | 57.379 | 1.03 |  |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 211.14/318.79 | 58.402 | 1.0216 |  |
| 0.55 0.75 0.45 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.45 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 216.11/328.26 | 57.838 | 1.0376 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 212.36/321.03 | 58.864 | 1.0309 |  |
| 0.85 0.75 0.45 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 210.3/316.75 | 59.9 | 1.024 |  |
| 0.95 0.75 0.45 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.55 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 213.55/323.18 | 59.31 | 1.0368 |  |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 214.72/325.27 | 59.743 | 1.0412 |  |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 217.0/329.32 | 60.584 | 1.0474 |  |
| 0.75 0.75 0.3 0.15 0.28 0.4 0.55 2 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.55 2 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.4 0.75 0.45 0.15 0.28 0.4 0.55 2 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.4 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.75 0.45 0.25 0.28 0.4 0.55 2 1 1 1 | 10 | 222.8/340.84 | 60.556 | 1.032 | schematic: CLK->Z 340.8 ps > target 334.4 ps at slow |
| 0.75 0.75 0.45 0.35 0.28 0.4 0.55 2 1 1 1 | 10 | 236.23/365.29 | 62.845 | 1.0341 | schematic: CLK->Z 236.2 ps > target 226.0 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.55 2 1 1 1 | 10 | 238.69/369.78 | 63.749 | 1.0402 | schematic: CLK->Z 238.7 ps > target 226.0 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.4 0.55 2 1 1 1 | 10 | 209.46/316.65 | 58.658 | 1.0335 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.55 2 1 1 1 | 11 | 208.24/314.81 | 58.645 | 1.0357 |  |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.55 2 1 1 1 | 11 | 210.59/319.07 | 59.527 | 1.048 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.65 2 1 1 1 | 10 | 202.75/305.74 | 59.602 | 1.0324 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 1 1 1 | 10 | 196.23/295.51 | 60.367 | 1.0339 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 1 1 1 | 10 | 198.54/299.69 | 61.269 | 1.0443 |  |
| 0.75 0.75 0.45 0.15 0.28 0.5 0.55 2 1 1 1 | 10 | 217.7/329.52 | 59.94 | 1.0344 |  |
| 0.75 0.75 0.45 0.15 0.28 0.6 0.55 2 1 1 1 | 10 | 222.97/337.9 | 61.001 | 1.0376 | schematic: CLK->Z 337.9 ps > target 334.4 ps at slow |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.55 2 1 1 1 | 10 | 225.34/342.19 | 61.884 | 1.0474 | schematic: CLK->Z 342.2 ps > target 334.4 ps at slow |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.35 3 1 1 1 | 11 | 221.37/338.91 | 57.783 | 1.0317 | schematic: CLK->Z 338.9 ps > target 334.4 ps at slow |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.35 3 1 1 1 | 11 | 222.74/341.42 | 58.241 | 1.039 | schematic: CLK->Z 341.4 ps > target 334.4 ps at slow |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.35 3 1 1 1 | 11 | 218.71/333.68 | 59.267 | 1.0324 |  |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.35 3 1 1 1 | 11 | 221.08/337.97 | 60.143 | 1.0426 | schematic: CLK->Z 338.0 ps > target 334.4 ps at slow |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.55 3 1 1 1 | 11 | 199.11/301.95 | 60.024 | 1.0356 |  |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.55 3 1 1 1 | 11 | 200.46/304.41 | 60.502 | 1.043 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.55 3 1 1 1 | 11 | 195.71/295.48 | 61.517 | 1.0365 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 3 1 1 1 | 11 | 202.93/306.95 | 63.086 | 1.0407 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 3 1 1 1 | 11 | 205.26/311.19 | 63.999 | 1.0505 |  |
| 0.65 0.85 0.35 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 203.21/308.19 | 56.642 | 1.0255 |  |
| 0.65 0.85 0.45 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 204.53/310.57 | 57.102 | 1.0334 |  |
| 0.75 0.85 0.45 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 201.1/303.82 | 58.13 | 1.0264 |  |
| 0.75 0.85 0.45 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 206.35/312.15 | 59.23 | 1.0307 |  |
| 0.75 0.95 0.45 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.85 1 3 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.3 0.35 0.15 0.28 0.3 0.9 1 3 1 1 | 11 | 207.71/316.21 | 54.483 | 1.0148 |  |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.9 1 3 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.3 0.35 0.15 0.38 0.3 0.9 1 3 1 1 | 12 | 204.94/312.03 | 54.296 | 1.016 |  |
| 0.6 0.3 0.35 0.15 0.38 0.3 0.9 1 3 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.3 0.35 0.15 0.28 0.3 1.0 1 3 1 1 | 11 | 200.25/304.73 | 54.837 | 1.0161 |  |
| 0.65 0.3 0.35 0.15 0.28 0.3 1.1 1 3 1 1 | 11 | 194.37/295.75 | 55.204 | 1.0174 |  |
| 0.65 0.3 0.35 0.15 0.28 0.4 1.1 1 3 1 1 | 11 | 197.31/300.45 | 55.769 | 1.0201 |  |
| 0.65 0.3 0.35 0.15 0.28 0.5 1.1 1 3 1 1 | 11 | 200.23/305.11 | 56.327 | 1.0227 |  |
| 0.65 0.3 0.35 0.15 0.28 0.6 1.1 1 3 1 1 | 11 | 203.1/309.72 | 56.881 | 1.0251 |  |
| 0.65 0.3 0.35 0.15 0.28 0.3 0.55 2 3 1 1 | 12 | 203.63/311.29 | 56.924 | 1.0252 |  |
| 0.65 0.3 0.45 0.15 0.28 0.3 0.55 2 3 1 1 | 12 | 204.94/313.66 | 57.384 | 1.0331 |  |
| 0.75 0.3 0.45 0.15 0.28 0.3 0.55 2 3 1 1 | 12 | 201.46/306.92 | 58.414 | 1.0262 |  |
| 0.75 0.3 0.45 0.15 0.28 0.4 0.55 2 3 1 1 | 12 | 206.68/315.29 | 59.513 | 1.0304 |  |
| 0.75 0.3 0.65 0.15 0.28 0.4 0.55 2 3 1 1 | 12 | 208.92/319.36 | 60.396 | 1.0408 |  |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.85 1 3 1 1 | 12 | 191.17/293.4 | 57.524 | 1.0094 |  |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.9 1 3 1 1 | 11 | 187.3/286.79 | 58.597 | 1.0114 |  |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.9 1 3 1 1 | 12 | 186.7/286.49 | 57.702 | 1.0102 |  |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.9 1 3 1 1 | 12 | 185.34/283.85 | 58.46 | 1.012 |  |
| 0.6 0.65 0.35 0.15 0.38 0.3 0.9 1 3 1 1 | 12 | 187.33/287.64 | 57.939 | 1.0169 |  |
| 0.65 0.65 0.35 0.15 0.28 0.3 1.0 1 3 1 1 | 11 | 179.8/275.21 | 58.946 | 1.013 |  |
| 0.65 0.65 0.35 0.15 0.28 0.3 1.1 1 3 1 1 | 11 | 173.87/266.13 | 59.31 | 1.0145 |  |
| 0.65 0.65 0.35 0.15 0.28 0.4 1.1 1 3 1 1 | 11 | 176.5/270.27 | 59.872 | 1.0173 |  |
| 0.65 0.65 0.35 0.15 0.28 0.5 1.1 1 3 1 1 | 11 | 179.1/274.36 | 60.43 | 1.0199 |  |
| 0.65 0.65 0.35 0.15 0.28 0.6 1.1 1 3 1 1 | 11 | 181.67/278.41 | 60.984 | 1.0223 |  |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.55 2 3 1 1 | 12 | 182.02/279.64 | 61.021 | 1.0224 |  |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.55 2 3 1 1 | 12 | 178.84/275.38 | 62.211 | 1.0217 |  |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.55 2 3 1 1 | 12 | 179.99/277.43 | 62.687 | 1.0299 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.55 2 3 1 1 | 12 | 175.29/268.86 | 63.723 | 1.0227 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 3 1 1 | 12 | 179.82/275.99 | 64.825 | 1.0273 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 1 | 12 | 181.74/279.42 | 65.73 | 1.0382 |  |
| 0.6 0.45 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 239.56/362.47 | 51.65 | 1.0155 | schematic: CLK->Z 239.6 ps > target 211.59 ps at typ |
| 0.6 0.45 0.3 0.15 0.38 0.3 1.05 1 1 1 1 | 9 | 224.9/340.02 | 52.39 | 1.0183 | schematic: CLK->Z 224.9 ps > target 211.59 ps at typ |
| 0.6 0.55 0.3 0.15 0.38 0.3 1.05 1 1 1 1 | 9 | 213.79/322.67 | 52.735 | 1.0179 | schematic: CLK->Z 213.8 ps > target 211.59 ps at typ |
| 0.6 0.6 0.3 0.15 0.38 0.3 1.05 1 1 1 1 | 9 | 209.46/316.12 | 52.911 | 1.0177 | schematic: CLK->Z 316.1 ps > target 313.08 ps at slow |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.65 1 1 1 1 | 9 | 246.18/373.51 | 51.676 | 1.0115 | schematic: CLK->Z 246.2 ps > target 211.59 ps at typ |
| 0.6 0.65 0.3 0.15 0.18 0.3 0.85 1 1 1 1 | 9 | 236.52/356.43 | 53.938 | 1.0188 | schematic: CLK->Z 236.5 ps > target 211.59 ps at typ |
| 0.4 0.65 0.3 0.15 0.38 0.3 0.85 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 220.45/333.19 | 52.344 | 1.0147 | schematic: CLK->Z 220.5 ps > target 211.59 ps at typ |
| 0.8 0.65 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 218.48/327.85 | 54.424 | 0.9919 | schematic: CLK->Z 218.5 ps > target 211.59 ps at typ |
| 0.6 0.65 0.5 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 223.43/338.56 | 53.225 | 1.0322 | schematic: CLK->Z 223.4 ps > target 211.59 ps at typ |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.85 1 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.3 0.65 0.3 0.15 0.38 0.3 0.85 1 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.85 1 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.65 0.3 0.35 0.38 0.3 0.85 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.6 0.65 0.3 0.15 0.58 0.3 0.85 1 1 1 1 | 10 | 218.28/329.98 | 52.389 | 1.0184 | schematic: CLK->Z 218.3 ps > target 211.59 ps at typ |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.95 1 1 1 1 | 9 | 212.15/320.41 | 52.711 | 1.0161 | schematic: CLK->Z 212.2 ps > target 211.59 ps at typ |
| 0.6 0.65 0.3 0.15 0.38 0.3 1.0 1 1 1 1 | 9 | 208.74/315.17 | 52.899 | 1.0168 | schematic: CLK->Z 315.2 ps > target 313.08 ps at slow |
| 0.6 0.65 0.3 0.15 0.18 0.3 1.05 1 1 1 1 | 9 | 220.86/332.6 | 54.51 | 1.0211 | schematic: CLK->Z 220.9 ps > target 211.59 ps at typ |
| 0.6 0.65 0.3 0.15 0.28 0.3 1.05 1 1 1 1 | 9 | 209.36/316.03 | 53.283 | 1.0171 | schematic: CLK->Z 316.0 ps > target 313.08 ps at slow |
| 0.6 0.65 0.3 0.15 0.33 0.3 1.05 1 1 1 1 | 9 | 207.13/312.68 | 53.15 | 1.0169 |  |
| 0.4 0.65 0.3 0.15 0.38 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.55 0.65 0.3 0.15 0.38 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.5 0.65 0.3 0.15 0.38 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.3 0.15 0.38 0.3 1.05 1 1 1 1 | 9 | 204.55/307.99 | 53.604 | 1.012 |  |
| 0.6 0.65 0.3 0.15 0.38 0.3 1.05 1 1 1 1 | 9 | 205.72/310.56 | 53.09 | 1.0175 |  |
| 0.7 0.65 0.3 0.15 0.38 0.3 1.05 1 1 1 1 | 9 | 203.79/306.19 | 54.12 | 1.0064 |  |
| 0.8 0.65 0.3 0.15 0.38 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.65 0.35 0.15 0.38 0.3 1.05 1 1 1 1 | 9 | 206.48/311.95 | 53.323 | 1.0238 |  |
| 0.6 0.65 0.4 0.15 0.38 0.3 1.05 1 1 1 1 | 9 | 207.22/313.29 | 53.55 | 1.0283 | schematic: CLK->Z 313.3 ps > target 313.08 ps at slow |
| 0.6 0.65 0.5 0.15 0.38 0.3 1.05 1 1 1 1 | 9 | 208.68/315.91 | 53.991 | 1.0352 | schematic: CLK->Z 315.9 ps > target 313.08 ps at slow |
| 0.6 0.65 0.3 0.15 0.38 0.3 1.05 1 1 2 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.3 0.65 0.3 0.15 0.38 0.3 1.05 1 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.65 0.3 0.15 0.38 0.3 1.05 1 1 1 2 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.65 0.3 0.2 0.38 0.3 1.05 1 1 1 1 | 9 | 211.39/320.99 | 53.91 | 1.0197 | schematic: CLK->Z 321.0 ps > target 313.08 ps at slow |
| 0.6 0.65 0.3 0.25 0.38 0.3 1.05 1 1 1 1 | 9 | 217.77/332.31 | 54.852 | 1.022 | schematic: CLK->Z 217.8 ps > target 211.59 ps at typ |
| 0.6 0.65 0.3 0.35 0.38 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.6 0.65 0.3 0.15 0.43 0.3 1.05 1 1 1 1 | 10 | 204.8/309.18 | 53.074 | 1.0183 |  |
| 0.6 0.65 0.3 0.15 0.48 0.3 1.05 1 1 1 1 | 10 | 204.2/308.27 | 53.089 | 1.0191 |  |
| 0.6 0.65 0.3 0.15 0.58 0.3 1.05 1 1 1 1 | 10 | 203.59/307.38 | 53.174 | 1.0209 |  |
| 0.6 0.65 0.3 0.15 0.38 0.3 1.1 1 1 1 1 | 9 | 203.03/306.48 | 53.283 | 1.0182 |  |
| 0.6 0.65 0.3 0.15 0.38 0.3 1.15 1 1 1 1 | 9 | 200.65/302.84 | 53.478 | 1.0188 |  |
| 0.6 0.65 0.3 0.15 0.38 0.35 1.05 1 1 1 1 | 9 | 207.36/313.17 | 53.369 | 1.0191 | schematic: CLK->Z 313.2 ps > target 313.08 ps at slow |
| 0.6 0.65 0.3 0.15 0.38 0.4 1.05 1 1 1 1 | 9 | 209.0/315.77 | 53.646 | 1.0207 | schematic: CLK->Z 315.8 ps > target 313.08 ps at slow |
| 0.6 0.65 0.3 0.15 0.38 0.5 0.85 1 1 1 1 | 9 | 227.37/344.17 | 53.462 | 1.0213 | schematic: CLK->Z 227.4 ps > target 211.59 ps at typ |
| 0.6 0.65 0.3 0.15 0.38 0.5 1.05 1 1 1 1 | 9 | 212.23/320.92 | 54.195 | 1.0234 | schematic: CLK->Z 212.2 ps > target 211.59 ps at typ |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.4 2 1 1 1 | 10 | 236.88/362.06 | 53.885 | 1.0236 | schematic: CLK->Z 236.9 ps > target 211.59 ps at typ |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.5 2 1 1 1 | 10 | 219.3/333.19 | 54.594 | 1.0255 | schematic: CLK->Z 219.3 ps > target 211.59 ps at typ |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 10 | 194.79/294.63 | 57.316 | 1.0309 |  |
| 0.6 0.65 0.3 0.15 0.38 0.3 1.05 2 1 1 1 | 10 | 190.63/288.63 | 58.925 | 1.0334 |  |
| 0.6 0.7 0.3 0.15 0.38 0.3 1.05 1 1 1 1 | 9 | 202.45/305.78 | 53.271 | 1.0173 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.05 1 1 1 1 | 9 | 199.58/301.63 | 53.455 | 1.0171 |  |
| 0.6 0.85 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 209.53/317.51 | 53.087 | 1.0139 | schematic: CLK->Z 317.5 ps > target 313.08 ps at slow |
| 0.6 0.85 0.3 0.15 0.38 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.85 1 3 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.6 0.3 0.3 0.15 0.38 0.3 1.05 1 3 1 1 |  |  |  |  | layout: dom_ao22_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.85 1 3 1 1 | 12 | 191.17/293.4 | 57.524 | 1.0094 |  |
| 0.6 0.65 0.3 0.15 0.38 0.3 1.05 1 3 1 1 | 12 | 176.24/270.39 | 58.258 | 1.0124 |  |
