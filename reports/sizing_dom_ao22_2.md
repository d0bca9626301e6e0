# Sizing report: dom_ao22_2

Targets (ps, at slew 0.0966 ns, load 0.0468 pF): CLK->Z {'typ': 360.9, 'slow': 546.6}, data->Z {'typ': 360.9, 'slow': 546.6}. Droop limit: domino/sim/bench.py DroopLimit.

Accepted: {"clk_nf": 1, "foot_w": 0.4, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6}, 9 sites.

- sch typ: CLK->Z 338.67 ps, data->Z 328.23 ps, precharge 461.11 ps, C in 1.347 fF, E 86.018 fJ, X min 1.143 V, droop pass
- sch slow: CLK->Z 516.24 ps, data->Z 502.05 ps, precharge 735.05 ps, C in 1.266 fF, E 68.842 fJ, X min 1.0156 V, droop pass
- pex typ: CLK->Z 355.82 ps, data->Z 342.07 ps, precharge 484.14 ps, C in 1.808 fF, E 89.476 fJ, X min 1.1812 V, droop pass
- pex slow: CLK->Z 542.28 ps, data->Z 523.26 ps, precharge 773.61 ps, C in 1.723 fF, E 71.535 fJ, X min 1.0655 V, droop pass

Points screened: 408; confirmed (layout, DRC, LVS, extraction): 2; paths searched: 1 (without the oversized start).

## Path

- descend pre_w-0.2 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.55, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.75}  10
- descend foot_w-0.2 {"clk_nf": 1, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.55, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.75}  10
- descend foot_w-0.2 {"clk_nf": 1, "foot_w": 0.35, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.55, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.75}  10
- descend invn_w-0.1 {"clk_nf": 1, "foot_w": 0.35, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.55, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.75}  10
- descend stack_w-0.1 {"clk_nf": 1, "foot_w": 0.35, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.55, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.65}  10
- descend inv_nf-1 {"clk_nf": 1, "foot_w": 0.35, "inv_nf": 1, "invn_w": 0.6, "invp_w": 1.1, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.65}  9
- descend keep_l+0.1 {"clk_nf": 1, "foot_w": 0.35, "inv_nf": 1, "invn_w": 0.6, "invp_w": 1.1, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.65}  9
- descend invn_w-0.1 {"clk_nf": 1, "foot_w": 0.35, "inv_nf": 1, "invn_w": 0.5, "invp_w": 1.1, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.65}  9
- descend invn_w-0.1 {"clk_nf": 1, "foot_w": 0.35, "inv_nf": 1, "invn_w": 0.4, "invp_w": 1.1, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.65}  9
- descend invn_w-0.1 {"clk_nf": 1, "foot_w": 0.35, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.1, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.65}  9
- descend pre_w-0.1 {"clk_nf": 1, "foot_w": 0.35, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.1, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65}  9
- descend invp_w-0.1 {"clk_nf": 1, "foot_w": 0.35, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.0, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65}  9
- descend invp_w-0.1 {"clk_nf": 1, "foot_w": 0.35, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65}  9
- descend stack_w-0.05 {"clk_nf": 1, "foot_w": 0.35, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.6}  9
- descend pre_w-0.05 {"clk_nf": 1, "foot_w": 0.35, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6}  9
- descend invp_w-0.05 {"clk_nf": 1, "foot_w": 0.35, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6}  9
- confirm  {"clk_nf": 1, "foot_w": 0.35, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6} pex 9
- grow foot_w+0.2 {"clk_nf": 1, "foot_w": 0.55, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6} ok
- descend foot_w-0.1 {"clk_nf": 1, "foot_w": 0.45, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6}  9
- descend foot_w-0.05 {"clk_nf": 1, "foot_w": 0.4, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6}  9
- confirm  {"clk_nf": 1, "foot_w": 0.4, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6} accepted 9

## Every screened point

point = stack_w foot_w pre_w keep_w keep_l invn_w invp_w inv_nf clk_nf pre_nf net_nf; margin = the screen margin.

| point | sites | CLK->Z typ/slow ps | E fJ | X min V | rejected by |
|---|---|---|---|---|---|
| 0.6 0.3 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 360.22/552.25 | 85.77 | 1.016 | schematic: CLK->Z 552.2 ps > target 546.6 ps at slow |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 351.09/538.18 | 85.92 | 1.0167 |  |
| 0.65 0.3 0.35 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 352.3/540.33 | 86.675 | 1.0182 |  |
| 0.6 0.3 0.35 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 352.15/540.3 | 86.142 | 1.0229 |  |
| 0.65 0.35 0.45 0.15 0.28 0.3 0.55 1 1 1 1 | 9 | 456.2/702.41 | 87.384 | 1.0184 | schematic: CLK->Z 456.2 ps > target 360.9 ps at typ |
| 0.75 0.35 0.45 0.15 0.28 0.3 0.55 1 1 1 1 | 9 | 456.08/702.08 | 88.398 | 1.011 | schematic: CLK->Z 456.1 ps > target 360.9 ps at typ |
| 0.6 0.35 0.3 0.15 0.38 0.3 0.8 1 1 1 1 | 9 | 358.74/548.28 | 85.741 | 1.0151 | schematic: CLK->Z 548.3 ps > target 546.6 ps at slow |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.8 1 1 1 1 | 9 | 359.53/549.62 | 86.49 | 1.0166 | schematic: CLK->Z 549.6 ps > target 546.6 ps at slow |
| 0.6 0.35 0.3 0.15 0.33 0.3 0.85 1 1 1 1 | 9 | 352.0/537.81 | 86.114 | 1.0151 |  |
| 0.55 0.35 0.3 0.15 0.38 0.3 0.85 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.35 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 348.13/531.5 | 86.411 | 1.0103 |  |
| 0.6 0.35 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 348.31/532.12 | 85.882 | 1.0158 |  |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 349.08/533.41 | 86.632 | 1.0173 |  |
| 0.6 0.35 0.35 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 349.3/534.09 | 86.102 | 1.022 |  |
| 0.6 0.35 0.3 0.15 0.38 0.3 0.85 1 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.3 0.35 0.3 0.15 0.38 0.3 0.85 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.35 0.3 0.15 0.38 0.3 0.85 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.35 0.3 0.2 0.38 0.3 0.85 1 1 1 1 | 9 | 358.93/552.6 | 87.066 | 1.0182 | schematic: CLK->Z 552.6 ps > target 546.6 ps at slow |
| 0.6 0.35 0.3 0.15 0.43 0.3 0.85 1 1 1 1 | 10 | 345.77/528.19 | 85.739 | 1.0167 |  |
| 0.65 0.35 0.35 0.15 0.28 0.3 0.9 1 1 1 1 | 9 | 348.43/532.41 | 87.399 | 1.0165 |  |
| 0.6 0.35 0.3 0.15 0.33 0.3 0.9 1 1 1 1 | 9 | 342.78/523.6 | 86.254 | 1.0158 |  |
| 0.65 0.35 0.35 0.15 0.33 0.3 0.9 1 1 1 1 | 9 | 343.28/524.48 | 87.005 | 1.0168 |  |
| 0.6 0.35 0.35 0.15 0.33 0.3 0.9 1 1 1 1 | 9 | 343.77/525.57 | 86.475 | 1.0214 |  |
| 0.55 0.35 0.3 0.15 0.38 0.3 0.9 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.35 0.3 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 338.96/517.34 | 86.561 | 1.011 |  |
| 0.6 0.35 0.3 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 339.18/518.03 | 86.034 | 1.0165 |  |
| 0.55 0.35 0.35 0.15 0.38 0.3 0.9 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 339.91/519.25 | 86.783 | 1.018 |  |
| 0.6 0.35 0.35 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 340.16/519.99 | 86.254 | 1.0227 |  |
| 0.75 0.35 0.35 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 340.78/520.25 | 87.848 | 1.0084 |  |
| 0.7 0.35 0.35 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 340.15/519.4 | 87.314 | 1.0133 |  |
| 0.65 0.35 0.4 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 340.83/521.07 | 87.001 | 1.023 |  |
| 0.6 0.35 0.4 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 341.13/521.87 | 86.471 | 1.0271 |  |
| 0.65 0.35 0.45 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 341.75/522.82 | 87.215 | 1.0271 |  |
| 0.65 0.35 0.3 0.15 0.38 0.3 0.9 1 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.6 0.35 0.3 0.15 0.38 0.3 0.9 1 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.9 1 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.6 0.35 0.35 0.15 0.38 0.3 0.9 1 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.3 0.35 0.3 0.15 0.38 0.3 0.9 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.35 0.3 0.15 0.38 0.3 0.9 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.35 0.35 0.35 0.15 0.38 0.3 0.9 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.3 0.35 0.35 0.15 0.38 0.3 0.9 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.9 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.35 0.35 0.15 0.38 0.3 0.9 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.35 0.3 0.2 0.38 0.3 0.9 1 1 1 1 | 9 | 349.55/538.06 | 87.194 | 1.0188 |  |
| 0.65 0.35 0.35 0.2 0.38 0.3 0.9 1 1 1 1 | 9 | 349.76/538.25 | 87.896 | 1.0193 |  |
| 0.6 0.35 0.35 0.2 0.38 0.3 0.9 1 1 1 1 | 9 | 350.55/540.07 | 87.419 | 1.0237 |  |
| 0.65 0.35 0.35 0.25 0.38 0.3 0.9 1 1 1 1 | 9 | 361.22/559.4 | 89.272 | 1.0216 | schematic: CLK->Z 361.2 ps > target 360.9 ps at typ |
| 0.6 0.35 0.3 0.15 0.43 0.3 0.9 1 1 1 1 | 10 | 336.68/514.18 | 85.898 | 1.0174 |  |
| 0.65 0.35 0.35 0.15 0.43 0.3 0.9 1 1 1 1 | 10 | 337.56/515.64 | 86.647 | 1.019 |  |
| 0.6 0.35 0.35 0.15 0.43 0.3 0.9 1 1 1 1 | 10 | 337.66/516.14 | 86.119 | 1.0238 |  |
| 0.65 0.35 0.35 0.15 0.48 0.3 0.9 1 1 1 1 | 10 | 335.9/513.06 | 86.566 | 1.0203 |  |
| 0.6 0.35 0.3 0.15 0.38 0.3 0.95 1 1 1 1 | 9 | 331.12/505.65 | 86.192 | 1.0172 |  |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.95 1 1 1 1 | 9 | 331.81/506.8 | 86.942 | 1.0187 |  |
| 0.6 0.35 0.35 0.15 0.38 0.3 0.95 1 1 1 1 | 9 | 332.1/507.61 | 86.415 | 1.0234 |  |
| 0.65 0.35 0.35 0.15 0.28 0.3 1.0 1 1 1 1 | 9 | 332.84/508.48 | 87.676 | 1.0177 |  |
| 0.55 0.35 0.35 0.15 0.38 0.3 1.0 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.35 0.35 0.15 0.38 0.3 1.0 1 1 1 1 | 9 | 324.64/495.79 | 87.108 | 1.0193 |  |
| 0.75 0.35 0.35 0.15 0.38 0.3 1.0 1 1 1 1 | 9 | 325.38/496.56 | 88.169 | 1.0097 |  |
| 0.65 0.35 0.45 0.15 0.38 0.3 1.0 1 1 1 1 | 9 | 326.47/499.36 | 87.545 | 1.0285 |  |
| 0.65 0.35 0.3 0.15 0.38 0.3 1.0 1 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.35 0.35 0.15 0.38 0.3 1.0 1 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.35 0.35 0.35 0.15 0.38 0.3 1.0 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.35 0.35 0.15 0.38 0.3 1.0 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.35 0.35 0.25 0.38 0.3 1.0 1 1 1 1 | 9 | 345.09/534.41 | 89.516 | 1.0228 |  |
| 0.65 0.35 0.35 0.15 0.48 0.3 1.0 1 1 1 1 | 10 | 320.77/489.81 | 86.916 | 1.0216 |  |
| 0.65 0.35 0.35 0.15 0.28 0.3 1.1 1 1 1 1 | 9 | 320.46/489.59 | 87.986 | 1.019 |  |
| 0.65 0.35 0.45 0.15 0.28 0.3 1.1 1 1 1 1 | 9 | 322.32/493.18 | 88.432 | 1.0266 |  |
| 0.55 0.35 0.35 0.15 0.38 0.3 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.35 0.35 0.15 0.38 0.3 1.1 1 1 1 1 | 9 | 312.51/477.26 | 87.456 | 1.0206 |  |
| 0.75 0.35 0.35 0.15 0.38 0.3 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.55 0.35 0.45 0.15 0.38 0.3 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.35 0.45 0.15 0.38 0.3 1.1 1 1 1 1 | 9 | 314.35/480.82 | 87.896 | 1.0299 |  |
| 0.75 0.35 0.45 0.15 0.38 0.3 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.35 0.55 0.15 0.38 0.3 1.1 1 1 1 1 | 9 | 316.14/484.2 | 88.323 | 1.0359 |  |
| 0.65 0.35 0.3 0.15 0.38 0.3 1.1 1 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.35 0.35 0.15 0.38 0.3 1.1 1 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.35 0.45 0.15 0.38 0.3 1.1 1 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.35 0.35 0.35 0.15 0.38 0.3 1.1 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.35 0.35 0.15 0.38 0.3 1.1 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.35 0.35 0.45 0.15 0.38 0.3 1.1 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.35 0.45 0.15 0.38 0.3 1.1 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.35 0.35 0.25 0.38 0.3 1.1 1 1 1 1 | 9 | 332.28/514.67 | 89.798 | 1.0239 |  |
| 0.65 0.35 0.45 0.25 0.38 0.3 1.1 1 1 1 1 | 9 | 334.18/518.41 | 90.249 | 1.0304 |  |
| 0.65 0.35 0.35 0.15 0.48 0.3 1.1 1 1 1 1 | 10 | 308.76/471.44 | 87.283 | 1.0228 |  |
| 0.65 0.35 0.45 0.15 0.48 0.3 1.1 1 1 1 1 | 10 | 310.59/475.01 | 87.725 | 1.033 |  |
| 0.65 0.35 0.35 0.15 0.38 0.3 1.2 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.35 0.45 0.15 0.38 0.3 1.2 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.35 0.3 0.15 0.38 0.35 0.85 1 1 1 1 | 9 | 350.57/536.37 | 86.174 | 1.0177 |  |
| 0.6 0.35 0.3 0.15 0.38 0.35 0.9 1 1 1 1 | 9 | 341.4/522.21 | 86.324 | 1.0183 |  |
| 0.65 0.35 0.35 0.15 0.38 0.35 0.9 1 1 1 1 | 9 | 342.04/523.22 | 87.073 | 1.0197 |  |
| 0.6 0.35 0.35 0.15 0.38 0.35 0.9 1 1 1 1 | 9 | 342.39/524.1 | 86.545 | 1.0243 |  |
| 0.75 0.35 0.45 0.15 0.28 0.4 0.55 1 1 1 1 | 9 | 460.9/710.56 | 89.009 | 1.0146 | schematic: CLK->Z 460.9 ps > target 360.9 ps at typ |
| 0.65 0.35 0.35 0.15 0.38 0.4 0.9 1 1 1 1 | 9 | 344.17/526.75 | 87.362 | 1.0212 |  |
| 0.65 0.35 0.35 0.15 0.38 0.4 1.0 1 1 1 1 | 9 | 328.79/503.1 | 87.685 | 1.0224 |  |
| 0.65 0.35 0.45 0.15 0.38 0.4 1.0 1 1 1 1 | 9 | 330.65/506.55 | 88.123 | 1.0316 |  |
| 0.65 0.35 0.45 0.15 0.28 0.4 1.1 1 1 1 1 | 9 | 326.6/500.59 | 89.032 | 1.0295 |  |
| 0.65 0.35 0.35 0.15 0.38 0.4 1.1 1 1 1 1 | 9 | 316.58/484.41 | 88.029 | 1.0235 |  |
| 0.55 0.35 0.45 0.15 0.38 0.4 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.35 0.45 0.15 0.38 0.4 1.1 1 1 1 1 | 9 | 318.43/487.86 | 88.473 | 1.0328 |  |
| 0.75 0.35 0.45 0.15 0.38 0.4 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.35 0.55 0.15 0.38 0.4 1.1 1 1 1 1 | 9 | 320.24/491.18 | 88.902 | 1.0386 |  |
| 0.65 0.35 0.3 0.15 0.38 0.4 1.1 1 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.35 0.45 0.15 0.38 0.4 1.1 1 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.35 0.35 0.45 0.15 0.38 0.4 1.1 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.35 0.45 0.15 0.38 0.4 1.1 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.35 0.45 0.25 0.38 0.4 1.1 1 1 1 1 | 9 | 338.53/526.21 | 90.85 | 1.0327 |  |
| 0.65 0.35 0.45 0.15 0.48 0.4 1.1 1 1 1 1 | 10 | 314.57/481.85 | 88.293 | 1.0357 |  |
| 0.65 0.35 0.45 0.15 0.38 0.4 1.2 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.35 0.45 0.15 0.38 0.5 1.0 1 1 1 1 | 9 | 334.79/513.22 | 88.697 | 1.0341 |  |
| 0.65 0.35 0.45 0.15 0.28 0.5 1.1 1 1 1 1 | 9 | 330.86/507.45 | 89.624 | 1.0321 |  |
| 0.65 0.35 0.35 0.15 0.38 0.5 1.1 1 1 1 1 | 9 | 320.63/490.92 | 88.598 | 1.0261 |  |
| 0.55 0.35 0.45 0.15 0.38 0.5 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.35 0.45 0.15 0.38 0.5 1.1 1 1 1 1 | 9 | 322.48/494.39 | 89.043 | 1.0352 |  |
| 0.75 0.35 0.45 0.15 0.38 0.5 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.35 0.55 0.15 0.38 0.5 1.1 1 1 1 1 | 9 | 324.3/497.73 | 89.474 | 1.0411 |  |
| 0.65 0.35 0.3 0.15 0.38 0.5 1.1 1 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.35 0.45 0.15 0.38 0.5 1.1 1 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.35 0.35 0.45 0.15 0.38 0.5 1.1 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.35 0.45 0.15 0.38 0.5 1.1 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.35 0.45 0.25 0.38 0.5 1.1 1 1 1 1 | 9 | 342.85/533.33 | 91.442 | 1.0349 |  |
| 0.65 0.35 0.45 0.15 0.48 0.5 1.1 1 1 1 1 | 10 | 318.51/488.2 | 88.855 | 1.0381 |  |
| 0.65 0.35 0.45 0.15 0.38 0.5 1.2 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.35 0.45 0.15 0.28 0.6 1.0 1 1 1 1 | 9 | 347.75/533.61 | 89.908 | 1.0334 |  |
| 0.65 0.35 0.45 0.15 0.38 0.6 1.0 1 1 1 1 | 9 | 338.91/519.83 | 89.265 | 1.0364 |  |
| 0.65 0.35 0.45 0.15 0.18 0.6 1.1 1 1 1 1 | 9 | 361.3/553.43 | 92.61 | 1.0325 | schematic: CLK->Z 361.3 ps > target 360.9 ps at typ |
| 0.65 0.35 0.35 0.15 0.28 0.6 1.1 1 1 1 1 | 9 | 333.2/510.75 | 89.759 | 1.0266 |  |
| 0.55 0.35 0.45 0.15 0.28 0.6 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.35 0.45 0.15 0.28 0.6 1.1 1 1 1 1 | 9 | 335.09/514.25 | 90.211 | 1.0345 |  |
| 0.75 0.35 0.45 0.15 0.28 0.6 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.35 0.55 0.15 0.28 0.6 1.1 1 1 1 1 | 9 | 336.94/517.64 | 90.648 | 1.0392 |  |
| 0.65 0.35 0.3 0.15 0.28 0.6 1.1 1 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.35 0.45 0.15 0.28 0.6 1.1 1 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.35 0.35 0.45 0.15 0.28 0.6 1.1 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.35 0.45 0.15 0.28 0.6 1.1 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.35 0.45 0.25 0.28 0.6 1.1 1 1 1 1 | 9 | 359.41/563.86 | 92.965 | 1.0353 | schematic: CLK->Z 563.9 ps > target 546.6 ps at slow |
| 0.65 0.35 0.35 0.15 0.38 0.6 1.1 1 1 1 1 | 9 | 324.65/497.37 | 89.162 | 1.0285 |  |
| 0.55 0.35 0.45 0.15 0.38 0.6 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.35 0.45 0.15 0.38 0.6 1.1 1 1 1 1 | 9 | 326.52/500.86 | 89.609 | 1.0374 |  |
| 0.75 0.35 0.45 0.15 0.38 0.6 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.35 0.55 0.15 0.38 0.6 1.1 1 1 1 1 | 9 | 328.34/504.21 | 90.041 | 1.0432 |  |
| 0.65 0.35 0.3 0.15 0.38 0.6 1.1 1 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.35 0.45 0.15 0.38 0.6 1.1 1 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.35 0.35 0.45 0.15 0.38 0.6 1.1 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.35 0.45 0.15 0.38 0.6 1.1 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.35 0.45 0.25 0.38 0.6 1.1 1 1 1 1 | 9 | 347.13/540.36 | 92.028 | 1.0369 |  |
| 0.65 0.35 0.45 0.15 0.48 0.6 1.1 1 1 1 1 | 10 | 322.43/494.49 | 89.413 | 1.0402 |  |
| 0.65 0.35 0.45 0.15 0.28 0.6 1.2 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.35 0.45 0.15 0.38 0.6 1.2 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.35 0.45 0.15 0.28 0.7 1.1 1 1 1 1 | 9 | 339.29/521.01 | 90.792 | 1.0364 |  |
| 0.65 0.35 0.45 0.15 0.38 0.7 1.1 1 1 1 1 | 9 | 330.52/507.28 | 90.17 | 1.0394 |  |
| 0.75 0.35 0.45 0.15 0.28 0.8 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.35 0.3 0.15 0.38 0.3 0.4 2 1 1 1 | 11 | 373.34/578.04 | 87.521 | 1.0245 | schematic: CLK->Z 373.3 ps > target 360.9 ps at typ |
| 0.65 0.35 0.45 0.15 0.28 0.3 0.45 2 1 1 1 | 10 | 364.95/563.8 | 89.71 | 1.0324 | schematic: CLK->Z 365.0 ps > target 360.9 ps at typ |
| 0.75 0.35 0.45 0.15 0.28 0.3 0.45 2 1 1 1 | 10 | 363.85/561.71 | 90.701 | 1.0255 | schematic: CLK->Z 363.9 ps > target 360.9 ps at typ |
| 0.6 0.35 0.3 0.15 0.38 0.3 0.45 2 1 1 1 | 11 | 353.38/545.17 | 87.803 | 1.0254 |  |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.45 2 1 1 1 | 11 | 353.56/545.39 | 88.554 | 1.0267 |  |
| 0.6 0.35 0.35 0.15 0.38 0.3 0.45 2 1 1 1 | 11 | 354.39/547.07 | 88.027 | 1.0312 | schematic: CLK->Z 547.1 ps > target 546.6 ps at slow |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.5 2 1 1 1 | 11 | 337.8/519.81 | 88.868 | 1.0277 |  |
| 0.65 0.35 0.45 0.15 0.18 0.3 0.55 2 1 1 1 | 10 | 362.82/557.3 | 92.707 | 1.0326 | schematic: CLK->Z 362.8 ps > target 360.9 ps at typ |
| 0.75 0.35 0.45 0.15 0.18 0.3 0.55 2 1 1 1 | 10 | 358.42/550.22 | 93.543 | 1.0261 | schematic: CLK->Z 550.2 ps > target 546.6 ps at slow |
| 0.65 0.35 0.35 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 334.0/513.38 | 89.819 | 1.0267 |  |
| 0.75 0.35 0.35 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 332.84/511.16 | 90.818 | 1.018 |  |
| 0.55 0.35 0.45 0.15 0.28 0.3 0.55 2 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.35 0.45 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 335.9/516.91 | 90.271 | 1.0345 |  |
| 0.75 0.35 0.45 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 334.62/514.47 | 91.27 | 1.0277 |  |
| 0.85 0.35 0.45 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 335.25/515.4 | 92.346 | 1.0206 |  |
| 0.65 0.35 0.55 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 337.76/520.33 | 90.709 | 1.0393 |  |
| 0.75 0.35 0.55 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 336.34/517.66 | 91.706 | 1.0335 |  |
| 0.65 0.35 0.3 0.15 0.28 0.3 0.55 2 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.35 0.3 0.15 0.28 0.3 0.55 2 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.35 0.45 0.15 0.28 0.3 0.55 2 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.35 0.45 0.15 0.28 0.3 0.55 2 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.35 0.35 0.45 0.15 0.28 0.3 0.55 2 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.4 0.35 0.45 0.15 0.28 0.3 0.55 2 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.35 0.45 0.15 0.28 0.3 0.55 2 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.35 0.45 0.15 0.28 0.3 0.55 2 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.35 0.45 0.25 0.28 0.3 0.55 2 1 1 1 | 10 | 360.76/567.84 | 93.051 | 1.0353 | schematic: CLK->Z 567.8 ps > target 546.6 ps at slow |
| 0.75 0.35 0.45 0.25 0.28 0.3 0.55 2 1 1 1 | 10 | 356.94/559.98 | 93.915 | 1.029 | schematic: CLK->Z 560.0 ps > target 546.6 ps at slow |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.55 2 1 1 1 | 11 | 325.22/499.59 | 89.204 | 1.0286 |  |
| 0.65 0.35 0.45 0.15 0.38 0.3 0.55 2 1 1 1 | 11 | 327.1/503.1 | 89.652 | 1.0375 |  |
| 0.75 0.35 0.45 0.15 0.38 0.3 0.55 2 1 1 1 | 11 | 326.72/502.06 | 90.711 | 1.0304 |  |
| 0.65 0.35 0.45 0.15 0.28 0.3 0.65 2 1 1 1 | 10 | 316.88/486.79 | 90.936 | 1.0363 |  |
| 0.75 0.35 0.45 0.15 0.28 0.3 0.65 2 1 1 1 | 10 | 315.34/483.87 | 91.936 | 1.0295 |  |
| 0.6 0.35 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 11 | 285.65/437.75 | 90.707 | 1.0315 |  |
| 0.6 0.35 0.3 0.15 0.38 0.3 0.9 2 1 1 1 | 11 | 282.32/432.73 | 91.103 | 1.0322 |  |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.9 2 1 1 1 | 11 | 281.68/431.52 | 91.866 | 1.0338 |  |
| 0.6 0.35 0.35 0.15 0.38 0.3 0.9 2 1 1 1 | 11 | 283.32/434.61 | 91.354 | 1.0381 |  |
| 0.65 0.35 0.35 0.15 0.38 0.3 1.0 2 1 1 1 | 11 | 276.33/423.54 | 92.669 | 1.0349 |  |
| 0.65 0.35 0.35 0.15 0.38 0.3 1.1 2 1 1 1 | 11 | 272.51/417.98 | 93.479 | 1.036 |  |
| 0.65 0.35 0.45 0.15 0.38 0.3 1.1 2 1 1 1 | 11 | 274.36/421.42 | 93.98 | 1.0451 |  |
| 0.75 0.35 0.45 0.15 0.28 0.4 0.35 2 1 1 1 | 10 | 419.75/654.38 | 91.491 | 1.0283 | schematic: CLK->Z 419.8 ps > target 360.9 ps at typ |
| 0.75 0.35 0.45 0.15 0.28 0.4 0.45 2 1 1 1 | 10 | 372.12/575.0 | 91.863 | 1.03 | schematic: CLK->Z 372.1 ps > target 360.9 ps at typ |
| 0.75 0.35 0.45 0.15 0.18 0.4 0.55 2 1 1 1 | 10 | 367.21/564.34 | 94.785 | 1.03 | schematic: CLK->Z 367.2 ps > target 360.9 ps at typ |
| 0.75 0.35 0.35 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 340.69/523.76 | 91.963 | 1.0225 |  |
| 0.55 0.35 0.45 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.35 0.45 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 344.39/530.56 | 91.438 | 1.0384 |  |
| 0.75 0.35 0.45 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 342.48/527.1 | 92.418 | 1.0317 |  |
| 0.85 0.35 0.45 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 342.66/527.29 | 93.491 | 1.0248 |  |
| 0.95 0.35 0.45 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.35 0.55 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 344.22/530.33 | 92.857 | 1.0376 |  |
| 0.75 0.35 0.65 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 345.93/533.46 | 93.286 | 1.0419 |  |
| 0.75 0.35 0.3 0.15 0.28 0.4 0.55 2 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.35 0.45 0.15 0.28 0.4 0.55 2 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.4 0.35 0.45 0.15 0.28 0.4 0.55 2 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.35 0.45 0.15 0.28 0.4 0.55 2 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.35 0.45 0.25 0.28 0.4 0.55 2 1 1 1 | 10 | 365.41/573.98 | 95.121 | 1.0326 | schematic: CLK->Z 365.4 ps > target 360.9 ps at typ |
| 0.75 0.35 0.45 0.35 0.28 0.4 0.55 2 1 1 1 | 10 | 398.21/639.05 | 98.814 | 1.0346 | schematic: CLK->Z 398.2 ps > target 360.9 ps at typ |
| 0.75 0.35 0.45 0.15 0.38 0.4 0.55 2 1 1 1 | 11 | 334.25/514.13 | 91.833 | 1.0345 |  |
| 0.75 0.35 0.45 0.15 0.48 0.4 0.55 2 1 1 1 | 11 | 330.29/507.88 | 91.614 | 1.0367 |  |
| 0.75 0.35 0.45 0.15 0.28 0.4 0.65 2 1 1 1 | 10 | 322.9/496.02 | 93.073 | 1.0332 |  |
| 0.75 0.35 0.45 0.15 0.28 0.4 0.75 2 1 1 1 | 10 | 309.39/474.86 | 93.786 | 1.0346 |  |
| 0.65 0.35 0.45 0.15 0.38 0.4 1.1 2 1 1 1 | 11 | 281.35/432.64 | 95.059 | 1.0476 |  |
| 0.75 0.35 0.45 0.15 0.28 0.5 0.55 2 1 1 1 | 10 | 350.25/539.58 | 93.548 | 1.0352 |  |
| 0.65 0.35 0.45 0.15 0.38 0.5 1.1 2 1 1 1 | 11 | 288.3/443.76 | 96.123 | 1.0497 |  |
| 0.75 0.35 0.45 0.15 0.28 0.6 0.55 2 1 1 1 | 10 | 357.94/551.91 | 94.663 | 1.0384 | schematic: CLK->Z 551.9 ps > target 546.6 ps at slow |
| 0.65 0.35 0.45 0.15 0.28 0.6 1.1 2 1 1 1 | 10 | 303.78/468.57 | 97.705 | 1.0495 |  |
| 0.65 0.35 0.45 0.15 0.38 0.6 1.1 2 1 1 1 | 11 | 295.21/454.81 | 97.174 | 1.0515 |  |
| 0.65 0.35 0.45 0.15 0.28 0.3 0.35 3 1 1 1 | 11 | 355.7/553.39 | 91.924 | 1.0398 | schematic: CLK->Z 553.4 ps > target 546.6 ps at slow |
| 0.75 0.35 0.45 0.15 0.28 0.3 0.35 3 1 1 1 | 11 | 353.48/549.41 | 92.884 | 1.0332 | schematic: CLK->Z 549.4 ps > target 546.6 ps at slow |
| 0.65 0.35 0.45 0.15 0.28 0.3 0.55 3 1 1 1 | 11 | 309.48/477.09 | 93.979 | 1.0438 |  |
| 0.75 0.35 0.45 0.15 0.28 0.3 0.55 3 1 1 1 | 11 | 306.47/471.72 | 94.946 | 1.0373 |  |
| 0.75 0.35 0.45 0.15 0.28 0.4 0.55 3 1 1 1 | 11 | 317.17/488.89 | 96.594 | 1.0413 |  |
| 0.6 0.4 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 338.67/516.24 | 86.018 | 1.0156 |  |
| 0.6 0.4 0.3 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 329.52/502.12 | 86.17 | 1.0163 |  |
| 0.65 0.4 0.35 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 329.88/502.62 | 86.916 | 1.0179 |  |
| 0.6 0.4 0.35 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 330.45/503.96 | 86.39 | 1.0225 |  |
| 0.65 0.45 0.35 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 321.74/489.43 | 87.066 | 1.0177 |  |
| 0.65 0.45 0.35 0.15 0.38 0.3 1.0 1 1 1 1 | 9 | 306.41/465.84 | 87.393 | 1.019 |  |
| 0.65 0.45 0.35 0.15 0.38 0.3 1.1 1 1 1 1 | 9 | 294.2/447.16 | 87.741 | 1.0202 |  |
| 0.65 0.45 0.45 0.15 0.38 0.3 1.1 1 1 1 1 | 9 | 295.83/450.31 | 88.181 | 1.0296 |  |
| 0.65 0.45 0.45 0.15 0.38 0.4 1.1 1 1 1 1 | 9 | 299.49/456.62 | 88.754 | 1.0325 |  |
| 0.65 0.45 0.45 0.15 0.38 0.5 1.1 1 1 1 1 | 9 | 303.11/462.44 | 89.321 | 1.0349 |  |
| 0.65 0.45 0.45 0.15 0.28 0.6 1.1 1 1 1 1 | 9 | 313.41/478.44 | 90.394 | 1.0342 |  |
| 0.65 0.45 0.45 0.15 0.38 0.6 1.1 1 1 1 1 | 9 | 306.71/468.2 | 89.885 | 1.0371 |  |
| 0.65 0.45 0.45 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 313.94/480.58 | 90.45 | 1.0343 |  |
| 0.75 0.45 0.45 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 311.57/476.04 | 91.446 | 1.0275 |  |
| 0.75 0.45 0.45 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 318.49/487.11 | 92.587 | 1.0315 |  |
| 0.75 0.55 0.45 0.15 0.28 0.4 0.55 1 1 1 1 | 9 | 423.65/649.89 | 89.437 | 1.0141 | schematic: CLK->Z 423.7 ps > target 360.9 ps at typ |
| 0.75 0.55 0.45 0.15 0.28 0.8 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.45 0.15 0.28 0.4 0.35 2 1 1 1 | 10 | 379.22/587.78 | 91.897 | 1.0278 | schematic: CLK->Z 379.2 ps > target 360.9 ps at typ |
| 0.55 0.55 0.45 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.55 0.45 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 302.66/461.66 | 92.856 | 1.0313 |  |
| 0.95 0.55 0.45 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 305.39/466.61 | 93.72 | 1.0415 |  |
| 0.75 0.55 0.3 0.15 0.28 0.4 0.55 2 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.55 0.45 0.15 0.28 0.4 0.55 2 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.4 0.55 0.45 0.15 0.28 0.4 0.55 2 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.55 0.45 0.15 0.28 0.4 0.55 2 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.55 0.45 0.35 0.28 0.4 0.55 2 1 1 1 | 10 | 338.75/530.23 | 98.258 | 1.0343 |  |
| 0.75 0.55 0.45 0.15 0.48 0.4 0.55 2 1 1 1 | 11 | 295.03/450.06 | 92.266 | 1.0362 |  |
| 0.75 0.55 0.45 0.15 0.28 0.4 0.75 2 1 1 1 | 10 | 269.47/409.14 | 94.241 | 1.0342 |  |
| 0.75 0.55 0.45 0.15 0.28 0.6 0.55 2 1 1 1 | 10 | 315.13/481.52 | 95.087 | 1.038 |  |
| 0.75 0.55 0.45 0.15 0.28 0.3 0.35 3 1 1 1 | 11 | 312.38/481.64 | 93.305 | 1.0328 |  |
| 0.75 0.55 0.45 0.15 0.28 0.4 0.55 3 1 1 1 | 11 | 273.95/417.6 | 97.035 | 1.041 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 1 1 1 1 | 9 | 405.35/622.21 | 90.079 | 1.0135 | schematic: CLK->Z 405.4 ps > target 360.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 1 1 1 1 | 9 | 407.76/626.46 | 90.907 | 1.0245 | schematic: CLK->Z 407.8 ps > target 360.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.8 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.1 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.35 2 1 1 1 | 10 | 359.57/557.56 | 92.544 | 1.0273 | schematic: CLK->Z 557.6 ps > target 546.6 ps at slow |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.35 2 1 1 1 | 10 | 362.01/561.94 | 93.39 | 1.0373 | schematic: CLK->Z 362.0 ps > target 360.9 ps at typ |
| 0.55 0.75 0.45 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 283.25/431.76 | 93.522 | 1.0308 |  |
| 0.95 0.75 0.45 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 285.67/436.11 | 94.389 | 1.0412 |  |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 288.01/440.28 | 95.224 | 1.0474 |  |
| 0.75 0.75 0.3 0.15 0.28 0.4 0.55 2 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.55 2 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.4 0.75 0.45 0.15 0.28 0.4 0.55 2 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.4 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.75 0.45 0.35 0.28 0.4 0.55 2 1 1 1 | 10 | 312.47/486.03 | 98.529 | 1.034 |  |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.55 2 1 1 1 | 10 | 315.03/490.69 | 99.425 | 1.0402 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.55 2 1 1 1 | 11 | 277.32/422.91 | 93.019 | 1.0357 |  |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.55 2 1 1 1 | 11 | 279.73/427.26 | 93.889 | 1.048 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 1 1 1 | 10 | 249.93/378.95 | 94.918 | 1.0338 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 1 1 1 | 10 | 252.33/383.28 | 95.81 | 1.0442 |  |
| 0.75 0.75 0.45 0.15 0.28 0.6 0.55 2 1 1 1 | 10 | 294.42/449.5 | 95.755 | 1.0375 |  |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.55 2 1 1 1 | 10 | 296.86/453.91 | 96.628 | 1.0475 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.35 3 1 1 1 | 11 | 292.43/450.78 | 93.968 | 1.0324 |  |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.35 3 1 1 1 | 11 | 294.87/455.18 | 94.834 | 1.0426 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 3 1 1 1 | 11 | 252.93/384.97 | 97.711 | 1.0406 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 3 1 1 1 | 11 | 255.36/389.37 | 98.621 | 1.0505 |  |
| 0.75 0.95 0.45 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.85 1 3 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.9 1 3 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.3 0.35 0.15 0.38 0.3 0.9 1 3 1 1 | 12 | 289.11/442.46 | 88.747 | 1.0159 |  |
| 0.6 0.3 0.35 0.15 0.38 0.3 0.9 1 3 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.3 0.35 0.15 0.38 0.3 1.0 1 3 1 1 | 12 | 273.66/418.63 | 89.075 | 1.0173 |  |
| 0.65 0.3 0.35 0.15 0.38 0.3 1.1 1 3 1 1 | 12 | 261.31/399.65 | 89.425 | 1.0185 |  |
| 0.65 0.3 0.45 0.15 0.38 0.3 1.1 1 3 1 1 | 12 | 262.61/402.18 | 89.872 | 1.028 |  |
| 0.65 0.3 0.45 0.15 0.38 0.4 1.1 1 3 1 1 | 12 | 265.59/407.4 | 90.448 | 1.0311 |  |
| 0.65 0.3 0.45 0.15 0.38 0.5 1.1 1 3 1 1 | 12 | 268.55/412.12 | 91.02 | 1.0336 |  |
| 0.65 0.3 0.45 0.15 0.28 0.6 1.1 1 3 1 1 | 11 | 275.61/423.04 | 91.946 | 1.033 |  |
| 0.65 0.3 0.45 0.15 0.38 0.6 1.1 1 3 1 1 | 12 | 271.48/416.79 | 91.589 | 1.0358 |  |
| 0.65 0.3 0.45 0.15 0.28 0.3 0.55 2 3 1 1 | 12 | 275.7/424.39 | 91.991 | 1.0331 |  |
| 0.75 0.3 0.45 0.15 0.28 0.3 0.55 2 3 1 1 | 12 | 271.6/416.71 | 93.014 | 1.0261 |  |
| 0.75 0.3 0.45 0.15 0.28 0.4 0.55 2 3 1 1 | 12 | 277.07/425.44 | 94.158 | 1.0304 |  |
| 0.75 0.3 0.65 0.15 0.28 0.4 0.55 2 3 1 1 | 12 | 279.38/429.62 | 95.028 | 1.0408 |  |
| 0.6 0.35 0.3 0.15 0.38 0.3 0.85 1 3 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.6 0.35 0.3 0.15 0.38 0.3 0.9 1 3 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.9 1 3 1 1 | 12 | 284.72/435.68 | 89.331 | 1.0153 |  |
| 0.6 0.35 0.35 0.15 0.38 0.3 0.9 1 3 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.35 0.35 0.15 0.38 0.3 1.0 1 3 1 1 | 12 | 269.25/411.81 | 89.658 | 1.0167 |  |
| 0.65 0.35 0.35 0.15 0.38 0.3 1.1 1 3 1 1 | 12 | 256.87/392.79 | 90.007 | 1.018 |  |
| 0.65 0.35 0.45 0.15 0.38 0.3 1.1 1 3 1 1 | 12 | 258.13/395.24 | 90.455 | 1.0276 |  |
| 0.65 0.35 0.45 0.15 0.38 0.4 1.1 1 3 1 1 | 12 | 261.04/400.33 | 91.03 | 1.0306 |  |
| 0.65 0.35 0.45 0.15 0.38 0.5 1.1 1 3 1 1 | 12 | 263.92/404.9 | 91.601 | 1.0332 |  |
| 0.65 0.35 0.45 0.15 0.28 0.6 1.1 1 3 1 1 | 11 | 270.63/415.24 | 92.512 | 1.0326 |  |
| 0.65 0.35 0.45 0.15 0.38 0.6 1.1 1 3 1 1 | 12 | 266.77/409.43 | 92.17 | 1.0354 |  |
| 0.65 0.35 0.45 0.15 0.28 0.3 0.55 2 3 1 1 | 12 | 270.67/416.49 | 92.555 | 1.0327 |  |
| 0.75 0.35 0.45 0.15 0.28 0.3 0.55 2 3 1 1 | 12 | 266.32/408.4 | 93.578 | 1.0257 |  |
| 0.75 0.35 0.45 0.15 0.28 0.4 0.55 2 3 1 1 | 12 | 271.63/416.83 | 94.723 | 1.03 |  |
| 0.75 0.55 0.45 0.15 0.28 0.4 0.55 2 3 1 1 | 12 | 256.92/395.11 | 97.045 | 1.0286 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 3 1 1 | 12 | 248.76/383.89 | 99.424 | 1.0273 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 1 | 12 | 250.72/387.37 | 100.317 | 1.0381 |  |
| 0.6 0.35 0.3 0.15 0.38 0.3 0.65 1 1 1 1 | 9 | 400.81/614.22 | 85.396 | 1.0127 | schematic: CLK->Z 400.8 ps > target 343.06 ps at typ |
| 0.6 0.35 0.3 0.15 0.18 0.3 0.85 1 1 1 1 | 9 | 386.59/588.95 | 89.207 | 1.0196 | schematic: CLK->Z 386.6 ps > target 343.06 ps at typ |
| 0.4 0.35 0.3 0.15 0.38 0.3 0.85 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.6 0.35 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 348.31/532.12 | 85.882 | 1.0158 | schematic: CLK->Z 348.3 ps > target 343.06 ps at typ |
| 0.8 0.35 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 350.1/534.15 | 88.009 | 0.993 | schematic: CLK->Z 350.1 ps > target 343.06 ps at typ |
| 0.6 0.35 0.5 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 352.17/539.56 | 86.74 | 1.0331 | schematic: CLK->Z 352.2 ps > target 343.06 ps at typ |
| 0.6 0.35 0.3 0.15 0.38 0.3 0.85 1 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.3 0.35 0.3 0.15 0.38 0.3 0.85 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.35 0.3 0.15 0.38 0.3 0.85 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.35 0.3 0.35 0.38 0.3 0.85 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.6 0.35 0.3 0.15 0.58 0.3 0.85 1 1 1 1 | 10 | 341.65/521.87 | 85.591 | 1.0196 | schematic: CLK->Z 521.9 ps > target 519.58 ps at slow |
| 0.6 0.35 0.3 0.15 0.38 0.3 1.05 1 1 1 1 | 9 | 317.62/485.0 | 86.529 | 1.0186 |  |
| 0.6 0.35 0.3 0.15 0.38 0.5 0.85 1 1 1 1 | 9 | 357.29/547.33 | 87.039 | 1.0223 | schematic: CLK->Z 357.3 ps > target 343.06 ps at typ |
| 0.6 0.35 0.3 0.15 0.38 0.3 0.4 2 1 1 1 | 11 | 373.34/578.04 | 87.521 | 1.0245 | schematic: CLK->Z 373.3 ps > target 343.06 ps at typ |
| 0.6 0.35 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 11 | 285.65/437.75 | 90.707 | 1.0315 |  |
| 0.6 0.4 0.3 0.15 0.38 0.3 0.8 1 1 1 1 | 9 | 349.1/532.41 | 85.876 | 1.0148 | schematic: CLK->Z 349.1 ps > target 343.06 ps at typ |
| 0.6 0.4 0.3 0.15 0.33 0.3 0.85 1 1 1 1 | 9 | 341.92/521.2 | 86.234 | 1.0149 | schematic: CLK->Z 521.2 ps > target 519.58 ps at slow |
| 0.55 0.4 0.3 0.15 0.38 0.3 0.85 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.4 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 338.17/515.01 | 86.543 | 1.0101 |  |
| 0.6 0.4 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 338.67/516.24 | 86.018 | 1.0156 |  |
| 0.6 0.4 0.35 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 339.6/518.08 | 86.238 | 1.0219 |  |
| 0.6 0.4 0.3 0.15 0.38 0.3 0.85 1 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.3 0.4 0.3 0.15 0.38 0.3 0.85 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.4 0.3 0.15 0.38 0.3 0.85 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.4 0.3 0.2 0.38 0.3 0.85 1 1 1 1 | 9 | 348.35/534.68 | 87.162 | 1.0181 | schematic: CLK->Z 348.3 ps > target 343.06 ps at typ |
| 0.6 0.4 0.3 0.15 0.43 0.3 0.85 1 1 1 1 | 10 | 336.43/512.81 | 85.886 | 1.0165 |  |
| 0.6 0.4 0.3 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 329.52/502.12 | 86.17 | 1.0163 |  |
| 0.6 0.4 0.3 0.15 0.38 0.35 0.85 1 1 1 1 | 9 | 340.8/520.28 | 86.308 | 1.0175 | schematic: CLK->Z 520.3 ps > target 519.58 ps at slow |
| 0.6 0.4 0.3 0.15 0.38 0.3 0.4 2 1 1 1 | 11 | 362.77/560.58 | 87.648 | 1.0243 | schematic: CLK->Z 362.8 ps > target 343.06 ps at typ |
| 0.6 0.4 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 11 | 274.81/419.76 | 90.839 | 1.0314 |  |
| 0.6 0.45 0.3 0.15 0.38 0.3 0.75 1 1 1 1 | 9 | 353.24/538.49 | 85.895 | 1.0139 | schematic: CLK->Z 353.2 ps > target 343.06 ps at typ |
| 0.6 0.45 0.3 0.15 0.38 0.3 0.8 1 1 1 1 | 9 | 341.26/519.82 | 86.027 | 1.0146 | schematic: CLK->Z 519.8 ps > target 519.58 ps at slow |
| 0.6 0.45 0.3 0.15 0.28 0.3 0.85 1 1 1 1 | 9 | 338.22/514.81 | 86.787 | 1.0149 |  |
| 0.6 0.45 0.3 0.15 0.33 0.3 0.85 1 1 1 1 | 9 | 333.75/508.06 | 86.373 | 1.0148 |  |
| 0.55 0.45 0.3 0.15 0.38 0.3 0.85 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.5 0.45 0.3 0.15 0.38 0.3 0.85 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.45 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 330.09/501.93 | 86.693 | 1.0099 |  |
| 0.6 0.45 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 330.82/503.62 | 86.17 | 1.0154 |  |
| 0.7 0.45 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 329.82/501.08 | 87.218 | 1.0042 |  |
| 0.6 0.45 0.35 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 331.7/505.38 | 86.389 | 1.0217 |  |
| 0.6 0.45 0.4 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 332.57/507.05 | 86.605 | 1.0261 |  |
| 0.6 0.45 0.3 0.15 0.38 0.3 0.85 1 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.3 0.45 0.3 0.15 0.38 0.3 0.85 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.45 0.3 0.15 0.38 0.3 0.85 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.45 0.3 0.2 0.38 0.3 0.85 1 1 1 1 | 9 | 339.81/520.57 | 87.283 | 1.0179 | schematic: CLK->Z 520.6 ps > target 519.58 ps at slow |
| 0.6 0.45 0.3 0.25 0.38 0.3 0.85 1 1 1 1 | 9 | 350.16/539.24 | 88.634 | 1.0203 | schematic: CLK->Z 350.2 ps > target 343.06 ps at typ |
| 0.6 0.45 0.3 0.15 0.43 0.3 0.85 1 1 1 1 | 10 | 328.81/500.57 | 86.046 | 1.0163 |  |
| 0.6 0.45 0.3 0.15 0.48 0.3 0.85 1 1 1 1 | 10 | 327.38/498.42 | 85.975 | 1.0172 |  |
| 0.6 0.45 0.3 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 321.66/489.48 | 86.322 | 1.0161 |  |
| 0.6 0.45 0.3 0.15 0.38 0.3 0.95 1 1 1 1 | 9 | 313.58/477.03 | 86.481 | 1.0168 |  |
| 0.6 0.45 0.3 0.15 0.38 0.35 0.85 1 1 1 1 | 9 | 332.86/507.5 | 86.459 | 1.0173 |  |
| 0.6 0.45 0.3 0.15 0.38 0.4 0.85 1 1 1 1 | 9 | 334.89/510.88 | 86.748 | 1.019 |  |
| 0.6 0.45 0.3 0.15 0.38 0.3 0.4 2 1 1 1 | 11 | 354.22/546.75 | 87.795 | 1.0241 | schematic: CLK->Z 354.2 ps > target 343.06 ps at typ |
| 0.6 0.45 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 11 | 266.0/405.46 | 90.99 | 1.0313 |  |
| 0.6 0.5 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 324.35/493.45 | 86.33 | 1.0152 |  |
| 0.6 0.55 0.3 0.15 0.38 0.3 0.65 1 1 1 1 | 9 | 371.37/567.27 | 85.998 | 1.0118 | schematic: CLK->Z 371.4 ps > target 343.06 ps at typ |
| 0.6 0.55 0.3 0.15 0.38 0.3 0.75 1 1 1 1 | 9 | 341.37/520.02 | 86.219 | 1.0134 | schematic: CLK->Z 520.0 ps > target 519.58 ps at slow |
| 0.6 0.55 0.3 0.15 0.18 0.3 0.85 1 1 1 1 | 9 | 344.52/521.89 | 89.236 | 1.0191 | schematic: CLK->Z 344.5 ps > target 343.06 ps at typ |
| 0.6 0.55 0.3 0.15 0.28 0.3 0.85 1 1 1 1 | 9 | 325.24/494.53 | 87.058 | 1.0145 |  |
| 0.4 0.55 0.3 0.15 0.38 0.3 0.85 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.5 0.55 0.3 0.15 0.38 0.3 0.85 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.6 0.55 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 318.93/485.11 | 86.495 | 1.015 |  |
| 0.7 0.55 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 317.23/481.25 | 87.539 | 1.0038 |  |
| 0.8 0.55 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 316.98/480.0 | 88.588 | 0.9921 |  |
| 0.6 0.55 0.4 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 320.55/488.28 | 86.933 | 1.0258 |  |
| 0.6 0.55 0.5 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 322.12/491.21 | 87.357 | 1.0325 |  |
| 0.6 0.55 0.3 0.15 0.38 0.3 0.85 1 1 2 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.3 0.55 0.3 0.15 0.38 0.3 0.85 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.55 0.3 0.15 0.38 0.3 0.85 1 1 1 2 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: network '(A*B)+(C*D)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.55 0.3 0.25 0.38 0.3 0.85 1 1 1 1 | 9 | 336.14/516.32 | 88.873 | 1.02 |  |
| 0.6 0.55 0.3 0.35 0.38 0.3 0.85 1 1 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.6 0.55 0.3 0.15 0.48 0.3 0.85 1 1 1 1 | 10 | 316.04/480.78 | 86.322 | 1.0167 |  |
| 0.6 0.55 0.3 0.15 0.58 0.3 0.85 1 1 1 1 | 10 | 314.61/478.67 | 86.295 | 1.0186 |  |
| 0.6 0.55 0.3 0.15 0.38 0.3 0.95 1 1 1 1 | 9 | 301.65/458.44 | 86.81 | 1.0164 |  |
| 0.6 0.55 0.3 0.15 0.38 0.3 1.05 1 1 1 1 | 9 | 288.03/437.52 | 87.149 | 1.0178 |  |
| 0.6 0.55 0.3 0.15 0.38 0.4 0.85 1 1 1 1 | 9 | 322.73/491.91 | 87.075 | 1.0186 |  |
| 0.6 0.55 0.3 0.15 0.38 0.5 0.85 1 1 1 1 | 9 | 326.49/497.92 | 87.65 | 1.0216 |  |
| 0.6 0.55 0.3 0.15 0.38 0.3 0.4 2 1 1 1 | 11 | 341.33/526.5 | 88.122 | 1.0238 | schematic: CLK->Z 526.5 ps > target 519.58 ps at slow |
| 0.6 0.55 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 11 | 252.71/384.45 | 91.327 | 1.0311 |  |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 310.37/472.27 | 86.84 | 1.0146 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 303.9/462.85 | 87.2 | 1.0142 |  |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.85 1 3 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.6 0.35 0.3 0.15 0.38 0.3 0.85 1 3 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.6 0.4 0.3 0.15 0.38 0.3 0.85 1 3 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.6 0.45 0.3 0.15 0.38 0.3 0.85 1 3 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.6 0.55 0.3 0.15 0.38 0.3 0.85 1 3 1 1 |  |  |  |  | layout: dom_ao22_2: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
