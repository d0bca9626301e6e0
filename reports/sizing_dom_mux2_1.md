# Sizing report: dom_mux2_1

Targets (ps, at slew 0.0966 ns, load 0.0234 pF): CLK->Z {'typ': 204.8, 'slow': 306.4}, data->Z {'typ': 204.8, 'slow': 306.4}. Droop limit: domino/sim/bench.py DroopLimit.

Accepted: {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.7, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.7}, 10 sites.

- sch typ: CLK->Z 190.87 ps, data->Z 186.93 ps, precharge 293.84 ps, C in 1.579 fF, E 57.251 fJ, X min 1.1502 V, droop pass
- sch slow: CLK->Z 287.26 ps, data->Z 279.28 ps, precharge 456.43 ps, C in 1.485 fF, E 45.649 fJ, X min 1.0183 V, droop pass
- pex typ: CLK->Z 203.27 ps, data->Z 197.32 ps, precharge 314.25 ps, C in 2.066 fF, E 60.469 fJ, X min 1.1866 V, droop pass
- pex slow: CLK->Z 306.18 ps, data->Z 295.41 ps, precharge 489.64 ps, C in 1.963 fF, E 48.098 fJ, X min 1.0694 V, droop pass

Points screened: 846; confirmed (layout, DRC, LVS, extraction): 7; paths searched: 1 (without the oversized start).

## Path

- grow invp_w+0.2 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.65, "stack_w": 0.75} ok
- descend pre_w-0.2 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.75}  10
- descend invn_w-0.1 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.75}  10
- descend stack_w-0.1 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.65}  10
- descend invp_w-0.1 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.65, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.65}  10
- descend pre_w-0.1 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.65, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65}  10
- descend keep_l+0.1 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.65, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65}  10
- descend stack_w-0.05 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.65, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.6}  10
- descend pre_w-0.05 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.65, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6}  10
- descend invp_w-0.05 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.6, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6}  10
- floor plans  {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.6, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6}  10
- grow invp_w+0.2 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.8, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6} schematic
- grow invp_w+0.2 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.0, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6} ok
- floor plan 1/1/1 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.0, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6} ok 9
- confirm  {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.0, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6} pex 9
- grow inv_nf+0.2 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.0, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6} ok
- descend invp_w-0.1 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6}  10
- descend invp_w-0.05 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6}  10
- floor plans  {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6}  10
- grow invp_w+0.2 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6} schematic
- grow keep_l+0.2 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6} schematic
- grow stack_w+0.1 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.7} schematic
- grow stack_w+0.05 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.75} schematic
- floor plan 1/1/1 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6} infeasible
- confirm  {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6} pex 10
- grow stack_w+0.2 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.8} ok
- descend stack_w-0.1 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.7}  10
- descend invp_w-0.1 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.7}  10
- floor plans  {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.7}  10
- confirm  {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.7} accepted 10
- polish  {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.7}  10
- polish confirm  {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} pex 10
- polish confirm  {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.7, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.7} accepted 10
- polish  {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.7, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.7}  10
- polish confirm  {"clk_nf": 1, "foot_w": 0.8, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.7, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} pex 10
- polish confirm  {"clk_nf": 1, "foot_w": 0.8, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.65, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.7} pex 10

## Every screened point

point = stack_w foot_w pre_w keep_w keep_l invn_w invp_w inv_nf clk_nf pre_nf net_nf; margin = the screen margin.

| point | sites | CLK->Z typ/slow ps | E fJ | X min V | rejected by |
|---|---|---|---|---|---|
| 0.6 0.55 0.3 0.15 0.38 0.3 0.6 1 1 1 1 | 9 | 263.68/400.52 | 51.043 | 1.011 | schematic: CLK->Z 263.7 ps > target 204.8 ps at typ |
| 0.6 0.55 0.3 0.15 0.38 0.3 0.8 1 1 1 1 | 9 | 233.55/353.07 | 51.667 | 1.0143 | schematic: CLK->Z 233.6 ps > target 204.8 ps at typ |
| 0.6 0.55 0.3 0.15 0.38 0.3 1.0 1 1 1 1 | 9 | 216.8/327.27 | 52.39 | 1.0172 | schematic: CLK->Z 216.8 ps > target 204.8 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 233.0/353.54 | 58.886 | 1.0416 | schematic: CLK->Z 233.0 ps > target 204.8 ps at typ |
| 0.75 0.55 0.45 0.15 0.28 0.4 0.75 2 1 1 1 | 10 | 214.21/323.23 | 59.478 | 1.0343 | schematic: CLK->Z 214.2 ps > target 204.8 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.75 2 1 1 1 | 10 | 216.8/327.96 | 60.384 | 1.0446 | schematic: CLK->Z 216.8 ps > target 204.8 ps at typ |
| 0.6 0.65 0.3 0.15 0.38 0.3 1.0 1 1 1 1 | 9 | 208.74/315.17 | 52.746 | 1.0168 | schematic: CLK->Z 208.7 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.65 2 1 1 1 | 10 | 206.77/312.41 | 56.593 | 1.0278 | schematic: CLK->Z 206.8 ps > target 204.8 ps at typ |
| 0.65 0.65 0.45 0.15 0.28 0.3 0.65 2 1 1 1 | 10 | 208.17/314.97 | 57.061 | 1.0357 | schematic: CLK->Z 208.2 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 203.23/307.0 | 56.274 | 1.0295 | schematic: CLK->Z 307.0 ps > target 306.4 ps at slow |
| 0.65 0.65 0.45 0.15 0.28 0.3 0.75 2 1 1 1 | 10 | 202.12/305.55 | 57.831 | 1.0373 |  |
| 0.75 0.65 0.45 0.15 0.28 0.3 0.75 2 1 1 1 | 10 | 198.72/298.88 | 58.74 | 1.0305 |  |
| 0.75 0.65 0.45 0.15 0.28 0.4 0.75 2 1 1 1 | 10 | 203.93/307.19 | 59.813 | 1.0341 | schematic: CLK->Z 307.2 ps > target 306.4 ps at slow |
| 0.6 0.7 0.3 0.15 0.38 0.3 1.0 1 1 1 1 | 9 | 205.48/310.4 | 52.928 | 1.0166 | schematic: CLK->Z 205.5 ps > target 204.8 ps at typ |
| 0.6 0.7 0.3 0.15 0.38 0.3 0.6 2 1 1 1 | 10 | 204.86/310.48 | 55.374 | 1.0271 | schematic: CLK->Z 204.9 ps > target 204.8 ps at typ |
| 0.6 0.7 0.3 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 200.93/304.27 | 55.758 | 1.0279 |  |
| 0.65 0.7 0.35 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 199.64/301.63 | 56.459 | 1.0294 |  |
| 0.6 0.7 0.35 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 201.68/305.65 | 56.001 | 1.0338 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.4 1 1 1 1 | 9 | 312.7/482.18 | 51.39 | 1.0065 | schematic: CLK->Z 312.7 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.18 0.3 0.6 1 1 1 1 | 9 | 266.21/403.52 | 53.807 | 1.0155 | schematic: CLK->Z 266.2 ps > target 204.8 ps at typ |
| 0.4 0.75 0.3 0.15 0.38 0.3 0.6 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 1 1 1 1 | 9 | 249.55/379.71 | 51.759 | 1.0102 | schematic: CLK->Z 249.5 ps > target 204.8 ps at typ |
| 0.8 0.75 0.3 0.15 0.38 0.3 0.6 1 1 1 1 | 9 | 247.42/374.09 | 53.659 | 0.9873 | schematic: CLK->Z 247.4 ps > target 204.8 ps at typ |
| 0.6 0.75 0.5 0.15 0.38 0.3 0.6 1 1 1 1 | 9 | 252.44/384.88 | 52.626 | 1.0278 | schematic: CLK->Z 252.4 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 1 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 1 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.35 0.38 0.3 0.6 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.6 0.75 0.3 0.15 0.58 0.3 0.6 1 1 1 1 | 10 | 247.57/376.8 | 51.611 | 1.0144 | schematic: CLK->Z 247.6 ps > target 204.8 ps at typ |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.65 1 1 1 1 | 9 | 243.13/368.63 | 53.009 | 1.0114 | schematic: CLK->Z 243.1 ps > target 204.8 ps at typ |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.65 1 1 1 1 | 9 | 244.5/371.06 | 53.446 | 1.019 | schematic: CLK->Z 244.5 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.65 1 1 1 1 | 9 | 240.09/364.69 | 51.901 | 1.0111 | schematic: CLK->Z 240.1 ps > target 204.8 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.65 1 1 1 1 | 9 | 239.74/363.63 | 52.594 | 1.0126 | schematic: CLK->Z 239.7 ps > target 204.8 ps at typ |
| 0.6 0.75 0.35 0.15 0.38 0.3 0.65 1 1 1 1 | 9 | 240.83/366.03 | 52.124 | 1.0173 | schematic: CLK->Z 240.8 ps > target 204.8 ps at typ |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.75 1 1 1 1 | 9 | 229.46/347.36 | 53.724 | 1.0206 | schematic: CLK->Z 229.5 ps > target 204.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.75 1 1 1 1 | 9 | 227.58/343.25 | 54.658 | 1.0132 | schematic: CLK->Z 227.6 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.18 0.3 0.8 1 1 1 1 | 9 | 234.34/353.63 | 54.11 | 1.018 | schematic: CLK->Z 234.3 ps > target 204.8 ps at typ |
| 0.4 0.75 0.3 0.15 0.38 0.3 0.8 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.8 1 1 1 1 | 9 | 219.42/332.2 | 52.386 | 1.0135 | schematic: CLK->Z 219.4 ps > target 204.8 ps at typ |
| 0.8 0.75 0.3 0.15 0.38 0.3 0.8 1 1 1 1 | 9 | 216.89/325.87 | 54.273 | 0.9907 | schematic: CLK->Z 216.9 ps > target 204.8 ps at typ |
| 0.6 0.75 0.5 0.15 0.38 0.3 0.8 1 1 1 1 | 9 | 222.29/337.36 | 53.271 | 1.0311 | schematic: CLK->Z 222.3 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.8 1 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.6 0.75 0.3 0.35 0.38 0.3 0.8 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.6 0.75 0.3 0.15 0.58 0.3 0.8 1 1 1 1 | 10 | 217.52/329.41 | 52.319 | 1.0173 | schematic: CLK->Z 217.5 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 209.92/317.48 | 52.741 | 1.015 | schematic: CLK->Z 209.9 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.95 1 1 1 1 | 9 | 206.03/311.51 | 52.925 | 1.0157 | schematic: CLK->Z 206.0 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.18 0.3 1.0 1 1 1 1 | 9 | 216.56/326.43 | 54.65 | 1.0203 | schematic: CLK->Z 216.6 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.28 0.3 1.0 1 1 1 1 | 9 | 205.95/311.24 | 53.427 | 1.016 | schematic: CLK->Z 205.9 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.33 0.3 1.0 1 1 1 1 | 9 | 203.89/308.18 | 53.222 | 1.0159 | schematic: CLK->Z 308.2 ps > target 306.4 ps at slow |
| 0.4 0.75 0.3 0.15 0.38 0.3 1.0 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.55 0.75 0.3 0.15 0.38 0.3 1.0 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.5 0.75 0.3 0.15 0.38 0.3 1.0 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.3 0.15 0.38 0.3 1.0 1 1 1 1 | 9 | 201.31/303.48 | 53.575 | 1.011 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.0 1 1 1 1 | 9 | 202.61/306.26 | 53.112 | 1.0165 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 1.0 1 1 1 1 | 9 | 200.43/301.45 | 54.042 | 1.0053 |  |
| 0.8 0.75 0.3 0.15 0.38 0.3 1.0 1 1 1 1 | 9 | 199.55/299.01 | 54.986 | 0.9938 |  |
| 0.6 0.75 0.35 0.15 0.38 0.3 1.0 1 1 1 1 | 9 | 203.34/307.59 | 53.346 | 1.0228 | schematic: CLK->Z 307.6 ps > target 306.4 ps at slow |
| 0.6 0.75 0.4 0.15 0.38 0.3 1.0 1 1 1 1 | 9 | 204.06/308.88 | 53.574 | 1.0273 | schematic: CLK->Z 308.9 ps > target 306.4 ps at slow |
| 0.6 0.75 0.5 0.15 0.38 0.3 1.0 1 1 1 1 | 9 | 205.47/311.39 | 54.016 | 1.0342 | schematic: CLK->Z 205.5 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.0 1 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.3 0.75 0.3 0.15 0.38 0.3 1.0 1 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.0 1 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.2 0.38 0.3 1.0 1 1 1 1 | 9 | 208.04/316.17 | 54.024 | 1.0189 | schematic: CLK->Z 208.0 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.25 0.38 0.3 1.0 1 1 1 1 | 9 | 214.14/326.88 | 55.019 | 1.0212 | schematic: CLK->Z 214.1 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.35 0.38 0.3 1.0 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.6 0.75 0.3 0.15 0.43 0.3 1.0 1 1 1 1 | 10 | 201.78/305.02 | 53.06 | 1.0173 |  |
| 0.6 0.75 0.3 0.15 0.48 0.3 1.0 1 1 1 1 | 10 | 201.25/304.23 | 53.046 | 1.0181 |  |
| 0.6 0.75 0.3 0.15 0.58 0.3 1.0 1 1 1 1 | 10 | 200.74/303.49 | 53.091 | 1.0198 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.05 1 1 1 1 | 9 | 199.58/301.63 | 53.302 | 1.0171 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.1 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.75 0.3 0.15 0.38 0.35 1.0 1 1 1 1 | 9 | 204.22/308.8 | 53.393 | 1.0181 | schematic: CLK->Z 308.8 ps > target 306.4 ps at slow |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 1 1 1 1 | 9 | 269.71/410.5 | 55.608 | 1.0245 | schematic: CLK->Z 269.7 ps > target 204.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 1 1 1 1 | 9 | 230.73/348.23 | 55.24 | 1.0165 | schematic: CLK->Z 230.7 ps > target 204.8 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 1 1 1 1 | 9 | 233.09/352.41 | 56.096 | 1.0277 | schematic: CLK->Z 233.1 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.4 1.0 1 1 1 1 | 9 | 205.82/311.33 | 53.671 | 1.0197 | schematic: CLK->Z 205.8 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.5 0.6 1 1 1 1 | 9 | 257.03/391.54 | 52.904 | 1.0177 | schematic: CLK->Z 257.0 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.5 0.8 1 1 1 1 | 9 | 226.23/342.97 | 53.512 | 1.0203 | schematic: CLK->Z 226.2 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.5 1.0 1 1 1 1 | 9 | 208.98/316.36 | 54.222 | 1.0226 | schematic: CLK->Z 209.0 ps > target 204.8 ps at typ |
| 0.65 0.75 0.35 0.15 0.28 0.6 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.45 0.15 0.28 0.6 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.28 0.6 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.75 0.3 0.15 0.38 0.6 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.35 0.15 0.38 0.6 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.75 0.35 0.15 0.38 0.6 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.3 0.75 0.3 0.15 0.38 0.6 1.2 1 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.1 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.28 0.8 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.5 2 1 1 1 | 10 | 212.76/323.56 | 54.815 | 1.0252 | schematic: CLK->Z 212.8 ps > target 204.8 ps at typ |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 208.77/316.26 | 56.211 | 1.0257 | schematic: CLK->Z 208.8 ps > target 204.8 ps at typ |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.55 2 1 1 1 | 10 | 210.13/318.72 | 56.672 | 1.0336 | schematic: CLK->Z 210.1 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.55 2 1 1 1 | 10 | 206.67/313.75 | 55.184 | 1.0261 | schematic: CLK->Z 206.7 ps > target 204.8 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.55 2 1 1 1 | 10 | 205.45/311.24 | 55.882 | 1.0275 | schematic: CLK->Z 205.5 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.33 0.3 0.6 2 1 1 1 | 10 | 203.21/308.15 | 55.676 | 1.0264 | schematic: CLK->Z 308.2 ps > target 306.4 ps at slow |
| 0.55 0.75 0.3 0.15 0.38 0.3 0.6 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.6 2 1 1 1 | 10 | 199.8/302.04 | 56.019 | 1.0218 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 2 1 1 1 | 10 | 201.79/305.99 | 55.561 | 1.0269 |  |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.6 2 1 1 1 | 10 | 200.5/303.32 | 56.261 | 1.0284 |  |
| 0.6 0.75 0.35 0.15 0.38 0.3 0.6 2 1 1 1 | 10 | 202.53/307.34 | 55.802 | 1.0328 | schematic: CLK->Z 307.3 ps > target 306.4 ps at slow |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.3 0.75 0.3 0.15 0.38 0.3 0.6 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.2 0.38 0.3 0.6 2 1 1 1 | 10 | 207.14/315.96 | 56.459 | 1.0281 | schematic: CLK->Z 207.1 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.43 0.3 0.6 2 1 1 1 | 11 | 200.85/304.54 | 55.505 | 1.0276 |  |
| 0.65 0.75 0.35 0.15 0.18 0.3 0.65 2 1 1 1 | 10 | 209.52/316.15 | 58.105 | 1.0282 | schematic: CLK->Z 209.5 ps > target 204.8 ps at typ |
| 0.65 0.75 0.45 0.15 0.18 0.3 0.65 2 1 1 1 | 10 | 210.89/318.61 | 58.577 | 1.0336 | schematic: CLK->Z 210.9 ps > target 204.8 ps at typ |
| 0.55 0.75 0.35 0.15 0.28 0.3 0.65 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.65 2 1 1 1 | 10 | 199.67/301.82 | 56.946 | 1.0276 |  |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.65 2 1 1 1 | 10 | 196.37/295.3 | 57.854 | 1.0189 |  |
| 0.55 0.75 0.45 0.15 0.28 0.3 0.65 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.65 2 1 1 1 | 10 | 201.02/304.26 | 57.415 | 1.0355 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.65 2 1 1 1 | 10 | 197.58/297.51 | 58.327 | 1.0287 |  |
| 0.65 0.75 0.55 0.15 0.28 0.3 0.65 2 1 1 1 | 10 | 202.33/306.62 | 57.866 | 1.0404 | schematic: CLK->Z 306.6 ps > target 306.4 ps at slow |
| 0.65 0.75 0.3 0.15 0.28 0.3 0.65 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.65 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.65 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.35 0.75 0.35 0.15 0.28 0.3 0.65 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.65 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.35 0.75 0.45 0.15 0.28 0.3 0.65 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.65 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.75 0.35 0.25 0.28 0.3 0.65 2 1 1 1 | 10 | 210.84/323.23 | 58.779 | 1.0303 | schematic: CLK->Z 210.8 ps > target 204.8 ps at typ |
| 0.65 0.75 0.45 0.25 0.28 0.3 0.65 2 1 1 1 | 10 | 212.21/325.73 | 59.253 | 1.0362 | schematic: CLK->Z 212.2 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.33 0.3 0.65 2 1 1 1 | 10 | 199.25/301.91 | 56.055 | 1.0273 |  |
| 0.65 0.75 0.35 0.15 0.33 0.3 0.65 2 1 1 1 | 10 | 197.72/298.86 | 56.75 | 1.0284 |  |
| 0.6 0.75 0.35 0.15 0.33 0.3 0.65 2 1 1 1 | 10 | 199.99/303.26 | 56.298 | 1.0327 |  |
| 0.55 0.75 0.3 0.15 0.38 0.3 0.65 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 195.78/295.68 | 56.402 | 1.0226 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 197.85/299.77 | 55.945 | 1.0277 |  |
| 0.55 0.75 0.35 0.15 0.38 0.3 0.65 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 196.47/296.96 | 56.647 | 1.0292 |  |
| 0.6 0.75 0.35 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 198.59/301.12 | 56.188 | 1.0337 |  |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 193.72/291.31 | 57.576 | 1.02 |  |
| 0.7 0.75 0.35 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 194.89/293.75 | 57.109 | 1.0247 |  |
| 0.65 0.75 0.4 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 197.15/298.2 | 56.884 | 1.0344 |  |
| 0.6 0.75 0.4 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 199.31/302.43 | 56.425 | 1.0382 |  |
| 0.65 0.75 0.45 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 197.81/299.42 | 57.116 | 1.0383 |  |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.65 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.65 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.65 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.6 0.75 0.35 0.15 0.38 0.3 0.65 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.3 0.75 0.3 0.15 0.38 0.3 0.65 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.65 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.35 0.75 0.35 0.15 0.38 0.3 0.65 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.3 0.75 0.35 0.15 0.38 0.3 0.65 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.65 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.35 0.15 0.38 0.3 0.65 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.2 0.38 0.3 0.65 2 1 1 1 | 10 | 203.07/309.51 | 56.832 | 1.0289 | schematic: CLK->Z 309.5 ps > target 306.4 ps at slow |
| 0.65 0.75 0.35 0.2 0.38 0.3 0.65 2 1 1 1 | 10 | 201.31/305.93 | 57.524 | 1.0299 |  |
| 0.6 0.75 0.35 0.2 0.38 0.3 0.65 2 1 1 1 | 10 | 203.81/310.87 | 57.076 | 1.0341 | schematic: CLK->Z 310.9 ps > target 306.4 ps at slow |
| 0.65 0.75 0.35 0.25 0.38 0.3 0.65 2 1 1 1 | 10 | 206.73/315.58 | 58.475 | 1.0309 | schematic: CLK->Z 206.7 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.43 0.3 0.65 2 1 1 1 | 11 | 196.92/298.33 | 55.893 | 1.0284 |  |
| 0.65 0.75 0.35 0.15 0.43 0.3 0.65 2 1 1 1 | 11 | 195.65/295.71 | 56.598 | 1.0301 |  |
| 0.6 0.75 0.35 0.15 0.43 0.3 0.65 2 1 1 1 | 11 | 197.66/299.69 | 56.136 | 1.0346 |  |
| 0.65 0.75 0.35 0.15 0.48 0.3 0.65 2 1 1 1 | 11 | 195.1/294.87 | 56.586 | 1.031 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.7 2 1 1 1 | 10 | 194.65/294.75 | 56.333 | 1.0285 |  |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.7 2 1 1 1 | 10 | 193.18/291.8 | 57.036 | 1.0301 |  |
| 0.6 0.75 0.35 0.15 0.38 0.3 0.7 2 1 1 1 | 10 | 195.39/296.1 | 56.579 | 1.0345 |  |
| 0.65 0.75 0.45 0.15 0.18 0.3 0.75 2 1 1 1 | 10 | 204.52/308.76 | 59.293 | 1.0352 | schematic: CLK->Z 308.8 ps > target 306.4 ps at slow |
| 0.75 0.75 0.45 0.15 0.18 0.3 0.75 2 1 1 1 | 10 | 199.17/299.05 | 60.127 | 1.0288 |  |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.75 2 1 1 1 | 10 | 193.61/292.37 | 57.709 | 1.0292 |  |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.75 2 1 1 1 | 10 | 190.05/285.4 | 58.613 | 1.0207 |  |
| 0.55 0.75 0.45 0.15 0.28 0.3 0.75 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.75 2 1 1 1 | 10 | 194.95/294.8 | 58.187 | 1.0371 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.75 2 1 1 1 | 10 | 191.25/287.59 | 59.094 | 1.0303 |  |
| 0.85 0.75 0.45 0.15 0.28 0.3 0.75 2 1 1 1 | 10 | 189.18/283.29 | 60.022 | 1.0233 |  |
| 0.65 0.75 0.55 0.15 0.28 0.3 0.75 2 1 1 1 | 10 | 196.25/297.14 | 58.645 | 1.0422 |  |
| 0.75 0.75 0.55 0.15 0.28 0.3 0.75 2 1 1 1 | 10 | 192.41/289.7 | 59.555 | 1.0364 |  |
| 0.65 0.75 0.3 0.15 0.28 0.3 0.75 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.75 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.75 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.75 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.35 0.75 0.45 0.15 0.28 0.3 0.75 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.4 0.75 0.45 0.15 0.28 0.3 0.75 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.75 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.75 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.75 0.45 0.25 0.28 0.3 0.75 2 1 1 1 | 10 | 205.72/315.53 | 59.979 | 1.0377 | schematic: CLK->Z 205.7 ps > target 204.8 ps at typ |
| 0.75 0.75 0.45 0.25 0.28 0.3 0.75 2 1 1 1 | 10 | 200.52/305.19 | 60.83 | 1.0315 |  |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 190.49/287.6 | 57.43 | 1.0308 |  |
| 0.65 0.75 0.45 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 191.82/290.04 | 57.907 | 1.0399 |  |
| 0.75 0.75 0.45 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 188.67/283.7 | 58.837 | 1.0328 |  |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.85 2 1 1 1 | 10 | 190.83/288.53 | 58.975 | 1.0386 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.85 2 1 1 1 | 10 | 186.87/280.87 | 59.879 | 1.0319 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.0 2 1 1 1 | 10 | 184.63/279.63 | 58.721 | 1.0326 |  |
| 0.6 0.75 0.3 0.15 0.38 0.35 0.6 2 1 1 1 | 10 | 204.8/310.76 | 56.099 | 1.029 | schematic: CLK->Z 310.8 ps > target 306.4 ps at slow |
| 0.6 0.75 0.3 0.15 0.38 0.35 0.65 2 1 1 1 | 10 | 200.8/304.44 | 56.48 | 1.0298 |  |
| 0.65 0.75 0.35 0.15 0.38 0.35 0.65 2 1 1 1 | 10 | 199.25/301.38 | 57.181 | 1.0313 |  |
| 0.6 0.75 0.35 0.15 0.38 0.35 0.65 2 1 1 1 | 10 | 201.53/305.8 | 56.723 | 1.0357 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.35 2 1 1 1 | 10 | 253.32/389.08 | 58.292 | 1.0373 | schematic: CLK->Z 253.3 ps > target 204.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 212.36/321.03 | 58.685 | 1.0309 | schematic: CLK->Z 212.4 ps > target 204.8 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 214.72/325.27 | 59.569 | 1.0412 | schematic: CLK->Z 214.7 ps > target 204.8 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 217.0/329.32 | 60.417 | 1.0474 | schematic: CLK->Z 217.0 ps > target 204.8 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.55 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.4 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.55 2 1 1 1 | 10 | 238.69/369.78 | 63.749 | 1.0402 | schematic: CLK->Z 238.7 ps > target 204.8 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.55 2 1 1 1 | 11 | 210.59/319.07 | 59.156 | 1.048 | schematic: CLK->Z 210.6 ps > target 204.8 ps at typ |
| 0.65 0.75 0.35 0.15 0.28 0.4 0.65 2 1 1 1 | 10 | 205.39/310.93 | 58.032 | 1.0316 | schematic: CLK->Z 205.4 ps > target 204.8 ps at typ |
| 0.65 0.75 0.45 0.15 0.28 0.4 0.65 2 1 1 1 | 10 | 206.74/313.39 | 58.503 | 1.0391 | schematic: CLK->Z 206.7 ps > target 204.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.65 2 1 1 1 | 10 | 202.75/305.74 | 59.411 | 1.0324 |  |
| 0.65 0.75 0.35 0.15 0.38 0.4 0.65 2 1 1 1 | 10 | 202.01/305.76 | 57.71 | 1.0332 |  |
| 0.75 0.75 0.45 0.15 0.18 0.4 0.75 2 1 1 1 | 10 | 204.48/307.52 | 61.245 | 1.0323 | schematic: CLK->Z 307.5 ps > target 306.4 ps at slow |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.75 2 1 1 1 | 10 | 195.02/293.29 | 59.687 | 1.0247 |  |
| 0.55 0.75 0.45 0.15 0.28 0.4 0.75 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.45 0.15 0.28 0.4 0.75 2 1 1 1 | 10 | 200.46/303.59 | 59.263 | 1.0405 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 1 1 1 | 10 | 196.23/295.51 | 60.168 | 1.0339 |  |
| 0.85 0.75 0.45 0.15 0.28 0.4 0.75 2 1 1 1 | 10 | 193.76/290.56 | 61.094 | 1.0271 |  |
| 0.95 0.75 0.45 0.15 0.28 0.4 0.75 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.55 0.15 0.28 0.4 0.75 2 1 1 1 | 10 | 197.4/297.63 | 60.63 | 1.04 |  |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.75 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 1 1 1 | 10 | 198.54/299.69 | 61.076 | 1.0443 |  |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.75 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.75 2 1 1 1 | 10 | 200.78/303.68 | 61.939 | 1.0505 |  |
| 0.75 0.75 0.3 0.15 0.28 0.4 0.75 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.75 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.4 0.75 0.45 0.15 0.28 0.4 0.75 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.4 0.75 0.65 0.15 0.28 0.4 0.75 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.75 0.45 0.25 0.28 0.4 0.75 2 1 1 1 | 10 | 205.7/313.58 | 61.923 | 1.0345 | schematic: CLK->Z 205.7 ps > target 204.8 ps at typ |
| 0.75 0.75 0.45 0.35 0.28 0.4 0.75 2 1 1 1 | 10 | 217.88/335.87 | 64.052 | 1.0362 | schematic: CLK->Z 217.9 ps > target 204.8 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.75 2 1 1 1 | 10 | 220.3/340.26 | 64.979 | 1.0427 | schematic: CLK->Z 220.3 ps > target 204.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.4 0.75 2 1 1 1 | 10 | 193.51/291.38 | 59.89 | 1.0364 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 2 1 1 1 | 11 | 192.34/289.61 | 59.839 | 1.0382 |  |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.75 2 1 1 1 | 11 | 194.65/293.82 | 60.747 | 1.0505 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.85 2 1 1 1 | 10 | 191.69/288.53 | 60.943 | 1.0352 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.95 2 1 1 1 | 10 | 188.49/283.72 | 61.73 | 1.0365 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 2 1 1 1 | 10 | 190.77/287.86 | 62.661 | 1.047 |  |
| 0.75 0.75 0.45 0.15 0.28 0.5 0.75 2 1 1 1 | 10 | 201.14/303.31 | 61.224 | 1.037 |  |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.55 2 1 1 1 | 10 | 225.34/342.19 | 61.714 | 1.0474 | schematic: CLK->Z 225.3 ps > target 204.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.6 0.75 2 1 1 1 | 10 | 206.0/311.04 | 62.269 | 1.0398 | schematic: CLK->Z 206.0 ps > target 204.8 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.75 2 1 1 1 | 10 | 208.33/315.27 | 63.18 | 1.0497 | schematic: CLK->Z 208.3 ps > target 204.8 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.35 3 1 1 1 | 11 | 221.08/337.97 | 59.981 | 1.0426 | schematic: CLK->Z 221.1 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.4 3 1 1 1 | 12 | 211.46/323.05 | 57.201 | 1.0329 | schematic: CLK->Z 211.5 ps > target 204.8 ps at typ |
| 0.3 0.75 0.3 0.15 0.38 0.3 0.4 3 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.45 3 1 1 1 | 11 | 207.19/315.03 | 58.801 | 1.0338 | schematic: CLK->Z 207.2 ps > target 204.8 ps at typ |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.45 3 1 1 1 | 11 | 208.55/317.51 | 59.274 | 1.0411 | schematic: CLK->Z 208.5 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.45 3 1 1 1 | 12 | 205.6/313.3 | 57.767 | 1.0338 | schematic: CLK->Z 205.6 ps > target 204.8 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.45 3 1 1 1 | 12 | 203.67/309.6 | 58.468 | 1.0352 | schematic: CLK->Z 309.6 ps > target 306.4 ps at slow |
| 0.6 0.75 0.35 0.15 0.38 0.3 0.45 3 1 1 1 | 12 | 206.35/314.68 | 58.011 | 1.0394 | schematic: CLK->Z 206.3 ps > target 204.8 ps at typ |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.5 3 1 1 1 | 11 | 203.95/310.02 | 59.842 | 1.0421 | schematic: CLK->Z 310.0 ps > target 306.4 ps at slow |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.5 3 1 1 1 | 11 | 199.4/301.4 | 60.744 | 1.0356 |  |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.5 3 1 1 1 | 11 | 201.72/305.62 | 61.654 | 1.0459 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 3 1 1 1 | 12 | 195.39/296.85 | 59.519 | 1.0362 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 3 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.65 3 1 1 1 | 11 | 194.45/294.63 | 61.106 | 1.0371 |  |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.65 3 1 1 1 | 11 | 195.78/297.07 | 61.596 | 1.0447 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.65 3 1 1 1 | 12 | 193.52/293.96 | 60.114 | 1.0369 |  |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.65 3 1 1 1 | 12 | 191.11/289.44 | 60.818 | 1.0383 |  |
| 0.6 0.75 0.35 0.15 0.38 0.3 0.65 3 1 1 1 | 12 | 194.25/295.32 | 60.365 | 1.0424 |  |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.75 3 1 1 1 | 11 | 193.15/293.12 | 62.79 | 1.0462 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.75 3 1 1 1 | 11 | 187.65/282.9 | 63.681 | 1.0398 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 3 1 1 1 | 11 | 205.26/311.19 | 63.814 | 1.0505 | schematic: CLK->Z 205.3 ps > target 204.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 3 1 1 1 | 11 | 194.37/293.55 | 65.231 | 1.0431 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 3 1 1 1 | 11 | 196.65/297.71 | 66.176 | 1.0532 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.3 4 1 1 1 | 13 | 220.31/339.76 | 58.803 | 1.0375 | schematic: CLK->Z 220.3 ps > target 204.8 ps at typ |
| 0.3 0.75 0.3 0.15 0.38 0.3 0.3 4 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 4 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.3 5 1 1 1 | 14 | 218.67/337.19 | 61.513 | 1.042 | schematic: CLK->Z 218.7 ps > target 204.8 ps at typ |
| 0.3 0.75 0.3 0.15 0.38 0.3 0.3 5 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 5 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.3 6 1 1 1 | 15 | 220.89/340.79 | 64.247 | 1.0454 | schematic: CLK->Z 220.9 ps > target 204.8 ps at typ |
| 0.3 0.75 0.3 0.15 0.38 0.3 0.3 6 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 6 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.8 0.3 0.15 0.38 0.3 1.0 1 1 1 1 | 9 | 200.06/302.62 | 53.298 | 1.0163 |  |
| 0.6 0.8 0.3 0.15 0.38 0.3 0.6 2 1 1 1 | 10 | 199.07/302.04 | 55.749 | 1.0268 |  |
| 0.6 0.8 0.3 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 195.13/295.81 | 56.133 | 1.0276 |  |
| 0.65 0.8 0.35 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 193.67/292.87 | 56.835 | 1.0291 |  |
| 0.6 0.8 0.35 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 195.86/297.14 | 56.377 | 1.0335 |  |
| 0.6 0.85 0.3 0.15 0.38 0.3 1.0 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.35 0.15 0.28 0.3 0.65 2 1 1 1 | 10 | 194.12/293.73 | 57.31 | 1.0273 |  |
| 0.65 0.85 0.45 0.15 0.28 0.3 0.65 2 1 1 1 | 10 | 195.42/296.09 | 57.781 | 1.0353 |  |
| 0.65 0.85 0.35 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 191.16/289.26 | 57.025 | 1.0289 |  |
| 0.65 0.85 0.45 0.15 0.28 0.3 0.75 2 1 1 1 | 10 | 189.34/286.59 | 58.554 | 1.0369 |  |
| 0.75 0.85 0.45 0.15 0.28 0.3 0.75 2 1 1 1 | 10 | 185.41/278.98 | 59.46 | 1.0301 |  |
| 0.75 0.85 0.45 0.15 0.28 0.4 0.75 2 1 1 1 | 10 | 190.21/286.61 | 60.535 | 1.0337 |  |
| 0.6 0.95 0.3 0.15 0.38 0.3 0.6 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.6 0.95 0.3 0.15 0.38 0.3 0.8 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.6 0.95 0.3 0.15 0.38 0.3 1.0 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.45 0.15 0.28 0.4 0.75 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.75 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.6 0.3 0.3 0.15 0.38 0.3 1.0 1 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.6 0.3 0.3 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.3 0.3 0.3 0.15 0.38 0.6 1.2 1 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.6 2 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.3 0.3 0.3 0.15 0.38 0.3 0.6 2 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.3 0.35 0.15 0.28 0.3 0.65 2 3 1 1 | 12 | 194.53/296.84 | 57.583 | 1.027 |  |
| 0.65 0.3 0.45 0.15 0.28 0.3 0.65 2 3 1 1 | 12 | 195.83/299.2 | 58.054 | 1.0351 |  |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.65 2 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.3 0.35 0.15 0.38 0.3 0.65 2 3 1 1 | 13 | 191.62/292.34 | 57.301 | 1.0286 |  |
| 0.6 0.3 0.35 0.15 0.38 0.3 0.65 2 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.3 0.45 0.15 0.28 0.3 0.75 2 3 1 1 | 12 | 189.74/289.7 | 58.827 | 1.0367 |  |
| 0.75 0.3 0.45 0.15 0.28 0.3 0.75 2 3 1 1 | 12 | 185.76/282.09 | 59.735 | 1.0299 |  |
| 0.75 0.3 0.65 0.15 0.28 0.4 0.55 2 3 1 1 | 12 | 208.92/319.36 | 60.21 | 1.0408 | schematic: CLK->Z 208.9 ps > target 204.8 ps at typ |
| 0.75 0.3 0.45 0.15 0.28 0.4 0.75 2 3 1 1 | 12 | 190.54/289.75 | 60.81 | 1.0335 |  |
| 0.75 0.3 0.65 0.15 0.28 0.4 0.75 2 3 1 1 | 12 | 192.75/293.77 | 61.72 | 1.0439 |  |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.4 3 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.3 0.3 0.3 0.15 0.38 0.3 0.4 3 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.3 4 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.3 0.3 0.3 0.15 0.38 0.3 0.3 4 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.3 5 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.3 0.3 0.3 0.15 0.38 0.3 0.3 5 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.3 6 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.3 0.3 0.3 0.15 0.38 0.3 0.3 6 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 1 3 1 1 | 12 | 223.64/345.3 | 57.664 | 1.004 | schematic: CLK->Z 223.6 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 1 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.0 1 3 1 1 | 12 | 176.45/271.33 | 59.022 | 1.0107 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 2 3 1 1 | 13 | 173.95/268.18 | 61.471 | 1.0223 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 2 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.65 2 3 1 1 | 12 | 169.68/260.77 | 62.802 | 1.0237 |  |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.65 2 3 1 1 | 12 | 170.82/262.82 | 63.289 | 1.0319 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.65 2 3 1 1 | 13 | 169.95/261.82 | 61.855 | 1.0232 |  |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.65 2 3 1 1 | 13 | 167.65/257.67 | 62.579 | 1.0247 |  |
| 0.6 0.75 0.35 0.15 0.38 0.3 0.65 2 3 1 1 | 13 | 170.58/262.98 | 62.109 | 1.0293 |  |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.75 2 3 1 1 | 12 | 164.64/253.12 | 64.061 | 1.0338 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.75 2 3 1 1 | 12 | 159.47/243.74 | 64.987 | 1.0267 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 1 | 12 | 181.74/279.42 | 65.488 | 1.0382 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 3 1 1 | 12 | 163.58/250.22 | 66.066 | 1.0306 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 3 1 1 | 12 | 165.49/253.62 | 67.0 | 1.0416 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 3 3 1 1 | 14 | 165.7/255.83 | 65.444 | 1.0326 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 3 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 4 3 1 1 | 15 | 167.09/258.62 | 69.441 | 1.0393 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 4 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 5 3 1 1 | 16 | 172.06/267.0 | 73.474 | 1.044 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 5 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 6 3 1 1 | 17 | 178.72/277.97 | 77.585 | 1.0475 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 6 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.3 0.3 0.15 0.38 0.6 1.2 1 5 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.3 0.3 0.3 0.15 0.38 0.6 1.2 1 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.6 2 5 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.3 0.3 0.3 0.15 0.38 0.3 0.6 2 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.4 3 5 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.3 0.3 0.3 0.15 0.38 0.3 0.4 3 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.3 4 5 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.3 0.3 0.3 0.15 0.38 0.3 0.3 4 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.3 5 5 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.3 0.3 0.3 0.15 0.38 0.3 0.3 5 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.3 6 5 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.3 0.3 0.3 0.15 0.38 0.3 0.3 6 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 1 5 1 1 | 14 | 217.27/337.26 | 63.542 | 0.9987 | schematic: CLK->Z 217.3 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 1 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 2 5 1 1 | 15 | 167.16/259.46 | 67.353 | 1.0179 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 2 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 3 5 1 1 | 16 | 158.51/246.43 | 71.322 | 1.0293 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 3 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 4 5 1 1 | 17 | 159.53/248.54 | 75.326 | 1.0369 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 4 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 5 5 1 1 | 18 | 164.13/256.26 | 79.358 | 1.0422 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 5 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 6 5 1 1 | 19 | 170.39/266.54 | 83.45 | 1.0461 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 6 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.7 0.3 0.15 0.38 0.3 0.7 2 1 1 1 | 11 | 192.96/289.67 | 57.53 | 1.0131 |  |
| 0.7 0.7 0.3 0.15 0.38 0.3 0.7 2 1 1 1 | 10 | 194.1/292.04 | 57.064 | 1.0184 | schematic: CLK->Z 194.1 ps > target 194.07 ps at typ |
| 0.7 0.7 0.35 0.15 0.38 0.3 0.7 2 1 1 1 | 10 | 194.77/293.28 | 57.311 | 1.0257 | schematic: CLK->Z 194.8 ps > target 194.07 ps at typ |
| 0.7 0.7 0.3 0.2 0.38 0.3 0.7 2 1 1 1 | 10 | 198.66/300.51 | 57.928 | 1.0202 | schematic: CLK->Z 198.7 ps > target 194.07 ps at typ |
| 0.7 0.7 0.3 0.15 0.43 0.3 0.7 2 1 1 1 | 11 | 193.32/290.85 | 57.02 | 1.0188 | schematic: CLK->Z 290.9 ps > target 290.34 ps at slow |
| 0.7 0.7 0.3 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 191.33/287.73 | 57.455 | 1.0192 |  |
| 0.7 0.7 0.3 0.15 0.38 0.35 0.7 2 1 1 1 | 10 | 196.73/296.23 | 57.596 | 1.0205 | schematic: CLK->Z 196.7 ps > target 194.07 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.7 1 1 1 1 | 9 | 230.33/347.99 | 52.994 | 1.0007 | schematic: CLK->Z 230.3 ps > target 194.07 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.6 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 193.08/290.14 | 57.33 | 1.0121 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 194.23/292.54 | 56.864 | 1.0174 | schematic: CLK->Z 194.2 ps > target 194.07 ps at typ |
| 0.7 0.75 0.35 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 194.89/293.75 | 57.109 | 1.0247 | schematic: CLK->Z 194.9 ps > target 194.07 ps at typ |
| 0.7 0.75 0.3 0.2 0.38 0.3 0.65 2 1 1 1 | 10 | 198.75/300.89 | 57.732 | 1.0193 | schematic: CLK->Z 198.8 ps > target 194.07 ps at typ |
| 0.7 0.75 0.3 0.15 0.43 0.3 0.65 2 1 1 1 | 11 | 193.48/291.41 | 56.819 | 1.0178 | schematic: CLK->Z 291.4 ps > target 290.34 ps at slow |
| 0.75 0.75 0.3 0.15 0.33 0.3 0.7 2 1 1 1 | 10 | 190.69/286.3 | 57.807 | 1.0129 |  |
| 0.7 0.75 0.3 0.15 0.33 0.3 0.7 2 1 1 1 | 10 | 191.98/288.96 | 57.346 | 1.0181 |  |
| 0.7 0.75 0.35 0.15 0.33 0.3 0.7 2 1 1 1 | 10 | 192.64/290.16 | 57.593 | 1.0249 |  |
| 0.7 0.75 0.3 0.2 0.33 0.3 0.7 2 1 1 1 | 10 | 196.45/297.47 | 58.182 | 1.0201 | schematic: CLK->Z 196.5 ps > target 194.07 ps at typ |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.7 2 1 1 1 | 10 | 192.49/290.52 | 56.79 | 1.0234 | schematic: CLK->Z 290.5 ps > target 290.34 ps at slow |
| 0.75 0.75 0.3 0.15 0.38 0.3 0.7 2 1 1 1 | 10 | 189.67/284.75 | 57.716 | 1.013 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.7 2 1 1 1 | 10 | 190.87/287.26 | 57.251 | 1.0183 |  |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.7 2 1 1 1 | 10 | 193.18/291.8 | 57.036 | 1.0301 | schematic: CLK->Z 291.8 ps > target 290.34 ps at slow |
| 0.7 0.75 0.35 0.15 0.38 0.3 0.7 2 1 1 1 | 10 | 191.53/288.47 | 57.498 | 1.0255 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.7 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.35 0.75 0.3 0.15 0.38 0.3 0.7 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.7 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.75 0.3 0.2 0.38 0.3 0.7 2 1 1 1 | 10 | 197.22/299.32 | 57.656 | 1.0249 | schematic: CLK->Z 197.2 ps > target 194.07 ps at typ |
| 0.7 0.75 0.3 0.2 0.38 0.3 0.7 2 1 1 1 | 10 | 195.29/295.43 | 58.109 | 1.0201 | schematic: CLK->Z 195.3 ps > target 194.07 ps at typ |
| 0.65 0.75 0.3 0.15 0.43 0.3 0.7 2 1 1 1 | 11 | 191.67/289.27 | 56.745 | 1.024 |  |
| 0.7 0.75 0.3 0.15 0.43 0.3 0.7 2 1 1 1 | 11 | 190.13/286.14 | 57.209 | 1.0186 |  |
| 0.7 0.75 0.3 0.15 0.33 0.3 0.75 2 1 1 1 | 10 | 189.2/284.63 | 57.733 | 1.0189 |  |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 189.8/286.33 | 57.181 | 1.0242 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 188.09/282.94 | 57.642 | 1.0191 |  |
| 0.7 0.75 0.3 0.15 0.38 0.35 0.65 2 1 1 1 | 10 | 196.86/296.72 | 57.398 | 1.0196 | schematic: CLK->Z 196.9 ps > target 194.07 ps at typ |
| 0.7 0.75 0.3 0.15 0.33 0.35 0.7 2 1 1 1 | 10 | 194.6/293.11 | 57.882 | 1.0203 | schematic: CLK->Z 194.6 ps > target 194.07 ps at typ |
| 0.65 0.75 0.3 0.15 0.38 0.35 0.7 2 1 1 1 | 10 | 195.22/294.85 | 57.322 | 1.0255 | schematic: CLK->Z 195.2 ps > target 194.07 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.35 0.7 2 1 1 1 | 10 | 193.45/291.36 | 57.783 | 1.0204 | schematic: CLK->Z 291.4 ps > target 290.34 ps at slow |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.45 3 1 1 1 | 12 | 200.94/304.38 | 58.684 | 1.024 | schematic: CLK->Z 200.9 ps > target 194.07 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.7 3 1 1 1 | 12 | 186.39/281.1 | 61.625 | 1.0282 |  |
| 0.7 0.8 0.3 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 191.37/288.36 | 57.052 | 1.0173 |  |
| 0.7 0.8 0.3 0.15 0.33 0.3 0.7 2 1 1 1 | 10 | 189.07/284.69 | 57.531 | 1.0179 |  |
| 0.65 0.8 0.3 0.15 0.38 0.3 0.7 2 1 1 1 | 10 | 189.69/286.45 | 56.978 | 1.0233 |  |
| 0.7 0.8 0.3 0.15 0.38 0.3 0.7 2 1 1 1 | 10 | 188.0/283.07 | 57.439 | 1.0181 |  |
| 0.7 0.3 0.3 0.15 0.38 0.3 0.7 2 3 1 1 | 13 | 185.88/282.44 | 57.905 | 1.0177 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.7 2 3 1 1 | 13 | 161.29/246.88 | 63.184 | 1.0137 |  |
| 0.75 0.7 0.3 0.15 0.38 0.3 0.75 2 1 1 1 | 11 | 190.14/285.25 | 57.919 | 1.0139 |  |
| 0.7 0.7 0.3 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 191.33/287.73 | 57.455 | 1.0192 |  |
| 0.7 0.7 0.35 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 192.0/288.97 | 57.703 | 1.0265 |  |
| 0.7 0.7 0.3 0.2 0.38 0.3 0.75 2 1 1 1 | 10 | 195.82/296.06 | 58.311 | 1.021 | schematic: CLK->Z 195.8 ps > target 194.01 ps at typ |
| 0.7 0.7 0.3 0.15 0.43 0.3 0.75 2 1 1 1 | 11 | 190.56/286.55 | 57.413 | 1.0196 |  |
| 0.7 0.7 0.3 0.15 0.38 0.3 0.8 2 1 1 1 | 10 | 189.04/284.21 | 57.848 | 1.0199 |  |
| 0.7 0.7 0.3 0.15 0.38 0.35 0.75 2 1 1 1 | 10 | 193.92/291.85 | 57.984 | 1.0212 | schematic: CLK->Z 291.8 ps > target 290.26 ps at slow |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 1 1 1 1 | 9 | 223.45/337.17 | 53.155 | 1.0015 | schematic: CLK->Z 223.5 ps > target 194.01 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.6 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.38 0.3 0.7 2 1 1 1 | 10 | 189.67/284.75 | 57.716 | 1.013 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.7 2 1 1 1 | 10 | 190.87/287.26 | 57.251 | 1.0183 |  |
| 0.7 0.75 0.35 0.15 0.38 0.3 0.7 2 1 1 1 | 10 | 191.53/288.47 | 57.498 | 1.0255 |  |
| 0.7 0.75 0.3 0.2 0.38 0.3 0.7 2 1 1 1 | 10 | 195.29/295.43 | 58.109 | 1.0201 | schematic: CLK->Z 195.3 ps > target 194.01 ps at typ |
| 0.7 0.75 0.3 0.15 0.43 0.3 0.7 2 1 1 1 | 11 | 190.13/286.14 | 57.209 | 1.0186 |  |
| 0.75 0.75 0.3 0.15 0.33 0.3 0.75 2 1 1 1 | 10 | 187.84/281.86 | 58.194 | 1.0138 |  |
| 0.7 0.75 0.3 0.15 0.33 0.3 0.75 2 1 1 1 | 10 | 189.2/284.63 | 57.733 | 1.0189 |  |
| 0.7 0.75 0.35 0.15 0.33 0.3 0.75 2 1 1 1 | 10 | 189.86/285.83 | 57.981 | 1.0256 |  |
| 0.7 0.75 0.3 0.2 0.33 0.3 0.75 2 1 1 1 | 10 | 193.59/292.99 | 58.561 | 1.0209 | schematic: CLK->Z 293.0 ps > target 290.26 ps at slow |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 189.8/286.33 | 57.181 | 1.0242 |  |
| 0.75 0.75 0.3 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 186.83/280.33 | 58.106 | 1.0138 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 188.09/282.94 | 57.642 | 1.0191 |  |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 190.49/287.6 | 57.43 | 1.0308 |  |
| 0.7 0.75 0.35 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 188.75/284.15 | 57.891 | 1.0263 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.35 0.75 0.3 0.15 0.38 0.3 0.75 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.65 0.75 0.3 0.2 0.38 0.3 0.75 2 1 1 1 | 10 | 194.44/294.98 | 58.04 | 1.0256 | schematic: CLK->Z 194.4 ps > target 194.01 ps at typ |
| 0.7 0.75 0.3 0.2 0.38 0.3 0.75 2 1 1 1 | 10 | 192.44/290.97 | 58.492 | 1.0208 | schematic: CLK->Z 291.0 ps > target 290.26 ps at slow |
| 0.65 0.75 0.3 0.15 0.43 0.3 0.75 2 1 1 1 | 11 | 188.98/285.08 | 57.139 | 1.0248 |  |
| 0.7 0.75 0.3 0.15 0.43 0.3 0.75 2 1 1 1 | 11 | 187.36/281.82 | 57.603 | 1.0194 |  |
| 0.7 0.75 0.3 0.15 0.33 0.3 0.8 2 1 1 1 | 10 | 186.9/281.08 | 58.123 | 1.0197 |  |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.8 2 1 1 1 | 10 | 187.57/282.91 | 57.576 | 1.025 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.8 2 1 1 1 | 10 | 185.8/279.4 | 58.036 | 1.0198 |  |
| 0.7 0.75 0.3 0.15 0.38 0.35 0.7 2 1 1 1 | 10 | 193.45/291.36 | 57.783 | 1.0204 | schematic: CLK->Z 291.4 ps > target 290.26 ps at slow |
| 0.7 0.75 0.3 0.15 0.33 0.35 0.75 2 1 1 1 | 10 | 191.78/288.71 | 58.267 | 1.0211 |  |
| 0.65 0.75 0.3 0.15 0.38 0.35 0.75 2 1 1 1 | 10 | 192.47/290.58 | 57.711 | 1.0262 | schematic: CLK->Z 290.6 ps > target 290.26 ps at slow |
| 0.7 0.75 0.3 0.15 0.38 0.35 0.75 2 1 1 1 | 10 | 190.64/286.97 | 58.172 | 1.0211 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.5 3 1 1 1 | 12 | 196.32/296.83 | 59.26 | 1.0249 | schematic: CLK->Z 196.3 ps > target 194.01 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 3 1 1 1 | 12 | 185.2/279.3 | 62.227 | 1.0289 |  |
| 0.7 0.8 0.3 0.15 0.38 0.3 0.7 2 1 1 1 | 10 | 188.0/283.07 | 57.439 | 1.0181 |  |
| 0.7 0.8 0.3 0.15 0.33 0.3 0.75 2 1 1 1 | 10 | 186.28/280.35 | 57.918 | 1.0188 |  |
| 0.65 0.8 0.3 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 186.99/282.24 | 57.37 | 1.0241 |  |
| 0.7 0.8 0.3 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 185.23/278.74 | 57.83 | 1.0189 |  |
| 0.7 0.3 0.3 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 183.09/278.1 | 58.296 | 1.0185 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 158.45/242.42 | 63.575 | 1.0146 |  |
| 0.6 0.55 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 228.49/345.22 | 51.841 | 1.0151 | schematic: CLK->Z 228.5 ps > target 191.22 ps at typ |
| 0.6 0.55 0.3 0.15 0.38 0.3 1.0 1 1 1 1 | 9 | 216.8/327.27 | 52.39 | 1.0172 | schematic: CLK->Z 216.8 ps > target 191.22 ps at typ |
| 0.6 0.55 0.3 0.15 0.38 0.3 1.05 1 1 1 1 | 9 | 213.79/322.67 | 52.579 | 1.0179 | schematic: CLK->Z 213.8 ps > target 191.22 ps at typ |
| 0.6 0.55 0.3 0.15 0.58 0.3 1.05 1 1 1 1 | 10 | 211.28/318.89 | 52.531 | 1.0213 | schematic: CLK->Z 211.3 ps > target 191.22 ps at typ |
| 0.6 0.55 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 11 | 203.56/308.0 | 56.781 | 1.0312 | schematic: CLK->Z 203.6 ps > target 191.22 ps at typ |
| 0.6 0.55 0.3 0.15 0.38 0.3 1.0 2 1 1 1 | 11 | 200.21/303.17 | 57.982 | 1.033 | schematic: CLK->Z 200.2 ps > target 191.22 ps at typ |
| 0.6 0.65 0.3 0.15 0.58 0.3 1.05 1 1 1 1 | 10 | 203.59/307.38 | 52.908 | 1.0209 | schematic: CLK->Z 203.6 ps > target 191.22 ps at typ |
| 0.7 0.65 0.3 0.15 0.58 0.3 1.05 1 1 1 1 | 10 | 202.13/303.74 | 53.853 | 1.0089 | schematic: CLK->Z 202.1 ps > target 191.22 ps at typ |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 10 | 194.79/294.63 | 57.145 | 1.0309 | schematic: CLK->Z 194.8 ps > target 191.22 ps at typ |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.9 2 1 1 1 | 10 | 193.38/292.55 | 57.544 | 1.0316 | schematic: CLK->Z 193.4 ps > target 191.22 ps at typ |
| 0.6 0.65 0.3 0.15 0.38 0.3 1.0 2 1 1 1 | 10 | 191.34/289.61 | 58.346 | 1.0328 | schematic: CLK->Z 191.3 ps > target 191.22 ps at typ |
| 0.75 0.7 0.3 0.15 0.58 0.3 1.05 1 1 1 1 | 10 | 198.46/297.73 | 54.517 | 1.0024 | schematic: CLK->Z 198.5 ps > target 191.22 ps at typ |
| 0.7 0.7 0.3 0.15 0.58 0.3 1.05 1 1 1 1 | 10 | 198.82/298.85 | 54.042 | 1.0087 | schematic: CLK->Z 198.8 ps > target 191.22 ps at typ |
| 0.6 0.7 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 10 | 191.26/289.36 | 57.331 | 1.0308 | schematic: CLK->Z 191.3 ps > target 191.22 ps at typ |
| 0.6 0.7 0.3 0.15 0.38 0.3 0.9 2 1 1 1 | 10 | 189.84/287.25 | 57.73 | 1.0314 | schematic: CLK->Z 287.3 ps > target 286.09 ps at slow |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.65 1 1 1 1 | 9 | 240.09/364.69 | 51.901 | 1.0111 | schematic: CLK->Z 240.1 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.8 1 1 1 1 | 9 | 219.42/332.2 | 52.386 | 1.0135 | schematic: CLK->Z 219.4 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.18 0.3 0.85 1 1 1 1 | 9 | 228.97/345.36 | 54.229 | 1.0186 | schematic: CLK->Z 229.0 ps > target 191.22 ps at typ |
| 0.4 0.75 0.3 0.15 0.38 0.3 0.85 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 214.34/324.33 | 52.561 | 1.0143 | schematic: CLK->Z 214.3 ps > target 191.22 ps at typ |
| 0.8 0.75 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 211.69/317.77 | 54.445 | 0.9915 | schematic: CLK->Z 211.7 ps > target 191.22 ps at typ |
| 0.6 0.75 0.5 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 217.21/329.47 | 53.451 | 1.0319 | schematic: CLK->Z 217.2 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 1 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 1 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.35 0.38 0.3 0.85 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.6 0.75 0.3 0.15 0.58 0.3 0.85 1 1 1 1 | 10 | 212.45/321.55 | 52.508 | 1.018 | schematic: CLK->Z 212.5 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.9 1 1 1 1 | 9 | 209.92/317.48 | 52.741 | 1.015 | schematic: CLK->Z 209.9 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.58 0.3 0.95 1 1 1 1 | 10 | 204.16/308.74 | 52.894 | 1.0192 | schematic: CLK->Z 204.2 ps > target 191.22 ps at typ |
| 0.7 0.75 0.3 0.15 0.58 0.3 0.95 1 1 1 1 | 10 | 202.51/304.77 | 53.841 | 1.0072 | schematic: CLK->Z 202.5 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.18 0.3 1.0 1 1 1 1 | 9 | 216.56/326.43 | 54.65 | 1.0203 | schematic: CLK->Z 216.6 ps > target 191.22 ps at typ |
| 0.4 0.75 0.3 0.15 0.38 0.3 1.0 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.0 1 1 1 1 | 9 | 202.61/306.26 | 53.112 | 1.0165 | schematic: CLK->Z 202.6 ps > target 191.22 ps at typ |
| 0.8 0.75 0.3 0.15 0.38 0.3 1.0 1 1 1 1 | 9 | 199.55/299.01 | 54.986 | 0.9938 | schematic: CLK->Z 199.5 ps > target 191.22 ps at typ |
| 0.6 0.75 0.5 0.15 0.38 0.3 1.0 1 1 1 1 | 9 | 205.47/311.39 | 54.016 | 1.0342 | schematic: CLK->Z 205.5 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.0 1 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.3 0.75 0.3 0.15 0.38 0.3 1.0 1 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.0 1 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.35 0.38 0.3 1.0 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.6 0.75 0.3 0.15 0.58 0.3 1.0 1 1 1 1 | 10 | 200.74/303.49 | 53.091 | 1.0198 | schematic: CLK->Z 200.7 ps > target 191.22 ps at typ |
| 0.75 0.75 0.3 0.15 0.58 0.3 1.0 1 1 1 1 | 10 | 198.61/298.18 | 54.511 | 1.0016 | schematic: CLK->Z 198.6 ps > target 191.22 ps at typ |
| 0.7 0.75 0.3 0.15 0.58 0.3 1.0 1 1 1 1 | 10 | 199.01/299.38 | 54.036 | 1.0078 | schematic: CLK->Z 199.0 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.18 0.3 1.05 1 1 1 1 | 9 | 213.36/321.58 | 54.805 | 1.0209 | schematic: CLK->Z 213.4 ps > target 191.22 ps at typ |
| 0.4 0.75 0.3 0.15 0.38 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.05 1 1 1 1 | 9 | 199.58/301.63 | 53.302 | 1.0171 | schematic: CLK->Z 199.6 ps > target 191.22 ps at typ |
| 0.8 0.75 0.3 0.15 0.38 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.75 0.5 0.15 0.38 0.3 1.05 1 1 1 1 | 9 | 202.43/306.76 | 54.21 | 1.0349 | schematic: CLK->Z 202.4 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.05 1 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.6 0.75 0.3 0.35 0.38 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.6 0.75 0.3 0.15 0.48 0.3 1.05 1 1 1 1 | 10 | 198.22/299.6 | 53.241 | 1.0187 | schematic: CLK->Z 198.2 ps > target 191.22 ps at typ |
| 0.7 0.75 0.3 0.15 0.48 0.3 1.05 1 1 1 1 | 10 | 196.25/295.11 | 54.179 | 1.0071 | schematic: CLK->Z 196.3 ps > target 191.22 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.3 1.05 1 1 1 1 | 10 | 195.56/293.47 | 54.671 | 1.0018 | schematic: CLK->Z 195.6 ps > target 191.22 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.3 1.05 1 1 1 1 | 10 | 196.02/294.76 | 54.197 | 1.0079 | schematic: CLK->Z 196.0 ps > target 191.22 ps at typ |
| 0.4 0.75 0.3 0.15 0.58 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.5 0.75 0.3 0.15 0.58 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.3 0.15 0.58 0.3 1.05 1 1 1 1 | 10 | 196.63/296.4 | 53.759 | 1.0145 | schematic: CLK->Z 196.6 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.58 0.3 1.05 1 1 1 1 | 10 | 197.71/298.86 | 53.289 | 1.0204 | schematic: CLK->Z 197.7 ps > target 191.22 ps at typ |
| 0.75 0.75 0.3 0.15 0.58 0.3 1.05 1 1 1 1 | 10 | 195.47/293.35 | 54.707 | 1.0022 | schematic: CLK->Z 195.5 ps > target 191.22 ps at typ |
| 0.7 0.75 0.3 0.15 0.58 0.3 1.05 1 1 1 1 | 10 | 195.91/294.61 | 54.232 | 1.0084 | schematic: CLK->Z 195.9 ps > target 191.22 ps at typ |
| 0.8 0.75 0.3 0.15 0.58 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.35 0.15 0.58 0.3 1.05 1 1 1 1 | 10 | 196.11/294.52 | 54.947 | 1.0125 | schematic: CLK->Z 196.1 ps > target 191.22 ps at typ |
| 0.7 0.75 0.35 0.15 0.58 0.3 1.05 1 1 1 1 | 10 | 196.57/295.83 | 54.471 | 1.0178 | schematic: CLK->Z 196.6 ps > target 191.22 ps at typ |
| 0.6 0.75 0.4 0.15 0.58 0.3 1.05 1 1 1 1 | 10 | 199.16/301.51 | 53.754 | 1.0335 | schematic: CLK->Z 199.2 ps > target 191.22 ps at typ |
| 0.7 0.75 0.4 0.15 0.58 0.3 1.05 1 1 1 1 | 10 | 197.21/297.01 | 54.703 | 1.0247 | schematic: CLK->Z 197.2 ps > target 191.22 ps at typ |
| 0.6 0.75 0.5 0.15 0.58 0.3 1.05 1 1 1 1 | 10 | 200.56/304.03 | 54.198 | 1.0413 | schematic: CLK->Z 200.6 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.58 0.3 1.05 1 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 0.3 0.15 0.58 0.3 1.05 1 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.7 0.75 0.3 0.15 0.58 0.3 1.05 1 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 0.3 0.2 0.58 0.3 1.05 1 1 1 1 | 10 | 200.0/300.97 | 55.687 | 1.0054 | schematic: CLK->Z 200.0 ps > target 191.22 ps at typ |
| 0.7 0.75 0.3 0.2 0.58 0.3 1.05 1 1 1 1 | 10 | 200.64/302.61 | 55.216 | 1.0111 | schematic: CLK->Z 200.6 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.25 0.58 0.3 1.05 1 1 1 1 | 10 | 208.5/317.13 | 55.3 | 1.0242 | schematic: CLK->Z 208.5 ps > target 191.22 ps at typ |
| 0.7 0.75 0.3 0.25 0.58 0.3 1.05 1 1 1 1 | 10 | 205.55/310.77 | 56.221 | 1.0138 | schematic: CLK->Z 205.5 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.35 0.58 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.05 1 1 1 1 | 10 | 195.47/293.36 | 54.758 | 1.0028 | schematic: CLK->Z 195.5 ps > target 191.22 ps at typ |
| 0.7 0.75 0.3 0.15 0.63 0.3 1.05 1 1 1 1 | 10 | 195.89/294.59 | 54.282 | 1.0091 | schematic: CLK->Z 195.9 ps > target 191.22 ps at typ |
| 0.75 0.75 0.3 0.15 0.58 0.3 1.1 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.58 0.3 1.1 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.75 0.3 0.15 0.58 0.3 1.15 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.58 0.3 1.15 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.58 0.35 1.05 1 1 1 1 | 10 | 196.8/295.44 | 54.979 | 1.0039 | schematic: CLK->Z 196.8 ps > target 191.22 ps at typ |
| 0.7 0.75 0.3 0.15 0.58 0.35 1.05 1 1 1 1 | 10 | 197.29/296.79 | 54.504 | 1.01 | schematic: CLK->Z 197.3 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.58 0.4 1.05 1 1 1 1 | 10 | 200.77/303.68 | 53.832 | 1.0234 | schematic: CLK->Z 200.8 ps > target 191.22 ps at typ |
| 0.7 0.75 0.3 0.15 0.58 0.4 1.05 1 1 1 1 | 10 | 198.66/298.95 | 54.775 | 1.0116 | schematic: CLK->Z 198.7 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.5 0.85 1 1 1 1 | 9 | 221.03/334.9 | 53.683 | 1.0209 | schematic: CLK->Z 221.0 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.5 1.0 1 1 1 1 | 9 | 208.98/316.36 | 54.222 | 1.0226 | schematic: CLK->Z 209.0 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.5 1.05 1 1 1 1 | 9 | 205.87/311.59 | 54.408 | 1.0231 | schematic: CLK->Z 205.9 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.58 0.5 1.05 1 1 1 1 | 10 | 203.78/308.45 | 54.367 | 1.026 | schematic: CLK->Z 203.8 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.6 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.3 0.75 0.3 0.15 0.38 0.6 1.2 1 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.5 2 1 1 1 | 10 | 212.76/323.56 | 54.815 | 1.0252 | schematic: CLK->Z 212.8 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 197.85/299.77 | 55.945 | 1.0277 | schematic: CLK->Z 197.9 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 192.04/290.7 | 56.726 | 1.0293 | schematic: CLK->Z 192.0 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.8 2 1 1 1 | 10 | 189.9/287.42 | 57.121 | 1.03 | schematic: CLK->Z 287.4 ps > target 286.09 ps at slow |
| 0.6 0.75 0.3 0.15 0.18 0.3 0.85 2 1 1 1 | 10 | 202.09/305.61 | 58.915 | 1.0313 | schematic: CLK->Z 202.1 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.28 0.3 0.85 2 1 1 1 | 10 | 191.61/290.12 | 57.799 | 1.0299 | schematic: CLK->Z 191.6 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.33 0.3 0.85 2 1 1 1 | 10 | 189.51/286.88 | 57.615 | 1.0304 | schematic: CLK->Z 286.9 ps > target 286.09 ps at slow |
| 0.4 0.75 0.3 0.15 0.38 0.3 0.85 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.55 0.75 0.3 0.15 0.38 0.3 0.85 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.5 0.75 0.3 0.15 0.38 0.3 0.85 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 10 | 185.74/280.13 | 57.973 | 1.0257 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 10 | 188.15/284.78 | 57.519 | 1.0307 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 10 | 183.9/276.49 | 58.432 | 1.0205 |  |
| 0.8 0.75 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 11 | 181.47/271.48 | 59.362 | 1.0101 |  |
| 0.6 0.75 0.35 0.15 0.38 0.3 0.85 2 1 1 1 | 10 | 188.88/286.12 | 57.77 | 1.0367 | schematic: CLK->Z 286.1 ps > target 286.09 ps at slow |
| 0.6 0.75 0.4 0.15 0.38 0.3 0.85 2 1 1 1 | 10 | 189.59/287.43 | 58.015 | 1.0412 | schematic: CLK->Z 287.4 ps > target 286.09 ps at slow |
| 0.6 0.75 0.5 0.15 0.38 0.3 0.85 2 1 1 1 | 10 | 190.97/289.94 | 58.487 | 1.0477 | schematic: CLK->Z 289.9 ps > target 286.09 ps at slow |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.3 0.75 0.3 0.15 0.38 0.3 0.85 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.2 0.38 0.3 0.85 2 1 1 1 | 10 | 193.03/293.98 | 58.375 | 1.0317 | schematic: CLK->Z 193.0 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.25 0.38 0.3 0.85 2 1 1 1 | 10 | 198.53/303.93 | 59.304 | 1.033 | schematic: CLK->Z 198.5 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.35 0.38 0.3 0.85 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.6 0.75 0.3 0.15 0.43 0.3 0.85 2 1 1 1 | 11 | 187.24/283.37 | 57.476 | 1.0313 |  |
| 0.6 0.75 0.3 0.15 0.48 0.3 0.85 2 1 1 1 | 11 | 186.61/282.4 | 57.469 | 1.0317 |  |
| 0.6 0.75 0.3 0.15 0.58 0.3 0.85 2 1 1 1 | 11 | 185.92/281.33 | 57.522 | 1.0326 |  |
| 0.6 0.75 0.3 0.15 0.28 0.3 0.9 2 1 1 1 | 10 | 190.16/287.98 | 58.194 | 1.0305 | schematic: CLK->Z 288.0 ps > target 286.09 ps at slow |
| 0.6 0.75 0.3 0.15 0.33 0.3 0.9 2 1 1 1 | 10 | 188.07/284.76 | 58.012 | 1.031 |  |
| 0.55 0.75 0.3 0.15 0.38 0.3 0.9 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.5 0.75 0.3 0.15 0.38 0.3 0.9 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.9 2 1 1 1 | 10 | 184.23/277.86 | 58.371 | 1.0263 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.9 2 1 1 1 | 10 | 186.72/282.66 | 57.918 | 1.0313 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.9 2 1 1 1 | 10 | 182.31/274.1 | 58.83 | 1.0212 |  |
| 0.6 0.75 0.35 0.15 0.38 0.3 0.9 2 1 1 1 | 10 | 187.45/284.0 | 58.171 | 1.0373 |  |
| 0.6 0.75 0.4 0.15 0.38 0.3 0.9 2 1 1 1 | 10 | 188.15/285.3 | 58.418 | 1.0418 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.9 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.3 0.75 0.3 0.15 0.38 0.3 0.9 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.9 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.2 0.38 0.3 0.9 2 1 1 1 | 10 | 191.55/291.77 | 58.77 | 1.0324 | schematic: CLK->Z 191.6 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.25 0.38 0.3 0.9 2 1 1 1 | 10 | 196.99/301.63 | 59.692 | 1.0336 | schematic: CLK->Z 197.0 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.43 0.3 0.9 2 1 1 1 | 11 | 185.81/281.24 | 57.877 | 1.0319 |  |
| 0.6 0.75 0.3 0.15 0.48 0.3 0.9 2 1 1 1 | 11 | 185.19/280.28 | 57.871 | 1.0323 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.95 2 1 1 1 | 10 | 185.56/280.96 | 58.319 | 1.032 |  |
| 0.6 0.75 0.3 0.15 0.18 0.3 1.0 2 1 1 1 | 10 | 198.36/300.28 | 60.067 | 1.033 | schematic: CLK->Z 198.4 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.28 0.3 1.0 2 1 1 1 | 10 | 188.05/284.95 | 58.989 | 1.0318 |  |
| 0.4 0.75 0.3 0.15 0.38 0.3 1.0 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.5 0.75 0.3 0.15 0.38 0.3 1.0 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.0 2 1 1 1 | 10 | 184.63/279.63 | 58.721 | 1.0326 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 1.0 2 1 1 1 | 10 | 179.91/270.55 | 59.631 | 1.0226 |  |
| 0.8 0.75 0.3 0.15 0.38 0.3 1.0 2 1 1 1 | 11 | 177.12/264.93 | 60.56 | 1.0123 |  |
| 0.6 0.75 0.4 0.15 0.38 0.3 1.0 2 1 1 1 | 10 | 186.06/282.26 | 59.227 | 1.0431 |  |
| 0.6 0.75 0.5 0.15 0.38 0.3 1.0 2 1 1 1 | 10 | 187.42/284.76 | 59.71 | 1.0496 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.0 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.3 0.75 0.3 0.15 0.38 0.3 1.0 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.0 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.25 0.38 0.3 1.0 2 1 1 1 | 10 | 194.72/298.33 | 60.478 | 1.0347 | schematic: CLK->Z 194.7 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.35 0.38 0.3 1.0 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.6 0.75 0.3 0.15 0.48 0.3 1.0 2 1 1 1 | 11 | 183.09/277.23 | 58.678 | 1.0334 |  |
| 0.6 0.75 0.3 0.15 0.58 0.3 1.0 2 1 1 1 | 11 | 182.37/276.12 | 58.735 | 1.0342 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.05 2 1 1 1 | 10 | 183.89/278.6 | 59.124 | 1.0331 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.1 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.2 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.75 0.3 0.15 0.38 0.35 0.85 2 1 1 1 | 10 | 190.9/289.16 | 58.045 | 1.0324 | schematic: CLK->Z 289.2 ps > target 286.09 ps at slow |
| 0.6 0.75 0.3 0.15 0.38 0.35 0.9 2 1 1 1 | 10 | 189.44/286.98 | 58.443 | 1.033 | schematic: CLK->Z 287.0 ps > target 286.09 ps at slow |
| 0.6 0.75 0.3 0.15 0.38 0.4 0.85 2 1 1 1 | 10 | 193.63/293.51 | 58.567 | 1.0341 | schematic: CLK->Z 193.6 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.4 0.9 2 1 1 1 | 10 | 192.13/291.27 | 58.963 | 1.0346 | schematic: CLK->Z 192.1 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.4 1.0 2 1 1 1 | 10 | 189.91/288.04 | 59.76 | 1.0357 | schematic: CLK->Z 288.0 ps > target 286.09 ps at slow |
| 0.6 0.75 0.3 0.15 0.38 0.5 0.85 2 1 1 1 | 10 | 199.06/302.13 | 59.601 | 1.037 | schematic: CLK->Z 199.1 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.5 1.0 2 1 1 1 | 10 | 195.15/296.36 | 60.789 | 1.0382 | schematic: CLK->Z 195.1 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.55 3 1 1 1 | 12 | 197.88/300.8 | 58.929 | 1.0355 | schematic: CLK->Z 197.9 ps > target 191.22 ps at typ |
| 0.3 0.75 0.3 0.15 0.38 0.3 0.55 3 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 3 1 1 1 | 12 | 195.39/296.85 | 59.519 | 1.0362 | schematic: CLK->Z 195.4 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.65 3 1 1 1 | 12 | 193.52/293.96 | 60.114 | 1.0369 | schematic: CLK->Z 193.5 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 3 1 1 1 | 12 | 190.13/289.08 | 62.526 | 1.0392 | schematic: CLK->Z 289.1 ps > target 286.09 ps at slow |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 3 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.9 3 1 1 1 | 12 | 189.95/288.96 | 63.135 | 1.0397 | schematic: CLK->Z 289.0 ps > target 286.09 ps at slow |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.0 3 1 1 1 | 12 | 190.12/289.55 | 64.358 | 1.0407 | schematic: CLK->Z 289.5 ps > target 286.09 ps at slow |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.4 4 1 1 1 | 13 | 207.82/317.73 | 60.324 | 1.0391 | schematic: CLK->Z 207.8 ps > target 191.22 ps at typ |
| 0.3 0.75 0.3 0.15 0.38 0.3 0.4 4 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 4 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.35 5 1 1 1 | 14 | 213.51/327.73 | 62.484 | 1.0427 | schematic: CLK->Z 213.5 ps > target 191.22 ps at typ |
| 0.3 0.75 0.3 0.15 0.38 0.3 0.35 5 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 5 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.3 6 1 1 1 | 15 | 220.89/340.79 | 64.247 | 1.0454 | schematic: CLK->Z 220.9 ps > target 191.22 ps at typ |
| 0.3 0.75 0.3 0.15 0.38 0.3 0.3 6 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 6 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.75 0.8 0.3 0.15 0.58 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.8 0.3 0.15 0.58 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.8 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 10 | 185.4/280.77 | 57.708 | 1.0305 |  |
| 0.6 0.8 0.3 0.15 0.38 0.3 0.9 2 1 1 1 | 10 | 183.96/278.63 | 58.107 | 1.0312 |  |
| 0.6 0.85 0.3 0.15 0.58 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.85 0.3 0.15 0.58 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.85 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 10 | 182.93/277.22 | 57.898 | 1.0304 |  |
| 0.6 0.85 0.3 0.15 0.38 0.3 0.9 2 1 1 1 | 10 | 181.48/275.06 | 58.298 | 1.0311 |  |
| 0.6 0.85 0.3 0.15 0.38 0.3 1.0 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.95 0.3 0.15 0.38 0.3 0.85 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.6 0.95 0.3 0.15 0.38 0.3 1.0 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.95 0.3 0.15 0.38 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.95 0.3 0.15 0.58 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.95 0.3 0.15 0.38 0.3 0.85 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.6 0.95 0.3 0.15 0.38 0.3 1.0 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.3 0.3 0.15 0.38 0.3 1.0 1 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.6 0.3 0.3 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.3 0.3 0.3 0.15 0.38 0.6 1.2 1 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.85 2 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.3 0.3 0.3 0.15 0.38 0.3 0.85 2 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.9 2 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.6 0.3 0.3 0.15 0.38 0.3 1.0 2 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.55 3 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.3 0.3 0.3 0.15 0.38 0.3 0.55 3 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.4 4 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.3 0.3 0.3 0.15 0.38 0.3 0.4 4 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.35 5 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.3 0.3 0.3 0.15 0.38 0.3 0.35 5 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.3 6 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.3 0.3 0.3 0.15 0.38 0.3 0.3 6 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 1 3 1 1 | 12 | 188.32/289.65 | 58.471 | 1.0083 | schematic: data->Z 196.9 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 1 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.0 1 3 1 1 | 12 | 176.45/271.33 | 59.022 | 1.0107 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 159.91/246.21 | 63.426 | 1.0266 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 2 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 158.39/243.91 | 63.826 | 1.0273 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 156.1/240.52 | 64.631 | 1.0288 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 3 3 1 1 | 14 | 159.73/246.79 | 68.466 | 1.0365 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 3 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 4 3 1 1 | 15 | 165.89/257.27 | 73.541 | 1.0428 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 4 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 5 3 1 1 | 16 | 174.35/271.28 | 78.707 | 1.0471 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 5 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 6 3 1 1 | 17 | 183.86/286.84 | 84.029 | 1.0505 | schematic: data->Z 192.4 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 6 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.3 0.3 0.15 0.38 0.6 1.2 1 5 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.3 0.3 0.3 0.15 0.38 0.6 1.2 1 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.85 2 5 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.3 0.3 0.3 0.15 0.38 0.3 0.85 2 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.55 3 5 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.3 0.3 0.3 0.15 0.38 0.3 0.55 3 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.4 4 5 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.3 0.3 0.3 0.15 0.38 0.3 0.4 4 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.35 5 5 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.3 0.3 0.3 0.15 0.38 0.3 0.35 5 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.3 6 5 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.3 0.3 0.3 0.15 0.38 0.3 0.3 6 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 1 5 1 1 | 14 | 181.9/281.55 | 64.343 | 1.0033 | schematic: data->Z 193.9 ps > target 191.22 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 1 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 2 5 1 1 | 15 | 153.01/237.3 | 69.306 | 1.023 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 2 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 3 5 1 1 | 16 | 152.39/237.1 | 74.345 | 1.0339 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 3 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 4 5 1 1 | 17 | 158.11/246.78 | 79.42 | 1.041 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 4 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 5 5 1 1 | 18 | 166.11/259.98 | 84.566 | 1.0459 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 5 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 6 5 1 1 | 19 | 175.14/274.7 | 89.854 | 1.0496 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 6 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.55 0.3 0.15 0.38 0.3 0.75 2 1 1 1 | 11 | 204.14/307.31 | 56.908 | 1.0196 | schematic: CLK->Z 204.1 ps > target 189.33 ps at typ |
| 0.6 0.55 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 11 | 203.56/308.0 | 56.781 | 1.0312 | schematic: CLK->Z 203.6 ps > target 189.33 ps at typ |
| 0.8 0.55 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 11 | 198.32/297.36 | 58.628 | 1.0105 | schematic: CLK->Z 198.3 ps > target 189.33 ps at typ |
| 0.7 0.65 0.3 0.15 0.38 0.3 0.75 2 1 1 1 | 11 | 195.01/293.26 | 57.27 | 1.0193 | schematic: CLK->Z 195.0 ps > target 189.33 ps at typ |
| 0.7 0.65 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 11 | 190.84/286.88 | 58.059 | 1.0208 | schematic: CLK->Z 190.8 ps > target 189.33 ps at typ |
| 0.8 0.65 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 11 | 188.72/282.43 | 58.99 | 1.0103 |  |
| 0.7 0.7 0.3 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 191.33/287.73 | 57.455 | 1.0192 | schematic: CLK->Z 191.3 ps > target 189.33 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 1 1 1 1 | 9 | 223.45/337.17 | 53.155 | 1.0015 | schematic: CLK->Z 223.5 ps > target 189.33 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 1 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 214.34/324.33 | 52.561 | 1.0143 | schematic: CLK->Z 214.3 ps > target 189.33 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 212.38/319.91 | 53.496 | 1.0031 | schematic: CLK->Z 212.4 ps > target 189.33 ps at typ |
| 0.8 0.75 0.3 0.15 0.38 0.3 0.85 1 1 1 1 | 9 | 211.69/317.77 | 54.445 | 0.9915 | schematic: CLK->Z 211.7 ps > target 189.33 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.6 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.38 0.6 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.75 0.3 0.15 0.38 0.6 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.35 0.75 0.3 0.15 0.38 0.6 1.2 1 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.55 2 1 1 1 | 10 | 203.34/307.05 | 56.107 | 1.0157 | schematic: CLK->Z 203.3 ps > target 189.33 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 197.85/299.77 | 55.945 | 1.0277 | schematic: CLK->Z 197.9 ps > target 189.33 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 194.23/292.54 | 56.864 | 1.0174 | schematic: CLK->Z 194.2 ps > target 189.33 ps at typ |
| 0.8 0.75 0.3 0.15 0.38 0.3 0.65 2 1 1 1 | 11 | 192.28/288.34 | 57.799 | 1.0067 | schematic: CLK->Z 192.3 ps > target 189.33 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.7 2 1 1 1 | 10 | 190.87/287.26 | 57.251 | 1.0183 | schematic: CLK->Z 190.9 ps > target 189.33 ps at typ |
| 0.7 0.75 0.3 0.15 0.18 0.3 0.75 2 1 1 1 | 10 | 199.57/299.83 | 58.973 | 1.0217 | schematic: CLK->Z 199.6 ps > target 189.33 ps at typ |
| 0.7 0.75 0.3 0.15 0.28 0.3 0.75 2 1 1 1 | 10 | 190.93/287.25 | 57.909 | 1.0189 | schematic: CLK->Z 190.9 ps > target 189.33 ps at typ |
| 0.7 0.75 0.3 0.15 0.33 0.3 0.75 2 1 1 1 | 10 | 189.2/284.63 | 57.733 | 1.0189 | schematic: CLK->Z 284.6 ps > target 283.26 ps at slow |
| 0.5 0.75 0.3 0.15 0.38 0.3 0.75 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 189.8/286.33 | 57.181 | 1.0242 | schematic: CLK->Z 189.8 ps > target 189.33 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 192.04/290.7 | 56.726 | 1.0293 | schematic: CLK->Z 192.0 ps > target 189.33 ps at typ |
| 0.75 0.75 0.3 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 186.83/280.33 | 58.106 | 1.0138 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 188.09/282.94 | 57.642 | 1.0191 |  |
| 0.8 0.75 0.3 0.15 0.38 0.3 0.75 2 1 1 1 | 11 | 185.91/278.33 | 58.574 | 1.0084 |  |
| 0.9 0.75 0.3 0.15 0.38 0.3 0.75 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.7 0.75 0.35 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 188.75/284.15 | 57.891 | 1.0263 | schematic: CLK->Z 284.1 ps > target 283.26 ps at slow |
| 0.7 0.75 0.4 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 189.4/285.33 | 58.134 | 1.032 | schematic: CLK->Z 189.4 ps > target 189.33 ps at typ |
| 0.7 0.75 0.5 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 190.64/287.59 | 58.602 | 1.04 | schematic: CLK->Z 190.6 ps > target 189.33 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.35 0.75 0.3 0.15 0.38 0.3 0.75 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.75 0.3 0.2 0.38 0.3 0.75 2 1 1 1 | 10 | 192.44/290.97 | 58.492 | 1.0208 | schematic: CLK->Z 192.4 ps > target 189.33 ps at typ |
| 0.7 0.75 0.3 0.25 0.38 0.3 0.75 2 1 1 1 | 10 | 197.27/299.56 | 59.409 | 1.023 | schematic: CLK->Z 197.3 ps > target 189.33 ps at typ |
| 0.7 0.75 0.3 0.35 0.38 0.3 0.75 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.7 0.75 0.3 0.15 0.43 0.3 0.75 2 1 1 1 | 11 | 187.36/281.82 | 57.603 | 1.0194 |  |
| 0.7 0.75 0.3 0.15 0.48 0.3 0.75 2 1 1 1 | 11 | 186.88/281.08 | 57.598 | 1.0197 |  |
| 0.7 0.75 0.3 0.15 0.58 0.3 0.75 2 1 1 1 | 11 | 186.38/280.32 | 57.654 | 1.0204 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.8 2 1 1 1 | 10 | 185.8/279.4 | 58.036 | 1.0198 |  |
| 0.6 0.75 0.3 0.15 0.18 0.3 0.85 2 1 1 1 | 10 | 202.09/305.61 | 58.915 | 1.0313 | schematic: CLK->Z 202.1 ps > target 189.33 ps at typ |
| 0.8 0.75 0.3 0.15 0.18 0.3 0.85 2 1 1 1 | 10 | 190.97/285.45 | 60.564 | 1.0146 | schematic: CLK->Z 191.0 ps > target 189.33 ps at typ |
| 0.7 0.75 0.3 0.15 0.28 0.3 0.85 2 1 1 1 | 10 | 186.69/280.76 | 58.685 | 1.0204 |  |
| 0.8 0.75 0.3 0.15 0.28 0.3 0.85 2 1 1 1 | 10 | 183.82/275.06 | 59.598 | 1.0107 |  |
| 0.4 0.75 0.3 0.15 0.38 0.3 0.85 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 10 | 188.15/284.78 | 57.519 | 1.0307 | schematic: CLK->Z 284.8 ps > target 283.26 ps at slow |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 10 | 183.9/276.49 | 58.432 | 1.0205 |  |
| 0.8 0.75 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 11 | 181.47/271.48 | 59.362 | 1.0101 |  |
| 0.9 0.75 0.3 0.15 0.38 0.3 0.85 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.7 0.75 0.4 0.15 0.38 0.3 0.85 2 1 1 1 | 10 | 185.19/278.87 | 58.931 | 1.0334 |  |
| 0.8 0.75 0.4 0.15 0.38 0.3 0.85 2 1 1 1 | 11 | 182.65/273.66 | 59.862 | 1.0253 |  |
| 0.6 0.75 0.5 0.15 0.38 0.3 0.85 2 1 1 1 | 10 | 190.97/289.94 | 58.487 | 1.0477 | schematic: CLK->Z 191.0 ps > target 189.33 ps at typ |
| 0.8 0.75 0.5 0.15 0.38 0.3 0.85 2 1 1 1 | 11 | 183.78/275.73 | 60.341 | 1.035 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.85 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.8 0.75 0.3 0.15 0.38 0.3 0.85 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.35 0.75 0.3 0.15 0.38 0.3 0.85 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.3 0.75 0.3 0.15 0.38 0.3 0.85 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.4 0.75 0.3 0.15 0.38 0.3 0.85 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.85 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.8 0.75 0.3 0.15 0.38 0.3 0.85 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.75 0.3 0.25 0.38 0.3 0.85 2 1 1 1 | 10 | 192.79/292.66 | 60.17 | 1.0243 | schematic: CLK->Z 192.8 ps > target 189.33 ps at typ |
| 0.8 0.75 0.3 0.25 0.38 0.3 0.85 2 1 1 1 | 11 | 189.36/285.69 | 61.07 | 1.0153 | schematic: CLK->Z 189.4 ps > target 189.33 ps at typ |
| 0.6 0.75 0.3 0.35 0.38 0.3 0.85 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.8 0.75 0.3 0.35 0.38 0.3 0.85 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.7 0.75 0.3 0.15 0.48 0.3 0.85 2 1 1 1 | 11 | 182.68/274.64 | 58.396 | 1.0211 |  |
| 0.8 0.75 0.3 0.15 0.48 0.3 0.85 2 1 1 1 | 11 | 180.47/269.96 | 59.335 | 1.0101 |  |
| 0.6 0.75 0.3 0.15 0.58 0.3 0.85 2 1 1 1 | 11 | 185.92/281.33 | 57.522 | 1.0326 |  |
| 0.8 0.75 0.3 0.15 0.58 0.3 0.85 2 1 1 1 | 11 | 180.07/269.35 | 59.401 | 1.0103 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.95 2 1 1 1 | 10 | 181.0/272.15 | 59.23 | 1.0219 |  |
| 0.8 0.75 0.3 0.15 0.38 0.3 0.95 2 1 1 1 | 11 | 178.33/266.73 | 60.159 | 1.0116 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 1.05 2 1 1 1 | 10 | 183.89/278.6 | 59.124 | 1.0331 |  |
| 0.8 0.75 0.3 0.15 0.38 0.3 1.05 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.38 0.35 0.75 2 1 1 1 | 10 | 190.64/286.97 | 58.172 | 1.0211 | schematic: CLK->Z 190.6 ps > target 189.33 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.4 0.75 2 1 1 1 | 10 | 193.16/290.96 | 58.697 | 1.023 | schematic: CLK->Z 193.2 ps > target 189.33 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.4 0.85 2 1 1 1 | 10 | 188.8/284.27 | 59.481 | 1.0243 | schematic: CLK->Z 284.3 ps > target 283.26 ps at slow |
| 0.8 0.75 0.3 0.15 0.38 0.4 0.85 2 1 1 1 | 11 | 185.95/278.57 | 60.412 | 1.0141 |  |
| 0.7 0.75 0.3 0.15 0.38 0.5 0.75 2 1 1 1 | 10 | 198.15/298.89 | 59.737 | 1.0265 | schematic: CLK->Z 198.2 ps > target 189.33 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.5 0.85 2 1 1 1 | 10 | 199.06/302.13 | 59.601 | 1.037 | schematic: CLK->Z 199.1 ps > target 189.33 ps at typ |
| 0.8 0.75 0.3 0.15 0.38 0.5 0.85 2 1 1 1 | 11 | 190.38/285.58 | 61.45 | 1.0177 | schematic: CLK->Z 190.4 ps > target 189.33 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.5 3 1 1 1 | 12 | 196.32/296.83 | 59.26 | 1.0249 | schematic: CLK->Z 196.3 ps > target 189.33 ps at typ |
| 0.35 0.75 0.3 0.15 0.38 0.3 0.5 3 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.55 3 1 1 1 | 12 | 197.88/300.8 | 58.929 | 1.0355 | schematic: CLK->Z 197.9 ps > target 189.33 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.55 3 1 1 1 | 12 | 192.78/291.13 | 59.843 | 1.0258 | schematic: CLK->Z 192.8 ps > target 189.33 ps at typ |
| 0.8 0.75 0.3 0.15 0.38 0.3 0.55 3 1 1 1 | 12 | 189.75/285.14 | 60.776 | 1.0158 | schematic: CLK->Z 189.7 ps > target 189.33 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 3 1 1 1 | 12 | 185.2/279.3 | 62.227 | 1.0289 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 3 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 3 1 1 1 | 12 | 190.13/289.08 | 62.526 | 1.0392 | schematic: CLK->Z 190.1 ps > target 189.33 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.85 3 1 1 1 | 12 | 183.73/277.2 | 63.438 | 1.0302 |  |
| 0.8 0.75 0.3 0.15 0.38 0.3 0.85 3 1 1 1 | 12 | 179.68/269.5 | 64.373 | 1.021 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.4 4 1 1 1 | 13 | 201.86/306.65 | 61.239 | 1.03 | schematic: CLK->Z 201.9 ps > target 189.33 ps at typ |
| 0.35 0.75 0.3 0.15 0.38 0.3 0.4 4 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 4 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.3 5 1 1 1 | 14 | 211.91/324.79 | 62.426 | 1.0333 | schematic: CLK->Z 211.9 ps > target 189.33 ps at typ |
| 0.35 0.75 0.3 0.15 0.38 0.3 0.3 5 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 5 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.3 6 1 1 1 | 15 | 212.8/326.22 | 65.157 | 1.0372 | schematic: CLK->Z 212.8 ps > target 189.33 ps at typ |
| 0.35 0.75 0.3 0.15 0.38 0.3 0.3 6 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 6 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.8 0.3 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 185.23/278.74 | 57.83 | 1.0189 |  |
| 0.7 0.85 0.3 0.15 0.38 0.3 0.75 2 1 1 1 | 10 | 182.66/275.03 | 58.02 | 1.0188 |  |
| 0.7 0.85 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 10 | 178.43/268.53 | 58.811 | 1.0203 |  |
| 0.8 0.85 0.3 0.15 0.38 0.3 0.85 2 1 1 1 | 10 | 175.76/263.09 | 59.741 | 1.0098 |  |
| 0.7 0.95 0.3 0.15 0.38 0.3 0.75 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.6 0.95 0.3 0.15 0.38 0.3 0.85 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.8 0.95 0.3 0.15 0.38 0.3 0.85 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.7 0.3 0.3 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.35 0.3 0.3 0.15 0.38 0.6 1.2 1 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.3 0.3 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 183.09/278.1 | 58.296 | 1.0185 |  |
| 0.35 0.3 0.3 0.15 0.38 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.85 2 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.7 0.3 0.3 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 178.86/271.61 | 59.087 | 1.02 |  |
| 0.8 0.3 0.3 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 176.15/266.18 | 60.019 | 1.0096 |  |
| 0.7 0.3 0.3 0.15 0.38 0.3 0.5 3 3 1 1 | 14 | 190.99/291.56 | 59.917 | 1.0244 | schematic: CLK->Z 191.0 ps > target 189.33 ps at typ |
| 0.35 0.3 0.3 0.15 0.38 0.3 0.5 3 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.3 0.3 0.15 0.38 0.3 0.4 4 3 1 1 | 15 | 196.19/300.94 | 61.897 | 1.0296 | schematic: CLK->Z 196.2 ps > target 189.33 ps at typ |
| 0.35 0.3 0.3 0.15 0.38 0.3 0.4 4 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.3 0.3 0.15 0.38 0.3 0.3 5 3 1 1 | 16 | 205.91/318.64 | 63.083 | 1.0329 | schematic: CLK->Z 205.9 ps > target 189.33 ps at typ |
| 0.35 0.3 0.3 0.15 0.38 0.3 0.3 5 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.3 0.3 0.15 0.38 0.3 0.3 6 3 1 1 | 17 | 206.47/319.64 | 65.813 | 1.0369 | schematic: CLK->Z 206.5 ps > target 189.33 ps at typ |
| 0.35 0.3 0.3 0.15 0.38 0.3 0.3 6 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 1 3 1 1 | 12 | 195.85/300.22 | 59.077 | 0.995 | schematic: CLK->Z 195.9 ps > target 189.33 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 1 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 158.45/242.42 | 63.575 | 1.0146 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 159.91/246.21 | 63.426 | 1.0266 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 154.1/235.69 | 64.364 | 1.0164 |  |
| 0.8 0.75 0.3 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 150.16/228.4 | 65.317 | 1.006 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 3 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 4 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 5 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 6 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.3 0.3 0.15 0.38 0.6 1.2 1 5 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.35 0.3 0.3 0.15 0.38 0.6 1.2 1 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.3 0.3 0.15 0.38 0.3 0.75 2 5 1 1 | 15 | 168.26/257.19 | 60.703 | 1.0166 |  |
| 0.35 0.3 0.3 0.15 0.38 0.3 0.75 2 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.3 0.3 0.15 0.38 0.3 0.5 3 5 1 1 | 16 | 175.45/269.39 | 62.335 | 1.0227 |  |
| 0.35 0.3 0.3 0.15 0.38 0.3 0.5 3 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.3 0.3 0.15 0.38 0.3 0.4 4 5 1 1 | 17 | 179.9/277.46 | 64.326 | 1.0282 |  |
| 0.35 0.3 0.3 0.15 0.38 0.3 0.4 4 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.3 0.3 0.15 0.38 0.3 0.3 5 5 1 1 | 18 | 188.92/293.9 | 65.513 | 1.0316 | schematic: data->Z 191.0 ps > target 189.33 ps at typ |
| 0.35 0.3 0.3 0.15 0.38 0.3 0.3 5 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.3 0.3 0.15 0.38 0.3 0.3 6 5 1 1 | 19 | 188.7/293.59 | 68.245 | 1.0359 | schematic: data->Z 190.8 ps > target 189.33 ps at typ |
| 0.35 0.3 0.3 0.15 0.38 0.3 0.3 6 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 1 5 1 1 | 14 | 188.96/291.56 | 64.977 | 0.9894 | schematic: data->Z 199.7 ps > target 189.33 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 1 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 2 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 3 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 4 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 5 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.75 6 5 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
