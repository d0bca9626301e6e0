# Sizing report: dom_and3_2

Targets (ps, at slew 0.0966 ns, load 0.0468 pF): CLK->Z {'typ': 244.2, 'slow': 373.9}, data->Z {'typ': 244.2, 'slow': 373.9}. Droop limit: domino/sim/bench.py DroopLimit.

Accepted: {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.8}, 11 sites.

- sch typ: CLK->Z 224.09 ps, data->Z 220.43 ps, E 97.388 fJ, X min 1.1625 V, droop pass
- sch slow: CLK->Z 338.94 ps, data->Z 333.58 ps, E 77.895 fJ, X min 1.0272 V, droop pass
- pex typ: CLK->Z 243.5 ps, data->Z 238.87 ps, E 101.849 fJ, X min 1.1935 V, droop pass
- pex slow: CLK->Z 371.29 ps, data->Z 364.8 ps, E 81.403 fJ, X min 1.0734 V, droop pass

Points screened: 669; confirmed (layout, DRC, LVS, extraction): 4; paths searched: 2 (with the oversized start).

## Path

- grow invp_w+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.65, "stack_w": 0.75} schematic
- grow invp_w+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.95, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.65, "stack_w": 0.75} schematic
- grow keep_l+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.95, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.65, "stack_w": 0.75} ok
- descend pre_w-0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.95, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75}  10
- descend keep_l-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.95, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75}  9
- descend invn_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75}  9
- descend invp_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75}  9
- descend pre_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.35, "stack_w": 0.75}  9
- descend stack_w-0.05 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.35, "stack_w": 0.7}  9
- descend pre_w-0.05 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.7}  9
- confirm  {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.7} pex 9
- grow invp_w+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.7} schematic
- grow keep_l+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.58, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.7} schematic
- grow stack_w+0.05 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.58, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75} schematic
- grow keep_l+0.05 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.63, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75} schematic
- grow inv_nf+0.05 {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.63, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75} schematic
- confirm  {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.63, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75} pex 11
- shrink all- {"foot_w": 0.75, "inv_nf": 5, "invn_w": 0.75, "invp_w": 1.0, "keep_l": 0.13, "keep_w": 0.25, "pre_w": 1.0, "stack_w": 0.75}
- grow keep_l+0.2 {"foot_w": 0.75, "inv_nf": 5, "invn_w": 0.75, "invp_w": 1.0, "keep_l": 0.33, "keep_w": 0.25, "pre_w": 1.0, "stack_w": 0.75} schematic
- grow invn_w-0.2 {"foot_w": 0.75, "inv_nf": 5, "invn_w": 0.55, "invp_w": 1.0, "keep_l": 0.33, "keep_w": 0.25, "pre_w": 1.0, "stack_w": 0.75} schematic
- grow invn_w-0.2 {"foot_w": 0.75, "inv_nf": 5, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.33, "keep_w": 0.25, "pre_w": 1.0, "stack_w": 0.75} schematic
- grow inv_nf-0.2 {"foot_w": 0.75, "inv_nf": 4, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.33, "keep_w": 0.25, "pre_w": 1.0, "stack_w": 0.75} schematic
- grow inv_nf-0.2 {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.33, "keep_w": 0.25, "pre_w": 1.0, "stack_w": 0.75} schematic
- grow keep_l+0.2 {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.53, "keep_w": 0.25, "pre_w": 1.0, "stack_w": 0.75} schematic
- grow pre_w-0.2 {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.53, "keep_w": 0.25, "pre_w": 0.8, "stack_w": 0.75} schematic
- grow pre_w-0.2 {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.53, "keep_w": 0.25, "pre_w": 0.6, "stack_w": 0.75} schematic
- grow pre_w-0.2 {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.53, "keep_w": 0.25, "pre_w": 0.4, "stack_w": 0.75} ok
- descend keep_w-0.1 {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.4, "stack_w": 0.75}  11
- descend inv_nf-1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.4, "stack_w": 0.75}  10
- descend invp_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.9, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.4, "stack_w": 0.75}  10
- descend pre_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.9, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75}  10
- descend invp_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.8, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75}  10
- descend invn_w-0.05 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.8, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75}  10
- descend stack_w-0.05 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.8, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.7}  10
- confirm  {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.8, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.7} pex 10
- grow invp_w+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.0, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.7} schematic
- grow inv_nf+0.2 {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.3, "invp_w": 1.0, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.7} schematic
- grow stack_w+0.1 {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.3, "invp_w": 1.0, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.8} ok
- descend invp_w-0.1 {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.8}  11
- confirm  {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.8} accepted 11

## Every screened point

point = stack_w foot_w pre_w keep_w keep_l invn_w invp_w inv_nf; margin = the screen margin.

| point | sites | CLK->Z typ/slow ps | E fJ | X min V | rejected by |
|---|---|---|---|---|---|
| 0.75 0.55 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.95 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.55 0.45 0.15 0.48 0.4 0.95 2 | 10 | 256.53/389.25 | 93.24 | 1.0417 | schematic: CLK->Z 256.5 ps > target 244.2 ps at typ |
| 0.75 0.55 0.65 0.15 0.48 0.4 0.95 2 | 10 | 259.85/395.27 | 94.144 | 1.0502 | schematic: CLK->Z 259.9 ps > target 244.2 ps at typ |
| 0.75 0.55 1.0 0.25 0.33 0.35 1.0 3 | 10 | 283.5/441.85 | 104.14 | 1.0614 | schematic: CLK->Z 283.5 ps > target 244.2 ps at typ |
| 0.75 0.55 0.4 0.25 0.53 0.35 1.0 3 | 11 | 263.59/405.14 | 100.898 | 1.0475 | schematic: CLK->Z 263.6 ps > target 244.2 ps at typ |
| 0.75 0.55 0.6 0.25 0.53 0.35 1.0 3 | 11 | 266.98/411.36 | 101.913 | 1.0562 | schematic: CLK->Z 267.0 ps > target 244.2 ps at typ |
| 0.75 0.55 0.8 0.25 0.53 0.35 1.0 3 | 11 | 270.21/417.23 | 102.84 | 1.0608 | schematic: CLK->Z 270.2 ps > target 244.2 ps at typ |
| 0.75 0.55 1.0 0.25 0.53 0.35 1.0 3 | 11 | 273.37/422.91 | 103.72 | 1.0638 | schematic: CLK->Z 273.4 ps > target 244.2 ps at typ |
| 0.75 0.55 1.0 0.25 0.33 0.35 1.0 4 | 12 | 297.06/465.34 | 110.296 | 1.0655 | schematic: CLK->Z 297.1 ps > target 244.2 ps at typ |
| 0.75 0.55 1.0 0.25 0.33 0.35 1.0 5 | 13 | 314.59/494.87 | 116.473 | 1.0681 | schematic: CLK->Z 314.6 ps > target 244.2 ps at typ |
| 0.75 0.55 1.0 0.25 0.33 0.55 1.0 5 | 13 | 345.68/544.59 | 122.042 | 1.0703 | schematic: CLK->Z 345.7 ps > target 244.2 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.75 1.0 5 | 12 | 494.68/791.81 | 139.944 | 1.0696 | schematic: CLK->Z 494.7 ps > target 244.2 ps at typ |
| 0.75 0.55 1.0 0.25 0.33 0.75 1.0 5 | 13 | 376.99/594.53 | 127.891 | 1.0718 | schematic: CLK->Z 377.0 ps > target 244.2 ps at typ |
| 0.75 0.65 0.35 0.15 0.38 0.3 0.85 2 | 9 | 247.52/374.53 | 91.353 | 1.0297 | schematic: CLK->Z 247.5 ps > target 244.2 ps at typ |
| 0.75 0.65 0.45 0.15 0.38 0.3 0.85 2 | 9 | 249.15/377.51 | 91.826 | 1.037 | schematic: CLK->Z 249.2 ps > target 244.2 ps at typ |
| 0.75 0.65 0.45 0.15 0.38 0.3 0.95 2 | 9 | 243.01/368.24 | 92.645 | 1.0384 |  |
| 0.75 0.65 0.3 0.15 0.53 0.35 0.8 2 | 10 | 250.69/379.31 | 91.105 | 1.024 | schematic: CLK->Z 250.7 ps > target 244.2 ps at typ |
| 0.75 0.65 0.3 0.15 0.53 0.35 0.9 2 | 10 | 243.36/368.11 | 91.912 | 1.0252 |  |
| 0.75 0.65 0.4 0.15 0.53 0.35 0.9 2 | 10 | 245.05/371.25 | 92.41 | 1.0361 | schematic: CLK->Z 245.1 ps > target 244.2 ps at typ |
| 0.75 0.65 0.4 0.15 0.53 0.35 1.0 2 | 10 | 239.84/363.41 | 93.235 | 1.0372 |  |
| 0.75 0.65 0.45 0.15 0.38 0.4 0.95 2 | 9 | 249.54/378.56 | 93.742 | 1.0413 | schematic: CLK->Z 249.5 ps > target 244.2 ps at typ |
| 0.75 0.65 0.45 0.15 0.48 0.4 0.95 2 | 10 | 246.96/374.64 | 93.608 | 1.0415 | schematic: CLK->Z 247.0 ps > target 244.2 ps at typ |
| 0.75 0.65 0.4 0.15 0.53 0.35 1.0 3 | 11 | 240.17/365.35 | 99.218 | 1.0446 |  |
| 0.75 0.65 0.4 0.25 0.53 0.35 1.0 3 | 11 | 252.12/387.02 | 101.234 | 1.0474 | schematic: CLK->Z 252.1 ps > target 244.2 ps at typ |
| 0.75 0.7 0.3 0.15 0.53 0.3 0.8 2 | 10 | 243.86/368.88 | 90.751 | 1.022 |  |
| 0.7 0.7 0.3 0.15 0.53 0.3 0.8 2 | 10 | 246.79/374.23 | 90.41 | 1.0268 | schematic: CLK->Z 246.8 ps > target 244.2 ps at typ |
| 0.7 0.7 0.3 0.15 0.38 0.3 0.85 2 | 9 | 246.33/373.49 | 90.961 | 1.0285 | schematic: CLK->Z 246.3 ps > target 244.2 ps at typ |
| 0.75 0.7 0.35 0.15 0.38 0.3 0.85 2 | 9 | 243.76/368.93 | 91.535 | 1.0296 |  |
| 0.7 0.7 0.35 0.15 0.38 0.3 0.85 2 | 9 | 247.2/375.1 | 91.209 | 1.0335 | schematic: CLK->Z 247.2 ps > target 244.2 ps at typ |
| 0.75 0.7 0.3 0.15 0.53 0.35 0.8 2 | 10 | 247.06/373.93 | 91.294 | 1.0239 | schematic: CLK->Z 247.1 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.3 0.8 1 | 9 | 312.49/474.15 | 86.181 | 1.0044 | schematic: CLK->Z 312.5 ps > target 244.2 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.3 0.8 1 | 9 | 314.17/477.42 | 85.829 | 1.0099 | schematic: CLK->Z 314.2 ps > target 244.2 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.85 1 | 8 | 307.33/466.48 | 86.251 | 1.0119 | schematic: CLK->Z 307.3 ps > target 244.2 ps at typ |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.85 1 | 8 | 306.05/464.17 | 86.815 | 1.0125 | schematic: CLK->Z 306.1 ps > target 244.2 ps at typ |
| 0.7 0.75 0.35 0.15 0.38 0.3 0.85 1 | 8 | 308.17/468.1 | 86.472 | 1.017 | schematic: CLK->Z 308.2 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.3 0.85 1 | 8 | 307.61/467.05 | 87.245 | 1.0199 | schematic: CLK->Z 307.6 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.3 0.95 1 | 8 | 290.4/440.49 | 87.567 | 1.0215 | schematic: CLK->Z 290.4 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.35 0.8 1 | 9 | 314.37/477.7 | 86.471 | 1.0065 | schematic: CLK->Z 314.4 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.35 0.9 1 | 9 | 294.93/447.52 | 86.809 | 1.008 | schematic: CLK->Z 294.9 ps > target 244.2 ps at typ |
| 0.75 0.75 0.4 0.15 0.53 0.35 0.9 1 | 9 | 296.51/450.45 | 87.251 | 1.0192 | schematic: CLK->Z 296.5 ps > target 244.2 ps at typ |
| 0.75 0.75 0.4 0.15 0.53 0.35 1.0 1 | 9 | 281.36/427.09 | 87.616 | 1.0206 | schematic: CLK->Z 281.4 ps > target 244.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 1 | 8 | 416.16/638.57 | 88.891 | 1.0274 | schematic: CLK->Z 416.2 ps > target 244.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 1 | 8 | 342.96/522.72 | 89.048 | 1.0302 | schematic: CLK->Z 343.0 ps > target 244.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 1 | 8 | 302.49/460.01 | 89.542 | 1.0328 | schematic: CLK->Z 302.5 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.4 0.95 1 | 8 | 294.1/446.8 | 88.153 | 1.0247 | schematic: CLK->Z 294.1 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.95 1 | 9 | 291.72/443.32 | 87.963 | 1.0249 | schematic: CLK->Z 291.7 ps > target 244.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.95 1 | 9 | 294.74/448.68 | 88.803 | 1.0343 | schematic: CLK->Z 294.7 ps > target 244.2 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.6 1.2 1 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.35 0.15 0.38 0.6 1.2 1 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.35 0.15 0.38 0.6 1.2 1 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.38 0.6 1.2 1 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.53 0.6 1.2 1 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.53 0.6 1.2 1 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.53 0.7 1.2 1 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.4 0.15 0.53 0.7 1.2 1 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.1 1 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.2 1 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.38 0.8 1.2 1 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.48 0.8 1.2 1 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.48 0.8 1.2 1 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.75 2 | 9 | 249.23/377.58 | 90.925 | 1.028 | schematic: CLK->Z 249.2 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.3 0.75 2 | 9 | 250.81/380.46 | 91.39 | 1.0353 | schematic: CLK->Z 250.8 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.3 0.75 2 | 10 | 245.45/371.63 | 90.541 | 1.0212 | schematic: CLK->Z 245.5 ps > target 244.2 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.3 0.75 2 | 10 | 248.34/376.91 | 90.198 | 1.026 | schematic: CLK->Z 248.3 ps > target 244.2 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.8 2 | 9 | 247.0/374.72 | 90.747 | 1.0277 | schematic: CLK->Z 247.0 ps > target 244.2 ps at typ |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.8 2 | 9 | 244.47/370.22 | 91.321 | 1.0288 | schematic: CLK->Z 244.5 ps > target 244.2 ps at typ |
| 0.7 0.75 0.35 0.15 0.38 0.3 0.8 2 | 9 | 247.86/376.3 | 90.992 | 1.0327 | schematic: CLK->Z 247.9 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.48 0.3 0.8 2 | 10 | 241.39/365.29 | 90.951 | 1.0222 |  |
| 0.7 0.75 0.3 0.15 0.48 0.3 0.8 2 | 10 | 244.47/370.87 | 90.613 | 1.0269 | schematic: CLK->Z 244.5 ps > target 244.2 ps at typ |
| 0.65 0.75 0.3 0.15 0.53 0.3 0.8 2 | 10 | 247.4/376.4 | 90.264 | 1.0314 | schematic: CLK->Z 247.4 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.3 0.8 2 | 10 | 240.73/364.3 | 90.942 | 1.0219 |  |
| 0.7 0.75 0.3 0.15 0.53 0.3 0.8 2 | 10 | 243.71/369.74 | 90.601 | 1.0267 |  |
| 0.8 0.75 0.3 0.15 0.53 0.3 0.8 2 | 10 | 238.29/359.82 | 91.287 | 1.0169 |  |
| 0.75 0.75 0.35 0.15 0.53 0.3 0.8 2 | 10 | 241.55/365.82 | 91.189 | 1.0282 |  |
| 0.7 0.75 0.35 0.15 0.53 0.3 0.8 2 | 10 | 244.58/371.35 | 90.846 | 1.0324 | schematic: CLK->Z 244.6 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.2 0.53 0.3 0.8 2 | 10 | 246.51/374.59 | 91.959 | 1.0256 | schematic: CLK->Z 246.5 ps > target 244.2 ps at typ |
| 0.7 0.75 0.3 0.2 0.53 0.3 0.8 2 | 10 | 249.93/380.86 | 91.628 | 1.03 | schematic: CLK->Z 249.9 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.58 0.3 0.8 2 | 10 | 240.26/363.6 | 90.957 | 1.0216 |  |
| 0.7 0.75 0.3 0.15 0.58 0.3 0.8 2 | 10 | 243.18/368.94 | 90.613 | 1.0265 |  |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.85 2 | 9 | 245.31/371.4 | 92.131 | 1.0306 | schematic: CLK->Z 245.3 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.85 2 | 9 | 246.89/374.26 | 92.606 | 1.037 | schematic: CLK->Z 246.9 ps > target 244.2 ps at typ |
| 0.7 0.75 0.3 0.15 0.33 0.3 0.85 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.75 0.35 0.15 0.33 0.3 0.85 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.7 0.75 0.35 0.15 0.33 0.3 0.85 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.85 2 | 9 | 247.34/376.3 | 90.826 | 1.0327 | schematic: CLK->Z 247.3 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.38 0.3 0.85 2 | 9 | 239.66/362.58 | 91.471 | 1.0239 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.85 2 | 9 | 243.09/368.75 | 91.145 | 1.0284 |  |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.85 2 | 9 | 248.26/377.98 | 91.074 | 1.0372 | schematic: CLK->Z 248.3 ps > target 244.2 ps at typ |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.85 2 | 9 | 240.47/364.08 | 91.72 | 1.0295 |  |
| 0.7 0.75 0.35 0.15 0.38 0.3 0.85 2 | 9 | 243.96/370.34 | 91.393 | 1.0334 |  |
| 0.85 0.75 0.35 0.15 0.38 0.3 0.85 2 | 9 | 235.3/354.69 | 92.391 | 1.0214 |  |
| 0.8 0.75 0.35 0.15 0.38 0.3 0.85 2 | 9 | 237.62/358.94 | 92.053 | 1.0255 |  |
| 0.75 0.75 0.4 0.15 0.38 0.3 0.85 2 | 9 | 241.27/365.54 | 91.961 | 1.0336 |  |
| 0.7 0.75 0.4 0.15 0.38 0.3 0.85 2 | 9 | 244.81/371.87 | 91.633 | 1.0371 | schematic: CLK->Z 244.8 ps > target 244.2 ps at typ |
| 0.65 0.75 0.45 0.15 0.38 0.3 0.85 2 | 9 | 250.05/381.22 | 91.545 | 1.0431 | schematic: CLK->Z 250.0 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.3 0.85 2 | 9 | 242.05/366.96 | 92.194 | 1.0368 |  |
| 0.85 0.75 0.45 0.15 0.38 0.3 0.85 2 | 9 | 236.72/357.3 | 92.869 | 1.0303 |  |
| 0.75 0.75 0.55 0.15 0.38 0.3 0.85 2 | 9 | 243.58/369.72 | 92.645 | 1.0414 |  |
| 0.7 0.75 0.3 0.2 0.38 0.3 0.85 2 | 9 | 249.69/381.25 | 92.125 | 1.0313 | schematic: CLK->Z 249.7 ps > target 244.2 ps at typ |
| 0.75 0.75 0.35 0.2 0.38 0.3 0.85 2 | 9 | 246.55/375.54 | 92.685 | 1.0321 | schematic: CLK->Z 246.5 ps > target 244.2 ps at typ |
| 0.7 0.75 0.35 0.2 0.38 0.3 0.85 2 | 9 | 250.56/382.84 | 92.374 | 1.0357 | schematic: CLK->Z 250.6 ps > target 244.2 ps at typ |
| 0.75 0.75 0.35 0.25 0.38 0.3 0.85 2 | 9 | 253.47/388.02 | 93.743 | 1.0344 | schematic: CLK->Z 253.5 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.25 0.38 0.3 0.85 2 | 9 | 255.09/390.95 | 94.223 | 1.0401 | schematic: CLK->Z 255.1 ps > target 244.2 ps at typ |
| 0.7 0.75 0.3 0.15 0.43 0.3 0.85 2 | 10 | 241.63/366.51 | 91.057 | 1.0279 |  |
| 0.75 0.75 0.35 0.15 0.43 0.3 0.85 2 | 10 | 239.15/362.09 | 91.639 | 1.0292 |  |
| 0.7 0.75 0.35 0.15 0.43 0.3 0.85 2 | 10 | 242.49/368.1 | 91.306 | 1.0332 |  |
| 0.75 0.75 0.35 0.15 0.48 0.3 0.85 2 | 10 | 238.22/360.7 | 91.603 | 1.029 |  |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.85 2 | 10 | 239.81/363.59 | 92.077 | 1.037 |  |
| 0.75 0.75 0.3 0.15 0.53 0.3 0.85 2 | 10 | 236.75/358.18 | 91.347 | 1.0225 |  |
| 0.7 0.75 0.3 0.15 0.53 0.3 0.85 2 | 10 | 239.84/363.8 | 91.007 | 1.0273 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.9 2 | 9 | 239.83/363.79 | 91.546 | 1.029 |  |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.9 2 | 9 | 237.1/358.96 | 92.123 | 1.0302 |  |
| 0.7 0.75 0.35 0.15 0.38 0.3 0.9 2 | 9 | 240.69/365.38 | 91.797 | 1.0341 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.95 2 | 9 | 240.6/364.77 | 93.407 | 1.0384 |  |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.95 2 | 9 | 234.25/354.67 | 92.528 | 1.0308 |  |
| 0.65 0.75 0.45 0.15 0.38 0.3 0.95 2 | 9 | 244.25/372.52 | 92.368 | 1.0444 | schematic: CLK->Z 244.2 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.3 0.95 2 | 9 | 235.83/357.54 | 93.013 | 1.0382 |  |
| 0.85 0.75 0.45 0.15 0.38 0.3 0.95 2 | 9 | 230.19/347.34 | 93.683 | 1.0318 |  |
| 0.75 0.75 0.55 0.15 0.38 0.3 0.95 2 | 9 | 237.36/360.31 | 93.471 | 1.0429 |  |
| 0.75 0.75 0.45 0.25 0.38 0.3 0.95 2 | 9 | 248.55/381.02 | 95.008 | 1.0412 | schematic: CLK->Z 248.5 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.95 2 | 10 | 233.61/354.2 | 92.905 | 1.0384 |  |
| 0.75 0.75 0.45 0.15 0.38 0.3 1.05 2 | 9 | 231.4/350.96 | 93.839 | 1.0395 |  |
| 0.75 0.75 0.3 0.15 0.53 0.35 0.7 2 | 10 | 254.34/385.57 | 90.689 | 1.0225 | schematic: CLK->Z 254.3 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.35 0.75 2 | 10 | 248.64/376.66 | 91.086 | 1.0231 | schematic: CLK->Z 248.6 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.35 0.8 2 | 10 | 245.53/371.76 | 91.54 | 1.0245 | schematic: CLK->Z 245.5 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.48 0.35 0.8 2 | 10 | 244.56/370.3 | 91.497 | 1.0241 | schematic: CLK->Z 244.6 ps > target 244.2 ps at typ |
| 0.65 0.75 0.3 0.15 0.53 0.35 0.8 2 | 10 | 250.93/381.98 | 90.808 | 1.033 | schematic: CLK->Z 250.9 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.35 0.8 2 | 10 | 243.87/369.26 | 91.485 | 1.0238 |  |
| 0.7 0.75 0.3 0.15 0.53 0.35 0.8 2 | 10 | 247.04/374.99 | 91.144 | 1.0285 | schematic: CLK->Z 247.0 ps > target 244.2 ps at typ |
| 0.85 0.75 0.3 0.15 0.53 0.35 0.8 2 | 10 | 239.17/360.63 | 92.178 | 1.0139 |  |
| 0.8 0.75 0.3 0.15 0.53 0.35 0.8 2 | 10 | 241.29/364.53 | 91.83 | 1.0189 |  |
| 0.75 0.75 0.35 0.15 0.53 0.35 0.8 2 | 10 | 244.7/370.79 | 91.733 | 1.03 | schematic: CLK->Z 244.7 ps > target 244.2 ps at typ |
| 0.75 0.75 0.4 0.15 0.53 0.35 0.8 2 | 10 | 245.5/372.27 | 91.972 | 1.0346 | schematic: CLK->Z 245.5 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.2 0.53 0.35 0.8 2 | 10 | 249.71/379.68 | 92.506 | 1.0273 | schematic: CLK->Z 249.7 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.25 0.53 0.35 0.8 2 | 10 | 255.91/390.45 | 93.561 | 1.0301 | schematic: CLK->Z 255.9 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.58 0.35 0.8 2 | 10 | 243.38/368.53 | 91.498 | 1.0235 |  |
| 0.75 0.75 0.3 0.15 0.63 0.35 0.8 2 | 10 | 243.04/368.02 | 91.527 | 1.0232 |  |
| 0.7 0.75 0.3 0.15 0.38 0.35 0.85 2 | 9 | 246.49/374.12 | 91.698 | 1.0301 | schematic: CLK->Z 246.5 ps > target 244.2 ps at typ |
| 0.75 0.75 0.35 0.15 0.38 0.35 0.85 2 | 9 | 243.68/369.16 | 92.273 | 1.0312 |  |
| 0.7 0.75 0.35 0.15 0.38 0.35 0.85 2 | 9 | 247.36/375.71 | 91.947 | 1.035 | schematic: CLK->Z 247.4 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.35 0.85 2 | 10 | 239.86/363.08 | 91.888 | 1.0244 |  |
| 0.75 0.75 0.3 0.15 0.43 0.35 0.9 2 | 10 | 238.1/360.4 | 92.338 | 1.0257 |  |
| 0.75 0.75 0.4 0.15 0.43 0.35 0.9 2 | 10 | 239.73/363.39 | 92.836 | 1.0359 |  |
| 0.65 0.75 0.3 0.15 0.53 0.35 0.9 2 | 10 | 243.94/371.34 | 91.619 | 1.0341 |  |
| 0.75 0.75 0.3 0.15 0.53 0.35 0.9 2 | 10 | 236.47/357.91 | 92.293 | 1.0249 |  |
| 0.85 0.75 0.3 0.15 0.53 0.35 0.9 2 | 10 | 231.45/348.74 | 92.982 | 1.0152 |  |
| 0.65 0.75 0.4 0.15 0.53 0.35 0.9 2 | 10 | 245.77/374.72 | 92.113 | 1.0429 | schematic: CLK->Z 245.8 ps > target 244.2 ps at typ |
| 0.75 0.75 0.4 0.15 0.53 0.35 0.9 2 | 10 | 238.09/360.94 | 92.791 | 1.0359 |  |
| 0.85 0.75 0.4 0.15 0.53 0.35 0.9 2 | 10 | 232.93/351.51 | 93.484 | 1.0284 |  |
| 0.75 0.75 0.5 0.15 0.53 0.35 0.9 2 | 10 | 239.65/363.78 | 93.259 | 1.0422 |  |
| 0.75 0.75 0.3 0.25 0.53 0.35 0.9 2 | 10 | 248.13/378.52 | 94.337 | 1.031 | schematic: CLK->Z 248.1 ps > target 244.2 ps at typ |
| 0.75 0.75 0.4 0.25 0.53 0.35 0.9 2 | 10 | 249.78/381.55 | 94.839 | 1.0397 | schematic: CLK->Z 249.8 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.35 0.9 2 | 10 | 235.64/356.67 | 92.341 | 1.0244 |  |
| 0.75 0.75 0.4 0.15 0.63 0.35 0.9 2 | 10 | 237.27/359.72 | 92.84 | 1.0359 |  |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.0 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.75 0.4 0.15 0.43 0.35 1.0 2 | 10 | 234.42/355.42 | 93.655 | 1.0371 |  |
| 0.75 0.75 0.3 0.15 0.53 0.35 1.0 2 | 10 | 231.17/349.93 | 93.107 | 1.026 |  |
| 0.65 0.75 0.4 0.15 0.53 0.35 1.0 2 | 10 | 240.88/367.43 | 92.942 | 1.044 |  |
| 0.75 0.75 0.4 0.15 0.53 0.35 1.0 2 | 10 | 232.79/352.95 | 93.616 | 1.037 |  |
| 0.85 0.75 0.4 0.15 0.53 0.35 1.0 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.15 0.53 0.35 1.0 2 | 10 | 234.35/355.8 | 94.093 | 1.0434 |  |
| 0.75 0.75 0.4 0.25 0.53 0.35 1.0 2 | 10 | 244.21/373.16 | 95.641 | 1.0406 | schematic: CLK->Z 244.2 ps > target 244.2 ps at typ |
| 0.75 0.75 0.6 0.25 0.53 0.35 1.0 2 | 10 | 247.32/378.81 | 96.579 | 1.0492 | schematic: CLK->Z 247.3 ps > target 244.2 ps at typ |
| 0.75 0.75 0.8 0.25 0.53 0.35 1.0 2 | 10 | 250.34/384.19 | 97.454 | 1.054 | schematic: CLK->Z 250.3 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.53 0.35 1.0 2 | 10 | 253.29/389.44 | 98.302 | 1.0575 | schematic: CLK->Z 253.3 ps > target 244.2 ps at typ |
| 0.75 0.75 0.4 0.15 0.63 0.35 1.0 2 | 10 | 231.97/351.73 | 93.669 | 1.037 |  |
| 0.75 0.75 0.4 0.15 0.53 0.35 1.1 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.35 2 | 9 | 373.58/579.51 | 91.436 | 1.0391 | schematic: CLK->Z 373.6 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 | 9 | 294.56/449.14 | 91.557 | 1.0359 | schematic: CLK->Z 294.6 ps > target 244.2 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.55 2 | 9 | 322.16/497.05 | 91.282 | 1.0526 | schematic: CLK->Z 322.2 ps > target 244.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 | 9 | 297.69/454.7 | 92.419 | 1.0426 | schematic: CLK->Z 297.7 ps > target 244.2 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.55 2 | 9 | 300.77/460.1 | 93.258 | 1.047 | schematic: CLK->Z 300.8 ps > target 244.2 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.55 2 | 9 | 339.59/534.14 | 97.918 | 1.0474 | schematic: CLK->Z 339.6 ps > target 244.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.55 2 | 10 | 289.23/442.08 | 91.659 | 1.0445 | schematic: CLK->Z 289.2 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 | 9 | 262.62/398.77 | 92.968 | 1.0388 | schematic: CLK->Z 262.6 ps > target 244.2 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.75 2 | 9 | 291.74/449.43 | 92.729 | 1.055 | schematic: CLK->Z 291.7 ps > target 244.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 | 9 | 265.74/404.3 | 93.851 | 1.0455 | schematic: CLK->Z 265.7 ps > target 244.2 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.75 2 | 9 | 268.78/409.67 | 94.702 | 1.0498 | schematic: CLK->Z 268.8 ps > target 244.2 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.75 2 | 9 | 303.48/476.24 | 98.882 | 1.0493 | schematic: CLK->Z 303.5 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 2 | 10 | 254.96/387.21 | 92.356 | 1.0389 | schematic: CLK->Z 255.0 ps > target 244.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.75 2 | 10 | 258.02/392.72 | 93.234 | 1.0474 | schematic: CLK->Z 258.0 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.4 0.8 2 | 10 | 247.0/374.2 | 92.024 | 1.0255 | schematic: CLK->Z 247.0 ps > target 244.2 ps at typ |
| 0.75 0.75 0.35 0.15 0.38 0.4 0.85 2 | 9 | 246.87/374.2 | 92.821 | 1.0328 | schematic: CLK->Z 246.9 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.4 0.85 2 | 9 | 248.46/377.11 | 93.299 | 1.0399 | schematic: CLK->Z 248.5 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.85 2 | 10 | 246.08/373.51 | 93.166 | 1.0401 | schematic: CLK->Z 246.1 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.95 2 | 9 | 247.12/375.1 | 94.529 | 1.0412 | schematic: CLK->Z 247.1 ps > target 244.2 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.95 2 | 9 | 278.04/428.98 | 94.335 | 1.0571 | schematic: CLK->Z 278.0 ps > target 244.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 2 | 9 | 250.2/380.61 | 95.438 | 1.048 | schematic: CLK->Z 250.2 ps > target 244.2 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.95 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.95 2 | 9 | 253.21/385.93 | 96.302 | 1.0522 | schematic: CLK->Z 253.2 ps > target 244.2 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.95 2 | 9 | 285.93/449.11 | 100.233 | 1.0509 | schematic: CLK->Z 285.9 ps > target 244.2 ps at typ |
| 0.75 0.75 0.35 0.15 0.38 0.4 0.95 2 | 9 | 240.51/364.56 | 93.621 | 1.0339 |  |
| 0.65 0.75 0.45 0.15 0.38 0.4 0.95 2 | 9 | 251.32/383.75 | 93.467 | 1.0471 | schematic: CLK->Z 251.3 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.4 0.95 2 | 9 | 242.1/367.47 | 94.109 | 1.0411 |  |
| 0.85 0.75 0.45 0.15 0.38 0.4 0.95 2 | 9 | 235.86/356.3 | 94.777 | 1.0349 |  |
| 0.75 0.75 0.55 0.15 0.38 0.4 0.95 2 | 9 | 243.64/370.26 | 94.571 | 1.0457 |  |
| 0.75 0.75 0.45 0.25 0.38 0.4 0.95 2 | 9 | 255.16/391.65 | 96.13 | 1.0437 | schematic: CLK->Z 255.2 ps > target 244.2 ps at typ |
| 0.75 0.75 0.35 0.15 0.48 0.4 0.95 2 | 10 | 238.15/360.96 | 93.498 | 1.0334 |  |
| 0.55 0.75 0.45 0.15 0.48 0.4 0.95 2 | 10 | 261.25/401.96 | 92.676 | 1.0534 | schematic: CLK->Z 261.2 ps > target 244.2 ps at typ |
| 0.65 0.75 0.45 0.15 0.48 0.4 0.95 2 | 10 | 248.31/379.14 | 93.317 | 1.0475 | schematic: CLK->Z 248.3 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.95 2 | 10 | 239.75/363.89 | 93.986 | 1.0413 |  |
| 0.85 0.75 0.45 0.15 0.48 0.4 0.95 2 | 10 | 233.93/353.4 | 94.673 | 1.0348 |  |
| 0.95 0.75 0.45 0.15 0.48 0.4 0.95 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.55 0.15 0.48 0.4 0.95 2 | 10 | 241.29/366.68 | 94.447 | 1.0462 |  |
| 0.55 0.75 0.65 0.15 0.48 0.4 0.95 2 | 10 | 265.24/409.14 | 93.57 | 1.0595 | schematic: CLK->Z 265.2 ps > target 244.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.95 2 | 10 | 242.79/369.39 | 94.891 | 1.0498 |  |
| 0.95 0.75 0.65 0.15 0.48 0.4 0.95 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.85 0.15 0.48 0.4 0.95 2 | 10 | 245.74/374.65 | 95.748 | 1.0549 | schematic: CLK->Z 245.7 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.25 0.48 0.4 0.95 2 | 10 | 251.74/385.39 | 96.009 | 1.044 | schematic: CLK->Z 251.7 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.35 0.48 0.4 0.95 2 | 10 | 265.29/409.22 | 98.178 | 1.0462 | schematic: CLK->Z 265.3 ps > target 244.2 ps at typ |
| 0.75 0.75 0.65 0.35 0.48 0.4 0.95 2 | 10 | 268.47/414.97 | 99.101 | 1.0519 | schematic: CLK->Z 268.5 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.58 0.4 0.95 2 | 10 | 238.54/362.08 | 93.992 | 1.0414 |  |
| 0.75 0.75 0.45 0.15 0.38 0.4 1.05 2 | 9 | 237.54/360.68 | 94.928 | 1.0422 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 1.05 2 | 10 | 235.2/357.11 | 94.812 | 1.0423 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 1.15 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.48 0.4 1.15 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.48 0.4 1.15 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.53 0.45 0.8 2 | 10 | 250.12/379.11 | 92.558 | 1.0271 | schematic: CLK->Z 250.1 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.45 0.9 2 | 10 | 242.56/367.53 | 93.359 | 1.028 |  |
| 0.75 0.75 0.4 0.15 0.53 0.45 0.9 2 | 10 | 244.21/370.59 | 93.859 | 1.0386 | schematic: CLK->Z 244.2 ps > target 244.2 ps at typ |
| 0.75 0.75 0.4 0.15 0.53 0.45 1.0 2 | 10 | 238.78/362.41 | 94.677 | 1.0396 |  |
| 0.75 0.75 0.45 0.15 0.38 0.5 0.95 2 | 9 | 248.31/377.3 | 95.188 | 1.0436 | schematic: CLK->Z 248.3 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.5 0.95 2 | 10 | 245.83/373.5 | 95.049 | 1.0437 | schematic: CLK->Z 245.8 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.5 1.2 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.4 0.15 0.53 0.5 1.2 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.4 0.25 0.53 0.5 1.2 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.6 0.25 0.53 0.5 1.2 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.8 0.25 0.53 0.5 1.2 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.53 0.5 1.2 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.55 2 | 9 | 312.18/477.7 | 94.701 | 1.0483 | schematic: CLK->Z 312.2 ps > target 244.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.75 2 | 9 | 279.28/425.78 | 96.089 | 1.0505 | schematic: CLK->Z 279.3 ps > target 244.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.95 2 | 9 | 263.11/401.07 | 97.639 | 1.0523 | schematic: CLK->Z 263.1 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.6 0.95 2 | 10 | 251.86/383.03 | 96.098 | 1.0458 | schematic: CLK->Z 251.9 ps > target 244.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.6 0.95 2 | 10 | 254.94/388.62 | 97.01 | 1.0539 | schematic: CLK->Z 254.9 ps > target 244.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.35 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.5 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.55 3 | 10 | 255.69/389.52 | 92.634 | 1.033 | schematic: CLK->Z 255.7 ps > target 244.2 ps at typ |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.55 3 | 10 | 252.52/383.99 | 93.208 | 1.0341 | schematic: CLK->Z 252.5 ps > target 244.2 ps at typ |
| 0.7 0.75 0.35 0.15 0.38 0.3 0.55 3 | 10 | 256.57/391.14 | 92.883 | 1.0378 | schematic: CLK->Z 256.6 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.3 0.55 3 | 10 | 254.13/386.93 | 93.685 | 1.0411 | schematic: CLK->Z 254.1 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.3 0.55 3 | 11 | 248.41/377.45 | 92.794 | 1.0274 | schematic: CLK->Z 248.4 ps > target 244.2 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.3 0.55 3 | 11 | 252.01/383.89 | 92.453 | 1.0319 | schematic: CLK->Z 252.0 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.3 0.6 3 | 11 | 242.92/368.71 | 93.394 | 1.0281 |  |
| 0.75 0.75 0.4 0.15 0.53 0.3 0.6 3 | 11 | 244.57/371.78 | 93.895 | 1.0387 | schematic: CLK->Z 244.6 ps > target 244.2 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.65 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.75 0.45 0.15 0.38 0.3 0.65 3 | 10 | 244.25/371.33 | 94.891 | 1.0427 | schematic: CLK->Z 244.3 ps > target 244.2 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.65 3 | 11 | 241.8/367.58 | 94.76 | 1.0428 |  |
| 0.75 0.75 0.65 0.15 0.48 0.3 0.65 3 | 11 | 244.86/373.12 | 95.67 | 1.0512 | schematic: CLK->Z 244.9 ps > target 244.2 ps at typ |
| 0.75 0.75 0.4 0.15 0.53 0.3 0.65 3 | 11 | 240.27/365.0 | 94.507 | 1.0394 |  |
| 0.75 0.75 0.3 0.15 0.53 0.3 0.8 3 | 11 | 230.59/349.58 | 95.826 | 1.0306 |  |
| 0.7 0.75 0.3 0.15 0.53 0.3 0.8 3 | 11 | 234.87/357.18 | 95.491 | 1.0349 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.85 3 | 10 | 237.05/360.74 | 96.245 | 1.0366 |  |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.85 3 | 10 | 233.05/353.81 | 96.831 | 1.038 |  |
| 0.7 0.75 0.35 0.15 0.38 0.3 0.85 3 | 10 | 237.92/362.37 | 96.515 | 1.0416 |  |
| 0.75 0.75 0.45 0.15 0.38 0.3 0.85 3 | 10 | 234.65/356.75 | 97.35 | 1.0453 |  |
| 0.75 0.75 0.45 0.15 0.38 0.3 0.95 3 | 10 | 232.7/354.09 | 98.588 | 1.0464 |  |
| 0.75 0.75 1.0 0.25 0.33 0.35 0.8 3 | 10 | 265.16/411.2 | 102.216 | 1.0593 | schematic: CLK->Z 265.2 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.35 0.8 3 | 11 | 234.9/356.39 | 96.609 | 1.0323 |  |
| 0.75 0.75 0.4 0.25 0.53 0.35 0.8 3 | 11 | 248.08/380.14 | 99.153 | 1.0457 | schematic: CLK->Z 248.1 ps > target 244.2 ps at typ |
| 0.75 0.75 0.6 0.25 0.53 0.35 0.8 3 | 11 | 251.22/385.87 | 100.129 | 1.0542 | schematic: CLK->Z 251.2 ps > target 244.2 ps at typ |
| 0.75 0.75 0.8 0.25 0.53 0.35 0.8 3 | 11 | 254.23/391.28 | 101.028 | 1.0587 | schematic: CLK->Z 254.2 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.53 0.35 0.8 3 | 11 | 257.17/396.53 | 101.892 | 1.0618 | schematic: CLK->Z 257.2 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.35 0.9 3 | 11 | 232.11/352.34 | 97.83 | 1.0332 |  |
| 0.75 0.75 0.4 0.15 0.53 0.35 0.9 3 | 11 | 233.76/355.44 | 98.367 | 1.0437 |  |
| 0.75 0.75 0.4 0.25 0.53 0.35 0.9 3 | 11 | 245.11/375.84 | 100.367 | 1.0465 | schematic: CLK->Z 245.1 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 3 | 10 | 319.63/503.74 | 110.192 | 1.0593 | schematic: CLK->Z 319.6 ps > target 244.2 ps at typ |
| 0.75 0.75 0.4 0.25 0.33 0.35 1.0 3 | 10 | 251.45/388.49 | 101.877 | 1.0474 | schematic: CLK->Z 251.5 ps > target 244.2 ps at typ |
| 0.75 0.75 0.6 0.25 0.33 0.35 1.0 3 | 10 | 254.59/394.19 | 102.898 | 1.0547 | schematic: CLK->Z 254.6 ps > target 244.2 ps at typ |
| 0.75 0.75 0.8 0.25 0.33 0.35 1.0 3 | 10 | 257.61/399.62 | 103.834 | 1.0586 | schematic: CLK->Z 257.6 ps > target 244.2 ps at typ |
| 0.55 0.75 1.0 0.25 0.33 0.35 1.0 3 | 10 | 304.57/484.7 | 103.937 | 1.0672 | schematic: CLK->Z 304.6 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.0 3 | 10 | 260.57/404.9 | 104.723 | 1.0612 | schematic: CLK->Z 260.6 ps > target 244.2 ps at typ |
| 0.95 0.75 1.0 0.25 0.33 0.35 1.0 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.33 0.35 1.0 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.45 0.33 0.35 1.0 3 | 10 | 299.46/478.81 | 109.835 | 1.0611 | schematic: CLK->Z 299.5 ps > target 244.2 ps at typ |
| 0.75 0.75 0.4 0.15 0.43 0.35 1.0 3 | 11 | 234.18/356.45 | 99.646 | 1.0448 |  |
| 0.75 0.75 0.4 0.25 0.43 0.35 1.0 3 | 11 | 246.31/378.94 | 101.608 | 1.0472 | schematic: CLK->Z 246.3 ps > target 244.2 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.35 1.0 3 | 11 | 230.67/350.45 | 99.054 | 1.034 |  |
| 0.65 0.75 0.4 0.15 0.53 0.35 1.0 3 | 11 | 243.64/373.42 | 98.938 | 1.0508 |  |
| 0.75 0.75 0.4 0.15 0.53 0.35 1.0 3 | 11 | 232.32/353.55 | 99.598 | 1.0445 |  |
| 0.85 0.75 0.4 0.15 0.53 0.35 1.0 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.15 0.53 0.35 1.0 3 | 11 | 233.88/356.45 | 100.119 | 1.0509 |  |
| 0.75 0.75 0.3 0.25 0.53 0.35 1.0 3 | 11 | 241.9/370.74 | 101.042 | 1.0388 |  |
| 0.55 0.75 0.4 0.25 0.53 0.35 1.0 3 | 11 | 277.32/434.09 | 100.474 | 1.058 | schematic: CLK->Z 277.3 ps > target 244.2 ps at typ |
| 0.65 0.75 0.4 0.25 0.53 0.35 1.0 3 | 11 | 257.14/398.05 | 100.997 | 1.0528 | schematic: CLK->Z 257.1 ps > target 244.2 ps at typ |
| 0.75 0.75 0.4 0.25 0.53 0.35 1.0 3 | 11 | 243.56/373.83 | 101.588 | 1.0472 |  |
| 0.85 0.75 0.4 0.25 0.53 0.35 1.0 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.75 0.4 0.25 0.53 0.35 1.0 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.53 0.35 1.0 3 | 11 | 245.14/376.73 | 102.111 | 1.0525 | schematic: CLK->Z 245.1 ps > target 244.2 ps at typ |
| 0.55 0.75 0.6 0.25 0.53 0.35 1.0 3 | 11 | 281.38/441.52 | 101.479 | 1.0639 | schematic: CLK->Z 281.4 ps > target 244.2 ps at typ |
| 0.75 0.75 0.6 0.25 0.53 0.35 1.0 3 | 11 | 246.67/379.52 | 102.606 | 1.056 | schematic: CLK->Z 246.7 ps > target 244.2 ps at typ |
| 0.95 0.75 0.6 0.25 0.53 0.35 1.0 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.55 0.75 0.8 0.25 0.53 0.35 1.0 3 | 11 | 285.28/448.59 | 102.398 | 1.0672 | schematic: CLK->Z 285.3 ps > target 244.2 ps at typ |
| 0.75 0.75 0.8 0.25 0.53 0.35 1.0 3 | 11 | 249.63/384.87 | 103.537 | 1.0605 | schematic: CLK->Z 249.6 ps > target 244.2 ps at typ |
| 0.95 0.75 0.8 0.25 0.53 0.35 1.0 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.55 0.75 1.0 0.25 0.53 0.35 1.0 3 | 11 | 289.11/455.46 | 103.275 | 1.0695 | schematic: CLK->Z 289.1 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.53 0.35 1.0 3 | 11 | 252.53/390.05 | 104.419 | 1.0636 | schematic: CLK->Z 252.5 ps > target 244.2 ps at typ |
| 0.95 0.75 1.0 0.25 0.53 0.35 1.0 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.53 0.35 1.0 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.4 0.35 0.53 0.35 1.0 3 | 11 | 256.0/395.84 | 103.682 | 1.0492 | schematic: CLK->Z 256.0 ps > target 244.2 ps at typ |
| 0.75 0.75 0.4 0.45 0.53 0.35 1.0 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: keep_w=0.45 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.75 0.6 0.45 0.53 0.35 1.0 3 | 11 | 272.85/426.06 | 106.91 | 1.0575 | schematic: CLK->Z 272.9 ps > target 244.2 ps at typ |
| 0.75 0.75 0.8 0.45 0.53 0.35 1.0 3 | 11 | 275.96/431.67 | 107.856 | 1.061 | schematic: CLK->Z 276.0 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.45 0.53 0.35 1.0 3 | 11 | 278.99/437.13 | 108.753 | 1.0634 | schematic: CLK->Z 279.0 ps > target 244.2 ps at typ |
| 0.75 0.75 0.4 0.15 0.63 0.35 1.0 3 | 11 | 231.31/351.98 | 99.642 | 1.0442 |  |
| 0.75 0.75 0.4 0.25 0.63 0.35 1.0 3 | 11 | 242.06/370.98 | 101.7 | 1.0473 |  |
| 0.75 0.75 0.4 0.15 0.53 0.35 1.1 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.4 0.25 0.53 0.35 1.1 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.2 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.4 0.25 0.53 0.35 1.2 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.6 0.25 0.53 0.35 1.2 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.8 0.25 0.53 0.35 1.2 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.53 0.35 1.2 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.75 0.75 0.45 0.15 0.38 0.4 0.95 3 | 10 | 241.31/367.69 | 100.158 | 1.0489 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.95 3 | 11 | 238.68/363.59 | 100.024 | 1.0488 |  |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.95 3 | 11 | 241.72/369.15 | 101.001 | 1.0571 |  |
| 0.75 0.75 0.4 0.15 0.53 0.45 1.0 3 | 11 | 240.56/366.53 | 101.125 | 1.0466 |  |
| 0.75 0.75 0.4 0.25 0.53 0.45 1.0 3 | 11 | 252.12/387.46 | 103.132 | 1.0492 | schematic: CLK->Z 252.1 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.45 1.2 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.33 0.55 1.0 3 | 10 | 278.89/434.34 | 107.936 | 1.0643 | schematic: CLK->Z 278.9 ps > target 244.2 ps at typ |
| 0.75 0.75 0.4 0.25 0.53 0.55 1.0 3 | 11 | 260.64/401.01 | 104.668 | 1.0509 | schematic: CLK->Z 260.6 ps > target 244.2 ps at typ |
| 0.75 0.75 0.6 0.25 0.53 0.55 1.0 3 | 11 | 263.8/406.81 | 105.676 | 1.0592 | schematic: CLK->Z 263.8 ps > target 244.2 ps at typ |
| 0.75 0.75 0.8 0.25 0.53 0.55 1.0 3 | 11 | 266.8/412.24 | 106.612 | 1.0635 | schematic: CLK->Z 266.8 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.53 0.55 1.0 3 | 11 | 269.72/417.48 | 107.498 | 1.0663 | schematic: CLK->Z 269.7 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.3 0.75 4 | 11 | 265.62/413.15 | 105.569 | 1.0621 | schematic: CLK->Z 265.6 ps > target 244.2 ps at typ |
| 0.75 0.75 0.4 0.15 0.53 0.3 0.75 4 | 12 | 236.74/360.58 | 100.395 | 1.0456 |  |
| 0.75 0.75 0.4 0.25 0.53 0.3 0.75 4 | 12 | 248.2/381.31 | 102.395 | 1.0483 | schematic: CLK->Z 248.2 ps > target 244.2 ps at typ |
| 0.75 0.75 0.6 0.25 0.53 0.3 0.75 4 | 12 | 251.33/387.04 | 103.412 | 1.0569 | schematic: CLK->Z 251.3 ps > target 244.2 ps at typ |
| 0.75 0.75 0.8 0.25 0.53 0.3 0.75 4 | 12 | 254.32/392.43 | 104.344 | 1.0614 | schematic: CLK->Z 254.3 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.53 0.3 0.75 4 | 12 | 257.22/397.64 | 105.226 | 1.0644 | schematic: CLK->Z 257.2 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 0.8 4 | 11 | 271.14/422.28 | 107.484 | 1.0637 | schematic: CLK->Z 271.1 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 4 | 11 | 335.09/530.83 | 116.72 | 1.0628 | schematic: CLK->Z 335.1 ps > target 244.2 ps at typ |
| 0.75 0.75 0.8 0.25 0.33 0.35 1.0 4 | 11 | 269.03/419.42 | 109.924 | 1.0628 | schematic: CLK->Z 269.0 ps > target 244.2 ps at typ |
| 0.55 0.75 1.0 0.25 0.33 0.35 1.0 4 | 11 | 324.29/518.85 | 110.219 | 1.0704 | schematic: CLK->Z 324.3 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.0 4 | 11 | 271.93/424.63 | 110.85 | 1.0653 | schematic: CLK->Z 271.9 ps > target 244.2 ps at typ |
| 0.95 0.75 1.0 0.25 0.33 0.35 1.0 4 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.33 0.35 1.0 4 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.45 0.33 0.35 1.0 4 | 11 | 312.43/502.08 | 116.092 | 1.0646 | schematic: CLK->Z 312.4 ps > target 244.2 ps at typ |
| 0.75 0.75 0.4 0.15 0.53 0.35 1.0 4 | 12 | 242.44/370.57 | 105.499 | 1.0486 |  |
| 0.75 0.75 0.4 0.25 0.53 0.35 1.0 4 | 12 | 254.01/391.69 | 107.503 | 1.0511 | schematic: CLK->Z 254.0 ps > target 244.2 ps at typ |
| 0.75 0.75 0.6 0.25 0.53 0.35 1.0 4 | 12 | 257.11/397.43 | 108.557 | 1.0599 | schematic: CLK->Z 257.1 ps > target 244.2 ps at typ |
| 0.75 0.75 0.8 0.25 0.53 0.35 1.0 4 | 12 | 260.05/402.77 | 109.538 | 1.0643 | schematic: CLK->Z 260.1 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.53 0.35 1.0 4 | 12 | 262.9/407.9 | 110.458 | 1.0672 | schematic: CLK->Z 262.9 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.2 4 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.33 0.45 1.2 4 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.33 0.55 1.0 4 | 11 | 295.08/461.66 | 115.101 | 1.0679 | schematic: CLK->Z 295.1 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.7 1.2 4 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 4 | 11 | 397.68/630.37 | 127.466 | 1.0673 | schematic: CLK->Z 397.7 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.75 1.0 4 | 11 | 318.23/498.59 | 119.454 | 1.0698 | schematic: CLK->Z 318.2 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.2 4 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.33 0.95 1.2 4 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.33 0.3 0.8 5 | 13 | 275.25/430.0 | 111.413 | 1.0657 | schematic: CLK->Z 275.3 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 0.8 5 | 13 | 282.52/441.64 | 112.743 | 1.0666 | schematic: CLK->Z 282.5 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 5 | 12 | 355.1/564.53 | 123.431 | 1.0655 | schematic: CLK->Z 355.1 ps > target 244.2 ps at typ |
| 0.75 0.75 0.8 0.25 0.33 0.35 1.0 5 | 13 | 284.38/445.2 | 116.003 | 1.0656 | schematic: CLK->Z 284.4 ps > target 244.2 ps at typ |
| 0.55 0.75 1.0 0.25 0.33 0.35 1.0 5 | 13 | 347.63/558.34 | 116.59 | 1.0725 | schematic: CLK->Z 347.6 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.0 5 | 13 | 287.25/450.38 | 116.962 | 1.068 | schematic: CLK->Z 287.2 ps > target 244.2 ps at typ |
| 0.95 0.75 1.0 0.25 0.33 0.35 1.0 5 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.33 0.35 1.0 5 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.45 0.33 0.35 1.0 5 | 13 | 329.86/532.1 | 122.467 | 1.0671 | schematic: CLK->Z 329.9 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.53 0.35 1.0 5 | 13 | 277.19/431.74 | 116.455 | 1.0695 | schematic: CLK->Z 277.2 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.2 5 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.33 0.55 0.8 5 | 13 | 311.49/487.93 | 118.111 | 1.0693 | schematic: CLK->Z 311.5 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 5 | 12 | 392.82/624.25 | 130.256 | 1.0678 | schematic: CLK->Z 392.8 ps > target 244.2 ps at typ |
| 0.75 0.75 0.8 0.25 0.33 0.55 1.0 5 | 13 | 312.25/489.6 | 121.427 | 1.0679 | schematic: CLK->Z 312.2 ps > target 244.2 ps at typ |
| 0.55 0.75 1.0 0.25 0.33 0.55 1.0 5 | 13 | 385.95/620.09 | 122.538 | 1.0741 | schematic: CLK->Z 385.9 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.55 1.0 5 | 13 | 315.16/494.88 | 122.381 | 1.0702 | schematic: CLK->Z 315.2 ps > target 244.2 ps at typ |
| 0.95 0.75 1.0 0.25 0.33 0.55 1.0 5 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.33 0.55 1.0 5 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.45 0.33 0.55 1.0 5 | 13 | 362.42/585.1 | 128.52 | 1.0693 | schematic: CLK->Z 362.4 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.53 0.55 1.0 5 | 13 | 303.43/473.32 | 121.629 | 1.0714 | schematic: CLK->Z 303.4 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.55 1.2 5 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.75 0.8 5 | 12 | 428.63/679.67 | 132.81 | 1.0688 | schematic: CLK->Z 428.6 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.75 0.8 5 | 13 | 340.5/534.15 | 123.64 | 1.0711 | schematic: CLK->Z 340.5 ps > target 244.2 ps at typ |
| 0.75 0.75 0.8 0.25 0.13 0.75 1.0 5 | 12 | 428.03/679.21 | 136.573 | 1.068 | schematic: CLK->Z 428.0 ps > target 244.2 ps at typ |
| 0.55 0.75 1.0 0.25 0.13 0.75 1.0 5 | 12 | 639.1/1053.42 | 148.954 | 1.073 | schematic: CLK->Z 639.1 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 | 12 | 431.44/685.3 | 137.552 | 1.0696 | schematic: CLK->Z 431.4 ps > target 244.2 ps at typ |
| 0.95 0.75 1.0 0.25 0.13 0.75 1.0 5 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.75 1.0 5 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.45 0.13 0.75 1.0 5 | 12 |  |  |  | schematic: the bench failed: dom_and3_2/sch, corner slow, scenario clk_111: measurement 'CLK->Z delay' did not trigger (m0) |
| 0.75 0.75 0.8 0.25 0.33 0.75 1.0 5 | 13 | 340.25/534.1 | 127.099 | 1.0696 | schematic: CLK->Z 340.2 ps > target 244.2 ps at typ |
| 0.55 0.75 1.0 0.25 0.33 0.75 1.0 5 | 13 | 424.67/682.32 | 128.877 | 1.0752 | schematic: CLK->Z 424.7 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.75 1.0 5 | 13 | 343.22/539.48 | 128.033 | 1.0718 | schematic: CLK->Z 343.2 ps > target 244.2 ps at typ |
| 0.95 0.75 1.0 0.25 0.33 0.75 1.0 5 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.33 0.75 1.0 5 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.45 0.33 0.75 1.0 5 | 13 | 395.45/638.86 | 134.954 | 1.0709 | schematic: CLK->Z 395.5 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.53 0.75 1.0 5 | 13 | 329.72/514.91 | 127.018 | 1.0727 | schematic: CLK->Z 329.7 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.2 5 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.33 0.75 1.2 5 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.0 5 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.33 0.95 1.0 5 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.33 0.3 0.85 6 | 14 | 289.67/454.37 | 117.685 | 1.0683 | schematic: CLK->Z 289.7 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.0 6 | 14 | 304.29/478.67 | 123.129 | 1.0699 | schematic: CLK->Z 304.3 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.45 0.85 6 | 14 | 314.75/494.37 | 122.559 | 1.0702 | schematic: CLK->Z 314.8 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.55 1.0 6 | 14 | 336.98/530.61 | 129.884 | 1.0718 | schematic: CLK->Z 337.0 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.6 0.85 6 | 13 | 426.9/678.41 | 136.875 | 1.0694 | schematic: CLK->Z 426.9 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.6 0.85 6 | 14 | 339.92/534.4 | 127.609 | 1.0717 | schematic: CLK->Z 339.9 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 6 | 13 | 467.51/743.44 | 148.339 | 1.0711 | schematic: CLK->Z 467.5 ps > target 244.2 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.75 1.0 6 | 14 | 369.93/582.85 | 137.018 | 1.0731 | schematic: CLK->Z 369.9 ps > target 244.2 ps at typ |
| 0.95 0.75 1.2 0.45 0.28 0.95 1.2 6 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.8 0.3 0.15 0.53 0.3 0.8 2 | 10 | 237.94/360.28 | 91.135 | 1.0217 |  |
| 0.7 0.8 0.3 0.15 0.53 0.3 0.8 2 | 10 | 240.99/365.8 | 90.793 | 1.0265 |  |
| 0.7 0.8 0.3 0.15 0.38 0.3 0.85 2 | 9 | 240.24/364.6 | 91.331 | 1.0282 |  |
| 0.75 0.8 0.35 0.15 0.38 0.3 0.85 2 | 9 | 237.55/359.84 | 91.907 | 1.0294 |  |
| 0.7 0.8 0.35 0.15 0.38 0.3 0.85 2 | 9 | 241.09/366.16 | 91.579 | 1.0333 |  |
| 0.75 0.8 0.3 0.15 0.53 0.35 0.8 2 | 10 | 241.05/365.16 | 91.678 | 1.0236 |  |
| 0.75 0.85 0.35 0.15 0.38 0.3 0.85 2 | 9 | 234.95/356.09 | 92.095 | 1.0292 |  |
| 0.75 0.85 0.45 0.15 0.38 0.3 0.85 2 | 9 | 236.49/358.88 | 92.571 | 1.0366 |  |
| 0.75 0.85 0.45 0.15 0.38 0.3 0.95 2 | 9 | 230.21/349.35 | 93.389 | 1.038 |  |
| 0.75 0.85 0.3 0.15 0.53 0.35 0.8 2 | 10 | 238.51/361.53 | 91.871 | 1.0235 |  |
| 0.75 0.85 0.3 0.15 0.53 0.35 0.9 2 | 10 | 231.05/350.08 | 92.678 | 1.0247 |  |
| 0.75 0.85 0.4 0.15 0.53 0.35 0.9 2 | 10 | 232.63/353.01 | 93.178 | 1.0356 |  |
| 0.75 0.85 0.4 0.15 0.53 0.35 1.0 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.45 0.15 0.38 0.4 0.95 2 | 9 | 236.29/358.98 | 94.485 | 1.0409 |  |
| 0.75 0.85 0.45 0.15 0.48 0.4 0.95 2 | 10 | 234.09/355.65 | 94.37 | 1.041 |  |
| 0.75 0.85 0.4 0.15 0.53 0.35 1.0 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.4 0.25 0.53 0.35 1.0 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.95 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.45 0.15 0.48 0.4 0.95 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.65 0.15 0.48 0.4 0.95 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.33 0.35 1.0 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.4 0.25 0.53 0.35 1.0 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.6 0.25 0.53 0.35 1.0 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.8 0.25 0.53 0.35 1.0 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.53 0.35 1.0 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.33 0.35 1.0 4 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.33 0.35 1.0 5 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.33 0.55 1.0 5 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.75 1.0 5 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.33 0.75 1.0 5 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.2 0.45 0.28 0.95 1.2 5 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.2 0.45 0.28 0.75 1.2 6 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.2 0.45 0.28 0.95 1.0 6 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.2 0.25 0.28 0.95 1.2 6 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.0 0.45 0.28 0.95 1.2 6 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.2 0.45 0.28 0.95 1.2 6 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.2 0.45 0.28 0.95 1.2 6 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.55 0.3 0.15 0.53 0.3 0.8 2 | 10 | 258.96/392.47 | 89.849 | 1.0272 | schematic: CLK->Z 259.0 ps > target 224.51 ps at typ |
| 0.7 0.55 0.3 0.15 0.53 0.3 1.0 2 | 10 | 247.2/374.74 | 91.483 | 1.0295 | schematic: CLK->Z 247.2 ps > target 224.51 ps at typ |
| 0.7 0.55 0.3 0.15 0.53 0.3 1.0 3 | 11 | 248.82/378.91 | 97.197 | 1.037 | schematic: CLK->Z 248.8 ps > target 224.51 ps at typ |
| 0.8 0.55 0.3 0.15 0.53 0.3 1.0 3 | 11 | 240.53/364.25 | 97.862 | 1.0284 | schematic: CLK->Z 240.5 ps > target 224.51 ps at typ |
| 0.8 0.65 0.3 0.15 0.53 0.3 0.9 3 | 11 | 231.72/350.38 | 97.007 | 1.0273 | schematic: CLK->Z 231.7 ps > target 224.51 ps at typ |
| 0.7 0.65 0.3 0.15 0.53 0.3 1.0 3 | 11 | 238.86/363.66 | 97.566 | 1.0369 | schematic: CLK->Z 238.9 ps > target 224.51 ps at typ |
| 0.8 0.65 0.3 0.15 0.53 0.3 1.0 3 | 11 | 230.25/348.44 | 98.233 | 1.0283 | schematic: CLK->Z 230.3 ps > target 224.51 ps at typ |
| 0.8 0.7 0.3 0.15 0.53 0.3 0.9 3 | 11 | 227.66/344.26 | 97.197 | 1.0273 | schematic: CLK->Z 227.7 ps > target 224.51 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.3 0.8 1 | 9 | 314.17/477.42 | 85.829 | 1.0099 | schematic: CLK->Z 314.2 ps > target 224.51 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.3 1.0 1 | 9 | 279.84/424.38 | 86.534 | 1.0129 | schematic: CLK->Z 279.8 ps > target 224.51 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.6 1.2 1 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.53 0.3 0.6 2 | 10 | 268.71/408.99 | 89.015 | 1.0237 | schematic: CLK->Z 268.7 ps > target 224.51 ps at typ |
| 0.7 0.75 0.3 0.15 0.33 0.3 0.8 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.5 0.75 0.3 0.15 0.53 0.3 0.8 2 | 10 | 264.85/407.48 | 89.294 | 1.0445 | schematic: CLK->Z 264.8 ps > target 224.51 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.3 0.8 2 | 10 | 243.71/369.74 | 90.601 | 1.0267 | schematic: CLK->Z 243.7 ps > target 224.51 ps at typ |
| 0.9 0.75 0.3 0.15 0.53 0.3 0.8 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.7 0.75 0.5 0.15 0.53 0.3 0.8 2 | 10 | 247.07/375.89 | 91.539 | 1.0424 | schematic: CLK->Z 247.1 ps > target 224.51 ps at typ |
| 0.7 0.75 0.3 0.35 0.53 0.3 0.8 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.8 0.75 0.3 0.15 0.53 0.3 0.9 2 | 10 | 230.8/348.3 | 92.097 | 1.0183 | schematic: CLK->Z 230.8 ps > target 224.51 ps at typ |
| 0.7 0.75 0.3 0.15 0.33 0.3 1.0 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input A on a Metal2 track (network too dense) |
| 0.5 0.75 0.3 0.15 0.53 0.3 1.0 2 | 10 | 254.99/393.01 | 90.946 | 1.0466 | schematic: CLK->Z 255.0 ps > target 224.51 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.3 1.0 2 | 10 | 231.54/351.3 | 92.233 | 1.0291 | schematic: CLK->Z 231.5 ps > target 224.51 ps at typ |
| 0.8 0.75 0.3 0.15 0.53 0.3 1.0 2 | 10 | 225.39/340.14 | 92.912 | 1.0195 | schematic: CLK->Z 225.4 ps > target 224.51 ps at typ |
| 0.9 0.75 0.3 0.15 0.53 0.3 1.0 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.5 0.15 0.53 0.3 1.0 2 | 10 | 234.89/357.45 | 93.212 | 1.0451 | schematic: CLK->Z 234.9 ps > target 224.51 ps at typ |
| 0.7 0.75 0.3 0.35 0.53 0.3 1.0 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.7 0.75 0.3 0.15 0.53 0.3 1.2 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.53 0.45 1.2 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.75 0.3 0.15 0.53 0.45 1.2 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.53 0.5 0.8 2 | 10 | 256.91/390.59 | 92.748 | 1.033 | schematic: CLK->Z 256.9 ps > target 224.51 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.5 1.0 2 | 10 | 244.17/371.24 | 94.353 | 1.0346 | schematic: CLK->Z 244.2 ps > target 224.51 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.3 0.55 3 | 11 | 252.01/383.89 | 92.453 | 1.0319 | schematic: CLK->Z 252.0 ps > target 224.51 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.3 0.65 3 | 11 | 242.49/368.83 | 93.661 | 1.0332 | schematic: CLK->Z 242.5 ps > target 224.51 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.3 0.8 3 | 11 | 234.87/357.18 | 95.491 | 1.0349 | schematic: CLK->Z 234.9 ps > target 224.51 ps at typ |
| 0.8 0.75 0.3 0.15 0.53 0.3 0.8 3 | 11 | 227.02/343.23 | 96.165 | 1.0261 | schematic: CLK->Z 227.0 ps > target 224.51 ps at typ |
| 0.8 0.75 0.3 0.15 0.53 0.3 0.85 3 | 11 | 225.36/340.77 | 96.776 | 1.0267 | schematic: CLK->Z 225.4 ps > target 224.51 ps at typ |
| 0.8 0.75 0.3 0.15 0.43 0.3 0.9 3 | 11 | 225.68/341.41 | 97.421 | 1.0284 | schematic: CLK->Z 225.7 ps > target 224.51 ps at typ |
| 0.8 0.75 0.3 0.15 0.48 0.3 0.9 3 | 11 | 224.76/339.98 | 97.39 | 1.0278 | schematic: CLK->Z 224.8 ps > target 224.51 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.3 0.9 3 | 11 | 227.89/345.69 | 97.05 | 1.0316 | schematic: CLK->Z 227.9 ps > target 224.51 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.3 0.9 3 | 11 | 232.44/353.73 | 96.716 | 1.0359 | schematic: CLK->Z 232.4 ps > target 224.51 ps at typ |
| 0.85 0.75 0.3 0.15 0.53 0.3 0.9 3 | 11 | 220.91/333.26 | 97.73 | 1.0227 |  |
| 0.8 0.75 0.3 0.15 0.53 0.3 0.9 3 | 11 | 224.09/338.94 | 97.388 | 1.0272 |  |
| 0.9 0.75 0.3 0.15 0.53 0.3 0.9 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.8 0.75 0.35 0.15 0.53 0.3 0.9 3 | 11 | 224.89/340.44 | 97.662 | 1.0338 | schematic: CLK->Z 224.9 ps > target 224.51 ps at typ |
| 0.8 0.75 0.4 0.15 0.53 0.3 0.9 3 | 11 | 225.66/341.89 | 97.929 | 1.0389 | schematic: CLK->Z 225.7 ps > target 224.51 ps at typ |
| 0.8 0.75 0.3 0.2 0.53 0.3 0.9 3 | 11 | 229.13/348.08 | 98.355 | 1.0304 | schematic: CLK->Z 229.1 ps > target 224.51 ps at typ |
| 0.8 0.75 0.3 0.25 0.53 0.3 0.9 3 | 11 | 234.46/357.49 | 99.352 | 1.0329 | schematic: CLK->Z 234.5 ps > target 224.51 ps at typ |
| 0.8 0.75 0.3 0.15 0.58 0.3 0.9 3 | 11 | 223.6/338.19 | 97.407 | 1.0267 |  |
| 0.8 0.75 0.3 0.15 0.63 0.3 0.9 3 | 11 | 223.25/337.64 | 97.442 | 1.0263 |  |
| 0.8 0.75 0.3 0.15 0.53 0.3 0.95 3 | 11 | 223.16/337.65 | 98.001 | 1.0278 |  |
| 0.7 0.75 0.3 0.15 0.33 0.3 1.0 3 | 10 | 237.3/361.78 | 98.24 | 1.0387 | schematic: CLK->Z 237.3 ps > target 224.51 ps at typ |
| 0.8 0.75 0.3 0.15 0.33 0.3 1.0 3 | 10 | 227.25/344.22 | 98.853 | 1.031 | schematic: CLK->Z 227.3 ps > target 224.51 ps at typ |
| 0.7 0.75 0.3 0.15 0.43 0.3 1.0 3 | 11 | 233.38/355.62 | 97.997 | 1.0376 | schematic: CLK->Z 233.4 ps > target 224.51 ps at typ |
| 0.8 0.75 0.3 0.15 0.43 0.3 1.0 3 | 11 | 224.12/339.32 | 98.646 | 1.0294 |  |
| 0.5 0.75 0.3 0.15 0.53 0.3 1.0 3 | 11 | 263.42/408.62 | 96.694 | 1.0525 | schematic: CLK->Z 263.4 ps > target 224.51 ps at typ |
| 0.6 0.75 0.3 0.15 0.53 0.3 1.0 3 | 11 | 244.17/374.92 | 97.299 | 1.0449 | schematic: CLK->Z 244.2 ps > target 224.51 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.3 1.0 3 | 11 | 231.35/352.42 | 97.945 | 1.0368 | schematic: CLK->Z 231.3 ps > target 224.51 ps at typ |
| 0.8 0.75 0.3 0.15 0.53 0.3 1.0 3 | 11 | 222.51/336.81 | 98.614 | 1.0283 |  |
| 0.9 0.75 0.3 0.15 0.53 0.3 1.0 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.4 0.15 0.53 0.3 1.0 3 | 11 | 233.08/355.67 | 98.493 | 1.0465 | schematic: CLK->Z 233.1 ps > target 224.51 ps at typ |
| 0.8 0.75 0.4 0.15 0.53 0.3 1.0 3 | 11 | 224.07/339.75 | 99.163 | 1.0399 |  |
| 0.7 0.75 0.5 0.15 0.53 0.3 1.0 3 | 11 | 234.72/358.7 | 99.012 | 1.0524 | schematic: CLK->Z 234.7 ps > target 224.51 ps at typ |
| 0.8 0.75 0.5 0.15 0.53 0.3 1.0 3 | 11 | 225.56/342.49 | 99.685 | 1.047 | schematic: CLK->Z 225.6 ps > target 224.51 ps at typ |
| 0.7 0.75 0.3 0.25 0.53 0.3 1.0 3 | 11 | 243.4/374.27 | 99.954 | 1.0411 | schematic: CLK->Z 243.4 ps > target 224.51 ps at typ |
| 0.8 0.75 0.3 0.25 0.53 0.3 1.0 3 | 11 | 232.76/355.22 | 100.569 | 1.0338 | schematic: CLK->Z 232.8 ps > target 224.51 ps at typ |
| 0.7 0.75 0.3 0.35 0.53 0.3 1.0 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.8 0.75 0.3 0.35 0.53 0.3 1.0 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.7 0.75 0.3 0.15 0.63 0.3 1.0 3 | 11 | 230.23/350.68 | 97.987 | 1.0361 | schematic: CLK->Z 230.2 ps > target 224.51 ps at typ |
| 0.8 0.75 0.3 0.15 0.63 0.3 1.0 3 | 11 | 221.65/335.47 | 98.67 | 1.0273 |  |
| 0.7 0.75 0.3 0.15 0.53 0.3 1.1 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.75 0.3 0.15 0.53 0.3 1.1 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.53 0.3 1.2 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.75 0.3 0.15 0.53 0.3 1.2 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.75 0.3 0.15 0.53 0.35 0.9 3 | 11 | 228.1/345.25 | 98.168 | 1.0289 | schematic: CLK->Z 228.1 ps > target 224.51 ps at typ |
| 0.8 0.75 0.3 0.15 0.53 0.4 0.9 3 | 11 | 232.09/351.53 | 98.943 | 1.0305 | schematic: CLK->Z 232.1 ps > target 224.51 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.4 1.0 3 | 11 | 240.08/366.19 | 99.491 | 1.0394 | schematic: CLK->Z 240.1 ps > target 224.51 ps at typ |
| 0.8 0.75 0.3 0.15 0.53 0.4 1.0 3 | 11 | 230.34/349.13 | 100.165 | 1.0313 | schematic: CLK->Z 230.3 ps > target 224.51 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.5 1.0 3 | 11 | 248.75/379.85 | 101.026 | 1.0416 | schematic: CLK->Z 248.8 ps > target 224.51 ps at typ |
| 0.8 0.75 0.3 0.15 0.53 0.5 1.0 3 | 11 | 238.11/361.35 | 101.702 | 1.0339 | schematic: CLK->Z 238.1 ps > target 224.51 ps at typ |
| 0.8 0.75 0.3 0.15 0.53 0.3 0.7 4 | 12 | 231.69/351.18 | 99.381 | 1.0308 | schematic: CLK->Z 231.7 ps > target 224.51 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.3 0.75 4 | 12 | 240.4/366.74 | 99.522 | 1.0394 | schematic: CLK->Z 240.4 ps > target 224.51 ps at typ |
| 0.8 0.75 0.3 0.15 0.53 0.3 0.75 4 | 12 | 230.62/349.62 | 100.196 | 1.0314 | schematic: CLK->Z 230.6 ps > target 224.51 ps at typ |
| 0.8 0.75 0.3 0.15 0.53 0.3 0.9 4 | 12 | 229.7/348.71 | 102.651 | 1.033 | schematic: CLK->Z 229.7 ps > target 224.51 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.3 1.0 4 | 12 | 241.69/369.88 | 103.624 | 1.0416 | schematic: CLK->Z 241.7 ps > target 224.51 ps at typ |
| 0.8 0.75 0.3 0.15 0.53 0.3 1.0 4 | 12 | 230.4/350.21 | 104.295 | 1.034 | schematic: CLK->Z 230.4 ps > target 224.51 ps at typ |
| 0.8 0.8 0.3 0.15 0.53 0.3 0.9 3 | 11 | 220.94/334.29 | 97.581 | 1.0272 |  |
| 0.8 0.85 0.3 0.15 0.53 0.3 0.9 3 | 11 | 218.12/330.17 | 97.775 | 1.0271 |  |
| 0.7 0.85 0.3 0.15 0.53 0.3 1.0 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.85 0.3 0.15 0.53 0.3 1.0 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.95 0.3 0.15 0.53 0.3 0.8 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.7 0.95 0.3 0.15 0.53 0.3 1.0 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.95 0.3 0.15 0.53 0.3 1.0 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.95 0.3 0.15 0.53 0.3 1.0 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.55 0.3 0.15 0.38 0.3 0.85 2 | 9 | 259.18/392.82 | 90.428 | 1.0288 | schematic: CLK->Z 259.2 ps > target 224.3 ps at typ |
| 0.7 0.55 0.3 0.15 0.38 0.3 1.05 2 | 9 | 249.32/378.18 | 92.046 | 1.0311 | schematic: CLK->Z 249.3 ps > target 224.3 ps at typ |
| 0.7 0.55 0.3 0.15 0.58 0.3 1.05 2 | 10 | 244.7/371.03 | 91.905 | 1.0298 | schematic: CLK->Z 244.7 ps > target 224.3 ps at typ |
| 0.7 0.65 0.3 0.15 0.58 0.3 1.05 2 | 10 | 235.81/357.57 | 92.28 | 1.0296 | schematic: CLK->Z 235.8 ps > target 224.3 ps at typ |
| 0.75 0.7 0.3 0.15 0.58 0.3 1.05 2 | 10 | 228.88/346.19 | 92.809 | 1.0247 | schematic: CLK->Z 228.9 ps > target 224.3 ps at typ |
| 0.7 0.7 0.3 0.15 0.58 0.3 1.05 2 | 10 | 232.23/352.25 | 92.47 | 1.0295 | schematic: CLK->Z 232.2 ps > target 224.3 ps at typ |
| 0.75 0.7 0.3 0.15 0.63 0.3 1.05 2 | 10 | 228.53/345.67 | 92.845 | 1.0244 | schematic: CLK->Z 228.5 ps > target 224.3 ps at typ |
| 0.75 0.7 0.3 0.15 0.63 0.3 1.05 3 | 11 | 228.79/347.39 | 98.747 | 1.0323 | schematic: CLK->Z 228.8 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.85 1 | 8 | 307.33/466.48 | 86.251 | 1.0119 | schematic: CLK->Z 307.3 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 1.05 1 | 8 | 276.71/419.38 | 86.912 | 1.0148 | schematic: CLK->Z 276.7 ps > target 224.3 ps at typ |
| 0.75 0.75 0.3 0.15 0.58 0.3 1.05 1 | 9 | 271.25/410.51 | 87.077 | 1.008 | schematic: CLK->Z 271.3 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.15 0.58 0.3 1.05 1 | 9 | 273.07/414.04 | 86.724 | 1.0134 | schematic: CLK->Z 273.1 ps > target 224.3 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.05 1 | 9 | 270.99/410.14 | 87.1 | 1.0079 | schematic: CLK->Z 271.0 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.6 1.2 1 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.58 0.6 1.2 1 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.58 0.6 1.2 1 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.63 0.6 1.2 1 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.65 2 | 9 | 264.02/401.27 | 89.586 | 1.0255 | schematic: CLK->Z 264.0 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.15 0.18 0.3 0.85 2 | 9 | 264.83/400.68 | 93.152 | 1.0343 | schematic: CLK->Z 264.8 ps > target 224.3 ps at typ |
| 0.5 0.75 0.3 0.15 0.38 0.3 0.85 2 | 9 | 267.53/411.83 | 89.943 | 1.0451 | schematic: CLK->Z 267.5 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.85 2 | 9 | 243.09/368.75 | 91.145 | 1.0284 | schematic: CLK->Z 243.1 ps > target 224.3 ps at typ |
| 0.9 0.75 0.3 0.15 0.38 0.3 0.85 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.7 0.75 0.5 0.15 0.38 0.3 0.85 2 | 9 | 246.45/374.85 | 92.093 | 1.0423 | schematic: CLK->Z 246.5 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.35 0.38 0.3 0.85 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.7 0.75 0.3 0.15 0.58 0.3 0.85 2 | 10 | 239.3/362.99 | 91.02 | 1.0271 | schematic: CLK->Z 239.3 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.15 0.58 0.3 0.95 2 | 10 | 233.31/353.92 | 91.84 | 1.0283 | schematic: CLK->Z 233.3 ps > target 224.3 ps at typ |
| 0.75 0.75 0.3 0.15 0.58 0.3 1.0 2 | 10 | 227.69/344.48 | 92.591 | 1.0241 | schematic: CLK->Z 227.7 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.15 0.58 0.3 1.0 2 | 10 | 231.01/350.48 | 92.251 | 1.0289 | schematic: CLK->Z 231.0 ps > target 224.3 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.0 2 | 10 | 227.37/344.0 | 92.628 | 1.0238 | schematic: CLK->Z 227.4 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.15 0.18 0.3 1.05 2 | 9 | 254.01/384.81 | 94.662 | 1.0361 | schematic: CLK->Z 254.0 ps > target 224.3 ps at typ |
| 0.5 0.75 0.3 0.15 0.38 0.3 1.05 2 | 9 | 259.63/400.54 | 91.585 | 1.0471 | schematic: CLK->Z 259.6 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 1.05 2 | 9 | 232.84/353.4 | 92.762 | 1.0307 | schematic: CLK->Z 232.8 ps > target 224.3 ps at typ |
| 0.9 0.75 0.3 0.15 0.38 0.3 1.05 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.5 0.15 0.38 0.3 1.05 2 | 9 | 236.19/359.51 | 93.751 | 1.0449 | schematic: CLK->Z 236.2 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.35 0.38 0.3 1.05 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.7 0.75 0.3 0.15 0.48 0.3 1.05 2 | 10 | 230.36/349.59 | 92.648 | 1.0299 | schematic: CLK->Z 230.4 ps > target 224.3 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.3 1.05 2 | 10 | 226.14/342.18 | 92.981 | 1.0249 | schematic: CLK->Z 226.1 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.3 1.05 2 | 10 | 229.62/348.45 | 92.644 | 1.0296 | schematic: CLK->Z 229.6 ps > target 224.3 ps at typ |
| 0.5 0.75 0.3 0.15 0.58 0.3 1.05 2 | 10 | 252.58/389.49 | 91.359 | 1.0471 | schematic: CLK->Z 252.6 ps > target 224.3 ps at typ |
| 0.65 0.75 0.3 0.15 0.58 0.3 1.05 2 | 10 | 233.24/355.1 | 92.327 | 1.034 | schematic: CLK->Z 233.2 ps > target 224.3 ps at typ |
| 0.6 0.75 0.3 0.15 0.58 0.3 1.05 2 | 10 | 238.35/364.23 | 91.997 | 1.0385 | schematic: CLK->Z 238.3 ps > target 224.3 ps at typ |
| 0.75 0.75 0.3 0.15 0.58 0.3 1.05 2 | 10 | 225.67/341.47 | 93.002 | 1.0246 | schematic: CLK->Z 225.7 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.15 0.58 0.3 1.05 2 | 10 | 229.08/347.63 | 92.662 | 1.0294 | schematic: CLK->Z 229.1 ps > target 224.3 ps at typ |
| 0.8 0.75 0.3 0.15 0.58 0.3 1.05 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.9 0.75 0.3 0.15 0.58 0.3 1.05 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.35 0.15 0.58 0.3 1.05 2 | 10 | 226.49/343.01 | 93.264 | 1.0312 | schematic: CLK->Z 226.5 ps > target 224.3 ps at typ |
| 0.7 0.75 0.35 0.15 0.58 0.3 1.05 2 | 10 | 229.95/349.25 | 92.923 | 1.0353 | schematic: CLK->Z 229.9 ps > target 224.3 ps at typ |
| 0.7 0.75 0.4 0.15 0.58 0.3 1.05 2 | 10 | 230.79/350.81 | 93.174 | 1.0398 | schematic: CLK->Z 230.8 ps > target 224.3 ps at typ |
| 0.7 0.75 0.5 0.15 0.58 0.3 1.05 2 | 10 | 232.42/353.81 | 93.652 | 1.0459 | schematic: CLK->Z 232.4 ps > target 224.3 ps at typ |
| 0.75 0.75 0.3 0.2 0.58 0.3 1.05 2 | 10 | 231.02/350.96 | 94.01 | 1.0281 | schematic: CLK->Z 231.0 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.2 0.58 0.3 1.05 2 | 10 | 234.84/357.89 | 93.681 | 1.0325 | schematic: CLK->Z 234.8 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.25 0.58 0.3 1.05 2 | 10 | 240.89/368.46 | 94.725 | 1.035 | schematic: CLK->Z 240.9 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.35 0.58 0.3 1.05 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.05 2 | 10 | 225.35/340.98 | 93.039 | 1.0243 | schematic: CLK->Z 225.3 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.15 0.63 0.3 1.05 2 | 10 | 228.7/347.05 | 92.697 | 1.0292 | schematic: CLK->Z 228.7 ps > target 224.3 ps at typ |
| 0.8 0.75 0.3 0.15 0.63 0.3 1.05 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.35 0.15 0.63 0.3 1.05 2 | 10 | 226.17/342.52 | 93.301 | 1.0311 | schematic: CLK->Z 226.2 ps > target 224.3 ps at typ |
| 0.75 0.75 0.3 0.2 0.63 0.3 1.05 2 | 10 | 230.65/350.29 | 94.072 | 1.028 | schematic: CLK->Z 230.7 ps > target 224.3 ps at typ |
| 0.75 0.75 0.3 0.15 0.58 0.3 1.1 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.58 0.3 1.1 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.1 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.58 0.3 1.15 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.58 0.35 1.05 2 | 10 | 228.62/346.13 | 93.534 | 1.0262 | schematic: CLK->Z 228.6 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.15 0.58 0.35 1.05 2 | 10 | 232.2/352.56 | 93.194 | 1.0309 | schematic: CLK->Z 232.2 ps > target 224.3 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.35 1.05 2 | 10 | 228.28/345.61 | 93.569 | 1.0259 | schematic: CLK->Z 228.3 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.15 0.58 0.4 1.05 2 | 10 | 235.31/357.48 | 93.722 | 1.0322 | schematic: CLK->Z 235.3 ps > target 224.3 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.45 1.2 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.38 0.5 0.85 2 | 9 | 256.58/390.06 | 93.331 | 1.0345 | schematic: CLK->Z 256.6 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.5 1.05 2 | 9 | 245.77/373.84 | 94.919 | 1.0361 | schematic: CLK->Z 245.8 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.15 0.58 0.5 1.05 2 | 10 | 241.5/367.24 | 94.766 | 1.0346 | schematic: CLK->Z 241.5 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.55 3 | 10 | 255.69/389.52 | 92.634 | 1.033 | schematic: CLK->Z 255.7 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.7 3 | 10 | 242.84/369.36 | 94.422 | 1.035 | schematic: CLK->Z 242.8 ps > target 224.3 ps at typ |
| 0.75 0.75 0.3 0.15 0.58 0.3 0.7 3 | 11 | 234.71/355.85 | 94.619 | 1.0291 | schematic: CLK->Z 234.7 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.15 0.58 0.3 0.7 3 | 11 | 238.64/362.87 | 94.279 | 1.0336 | schematic: CLK->Z 238.6 ps > target 224.3 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 0.7 3 | 11 | 234.32/355.26 | 94.649 | 1.0288 | schematic: CLK->Z 234.3 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.85 3 | 10 | 237.05/360.74 | 96.245 | 1.0366 | schematic: CLK->Z 237.1 ps > target 224.3 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.0 3 | 11 | 225.56/342.41 | 98.327 | 1.0318 | schematic: CLK->Z 225.6 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 1.05 3 | 10 | 234.85/358.14 | 98.698 | 1.0385 | schematic: CLK->Z 234.9 ps > target 224.3 ps at typ |
| 0.75 0.75 0.3 0.15 0.58 0.3 1.05 3 | 11 | 225.67/342.76 | 98.908 | 1.0326 | schematic: CLK->Z 225.7 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.15 0.58 0.3 1.05 3 | 11 | 230.53/351.34 | 98.572 | 1.0368 | schematic: CLK->Z 230.5 ps > target 224.3 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.05 3 | 11 | 225.25/342.11 | 98.941 | 1.0322 | schematic: CLK->Z 225.2 ps > target 224.3 ps at typ |
| 0.7 0.75 0.3 0.15 0.63 0.3 1.05 3 | 11 | 230.05/350.58 | 98.601 | 1.0365 | schematic: CLK->Z 230.0 ps > target 224.3 ps at typ |
| 0.8 0.75 0.3 0.15 0.63 0.3 1.05 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.35 0.15 0.63 0.3 1.05 3 | 11 | 226.09/343.7 | 99.219 | 1.0385 | schematic: CLK->Z 226.1 ps > target 224.3 ps at typ |
| 0.75 0.75 0.3 0.2 0.63 0.3 1.05 3 | 11 | 230.43/351.39 | 99.958 | 1.0352 | schematic: CLK->Z 230.4 ps > target 224.3 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.1 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.63 0.35 1.05 3 | 11 | 229.29/348.48 | 99.71 | 1.0336 | schematic: CLK->Z 229.3 ps > target 224.3 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 0.8 4 | 12 | 233.49/355.12 | 100.709 | 1.0351 | schematic: CLK->Z 233.5 ps > target 224.3 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.05 4 | 12 | 235.15/358.76 | 104.813 | 1.0374 | schematic: CLK->Z 235.2 ps > target 224.3 ps at typ |
| 0.75 0.8 0.3 0.15 0.58 0.3 1.05 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.8 0.3 0.15 0.58 0.3 1.05 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.8 0.3 0.15 0.63 0.3 1.05 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.8 0.3 0.15 0.63 0.3 1.05 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.85 0.3 0.15 0.58 0.3 1.05 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.95 0.3 0.15 0.38 0.3 0.85 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.7 0.95 0.3 0.15 0.38 0.3 1.05 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.95 0.3 0.15 0.58 0.3 1.05 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.3 0.15 0.63 0.3 1.05 3 | 11 | 242.87/368.88 | 98.176 | 1.0323 | schematic: CLK->Z 242.9 ps > target 222.08 ps at typ |
| 0.75 0.65 0.3 0.15 0.63 0.3 1.05 3 | 11 | 232.83/353.47 | 98.555 | 1.0323 | schematic: CLK->Z 232.8 ps > target 222.08 ps at typ |
| 0.75 0.7 0.3 0.15 0.63 0.3 1.05 3 | 11 | 228.79/347.39 | 98.747 | 1.0323 | schematic: CLK->Z 228.8 ps > target 222.08 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.05 2 | 10 | 225.35/340.98 | 93.039 | 1.0243 | schematic: CLK->Z 225.3 ps > target 222.08 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.45 1.2 2 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.63 0.3 0.85 3 | 11 | 228.09/345.86 | 96.486 | 1.0304 | schematic: CLK->Z 228.1 ps > target 222.08 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 0.95 3 | 11 | 226.11/343.09 | 97.712 | 1.0313 | schematic: CLK->Z 226.1 ps > target 222.08 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.0 3 | 11 | 225.56/342.41 | 98.327 | 1.0318 | schematic: CLK->Z 225.6 ps > target 222.08 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.3 1.05 3 | 11 | 228.04/346.5 | 98.932 | 1.034 | schematic: CLK->Z 228.0 ps > target 222.08 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.3 1.05 3 | 11 | 226.23/343.65 | 98.892 | 1.033 | schematic: CLK->Z 226.2 ps > target 222.08 ps at typ |
| 0.75 0.75 0.3 0.15 0.58 0.3 1.05 3 | 11 | 225.67/342.76 | 98.908 | 1.0326 | schematic: CLK->Z 225.7 ps > target 222.08 ps at typ |
| 0.55 0.75 0.3 0.15 0.63 0.3 1.05 3 | 11 | 251.28/387.88 | 97.617 | 1.0488 | schematic: CLK->Z 251.3 ps > target 222.08 ps at typ |
| 0.65 0.75 0.3 0.15 0.63 0.3 1.05 3 | 11 | 235.81/360.73 | 98.267 | 1.0407 | schematic: CLK->Z 235.8 ps > target 222.08 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.05 3 | 11 | 225.25/342.11 | 98.941 | 1.0322 | schematic: CLK->Z 225.2 ps > target 222.08 ps at typ |
| 0.7 0.75 0.3 0.15 0.63 0.3 1.05 3 | 11 | 230.05/350.58 | 98.601 | 1.0365 | schematic: CLK->Z 230.0 ps > target 222.08 ps at typ |
| 0.85 0.75 0.3 0.15 0.63 0.3 1.05 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.75 0.3 0.15 0.63 0.3 1.05 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.75 0.3 0.15 0.63 0.3 1.05 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.35 0.15 0.63 0.3 1.05 3 | 11 | 226.09/343.7 | 99.219 | 1.0385 | schematic: CLK->Z 226.1 ps > target 222.08 ps at typ |
| 0.75 0.75 0.4 0.15 0.63 0.3 1.05 3 | 11 | 226.9/345.22 | 99.494 | 1.0434 | schematic: CLK->Z 226.9 ps > target 222.08 ps at typ |
| 0.75 0.75 0.5 0.15 0.63 0.3 1.05 3 | 11 | 228.46/348.12 | 100.02 | 1.0502 | schematic: CLK->Z 228.5 ps > target 222.08 ps at typ |
| 0.75 0.75 0.3 0.2 0.63 0.3 1.05 3 | 11 | 230.43/351.39 | 99.958 | 1.0352 | schematic: CLK->Z 230.4 ps > target 222.08 ps at typ |
| 0.75 0.75 0.3 0.25 0.63 0.3 1.05 3 | 11 | 235.82/360.81 | 100.99 | 1.0375 | schematic: CLK->Z 235.8 ps > target 222.08 ps at typ |
| 0.75 0.75 0.3 0.35 0.63 0.3 1.05 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.1 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.15 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.63 0.35 1.05 3 | 11 | 229.29/348.48 | 99.71 | 1.0336 | schematic: CLK->Z 229.3 ps > target 222.08 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.4 1.05 3 | 11 | 233.32/354.82 | 100.475 | 1.0349 | schematic: CLK->Z 233.3 ps > target 222.08 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.5 1.05 3 | 11 | 241.34/367.43 | 101.998 | 1.0373 | schematic: CLK->Z 241.3 ps > target 222.08 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 0.8 4 | 12 | 233.49/355.12 | 100.709 | 1.0351 | schematic: CLK->Z 233.5 ps > target 222.08 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.05 4 | 12 | 235.15/358.76 | 104.813 | 1.0374 | schematic: CLK->Z 235.2 ps > target 222.08 ps at typ |
| 0.75 0.8 0.3 0.15 0.63 0.3 1.05 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.3 0.15 0.63 0.3 1.05 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.3 0.15 0.63 0.3 1.05 3 |  |  |  |  | layout: dom_and3_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
