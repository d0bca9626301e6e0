# Sizing report: dom_and3_1

Targets (ps, at slew 0.0966 ns, load 0.0234 pF): CLK->Z {'typ': 208.0, 'slow': 316.6}, data->Z {'typ': 208.0, 'slow': 316.6}. Droop limit: domino/sim/bench.py DroopLimit.

Accepted: {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.43, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.85}, 10 sites.

- sch typ: CLK->Z 186.4 ps, data->Z 182.27 ps, E 57.7 fJ, X min 1.1498 V, droop pass
- sch slow: CLK->Z 278.63 ps, data->Z 272.77 ps, E 45.912 fJ, X min 1.0139 V, droop pass
- pex typ: CLK->Z 201.84 ps, data->Z 196.53 ps, E 61.086 fJ, X min 1.1882 V, droop pass
- pex slow: CLK->Z 304.2 ps, data->Z 296.58 ps, E 48.563 fJ, X min 1.0691 V, droop pass

Points screened: 245; confirmed (layout, DRC, LVS, extraction): 2; paths searched: 1 (without the oversized start).

## Path

- grow invp_w+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.65, "stack_w": 0.75} schematic
- grow pre_w-0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75} ok
- descend invn_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75}  9
- descend invp_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.65, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75}  9
- descend pre_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.65, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.35, "stack_w": 0.75}  9
- descend keep_l+0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.65, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.35, "stack_w": 0.75}  9
- descend stack_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.65, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.35, "stack_w": 0.65}  9
- descend pre_w-0.05 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.65, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.65}  9
- confirm  {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.65, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.65} pex 9
- grow stack_w+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.65, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.85} schematic
- grow invp_w+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.85} schematic
- grow keep_l+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.58, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.85} ok
- descend keep_l-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.85}  10
- descend keep_l-0.05 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.43, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.85}  10
- confirm  {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.43, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.85} accepted 10

## Every screened point

point = stack_w foot_w pre_w keep_w keep_l invn_w invp_w inv_nf; margin = the screen margin.

| point | sites | CLK->Z typ/slow ps | E fJ | X min V | rejected by |
|---|---|---|---|---|---|
| 0.75 0.55 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.55 0.45 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.65 0.35 0.15 0.28 0.3 0.65 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.65 0.45 0.15 0.28 0.3 0.65 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.65 2 | 9 | 213.75/323.67 | 54.662 | 1.0347 | schematic: CLK->Z 213.7 ps > target 208.0 ps at typ |
| 0.75 0.65 0.35 0.15 0.38 0.3 0.65 2 | 9 | 207.75/312.67 | 55.329 | 1.0268 |  |
| 0.75 0.65 0.45 0.15 0.28 0.3 0.75 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.65 0.45 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.65 0.7 0.3 0.15 0.38 0.3 0.65 2 | 9 | 209.53/317.13 | 54.609 | 1.0302 | schematic: CLK->Z 209.5 ps > target 208.0 ps at typ |
| 0.65 0.7 0.35 0.15 0.38 0.3 0.65 2 | 9 | 210.43/318.79 | 54.848 | 1.0345 | schematic: CLK->Z 210.4 ps > target 208.0 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.65 1 | 8 | 245.29/370.26 | 52.001 | 1.0119 | schematic: CLK->Z 245.3 ps > target 208.0 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.65 1 | 8 | 246.84/372.99 | 52.432 | 1.0181 | schematic: CLK->Z 246.8 ps > target 208.0 ps at typ |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.65 1 | 8 | 244.22/370.09 | 50.703 | 1.0139 | schematic: CLK->Z 244.2 ps > target 208.0 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.65 1 | 8 | 245.12/371.68 | 50.922 | 1.0182 | schematic: CLK->Z 245.1 ps > target 208.0 ps at typ |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.65 1 | 8 | 241.4/364.56 | 51.614 | 1.0092 | schematic: CLK->Z 241.4 ps > target 208.0 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.75 1 | 8 | 231.99/349.66 | 52.718 | 1.0197 | schematic: CLK->Z 232.0 ps > target 208.0 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 1 | 8 | 275.27/418.61 | 53.646 | 1.0274 | schematic: CLK->Z 275.3 ps > target 208.0 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 1 | 8 | 235.96/355.96 | 53.308 | 1.0229 | schematic: CLK->Z 236.0 ps > target 208.0 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 1 | 8 | 239.0/361.29 | 54.15 | 1.0303 | schematic: CLK->Z 239.0 ps > target 208.0 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.6 1.2 1 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.28 0.6 1.2 1 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.3 0.15 0.38 0.6 1.2 1 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.35 0.15 0.38 0.6 1.2 1 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.35 0.15 0.38 0.6 1.2 1 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.1 1 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.28 0.8 1.2 1 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.2 1 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.55 2 | 9 | 213.51/322.23 | 55.246 | 1.026 | schematic: CLK->Z 213.5 ps > target 208.0 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.55 2 | 9 | 215.07/325.03 | 55.701 | 1.0321 | schematic: CLK->Z 215.1 ps > target 208.0 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.55 2 | 9 | 215.49/327.1 | 54.258 | 1.0327 | schematic: CLK->Z 215.5 ps > target 208.0 ps at typ |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.55 2 | 9 | 209.65/316.39 | 54.932 | 1.0247 | schematic: CLK->Z 209.7 ps > target 208.0 ps at typ |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.6 2 | 9 | 210.13/318.4 | 54.408 | 1.0292 | schematic: CLK->Z 210.1 ps > target 208.0 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.6 2 | 9 | 211.02/320.04 | 54.644 | 1.0336 | schematic: CLK->Z 211.0 ps > target 208.0 ps at typ |
| 0.75 0.75 0.35 0.15 0.18 0.3 0.65 2 | 9 | 216.83/326.03 | 57.16 | 1.032 | schematic: CLK->Z 216.8 ps > target 208.0 ps at typ |
| 0.75 0.75 0.45 0.15 0.18 0.3 0.65 2 | 9 | 218.42/328.85 | 57.628 | 1.0366 | schematic: CLK->Z 218.4 ps > target 208.0 ps at typ |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.65 2 | 9 | 212.28/321.86 | 55.365 | 1.0352 | schematic: CLK->Z 212.3 ps > target 208.0 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.65 2 | 9 | 205.04/308.87 | 55.993 | 1.0278 |  |
| 0.85 0.75 0.35 0.15 0.28 0.3 0.65 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.65 2 | 9 | 214.04/325.02 | 55.827 | 1.0401 | schematic: CLK->Z 214.0 ps > target 208.0 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.65 2 | 9 | 206.58/311.65 | 56.457 | 1.0339 |  |
| 0.85 0.75 0.45 0.15 0.28 0.3 0.65 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.75 0.55 0.15 0.28 0.3 0.65 2 | 9 | 208.09/314.35 | 56.901 | 1.0379 | schematic: CLK->Z 208.1 ps > target 208.0 ps at typ |
| 0.75 0.75 0.35 0.25 0.28 0.3 0.65 2 | 9 | 218.14/334.15 | 57.834 | 1.0336 | schematic: CLK->Z 218.1 ps > target 208.0 ps at typ |
| 0.75 0.75 0.45 0.25 0.28 0.3 0.65 2 | 9 | 219.73/337.02 | 58.304 | 1.0382 | schematic: CLK->Z 219.7 ps > target 208.0 ps at typ |
| 0.65 0.75 0.3 0.15 0.33 0.3 0.65 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.65 0.75 0.35 0.15 0.33 0.3 0.65 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.65 2 | 9 | 206.62/312.9 | 54.797 | 1.03 |  |
| 0.6 0.75 0.3 0.15 0.38 0.3 0.65 2 | 9 | 210.86/320.57 | 54.473 | 1.0344 | schematic: CLK->Z 210.9 ps > target 208.0 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.65 2 | 9 | 203.22/306.73 | 55.127 | 1.0256 |  |
| 0.55 0.75 0.35 0.15 0.38 0.3 0.65 2 | 9 | 217.25/332.05 | 54.398 | 1.0419 | schematic: CLK->Z 217.3 ps > target 208.0 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.65 2 | 9 | 207.51/314.54 | 55.036 | 1.0344 |  |
| 0.6 0.75 0.35 0.15 0.38 0.3 0.65 2 | 9 | 211.82/322.32 | 54.712 | 1.0382 | schematic: CLK->Z 211.8 ps > target 208.0 ps at typ |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.65 2 | 9 | 201.29/303.17 | 55.705 | 1.0265 |  |
| 0.7 0.75 0.35 0.15 0.38 0.3 0.65 2 | 9 | 204.06/308.27 | 55.368 | 1.0305 |  |
| 0.85 0.75 0.35 0.15 0.38 0.3 0.65 2 | 9 | 197.26/295.61 | 56.393 | 1.0183 |  |
| 0.65 0.75 0.4 0.15 0.38 0.3 0.65 2 | 9 | 208.38/316.13 | 55.269 | 1.0376 | schematic: CLK->Z 208.4 ps > target 208.0 ps at typ |
| 0.65 0.75 0.45 0.15 0.38 0.3 0.65 2 | 9 | 209.25/317.69 | 55.496 | 1.0401 | schematic: CLK->Z 209.2 ps > target 208.0 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.3 0.65 2 | 9 | 202.83/305.97 | 56.168 | 1.0336 |  |
| 0.65 0.75 0.3 0.2 0.38 0.3 0.65 2 | 9 | 213.15/325.25 | 55.695 | 1.033 | schematic: CLK->Z 213.1 ps > target 208.0 ps at typ |
| 0.65 0.75 0.35 0.2 0.38 0.3 0.65 2 | 9 | 214.05/326.89 | 55.936 | 1.0367 | schematic: CLK->Z 214.1 ps > target 208.0 ps at typ |
| 0.65 0.75 0.35 0.25 0.38 0.3 0.65 2 | 9 | 221.57/340.56 | 56.926 | 1.0389 | schematic: CLK->Z 221.6 ps > target 208.0 ps at typ |
| 0.75 0.75 0.35 0.25 0.38 0.3 0.65 2 | 9 | 213.1/324.72 | 57.525 | 1.0321 | schematic: CLK->Z 213.1 ps > target 208.0 ps at typ |
| 0.65 0.75 0.3 0.15 0.43 0.3 0.65 2 | 10 | 205.37/310.99 | 54.742 | 1.0297 |  |
| 0.65 0.75 0.35 0.15 0.43 0.3 0.65 2 | 10 | 206.26/312.62 | 54.981 | 1.0343 |  |
| 0.65 0.75 0.35 0.15 0.48 0.3 0.65 2 | 10 | 205.41/311.33 | 54.965 | 1.0343 |  |
| 0.75 0.75 0.35 0.15 0.48 0.3 0.65 2 | 10 | 199.68/300.73 | 55.654 | 1.0261 |  |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.7 2 | 9 | 203.84/308.62 | 55.19 | 1.0308 |  |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.7 2 | 9 | 204.74/310.25 | 55.432 | 1.0352 |  |
| 0.75 0.75 0.45 0.15 0.18 0.3 0.75 2 | 9 | 212.73/320.18 | 58.365 | 1.0379 | schematic: CLK->Z 212.7 ps > target 208.0 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.75 2 | 9 | 199.63/300.52 | 56.768 | 1.0293 |  |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.75 2 | 9 | 209.01/317.33 | 56.616 | 1.0417 | schematic: CLK->Z 209.0 ps > target 208.0 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.75 2 | 9 | 201.17/303.29 | 57.24 | 1.0356 |  |
| 0.85 0.75 0.45 0.15 0.28 0.3 0.75 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.75 0.55 0.15 0.28 0.3 0.75 2 | 9 | 202.66/305.98 | 57.692 | 1.0395 |  |
| 0.75 0.75 0.45 0.25 0.28 0.3 0.75 2 | 9 | 213.9/327.97 | 59.048 | 1.0395 | schematic: CLK->Z 213.9 ps > target 208.0 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.75 2 | 9 | 202.55/306.93 | 55.832 | 1.0359 |  |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.75 2 | 9 | 195.94/294.89 | 56.496 | 1.0282 |  |
| 0.75 0.75 0.45 0.15 0.38 0.3 0.75 2 | 9 | 197.47/297.67 | 56.968 | 1.0353 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.85 2 | 9 | 197.71/298.15 | 58.04 | 1.0371 |  |
| 0.65 0.75 0.3 0.15 0.38 0.35 0.65 2 | 9 | 210.25/318.68 | 55.333 | 1.0319 | schematic: CLK->Z 210.3 ps > target 208.0 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.35 0.65 2 | 9 | 211.15/320.33 | 55.573 | 1.0362 | schematic: CLK->Z 211.1 ps > target 208.0 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.35 2 | 9 | 262.44/403.12 | 56.372 | 1.0391 | schematic: CLK->Z 262.4 ps > target 208.0 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 | 9 | 222.07/336.17 | 56.81 | 1.0359 | schematic: CLK->Z 222.1 ps > target 208.0 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.55 2 | 9 | 246.7/379.63 | 56.48 | 1.0526 | schematic: CLK->Z 246.7 ps > target 208.0 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 | 9 | 225.12/341.58 | 57.679 | 1.0426 | schematic: CLK->Z 225.1 ps > target 208.0 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.55 2 | 9 | 228.1/346.84 | 58.52 | 1.047 | schematic: CLK->Z 228.1 ps > target 208.0 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.55 2 | 9 | 259.03/406.1 | 62.135 | 1.0475 | schematic: CLK->Z 259.0 ps > target 208.0 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.55 2 | 10 | 219.14/332.58 | 57.247 | 1.0444 | schematic: CLK->Z 219.1 ps > target 208.0 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.65 2 | 9 | 211.75/319.52 | 57.087 | 1.0315 | schematic: CLK->Z 211.7 ps > target 208.0 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.65 2 | 9 | 213.3/322.33 | 57.553 | 1.0374 | schematic: CLK->Z 213.3 ps > target 208.0 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.4 0.65 2 | 9 | 214.76/326.07 | 56.105 | 1.0379 | schematic: CLK->Z 214.8 ps > target 208.0 ps at typ |
| 0.75 0.75 0.35 0.15 0.38 0.4 0.65 2 | 9 | 207.74/313.4 | 56.771 | 1.0304 |  |
| 0.75 0.75 0.45 0.15 0.18 0.4 0.75 2 | 9 | 219.86/331.51 | 59.513 | 1.0406 | schematic: CLK->Z 219.9 ps > target 208.0 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.75 2 | 9 | 206.11/310.81 | 57.851 | 1.0328 |  |
| 0.55 0.75 0.45 0.15 0.28 0.4 0.75 2 | 9 | 229.85/352.74 | 57.147 | 1.0503 | schematic: CLK->Z 229.9 ps > target 208.0 ps at typ |
| 0.65 0.75 0.45 0.15 0.28 0.4 0.75 2 | 9 | 216.36/329.04 | 57.706 | 1.0446 | schematic: CLK->Z 216.4 ps > target 208.0 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 | 9 | 207.66/313.61 | 58.325 | 1.0388 |  |
| 0.85 0.75 0.45 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.95 0.75 0.45 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.55 0.15 0.28 0.4 0.75 2 | 9 | 209.17/316.32 | 58.779 | 1.0427 | schematic: CLK->Z 209.2 ps > target 208.0 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.75 2 | 9 | 233.86/359.86 | 58.037 | 1.0551 | schematic: CLK->Z 233.9 ps > target 208.0 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 | 9 | 210.65/318.95 | 59.218 | 1.0456 | schematic: CLK->Z 210.7 ps > target 208.0 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.75 2 | 9 | 213.58/324.12 | 60.072 | 1.0498 | schematic: CLK->Z 213.6 ps > target 208.0 ps at typ |
| 0.75 0.75 0.45 0.25 0.28 0.4 0.75 2 | 9 | 220.81/339.19 | 60.165 | 1.0421 | schematic: CLK->Z 220.8 ps > target 208.0 ps at typ |
| 0.75 0.75 0.45 0.35 0.28 0.4 0.75 2 | 9 | 238.79/373.11 | 62.494 | 1.0452 | schematic: CLK->Z 238.8 ps > target 208.0 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.75 2 | 9 | 242.03/378.98 | 63.416 | 1.0494 | schematic: CLK->Z 242.0 ps > target 208.0 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.4 0.75 2 | 9 | 203.72/307.59 | 58.026 | 1.0387 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 2 | 10 | 201.98/304.94 | 57.968 | 1.0389 |  |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.75 2 | 10 | 204.95/310.28 | 58.857 | 1.0473 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.85 2 | 9 | 204.02/308.17 | 59.114 | 1.0401 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.95 2 | 9 | 201.74/304.9 | 59.915 | 1.0413 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 2 | 9 | 204.69/310.18 | 60.833 | 1.0481 |  |
| 0.75 0.75 0.45 0.15 0.28 0.5 0.75 2 | 9 | 214.08/323.8 | 59.392 | 1.0416 | schematic: CLK->Z 214.1 ps > target 208.0 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.55 2 | 9 | 238.88/363.46 | 59.852 | 1.0483 | schematic: CLK->Z 238.9 ps > target 208.0 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.6 0.75 2 | 9 | 220.46/333.89 | 60.448 | 1.044 | schematic: CLK->Z 220.5 ps > target 208.0 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.75 2 | 9 | 223.48/339.3 | 61.349 | 1.0504 | schematic: CLK->Z 223.5 ps > target 208.0 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.35 3 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.45 3 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.45 3 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.45 3 | 10 | 216.67/330.08 | 56.626 | 1.0356 | schematic: CLK->Z 216.7 ps > target 208.0 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.45 3 | 10 | 217.57/331.75 | 56.868 | 1.0398 | schematic: CLK->Z 217.6 ps > target 208.0 ps at typ |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.45 3 | 10 | 209.99/318.13 | 57.531 | 1.0325 | schematic: CLK->Z 210.0 ps > target 208.0 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.5 3 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.5 3 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.65 3 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.65 3 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.65 3 | 10 | 207.09/314.93 | 58.996 | 1.0385 |  |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.65 3 | 10 | 207.98/316.58 | 59.247 | 1.0428 |  |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.65 3 | 10 | 199.29/301.1 | 59.901 | 1.0357 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.75 3 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 3 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 3 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 3 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.65 0.8 0.3 0.15 0.38 0.3 0.65 2 | 9 | 204.03/309.2 | 54.985 | 1.0299 |  |
| 0.65 0.8 0.35 0.15 0.38 0.3 0.65 2 | 9 | 204.92/310.81 | 55.225 | 1.0342 |  |
| 0.75 0.85 0.35 0.15 0.28 0.3 0.65 2 | 9 | 199.7/301.16 | 56.361 | 1.0275 |  |
| 0.75 0.85 0.45 0.15 0.28 0.3 0.65 2 | 9 | 201.21/303.87 | 56.826 | 1.0337 |  |
| 0.65 0.85 0.35 0.15 0.38 0.3 0.65 2 | 9 | 202.59/307.51 | 55.415 | 1.0341 |  |
| 0.75 0.85 0.35 0.15 0.38 0.3 0.65 2 | 9 | 196.21/295.87 | 56.086 | 1.0262 |  |
| 0.75 0.85 0.45 0.15 0.28 0.3 0.75 2 | 9 | 195.76/295.45 | 57.61 | 1.0353 |  |
| 0.75 0.85 0.45 0.15 0.28 0.4 0.75 2 | 9 | 202.06/305.46 | 58.693 | 1.0386 |  |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.45 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.65 2 | 9 | 221.02/334.27 | 54.061 | 1.0306 | schematic: CLK->Z 221.0 ps > target 186.85 ps at typ |
| 0.85 0.55 0.3 0.15 0.38 0.3 0.65 2 | 9 | 211.98/317.47 | 55.41 | 1.012 | schematic: CLK->Z 212.0 ps > target 186.85 ps at typ |
| 0.85 0.55 0.3 0.15 0.38 0.3 0.85 2 | 9 | 202.83/303.43 | 56.986 | 1.0152 | schematic: CLK->Z 202.8 ps > target 186.85 ps at typ |
| 0.85 0.55 0.3 0.15 0.58 0.3 0.85 2 | 10 | 200.41/299.64 | 56.998 | 1.0128 | schematic: CLK->Z 200.4 ps > target 186.85 ps at typ |
| 0.85 0.65 0.3 0.15 0.48 0.3 0.85 2 | 10 | 192.48/287.61 | 57.319 | 1.0135 | schematic: CLK->Z 192.5 ps > target 186.85 ps at typ |
| 0.85 0.65 0.3 0.15 0.58 0.3 0.85 2 | 10 | 191.85/286.64 | 57.384 | 1.0125 | schematic: CLK->Z 191.9 ps > target 186.85 ps at typ |
| 0.85 0.7 0.3 0.15 0.43 0.3 0.85 2 | 10 | 189.52/283.22 | 57.508 | 1.014 | schematic: CLK->Z 189.5 ps > target 186.85 ps at typ |
| 0.85 0.7 0.3 0.15 0.48 0.3 0.85 2 | 10 | 188.97/282.39 | 57.511 | 1.0134 | schematic: CLK->Z 189.0 ps > target 186.85 ps at typ |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.65 1 | 8 | 244.22/370.09 | 50.703 | 1.0139 | schematic: CLK->Z 244.2 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.38 0.3 0.65 1 | 8 | 238.52/358.86 | 52.099 | 0.9929 | schematic: CLK->Z 238.5 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.38 0.3 0.85 1 | 8 | 212.89/318.68 | 52.767 | 0.9964 | schematic: CLK->Z 212.9 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.43 0.3 0.85 1 | 9 | 212.2/317.67 | 52.722 | 0.9954 | schematic: CLK->Z 212.2 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.85 1 | 9 | 211.78/317.07 | 52.714 | 0.9947 | schematic: CLK->Z 211.8 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.58 0.3 0.85 1 | 9 | 211.48/316.65 | 52.767 | 0.9939 | schematic: CLK->Z 211.5 ps > target 186.85 ps at typ |
| 0.65 0.75 0.3 0.15 0.38 0.6 1.2 1 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.3 0.15 0.38 0.6 1.2 1 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.3 0.15 0.43 0.6 1.2 1 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.3 0.15 0.48 0.6 1.2 1 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.3 0.15 0.58 0.6 1.2 1 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.45 2 | 9 | 227.59/346.46 | 53.285 | 1.0265 | schematic: CLK->Z 227.6 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.38 0.3 0.45 2 | 9 | 218.83/330.07 | 54.656 | 1.0076 | schematic: CLK->Z 218.8 ps > target 186.85 ps at typ |
| 0.65 0.75 0.3 0.15 0.18 0.3 0.65 2 | 9 | 226.47/342.41 | 56.433 | 1.0358 | schematic: CLK->Z 226.5 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.18 0.3 0.65 2 | 9 | 209.31/312.95 | 57.483 | 1.0208 | schematic: CLK->Z 209.3 ps > target 186.85 ps at typ |
| 0.45 0.75 0.3 0.15 0.38 0.3 0.65 2 | 9 | 231.81/357.94 | 53.579 | 1.0467 | schematic: CLK->Z 231.8 ps > target 186.85 ps at typ |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.65 2 | 9 | 206.62/312.9 | 54.797 | 1.03 | schematic: CLK->Z 206.6 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.38 0.3 0.65 2 | 9 | 196.54/294.27 | 56.15 | 1.0115 | schematic: CLK->Z 196.5 ps > target 186.85 ps at typ |
| 0.65 0.75 0.5 0.15 0.38 0.3 0.65 2 | 9 | 210.1/319.22 | 55.718 | 1.0422 | schematic: CLK->Z 210.1 ps > target 186.85 ps at typ |
| 0.85 0.75 0.5 0.15 0.38 0.3 0.65 2 | 9 | 199.33/299.38 | 57.084 | 1.0299 | schematic: CLK->Z 199.3 ps > target 186.85 ps at typ |
| 0.65 0.75 0.3 0.35 0.38 0.3 0.65 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.85 0.75 0.3 0.35 0.38 0.3 0.65 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.75 0.3 0.15 0.58 0.3 0.65 2 | 10 | 203.55/308.21 | 54.767 | 1.0293 | schematic: CLK->Z 203.6 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.58 0.3 0.65 2 | 10 | 194.74/291.55 | 56.173 | 1.0092 | schematic: CLK->Z 194.7 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.75 2 | 10 | 189.61/283.51 | 56.905 | 1.0117 | schematic: CLK->Z 189.6 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.58 0.3 0.75 2 | 10 | 189.08/282.71 | 56.971 | 1.0108 | schematic: CLK->Z 189.1 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.43 0.3 0.8 2 | 10 | 188.06/281.15 | 57.301 | 1.0132 | schematic: CLK->Z 188.1 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.8 2 | 10 | 187.55/280.36 | 57.304 | 1.0125 | schematic: CLK->Z 187.5 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.18 0.3 0.85 2 | 9 | 199.46/298.0 | 58.952 | 1.0232 | schematic: CLK->Z 199.5 ps > target 186.85 ps at typ |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.85 2 | 9 | 198.64/300.85 | 56.388 | 1.0329 | schematic: CLK->Z 198.6 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.38 0.3 0.85 2 | 9 | 187.17/279.83 | 57.727 | 1.0147 | schematic: CLK->Z 187.2 ps > target 186.85 ps at typ |
| 0.85 0.75 0.5 0.15 0.38 0.3 0.85 2 | 9 | 189.94/284.91 | 58.695 | 1.0334 | schematic: CLK->Z 189.9 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.35 0.38 0.3 0.85 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.85 0.75 0.3 0.15 0.43 0.3 0.85 2 | 10 | 186.4/278.63 | 57.7 | 1.0139 |  |
| 0.8 0.75 0.3 0.15 0.43 0.3 0.85 2 | 10 | 188.36/282.33 | 57.354 | 1.0188 | schematic: CLK->Z 188.4 ps > target 186.85 ps at typ |
| 0.9 0.75 0.3 0.15 0.43 0.3 0.85 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.75 0.35 0.15 0.43 0.3 0.85 2 | 10 | 187.12/279.97 | 57.952 | 1.0211 | schematic: CLK->Z 187.1 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.2 0.43 0.3 0.85 2 | 10 | 190.88/286.78 | 58.544 | 1.0181 | schematic: CLK->Z 190.9 ps > target 186.85 ps at typ |
| 0.75 0.75 0.3 0.15 0.48 0.3 0.85 2 | 10 | 190.13/285.81 | 57.011 | 1.0231 | schematic: CLK->Z 190.1 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.85 2 | 10 | 185.89/277.84 | 57.705 | 1.0133 |  |
| 0.8 0.75 0.3 0.15 0.48 0.3 0.85 2 | 10 | 187.79/281.45 | 57.357 | 1.0182 | schematic: CLK->Z 187.8 ps > target 186.85 ps at typ |
| 0.95 0.75 0.3 0.15 0.48 0.3 0.85 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.9 0.75 0.3 0.15 0.48 0.3 0.85 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.75 0.35 0.15 0.48 0.3 0.85 2 | 10 | 186.6/279.19 | 57.957 | 1.0207 |  |
| 0.85 0.75 0.4 0.15 0.48 0.3 0.85 2 | 10 | 187.3/280.49 | 58.202 | 1.0262 | schematic: CLK->Z 187.3 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.2 0.48 0.3 0.85 2 | 10 | 190.33/285.77 | 58.573 | 1.0176 | schematic: CLK->Z 190.3 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.25 0.48 0.3 0.85 2 | 10 | 195.07/294.03 | 59.474 | 1.0211 | schematic: CLK->Z 195.1 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.53 0.3 0.85 2 | 10 | 185.55/277.33 | 57.732 | 1.0127 |  |
| 0.65 0.75 0.3 0.15 0.58 0.3 0.85 2 | 10 | 195.55/296.03 | 56.38 | 1.032 | schematic: CLK->Z 195.6 ps > target 186.85 ps at typ |
| 0.75 0.75 0.3 0.15 0.58 0.3 0.85 2 | 10 | 189.41/284.7 | 57.073 | 1.0224 | schematic: CLK->Z 189.4 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.58 0.3 0.85 2 | 10 | 185.35/277.01 | 57.776 | 1.0123 |  |
| 0.95 0.75 0.3 0.15 0.58 0.3 0.85 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.75 0.4 0.15 0.58 0.3 0.85 2 | 10 | 186.77/279.69 | 58.274 | 1.026 |  |
| 0.85 0.75 0.5 0.15 0.58 0.3 0.85 2 | 10 | 188.13/282.2 | 58.746 | 1.0339 | schematic: CLK->Z 188.1 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.25 0.58 0.3 0.85 2 | 10 | 194.38/292.56 | 59.634 | 1.0206 | schematic: CLK->Z 194.4 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.35 0.58 0.3 0.85 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.85 0.75 0.3 0.15 0.43 0.3 0.9 2 | 10 | 185.05/276.64 | 58.101 | 1.0146 |  |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.9 2 | 10 | 184.54/275.84 | 58.107 | 1.014 |  |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.95 2 | 10 | 183.45/274.26 | 58.511 | 1.0146 |  |
| 0.85 0.75 0.3 0.15 0.58 0.3 0.95 2 | 10 | 182.9/273.39 | 58.584 | 1.0136 |  |
| 0.85 0.75 0.3 0.15 0.38 0.3 1.05 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.3 0.15 0.58 0.3 1.05 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.3 0.15 0.43 0.35 0.85 2 | 10 | 189.12/282.93 | 58.223 | 1.0159 | schematic: CLK->Z 189.1 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.35 0.85 2 | 10 | 188.58/282.1 | 58.225 | 1.0153 | schematic: CLK->Z 188.6 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.4 0.85 2 | 10 | 191.26/286.33 | 58.74 | 1.0171 | schematic: CLK->Z 191.3 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.58 0.4 0.85 2 | 10 | 190.65/285.38 | 58.8 | 1.0161 | schematic: CLK->Z 190.6 ps > target 186.85 ps at typ |
| 0.65 0.75 0.3 0.15 0.38 0.5 0.65 2 | 9 | 221.02/335.77 | 56.915 | 1.0367 | schematic: CLK->Z 221.0 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.38 0.5 0.65 2 | 9 | 208.17/312.66 | 58.262 | 1.0197 | schematic: CLK->Z 208.2 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.38 0.5 0.85 2 | 9 | 198.08/297.07 | 59.812 | 1.0219 | schematic: CLK->Z 198.1 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.58 0.5 0.85 2 | 10 | 195.9/293.66 | 59.811 | 1.0194 | schematic: CLK->Z 195.9 ps > target 186.85 ps at typ |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.45 3 | 10 | 216.67/330.08 | 56.626 | 1.0356 | schematic: CLK->Z 216.7 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.38 0.3 0.45 3 | 11 | 204.21/307.55 | 57.972 | 1.0183 | schematic: CLK->Z 204.2 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.38 0.3 0.55 3 | 11 | 196.76/295.5 | 59.137 | 1.0201 | schematic: CLK->Z 196.8 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.43 0.3 0.55 3 | 11 | 195.88/294.13 | 59.096 | 1.0193 | schematic: CLK->Z 195.9 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.55 3 | 11 | 195.28/293.19 | 59.09 | 1.0187 | schematic: CLK->Z 195.3 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.58 0.3 0.55 3 | 11 | 194.62/292.16 | 59.142 | 1.0177 | schematic: CLK->Z 194.6 ps > target 186.85 ps at typ |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.65 3 | 10 | 207.09/314.93 | 58.996 | 1.0385 | schematic: CLK->Z 207.1 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.38 0.3 0.65 3 | 11 | 192.66/289.08 | 60.326 | 1.0217 | schematic: CLK->Z 192.7 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.38 0.3 0.85 3 | 11 | 189.78/284.98 | 62.743 | 1.0244 | schematic: CLK->Z 189.8 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.43 0.3 0.85 3 | 11 | 188.88/283.55 | 62.709 | 1.0236 | schematic: CLK->Z 188.9 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.85 3 | 11 | 188.26/282.56 | 62.707 | 1.0229 | schematic: CLK->Z 188.3 ps > target 186.85 ps at typ |
| 0.85 0.75 0.3 0.15 0.58 0.3 0.85 3 | 11 | 187.53/281.4 | 62.767 | 1.0217 | schematic: CLK->Z 187.5 ps > target 186.85 ps at typ |
| 0.85 0.8 0.3 0.15 0.43 0.3 0.85 2 | 10 | 183.63/274.6 | 57.893 | 1.0138 |  |
| 0.85 0.8 0.3 0.15 0.48 0.3 0.85 2 | 10 | 183.14/273.85 | 57.9 | 1.0131 |  |
| 0.85 0.85 0.3 0.15 0.48 0.3 0.85 2 | 10 | 180.68/270.31 | 58.095 | 1.013 |  |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.85 2 | 10 | 180.2/269.58 | 58.17 | 1.012 |  |
| 0.65 0.95 0.3 0.15 0.38 0.3 0.65 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.95 0.3 0.15 0.38 0.3 0.65 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.95 0.3 0.15 0.38 0.3 0.85 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.95 0.3 0.15 0.58 0.3 0.85 2 |  |  |  |  | layout: dom_and3_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
