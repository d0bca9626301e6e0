# Sizing report: dom_and4_1

Targets (ps, at slew 0.0966 ns, load 0.0234 pF): CLK->Z {'typ': 250.8, 'slow': 388.7}, data->Z {'typ': 250.8, 'slow': 388.7}. Droop limit: domino/sim/bench.py DroopLimit.

Accepted: {"foot_w": 0.7, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75}, 11 sites.

- sch typ: CLK->Z 222.33 ps, data->Z 219.32 ps, E 59.155 fJ, X min 1.1362 V, droop pass
- sch slow: CLK->Z 336.37 ps, data->Z 332.75 ps, E 46.948 fJ, X min 0.991 V, droop pass
- pex typ: CLK->Z 242.56 ps, data->Z 237.92 ps, E 62.428 fJ, X min 1.1861 V, droop pass
- pex slow: CLK->Z 370.31 ps, data->Z 364.41 ps, E 49.487 fJ, X min 1.0655 V, droop pass

Points screened: 364; confirmed (layout, DRC, LVS, extraction): 2; paths searched: 1 (without the oversized start).

## Path

- grow invp_w+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.65, "stack_w": 0.75} ok
- descend pre_w-0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75}  10
- descend keep_l+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.75, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75}  10
- descend invp_w-0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.55, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75}  10
- descend invn_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.55, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75}  10
- descend stack_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.55, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.65}  10
- descend pre_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.55, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.35, "stack_w": 0.65}  10
- descend pre_w-0.05 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.55, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.65}  10
- descend foot_w-0.05 {"foot_w": 0.7, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.55, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.65}  10
- descend inv_nf-1 {"foot_w": 0.7, "inv_nf": 1, "invn_w": 0.6, "invp_w": 1.1, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.65}  9
- descend invn_w-0.05 {"foot_w": 0.7, "inv_nf": 1, "invn_w": 0.55, "invp_w": 1.1, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.65}  9
- descend invn_w-0.05 {"foot_w": 0.7, "inv_nf": 1, "invn_w": 0.5, "invp_w": 1.1, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.65}  9
- descend stack_w-0.05 {"foot_w": 0.7, "inv_nf": 1, "invn_w": 0.5, "invp_w": 1.1, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.6}  9
- descend invn_w-0.05 {"foot_w": 0.7, "inv_nf": 1, "invn_w": 0.45, "invp_w": 1.1, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.6}  9
- descend invn_w-0.05 {"foot_w": 0.7, "inv_nf": 1, "invn_w": 0.4, "invp_w": 1.1, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.6}  9
- descend stack_w-0.05 {"foot_w": 0.7, "inv_nf": 1, "invn_w": 0.4, "invp_w": 1.1, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.55}  9
- descend invn_w-0.05 {"foot_w": 0.7, "inv_nf": 1, "invn_w": 0.35, "invp_w": 1.1, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.55}  9
- descend invn_w-0.05 {"foot_w": 0.7, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.1, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.55}  9
- descend invp_w-0.05 {"foot_w": 0.7, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.55}  9
- descend invp_w-0.05 {"foot_w": 0.7, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.0, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.55}  9
- descend keep_l+0.05 {"foot_w": 0.7, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.0, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.55}  9
- confirm  {"foot_w": 0.7, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.0, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.55} pex 9
- grow stack_w+0.2 {"foot_w": 0.7, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.0, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75} schematic
- grow inv_nf+0.2 {"foot_w": 0.7, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.0, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75} ok
- descend invp_w-0.05 {"foot_w": 0.7, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75}  11
- confirm  {"foot_w": 0.7, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75} accepted 11

## Every screened point

point = stack_w foot_w pre_w keep_w keep_l invn_w invp_w inv_nf; margin = the screen margin.

| point | sites | CLK->Z typ/slow ps | E fJ | X min V | rejected by |
|---|---|---|---|---|---|
| 0.75 0.55 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input B on a Metal2 track (network too dense) |
| 0.75 0.55 0.45 0.15 0.48 0.4 0.55 2 | 11 | 265.62/403.88 | 57.204 | 1.0089 | schematic: CLK->Z 265.6 ps > target 250.8 ps at typ |
| 0.75 0.55 0.45 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input B on a Metal2 track (network too dense) |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input B on a Metal2 track (network too dense) |
| 0.75 0.55 0.45 0.15 0.48 0.4 0.75 2 | 11 | 251.73/382.15 | 58.772 | 1.0125 | schematic: CLK->Z 251.7 ps > target 250.8 ps at typ |
| 0.55 0.65 0.3 0.15 0.48 0.3 1.0 1 | 9 | 252.59/385.78 | 52.034 | 1.0039 | schematic: CLK->Z 252.6 ps > target 250.8 ps at typ |
| 0.55 0.65 0.3 0.15 0.53 0.3 1.0 1 | 9 | 251.26/383.68 | 52.016 | 1.0024 | schematic: CLK->Z 251.3 ps > target 250.8 ps at typ |
| 0.55 0.65 0.3 0.15 0.48 0.3 1.05 1 | 9 | 250.04/381.97 | 52.231 | 1.0046 |  |
| 0.55 0.65 0.3 0.15 0.48 0.3 1.1 1 | 9 | 247.83/378.71 | 52.43 | 1.0053 |  |
| 0.55 0.65 0.3 0.15 0.48 0.35 1.1 1 | 9 | 250.55/383.02 | 52.707 | 1.0069 |  |
| 0.55 0.65 0.3 0.15 0.48 0.4 1.1 1 | 9 | 253.24/387.3 | 52.98 | 1.0084 | schematic: CLK->Z 253.2 ps > target 250.8 ps at typ |
| 0.6 0.65 0.3 0.15 0.48 0.4 1.1 1 | 9 | 247.39/376.83 | 53.395 | 1.0012 |  |
| 0.6 0.65 0.3 0.15 0.48 0.45 1.1 1 | 9 | 249.87/380.76 | 53.665 | 1.0027 |  |
| 0.65 0.65 0.3 0.15 0.48 0.5 1.1 1 | 9 | 247.39/375.8 | 54.357 | 0.9969 |  |
| 0.6 0.65 0.3 0.15 0.48 0.5 1.1 1 | 9 | 252.34/384.67 | 53.934 | 1.0042 | schematic: CLK->Z 252.3 ps > target 250.8 ps at typ |
| 0.65 0.65 0.3 0.15 0.48 0.55 1.1 1 | 9 | 249.69/379.42 | 54.624 | 0.9984 |  |
| 0.65 0.65 0.3 0.15 0.48 0.6 1.1 1 | 9 | 251.97/383.02 | 54.889 | 0.9998 | schematic: CLK->Z 252.0 ps > target 250.8 ps at typ |
| 0.65 0.65 0.3 0.15 0.48 0.3 0.55 2 | 10 | 252.82/385.14 | 54.937 | 1.0 | schematic: CLK->Z 252.8 ps > target 250.8 ps at typ |
| 0.65 0.65 0.35 0.15 0.48 0.3 0.55 2 | 10 | 253.98/387.3 | 55.175 | 1.0063 | schematic: CLK->Z 254.0 ps > target 250.8 ps at typ |
| 0.65 0.65 0.45 0.15 0.48 0.3 0.55 2 | 10 | 256.21/391.41 | 55.634 | 1.0146 | schematic: CLK->Z 256.2 ps > target 250.8 ps at typ |
| 0.75 0.65 0.45 0.15 0.48 0.3 0.55 2 | 11 | 248.11/376.86 | 56.506 | 1.0037 |  |
| 0.75 0.65 0.45 0.15 0.48 0.4 0.55 2 | 11 | 256.28/389.75 | 57.568 | 1.0087 | schematic: CLK->Z 256.3 ps > target 250.8 ps at typ |
| 0.65 0.7 0.3 0.15 0.48 0.3 0.55 1 | 9 | 296.22/451.86 | 51.487 | 0.9801 | schematic: CLK->Z 296.2 ps > target 250.8 ps at typ |
| 0.55 0.7 0.3 0.15 0.48 0.3 0.95 1 | 9 | 252.49/385.77 | 52.023 | 1.0029 | schematic: CLK->Z 252.5 ps > target 250.8 ps at typ |
| 0.55 0.7 0.3 0.15 0.53 0.3 0.95 1 | 9 | 251.19/383.75 | 52.004 | 1.0015 | schematic: CLK->Z 251.2 ps > target 250.8 ps at typ |
| 0.55 0.7 0.3 0.15 0.43 0.3 1.0 1 | 9 | 251.36/384.2 | 52.27 | 1.0054 | schematic: CLK->Z 251.4 ps > target 250.8 ps at typ |
| 0.55 0.7 0.3 0.15 0.48 0.3 1.0 1 | 9 | 249.53/381.33 | 52.218 | 1.0037 |  |
| 0.5 0.7 0.3 0.15 0.48 0.3 1.0 1 | 9 | 256.34/393.53 | 51.811 | 1.011 | schematic: CLK->Z 256.3 ps > target 250.8 ps at typ |
| 0.6 0.7 0.3 0.15 0.48 0.3 1.0 1 | 9 | 244.21/371.76 | 52.636 | 0.9962 |  |
| 0.55 0.7 0.35 0.15 0.48 0.3 1.0 1 | 9 | 250.82/383.71 | 52.449 | 1.0087 | schematic: CLK->Z 250.8 ps > target 250.8 ps at typ |
| 0.55 0.7 0.3 0.2 0.48 0.3 1.0 1 | 9 | 260.48/401.67 | 53.283 | 1.012 | schematic: CLK->Z 260.5 ps > target 250.8 ps at typ |
| 0.55 0.7 0.3 0.15 0.53 0.3 1.0 1 | 9 | 248.23/379.31 | 52.201 | 1.0023 |  |
| 0.5 0.7 0.3 0.15 0.53 0.3 1.0 1 | 9 | 254.75/391.04 | 51.786 | 1.0097 | schematic: CLK->Z 254.8 ps > target 250.8 ps at typ |
| 0.6 0.7 0.3 0.15 0.53 0.3 1.0 1 | 9 | 243.14/370.09 | 52.626 | 0.9946 |  |
| 0.55 0.7 0.35 0.15 0.53 0.3 1.0 1 | 9 | 249.53/381.7 | 52.432 | 1.0075 |  |
| 0.55 0.7 0.3 0.2 0.53 0.3 1.0 1 | 9 | 258.85/398.7 | 53.274 | 1.0108 | schematic: CLK->Z 258.9 ps > target 250.8 ps at typ |
| 0.55 0.7 0.3 0.15 0.58 0.3 1.0 1 | 10 | 247.32/377.89 | 52.21 | 1.0011 |  |
| 0.55 0.7 0.3 0.15 0.43 0.3 1.05 1 | 9 | 248.79/380.38 | 52.466 | 1.0061 |  |
| 0.55 0.7 0.3 0.15 0.48 0.3 1.05 1 | 9 | 246.97/377.52 | 52.415 | 1.0044 |  |
| 0.5 0.7 0.3 0.15 0.48 0.3 1.05 1 | 9 | 253.9/389.92 | 52.009 | 1.0117 | schematic: CLK->Z 253.9 ps > target 250.8 ps at typ |
| 0.6 0.7 0.3 0.15 0.48 0.3 1.05 1 | 9 | 241.56/367.77 | 52.832 | 0.9969 |  |
| 0.55 0.7 0.35 0.15 0.48 0.3 1.05 1 | 9 | 248.26/379.9 | 52.648 | 1.0094 |  |
| 0.55 0.7 0.3 0.2 0.48 0.3 1.05 1 | 9 | 257.8/397.66 | 53.474 | 1.0125 | schematic: CLK->Z 257.8 ps > target 250.8 ps at typ |
| 0.55 0.7 0.3 0.15 0.53 0.3 1.05 1 | 9 | 245.68/375.5 | 52.4 | 1.003 |  |
| 0.55 0.7 0.3 0.15 0.43 0.3 1.1 1 | 9 | 246.57/377.1 | 52.663 | 1.0068 |  |
| 0.55 0.7 0.3 0.15 0.48 0.3 1.1 1 | 9 | 244.75/374.24 | 52.614 | 1.0051 |  |
| 0.5 0.7 0.3 0.15 0.48 0.3 1.1 1 | 9 | 251.8/386.85 | 52.209 | 1.0123 | schematic: CLK->Z 251.8 ps > target 250.8 ps at typ |
| 0.6 0.7 0.3 0.15 0.48 0.3 1.1 1 | 9 | 239.25/364.33 | 53.03 | 0.9977 |  |
| 0.55 0.7 0.35 0.15 0.48 0.3 1.1 1 | 9 | 246.04/376.62 | 52.848 | 1.0101 |  |
| 0.55 0.7 0.3 0.2 0.48 0.3 1.1 1 | 9 | 255.48/394.22 | 53.667 | 1.0131 | schematic: CLK->Z 255.5 ps > target 250.8 ps at typ |
| 0.55 0.7 0.3 0.15 0.53 0.3 1.1 1 | 9 | 243.46/372.22 | 52.6 | 1.0037 |  |
| 0.55 0.7 0.3 0.15 0.48 0.3 1.15 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.55 0.7 0.3 0.15 0.48 0.35 1.0 1 | 9 | 252.26/385.68 | 52.496 | 1.0054 | schematic: CLK->Z 252.3 ps > target 250.8 ps at typ |
| 0.55 0.7 0.3 0.15 0.53 0.35 1.0 1 | 9 | 250.93/383.59 | 52.476 | 1.004 | schematic: CLK->Z 250.9 ps > target 250.8 ps at typ |
| 0.55 0.7 0.3 0.15 0.48 0.35 1.05 1 | 9 | 249.67/381.82 | 52.692 | 1.0061 |  |
| 0.55 0.7 0.3 0.15 0.43 0.35 1.1 1 | 9 | 249.3/381.43 | 52.942 | 1.0084 |  |
| 0.55 0.7 0.3 0.15 0.48 0.35 1.1 1 | 9 | 247.43/378.5 | 52.89 | 1.0067 |  |
| 0.5 0.7 0.3 0.15 0.48 0.35 1.1 1 | 9 | 254.73/391.52 | 52.486 | 1.0138 | schematic: CLK->Z 254.7 ps > target 250.8 ps at typ |
| 0.6 0.7 0.3 0.15 0.48 0.35 1.1 1 | 9 | 241.72/368.25 | 53.306 | 0.9994 |  |
| 0.55 0.7 0.35 0.15 0.48 0.35 1.1 1 | 9 | 248.72/380.88 | 53.125 | 1.0117 |  |
| 0.55 0.7 0.3 0.2 0.48 0.35 1.1 1 | 9 | 258.26/398.68 | 53.946 | 1.0144 | schematic: CLK->Z 258.3 ps > target 250.8 ps at typ |
| 0.55 0.7 0.3 0.15 0.53 0.35 1.1 1 | 9 | 246.11/376.41 | 52.873 | 1.0054 |  |
| 0.55 0.7 0.3 0.15 0.48 0.35 1.15 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.55 0.7 0.3 0.15 0.48 0.4 1.05 1 | 9 | 252.36/386.09 | 52.966 | 1.0077 | schematic: CLK->Z 252.4 ps > target 250.8 ps at typ |
| 0.6 0.7 0.3 0.15 0.48 0.4 1.05 1 | 9 | 246.54/375.67 | 53.382 | 1.0004 |  |
| 0.55 0.7 0.3 0.15 0.43 0.4 1.1 1 | 9 | 252.01/385.75 | 53.219 | 1.0099 | schematic: CLK->Z 252.0 ps > target 250.8 ps at typ |
| 0.6 0.7 0.3 0.15 0.43 0.4 1.1 1 | 9 | 245.79/374.66 | 53.625 | 1.0029 |  |
| 0.55 0.7 0.3 0.15 0.48 0.4 1.1 1 | 9 | 250.1/382.73 | 53.163 | 1.0083 |  |
| 0.5 0.7 0.3 0.15 0.48 0.4 1.1 1 | 9 | 257.65/396.17 | 52.761 | 1.0153 | schematic: CLK->Z 257.6 ps > target 250.8 ps at typ |
| 0.65 0.7 0.3 0.15 0.48 0.4 1.1 1 | 9 | 239.5/363.71 | 54.003 | 0.9936 |  |
| 0.6 0.7 0.3 0.15 0.48 0.4 1.1 1 | 9 | 244.18/372.14 | 53.578 | 1.0011 |  |
| 0.55 0.7 0.35 0.15 0.48 0.4 1.1 1 | 9 | 251.39/385.13 | 53.399 | 1.0132 | schematic: CLK->Z 251.4 ps > target 250.8 ps at typ |
| 0.6 0.7 0.35 0.15 0.48 0.4 1.1 1 | 9 | 245.38/374.37 | 53.815 | 1.0068 |  |
| 0.55 0.7 0.3 0.2 0.48 0.4 1.1 1 | 9 | 261.02/403.13 | 54.223 | 1.0157 | schematic: CLK->Z 261.0 ps > target 250.8 ps at typ |
| 0.6 0.7 0.3 0.2 0.48 0.4 1.1 1 | 9 | 253.89/390.12 | 54.612 | 1.0092 | schematic: CLK->Z 253.9 ps > target 250.8 ps at typ |
| 0.55 0.7 0.3 0.15 0.53 0.4 1.1 1 | 9 | 248.73/380.58 | 53.144 | 1.007 |  |
| 0.6 0.7 0.3 0.15 0.53 0.4 1.1 1 | 9 | 243.04/370.37 | 53.566 | 0.9995 |  |
| 0.55 0.7 0.3 0.15 0.48 0.4 1.15 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.7 0.3 0.15 0.48 0.4 1.15 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.7 0.3 0.15 0.48 0.45 1.05 1 | 9 | 249.01/379.58 | 53.654 | 1.002 |  |
| 0.6 0.7 0.3 0.15 0.43 0.45 1.1 1 | 9 | 248.27/378.6 | 53.898 | 1.0044 |  |
| 0.55 0.7 0.3 0.15 0.48 0.45 1.1 1 | 9 | 252.74/386.94 | 53.434 | 1.0097 | schematic: CLK->Z 252.7 ps > target 250.8 ps at typ |
| 0.65 0.7 0.3 0.15 0.48 0.45 1.1 1 | 9 | 241.78/367.31 | 54.273 | 0.9952 |  |
| 0.6 0.7 0.3 0.15 0.48 0.45 1.1 1 | 9 | 246.62/376.02 | 53.849 | 1.0026 |  |
| 0.6 0.7 0.35 0.15 0.48 0.45 1.1 1 | 9 | 247.82/378.26 | 54.086 | 1.0083 |  |
| 0.6 0.7 0.3 0.2 0.48 0.45 1.1 1 | 9 | 256.42/394.16 | 54.885 | 1.0105 | schematic: CLK->Z 256.4 ps > target 250.8 ps at typ |
| 0.6 0.7 0.3 0.15 0.53 0.45 1.1 1 | 9 | 245.46/374.19 | 53.834 | 1.0011 |  |
| 0.6 0.7 0.3 0.15 0.48 0.45 1.15 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.7 0.3 0.15 0.48 0.5 1.05 1 | 9 | 246.53/374.64 | 54.348 | 0.9962 |  |
| 0.6 0.7 0.3 0.15 0.48 0.5 1.05 1 | 9 | 251.47/383.48 | 53.924 | 1.0035 | schematic: CLK->Z 251.5 ps > target 250.8 ps at typ |
| 0.65 0.7 0.3 0.15 0.43 0.5 1.1 1 | 9 | 245.48/373.15 | 54.586 | 0.9987 |  |
| 0.6 0.7 0.3 0.15 0.43 0.5 1.1 1 | 9 | 250.75/382.53 | 54.17 | 1.0058 |  |
| 0.55 0.7 0.3 0.15 0.48 0.5 1.1 1 | 9 | 255.39/391.13 | 53.704 | 1.0111 | schematic: CLK->Z 255.4 ps > target 250.8 ps at typ |
| 0.65 0.7 0.3 0.15 0.48 0.5 1.1 1 | 9 | 244.04/370.9 | 54.541 | 0.9968 |  |
| 0.6 0.7 0.3 0.15 0.48 0.5 1.1 1 | 9 | 249.06/379.88 | 54.118 | 1.0041 |  |
| 0.7 0.7 0.3 0.15 0.48 0.5 1.1 1 | 9 | 240.04/363.66 | 54.972 | 0.9893 |  |
| 0.65 0.7 0.35 0.15 0.48 0.5 1.1 1 | 9 | 245.17/373.0 | 54.78 | 1.0033 |  |
| 0.6 0.7 0.35 0.15 0.48 0.5 1.1 1 | 9 | 250.27/382.12 | 54.355 | 1.0097 |  |
| 0.65 0.7 0.3 0.2 0.48 0.5 1.1 1 | 9 | 252.95/387.29 | 55.558 | 1.0053 | schematic: CLK->Z 252.9 ps > target 250.8 ps at typ |
| 0.6 0.7 0.3 0.2 0.48 0.5 1.1 1 | 9 | 258.93/398.19 | 55.156 | 1.0118 | schematic: CLK->Z 258.9 ps > target 250.8 ps at typ |
| 0.65 0.7 0.3 0.15 0.53 0.5 1.1 1 | 9 | 243.02/369.31 | 54.529 | 0.9952 |  |
| 0.6 0.7 0.3 0.15 0.53 0.5 1.1 1 | 9 | 247.86/378.0 | 54.1 | 1.0026 |  |
| 0.65 0.7 0.3 0.15 0.48 0.5 1.15 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.7 0.3 0.15 0.48 0.5 1.15 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.7 0.3 0.15 0.48 0.55 1.05 1 | 9 | 248.81/378.24 | 54.615 | 0.9977 |  |
| 0.65 0.7 0.3 0.15 0.43 0.55 1.1 1 | 9 | 247.77/376.78 | 54.856 | 1.0002 |  |
| 0.65 0.7 0.3 0.15 0.48 0.55 1.1 1 | 9 | 246.3/374.47 | 54.808 | 0.9983 |  |
| 0.6 0.7 0.3 0.15 0.48 0.55 1.1 1 | 9 | 251.49/383.72 | 54.385 | 1.0055 | schematic: CLK->Z 251.5 ps > target 250.8 ps at typ |
| 0.7 0.7 0.3 0.15 0.48 0.55 1.1 1 | 9 | 242.15/367.0 | 55.239 | 0.9908 |  |
| 0.65 0.7 0.35 0.15 0.48 0.55 1.1 1 | 9 | 247.43/376.58 | 55.047 | 1.0047 |  |
| 0.65 0.7 0.3 0.2 0.48 0.55 1.1 1 | 9 | 255.27/391.0 | 55.827 | 1.0065 | schematic: CLK->Z 255.3 ps > target 250.8 ps at typ |
| 0.65 0.7 0.3 0.15 0.53 0.55 1.1 1 | 9 | 245.26/372.83 | 54.794 | 0.9967 |  |
| 0.65 0.7 0.3 0.15 0.48 0.55 1.15 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.7 0.3 0.15 0.48 0.6 1.05 1 | 9 | 251.09/381.83 | 54.882 | 0.9992 | schematic: CLK->Z 251.1 ps > target 250.8 ps at typ |
| 0.65 0.7 0.3 0.15 0.43 0.6 1.1 1 | 9 | 250.06/380.39 | 55.124 | 1.0016 |  |
| 0.65 0.7 0.3 0.15 0.48 0.6 1.1 1 | 9 | 248.55/378.02 | 55.073 | 0.9997 |  |
| 0.6 0.7 0.3 0.15 0.48 0.6 1.1 1 | 9 | 253.91/387.55 | 54.65 | 1.0068 | schematic: CLK->Z 253.9 ps > target 250.8 ps at typ |
| 0.7 0.7 0.3 0.15 0.48 0.6 1.1 1 | 9 | 244.26/370.33 | 55.504 | 0.9923 |  |
| 0.65 0.7 0.35 0.15 0.48 0.6 1.1 1 | 9 | 249.68/380.14 | 55.312 | 1.0061 |  |
| 0.65 0.7 0.3 0.2 0.48 0.6 1.1 1 | 9 | 257.58/394.69 | 56.095 | 1.0077 | schematic: CLK->Z 257.6 ps > target 250.8 ps at typ |
| 0.65 0.7 0.3 0.15 0.53 0.6 1.1 1 | 9 | 247.48/376.35 | 55.057 | 0.9981 |  |
| 0.65 0.7 0.3 0.15 0.48 0.6 1.15 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.7 0.3 0.15 0.48 0.65 1.1 1 | 9 | 250.8/381.57 | 55.337 | 1.0011 |  |
| 0.55 0.7 0.3 0.15 0.48 0.3 0.5 2 | 10 | 266.91/410.21 | 53.903 | 1.0128 | schematic: CLK->Z 266.9 ps > target 250.8 ps at typ |
| 0.65 0.7 0.3 0.15 0.48 0.3 0.5 2 | 10 | 254.96/389.01 | 54.741 | 0.9988 | schematic: CLK->Z 255.0 ps > target 250.8 ps at typ |
| 0.55 0.7 0.3 0.15 0.53 0.3 0.5 2 | 11 | 265.32/407.71 | 53.868 | 1.0116 | schematic: CLK->Z 265.3 ps > target 250.8 ps at typ |
| 0.65 0.7 0.3 0.15 0.43 0.3 0.55 2 | 10 | 250.94/382.53 | 55.172 | 1.0017 | schematic: CLK->Z 250.9 ps > target 250.8 ps at typ |
| 0.55 0.7 0.3 0.15 0.48 0.3 0.55 2 | 10 | 261.64/401.82 | 54.286 | 1.0138 | schematic: CLK->Z 261.6 ps > target 250.8 ps at typ |
| 0.65 0.7 0.3 0.15 0.48 0.3 0.55 2 | 10 | 249.38/380.08 | 55.12 | 0.9999 |  |
| 0.6 0.7 0.3 0.15 0.48 0.3 0.55 2 | 10 | 254.81/389.74 | 54.698 | 1.0069 | schematic: CLK->Z 254.8 ps > target 250.8 ps at typ |
| 0.7 0.7 0.3 0.15 0.48 0.3 0.55 2 | 10 | 245.03/372.29 | 55.55 | 0.9925 |  |
| 0.65 0.7 0.35 0.15 0.48 0.3 0.55 2 | 10 | 250.52/382.22 | 55.359 | 1.0062 |  |
| 0.65 0.7 0.3 0.2 0.48 0.3 0.55 2 | 10 | 258.56/397.1 | 56.147 | 1.0078 | schematic: CLK->Z 258.6 ps > target 250.8 ps at typ |
| 0.65 0.7 0.3 0.15 0.53 0.3 0.55 2 | 11 | 248.27/378.35 | 55.102 | 0.9983 |  |
| 0.65 0.7 0.3 0.15 0.48 0.3 0.6 2 | 10 | 245.05/373.23 | 55.506 | 1.0009 |  |
| 0.55 0.7 0.3 0.15 0.48 0.3 1.0 2 | 10 | 247.96/381.78 | 57.897 | 1.0208 |  |
| 0.55 0.7 0.3 0.15 0.53 0.3 1.0 2 | 11 | 246.36/379.22 | 57.873 | 1.0197 |  |
| 0.55 0.7 0.3 0.15 0.48 0.3 1.05 2 | 10 | 248.18/382.37 | 58.306 | 1.0214 |  |
| 0.55 0.7 0.3 0.15 0.48 0.3 1.1 2 | 10 | 248.58/383.22 | 58.715 | 1.022 |  |
| 0.65 0.7 0.3 0.15 0.48 0.35 0.55 2 | 10 | 253.93/387.27 | 55.654 | 1.0025 | schematic: CLK->Z 253.9 ps > target 250.8 ps at typ |
| 0.55 0.7 0.3 0.15 0.48 0.35 1.1 2 | 10 | 253.2/390.53 | 59.231 | 1.0236 | schematic: CLK->Z 253.2 ps > target 250.8 ps at typ |
| 0.55 0.7 0.3 0.15 0.48 0.4 1.1 2 | 10 | 257.81/397.81 | 59.746 | 1.025 | schematic: CLK->Z 257.8 ps > target 250.8 ps at typ |
| 0.6 0.7 0.3 0.15 0.48 0.4 1.1 2 | 10 | 248.26/381.13 | 60.14 | 1.0188 |  |
| 0.6 0.7 0.3 0.15 0.48 0.45 1.1 2 | 10 | 252.48/387.79 | 60.653 | 1.0203 | schematic: CLK->Z 252.5 ps > target 250.8 ps at typ |
| 0.65 0.7 0.3 0.15 0.48 0.5 1.1 2 | 10 | 248.36/379.91 | 61.572 | 1.0155 |  |
| 0.6 0.7 0.3 0.15 0.48 0.5 1.1 2 | 10 | 256.7/394.44 | 61.167 | 1.0216 | schematic: CLK->Z 256.7 ps > target 250.8 ps at typ |
| 0.65 0.7 0.3 0.15 0.48 0.55 1.1 2 | 10 | 252.27/386.06 | 62.086 | 1.0169 | schematic: CLK->Z 252.3 ps > target 250.8 ps at typ |
| 0.65 0.7 0.3 0.15 0.48 0.6 1.1 2 | 10 | 256.18/392.19 | 62.602 | 1.0181 | schematic: CLK->Z 256.2 ps > target 250.8 ps at typ |
| 0.65 0.7 0.3 0.15 0.48 0.3 0.35 3 | 12 | 266.56/409.91 | 56.559 | 1.0068 | schematic: CLK->Z 266.6 ps > target 250.8 ps at typ |
| 0.65 0.7 0.3 0.15 0.48 0.3 0.55 3 | 12 | 248.23/379.39 | 58.883 | 1.011 |  |
| 0.65 0.75 0.3 0.15 0.48 0.3 0.55 1 | 9 | 293.39/447.8 | 51.672 | 0.9799 | schematic: CLK->Z 293.4 ps > target 250.8 ps at typ |
| 0.65 0.75 0.35 0.15 0.48 0.3 0.55 1 | 9 | 294.51/449.85 | 51.892 | 0.9865 | schematic: CLK->Z 294.5 ps > target 250.8 ps at typ |
| 0.65 0.75 0.45 0.15 0.48 0.3 0.55 1 | 9 | 296.69/453.78 | 52.32 | 0.9953 | schematic: CLK->Z 296.7 ps > target 250.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.55 1 | 9 | 291.21/443.67 | 53.214 | 0.9829 | schematic: CLK->Z 291.2 ps > target 250.8 ps at typ |
| 0.55 0.75 0.3 0.15 0.48 0.3 1.0 1 | 9 | 246.82/377.45 | 52.402 | 1.0035 |  |
| 0.55 0.75 0.3 0.15 0.53 0.3 1.0 1 | 9 | 245.57/375.49 | 52.387 | 1.0021 |  |
| 0.55 0.75 0.3 0.15 0.48 0.3 1.05 1 | 9 | 244.26/373.63 | 52.6 | 1.0042 |  |
| 0.55 0.75 0.3 0.15 0.48 0.3 1.1 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.55 0.75 0.3 0.15 0.48 0.35 1.1 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 1 | 9 | 309.89/473.19 | 55.418 | 1.008 | schematic: CLK->Z 309.9 ps > target 250.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.55 1 | 9 | 296.06/451.34 | 53.787 | 0.9876 | schematic: CLK->Z 296.1 ps > target 250.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 1 | 9 | 269.31/408.53 | 55.043 | 1.0019 | schematic: CLK->Z 269.3 ps > target 250.8 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 1 | 9 | 273.06/415.18 | 55.896 | 1.011 | schematic: CLK->Z 273.1 ps > target 250.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 1 | 9 | 260.42/395.03 | 54.429 | 0.9915 | schematic: CLK->Z 260.4 ps > target 250.8 ps at typ |
| 0.55 0.75 0.3 0.15 0.48 0.4 1.1 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.75 0.3 0.15 0.48 0.4 1.1 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.75 0.3 0.15 0.48 0.45 1.1 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.3 0.15 0.48 0.5 1.1 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.75 0.3 0.15 0.48 0.5 1.1 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.3 0.15 0.48 0.55 1.1 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.3 0.15 0.48 0.6 1.1 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.35 0.15 0.48 0.6 1.1 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.45 0.15 0.48 0.6 1.1 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.48 0.6 1.1 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.1 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.48 0.8 1.1 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.28 0.8 1.2 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.2 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.48 0.8 1.2 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.35 0.15 0.48 0.3 0.45 2 | 10 | 260.28/398.44 | 54.789 | 1.0038 | schematic: CLK->Z 260.3 ps > target 250.8 ps at typ |
| 0.65 0.75 0.45 0.15 0.48 0.3 0.45 2 | 10 | 262.48/402.47 | 55.239 | 1.0119 | schematic: CLK->Z 262.5 ps > target 250.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.45 2 | 10 | 254.55/388.23 | 56.117 | 1.0009 | schematic: CLK->Z 254.6 ps > target 250.8 ps at typ |
| 0.65 0.75 0.3 0.15 0.48 0.3 0.5 2 | 10 | 251.92/384.61 | 54.926 | 0.9986 | schematic: CLK->Z 251.9 ps > target 250.8 ps at typ |
| 0.65 0.75 0.35 0.15 0.48 0.3 0.5 2 | 10 | 253.05/386.72 | 55.162 | 1.0049 | schematic: CLK->Z 253.1 ps > target 250.8 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.55 2 | 10 | 251.12/383.51 | 55.695 | 1.0095 | schematic: CLK->Z 251.1 ps > target 250.8 ps at typ |
| 0.65 0.75 0.45 0.15 0.38 0.3 0.55 2 | 10 | 253.31/387.5 | 56.155 | 1.0169 | schematic: CLK->Z 253.3 ps > target 250.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.3 0.55 2 | 10 | 244.05/371.1 | 56.999 | 1.0067 |  |
| 0.65 0.75 0.3 0.15 0.43 0.3 0.55 2 | 10 | 247.85/378.04 | 55.356 | 1.0016 |  |
| 0.65 0.75 0.35 0.15 0.43 0.3 0.55 2 | 10 | 248.98/380.14 | 55.595 | 1.0076 |  |
| 0.65 0.75 0.3 0.15 0.48 0.3 0.55 2 | 10 | 246.35/375.68 | 55.305 | 0.9997 |  |
| 0.6 0.75 0.3 0.15 0.48 0.3 0.55 2 | 10 | 251.84/385.43 | 54.883 | 1.0068 | schematic: CLK->Z 251.8 ps > target 250.8 ps at typ |
| 0.7 0.75 0.3 0.15 0.48 0.3 0.55 2 | 10 | 241.93/367.78 | 55.735 | 0.9924 |  |
| 0.55 0.75 0.35 0.15 0.48 0.3 0.55 2 | 10 | 260.04/400.03 | 54.707 | 1.0184 | schematic: CLK->Z 260.0 ps > target 250.8 ps at typ |
| 0.65 0.75 0.35 0.15 0.48 0.3 0.55 2 | 10 | 247.47/377.79 | 55.545 | 1.0061 |  |
| 0.6 0.75 0.35 0.15 0.48 0.3 0.55 2 | 10 | 253.04/387.69 | 55.121 | 1.0123 | schematic: CLK->Z 253.0 ps > target 250.8 ps at typ |
| 0.75 0.75 0.35 0.15 0.48 0.3 0.55 2 | 10 | 239.35/363.22 | 56.414 | 0.993 |  |
| 0.7 0.75 0.35 0.15 0.48 0.3 0.55 2 | 10 | 242.98/369.77 | 55.976 | 0.9996 |  |
| 0.65 0.75 0.4 0.15 0.48 0.3 0.55 2 | 10 | 248.57/379.82 | 55.777 | 1.0107 |  |
| 0.55 0.75 0.45 0.15 0.48 0.3 0.55 2 | 10 | 262.58/404.68 | 55.162 | 1.0248 | schematic: CLK->Z 262.6 ps > target 250.8 ps at typ |
| 0.65 0.75 0.45 0.15 0.48 0.3 0.55 2 | 10 | 249.65/381.8 | 56.004 | 1.0143 |  |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.55 2 | 10 | 241.28/366.79 | 56.878 | 1.0035 |  |
| 0.85 0.75 0.45 0.15 0.48 0.3 0.55 2 | 11 | 235.74/356.66 | 57.77 | 0.9923 |  |
| 0.65 0.75 0.55 0.15 0.48 0.3 0.55 2 | 10 | 251.77/385.63 | 56.444 | 1.0197 | schematic: CLK->Z 251.8 ps > target 250.8 ps at typ |
| 0.75 0.75 0.55 0.15 0.48 0.3 0.55 2 | 10 | 243.14/370.17 | 57.321 | 1.0101 |  |
| 0.65 0.75 0.3 0.2 0.48 0.3 0.55 2 | 10 | 255.34/392.32 | 56.327 | 1.0077 | schematic: CLK->Z 255.3 ps > target 250.8 ps at typ |
| 0.65 0.75 0.35 0.2 0.48 0.3 0.55 2 | 10 | 256.48/394.44 | 56.568 | 1.0131 | schematic: CLK->Z 256.5 ps > target 250.8 ps at typ |
| 0.65 0.75 0.35 0.25 0.48 0.3 0.55 2 | 10 | 266.47/412.49 | 57.659 | 1.0185 | schematic: CLK->Z 266.5 ps > target 250.8 ps at typ |
| 0.65 0.75 0.45 0.25 0.48 0.3 0.55 2 | 10 | 268.71/416.59 | 58.124 | 1.0247 | schematic: CLK->Z 268.7 ps > target 250.8 ps at typ |
| 0.75 0.75 0.45 0.25 0.48 0.3 0.55 2 | 10 | 257.16/395.39 | 58.92 | 1.0157 | schematic: CLK->Z 257.2 ps > target 250.8 ps at typ |
| 0.65 0.75 0.3 0.15 0.53 0.3 0.55 2 | 11 | 245.28/374.0 | 55.289 | 0.9982 |  |
| 0.65 0.75 0.35 0.15 0.53 0.3 0.55 2 | 11 | 246.41/376.13 | 55.529 | 1.0048 |  |
| 0.65 0.75 0.35 0.15 0.58 0.3 0.55 2 | 11 | 245.65/374.95 | 55.537 | 1.0036 |  |
| 0.65 0.75 0.45 0.15 0.58 0.3 0.55 2 | 11 | 247.83/378.98 | 55.997 | 1.0126 |  |
| 0.75 0.75 0.45 0.15 0.58 0.3 0.55 2 | 11 | 239.96/364.74 | 56.887 | 1.0012 |  |
| 0.65 0.75 0.3 0.15 0.48 0.3 0.6 2 | 10 | 242.0/368.82 | 55.692 | 1.0008 |  |
| 0.65 0.75 0.35 0.15 0.48 0.3 0.6 2 | 10 | 243.13/370.93 | 55.934 | 1.0071 |  |
| 0.65 0.75 0.35 0.15 0.48 0.3 0.65 2 | 10 | 239.74/365.64 | 56.328 | 1.0082 |  |
| 0.65 0.75 0.45 0.15 0.48 0.3 0.65 2 | 10 | 241.91/369.63 | 56.797 | 1.0165 |  |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.65 2 | 10 | 233.05/353.81 | 57.666 | 1.0058 |  |
| 0.65 0.75 0.3 0.15 0.48 0.35 0.55 2 | 10 | 250.84/382.77 | 55.839 | 1.0024 | schematic: CLK->Z 250.8 ps > target 250.8 ps at typ |
| 0.65 0.75 0.35 0.15 0.48 0.35 0.55 2 | 10 | 251.97/384.9 | 56.079 | 1.0086 | schematic: CLK->Z 252.0 ps > target 250.8 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.35 2 | 10 | 300.67/463.63 | 58.158 | 1.0206 | schematic: CLK->Z 300.7 ps > target 250.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.35 2 | 10 | 285.73/439.59 | 56.5 | 1.0041 | schematic: CLK->Z 285.7 ps > target 250.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.45 2 | 10 | 262.87/401.38 | 57.192 | 1.0064 | schematic: CLK->Z 262.9 ps > target 250.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 | 10 | 258.86/394.29 | 58.544 | 1.016 | schematic: CLK->Z 258.9 ps > target 250.8 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.55 2 | 10 | 295.98/458.41 | 57.981 | 1.0391 | schematic: CLK->Z 296.0 ps > target 250.8 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 | 10 | 262.62/401.02 | 59.426 | 1.0244 | schematic: CLK->Z 262.6 ps > target 250.8 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.55 2 | 10 | 266.31/407.52 | 60.274 | 1.0296 | schematic: CLK->Z 266.3 ps > target 250.8 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.55 2 | 10 | 314.94/504.14 | 64.719 | 1.0377 | schematic: CLK->Z 314.9 ps > target 250.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.4 0.55 2 | 10 | 252.21/383.98 | 58.082 | 1.0115 | schematic: CLK->Z 252.2 ps > target 250.8 ps at typ |
| 0.65 0.75 0.35 0.15 0.48 0.4 0.55 2 | 10 | 256.43/391.96 | 56.607 | 1.0109 | schematic: CLK->Z 256.4 ps > target 250.8 ps at typ |
| 0.75 0.75 0.35 0.15 0.48 0.4 0.55 2 | 10 | 247.26/375.69 | 57.473 | 0.9984 |  |
| 0.55 0.75 0.45 0.15 0.48 0.4 0.55 2 | 10 | 273.06/421.33 | 56.23 | 1.0289 | schematic: CLK->Z 273.1 ps > target 250.8 ps at typ |
| 0.65 0.75 0.45 0.15 0.48 0.4 0.55 2 | 10 | 258.63/396.02 | 57.069 | 1.0189 | schematic: CLK->Z 258.6 ps > target 250.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.55 2 | 10 | 249.21/379.31 | 57.94 | 1.0086 |  |
| 0.85 0.75 0.45 0.15 0.48 0.4 0.55 2 | 11 | 242.89/367.92 | 58.83 | 0.9978 |  |
| 0.95 0.75 0.45 0.15 0.48 0.4 0.55 2 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.55 0.15 0.48 0.4 0.55 2 | 10 | 251.08/382.72 | 58.385 | 1.0149 | schematic: CLK->Z 251.1 ps > target 250.8 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.55 2 | 10 | 252.91/386.02 | 58.817 | 1.0196 | schematic: CLK->Z 252.9 ps > target 250.8 ps at typ |
| 0.75 0.75 0.45 0.25 0.48 0.4 0.55 2 | 10 | 265.49/408.73 | 60.001 | 1.0195 | schematic: CLK->Z 265.5 ps > target 250.8 ps at typ |
| 0.75 0.75 0.45 0.35 0.48 0.4 0.55 2 | 10 | 284.51/442.71 | 62.268 | 1.0268 | schematic: CLK->Z 284.5 ps > target 250.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.58 0.4 0.55 2 | 11 | 247.73/377.02 | 57.934 | 1.0064 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.65 2 | 10 | 240.69/365.85 | 58.717 | 1.0105 |  |
| 0.55 0.75 0.45 0.15 0.28 0.4 0.75 2 | 10 | 278.44/430.36 | 58.624 | 1.0362 | schematic: CLK->Z 278.4 ps > target 250.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 | 10 | 244.5/371.91 | 60.04 | 1.0192 |  |
| 0.95 0.75 0.45 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.75 2 | 10 | 283.49/439.37 | 59.525 | 1.0418 | schematic: CLK->Z 283.5 ps > target 250.8 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 | 10 | 248.18/378.53 | 60.948 | 1.0277 |  |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.75 2 | 10 | 251.78/384.89 | 61.81 | 1.0328 | schematic: CLK->Z 251.8 ps > target 250.8 ps at typ |
| 0.75 0.75 0.45 0.35 0.28 0.4 0.75 2 | 10 | 292.9/467.64 | 65.003 | 1.0344 | schematic: CLK->Z 292.9 ps > target 250.8 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.75 2 | 10 | 297.02/475.21 | 65.947 | 1.0395 | schematic: CLK->Z 297.0 ps > target 250.8 ps at typ |
| 0.55 0.75 0.45 0.15 0.48 0.4 0.75 2 | 10 | 261.28/403.2 | 57.821 | 1.0321 | schematic: CLK->Z 261.3 ps > target 250.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 2 | 10 | 235.28/357.49 | 59.51 | 1.0123 |  |
| 0.95 0.75 0.45 0.15 0.48 0.4 0.75 2 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.75 2 | 10 | 238.93/364.12 | 60.414 | 1.0233 |  |
| 0.75 0.75 0.45 0.35 0.48 0.4 0.75 2 | 10 | 268.05/416.67 | 63.658 | 1.0289 | schematic: CLK->Z 268.0 ps > target 250.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.95 2 | 10 | 239.0/363.92 | 61.622 | 1.0219 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 2 | 10 | 242.62/370.46 | 62.555 | 1.0305 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.95 2 | 10 | 229.86/349.51 | 61.121 | 1.0154 |  |
| 0.75 0.75 0.45 0.15 0.48 0.5 0.55 2 | 10 | 257.03/391.66 | 58.983 | 1.0128 | schematic: CLK->Z 257.0 ps > target 250.8 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.55 2 | 10 | 279.54/427.72 | 61.618 | 1.0309 | schematic: CLK->Z 279.5 ps > target 250.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.6 0.55 2 | 10 | 264.8/403.89 | 60.014 | 1.0165 | schematic: CLK->Z 264.8 ps > target 250.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.6 0.75 2 | 10 | 260.29/396.75 | 62.187 | 1.0252 | schematic: CLK->Z 260.3 ps > target 250.8 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.75 2 | 10 | 264.02/403.48 | 63.099 | 1.0334 | schematic: CLK->Z 264.0 ps > target 250.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.6 0.75 2 | 10 | 249.9/380.49 | 61.554 | 1.0191 |  |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.35 3 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input B on a Metal2 track (network too dense) |
| 0.65 0.75 0.3 0.15 0.48 0.3 0.35 3 | 12 | 263.33/405.18 | 56.744 | 1.0067 | schematic: CLK->Z 263.3 ps > target 250.8 ps at typ |
| 0.65 0.75 0.35 0.15 0.48 0.3 0.35 3 | 12 | 264.48/407.36 | 56.983 | 1.0127 | schematic: CLK->Z 264.5 ps > target 250.8 ps at typ |
| 0.65 0.75 0.45 0.15 0.48 0.3 0.35 3 | 12 | 266.71/411.47 | 57.444 | 1.0206 | schematic: CLK->Z 266.7 ps > target 250.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.35 3 | 12 | 256.74/393.84 | 58.314 | 1.0104 | schematic: CLK->Z 256.7 ps > target 250.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.5 3 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input B on a Metal2 track (network too dense) |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.5 3 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input B on a Metal2 track (network too dense) |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.5 3 | 12 | 239.84/365.55 | 60.064 | 1.0143 |  |
| 0.65 0.75 0.3 0.15 0.48 0.3 0.55 3 | 12 | 244.98/374.63 | 59.068 | 1.011 |  |
| 0.65 0.75 0.35 0.15 0.48 0.3 0.55 3 | 12 | 246.11/376.78 | 59.32 | 1.0171 |  |
| 0.65 0.75 0.45 0.15 0.48 0.3 0.55 3 | 12 | 248.29/380.84 | 59.805 | 1.0252 |  |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.55 3 | 12 | 236.99/360.99 | 60.662 | 1.0154 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 3 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input B on a Metal2 track (network too dense) |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.55 3 | 12 | 247.83/378.04 | 62.196 | 1.0201 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 3 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input B on a Metal2 track (network too dense) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 3 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input B on a Metal2 track (network too dense) |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 3 | 12 | 242.55/370.03 | 64.6 | 1.0232 |  |
| 0.65 0.8 0.3 0.15 0.48 0.3 0.55 2 | 10 | 243.65/371.8 | 55.491 | 0.9996 |  |
| 0.65 0.8 0.35 0.15 0.48 0.3 0.55 2 | 10 | 244.77/373.9 | 55.731 | 1.0059 |  |
| 0.65 0.85 0.35 0.15 0.48 0.3 0.55 2 | 10 | 242.35/370.45 | 55.919 | 1.0058 |  |
| 0.65 0.85 0.45 0.15 0.48 0.3 0.55 2 | 10 | 244.49/374.38 | 56.379 | 1.0141 |  |
| 0.75 0.85 0.45 0.15 0.48 0.3 0.55 2 | 10 | 235.9/359.02 | 57.254 | 1.0033 |  |
| 0.75 0.85 0.45 0.15 0.48 0.4 0.55 2 | 10 | 243.65/371.26 | 58.316 | 1.0084 |  |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.45 0.15 0.48 0.4 0.55 2 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.45 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.45 0.15 0.48 0.4 0.75 2 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.55 0.5 0.3 0.15 0.53 0.3 1.0 1 | 10 | 263.38/401.7 | 51.472 | 1.0029 | schematic: CLK->Z 263.4 ps > target 222.62 ps at typ |
| 0.75 0.5 0.3 0.15 0.53 0.3 1.0 1 | 10 | 250.2/377.22 | 53.208 | 0.9702 | schematic: CLK->Z 250.2 ps > target 222.62 ps at typ |
| 0.75 0.5 0.3 0.15 0.53 0.3 1.0 2 | 11 | 240.02/363.24 | 58.823 | 0.9918 | schematic: CLK->Z 240.0 ps > target 222.62 ps at typ |
| 0.75 0.6 0.3 0.15 0.53 0.3 1.0 2 | 11 | 229.56/347.24 | 59.188 | 0.9918 | schematic: CLK->Z 229.6 ps > target 222.62 ps at typ |
| 0.75 0.65 0.3 0.15 0.53 0.3 0.95 2 | 11 | 225.94/341.71 | 58.968 | 0.991 | schematic: CLK->Z 225.9 ps > target 222.62 ps at typ |
| 0.75 0.65 0.3 0.15 0.53 0.3 1.0 2 | 11 | 225.4/341.01 | 59.373 | 0.9918 | schematic: CLK->Z 225.4 ps > target 222.62 ps at typ |
| 0.55 0.7 0.3 0.15 0.53 0.3 0.8 1 | 9 | 263.23/402.09 | 51.429 | 0.9991 | schematic: CLK->Z 263.2 ps > target 222.62 ps at typ |
| 0.75 0.7 0.3 0.15 0.53 0.3 0.8 1 | 10 | 249.66/377.05 | 53.181 | 0.9661 | schematic: CLK->Z 249.7 ps > target 222.62 ps at typ |
| 0.75 0.7 0.3 0.15 0.53 0.3 0.95 1 | 10 | 236.73/357.16 | 53.746 | 0.9689 | schematic: CLK->Z 236.7 ps > target 222.62 ps at typ |
| 0.55 0.7 0.3 0.15 0.33 0.3 1.0 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input B on a Metal2 track (network too dense) |
| 0.75 0.7 0.3 0.15 0.33 0.3 1.0 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input B on a Metal2 track (network too dense) |
| 0.35 0.7 0.3 0.15 0.53 0.3 1.0 1 | 9 | 288.63/451.92 | 50.647 | 1.0311 | schematic: CLK->Z 288.6 ps > target 222.62 ps at typ |
| 0.55 0.7 0.3 0.15 0.53 0.3 1.0 1 | 9 | 248.23/379.31 | 52.201 | 1.0023 | schematic: CLK->Z 248.2 ps > target 222.62 ps at typ |
| 0.75 0.7 0.3 0.15 0.53 0.3 1.0 1 | 10 | 233.46/352.19 | 53.939 | 0.9699 | schematic: CLK->Z 233.5 ps > target 222.62 ps at typ |
| 0.95 0.7 0.3 0.15 0.53 0.3 1.0 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.55 0.7 0.5 0.15 0.53 0.3 1.0 1 | 9 | 253.29/388.51 | 53.093 | 1.0173 | schematic: CLK->Z 253.3 ps > target 222.62 ps at typ |
| 0.75 0.7 0.5 0.15 0.53 0.3 1.0 1 | 10 | 237.3/359.28 | 54.849 | 0.9947 | schematic: CLK->Z 237.3 ps > target 222.62 ps at typ |
| 0.55 0.7 0.3 0.35 0.53 0.3 1.0 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.7 0.3 0.35 0.53 0.3 1.0 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.55 0.7 0.3 0.15 0.53 0.3 1.2 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.7 0.3 0.15 0.53 0.3 1.2 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.55 0.7 0.3 0.15 0.53 0.5 1.0 1 | 9 | 258.92/396.29 | 53.288 | 1.0087 | schematic: CLK->Z 258.9 ps > target 222.62 ps at typ |
| 0.75 0.7 0.3 0.15 0.53 0.5 1.0 1 | 10 | 241.64/365.06 | 55.02 | 0.978 | schematic: CLK->Z 241.6 ps > target 222.62 ps at typ |
| 0.75 0.7 0.3 0.15 0.53 0.6 1.2 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.55 0.7 0.3 0.15 0.53 0.3 0.5 2 | 11 | 265.32/407.71 | 53.868 | 1.0116 | schematic: CLK->Z 265.3 ps > target 222.62 ps at typ |
| 0.75 0.7 0.3 0.15 0.53 0.3 0.5 2 | 11 | 246.49/373.95 | 55.596 | 0.9817 | schematic: CLK->Z 246.5 ps > target 222.62 ps at typ |
| 0.75 0.7 0.3 0.15 0.53 0.3 0.8 2 | 11 | 225.57/341.04 | 57.947 | 0.9883 | schematic: CLK->Z 225.6 ps > target 222.62 ps at typ |
| 0.75 0.7 0.3 0.15 0.53 0.3 0.9 2 | 11 | 223.11/337.46 | 58.751 | 0.9901 | schematic: CLK->Z 223.1 ps > target 222.62 ps at typ |
| 0.75 0.7 0.3 0.15 0.48 0.3 0.95 2 | 11 | 223.15/337.69 | 59.152 | 0.9928 | schematic: CLK->Z 223.2 ps > target 222.62 ps at typ |
| 0.75 0.7 0.3 0.15 0.53 0.3 0.95 2 | 11 | 222.33/336.37 | 59.155 | 0.991 |  |
| 0.7 0.7 0.3 0.15 0.53 0.3 0.95 2 | 11 | 226.63/344.07 | 58.722 | 0.9983 | schematic: CLK->Z 226.6 ps > target 222.62 ps at typ |
| 0.8 0.7 0.3 0.15 0.53 0.3 0.95 2 | 11 | 218.78/329.97 | 59.593 | 0.9834 |  |
| 0.75 0.7 0.35 0.15 0.53 0.3 0.95 2 | 11 | 223.33/338.3 | 59.414 | 0.9994 | schematic: CLK->Z 223.3 ps > target 222.62 ps at typ |
| 0.75 0.7 0.3 0.2 0.53 0.3 0.95 2 | 11 | 229.1/348.75 | 60.114 | 0.9994 | schematic: CLK->Z 229.1 ps > target 222.62 ps at typ |
| 0.75 0.7 0.3 0.15 0.58 0.3 0.95 2 | 11 | 221.74/335.42 | 59.179 | 0.9893 |  |
| 0.75 0.7 0.3 0.15 0.33 0.3 1.0 2 | 10 | 227.84/345.35 | 59.782 | 1.0011 | schematic: CLK->Z 227.8 ps > target 222.62 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 1.0 2 | 10 | 223.77/338.86 | 59.583 | 0.9957 | schematic: CLK->Z 223.8 ps > target 222.62 ps at typ |
| 0.75 0.7 0.3 0.15 0.48 0.3 1.0 2 | 11 | 222.6/336.98 | 59.557 | 0.9936 |  |
| 0.55 0.7 0.3 0.15 0.53 0.3 1.0 2 | 11 | 246.36/379.22 | 57.873 | 1.0197 | schematic: CLK->Z 246.4 ps > target 222.62 ps at typ |
| 0.65 0.7 0.3 0.15 0.53 0.3 1.0 2 | 11 | 231.58/353.11 | 58.7 | 1.0062 | schematic: CLK->Z 231.6 ps > target 222.62 ps at typ |
| 0.75 0.7 0.3 0.15 0.53 0.3 1.0 2 | 11 | 221.77/335.64 | 59.56 | 0.9918 |  |
| 0.7 0.7 0.3 0.15 0.53 0.3 1.0 2 | 11 | 226.19/343.54 | 59.127 | 0.9991 | schematic: CLK->Z 226.2 ps > target 222.62 ps at typ |
| 0.85 0.7 0.3 0.15 0.53 0.3 1.0 2 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.7 0.3 0.15 0.53 0.3 1.0 2 | 11 | 218.12/329.07 | 59.997 | 0.9843 |  |
| 0.95 0.7 0.3 0.15 0.53 0.3 1.0 2 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.7 0.35 0.15 0.53 0.3 1.0 2 | 11 | 222.77/337.57 | 59.819 | 1.0002 | schematic: CLK->Z 222.8 ps > target 222.62 ps at typ |
| 0.75 0.7 0.4 0.15 0.53 0.3 1.0 2 | 11 | 223.74/339.41 | 60.074 | 1.0066 | schematic: CLK->Z 223.7 ps > target 222.62 ps at typ |
| 0.75 0.7 0.5 0.15 0.53 0.3 1.0 2 | 11 | 225.61/342.88 | 60.563 | 1.0153 | schematic: CLK->Z 225.6 ps > target 222.62 ps at typ |
| 0.75 0.7 0.3 0.2 0.53 0.3 1.0 2 | 11 | 228.51/347.98 | 60.516 | 1.0001 | schematic: CLK->Z 228.5 ps > target 222.62 ps at typ |
| 0.75 0.7 0.3 0.25 0.53 0.3 1.0 2 | 11 | 235.76/360.96 | 61.51 | 1.0063 | schematic: CLK->Z 235.8 ps > target 222.62 ps at typ |
| 0.75 0.7 0.3 0.35 0.53 0.3 1.0 2 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.7 0.3 0.15 0.58 0.3 1.0 2 | 11 | 221.18/334.68 | 59.583 | 0.9902 |  |
| 0.75 0.7 0.3 0.15 0.63 0.3 1.0 2 | 11 | 220.76/334.0 | 59.623 | 0.9888 |  |
| 0.75 0.7 0.3 0.15 0.53 0.3 1.05 2 | 11 | 221.41/335.23 | 59.965 | 0.9926 |  |
| 0.75 0.7 0.3 0.15 0.53 0.3 1.1 2 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.7 0.3 0.15 0.53 0.3 1.2 2 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.7 0.3 0.15 0.53 0.35 0.95 2 | 11 | 225.86/341.91 | 59.668 | 0.9933 | schematic: CLK->Z 225.9 ps > target 222.62 ps at typ |
| 0.75 0.7 0.3 0.15 0.53 0.35 1.0 2 | 11 | 225.27/341.13 | 60.072 | 0.994 | schematic: CLK->Z 225.3 ps > target 222.62 ps at typ |
| 0.75 0.7 0.3 0.15 0.53 0.4 1.0 2 | 11 | 228.74/346.6 | 60.581 | 0.9961 | schematic: CLK->Z 228.7 ps > target 222.62 ps at typ |
| 0.75 0.7 0.3 0.15 0.53 0.5 1.0 2 | 11 | 235.67/357.46 | 61.595 | 0.9999 | schematic: CLK->Z 235.7 ps > target 222.62 ps at typ |
| 0.75 0.7 0.3 0.15 0.53 0.3 0.65 3 | 12 | 233.14/353.69 | 60.922 | 0.9979 | schematic: CLK->Z 233.1 ps > target 222.62 ps at typ |
| 0.75 0.7 0.3 0.15 0.53 0.3 0.95 3 | 12 | 232.97/354.28 | 64.58 | 1.0031 | schematic: CLK->Z 233.0 ps > target 222.62 ps at typ |
| 0.75 0.7 0.3 0.15 0.53 0.3 1.0 3 | 12 | 233.72/355.63 | 65.196 | 1.0039 | schematic: CLK->Z 233.7 ps > target 222.62 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.3 0.95 2 | 11 | 219.14/331.71 | 59.343 | 0.9909 |  |
| 0.75 0.75 0.3 0.15 0.53 0.3 1.0 2 | 11 | 218.57/330.96 | 59.747 | 0.9918 |  |
| 0.75 0.8 0.3 0.15 0.53 0.3 1.0 2 | 11 | 215.73/326.85 | 59.936 | 0.9917 |  |
| 0.55 0.9 0.3 0.15 0.53 0.3 1.0 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.9 0.3 0.15 0.53 0.3 1.0 1 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.9 0.3 0.15 0.53 0.3 1.0 2 |  |  |  |  | layout: dom_and4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
