# Sizing report: dom_and4_2

Targets (ps, at slew 0.0966 ns, load 0.0468 pF): CLK->Z {'typ': 295.9, 'slow': 460.8}, data->Z {'typ': 295.9, 'slow': 460.8}. Droop limit: domino/sim/bench.py DroopLimit.

Accepted: {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75}, 10 sites.

- sch typ: CLK->Z 268.86 ps, data->Z 266.73 ps, E 93.318 fJ, X min 1.1364 V, droop pass
- sch slow: CLK->Z 408.66 ps, data->Z 405.91 ps, E 74.554 fJ, X min 0.9917 V, droop pass
- pex typ: CLK->Z 290.26 ps, data->Z 286.52 ps, E 96.666 fJ, X min 1.1855 V, droop pass
- pex slow: CLK->Z 444.33 ps, data->Z 439.22 ps, E 77.165 fJ, X min 1.065 V, droop pass

Points screened: 219; confirmed (layout, DRC, LVS, extraction): 2; paths searched: 1 (without the oversized start).

## Path

- grow invp_w+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.65, "stack_w": 0.75} schematic
- grow keep_l+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.75, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.65, "stack_w": 0.75} ok
- descend pre_w-0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.75, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75}  10
- descend invn_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75}  10
- descend stack_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.65}  10
- descend pre_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.35, "stack_w": 0.65}  10
- descend pre_w-0.05 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.65}  10
- descend invp_w-0.05 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.7, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.65}  10
- confirm  {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.7, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.65} pex 10
- grow stack_w+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.7, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.85} schematic
- grow invp_w+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.85} ok
- descend stack_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75}  10
- confirm  {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.48, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75} accepted 10

## Every screened point

point = stack_w foot_w pre_w keep_w keep_l invn_w invp_w inv_nf; margin = the screen margin.

| point | sites | CLK->Z typ/slow ps | E fJ | X min V | rejected by |
|---|---|---|---|---|---|
| 0.75 0.55 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input B on a Metal2 track (network too dense) |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input B on a Metal2 track (network too dense) |
| 0.75 0.55 0.45 0.15 0.48 0.4 0.75 2 | 11 | 309.02/471.06 | 93.227 | 1.0125 | schematic: CLK->Z 309.0 ps > target 295.9 ps at typ |
| 0.75 0.55 0.65 0.15 0.48 0.4 0.75 2 | 11 | 313.09/478.47 | 94.118 | 1.0236 | schematic: CLK->Z 313.1 ps > target 295.9 ps at typ |
| 0.65 0.65 0.35 0.15 0.48 0.3 0.75 2 | 10 | 298.59/456.42 | 91.164 | 1.0101 | schematic: CLK->Z 298.6 ps > target 295.9 ps at typ |
| 0.65 0.65 0.45 0.15 0.48 0.3 0.75 2 | 10 | 300.88/460.66 | 91.635 | 1.0186 | schematic: CLK->Z 300.9 ps > target 295.9 ps at typ |
| 0.75 0.65 0.45 0.15 0.48 0.3 0.75 2 | 11 | 290.8/442.91 | 92.484 | 1.008 |  |
| 0.75 0.65 0.45 0.15 0.48 0.4 0.75 2 | 11 | 298.87/455.62 | 93.582 | 1.0124 | schematic: CLK->Z 298.9 ps > target 295.9 ps at typ |
| 0.65 0.7 0.3 0.15 0.48 0.3 0.7 2 | 10 | 298.86/456.72 | 90.703 | 1.0026 | schematic: CLK->Z 298.9 ps > target 295.9 ps at typ |
| 0.65 0.7 0.3 0.15 0.48 0.3 0.75 2 | 10 | 293.64/448.64 | 91.097 | 1.0035 |  |
| 0.65 0.7 0.35 0.15 0.48 0.3 0.75 2 | 10 | 294.82/450.85 | 91.345 | 1.01 |  |
| 0.65 0.75 0.3 0.15 0.48 0.3 0.7 1 | 9 | 375.68/574.1 | 86.658 | 0.9827 | schematic: CLK->Z 375.7 ps > target 295.9 ps at typ |
| 0.65 0.75 0.3 0.15 0.48 0.3 0.75 1 | 9 | 362.03/552.73 | 86.797 | 0.9836 | schematic: CLK->Z 362.0 ps > target 295.9 ps at typ |
| 0.65 0.75 0.35 0.15 0.48 0.3 0.75 1 | 9 | 363.16/554.94 | 87.018 | 0.9903 | schematic: CLK->Z 363.2 ps > target 295.9 ps at typ |
| 0.65 0.75 0.45 0.15 0.48 0.3 0.75 1 | 9 | 365.37/559.05 | 87.449 | 0.9991 | schematic: CLK->Z 365.4 ps > target 295.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.75 1 | 9 | 358.52/546.81 | 88.328 | 0.987 | schematic: CLK->Z 358.5 ps > target 295.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 1 | 9 | 454.64/698.67 | 90.741 | 1.0079 | schematic: CLK->Z 454.6 ps > target 295.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 1 | 9 | 380.46/581.54 | 90.87 | 1.0109 | schematic: CLK->Z 380.5 ps > target 295.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 1 | 9 | 363.14/554.64 | 88.915 | 0.9913 | schematic: CLK->Z 363.1 ps > target 295.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.75 1 | 9 | 366.91/561.36 | 89.757 | 1.0036 | schematic: CLK->Z 366.9 ps > target 295.9 ps at typ |
| 0.65 0.75 0.3 0.15 0.48 0.6 1.2 1 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.35 0.15 0.48 0.6 1.2 1 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.45 0.15 0.48 0.6 1.2 1 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.48 0.6 1.2 1 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.1 1 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.2 1 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.48 0.8 1.2 1 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.48 0.8 1.2 1 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.3 0.15 0.48 0.3 0.65 2 | 10 | 301.95/461.9 | 90.496 | 1.0016 | schematic: CLK->Z 301.9 ps > target 295.9 ps at typ |
| 0.65 0.75 0.35 0.15 0.48 0.3 0.65 2 | 10 | 303.11/464.08 | 90.737 | 1.008 | schematic: CLK->Z 303.1 ps > target 295.9 ps at typ |
| 0.65 0.75 0.45 0.15 0.48 0.3 0.65 2 | 10 | 305.36/468.21 | 91.199 | 1.0164 | schematic: CLK->Z 305.4 ps > target 295.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.65 2 | 10 | 295.5/450.88 | 92.054 | 1.0057 |  |
| 0.65 0.75 0.3 0.15 0.43 0.3 0.7 2 | 10 | 297.59/455.04 | 90.974 | 1.0043 | schematic: CLK->Z 297.6 ps > target 295.9 ps at typ |
| 0.65 0.75 0.3 0.15 0.48 0.3 0.7 2 | 10 | 295.57/451.92 | 90.884 | 1.0025 |  |
| 0.6 0.75 0.3 0.15 0.48 0.3 0.7 2 | 10 | 302.19/463.47 | 90.475 | 1.0095 | schematic: CLK->Z 302.2 ps > target 295.9 ps at typ |
| 0.7 0.75 0.3 0.15 0.48 0.3 0.7 2 | 10 | 290.22/442.53 | 91.303 | 0.9953 |  |
| 0.65 0.75 0.35 0.15 0.48 0.3 0.7 2 | 10 | 296.73/454.1 | 91.129 | 1.009 | schematic: CLK->Z 296.7 ps > target 295.9 ps at typ |
| 0.65 0.75 0.3 0.2 0.48 0.3 0.7 2 | 10 | 305.53/470.47 | 92.019 | 1.0099 | schematic: CLK->Z 305.5 ps > target 295.9 ps at typ |
| 0.65 0.75 0.3 0.15 0.53 0.3 0.7 2 | 11 | 294.08/449.63 | 90.837 | 1.001 |  |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.75 2 | 10 | 296.27/453.36 | 91.76 | 1.0131 | schematic: CLK->Z 296.3 ps > target 295.9 ps at typ |
| 0.65 0.75 0.45 0.15 0.38 0.3 0.75 2 | 10 | 298.52/457.48 | 92.232 | 1.0207 | schematic: CLK->Z 298.5 ps > target 295.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.3 0.75 2 | 10 | 287.07/437.58 | 93.046 | 1.0108 |  |
| 0.65 0.75 0.3 0.15 0.43 0.3 0.75 2 | 10 | 292.34/446.91 | 91.365 | 1.0052 |  |
| 0.65 0.75 0.35 0.15 0.43 0.3 0.75 2 | 10 | 293.5/449.08 | 91.613 | 1.0114 |  |
| 0.65 0.75 0.3 0.15 0.48 0.3 0.75 2 | 10 | 290.35/443.82 | 91.279 | 1.0034 |  |
| 0.6 0.75 0.3 0.15 0.48 0.3 0.75 2 | 10 | 297.12/455.64 | 90.872 | 1.0104 | schematic: CLK->Z 297.1 ps > target 295.9 ps at typ |
| 0.7 0.75 0.3 0.15 0.48 0.3 0.75 2 | 10 | 284.86/434.2 | 91.696 | 0.9963 |  |
| 0.55 0.75 0.35 0.15 0.48 0.3 0.75 2 | 10 | 306.92/472.83 | 90.722 | 1.022 | schematic: CLK->Z 306.9 ps > target 295.9 ps at typ |
| 0.65 0.75 0.35 0.15 0.48 0.3 0.75 2 | 10 | 291.51/446.0 | 91.527 | 1.0099 |  |
| 0.6 0.75 0.35 0.15 0.48 0.3 0.75 2 | 10 | 298.37/457.97 | 91.118 | 1.016 | schematic: CLK->Z 298.4 ps > target 295.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.48 0.3 0.75 2 | 10 | 281.41/428.25 | 92.372 | 0.9971 |  |
| 0.7 0.75 0.35 0.15 0.48 0.3 0.75 2 | 10 | 285.95/436.25 | 91.946 | 1.0036 |  |
| 0.65 0.75 0.4 0.15 0.48 0.3 0.75 2 | 10 | 292.64/448.1 | 91.766 | 1.0147 |  |
| 0.55 0.75 0.45 0.15 0.48 0.3 0.75 2 | 10 | 309.53/477.62 | 91.189 | 1.0285 | schematic: CLK->Z 309.5 ps > target 295.9 ps at typ |
| 0.65 0.75 0.45 0.15 0.48 0.3 0.75 2 | 10 | 293.75/450.13 | 91.999 | 1.0184 |  |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.75 2 | 10 | 283.38/431.92 | 92.849 | 1.0078 |  |
| 0.85 0.75 0.45 0.15 0.48 0.3 0.75 2 | 11 | 276.39/419.47 | 93.723 | 0.9969 |  |
| 0.65 0.75 0.55 0.15 0.48 0.3 0.75 2 | 10 | 295.92/454.07 | 92.447 | 1.0238 | schematic: CLK->Z 295.9 ps > target 295.9 ps at typ |
| 0.75 0.75 0.55 0.15 0.48 0.3 0.75 2 | 10 | 285.29/435.4 | 93.301 | 1.0145 |  |
| 0.65 0.75 0.3 0.2 0.48 0.3 0.75 2 | 10 | 300.14/462.08 | 92.402 | 1.0107 | schematic: CLK->Z 300.1 ps > target 295.9 ps at typ |
| 0.65 0.75 0.35 0.2 0.48 0.3 0.75 2 | 10 | 301.31/464.27 | 92.651 | 1.0163 | schematic: CLK->Z 301.3 ps > target 295.9 ps at typ |
| 0.65 0.75 0.35 0.25 0.48 0.3 0.75 2 | 10 | 312.2/484.03 | 93.854 | 1.0211 | schematic: CLK->Z 312.2 ps > target 295.9 ps at typ |
| 0.65 0.75 0.45 0.25 0.48 0.3 0.75 2 | 10 | 314.51/488.26 | 94.331 | 1.0275 | schematic: CLK->Z 314.5 ps > target 295.9 ps at typ |
| 0.75 0.75 0.45 0.25 0.48 0.3 0.75 2 | 10 | 300.51/462.98 | 95.086 | 1.0188 | schematic: CLK->Z 300.5 ps > target 295.9 ps at typ |
| 0.65 0.75 0.3 0.15 0.53 0.3 0.75 2 | 11 | 288.88/441.54 | 91.234 | 1.0019 |  |
| 0.65 0.75 0.35 0.15 0.53 0.3 0.75 2 | 11 | 290.04/443.74 | 91.483 | 1.0087 |  |
| 0.65 0.75 0.35 0.15 0.58 0.3 0.75 2 | 11 | 288.95/442.06 | 91.468 | 1.0076 |  |
| 0.65 0.75 0.45 0.15 0.58 0.3 0.75 2 | 11 | 291.19/446.21 | 91.94 | 1.0167 |  |
| 0.75 0.75 0.45 0.15 0.58 0.3 0.75 2 | 11 | 281.44/428.96 | 92.811 | 1.0057 |  |
| 0.65 0.75 0.3 0.15 0.48 0.3 0.8 2 | 10 | 286.06/437.23 | 91.678 | 1.0043 |  |
| 0.65 0.75 0.35 0.15 0.48 0.3 0.8 2 | 10 | 287.22/439.42 | 91.929 | 1.0108 |  |
| 0.65 0.75 0.35 0.15 0.48 0.3 0.85 2 | 10 | 283.68/434.07 | 92.334 | 1.0116 |  |
| 0.65 0.75 0.45 0.15 0.48 0.3 0.85 2 | 10 | 285.92/438.19 | 92.816 | 1.0201 |  |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.85 2 | 10 | 275.03/419.1 | 93.661 | 1.0098 |  |
| 0.65 0.75 0.3 0.15 0.48 0.35 0.7 2 | 10 | 300.08/459.02 | 91.437 | 1.0049 | schematic: CLK->Z 300.1 ps > target 295.9 ps at typ |
| 0.65 0.75 0.3 0.15 0.48 0.35 0.75 2 | 10 | 294.79/450.82 | 91.829 | 1.0057 |  |
| 0.65 0.75 0.35 0.15 0.48 0.35 0.75 2 | 10 | 295.96/453.02 | 92.078 | 1.0121 | schematic: CLK->Z 296.0 ps > target 295.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.35 2 | 10 | 415.71/645.72 | 93.312 | 1.0206 | schematic: CLK->Z 415.7 ps > target 295.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 | 10 | 335.08/512.76 | 93.379 | 1.016 | schematic: CLK->Z 335.1 ps > target 295.9 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.55 2 | 10 | 377.14/584.35 | 92.898 | 1.0391 | schematic: CLK->Z 377.1 ps > target 295.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 | 10 | 338.99/519.75 | 94.254 | 1.0244 | schematic: CLK->Z 339.0 ps > target 295.9 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.55 2 | 10 | 342.83/526.51 | 95.102 | 1.0295 | schematic: CLK->Z 342.8 ps > target 295.9 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.55 2 | 10 | 403.78/646.76 | 100.79 | 1.0376 | schematic: CLK->Z 403.8 ps > target 295.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.55 2 | 10 | 321.81/492.54 | 92.409 | 1.0085 | schematic: CLK->Z 321.8 ps > target 295.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.55 2 | 10 | 325.66/499.48 | 93.279 | 1.0196 | schematic: CLK->Z 325.7 ps > target 295.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.65 2 | 10 | 303.56/463.57 | 93.162 | 1.0105 | schematic: CLK->Z 303.6 ps > target 295.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 | 10 | 303.36/462.92 | 94.767 | 1.0191 | schematic: CLK->Z 303.4 ps > target 295.9 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.75 2 | 10 | 347.12/537.68 | 94.326 | 1.0418 | schematic: CLK->Z 347.1 ps > target 295.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 | 10 | 307.23/469.85 | 95.666 | 1.0276 | schematic: CLK->Z 307.2 ps > target 295.9 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.75 2 | 10 | 311.01/476.52 | 96.525 | 1.0327 | schematic: CLK->Z 311.0 ps > target 295.9 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.75 2 | 10 | 366.18/586.0 | 101.671 | 1.0394 | schematic: CLK->Z 366.2 ps > target 295.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.4 0.75 2 | 10 | 295.13/450.27 | 94.163 | 1.015 |  |
| 0.65 0.75 0.35 0.15 0.48 0.4 0.75 2 | 10 | 300.39/460.0 | 92.624 | 1.0141 | schematic: CLK->Z 300.4 ps > target 295.9 ps at typ |
| 0.75 0.75 0.35 0.15 0.48 0.4 0.75 2 | 10 | 289.21/440.52 | 93.466 | 1.0018 |  |
| 0.55 0.75 0.45 0.15 0.48 0.4 0.75 2 | 10 | 319.96/494.16 | 92.293 | 1.032 | schematic: CLK->Z 320.0 ps > target 295.9 ps at typ |
| 0.65 0.75 0.45 0.15 0.48 0.4 0.75 2 | 10 | 302.65/464.19 | 93.099 | 1.0223 | schematic: CLK->Z 302.7 ps > target 295.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 2 | 10 | 291.21/444.25 | 93.946 | 1.0122 |  |
| 0.85 0.75 0.45 0.15 0.48 0.4 0.75 2 | 11 | 283.42/430.52 | 94.819 | 1.0017 |  |
| 0.95 0.75 0.45 0.15 0.48 0.4 0.75 2 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.55 0.15 0.48 0.4 0.75 2 | 10 | 293.13/447.76 | 94.402 | 1.0187 |  |
| 0.55 0.75 0.65 0.15 0.48 0.4 0.75 2 | 10 | 325.05/503.33 | 93.175 | 1.0396 | schematic: CLK->Z 325.0 ps > target 295.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.75 2 | 10 | 295.02/451.15 | 94.841 | 1.0233 |  |
| 0.95 0.75 0.65 0.15 0.48 0.4 0.75 2 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.48 0.4 0.75 2 | 10 | 298.7/457.72 | 95.693 | 1.0301 | schematic: CLK->Z 298.7 ps > target 295.9 ps at typ |
| 0.75 0.75 0.45 0.25 0.48 0.4 0.75 2 | 10 | 308.78/476.2 | 96.207 | 1.0221 | schematic: CLK->Z 308.8 ps > target 295.9 ps at typ |
| 0.75 0.75 0.45 0.35 0.48 0.4 0.75 2 | 10 | 329.32/512.99 | 98.694 | 1.0287 | schematic: CLK->Z 329.3 ps > target 295.9 ps at typ |
| 0.75 0.75 0.65 0.35 0.48 0.4 0.75 2 | 10 | 333.35/520.31 | 99.607 | 1.0356 | schematic: CLK->Z 333.3 ps > target 295.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.58 0.4 0.75 2 | 11 | 289.12/441.05 | 93.895 | 1.0102 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.85 2 | 10 | 282.66/431.11 | 94.75 | 1.0138 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 2 | 10 | 292.21/447.1 | 97.24 | 1.0305 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.95 2 | 10 | 276.68/422.08 | 95.564 | 1.0153 |  |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.95 2 | 10 | 280.45/428.96 | 96.486 | 1.0265 |  |
| 0.75 0.75 0.45 0.15 0.48 0.5 0.75 2 | 10 | 298.96/456.44 | 95.024 | 1.016 | schematic: CLK->Z 299.0 ps > target 295.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.55 2 | 10 | 356.86/547.95 | 96.553 | 1.0309 | schematic: CLK->Z 356.9 ps > target 295.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.75 2 | 10 | 323.99/496.28 | 97.918 | 1.0334 | schematic: CLK->Z 324.0 ps > target 295.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.6 0.75 2 | 10 | 306.65/468.53 | 96.085 | 1.0192 | schematic: CLK->Z 306.7 ps > target 295.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.6 0.75 2 | 10 | 310.51/475.57 | 96.986 | 1.0298 | schematic: CLK->Z 310.5 ps > target 295.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.35 3 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input B on a Metal2 track (network too dense) |
| 0.65 0.75 0.3 0.15 0.48 0.3 0.45 3 | 12 | 313.11/481.54 | 92.378 | 1.0089 | schematic: CLK->Z 313.1 ps > target 295.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.5 3 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input B on a Metal2 track (network too dense) |
| 0.65 0.75 0.3 0.15 0.48 0.3 0.5 3 | 12 | 304.53/467.6 | 92.956 | 1.0099 | schematic: CLK->Z 304.5 ps > target 295.9 ps at typ |
| 0.65 0.75 0.35 0.15 0.48 0.3 0.5 3 | 12 | 305.72/469.84 | 93.206 | 1.016 | schematic: CLK->Z 305.7 ps > target 295.9 ps at typ |
| 0.65 0.75 0.45 0.15 0.48 0.3 0.5 3 | 12 | 308.0/474.07 | 93.683 | 1.0242 | schematic: CLK->Z 308.0 ps > target 295.9 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.5 3 | 12 | 295.91/453.07 | 94.528 | 1.0143 | schematic: CLK->Z 295.9 ps > target 295.9 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.3 0.5 3 | 12 | 299.75/460.04 | 95.424 | 1.0252 | schematic: CLK->Z 299.7 ps > target 295.9 ps at typ |
| 0.65 0.75 0.3 0.15 0.48 0.3 0.7 3 | 12 | 286.67/439.48 | 95.347 | 1.0134 |  |
| 0.65 0.75 0.3 0.15 0.48 0.3 0.75 3 | 12 | 284.67/436.49 | 95.955 | 1.0142 |  |
| 0.65 0.75 0.35 0.15 0.48 0.3 0.75 3 | 12 | 285.85/438.75 | 96.224 | 1.0204 |  |
| 0.65 0.75 0.45 0.15 0.48 0.3 0.75 3 | 12 | 288.1/442.97 | 96.737 | 1.0288 |  |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.75 3 | 12 | 274.18/418.85 | 97.564 | 1.0193 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 3 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input B on a Metal2 track (network too dense) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 3 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input B on a Metal2 track (network too dense) |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 3 | 12 | 284.94/435.77 | 99.135 | 1.0233 |  |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.75 3 | 12 | 288.75/442.77 | 100.088 | 1.0341 |  |
| 0.65 0.8 0.3 0.15 0.48 0.3 0.7 2 | 10 | 292.66/447.7 | 91.068 | 1.0024 |  |
| 0.65 0.8 0.3 0.15 0.48 0.3 0.75 2 | 10 | 287.42/439.58 | 91.462 | 1.0033 |  |
| 0.65 0.8 0.35 0.15 0.48 0.3 0.75 2 | 10 | 288.58/441.74 | 91.711 | 1.0098 |  |
| 0.65 0.85 0.35 0.15 0.48 0.3 0.75 2 | 10 | 285.96/437.98 | 91.896 | 1.0097 |  |
| 0.65 0.85 0.45 0.15 0.48 0.3 0.75 2 | 10 | 288.16/442.03 | 92.369 | 1.0181 |  |
| 0.75 0.85 0.45 0.15 0.48 0.3 0.75 2 | 10 | 277.57/423.48 | 93.22 | 1.0076 |  |
| 0.75 0.85 0.45 0.15 0.48 0.4 0.75 2 | 10 | 285.22/435.51 | 94.317 | 1.012 |  |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.45 0.15 0.48 0.4 0.75 2 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.48 0.4 0.75 2 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.55 0.3 0.15 0.48 0.3 0.7 2 | 11 | 311.89/476.21 | 90.171 | 1.0028 | schematic: CLK->Z 311.9 ps > target 269.71 ps at typ |
| 0.85 0.55 0.3 0.15 0.48 0.3 0.7 2 | 11 | 297.03/449.81 | 91.883 | 0.9723 | schematic: CLK->Z 297.0 ps > target 269.71 ps at typ |
| 0.85 0.55 0.3 0.15 0.48 0.3 0.9 2 | 11 | 279.42/422.64 | 93.461 | 0.9765 | schematic: CLK->Z 279.4 ps > target 269.71 ps at typ |
| 0.75 0.65 0.3 0.15 0.48 0.3 0.9 2 | 11 | 276.26/419.62 | 92.955 | 0.9917 | schematic: CLK->Z 276.3 ps > target 269.71 ps at typ |
| 0.85 0.65 0.3 0.15 0.48 0.3 0.9 2 | 11 | 269.24/407.12 | 93.814 | 0.9766 |  |
| 0.75 0.7 0.3 0.15 0.48 0.3 0.9 2 | 11 | 272.32/413.76 | 93.136 | 0.9917 | schematic: CLK->Z 272.3 ps > target 269.71 ps at typ |
| 0.65 0.75 0.3 0.15 0.48 0.3 0.7 1 | 9 | 375.68/574.1 | 86.658 | 0.9827 | schematic: CLK->Z 375.7 ps > target 269.71 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.7 1 | 9 | 365.28/555.11 | 88.43 | 0.948 | schematic: CLK->Z 365.3 ps > target 269.71 ps at typ |
| 0.75 0.75 0.3 0.15 0.48 0.3 0.9 1 | 9 | 324.47/492.85 | 88.143 | 0.9698 | schematic: CLK->Z 324.5 ps > target 269.71 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.9 1 | 9 | 320.2/484.89 | 89.033 | 0.9522 | schematic: CLK->Z 320.2 ps > target 269.71 ps at typ |
| 0.65 0.75 0.3 0.15 0.48 0.6 1.2 1 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.48 0.6 1.2 1 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.3 0.15 0.48 0.6 1.2 1 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.3 0.15 0.48 0.3 0.5 2 | 10 | 331.48/508.92 | 89.385 | 0.9985 | schematic: CLK->Z 331.5 ps > target 269.71 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.5 2 | 11 | 316.92/483.09 | 91.119 | 0.9673 | schematic: CLK->Z 316.9 ps > target 269.71 ps at typ |
| 0.65 0.75 0.3 0.15 0.28 0.3 0.7 2 | 10 | 310.58/475.11 | 91.787 | 1.0123 | schematic: CLK->Z 310.6 ps > target 269.71 ps at typ |
| 0.85 0.75 0.3 0.15 0.28 0.3 0.7 2 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input B on a Metal2 track (network too dense) |
| 0.45 0.75 0.3 0.15 0.48 0.3 0.7 2 | 10 | 334.18/519.04 | 89.342 | 1.029 | schematic: CLK->Z 334.2 ps > target 269.71 ps at typ |
| 0.65 0.75 0.3 0.15 0.48 0.3 0.7 2 | 10 | 295.57/451.92 | 90.884 | 1.0025 | schematic: CLK->Z 295.6 ps > target 269.71 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.7 2 | 11 | 279.35/423.21 | 92.597 | 0.9723 | schematic: CLK->Z 279.3 ps > target 269.71 ps at typ |
| 0.65 0.75 0.5 0.15 0.48 0.3 0.7 2 | 10 | 300.07/460.22 | 91.82 | 1.0204 | schematic: CLK->Z 300.1 ps > target 269.71 ps at typ |
| 0.85 0.75 0.5 0.15 0.48 0.3 0.7 2 | 11 | 282.93/429.94 | 93.554 | 1.0002 | schematic: CLK->Z 282.9 ps > target 269.71 ps at typ |
| 0.65 0.75 0.3 0.35 0.48 0.3 0.7 2 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.85 0.75 0.3 0.35 0.48 0.3 0.7 2 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.75 0.3 0.15 0.48 0.3 0.8 2 | 10 | 275.82/419.27 | 92.516 | 0.9898 | schematic: CLK->Z 275.8 ps > target 269.71 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.8 2 | 11 | 268.92/406.97 | 93.38 | 0.9745 |  |
| 0.75 0.75 0.3 0.15 0.48 0.3 0.85 2 | 10 | 272.03/413.46 | 92.916 | 0.9908 | schematic: CLK->Z 272.0 ps > target 269.71 ps at typ |
| 0.85 0.75 0.3 0.15 0.28 0.3 0.9 2 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: no room for the pin of input B on a Metal2 track (network too dense) |
| 0.75 0.75 0.3 0.15 0.38 0.3 0.9 2 | 10 | 272.46/414.27 | 93.497 | 0.9963 | schematic: CLK->Z 272.5 ps > target 269.71 ps at typ |
| 0.85 0.75 0.3 0.15 0.38 0.3 0.9 2 | 10 | 264.46/400.22 | 94.332 | 0.9822 |  |
| 0.75 0.75 0.3 0.15 0.43 0.3 0.9 2 | 10 | 270.37/411.01 | 93.381 | 0.9938 | schematic: CLK->Z 270.4 ps > target 269.71 ps at typ |
| 0.65 0.75 0.3 0.15 0.48 0.3 0.9 2 | 10 | 279.62/427.52 | 92.485 | 1.0059 | schematic: CLK->Z 279.6 ps > target 269.71 ps at typ |
| 0.75 0.75 0.3 0.15 0.48 0.3 0.9 2 | 10 | 268.86/408.66 | 93.318 | 0.9917 |  |
| 0.7 0.75 0.3 0.15 0.48 0.3 0.9 2 | 10 | 273.7/417.18 | 92.897 | 0.9989 | schematic: CLK->Z 273.7 ps > target 269.71 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.9 2 | 11 | 261.55/395.68 | 94.177 | 0.9766 |  |
| 0.8 0.75 0.3 0.15 0.48 0.3 0.9 2 | 11 | 264.86/401.59 | 93.745 | 0.9842 |  |
| 0.95 0.75 0.3 0.15 0.48 0.3 0.9 2 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.9 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.35 0.15 0.48 0.3 0.9 2 | 10 | 269.89/410.62 | 93.578 | 0.9999 | schematic: CLK->Z 269.9 ps > target 269.71 ps at typ |
| 0.75 0.75 0.4 0.15 0.48 0.3 0.9 2 | 10 | 270.89/412.5 | 93.829 | 1.006 | schematic: CLK->Z 270.9 ps > target 269.71 ps at typ |
| 0.85 0.75 0.4 0.15 0.48 0.3 0.9 2 | 11 | 263.39/399.19 | 94.694 | 0.9941 |  |
| 0.85 0.75 0.5 0.15 0.48 0.3 0.9 2 | 11 | 265.13/402.43 | 95.176 | 1.0044 |  |
| 0.75 0.75 0.3 0.2 0.48 0.3 0.9 2 | 10 | 276.67/423.15 | 94.375 | 1.0 | schematic: CLK->Z 276.7 ps > target 269.71 ps at typ |
| 0.75 0.75 0.3 0.25 0.48 0.3 0.9 2 | 10 | 285.24/438.55 | 95.493 | 1.0062 | schematic: CLK->Z 285.2 ps > target 269.71 ps at typ |
| 0.85 0.75 0.3 0.25 0.48 0.3 0.9 2 | 11 | 275.55/421.02 | 96.287 | 0.9938 | schematic: CLK->Z 275.6 ps > target 269.71 ps at typ |
| 0.85 0.75 0.3 0.35 0.48 0.3 0.9 2 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.75 0.3 0.15 0.53 0.3 0.9 2 | 11 | 267.75/406.94 | 93.291 | 0.9898 |  |
| 0.75 0.75 0.3 0.15 0.58 0.3 0.9 2 | 11 | 266.94/405.68 | 93.291 | 0.9882 |  |
| 0.85 0.75 0.3 0.15 0.58 0.3 0.9 2 | 11 | 260.02/393.3 | 94.164 | 0.9723 |  |
| 0.75 0.75 0.3 0.15 0.48 0.3 0.95 2 | 10 | 266.21/404.69 | 93.722 | 0.9925 |  |
| 0.75 0.75 0.3 0.15 0.48 0.3 1.0 2 | 10 | 264.0/401.41 | 94.128 | 0.9933 |  |
| 0.85 0.75 0.3 0.15 0.48 0.3 1.0 2 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.3 0.15 0.48 0.3 1.1 2 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.48 0.35 0.9 2 | 10 | 272.62/414.57 | 93.861 | 0.994 | schematic: CLK->Z 272.6 ps > target 269.71 ps at typ |
| 0.75 0.75 0.3 0.15 0.48 0.4 0.9 2 | 10 | 276.37/420.45 | 94.399 | 0.9962 | schematic: CLK->Z 276.4 ps > target 269.71 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.4 0.9 2 | 11 | 268.28/406.24 | 95.257 | 0.9818 |  |
| 0.65 0.75 0.3 0.15 0.48 0.5 0.7 2 | 10 | 313.45/480.09 | 93.065 | 1.011 | schematic: CLK->Z 313.5 ps > target 269.71 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.5 0.7 2 | 11 | 293.48/445.36 | 94.769 | 0.9832 | schematic: CLK->Z 293.5 ps > target 269.71 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.5 0.9 2 | 11 | 274.96/416.7 | 96.321 | 0.9863 | schematic: CLK->Z 275.0 ps > target 269.71 ps at typ |
| 0.65 0.75 0.3 0.15 0.48 0.3 0.45 3 | 12 | 313.11/481.54 | 92.378 | 1.0089 | schematic: CLK->Z 313.1 ps > target 269.71 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.45 3 | 12 | 294.06/448.28 | 94.084 | 0.9805 | schematic: CLK->Z 294.1 ps > target 269.71 ps at typ |
| 0.75 0.75 0.3 0.15 0.48 0.3 0.6 3 | 12 | 280.71/427.91 | 94.97 | 0.9984 | schematic: CLK->Z 280.7 ps > target 269.71 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.6 3 | 12 | 272.17/412.96 | 95.828 | 0.9843 | schematic: CLK->Z 272.2 ps > target 269.71 ps at typ |
| 0.65 0.75 0.3 0.15 0.48 0.3 0.7 3 | 12 | 286.67/439.48 | 95.347 | 1.0134 | schematic: CLK->Z 286.7 ps > target 269.71 ps at typ |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.7 3 | 12 | 264.39/400.76 | 97.024 | 0.9866 |  |
| 0.75 0.75 0.3 0.15 0.48 0.3 0.9 3 | 12 | 267.21/407.45 | 98.604 | 1.0038 |  |
| 0.85 0.75 0.3 0.15 0.48 0.3 0.9 3 | 12 | 256.96/389.63 | 99.45 | 0.9908 |  |
| 0.75 0.8 0.3 0.15 0.48 0.3 0.9 2 | 10 | 265.79/404.19 | 93.502 | 0.9916 |  |
| 0.75 0.85 0.3 0.15 0.48 0.3 0.9 2 | 10 | 263.04/400.23 | 93.687 | 0.9915 |  |
| 0.85 0.85 0.3 0.15 0.48 0.3 0.9 2 | 10 | 255.52/386.89 | 94.547 | 0.9765 |  |
| 0.65 0.95 0.3 0.15 0.48 0.3 0.7 2 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.95 0.3 0.15 0.48 0.3 0.7 2 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.95 0.3 0.15 0.48 0.3 0.9 2 |  |  |  |  | layout: dom_and4_2: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.9 um do not fit the row: their sum must be at most 1.835 um |
