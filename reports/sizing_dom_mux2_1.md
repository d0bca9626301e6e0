# Sizing report: dom_mux2_1

Targets (ps, at slew 0.0966 ns, load 0.0234 pF): CLK->Z {'typ': 204.8, 'slow': 306.4}, data->Z {'typ': 204.8, 'slow': 306.4}. Droop limit: domino/sim/bench.py DroopLimit.

Accepted: {"foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.6, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.65}, 10 sites.

- sch typ: CLK->Z 183.37 ps, data->Z 181.83 ps, E 54.702 fJ, X min 1.1527 V, droop pass
- sch slow: CLK->Z 276.54 ps, data->Z 270.48 ps, E 43.661 fJ, X min 1.0221 V, droop pass
- pex typ: CLK->Z 199.02 ps, data->Z 195.39 ps, E 58.359 fJ, X min 1.1876 V, droop pass
- pex slow: CLK->Z 301.09 ps, data->Z 292.22 ps, E 46.507 fJ, X min 1.0698 V, droop pass

Points screened: 436; confirmed (layout, DRC, LVS, extraction): 4; paths searched: 1 (without the oversized start).

## Path

- descend pre_w-0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.55, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75}  10
- descend invn_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.55, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75}  10
- descend stack_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.55, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.65}  10
- descend pre_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.55, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.35, "stack_w": 0.65}  10
- descend foot_w-0.1 {"foot_w": 0.65, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.55, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.35, "stack_w": 0.65}  10
- descend inv_nf-1 {"foot_w": 0.65, "inv_nf": 1, "invn_w": 0.6, "invp_w": 1.1, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.35, "stack_w": 0.65}  9
- descend invn_w-0.1 {"foot_w": 0.65, "inv_nf": 1, "invn_w": 0.5, "invp_w": 1.1, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.35, "stack_w": 0.65}  9
- descend invn_w-0.1 {"foot_w": 0.65, "inv_nf": 1, "invn_w": 0.4, "invp_w": 1.1, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.35, "stack_w": 0.65}  9
- descend invn_w-0.1 {"foot_w": 0.65, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.1, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.35, "stack_w": 0.65}  9
- descend invp_w-0.1 {"foot_w": 0.65, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.0, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.35, "stack_w": 0.65}  9
- descend keep_l+0.1 {"foot_w": 0.65, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.0, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.35, "stack_w": 0.65}  9
- descend invp_w-0.1 {"foot_w": 0.65, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.35, "stack_w": 0.65}  9
- descend pre_w-0.05 {"foot_w": 0.65, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.65}  9
- confirm  {"foot_w": 0.65, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.65} pex 9
- grow inv_nf+0.2 {"foot_w": 0.65, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.65} ok
- descend invp_w-0.2 {"foot_w": 0.65, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.7, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.65}  10
- confirm  {"foot_w": 0.65, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.7, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.65} pex 10
- grow stack_w+0.2 {"foot_w": 0.65, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.7, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.85} ok
- descend foot_w+0.2 {"foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.7, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.85}  10
- descend stack_w-0.2 {"foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.7, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.65}  10
- descend invp_w-0.1 {"foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.6, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.65}  10
- descend stack_w-0.05 {"foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.6, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.6}  10
- confirm  {"foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.6, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.6} pex 10
- grow stack_w+0.2 {"foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.6, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.8} ok
- descend stack_w-0.1 {"foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.6, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.7}  10
- descend stack_w-0.05 {"foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.6, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.65}  10
- confirm  {"foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.6, "keep_l": 0.38, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.65} accepted 10

## Every screened point

point = stack_w foot_w pre_w keep_w keep_l invn_w invp_w inv_nf; margin = the screen margin.

| point | sites | CLK->Z typ/slow ps | E fJ | X min V | rejected by |
|---|---|---|---|---|---|
| 0.65 0.55 0.35 0.15 0.38 0.3 0.9 1 | 9 | 210.56/316.26 | 50.969 | 1.0186 | schematic: CLK->Z 210.6 ps > target 204.8 ps at typ |
| 0.65 0.55 0.35 0.15 0.28 0.3 1.0 1 | 9 | 206.71/310.26 | 51.635 | 1.0186 | schematic: CLK->Z 206.7 ps > target 204.8 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 1.0 1 | 9 | 203.43/305.37 | 51.349 | 1.0199 |  |
| 0.65 0.55 0.35 0.15 0.28 0.3 1.1 1 | 9 | 201.14/301.81 | 52.009 | 1.0199 |  |
| 0.65 0.55 0.35 0.15 0.28 0.4 1.1 1 | 9 | 204.51/307.21 | 52.576 | 1.0226 | schematic: CLK->Z 307.2 ps > target 306.4 ps at slow |
| 0.65 0.55 0.35 0.15 0.28 0.5 1.1 1 | 9 | 207.84/312.56 | 53.135 | 1.0252 | schematic: CLK->Z 207.8 ps > target 204.8 ps at typ |
| 0.65 0.55 0.35 0.15 0.28 0.6 1.1 1 | 9 | 211.16/317.86 | 53.687 | 1.0274 | schematic: CLK->Z 211.2 ps > target 204.8 ps at typ |
| 0.65 0.55 0.35 0.15 0.28 0.3 0.55 2 | 10 | 211.63/319.33 | 53.736 | 1.0276 | schematic: CLK->Z 211.6 ps > target 204.8 ps at typ |
| 0.75 0.55 0.45 0.15 0.28 0.4 0.55 2 | 10 | 216.3/326.08 | 55.958 | 1.0324 | schematic: CLK->Z 216.3 ps > target 204.8 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.55 2 | 10 | 218.92/330.8 | 56.822 | 1.0422 | schematic: CLK->Z 218.9 ps > target 204.8 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.9 1 | 9 | 205.83/308.92 | 50.926 | 1.0114 | schematic: CLK->Z 205.8 ps > target 204.8 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.9 1 | 9 | 206.56/310.23 | 51.151 | 1.0184 | schematic: CLK->Z 206.6 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.55 1 | 9 | 256.99/389.63 | 50.608 | 1.0116 | schematic: CLK->Z 257.0 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.8 1 | 9 | 212.46/319.61 | 50.968 | 1.0168 | schematic: CLK->Z 212.5 ps > target 204.8 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.85 1 | 9 | 206.75/310.57 | 50.926 | 1.0105 | schematic: CLK->Z 206.7 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.85 1 | 9 | 207.45/311.84 | 51.149 | 1.0175 | schematic: CLK->Z 207.5 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.9 1 | 9 | 206.01/309.39 | 51.619 | 1.0169 | schematic: CLK->Z 206.0 ps > target 204.8 ps at typ |
| 0.65 0.65 0.3 0.15 0.33 0.3 0.9 1 | 9 | 203.49/305.48 | 51.206 | 1.0109 |  |
| 0.65 0.65 0.35 0.15 0.33 0.3 0.9 1 | 9 | 204.2/306.74 | 51.431 | 1.0174 | schematic: CLK->Z 306.7 ps > target 306.4 ps at slow |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.9 1 | 9 | 202.39/303.84 | 51.11 | 1.0112 |  |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.9 1 | 9 | 203.59/306.41 | 50.765 | 1.0167 | schematic: CLK->Z 306.4 ps > target 306.4 ps at slow |
| 0.7 0.65 0.3 0.15 0.38 0.3 0.9 1 | 9 | 201.57/301.97 | 51.459 | 1.0056 |  |
| 0.55 0.65 0.35 0.15 0.38 0.3 0.9 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.9 1 | 9 | 203.09/305.11 | 51.335 | 1.0182 |  |
| 0.6 0.65 0.35 0.15 0.38 0.3 0.9 1 | 9 | 204.34/307.75 | 50.989 | 1.0229 | schematic: CLK->Z 307.8 ps > target 306.4 ps at slow |
| 0.75 0.65 0.35 0.15 0.38 0.3 0.9 1 | 9 | 201.7/301.81 | 52.037 | 1.0085 |  |
| 0.7 0.65 0.35 0.15 0.38 0.3 0.9 1 | 9 | 202.24/303.18 | 51.684 | 1.0135 |  |
| 0.65 0.65 0.4 0.15 0.38 0.3 0.9 1 | 9 | 203.79/306.35 | 51.555 | 1.0234 |  |
| 0.65 0.65 0.45 0.15 0.38 0.3 0.9 1 | 9 | 204.48/307.57 | 51.771 | 1.0274 | schematic: CLK->Z 307.6 ps > target 306.4 ps at slow |
| 0.65 0.65 0.3 0.2 0.38 0.3 0.9 1 | 9 | 207.64/313.3 | 52.001 | 1.014 | schematic: CLK->Z 207.6 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.2 0.38 0.3 0.9 1 | 9 | 208.35/314.58 | 52.227 | 1.02 | schematic: CLK->Z 208.4 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.25 0.38 0.3 0.9 1 | 9 | 214.23/324.79 | 53.197 | 1.0221 | schematic: CLK->Z 214.2 ps > target 204.8 ps at typ |
| 0.65 0.65 0.3 0.15 0.43 0.3 0.9 1 | 10 | 201.7/302.83 | 51.068 | 1.0117 |  |
| 0.65 0.65 0.35 0.15 0.43 0.3 0.9 1 | 10 | 202.4/304.1 | 51.293 | 1.0192 |  |
| 0.65 0.65 0.35 0.15 0.48 0.3 0.9 1 | 10 | 201.99/303.5 | 51.287 | 1.0201 |  |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.95 1 | 9 | 198.57/297.98 | 51.297 | 1.0119 |  |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.95 1 | 9 | 199.28/299.25 | 51.524 | 1.0189 |  |
| 0.65 0.65 0.35 0.15 0.18 0.3 1.0 1 | 9 | 208.09/311.53 | 53.068 | 1.0206 | schematic: CLK->Z 208.1 ps > target 204.8 ps at typ |
| 0.55 0.65 0.35 0.15 0.28 0.3 1.0 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.35 0.15 0.28 0.3 1.0 1 | 9 | 198.78/298.32 | 51.979 | 1.0183 |  |
| 0.75 0.65 0.35 0.15 0.28 0.3 1.0 1 | 9 | 196.77/294.05 | 52.663 | 1.0092 |  |
| 0.65 0.65 0.45 0.15 0.28 0.3 1.0 1 | 9 | 200.17/300.78 | 52.42 | 1.0261 |  |
| 0.65 0.65 0.35 0.25 0.28 0.3 1.0 1 | 9 | 210.23/319.8 | 53.795 | 1.0232 | schematic: CLK->Z 210.2 ps > target 204.8 ps at typ |
| 0.55 0.65 0.35 0.15 0.38 0.3 1.0 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.35 0.15 0.38 0.3 1.0 1 | 9 | 195.93/294.12 | 51.716 | 1.0196 |  |
| 0.75 0.65 0.35 0.15 0.38 0.3 1.0 1 | 9 | 194.4/290.58 | 52.416 | 1.0099 |  |
| 0.65 0.65 0.45 0.15 0.38 0.3 1.0 1 | 9 | 197.3/296.57 | 52.156 | 1.0288 |  |
| 0.65 0.65 0.35 0.25 0.38 0.3 1.0 1 | 9 | 206.63/313.1 | 53.54 | 1.0232 | schematic: CLK->Z 206.6 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.15 0.48 0.3 1.0 1 | 10 | 194.83/292.51 | 51.679 | 1.0214 |  |
| 0.65 0.65 0.35 0.15 0.18 0.3 1.1 1 | 9 | 202.26/302.74 | 53.401 | 1.0216 |  |
| 0.55 0.65 0.35 0.15 0.28 0.3 1.1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.35 0.15 0.28 0.3 1.1 1 | 9 | 193.15/289.78 | 52.354 | 1.0196 |  |
| 0.75 0.65 0.35 0.15 0.28 0.3 1.1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.45 0.15 0.28 0.3 1.1 1 | 9 | 194.54/292.23 | 52.8 | 1.0274 |  |
| 0.65 0.65 0.35 0.25 0.28 0.3 1.1 1 | 9 | 204.27/310.69 | 54.135 | 1.0242 | schematic: CLK->Z 310.7 ps > target 306.4 ps at slow |
| 0.65 0.65 0.35 0.15 0.38 0.3 1.1 1 | 9 | 190.35/285.62 | 52.107 | 1.0208 |  |
| 0.65 0.65 0.35 0.15 0.28 0.3 1.2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.3 0.15 0.38 0.35 0.9 1 | 9 | 204.03/306.44 | 51.392 | 1.0129 | schematic: CLK->Z 306.4 ps > target 306.4 ps at slow |
| 0.65 0.65 0.35 0.15 0.38 0.35 0.9 1 | 9 | 204.74/307.71 | 51.617 | 1.0198 | schematic: CLK->Z 307.7 ps > target 306.4 ps at slow |
| 0.65 0.65 0.35 0.15 0.38 0.4 0.9 1 | 9 | 206.37/310.3 | 51.897 | 1.0213 | schematic: CLK->Z 206.4 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.15 0.28 0.4 1.0 1 | 9 | 202.07/303.55 | 52.551 | 1.0212 |  |
| 0.65 0.65 0.35 0.15 0.38 0.4 1.0 1 | 9 | 199.1/299.16 | 52.274 | 1.0225 |  |
| 0.65 0.65 0.35 0.15 0.18 0.4 1.1 1 | 9 | 205.74/308.29 | 54.0 | 1.0238 | schematic: CLK->Z 205.7 ps > target 204.8 ps at typ |
| 0.55 0.65 0.35 0.15 0.28 0.4 1.1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.35 0.15 0.28 0.4 1.1 1 | 9 | 196.36/294.88 | 52.922 | 1.0223 |  |
| 0.75 0.65 0.35 0.15 0.28 0.4 1.1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.45 0.15 0.28 0.4 1.1 1 | 9 | 197.74/297.34 | 53.368 | 1.0301 |  |
| 0.65 0.65 0.35 0.25 0.28 0.4 1.1 1 | 9 | 207.62/316.18 | 54.717 | 1.0263 | schematic: CLK->Z 207.6 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.15 0.38 0.4 1.1 1 | 9 | 193.44/290.53 | 52.661 | 1.0237 |  |
| 0.65 0.65 0.35 0.15 0.28 0.4 1.2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.35 0.15 0.28 0.5 1.0 1 | 9 | 205.31/308.72 | 53.114 | 1.0238 | schematic: CLK->Z 205.3 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.15 0.18 0.5 1.1 1 | 9 | 209.16/313.78 | 54.59 | 1.026 | schematic: CLK->Z 209.2 ps > target 204.8 ps at typ |
| 0.55 0.65 0.35 0.15 0.28 0.5 1.1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.35 0.15 0.28 0.5 1.1 1 | 9 | 199.52/299.92 | 53.48 | 1.0249 |  |
| 0.75 0.65 0.35 0.15 0.28 0.5 1.1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.45 0.15 0.28 0.5 1.1 1 | 9 | 200.91/302.4 | 53.928 | 1.0326 |  |
| 0.65 0.65 0.35 0.25 0.28 0.5 1.1 1 | 9 | 210.94/321.61 | 55.29 | 1.0283 | schematic: CLK->Z 210.9 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.15 0.38 0.5 1.1 1 | 9 | 196.5/295.39 | 53.206 | 1.0262 |  |
| 0.65 0.65 0.35 0.15 0.28 0.5 1.2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.35 0.15 0.28 0.6 1.0 1 | 9 | 208.52/313.84 | 53.67 | 1.0262 | schematic: CLK->Z 208.5 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.15 0.18 0.6 1.1 1 | 9 | 212.56/319.22 | 55.172 | 1.0279 | schematic: CLK->Z 212.6 ps > target 204.8 ps at typ |
| 0.55 0.65 0.35 0.15 0.28 0.6 1.1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.35 0.15 0.28 0.6 1.1 1 | 9 | 202.64/304.91 | 54.032 | 1.0272 |  |
| 0.75 0.65 0.35 0.15 0.28 0.6 1.1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.45 0.15 0.28 0.6 1.1 1 | 9 | 204.04/307.4 | 54.481 | 1.0348 | schematic: CLK->Z 307.4 ps > target 306.4 ps at slow |
| 0.65 0.65 0.35 0.25 0.28 0.6 1.1 1 | 9 | 214.22/326.98 | 55.855 | 1.0302 | schematic: CLK->Z 214.2 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.15 0.38 0.6 1.1 1 | 9 | 199.52/300.21 | 53.745 | 1.0285 |  |
| 0.65 0.65 0.35 0.15 0.28 0.6 1.2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.35 0.15 0.28 0.7 1.1 1 | 9 | 205.75/309.87 | 54.579 | 1.0293 | schematic: CLK->Z 205.8 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.45 2 | 10 | 216.64/328.21 | 53.375 | 1.0254 | schematic: CLK->Z 216.6 ps > target 204.8 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.45 2 | 10 | 212.55/321.83 | 52.816 | 1.0202 | schematic: CLK->Z 212.6 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.45 2 | 10 | 213.27/323.13 | 53.043 | 1.0268 | schematic: CLK->Z 213.3 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.5 2 | 10 | 209.02/315.83 | 53.72 | 1.0264 | schematic: CLK->Z 209.0 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.5 2 | 10 | 205.74/310.88 | 53.41 | 1.0277 | schematic: CLK->Z 205.7 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.15 0.18 0.3 0.55 2 | 10 | 213.19/320.95 | 55.235 | 1.028 | schematic: CLK->Z 213.2 ps > target 204.8 ps at typ |
| 0.55 0.65 0.35 0.15 0.28 0.3 0.55 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.55 2 | 10 | 203.03/306.22 | 54.08 | 1.0273 |  |
| 0.75 0.65 0.35 0.15 0.28 0.3 0.55 2 | 10 | 199.98/300.2 | 54.752 | 1.0186 |  |
| 0.65 0.65 0.45 0.15 0.28 0.3 0.55 2 | 10 | 204.44/308.73 | 54.529 | 1.0349 | schematic: CLK->Z 308.7 ps > target 306.4 ps at slow |
| 0.75 0.65 0.45 0.15 0.28 0.3 0.55 2 | 10 | 201.23/302.47 | 55.203 | 1.0281 |  |
| 0.65 0.65 0.35 0.25 0.28 0.3 0.55 2 | 10 | 214.82/328.79 | 55.915 | 1.0303 | schematic: CLK->Z 214.8 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.55 2 | 10 | 199.83/301.36 | 53.788 | 1.0286 |  |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.65 2 | 10 | 194.49/292.69 | 54.833 | 1.029 |  |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.9 2 | 10 | 180.36/270.89 | 56.32 | 1.0269 |  |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.9 2 | 10 | 181.06/272.18 | 56.569 | 1.0336 |  |
| 0.65 0.65 0.35 0.15 0.28 0.3 1.0 2 | 10 | 182.33/274.39 | 57.609 | 1.0338 |  |
| 0.65 0.65 0.35 0.15 0.38 0.3 1.0 2 | 10 | 179.27/269.65 | 57.38 | 1.0347 |  |
| 0.65 0.65 0.35 0.15 0.28 0.3 1.1 2 | 10 | 181.32/273.11 | 58.419 | 1.0349 |  |
| 0.65 0.65 0.35 0.15 0.28 0.4 0.55 2 | 10 | 209.32/316.25 | 55.18 | 1.0313 | schematic: CLK->Z 209.3 ps > target 204.8 ps at typ |
| 0.75 0.65 0.45 0.15 0.28 0.4 0.55 2 | 10 | 206.95/311.59 | 56.301 | 1.0321 | schematic: CLK->Z 206.9 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.15 0.28 0.4 1.1 2 | 10 | 186.63/281.59 | 59.47 | 1.0376 |  |
| 0.65 0.65 0.35 0.15 0.28 0.5 1.1 2 | 10 | 191.9/290.0 | 60.51 | 1.04 |  |
| 0.65 0.65 0.35 0.15 0.28 0.6 1.1 2 | 10 | 197.15/298.34 | 61.547 | 1.042 |  |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.35 3 | 11 | 215.77/329.04 | 55.589 | 1.0329 | schematic: CLK->Z 215.8 ps > target 204.8 ps at typ |
| 0.65 0.65 0.35 0.15 0.28 0.3 0.55 3 | 11 | 195.19/294.9 | 57.845 | 1.0364 |  |
| 0.65 0.7 0.3 0.15 0.38 0.3 0.9 1 | 9 | 199.37/299.48 | 51.295 | 1.011 |  |
| 0.65 0.7 0.35 0.15 0.38 0.3 0.9 1 | 9 | 200.07/300.71 | 51.52 | 1.0181 |  |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.55 1 | 9 | 251.01/381.06 | 50.96 | 1.0112 | schematic: CLK->Z 251.0 ps > target 204.8 ps at typ |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.55 1 | 9 | 252.36/383.41 | 51.386 | 1.0189 | schematic: CLK->Z 252.4 ps > target 204.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.55 1 | 9 | 250.38/379.23 | 52.08 | 1.0117 | schematic: CLK->Z 250.4 ps > target 204.8 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.9 1 | 9 | 197.38/296.89 | 51.707 | 1.0179 |  |
| 0.65 0.75 0.35 0.15 0.28 0.3 1.0 1 | 9 | 192.75/289.57 | 52.337 | 1.018 |  |
| 0.65 0.75 0.35 0.15 0.38 0.3 1.0 1 | 9 | 190.19/285.82 | 52.089 | 1.0192 |  |
| 0.65 0.75 0.35 0.15 0.28 0.3 1.1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 1 | 9 | 253.94/384.84 | 52.676 | 1.0153 | schematic: CLK->Z 253.9 ps > target 204.8 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 1 | 9 | 256.31/388.94 | 53.512 | 1.0259 | schematic: CLK->Z 256.3 ps > target 204.8 ps at typ |
| 0.65 0.75 0.35 0.15 0.28 0.4 1.1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.35 0.15 0.28 0.5 1.1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.35 0.15 0.28 0.6 1.1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.45 0.15 0.28 0.6 1.1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.28 0.6 1.1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.28 0.8 1.1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.1 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.45 2 | 10 | 210.21/318.73 | 53.735 | 1.0251 | schematic: CLK->Z 210.2 ps > target 204.8 ps at typ |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.45 2 | 10 | 211.55/321.13 | 54.177 | 1.0327 | schematic: CLK->Z 211.6 ps > target 204.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.45 2 | 10 | 208.35/314.85 | 54.855 | 1.0258 | schematic: CLK->Z 208.3 ps > target 204.8 ps at typ |
| 0.65 0.75 0.35 0.15 0.18 0.3 0.55 2 | 10 | 205.76/309.89 | 55.543 | 1.0278 | schematic: CLK->Z 205.8 ps > target 204.8 ps at typ |
| 0.65 0.75 0.45 0.15 0.18 0.3 0.55 2 | 10 | 207.13/312.32 | 55.997 | 1.0333 | schematic: CLK->Z 207.1 ps > target 204.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.18 0.3 0.55 2 | 10 | 202.08/303.19 | 56.596 | 1.0269 |  |
| 0.55 0.75 0.35 0.15 0.28 0.3 0.55 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.55 2 | 10 | 196.56/296.64 | 54.442 | 1.027 |  |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.55 2 | 10 | 193.26/290.2 | 55.113 | 1.0183 |  |
| 0.55 0.75 0.45 0.15 0.28 0.3 0.55 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.55 2 | 10 | 197.89/299.04 | 54.892 | 1.0346 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.55 2 | 10 | 194.46/292.35 | 55.566 | 1.0278 |  |
| 0.85 0.75 0.45 0.15 0.28 0.3 0.55 2 | 10 | 192.51/288.29 | 56.259 | 1.0208 |  |
| 0.65 0.75 0.55 0.15 0.28 0.3 0.55 2 | 10 | 199.21/301.37 | 55.327 | 1.0395 |  |
| 0.75 0.75 0.55 0.15 0.28 0.3 0.55 2 | 10 | 195.64/294.43 | 56.002 | 1.0338 |  |
| 0.65 0.75 0.35 0.25 0.28 0.3 0.55 2 | 10 | 207.5/317.42 | 56.236 | 1.03 | schematic: CLK->Z 207.5 ps > target 204.8 ps at typ |
| 0.65 0.75 0.45 0.25 0.28 0.3 0.55 2 | 10 | 208.87/319.88 | 56.692 | 1.0357 | schematic: CLK->Z 208.9 ps > target 204.8 ps at typ |
| 0.75 0.75 0.45 0.25 0.28 0.3 0.55 2 | 10 | 203.96/310.11 | 57.309 | 1.0295 | schematic: CLK->Z 310.1 ps > target 306.4 ps at slow |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.55 2 | 10 | 193.66/292.29 | 54.167 | 1.0283 |  |
| 0.65 0.75 0.45 0.15 0.38 0.3 0.55 2 | 10 | 194.99/294.69 | 54.617 | 1.0371 |  |
| 0.75 0.75 0.45 0.15 0.38 0.3 0.55 2 | 10 | 192.09/288.83 | 55.313 | 1.03 |  |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.65 2 | 10 | 187.94/283.0 | 55.195 | 1.0287 |  |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.65 2 | 10 | 189.28/285.39 | 55.654 | 1.0364 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.65 2 | 10 | 185.59/278.24 | 56.323 | 1.0297 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.35 2 | 10 | 237.51/363.15 | 55.364 | 1.0284 | schematic: CLK->Z 237.5 ps > target 204.8 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.35 2 | 10 | 239.88/367.35 | 56.21 | 1.0382 | schematic: CLK->Z 239.9 ps > target 204.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.45 2 | 10 | 214.15/324.09 | 55.968 | 1.0302 | schematic: CLK->Z 214.2 ps > target 204.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.18 0.4 0.55 2 | 10 | 207.92/312.52 | 57.747 | 1.0306 | schematic: CLK->Z 207.9 ps > target 204.8 ps at typ |
| 0.65 0.75 0.35 0.15 0.28 0.4 0.55 2 | 10 | 202.57/306.24 | 55.541 | 1.0311 |  |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.55 2 | 10 | 198.72/298.87 | 56.209 | 1.0226 |  |
| 0.55 0.75 0.45 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.45 0.15 0.28 0.4 0.55 2 | 10 | 203.92/308.66 | 55.994 | 1.0385 | schematic: CLK->Z 308.7 ps > target 306.4 ps at slow |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 | 10 | 199.93/301.05 | 56.664 | 1.0319 |  |
| 0.85 0.75 0.45 0.15 0.28 0.4 0.55 2 | 10 | 197.56/296.32 | 57.353 | 1.0251 |  |
| 0.95 0.75 0.45 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.55 0.15 0.28 0.4 0.55 2 | 10 | 201.11/303.14 | 57.102 | 1.0377 |  |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 | 10 | 202.26/305.2 | 57.53 | 1.0418 |  |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.55 2 | 10 | 204.55/309.23 | 58.369 | 1.0477 | schematic: CLK->Z 309.2 ps > target 306.4 ps at slow |
| 0.75 0.75 0.45 0.25 0.28 0.4 0.55 2 | 10 | 209.64/319.34 | 58.433 | 1.033 | schematic: CLK->Z 209.6 ps > target 204.8 ps at typ |
| 0.75 0.75 0.45 0.35 0.28 0.4 0.55 2 | 10 | 222.08/341.88 | 60.587 | 1.0352 | schematic: CLK->Z 222.1 ps > target 204.8 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.55 2 | 10 | 224.54/346.31 | 61.474 | 1.0414 | schematic: CLK->Z 224.5 ps > target 204.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.4 0.55 2 | 10 | 197.39/297.26 | 56.388 | 1.034 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.55 2 | 11 | 196.39/295.77 | 56.339 | 1.0357 |  |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.55 2 | 11 | 198.7/299.93 | 57.202 | 1.0475 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.65 2 | 10 | 190.8/286.54 | 57.408 | 1.0334 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 | 10 | 184.74/277.07 | 58.18 | 1.0348 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 | 10 | 187.04/281.19 | 59.07 | 1.0449 |  |
| 0.75 0.75 0.45 0.15 0.28 0.5 0.55 2 | 10 | 205.3/309.61 | 57.742 | 1.0354 | schematic: CLK->Z 205.3 ps > target 204.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.6 0.55 2 | 10 | 210.62/318.05 | 58.806 | 1.0383 | schematic: CLK->Z 210.6 ps > target 204.8 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.55 2 | 10 | 212.96/322.26 | 59.681 | 1.0478 | schematic: CLK->Z 213.0 ps > target 204.8 ps at typ |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.35 3 | 11 | 208.86/318.71 | 55.949 | 1.0326 | schematic: CLK->Z 208.9 ps > target 204.8 ps at typ |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.35 3 | 11 | 210.22/321.16 | 56.4 | 1.0399 | schematic: CLK->Z 210.2 ps > target 204.8 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.35 3 | 11 | 205.93/313.04 | 57.068 | 1.0334 | schematic: CLK->Z 205.9 ps > target 204.8 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.35 3 | 11 | 208.28/317.25 | 57.933 | 1.0432 | schematic: CLK->Z 208.3 ps > target 204.8 ps at typ |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.55 3 | 11 | 188.12/284.3 | 58.207 | 1.0362 |  |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.55 3 | 11 | 189.46/286.71 | 58.682 | 1.0437 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.55 3 | 11 | 184.42/277.32 | 59.339 | 1.0373 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 3 | 11 | 191.72/288.92 | 60.914 | 1.0411 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 3 | 11 | 194.04/293.09 | 61.818 | 1.0507 |  |
| 0.65 0.85 0.35 0.15 0.28 0.3 0.55 2 | 10 | 191.46/289.32 | 54.813 | 1.0267 |  |
| 0.65 0.85 0.45 0.15 0.28 0.3 0.55 2 | 10 | 192.76/291.63 | 55.264 | 1.0344 |  |
| 0.75 0.85 0.45 0.15 0.28 0.3 0.55 2 | 10 | 189.15/284.63 | 55.938 | 1.0276 |  |
| 0.75 0.85 0.45 0.15 0.28 0.4 0.55 2 | 10 | 194.43/293.01 | 57.038 | 1.0317 |  |
| 0.75 0.95 0.45 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.45 0.3 0.15 0.38 0.3 0.9 1 | 9 | 219.98/330.76 | 50.395 | 1.0121 | schematic: CLK->Z 220.0 ps > target 189.77 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.3 0.7 2 | 11 | 207.2/312.36 | 54.001 | 1.0249 | schematic: CLK->Z 207.2 ps > target 189.77 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.3 0.9 2 | 11 | 200.42/302.22 | 55.599 | 1.0274 | schematic: CLK->Z 200.4 ps > target 189.77 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.7 2 | 11 | 195.84/294.42 | 54.352 | 1.0246 | schematic: CLK->Z 195.8 ps > target 189.77 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.7 2 | 11 | 191.43/287.65 | 54.536 | 1.0244 | schematic: CLK->Z 191.4 ps > target 189.77 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.7 1 | 9 | 224.29/337.97 | 50.404 | 1.0083 | schematic: CLK->Z 224.3 ps > target 189.77 ps at typ |
| 0.65 0.65 0.3 0.15 0.18 0.3 0.9 1 | 9 | 214.87/321.64 | 52.534 | 1.0155 | schematic: CLK->Z 214.9 ps > target 189.77 ps at typ |
| 0.45 0.65 0.3 0.15 0.38 0.3 0.9 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.9 1 | 9 | 202.39/303.84 | 51.11 | 1.0112 | schematic: CLK->Z 202.4 ps > target 189.77 ps at typ |
| 0.85 0.65 0.3 0.15 0.38 0.3 0.9 1 | 9 | 200.7/299.26 | 52.522 | 0.9877 | schematic: CLK->Z 200.7 ps > target 189.77 ps at typ |
| 0.65 0.65 0.5 0.15 0.38 0.3 0.9 1 | 9 | 205.16/308.77 | 51.983 | 1.0306 | schematic: CLK->Z 205.2 ps > target 189.77 ps at typ |
| 0.65 0.65 0.3 0.35 0.38 0.3 0.9 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.65 0.3 0.15 0.58 0.3 0.9 1 | 10 | 200.96/301.78 | 51.117 | 1.0136 | schematic: CLK->Z 201.0 ps > target 189.77 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.3 1.1 1 | 9 | 189.65/284.35 | 51.876 | 1.0138 | schematic: CLK->Z 284.4 ps > target 283.91 ps at slow |
| 0.65 0.65 0.3 0.15 0.38 0.5 0.9 1 | 9 | 208.89/314.14 | 52.224 | 1.0174 | schematic: CLK->Z 208.9 ps > target 189.77 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.6 1.2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.45 2 | 10 | 212.55/321.83 | 52.816 | 1.0202 | schematic: CLK->Z 212.6 ps > target 189.77 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.5 2 | 10 | 205.03/309.58 | 53.181 | 1.0211 | schematic: CLK->Z 205.0 ps > target 189.77 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.6 2 | 10 | 194.41/292.58 | 53.94 | 1.0228 | schematic: CLK->Z 194.4 ps > target 189.77 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.65 2 | 10 | 190.65/286.65 | 54.329 | 1.0235 | schematic: CLK->Z 190.7 ps > target 189.77 ps at typ |
| 0.65 0.65 0.3 0.15 0.18 0.3 0.7 2 | 10 | 200.37/300.76 | 56.038 | 1.0262 | schematic: CLK->Z 200.4 ps > target 189.77 ps at typ |
| 0.65 0.65 0.3 0.15 0.28 0.3 0.7 2 | 10 | 190.72/286.64 | 54.979 | 1.024 | schematic: CLK->Z 190.7 ps > target 189.77 ps at typ |
| 0.65 0.65 0.3 0.15 0.33 0.3 0.7 2 | 10 | 188.83/283.75 | 54.808 | 1.0241 |  |
| 0.45 0.65 0.3 0.15 0.38 0.3 0.7 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.55 0.65 0.3 0.15 0.38 0.3 0.7 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.7 2 | 10 | 187.62/281.91 | 54.722 | 1.0243 |  |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.7 2 | 10 | 189.8/286.13 | 54.386 | 1.0294 | schematic: CLK->Z 189.8 ps > target 189.77 ps at typ |
| 0.75 0.65 0.3 0.15 0.38 0.3 0.7 2 | 11 | 184.75/276.14 | 55.407 | 1.0136 |  |
| 0.7 0.65 0.3 0.15 0.38 0.3 0.7 2 | 11 | 185.98/278.64 | 55.063 | 1.019 |  |
| 0.85 0.65 0.3 0.15 0.38 0.3 0.7 2 | 11 | 183.22/272.81 | 56.105 | 1.0027 |  |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.7 2 | 10 | 188.32/283.2 | 54.962 | 1.031 |  |
| 0.65 0.65 0.4 0.15 0.38 0.3 0.7 2 | 10 | 189.02/284.47 | 55.196 | 1.036 | schematic: CLK->Z 284.5 ps > target 283.91 ps at slow |
| 0.65 0.65 0.5 0.15 0.38 0.3 0.7 2 | 10 | 190.38/286.92 | 55.646 | 1.0429 | schematic: CLK->Z 190.4 ps > target 189.77 ps at typ |
| 0.65 0.65 0.3 0.2 0.38 0.3 0.7 2 | 10 | 192.37/290.76 | 55.566 | 1.026 | schematic: CLK->Z 192.4 ps > target 189.77 ps at typ |
| 0.65 0.65 0.3 0.25 0.38 0.3 0.7 2 | 10 | 197.71/300.31 | 56.479 | 1.0277 | schematic: CLK->Z 197.7 ps > target 189.77 ps at typ |
| 0.65 0.65 0.3 0.35 0.38 0.3 0.7 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.65 0.3 0.15 0.43 0.3 0.7 2 | 11 | 186.83/280.7 | 54.687 | 1.0246 |  |
| 0.65 0.65 0.3 0.15 0.48 0.3 0.7 2 | 11 | 186.3/279.9 | 54.686 | 1.0249 |  |
| 0.65 0.65 0.3 0.15 0.58 0.3 0.7 2 | 11 | 185.76/279.09 | 54.748 | 1.0254 |  |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.75 2 | 10 | 185.18/278.13 | 55.119 | 1.025 |  |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.8 2 | 10 | 183.21/275.14 | 55.517 | 1.0256 |  |
| 0.65 0.65 0.3 0.15 0.18 0.3 0.9 2 | 10 | 192.79/289.49 | 57.552 | 1.0287 | schematic: CLK->Z 192.8 ps > target 189.77 ps at typ |
| 0.45 0.65 0.3 0.15 0.38 0.3 0.9 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.9 2 | 10 | 180.36/270.89 | 56.32 | 1.0269 |  |
| 0.85 0.65 0.3 0.15 0.38 0.3 0.9 2 | 11 | 174.96/260.08 | 57.691 | 1.0061 |  |
| 0.65 0.65 0.5 0.15 0.38 0.3 0.9 2 | 10 | 183.08/275.88 | 57.278 | 1.0457 |  |
| 0.65 0.65 0.3 0.35 0.38 0.3 0.9 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.65 0.3 0.15 0.58 0.3 0.9 2 | 11 | 178.44/267.94 | 56.366 | 1.0276 |  |
| 0.65 0.65 0.3 0.15 0.38 0.3 1.1 2 | 10 | 177.55/267.03 | 57.937 | 1.0291 |  |
| 0.65 0.65 0.3 0.15 0.38 0.35 0.7 2 | 10 | 190.48/286.47 | 55.254 | 1.0262 | schematic: CLK->Z 190.5 ps > target 189.77 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.4 0.7 2 | 10 | 193.32/291.0 | 55.78 | 1.028 | schematic: CLK->Z 193.3 ps > target 189.77 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.5 0.7 2 | 10 | 198.96/299.97 | 56.821 | 1.0311 | schematic: CLK->Z 199.0 ps > target 189.77 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.5 0.9 2 | 10 | 191.05/287.93 | 58.392 | 1.0329 | schematic: CLK->Z 191.1 ps > target 189.77 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.45 3 | 12 | 198.24/299.9 | 56.148 | 1.0295 | schematic: CLK->Z 198.2 ps > target 189.77 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.6 3 | 12 | 188.83/284.78 | 57.916 | 1.0317 | schematic: CLK->Z 284.8 ps > target 283.91 ps at slow |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.7 3 | 12 | 186.07/280.58 | 59.115 | 1.033 |  |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.9 3 | 12 | 184.69/278.98 | 61.542 | 1.0353 |  |
| 0.65 0.7 0.3 0.15 0.38 0.3 0.7 2 | 10 | 184.3/276.98 | 54.911 | 1.0241 |  |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.7 2 | 10 | 181.38/272.7 | 55.101 | 1.0239 |  |
| 0.65 0.85 0.3 0.15 0.38 0.3 0.9 1 | 9 | 192.19/289.4 | 51.855 | 1.0104 | schematic: CLK->Z 192.2 ps > target 189.77 ps at typ |
| 0.65 0.85 0.3 0.15 0.38 0.3 0.7 2 | 10 | 176.47/265.64 | 55.485 | 1.0236 |  |
| 0.65 0.85 0.3 0.15 0.38 0.3 0.9 2 | 10 | 168.95/254.15 | 57.085 | 1.0264 |  |
| 0.65 0.45 0.3 0.15 0.38 0.3 0.7 2 | 11 | 207.2/312.36 | 54.001 | 1.0249 | schematic: CLK->Z 207.2 ps > target 187.89 ps at typ |
| 0.85 0.45 0.3 0.15 0.38 0.3 0.7 2 | 11 | 204.46/306.51 | 55.385 | 1.0032 | schematic: CLK->Z 204.5 ps > target 187.89 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.7 1 | 9 | 224.29/337.97 | 50.404 | 1.0083 | schematic: CLK->Z 224.3 ps > target 187.89 ps at typ |
| 0.85 0.65 0.3 0.15 0.38 0.3 0.7 1 | 9 | 223.03/334.15 | 51.826 | 0.9846 | schematic: CLK->Z 223.0 ps > target 187.89 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.6 1.2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.65 0.3 0.15 0.38 0.6 1.2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.5 2 | 10 | 205.03/309.58 | 53.181 | 1.0211 | schematic: CLK->Z 205.0 ps > target 187.89 ps at typ |
| 0.85 0.65 0.3 0.15 0.38 0.3 0.5 2 | 11 | 201.61/302.15 | 54.578 | 0.9989 | schematic: CLK->Z 201.6 ps > target 187.89 ps at typ |
| 0.65 0.65 0.3 0.15 0.18 0.3 0.7 2 | 10 | 200.37/300.76 | 56.038 | 1.0262 | schematic: CLK->Z 200.4 ps > target 187.89 ps at typ |
| 0.85 0.65 0.3 0.15 0.18 0.3 0.7 2 | 10 | 192.38/286.18 | 57.263 | 1.0089 | schematic: CLK->Z 192.4 ps > target 187.89 ps at typ |
| 0.45 0.65 0.3 0.15 0.38 0.3 0.7 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.7 2 | 10 | 187.62/281.91 | 54.722 | 1.0243 | schematic: CLK->Z 281.9 ps > target 281.1 ps at slow |
| 0.85 0.65 0.3 0.15 0.38 0.3 0.7 2 | 11 | 183.22/272.81 | 56.105 | 1.0027 |  |
| 0.65 0.65 0.5 0.15 0.38 0.3 0.7 2 | 10 | 190.38/286.92 | 55.646 | 1.0429 | schematic: CLK->Z 190.4 ps > target 187.89 ps at typ |
| 0.85 0.65 0.5 0.15 0.38 0.3 0.7 2 | 11 | 185.54/277.04 | 57.041 | 1.03 |  |
| 0.65 0.65 0.3 0.35 0.38 0.3 0.7 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.85 0.65 0.3 0.35 0.38 0.3 0.7 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.65 0.3 0.15 0.58 0.3 0.7 2 | 11 | 185.76/279.09 | 54.748 | 1.0254 |  |
| 0.85 0.65 0.3 0.15 0.58 0.3 0.7 2 | 11 | 182.03/271.02 | 56.158 | 1.0019 |  |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.9 2 | 10 | 180.36/270.89 | 56.32 | 1.0269 |  |
| 0.85 0.65 0.3 0.15 0.38 0.3 0.9 2 | 11 | 174.96/260.08 | 57.691 | 1.0061 |  |
| 0.65 0.65 0.3 0.15 0.38 0.5 0.7 2 | 10 | 198.96/299.97 | 56.821 | 1.0311 | schematic: CLK->Z 199.0 ps > target 187.89 ps at typ |
| 0.85 0.65 0.3 0.15 0.38 0.5 0.7 2 | 11 | 192.77/287.96 | 58.201 | 1.0112 | schematic: CLK->Z 192.8 ps > target 187.89 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.45 3 | 12 | 198.24/299.9 | 56.148 | 1.0295 | schematic: CLK->Z 198.2 ps > target 187.89 ps at typ |
| 0.85 0.65 0.3 0.15 0.38 0.3 0.45 3 | 12 | 192.54/288.69 | 57.528 | 1.009 | schematic: CLK->Z 192.5 ps > target 187.89 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.7 3 | 12 | 186.07/280.58 | 59.115 | 1.033 |  |
| 0.85 0.65 0.3 0.15 0.38 0.3 0.7 3 | 12 | 178.6/266.34 | 60.482 | 1.0139 |  |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.6 2 | 10 | 188.24/283.51 | 54.319 | 1.0224 | schematic: CLK->Z 188.2 ps > target 187.89 ps at typ |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.7 2 | 10 | 181.38/272.7 | 55.101 | 1.0239 |  |
| 0.65 0.8 0.3 0.15 0.38 0.3 0.6 2 | 10 | 185.67/279.81 | 54.51 | 1.0223 |  |
| 0.6 0.8 0.3 0.15 0.38 0.3 0.6 2 | 10 | 187.84/284.03 | 54.171 | 1.0274 | schematic: CLK->Z 284.0 ps > target 281.1 ps at slow |
| 0.65 0.85 0.3 0.15 0.38 0.3 0.6 1 | 9 | 231.55/351.28 | 50.841 | 1.0058 | schematic: CLK->Z 231.5 ps > target 187.89 ps at typ |
| 0.6 0.85 0.3 0.15 0.38 0.3 0.6 1 | 9 | 232.76/353.85 | 50.493 | 1.0114 | schematic: CLK->Z 232.8 ps > target 187.89 ps at typ |
| 0.65 0.85 0.3 0.15 0.38 0.3 0.7 1 | 9 | 214.2/323.76 | 51.148 | 1.0074 | schematic: CLK->Z 214.2 ps > target 187.89 ps at typ |
| 0.85 0.85 0.3 0.15 0.38 0.3 0.7 1 | 9 | 212.02/318.29 | 52.565 | 0.9837 | schematic: CLK->Z 212.0 ps > target 187.89 ps at typ |
| 0.65 0.85 0.3 0.15 0.38 0.6 1.2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.85 0.3 0.15 0.38 0.6 1.2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.3 0.15 0.38 0.6 1.2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.3 0.15 0.38 0.3 0.5 2 | 10 | 194.1/293.76 | 53.94 | 1.0204 | schematic: CLK->Z 194.1 ps > target 187.89 ps at typ |
| 0.85 0.85 0.3 0.15 0.38 0.3 0.5 2 | 10 | 189.78/284.71 | 55.335 | 0.9981 | schematic: CLK->Z 189.8 ps > target 187.89 ps at typ |
| 0.65 0.85 0.3 0.15 0.38 0.3 0.55 2 | 10 | 188.12/284.13 | 54.317 | 1.0212 | schematic: CLK->Z 188.1 ps > target 187.89 ps at typ |
| 0.6 0.85 0.3 0.15 0.38 0.3 0.55 2 | 10 | 190.27/288.28 | 53.978 | 1.0265 | schematic: CLK->Z 190.3 ps > target 187.89 ps at typ |
| 0.65 0.85 0.3 0.15 0.28 0.3 0.6 2 | 10 | 186.0/280.49 | 54.949 | 1.0218 |  |
| 0.65 0.85 0.3 0.15 0.33 0.3 0.6 2 | 10 | 184.38/278.06 | 54.784 | 1.0218 |  |
| 0.6 0.85 0.3 0.15 0.33 0.3 0.6 2 | 10 | 186.74/282.57 | 54.451 | 1.0269 | schematic: CLK->Z 282.6 ps > target 281.1 ps at slow |
| 0.55 0.85 0.3 0.15 0.38 0.3 0.6 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.85 0.3 0.15 0.38 0.3 0.6 2 | 10 | 183.37/276.54 | 54.702 | 1.0221 |  |
| 0.6 0.85 0.3 0.15 0.38 0.3 0.6 2 | 10 | 185.59/280.83 | 54.363 | 1.0273 |  |
| 0.75 0.85 0.3 0.15 0.38 0.3 0.6 2 | 10 | 180.33/270.46 | 55.39 | 1.0113 |  |
| 0.7 0.85 0.3 0.15 0.38 0.3 0.6 2 | 10 | 181.65/273.14 | 55.044 | 1.0167 |  |
| 0.65 0.85 0.35 0.15 0.38 0.3 0.6 2 | 10 | 184.03/277.73 | 54.938 | 1.0288 |  |
| 0.6 0.85 0.35 0.15 0.38 0.3 0.6 2 | 10 | 186.3/282.11 | 54.599 | 1.0333 | schematic: CLK->Z 282.1 ps > target 281.1 ps at slow |
| 0.65 0.85 0.4 0.15 0.38 0.3 0.6 2 | 10 | 184.68/278.9 | 55.169 | 1.0339 |  |
| 0.65 0.85 0.3 0.2 0.38 0.3 0.6 2 | 10 | 187.82/284.66 | 55.543 | 1.0239 | schematic: CLK->Z 284.7 ps > target 281.1 ps at slow |
| 0.6 0.85 0.3 0.2 0.38 0.3 0.6 2 | 10 | 190.4/289.68 | 55.215 | 1.0288 | schematic: CLK->Z 190.4 ps > target 187.89 ps at typ |
| 0.65 0.85 0.3 0.25 0.38 0.3 0.6 2 | 10 | 192.76/293.36 | 56.452 | 1.0259 | schematic: CLK->Z 192.8 ps > target 187.89 ps at typ |
| 0.65 0.85 0.3 0.15 0.43 0.3 0.6 2 | 11 | 182.72/275.57 | 54.67 | 1.0224 |  |
| 0.6 0.85 0.3 0.15 0.43 0.3 0.6 2 | 11 | 184.85/279.7 | 54.327 | 1.0277 |  |
| 0.65 0.85 0.3 0.15 0.48 0.3 0.6 2 | 11 | 182.31/274.96 | 54.67 | 1.0227 |  |
| 0.65 0.85 0.3 0.15 0.38 0.3 0.65 2 | 10 | 179.55/270.49 | 55.091 | 1.0229 |  |
| 0.6 0.85 0.3 0.15 0.38 0.3 0.65 2 | 10 | 181.85/274.93 | 54.754 | 1.0281 |  |
| 0.65 0.85 0.3 0.15 0.18 0.3 0.7 2 | 10 | 187.12/281.23 | 56.679 | 1.0258 | schematic: CLK->Z 281.2 ps > target 281.1 ps at slow |
| 0.85 0.85 0.3 0.15 0.18 0.3 0.7 2 | 10 | 178.58/265.53 | 57.907 | 1.0086 |  |
| 0.65 0.85 0.3 0.15 0.28 0.3 0.7 2 | 10 | 179.04/269.53 | 55.712 | 1.0235 |  |
| 0.45 0.85 0.3 0.15 0.38 0.3 0.7 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.55 0.85 0.3 0.15 0.38 0.3 0.7 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.85 0.3 0.15 0.38 0.3 0.7 2 | 10 | 176.47/265.64 | 55.485 | 1.0236 |  |
| 0.75 0.85 0.3 0.15 0.38 0.3 0.7 2 | 10 | 173.15/259.08 | 56.171 | 1.013 |  |
| 0.85 0.85 0.3 0.15 0.38 0.3 0.7 2 | 10 | 171.19/254.95 | 56.869 | 1.0021 |  |
| 0.65 0.85 0.4 0.15 0.38 0.3 0.7 2 | 10 | 177.77/267.99 | 55.962 | 1.0355 |  |
| 0.65 0.85 0.5 0.15 0.38 0.3 0.7 2 | 10 | 179.03/270.26 | 56.415 | 1.0425 |  |
| 0.85 0.85 0.5 0.15 0.38 0.3 0.7 2 | 10 | 173.3/258.76 | 57.812 | 1.0295 |  |
| 0.65 0.85 0.3 0.25 0.38 0.3 0.7 2 | 10 | 185.43/281.76 | 57.194 | 1.0272 | schematic: CLK->Z 281.8 ps > target 281.1 ps at slow |
| 0.65 0.85 0.3 0.35 0.38 0.3 0.7 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.85 0.85 0.3 0.35 0.38 0.3 0.7 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.85 0.3 0.15 0.48 0.3 0.7 2 | 11 | 175.41/264.04 | 55.466 | 1.0242 |  |
| 0.65 0.85 0.3 0.15 0.58 0.3 0.7 2 | 11 | 175.01/263.45 | 55.537 | 1.0247 |  |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.7 2 | 11 | 170.35/253.73 | 56.95 | 1.0012 |  |
| 0.65 0.85 0.3 0.15 0.38 0.3 0.8 2 | 10 | 171.93/258.62 | 56.281 | 1.0251 |  |
| 0.65 0.85 0.3 0.15 0.38 0.3 0.9 2 | 10 | 168.95/254.15 | 57.085 | 1.0264 |  |
| 0.85 0.85 0.3 0.15 0.38 0.3 0.9 2 | 10 | 162.68/241.78 | 58.461 | 1.0056 |  |
| 0.65 0.85 0.3 0.15 0.38 0.35 0.6 2 | 10 | 186.15/280.93 | 55.24 | 1.0242 |  |
| 0.6 0.85 0.3 0.15 0.38 0.35 0.6 2 | 10 | 188.53/285.5 | 54.901 | 1.0293 | schematic: CLK->Z 188.5 ps > target 187.89 ps at typ |
| 0.65 0.85 0.3 0.15 0.38 0.4 0.6 2 | 10 | 188.9/285.29 | 55.772 | 1.0262 | schematic: CLK->Z 188.9 ps > target 187.89 ps at typ |
| 0.65 0.85 0.3 0.15 0.38 0.4 0.7 2 | 10 | 181.77/274.05 | 56.545 | 1.0274 |  |
| 0.65 0.85 0.3 0.15 0.38 0.5 0.7 2 | 10 | 187.0/282.36 | 57.587 | 1.0306 | schematic: CLK->Z 282.4 ps > target 281.1 ps at slow |
| 0.85 0.85 0.3 0.15 0.38 0.5 0.7 2 | 10 | 179.96/268.78 | 58.973 | 1.0107 |  |
| 0.65 0.85 0.3 0.15 0.38 0.3 0.4 3 | 12 | 192.09/291.94 | 56.338 | 1.028 | schematic: CLK->Z 192.1 ps > target 187.89 ps at typ |
| 0.6 0.85 0.3 0.15 0.38 0.3 0.4 3 | 12 | 194.84/297.11 | 56.0 | 1.033 | schematic: CLK->Z 194.8 ps > target 187.89 ps at typ |
| 0.65 0.85 0.3 0.15 0.38 0.3 0.45 3 | 12 | 186.44/282.53 | 56.913 | 1.0289 | schematic: CLK->Z 282.5 ps > target 281.1 ps at slow |
| 0.85 0.85 0.3 0.15 0.38 0.3 0.45 3 | 12 | 179.87/269.73 | 58.298 | 1.0085 |  |
| 0.65 0.85 0.3 0.15 0.38 0.3 0.6 3 | 12 | 176.79/266.96 | 58.682 | 1.0312 |  |
| 0.6 0.85 0.3 0.15 0.38 0.3 0.6 3 | 12 | 180.02/272.96 | 58.348 | 1.036 |  |
| 0.65 0.85 0.3 0.15 0.38 0.3 0.7 3 | 12 | 173.85/262.44 | 59.881 | 1.0326 |  |
| 0.85 0.85 0.3 0.15 0.38 0.3 0.7 3 | 12 | 165.54/246.68 | 61.256 | 1.0136 |  |
| 0.65 0.9 0.3 0.15 0.38 0.3 0.6 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.6 0.9 0.3 0.15 0.38 0.3 0.6 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.3 0.15 0.38 0.3 0.6 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.3 0.15 0.38 0.3 0.7 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.6 0.65 0.3 0.15 0.38 0.3 0.6 2 | 10 | 196.41/296.5 | 53.601 | 1.0279 | schematic: CLK->Z 196.4 ps > target 186.03 ps at typ |
| 0.8 0.65 0.3 0.15 0.38 0.3 0.6 2 | 11 | 191.04/285.58 | 54.978 | 1.0064 | schematic: CLK->Z 191.0 ps > target 186.03 ps at typ |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.6 2 | 10 | 186.62/280.28 | 54.662 | 1.0171 | schematic: CLK->Z 186.6 ps > target 186.03 ps at typ |
| 0.8 0.75 0.3 0.15 0.38 0.3 0.6 2 | 11 | 184.49/275.82 | 55.357 | 1.0061 |  |
| 0.65 0.8 0.3 0.15 0.38 0.3 0.6 2 | 10 | 185.67/279.81 | 54.51 | 1.0223 | schematic: CLK->Z 279.8 ps > target 278.32 ps at slow |
| 0.7 0.8 0.3 0.15 0.38 0.3 0.6 2 | 10 | 184.0/276.49 | 54.853 | 1.0169 |  |
| 0.65 0.85 0.3 0.15 0.38 0.3 0.6 1 | 9 | 231.55/351.28 | 50.841 | 1.0058 | schematic: CLK->Z 231.5 ps > target 186.03 ps at typ |
| 0.6 0.85 0.3 0.15 0.38 0.3 0.6 1 | 9 | 232.76/353.85 | 50.493 | 1.0114 | schematic: CLK->Z 232.8 ps > target 186.03 ps at typ |
| 0.7 0.85 0.3 0.15 0.38 0.3 0.6 1 | 9 | 230.68/349.33 | 51.192 | 1.0001 | schematic: CLK->Z 230.7 ps > target 186.03 ps at typ |
| 0.8 0.85 0.3 0.15 0.38 0.3 0.6 1 | 9 | 229.72/346.83 | 51.904 | 0.9881 | schematic: CLK->Z 229.7 ps > target 186.03 ps at typ |
| 0.65 0.85 0.3 0.15 0.38 0.6 1.2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.85 0.3 0.15 0.38 0.6 1.2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.85 0.3 0.15 0.38 0.6 1.2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.85 0.3 0.15 0.38 0.6 1.2 1 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.85 0.3 0.15 0.38 0.3 0.4 2 | 10 | 213.33/325.98 | 52.88 | 1.0237 | schematic: CLK->Z 213.3 ps > target 186.03 ps at typ |
| 0.8 0.85 0.3 0.15 0.38 0.3 0.4 2 | 10 | 208.07/315.25 | 54.27 | 1.0017 | schematic: CLK->Z 208.1 ps > target 186.03 ps at typ |
| 0.7 0.85 0.3 0.15 0.38 0.3 0.5 2 | 10 | 192.52/290.61 | 54.284 | 1.015 | schematic: CLK->Z 192.5 ps > target 186.03 ps at typ |
| 0.8 0.85 0.3 0.15 0.38 0.3 0.5 2 | 10 | 190.43/286.2 | 54.982 | 1.0038 | schematic: CLK->Z 190.4 ps > target 186.03 ps at typ |
| 0.65 0.85 0.3 0.15 0.38 0.3 0.55 2 | 10 | 188.12/284.13 | 54.317 | 1.0212 | schematic: CLK->Z 188.1 ps > target 186.03 ps at typ |
| 0.7 0.85 0.3 0.15 0.38 0.3 0.55 2 | 10 | 186.48/280.87 | 54.661 | 1.0159 | schematic: CLK->Z 186.5 ps > target 186.03 ps at typ |
| 0.6 0.85 0.3 0.15 0.18 0.3 0.6 2 | 10 | 197.95/298.94 | 55.697 | 1.0286 | schematic: CLK->Z 198.0 ps > target 186.03 ps at typ |
| 0.8 0.85 0.3 0.15 0.18 0.3 0.6 2 | 10 | 187.57/280.12 | 56.884 | 1.0112 | schematic: CLK->Z 187.6 ps > target 186.03 ps at typ |
| 0.7 0.85 0.3 0.15 0.28 0.3 0.6 2 | 10 | 184.01/276.66 | 55.28 | 1.0169 |  |
| 0.8 0.85 0.3 0.15 0.28 0.3 0.6 2 | 10 | 181.28/271.22 | 55.958 | 1.0068 |  |
| 0.65 0.85 0.3 0.15 0.33 0.3 0.6 2 | 10 | 184.38/278.06 | 54.784 | 1.0218 |  |
| 0.7 0.85 0.3 0.15 0.33 0.3 0.6 2 | 10 | 182.55/274.49 | 55.122 | 1.0167 |  |
| 0.4 0.85 0.3 0.15 0.38 0.3 0.6 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.85 0.3 0.15 0.38 0.3 0.6 2 | 10 | 183.37/276.54 | 54.702 | 1.0221 |  |
| 0.6 0.85 0.3 0.15 0.38 0.3 0.6 2 | 10 | 185.59/280.83 | 54.363 | 1.0273 | schematic: CLK->Z 280.8 ps > target 278.32 ps at slow |
| 0.75 0.85 0.3 0.15 0.38 0.3 0.6 2 | 10 | 180.33/270.46 | 55.39 | 1.0113 |  |
| 0.7 0.85 0.3 0.15 0.38 0.3 0.6 2 | 10 | 181.65/273.14 | 55.044 | 1.0167 |  |
| 0.8 0.85 0.3 0.15 0.38 0.3 0.6 2 | 10 | 179.33/268.34 | 55.739 | 1.0058 |  |
| 0.9 0.85 0.3 0.15 0.38 0.3 0.6 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.85 0.35 0.15 0.38 0.3 0.6 2 | 10 | 184.03/277.73 | 54.938 | 1.0288 |  |
| 0.7 0.85 0.35 0.15 0.38 0.3 0.6 2 | 10 | 182.28/274.28 | 55.282 | 1.0243 |  |
| 0.7 0.85 0.4 0.15 0.38 0.3 0.6 2 | 10 | 182.89/275.39 | 55.513 | 1.0299 |  |
| 0.8 0.85 0.4 0.15 0.38 0.3 0.6 2 | 10 | 180.45/270.38 | 56.212 | 1.0217 |  |
| 0.6 0.85 0.5 0.15 0.38 0.3 0.6 2 | 10 | 188.34/285.77 | 55.272 | 1.044 | schematic: CLK->Z 188.3 ps > target 186.03 ps at typ |
| 0.8 0.85 0.5 0.15 0.38 0.3 0.6 2 | 10 | 181.54/272.32 | 56.662 | 1.0312 |  |
| 0.65 0.85 0.3 0.2 0.38 0.3 0.6 2 | 10 | 187.82/284.66 | 55.543 | 1.0239 | schematic: CLK->Z 187.8 ps > target 186.03 ps at typ |
| 0.7 0.85 0.3 0.2 0.38 0.3 0.6 2 | 10 | 185.81/280.68 | 55.877 | 1.019 | schematic: CLK->Z 280.7 ps > target 278.32 ps at slow |
| 0.7 0.85 0.3 0.25 0.38 0.3 0.6 2 | 10 | 190.42/288.71 | 56.774 | 1.0213 | schematic: CLK->Z 190.4 ps > target 186.03 ps at typ |
| 0.8 0.85 0.3 0.25 0.38 0.3 0.6 2 | 10 | 187.13/282.04 | 57.439 | 1.0118 | schematic: CLK->Z 187.1 ps > target 186.03 ps at typ |
| 0.6 0.85 0.3 0.35 0.38 0.3 0.6 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.8 0.85 0.3 0.35 0.38 0.3 0.6 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.85 0.3 0.15 0.43 0.3 0.6 2 | 11 | 182.72/275.57 | 54.67 | 1.0224 |  |
| 0.7 0.85 0.3 0.15 0.43 0.3 0.6 2 | 11 | 181.08/272.29 | 55.015 | 1.0169 |  |
| 0.7 0.85 0.3 0.15 0.48 0.3 0.6 2 | 11 | 180.72/271.77 | 55.019 | 1.0171 |  |
| 0.8 0.85 0.3 0.15 0.48 0.3 0.6 2 | 11 | 178.6/267.27 | 55.722 | 1.0056 |  |
| 0.6 0.85 0.3 0.15 0.58 0.3 0.6 2 | 11 | 183.9/278.29 | 54.385 | 1.029 |  |
| 0.8 0.85 0.3 0.15 0.58 0.3 0.6 2 | 11 | 178.41/267.01 | 55.795 | 1.0056 |  |
| 0.65 0.85 0.3 0.15 0.38 0.3 0.65 2 | 10 | 179.55/270.49 | 55.091 | 1.0229 |  |
| 0.7 0.85 0.3 0.15 0.38 0.3 0.65 2 | 10 | 177.76/266.97 | 55.433 | 1.0176 |  |
| 0.7 0.85 0.3 0.15 0.38 0.3 0.7 2 | 10 | 174.6/261.99 | 55.827 | 1.0184 |  |
| 0.8 0.85 0.3 0.15 0.38 0.3 0.7 2 | 10 | 172.03/256.77 | 56.519 | 1.0076 |  |
| 0.6 0.85 0.3 0.15 0.38 0.3 0.8 2 | 10 | 174.5/263.51 | 55.946 | 1.0302 |  |
| 0.8 0.85 0.3 0.15 0.38 0.3 0.8 2 | 10 | 167.11/249.09 | 57.312 | 1.0093 |  |
| 0.65 0.85 0.3 0.15 0.38 0.35 0.6 2 | 10 | 186.15/280.93 | 55.24 | 1.0242 | schematic: CLK->Z 186.1 ps > target 186.03 ps at typ |
| 0.7 0.85 0.3 0.15 0.38 0.35 0.6 2 | 10 | 184.29/277.31 | 55.582 | 1.019 |  |
| 0.7 0.85 0.3 0.15 0.38 0.4 0.6 2 | 10 | 186.9/281.44 | 56.115 | 1.021 | schematic: CLK->Z 186.9 ps > target 186.03 ps at typ |
| 0.8 0.85 0.3 0.15 0.38 0.4 0.6 2 | 10 | 184.13/275.91 | 56.809 | 1.0105 |  |
| 0.6 0.85 0.3 0.15 0.38 0.5 0.6 2 | 10 | 197.21/299.3 | 56.484 | 1.0344 | schematic: CLK->Z 197.2 ps > target 186.03 ps at typ |
| 0.8 0.85 0.3 0.15 0.38 0.5 0.6 2 | 10 | 188.85/283.37 | 57.861 | 1.0145 | schematic: CLK->Z 188.9 ps > target 186.03 ps at typ |
| 0.65 0.85 0.3 0.15 0.38 0.3 0.4 3 | 12 | 192.09/291.94 | 56.338 | 1.028 | schematic: CLK->Z 192.1 ps > target 186.03 ps at typ |
| 0.6 0.85 0.3 0.15 0.38 0.3 0.4 3 | 12 | 194.84/297.11 | 56.0 | 1.033 | schematic: CLK->Z 194.8 ps > target 186.03 ps at typ |
| 0.7 0.85 0.3 0.15 0.38 0.3 0.4 3 | 12 | 189.93/287.8 | 56.681 | 1.023 | schematic: CLK->Z 189.9 ps > target 186.03 ps at typ |
| 0.8 0.85 0.3 0.15 0.38 0.3 0.4 3 | 12 | 186.89/281.83 | 57.375 | 1.0126 | schematic: CLK->Z 186.9 ps > target 186.03 ps at typ |
| 0.65 0.85 0.3 0.15 0.38 0.3 0.6 3 | 12 | 176.79/266.96 | 58.682 | 1.0312 |  |
| 0.6 0.85 0.3 0.15 0.38 0.3 0.6 3 | 12 | 180.02/272.96 | 58.348 | 1.036 |  |
| 0.7 0.85 0.3 0.15 0.38 0.3 0.6 3 | 12 | 174.21/262.12 | 59.021 | 1.0264 |  |
| 0.8 0.85 0.3 0.15 0.38 0.3 0.6 3 | 12 | 170.49/254.98 | 59.711 | 1.0166 |  |
| 0.65 0.9 0.3 0.15 0.38 0.3 0.6 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.7 0.9 0.3 0.15 0.38 0.3 0.6 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.7 0.95 0.3 0.15 0.38 0.3 0.6 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.8 0.95 0.3 0.15 0.38 0.3 0.6 2 |  |  |  |  | layout: dom_mux2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
