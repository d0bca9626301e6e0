# Sizing report: dom_mux2_1

Targets (ps, at slew 0.0966 ns, load 0.0234 pF): CLK->Z {'typ': 204.8, 'slow': 306.4}, data->Z {'typ': 204.8, 'slow': 306.4}. Droop limit: domino/sim/bench.py DroopLimit.

Accepted: {"clk_nf": 3, "foot_w": 0.65, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.6, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6}, 12 sites.

- sch typ: CLK->Z 179.42 ps, data->Z 186.66 ps, precharge 290.3 ps, C in 1.354 fF, E 60.56 fJ, X min 1.1527 V, droop pass
- sch slow: CLK->Z 276.0 ps, data->Z 277.94 ps, precharge 446.68 ps, C in 1.276 fF, E 48.111 fJ, X min 1.0228 V, droop pass
- pex typ: CLK->Z 194.29 ps, data->Z 200.83 ps, precharge 313.43 ps, C in 1.817 fF, E 64.29 fJ, X min 1.1849 V, droop pass
- pex slow: CLK->Z 299.3 ps, data->Z 300.55 ps, precharge 485.78 ps, C in 1.733 fF, E 50.966 fJ, X min 1.0683 V, droop pass

Points screened: 337; confirmed (layout, DRC, LVS, extraction): 2; paths searched: 1 (without the oversized start).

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
- confirm  {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.6, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6} pex 10
- grow clk_nf+0.2 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.6, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6} ok
- descend keep_l-0.1 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.6, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6}  12
- descend foot_w-0.1 {"clk_nf": 3, "foot_w": 0.65, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.6, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6}  12
- confirm  {"clk_nf": 3, "foot_w": 0.65, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.6, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6} accepted 12

## Every screened point

point = stack_w foot_w pre_w keep_w keep_l invn_w invp_w inv_nf clk_nf pre_nf net_nf; margin = the screen margin.

| point | sites | CLK->Z typ/slow ps | E fJ | X min V | rejected by |
|---|---|---|---|---|---|
| 0.75 0.55 0.65 0.15 0.28 0.4 0.55 2 1 1 1 | 10 | 233.0/353.54 | 58.886 | 1.0416 | schematic: CLK->Z 233.0 ps > target 204.8 ps at typ |
| 0.75 0.55 0.45 0.15 0.28 0.4 0.75 2 1 1 1 | 10 | 214.21/323.23 | 59.478 | 1.0343 | schematic: CLK->Z 214.2 ps > target 204.8 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.75 2 1 1 1 | 10 | 216.8/327.96 | 60.384 | 1.0446 | schematic: CLK->Z 216.8 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.65 2 1 1 1 | 10 | 206.77/312.41 | 56.593 | 1.0278 | schematic: CLK->Z 206.8 ps > target 204.8 ps at typ |
| 0.65 0.65 0.45 0.15 0.28 0.3 0.65 2 1 1 1 | 10 | 208.17/314.97 | 57.061 | 1.0357 | schematic: CLK->Z 208.2 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 203.23/307.0 | 56.274 | 1.0295 | schematic: CLK->Z 307.0 ps > target 306.4 ps at slow |
| 0.65 0.65 0.45 0.15 0.28 0.3 0.75 2 1 1 1 | 10 | 202.12/305.55 | 57.831 | 1.0373 |  |
| 0.75 0.65 0.45 0.15 0.28 0.3 0.75 2 1 1 1 | 10 | 198.72/298.88 | 58.74 | 1.0305 |  |
| 0.75 0.65 0.45 0.15 0.28 0.4 0.75 2 1 1 1 | 10 | 203.93/307.19 | 59.813 | 1.0341 | schematic: CLK->Z 307.2 ps > target 306.4 ps at slow |
| 0.6 0.7 0.3 0.15 0.38 0.3 0.6 2 1 1 1 | 10 | 204.86/310.48 | 55.374 | 1.0271 | schematic: CLK->Z 204.9 ps > target 204.8 ps at typ |
| 0.6 0.7 0.3 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 200.93/304.27 | 55.758 | 1.0279 |  |
| 0.65 0.7 0.35 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 199.64/301.63 | 56.459 | 1.0294 |  |
| 0.6 0.7 0.35 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 201.68/305.65 | 56.001 | 1.0338 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 1 1 1 1 | 9 | 249.55/379.71 | 51.759 | 1.0102 | schematic: CLK->Z 249.5 ps > target 204.8 ps at typ |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.65 1 1 1 1 | 9 | 243.13/368.63 | 53.009 | 1.0114 | schematic: CLK->Z 243.1 ps > target 204.8 ps at typ |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.65 1 1 1 1 | 9 | 244.5/371.06 | 53.446 | 1.019 | schematic: CLK->Z 244.5 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.65 1 1 1 1 | 9 | 240.09/364.69 | 51.901 | 1.0111 | schematic: CLK->Z 240.1 ps > target 204.8 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.65 1 1 1 1 | 9 | 239.74/363.63 | 52.594 | 1.0126 | schematic: CLK->Z 239.7 ps > target 204.8 ps at typ |
| 0.6 0.75 0.35 0.15 0.38 0.3 0.65 1 1 1 1 | 9 | 240.83/366.03 | 52.124 | 1.0173 | schematic: CLK->Z 240.8 ps > target 204.8 ps at typ |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.75 1 1 1 1 | 9 | 229.46/347.36 | 53.724 | 1.0206 | schematic: CLK->Z 229.5 ps > target 204.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.75 1 1 1 1 | 9 | 227.58/343.25 | 54.658 | 1.0132 | schematic: CLK->Z 227.6 ps > target 204.8 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 1 1 1 1 | 9 | 269.71/410.5 | 55.608 | 1.0245 | schematic: CLK->Z 269.7 ps > target 204.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 1 1 1 1 | 9 | 230.73/348.23 | 55.24 | 1.0165 | schematic: CLK->Z 230.7 ps > target 204.8 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 1 1 1 1 | 9 | 233.09/352.41 | 56.096 | 1.0277 | schematic: CLK->Z 233.1 ps > target 204.8 ps at typ |
| 0.65 0.75 0.35 0.15 0.28 0.6 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.45 0.15 0.28 0.6 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.28 0.6 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.75 0.3 0.15 0.38 0.6 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.35 0.15 0.38 0.6 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.75 0.35 0.15 0.38 0.6 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.1 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.28 0.8 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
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
| 0.65 0.75 0.35 0.15 0.28 0.3 0.45 3 1 1 1 | 11 | 207.19/315.03 | 58.801 | 1.0338 | schematic: CLK->Z 207.2 ps > target 204.8 ps at typ |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.45 3 1 1 1 | 11 | 208.55/317.51 | 59.274 | 1.0411 | schematic: CLK->Z 208.5 ps > target 204.8 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.45 3 1 1 1 | 12 | 205.6/313.3 | 57.767 | 1.0338 | schematic: CLK->Z 205.6 ps > target 204.8 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.45 3 1 1 1 | 12 | 203.67/309.6 | 58.468 | 1.0352 | schematic: CLK->Z 309.6 ps > target 306.4 ps at slow |
| 0.6 0.75 0.35 0.15 0.38 0.3 0.45 3 1 1 1 | 12 | 206.35/314.68 | 58.011 | 1.0394 | schematic: CLK->Z 206.3 ps > target 204.8 ps at typ |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.5 3 1 1 1 | 11 | 203.95/310.02 | 59.842 | 1.0421 | schematic: CLK->Z 310.0 ps > target 306.4 ps at slow |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.5 3 1 1 1 | 11 | 199.4/301.4 | 60.744 | 1.0356 |  |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.5 3 1 1 1 | 11 | 201.72/305.62 | 61.654 | 1.0459 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 3 1 1 1 | 12 | 195.39/296.85 | 59.519 | 1.0362 |  |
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
| 0.6 0.8 0.3 0.15 0.38 0.3 0.6 2 1 1 1 | 10 | 199.07/302.04 | 55.749 | 1.0268 |  |
| 0.6 0.8 0.3 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 195.13/295.81 | 56.133 | 1.0276 |  |
| 0.65 0.8 0.35 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 193.67/292.87 | 56.835 | 1.0291 |  |
| 0.6 0.8 0.35 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 195.86/297.14 | 56.377 | 1.0335 |  |
| 0.65 0.85 0.35 0.15 0.28 0.3 0.65 2 1 1 1 | 10 | 194.12/293.73 | 57.31 | 1.0273 |  |
| 0.65 0.85 0.45 0.15 0.28 0.3 0.65 2 1 1 1 | 10 | 195.42/296.09 | 57.781 | 1.0353 |  |
| 0.65 0.85 0.35 0.15 0.38 0.3 0.65 2 1 1 1 | 10 | 191.16/289.26 | 57.025 | 1.0289 |  |
| 0.65 0.85 0.45 0.15 0.28 0.3 0.75 2 1 1 1 | 10 | 189.34/286.59 | 58.554 | 1.0369 |  |
| 0.75 0.85 0.45 0.15 0.28 0.3 0.75 2 1 1 1 | 10 | 185.41/278.98 | 59.46 | 1.0301 |  |
| 0.75 0.85 0.45 0.15 0.28 0.4 0.75 2 1 1 1 | 10 | 190.21/286.61 | 60.535 | 1.0337 |  |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.45 0.15 0.28 0.4 0.75 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.75 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.6 2 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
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
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 2 3 1 1 | 13 | 173.95/268.18 | 61.471 | 1.0223 |  |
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
| 0.6 0.55 0.3 0.15 0.38 0.3 0.6 2 1 1 1 | 11 | 217.0/328.82 | 54.83 | 1.0275 | schematic: CLK->Z 217.0 ps > target 190.19 ps at typ |
| 0.6 0.65 0.3 0.15 0.28 0.3 0.6 2 1 1 1 | 10 | 212.34/321.8 | 55.537 | 1.0262 | schematic: CLK->Z 212.3 ps > target 190.19 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 1 1 1 1 | 9 | 249.55/379.71 | 51.759 | 1.0102 | schematic: CLK->Z 249.5 ps > target 190.19 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.6 1.2 1 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.4 2 1 1 1 | 10 | 230.34/352.44 | 54.116 | 1.0232 | schematic: CLK->Z 230.3 ps > target 190.19 ps at typ |
| 0.6 0.75 0.3 0.15 0.18 0.3 0.6 2 1 1 1 | 10 | 216.64/327.92 | 57.132 | 1.028 | schematic: CLK->Z 216.6 ps > target 190.19 ps at typ |
| 0.6 0.75 0.3 0.15 0.28 0.3 0.6 2 1 1 1 | 10 | 205.43/311.54 | 55.888 | 1.026 | schematic: CLK->Z 205.4 ps > target 190.19 ps at typ |
| 0.4 0.75 0.3 0.15 0.38 0.3 0.6 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 2 1 1 1 | 10 | 201.79/305.99 | 55.561 | 1.0269 | schematic: CLK->Z 201.8 ps > target 190.19 ps at typ |
| 0.8 0.75 0.3 0.15 0.38 0.3 0.6 2 1 1 1 | 11 | 196.49/295.03 | 57.419 | 1.0058 | schematic: CLK->Z 196.5 ps > target 190.19 ps at typ |
| 0.6 0.75 0.5 0.15 0.38 0.3 0.6 2 1 1 1 | 10 | 204.66/311.22 | 56.489 | 1.0438 | schematic: CLK->Z 204.7 ps > target 190.19 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 2 1 2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.3 0.75 0.3 0.15 0.38 0.3 0.6 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 2 1 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.35 0.38 0.3 0.6 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.6 0.75 0.3 0.15 0.58 0.3 0.6 2 1 1 1 | 11 | 199.54/302.54 | 55.523 | 1.0295 | schematic: CLK->Z 199.5 ps > target 190.19 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.8 2 1 1 1 | 10 | 189.9/287.42 | 57.121 | 1.03 | schematic: CLK->Z 287.4 ps > target 284.55 ps at slow |
| 0.6 0.75 0.3 0.15 0.38 0.5 0.6 2 1 1 1 | 10 | 213.66/324.87 | 57.681 | 1.0344 | schematic: CLK->Z 213.7 ps > target 190.19 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.4 3 1 1 1 | 12 | 211.46/323.05 | 57.201 | 1.0329 | schematic: CLK->Z 211.5 ps > target 190.19 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 3 1 1 1 | 12 | 195.39/296.85 | 59.519 | 1.0362 | schematic: CLK->Z 195.4 ps > target 190.19 ps at typ |
| 0.6 0.95 0.3 0.15 0.28 0.3 0.6 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.6 0.95 0.3 0.15 0.38 0.3 0.6 2 1 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.6 0.3 0.3 0.15 0.38 0.3 0.6 2 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.6 0.55 0.3 0.15 0.28 0.3 0.6 2 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.6 0.55 0.3 0.15 0.38 0.3 0.6 2 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.6 0.6 0.3 0.15 0.28 0.3 0.6 2 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.6 0.65 0.3 0.15 0.28 0.3 0.6 1 3 1 1 | 11 | 229.04/352.88 | 56.881 | 1.0055 | schematic: CLK->Z 229.0 ps > target 190.19 ps at typ |
| 0.6 0.65 0.3 0.15 0.28 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.65 0.3 0.15 0.28 0.3 0.5 2 3 1 1 | 12 | 190.59/293.93 | 59.847 | 1.0209 | schematic: CLK->Z 190.6 ps > target 190.19 ps at typ |
| 0.6 0.65 0.3 0.15 0.28 0.3 0.55 2 3 1 1 | 12 | 184.39/283.94 | 60.197 | 1.0219 | schematic: data->Z 191.6 ps > target 190.19 ps at typ |
| 0.6 0.65 0.3 0.15 0.18 0.3 0.6 2 3 1 1 | 12 | 187.19/287.37 | 61.598 | 1.0259 | schematic: data->Z 195.1 ps > target 190.19 ps at typ |
| 0.6 0.65 0.3 0.15 0.23 0.3 0.6 2 3 1 1 | 12 | 182.01/279.91 | 60.889 | 1.0233 |  |
| 0.55 0.65 0.3 0.15 0.28 0.3 0.6 2 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.5 0.65 0.3 0.15 0.28 0.3 0.6 2 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.3 0.15 0.28 0.3 0.6 2 3 1 1 | 12 | 176.37/270.49 | 61.012 | 1.018 |  |
| 0.6 0.65 0.3 0.15 0.28 0.3 0.6 2 3 1 1 | 12 | 179.42/276.0 | 60.56 | 1.0228 |  |
| 0.7 0.65 0.3 0.15 0.28 0.3 0.6 2 3 1 1 | 12 | 173.91/265.99 | 61.47 | 1.013 |  |
| 0.6 0.65 0.35 0.15 0.28 0.3 0.6 2 3 1 1 | 12 | 180.06/277.16 | 60.809 | 1.0277 |  |
| 0.6 0.65 0.4 0.15 0.28 0.3 0.6 2 3 1 1 | 12 | 180.69/278.29 | 61.052 | 1.0318 |  |
| 0.6 0.65 0.3 0.15 0.28 0.3 0.6 2 3 2 1 | 12 | 183.26/282.89 | 61.958 | 1.0418 |  |
| 0.3 0.65 0.3 0.15 0.28 0.3 0.6 2 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.65 0.3 0.15 0.28 0.3 0.6 2 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.65 0.3 0.2 0.28 0.3 0.6 2 3 1 1 | 12 | 183.63/284.36 | 61.355 | 1.0249 | schematic: data->Z 191.1 ps > target 190.19 ps at typ |
| 0.6 0.65 0.3 0.25 0.28 0.3 0.6 2 3 1 1 | 12 | 188.9/294.03 | 62.309 | 1.0275 | schematic: data->Z 196.6 ps > target 190.19 ps at typ |
| 0.6 0.65 0.3 0.15 0.33 0.3 0.6 2 3 1 1 | 13 | 177.89/273.67 | 60.389 | 1.0227 |  |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.6 2 3 1 1 | 13 | 176.95/272.2 | 60.303 | 1.0232 |  |
| 0.6 0.65 0.3 0.15 0.28 0.3 0.65 2 3 1 1 | 12 | 175.38/269.61 | 60.931 | 1.0237 |  |
| 0.6 0.65 0.3 0.15 0.28 0.3 0.7 2 3 1 1 | 12 | 172.08/264.43 | 61.309 | 1.0246 |  |
| 0.6 0.65 0.3 0.15 0.28 0.35 0.6 2 3 1 1 | 12 | 182.1/280.25 | 61.111 | 1.0249 |  |
| 0.6 0.65 0.3 0.15 0.28 0.4 0.6 2 3 1 1 | 12 | 184.77/284.47 | 61.658 | 1.0269 | schematic: data->Z 191.9 ps > target 190.19 ps at typ |
| 0.6 0.65 0.3 0.15 0.28 0.3 0.4 3 3 1 1 | 13 | 188.02/291.26 | 62.247 | 1.0289 | schematic: data->Z 195.2 ps > target 190.19 ps at typ |
| 0.6 0.65 0.3 0.15 0.28 0.3 0.6 3 3 1 1 | 13 | 171.45/264.24 | 64.521 | 1.0329 |  |
| 0.6 0.7 0.3 0.15 0.28 0.3 0.6 2 3 1 1 | 12 | 177.77/273.78 | 61.141 | 1.0225 |  |
| 0.6 0.75 0.3 0.15 0.28 0.3 0.6 1 3 1 1 | 11 | 226.1/348.99 | 58.039 | 1.0046 | schematic: CLK->Z 226.1 ps > target 190.19 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 1 3 1 1 | 12 | 223.64/345.3 | 57.664 | 1.004 | schematic: CLK->Z 223.6 ps > target 190.19 ps at typ |
| 0.6 0.75 0.3 0.15 0.28 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.75 0.3 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.4 2 3 1 1 | 13 | 202.71/315.03 | 60.027 | 1.0179 | schematic: CLK->Z 202.7 ps > target 190.19 ps at typ |
| 0.6 0.75 0.3 0.15 0.28 0.3 0.5 2 3 1 1 | 12 | 187.51/289.79 | 61.01 | 1.0202 | schematic: data->Z 196.3 ps > target 190.19 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.5 2 3 1 1 | 13 | 185.05/286.0 | 60.726 | 1.0202 | schematic: data->Z 193.5 ps > target 190.19 ps at typ |
| 0.6 0.75 0.3 0.15 0.18 0.3 0.6 2 3 1 1 | 12 | 183.82/282.81 | 62.74 | 1.0254 | schematic: data->Z 193.3 ps > target 190.19 ps at typ |
| 0.5 0.75 0.3 0.15 0.28 0.3 0.6 2 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.6 0.75 0.3 0.15 0.28 0.3 0.6 2 3 1 1 | 12 | 176.33/271.84 | 61.722 | 1.0221 |  |
| 0.7 0.75 0.3 0.15 0.28 0.3 0.6 2 3 1 1 | 12 | 170.66/261.63 | 62.638 | 1.0123 |  |
| 0.6 0.75 0.4 0.15 0.28 0.3 0.6 2 3 1 1 | 12 | 177.58/274.11 | 62.218 | 1.0311 |  |
| 0.6 0.75 0.3 0.15 0.28 0.3 0.6 2 3 2 1 | 12 | 180.13/278.64 | 63.128 | 1.0413 |  |
| 0.3 0.75 0.3 0.15 0.28 0.3 0.6 2 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.28 0.3 0.6 2 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.25 0.28 0.3 0.6 2 3 1 1 | 12 | 185.56/289.37 | 63.456 | 1.027 | schematic: data->Z 194.8 ps > target 190.19 ps at typ |
| 0.4 0.75 0.3 0.15 0.38 0.3 0.6 2 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.5 0.75 0.3 0.15 0.38 0.3 0.6 2 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 2 3 1 1 | 13 | 173.95/268.18 | 61.471 | 1.0223 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.6 2 3 1 1 | 13 | 168.87/258.89 | 62.416 | 1.0117 |  |
| 0.8 0.75 0.3 0.15 0.38 0.3 0.6 2 3 1 1 | 13 | 165.48/252.53 | 63.368 | 1.0007 |  |
| 0.6 0.75 0.4 0.15 0.38 0.3 0.6 2 3 1 1 | 13 | 175.21/270.47 | 61.967 | 1.0332 |  |
| 0.6 0.75 0.5 0.15 0.38 0.3 0.6 2 3 1 1 | 13 | 176.41/272.64 | 62.435 | 1.0402 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 2 3 2 1 | 13 | 177.72/274.98 | 62.873 | 1.045 |  |
| 0.3 0.75 0.3 0.15 0.38 0.3 0.6 2 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 2 3 1 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: network '(A*S)+(B*SN)' has no single-row order in this template (an inner net would need its own track) |
| 0.6 0.75 0.3 0.25 0.38 0.3 0.6 2 3 1 1 | 13 | 182.66/283.85 | 63.229 | 1.0263 | schematic: data->Z 191.5 ps > target 190.19 ps at typ |
| 0.6 0.75 0.3 0.35 0.38 0.3 0.6 2 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.6 0.75 0.3 0.15 0.48 0.3 0.6 2 3 1 1 | 13 | 173.0/266.71 | 61.437 | 1.0231 |  |
| 0.6 0.75 0.3 0.15 0.58 0.3 0.6 2 3 1 1 | 13 | 172.69/266.21 | 61.5 | 1.024 |  |
| 0.6 0.75 0.3 0.15 0.28 0.3 0.7 2 3 1 1 | 12 | 168.98/260.24 | 62.47 | 1.0239 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.7 2 3 1 1 | 13 | 166.67/256.66 | 62.242 | 1.0241 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.8 2 3 1 1 | 13 | 161.75/249.02 | 63.029 | 1.0258 |  |
| 0.6 0.75 0.3 0.15 0.28 0.4 0.6 2 3 1 1 | 12 | 181.6/280.18 | 62.819 | 1.0263 | schematic: data->Z 190.4 ps > target 190.19 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.4 0.6 2 3 1 1 | 13 | 179.08/276.26 | 62.545 | 1.0266 |  |
| 0.6 0.75 0.3 0.15 0.38 0.5 0.6 2 3 1 1 | 13 | 184.11/284.23 | 63.603 | 1.0303 | schematic: data->Z 192.5 ps > target 190.19 ps at typ |
| 0.6 0.75 0.3 0.15 0.28 0.3 0.4 3 3 1 1 | 13 | 184.81/286.87 | 63.407 | 1.0282 | schematic: data->Z 193.5 ps > target 190.19 ps at typ |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.4 3 3 1 1 | 14 | 182.14/282.69 | 63.117 | 1.0286 | schematic: data->Z 190.6 ps > target 190.19 ps at typ |
| 0.6 0.75 0.3 0.15 0.28 0.3 0.6 3 3 1 1 | 13 | 168.2/259.79 | 65.681 | 1.0323 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 3 3 1 1 | 14 | 165.7/255.83 | 65.444 | 1.0326 |  |
| 0.6 0.85 0.3 0.15 0.28 0.3 0.6 2 3 1 1 | 12 | 173.85/268.55 | 62.883 | 1.0214 |  |
| 0.6 0.85 0.3 0.15 0.38 0.3 0.6 2 3 1 1 | 13 | 171.55/265.0 | 62.637 | 1.0215 |  |
| 0.6 0.95 0.3 0.15 0.38 0.3 0.6 2 3 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.6 0.4 0.3 0.15 0.28 0.3 0.6 2 5 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.6 0.45 0.3 0.15 0.28 0.3 0.6 2 5 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.6 0.45 0.3 0.15 0.38 0.3 0.6 2 5 1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.6 0.65 0.3 0.15 0.28 0.3 0.6 2 5 1 1 | 15 | 171.52/265.77 | 65.668 | 1.0198 |  |
| 0.6 0.75 0.3 0.15 0.28 0.3 0.6 2 5 1 1 | 15 | 169.31/262.81 | 67.588 | 1.0187 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.6 2 5 1 1 | 15 | 167.16/259.46 | 67.353 | 1.0179 |  |
