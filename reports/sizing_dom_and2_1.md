# Sizing report: dom_and2_1

Targets (ps, at slew 0.0966 ns, load 0.0234 pF): CLK->Z {'typ': 171.4, 'slow': 254.5}, data->Z {'typ': 171.4, 'slow': 254.5}. Droop limit: domino/sim/bench.py DroopLimit.

Accepted: {"foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.33, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.8}, 8 sites.

- sch typ: CLK->Z 154.99 ps, data->Z 153.4 ps, E 56.478 fJ, X min 1.174 V, droop pass
- sch slow: CLK->Z 229.48 ps, data->Z 224.48 ps, E 45.036 fJ, X min 1.0509 V, droop pass
- pex typ: CLK->Z 168.13 ps, data->Z 165.95 ps, E 60.086 fJ, X min 1.1947 V, droop pass
- pex slow: CLK->Z 251.11 ps, data->Z 245.03 ps, E 47.878 fJ, X min 1.0759 V, droop pass

Points screened: 695; confirmed (layout, DRC, LVS, extraction): 4.

## Path

- grow invp_w+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.65, "stack_w": 0.75} schematic
- grow invp_w+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.95, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.65, "stack_w": 0.75} ok
- descend pre_w-0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.95, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75}  8
- descend invn_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75}  8
- descend invp_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75}  8
- descend invp_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.45, "stack_w": 0.75}  8
- descend pre_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.35, "stack_w": 0.75}  8
- descend invp_w-0.05 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.7, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.35, "stack_w": 0.75}  8
- descend pre_w-0.05 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.7, "keep_l": 0.28, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75}  8
- descend keep_l+0.05 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.7, "keep_l": 0.33, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75}  8
- descend stack_w-0.05 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.7, "keep_l": 0.33, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.7}  8
- confirm  {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.7, "keep_l": 0.33, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.7} pex 8
- grow invp_w+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.33, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.7} schematic
- grow keep_l+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.7} schematic
- grow foot_w+0.1 {"foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.7} schematic
- grow stack_w+0.1 {"foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.8} ok
- descend keep_l-0.2 {"foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.33, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.8}  8
- confirm  {"foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.33, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.8} accepted 8
- shrink all- {"foot_w": 0.75, "inv_nf": 5, "invn_w": 0.75, "invp_w": 1.0, "keep_l": 0.13, "keep_w": 0.25, "pre_w": 1.0, "stack_w": 0.75}
- grow keep_l+0.2 {"foot_w": 0.75, "inv_nf": 5, "invn_w": 0.75, "invp_w": 1.0, "keep_l": 0.33, "keep_w": 0.25, "pre_w": 1.0, "stack_w": 0.75} schematic
- grow invn_w-0.2 {"foot_w": 0.75, "inv_nf": 5, "invn_w": 0.55, "invp_w": 1.0, "keep_l": 0.33, "keep_w": 0.25, "pre_w": 1.0, "stack_w": 0.75} schematic
- grow invn_w-0.2 {"foot_w": 0.75, "inv_nf": 5, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.33, "keep_w": 0.25, "pre_w": 1.0, "stack_w": 0.75} schematic
- grow inv_nf-0.2 {"foot_w": 0.75, "inv_nf": 4, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.33, "keep_w": 0.25, "pre_w": 1.0, "stack_w": 0.75} schematic
- grow inv_nf-0.2 {"foot_w": 0.75, "inv_nf": 3, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.33, "keep_w": 0.25, "pre_w": 1.0, "stack_w": 0.75} schematic
- grow inv_nf-0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.33, "keep_w": 0.25, "pre_w": 1.0, "stack_w": 0.75} schematic
- grow keep_l+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.53, "keep_w": 0.25, "pre_w": 1.0, "stack_w": 0.75} schematic
- grow pre_w-0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.53, "keep_w": 0.25, "pre_w": 0.8, "stack_w": 0.75} schematic
- grow pre_w-0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.53, "keep_w": 0.25, "pre_w": 0.6, "stack_w": 0.75} schematic
- grow pre_w-0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.53, "keep_w": 0.25, "pre_w": 0.4, "stack_w": 0.75} ok
- descend keep_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.4, "stack_w": 0.75}  9
- descend invp_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.9, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.4, "stack_w": 0.75}  9
- descend invp_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.8, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.4, "stack_w": 0.75}  9
- descend pre_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.8, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75}  9
- descend invp_w-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.7, "keep_l": 0.53, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75}  9
- descend keep_l-0.1 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.7, "keep_l": 0.43, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75}  9
- descend invn_w-0.05 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.7, "keep_l": 0.43, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75}  9
- descend invp_w-0.05 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.65, "keep_l": 0.43, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75}  9
- confirm  {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.65, "keep_l": 0.43, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75} pex 9
- grow invp_w+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.43, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75} schematic
- grow invp_w+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.43, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75} schematic
- grow keep_l+0.2 {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.63, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75} schematic
- confirm  {"foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.63, "keep_w": 0.15, "pre_w": 0.3, "stack_w": 0.75} pex 9

## Every screened point

point = stack_w foot_w pre_w keep_w keep_l invn_w invp_w inv_nf; margin = the screen margin.

| point | sites | CLK->Z typ/slow ps | E fJ | X min V | rejected by |
|---|---|---|---|---|---|
| 0.75 0.55 1.0 0.25 0.33 0.35 1.0 2 | 9 | 194.68/295.66 | 61.234 | 1.0695 | schematic: CLK->Z 194.7 ps > target 171.4 ps at typ |
| 0.75 0.55 0.4 0.25 0.53 0.35 1.0 2 | 9 | 183.55/275.38 | 58.66 | 1.063 | schematic: CLK->Z 183.5 ps > target 171.4 ps at typ |
| 0.75 0.55 0.6 0.25 0.53 0.35 1.0 2 | 9 | 186.12/280.03 | 59.584 | 1.0683 | schematic: CLK->Z 186.1 ps > target 171.4 ps at typ |
| 0.75 0.55 0.8 0.25 0.53 0.35 1.0 2 | 9 | 188.61/284.51 | 60.453 | 1.0714 | schematic: CLK->Z 188.6 ps > target 171.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.53 0.35 1.0 2 | 9 | 191.06/288.89 | 61.294 | 1.0734 | schematic: CLK->Z 191.1 ps > target 171.4 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.55 2 | 8 | 207.05/310.63 | 55.166 | 1.0625 | schematic: CLK->Z 207.0 ps > target 171.4 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.75 2 | 8 | 192.45/287.72 | 56.716 | 1.0647 | schematic: CLK->Z 192.4 ps > target 171.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.28 0.4 0.95 2 | 8 | 183.67/273.92 | 57.441 | 1.0619 | schematic: CLK->Z 183.7 ps > target 171.4 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.95 2 | 8 | 186.21/278.47 | 58.337 | 1.0665 | schematic: CLK->Z 186.2 ps > target 171.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.33 0.35 1.0 3 | 10 | 202.15/309.39 | 67.268 | 1.0738 | schematic: CLK->Z 202.2 ps > target 171.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.33 0.35 1.0 4 | 11 | 215.0/331.25 | 73.284 | 1.0759 | schematic: CLK->Z 215.0 ps > target 171.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.33 0.35 1.0 5 | 12 | 229.71/355.82 | 79.339 | 1.0771 | schematic: CLK->Z 229.7 ps > target 171.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.33 0.55 1.0 5 | 12 | 252.87/392.76 | 84.75 | 1.0779 | schematic: CLK->Z 252.9 ps > target 171.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.75 1.0 5 | 11 | 329.14/517.56 | 96.836 | 1.0762 | schematic: CLK->Z 329.1 ps > target 171.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.33 0.75 1.0 5 | 12 | 276.23/429.97 | 90.389 | 1.0784 | schematic: CLK->Z 276.2 ps > target 171.4 ps at typ |
| 0.75 0.65 0.35 0.15 0.28 0.3 0.75 2 | 8 | 174.7/259.27 | 54.659 | 1.0537 | schematic: CLK->Z 174.7 ps > target 171.4 ps at typ |
| 0.75 0.65 0.45 0.15 0.28 0.3 0.75 2 | 8 | 175.94/261.48 | 55.12 | 1.0575 | schematic: CLK->Z 175.9 ps > target 171.4 ps at typ |
| 0.75 0.65 0.45 0.15 0.28 0.3 0.85 2 | 8 | 172.23/255.87 | 55.925 | 1.0587 | schematic: CLK->Z 172.2 ps > target 171.4 ps at typ |
| 0.75 0.65 0.45 0.15 0.28 0.3 0.95 2 | 8 | 169.82/252.34 | 56.738 | 1.0597 |  |
| 0.75 0.65 0.3 0.15 0.43 0.35 0.7 2 | 9 | 176.24/261.88 | 54.331 | 1.0543 | schematic: CLK->Z 176.2 ps > target 171.4 ps at typ |
| 0.75 0.65 0.3 0.15 0.53 0.35 0.7 2 | 9 | 175.62/261.01 | 54.368 | 1.0557 | schematic: CLK->Z 175.6 ps > target 171.4 ps at typ |
| 0.75 0.65 0.3 0.15 0.53 0.35 0.8 2 | 9 | 170.97/253.82 | 55.173 | 1.0565 |  |
| 0.75 0.65 0.4 0.15 0.53 0.35 0.8 2 | 9 | 172.23/256.11 | 55.652 | 1.0626 | schematic: CLK->Z 172.2 ps > target 171.4 ps at typ |
| 0.75 0.65 0.4 0.15 0.53 0.35 0.9 2 | 9 | 169.15/251.47 | 56.468 | 1.0633 |  |
| 0.75 0.65 0.4 0.15 0.53 0.35 1.0 2 | 9 | 167.14/248.55 | 57.286 | 1.064 |  |
| 0.75 0.65 0.4 0.25 0.53 0.35 1.0 2 | 9 | 174.8/261.75 | 59.032 | 1.0628 | schematic: CLK->Z 174.8 ps > target 171.4 ps at typ |
| 0.75 0.65 0.45 0.15 0.28 0.4 0.95 2 | 8 | 174.84/260.36 | 57.797 | 1.0618 | schematic: CLK->Z 174.8 ps > target 171.4 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.65 2 | 9 | 173.63/258.14 | 53.593 | 1.0523 | schematic: CLK->Z 173.6 ps > target 171.4 ps at typ |
| 0.75 0.7 0.3 0.15 0.28 0.3 0.7 2 | 8 | 173.31/257.25 | 54.21 | 1.0503 | schematic: CLK->Z 173.3 ps > target 171.4 ps at typ |
| 0.75 0.7 0.35 0.15 0.28 0.3 0.7 2 | 8 | 173.93/258.35 | 54.448 | 1.053 | schematic: CLK->Z 173.9 ps > target 171.4 ps at typ |
| 0.75 0.7 0.3 0.15 0.33 0.3 0.7 2 | 9 | 171.93/255.26 | 54.073 | 1.0512 | schematic: CLK->Z 171.9 ps > target 171.4 ps at typ |
| 0.7 0.7 0.3 0.15 0.33 0.3 0.7 2 | 8 | 173.51/258.33 | 53.834 | 1.0533 | schematic: CLK->Z 173.5 ps > target 171.4 ps at typ |
| 0.75 0.7 0.3 0.15 0.43 0.3 0.7 2 | 9 | 170.53/253.24 | 53.993 | 1.0529 |  |
| 0.75 0.7 0.35 0.15 0.28 0.3 0.75 2 | 8 | 171.39/254.41 | 54.842 | 1.0536 |  |
| 0.75 0.7 0.3 0.15 0.43 0.35 0.7 2 | 9 | 173.08/257.28 | 54.525 | 1.0542 | schematic: CLK->Z 173.1 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.3 0.65 1 | 8 | 214.36/321.76 | 49.623 | 1.0392 | schematic: CLK->Z 214.4 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.7 1 | 7 | 208.94/312.6 | 50.118 | 1.0374 | schematic: CLK->Z 208.9 ps > target 171.4 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.7 1 | 7 | 209.55/313.64 | 50.336 | 1.0399 | schematic: CLK->Z 209.5 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.33 0.3 0.7 1 | 7 | 207.6/310.77 | 49.93 | 1.0379 | schematic: CLK->Z 207.6 ps > target 171.4 ps at typ |
| 0.7 0.75 0.3 0.15 0.33 0.3 0.7 1 | 7 | 208.39/312.5 | 49.683 | 1.0404 | schematic: CLK->Z 208.4 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.3 0.7 1 | 8 | 206.41/309.16 | 49.789 | 1.0399 | schematic: CLK->Z 206.4 ps > target 171.4 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.75 1 | 7 | 202.71/302.88 | 50.488 | 1.0406 | schematic: CLK->Z 202.7 ps > target 171.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.75 1 | 7 | 203.9/304.93 | 50.916 | 1.0444 | schematic: CLK->Z 203.9 ps > target 171.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.85 1 | 7 | 192.93/287.82 | 51.25 | 1.0457 | schematic: CLK->Z 192.9 ps > target 171.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.95 1 | 7 | 184.6/274.95 | 51.609 | 1.0469 | schematic: CLK->Z 184.6 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.35 0.7 1 | 8 | 207.98/311.62 | 50.075 | 1.0415 | schematic: CLK->Z 208.0 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.35 0.7 1 | 8 | 207.71/311.32 | 50.082 | 1.0437 | schematic: CLK->Z 207.7 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.35 0.8 1 | 8 | 195.01/291.36 | 50.449 | 1.0449 | schematic: CLK->Z 195.0 ps > target 171.4 ps at typ |
| 0.75 0.75 0.4 0.15 0.53 0.35 0.8 1 | 8 | 196.21/293.46 | 50.888 | 1.0513 | schematic: CLK->Z 196.2 ps > target 171.4 ps at typ |
| 0.75 0.75 0.4 0.15 0.53 0.35 0.9 1 | 8 | 186.67/278.63 | 51.278 | 1.0524 | schematic: CLK->Z 186.7 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.0 1 | 7 | 196.77/296.85 | 56.003 | 1.06 | schematic: CLK->Z 196.8 ps > target 171.4 ps at typ |
| 0.75 0.75 0.4 0.15 0.53 0.35 1.0 1 | 8 | 179.33/267.3 | 51.678 | 1.0534 | schematic: CLK->Z 179.3 ps > target 171.4 ps at typ |
| 0.75 0.75 0.4 0.25 0.53 0.35 1.0 1 | 8 | 188.1/281.68 | 53.542 | 1.0528 | schematic: CLK->Z 188.1 ps > target 171.4 ps at typ |
| 0.75 0.75 0.6 0.25 0.53 0.35 1.0 1 | 8 | 190.47/285.77 | 54.404 | 1.0589 | schematic: CLK->Z 190.5 ps > target 171.4 ps at typ |
| 0.75 0.75 0.8 0.25 0.53 0.35 1.0 1 | 8 | 192.77/289.75 | 55.239 | 1.0631 | schematic: CLK->Z 192.8 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.53 0.35 1.0 1 | 8 | 195.05/293.67 | 56.088 | 1.0665 | schematic: CLK->Z 195.1 ps > target 171.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 1 | 7 | 245.55/371.21 | 51.823 | 1.05 | schematic: CLK->Z 245.5 ps > target 171.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 1 | 7 | 209.47/313.95 | 52.345 | 1.0524 | schematic: CLK->Z 209.5 ps > target 171.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.95 1 | 7 | 187.58/279.59 | 52.191 | 1.0492 | schematic: CLK->Z 187.6 ps > target 171.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 1 | 7 | 189.93/283.59 | 53.039 | 1.0545 | schematic: CLK->Z 189.9 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.28 0.6 1.2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.35 0.15 0.28 0.6 1.2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.28 0.6 1.2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.33 0.6 1.2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.33 0.6 1.2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.43 0.6 1.2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.33 0.7 1.2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.43 0.7 1.2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.53 0.7 1.2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.4 0.15 0.53 0.7 1.2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.4 0.25 0.53 0.7 1.2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.6 0.25 0.53 0.7 1.2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.8 0.25 0.53 0.7 1.2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.53 0.7 1.2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.1 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.28 0.8 1.2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.43 0.3 0.6 2 | 9 | 174.78/260.41 | 53.387 | 1.0516 | schematic: CLK->Z 174.8 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.65 2 | 8 | 173.57/258.05 | 54.005 | 1.0496 | schematic: CLK->Z 173.6 ps > target 171.4 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.65 2 | 8 | 174.18/259.12 | 54.241 | 1.0522 | schematic: CLK->Z 174.2 ps > target 171.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.65 2 | 8 | 175.37/261.22 | 54.696 | 1.056 | schematic: CLK->Z 175.4 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.33 0.3 0.65 2 | 8 | 172.25/256.15 | 53.866 | 1.0504 | schematic: CLK->Z 172.2 ps > target 171.4 ps at typ |
| 0.7 0.75 0.3 0.15 0.33 0.3 0.65 2 | 8 | 173.8/259.18 | 53.628 | 1.0526 | schematic: CLK->Z 173.8 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.38 0.3 0.65 2 | 9 | 171.43/254.99 | 53.803 | 1.0513 | schematic: CLK->Z 171.4 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.3 0.65 2 | 9 | 170.92/254.27 | 53.784 | 1.0522 |  |
| 0.7 0.75 0.3 0.15 0.43 0.3 0.65 2 | 9 | 172.33/257.07 | 53.54 | 1.0544 | schematic: CLK->Z 172.3 ps > target 171.4 ps at typ |
| 0.8 0.75 0.3 0.15 0.43 0.3 0.65 2 | 9 | 169.82/252.02 | 54.031 | 1.0499 |  |
| 0.75 0.75 0.35 0.15 0.43 0.3 0.65 2 | 9 | 171.53/255.36 | 54.021 | 1.0555 | schematic: CLK->Z 171.5 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.2 0.43 0.3 0.65 2 | 9 | 174.84/261.08 | 54.619 | 1.052 | schematic: CLK->Z 174.8 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.48 0.3 0.65 2 | 9 | 170.61/253.84 | 53.796 | 1.053 |  |
| 0.75 0.75 0.3 0.15 0.23 0.3 0.7 2 | 8 | 172.68/256.32 | 54.664 | 1.0496 | schematic: CLK->Z 172.7 ps > target 171.4 ps at typ |
| 0.75 0.75 0.35 0.15 0.23 0.3 0.7 2 | 8 | 173.28/257.39 | 54.903 | 1.0519 | schematic: CLK->Z 173.3 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.7 2 | 8 | 170.43/253.1 | 54.393 | 1.0502 |  |
| 0.7 0.75 0.3 0.15 0.28 0.3 0.7 2 | 8 | 172.17/256.45 | 54.161 | 1.0523 | schematic: CLK->Z 172.2 ps > target 171.4 ps at typ |
| 0.8 0.75 0.3 0.15 0.28 0.3 0.7 2 | 8 | 169.04/250.41 | 54.629 | 1.0481 |  |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.7 2 | 8 | 171.03/254.18 | 54.632 | 1.0529 |  |
| 0.7 0.75 0.35 0.15 0.28 0.3 0.7 2 | 8 | 172.81/257.58 | 54.399 | 1.0548 | schematic: CLK->Z 172.8 ps > target 171.4 ps at typ |
| 0.8 0.75 0.35 0.15 0.28 0.3 0.7 2 | 8 | 169.62/251.43 | 54.868 | 1.0509 |  |
| 0.75 0.75 0.4 0.15 0.28 0.3 0.7 2 | 8 | 171.63/255.23 | 54.864 | 1.0549 | schematic: CLK->Z 171.6 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.2 0.28 0.3 0.7 2 | 8 | 174.22/260.36 | 55.134 | 1.0505 | schematic: CLK->Z 174.2 ps > target 171.4 ps at typ |
| 0.75 0.75 0.35 0.2 0.28 0.3 0.7 2 | 8 | 174.83/261.44 | 55.373 | 1.0528 | schematic: CLK->Z 174.8 ps > target 171.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.33 0.3 0.7 2 | 8 | 172.78/258.27 | 53.789 | 1.0554 | schematic: CLK->Z 172.8 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.33 0.3 0.7 2 | 8 | 169.12/251.22 | 54.26 | 1.0511 |  |
| 0.7 0.75 0.3 0.15 0.33 0.3 0.7 2 | 8 | 170.74/254.36 | 54.022 | 1.0532 |  |
| 0.8 0.75 0.3 0.15 0.33 0.3 0.7 2 | 9 | 167.83/248.69 | 54.501 | 1.0489 |  |
| 0.75 0.75 0.35 0.15 0.33 0.3 0.7 2 | 8 | 169.72/252.29 | 54.499 | 1.054 |  |
| 0.7 0.75 0.35 0.15 0.33 0.3 0.7 2 | 8 | 171.38/255.5 | 54.26 | 1.0559 | schematic: CLK->Z 255.5 ps > target 254.5 ps at slow |
| 0.75 0.75 0.3 0.2 0.33 0.3 0.7 2 | 8 | 172.93/258.22 | 55.034 | 1.0511 | schematic: CLK->Z 172.9 ps > target 171.4 ps at typ |
| 0.7 0.75 0.3 0.2 0.33 0.3 0.7 2 | 8 | 174.81/261.88 | 54.805 | 1.0532 | schematic: CLK->Z 174.8 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.38 0.3 0.7 2 | 9 | 168.3/250.06 | 54.2 | 1.0519 |  |
| 0.7 0.75 0.3 0.15 0.38 0.3 0.7 2 | 9 | 169.84/253.06 | 53.959 | 1.0541 |  |
| 0.75 0.75 0.3 0.15 0.43 0.3 0.7 2 | 9 | 167.79/249.33 | 54.185 | 1.0528 |  |
| 0.7 0.75 0.3 0.15 0.43 0.3 0.7 2 | 9 | 169.27/252.24 | 53.941 | 1.055 |  |
| 0.8 0.75 0.3 0.15 0.43 0.3 0.7 2 | 9 | 166.64/246.99 | 54.431 | 1.0505 |  |
| 0.75 0.75 0.35 0.15 0.43 0.3 0.7 2 | 9 | 168.4/250.42 | 54.424 | 1.0561 |  |
| 0.75 0.75 0.3 0.2 0.43 0.3 0.7 2 | 9 | 171.61/255.99 | 55.011 | 1.0526 | schematic: CLK->Z 171.6 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.48 0.3 0.7 2 | 9 | 167.47/248.89 | 54.199 | 1.0535 |  |
| 0.75 0.75 0.35 0.15 0.18 0.3 0.75 2 | 8 | 175.17/259.53 | 55.877 | 1.052 | schematic: CLK->Z 175.2 ps > target 171.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.18 0.3 0.75 2 | 8 | 176.37/261.63 | 56.342 | 1.0547 | schematic: CLK->Z 176.4 ps > target 171.4 ps at typ |
| 0.75 0.75 0.35 0.15 0.23 0.3 0.75 2 | 8 | 170.71/253.38 | 55.29 | 1.0525 |  |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.75 2 | 8 | 167.86/249.12 | 54.785 | 1.0508 |  |
| 0.65 0.75 0.35 0.15 0.28 0.3 0.75 2 | 8 | 172.64/258.08 | 54.568 | 1.0573 | schematic: CLK->Z 172.6 ps > target 171.4 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.75 2 | 8 | 168.47/250.2 | 55.026 | 1.0535 |  |
| 0.7 0.75 0.35 0.15 0.28 0.3 0.75 2 | 8 | 170.32/253.71 | 54.794 | 1.0554 |  |
| 0.85 0.75 0.35 0.15 0.28 0.3 0.75 2 | 8 | 165.85/245.05 | 55.502 | 1.0497 |  |
| 0.8 0.75 0.35 0.15 0.28 0.3 0.75 2 | 8 | 167.01/247.35 | 55.262 | 1.0516 |  |
| 0.75 0.75 0.4 0.15 0.28 0.3 0.75 2 | 8 | 169.07/251.25 | 55.261 | 1.0556 |  |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.75 2 | 8 | 173.97/260.42 | 55.029 | 1.0605 | schematic: CLK->Z 174.0 ps > target 171.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.75 2 | 8 | 169.66/252.28 | 55.489 | 1.0573 |  |
| 0.85 0.75 0.45 0.15 0.28 0.3 0.75 2 | 8 | 166.93/246.96 | 55.968 | 1.0541 |  |
| 0.75 0.75 0.55 0.15 0.28 0.3 0.75 2 | 8 | 170.82/254.32 | 55.932 | 1.06 |  |
| 0.75 0.75 0.35 0.2 0.28 0.3 0.75 2 | 8 | 172.2/257.35 | 55.76 | 1.0534 | schematic: CLK->Z 172.2 ps > target 171.4 ps at typ |
| 0.75 0.75 0.35 0.25 0.28 0.3 0.75 2 | 8 | 176.82/265.59 | 56.626 | 1.0537 | schematic: CLK->Z 176.8 ps > target 171.4 ps at typ |
| 0.75 0.75 0.45 0.25 0.28 0.3 0.75 2 | 8 | 178.01/267.72 | 57.093 | 1.0564 | schematic: CLK->Z 178.0 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.33 0.3 0.75 2 | 8 | 166.57/247.24 | 54.657 | 1.0517 |  |
| 0.7 0.75 0.3 0.15 0.33 0.3 0.75 2 | 8 | 168.25/250.5 | 54.42 | 1.0538 |  |
| 0.75 0.75 0.35 0.15 0.33 0.3 0.75 2 | 8 | 167.17/248.32 | 54.898 | 1.0546 |  |
| 0.75 0.75 0.35 0.15 0.38 0.3 0.75 2 | 9 | 166.37/247.16 | 54.841 | 1.0557 |  |
| 0.75 0.75 0.45 0.15 0.38 0.3 0.75 2 | 9 | 167.54/249.26 | 55.305 | 1.06 |  |
| 0.75 0.75 0.3 0.15 0.43 0.3 0.75 2 | 9 | 165.25/245.35 | 54.587 | 1.0533 |  |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.8 2 | 8 | 166.4/247.0 | 55.424 | 1.0541 |  |
| 0.75 0.75 0.45 0.15 0.18 0.3 0.85 2 | 8 | 172.47/255.78 | 57.117 | 1.0558 | schematic: CLK->Z 172.5 ps > target 171.4 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.85 2 | 8 | 164.7/244.44 | 55.824 | 1.0547 |  |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.85 2 | 8 | 170.47/255.14 | 55.838 | 1.0616 | schematic: CLK->Z 255.1 ps > target 254.5 ps at slow |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.85 2 | 8 | 165.88/246.52 | 56.296 | 1.0585 |  |
| 0.85 0.75 0.45 0.15 0.28 0.3 0.85 2 | 8 | 162.92/240.83 | 56.772 | 1.0553 |  |
| 0.75 0.75 0.55 0.15 0.28 0.3 0.85 2 | 8 | 167.02/248.55 | 56.745 | 1.0612 |  |
| 0.75 0.75 0.45 0.25 0.28 0.3 0.85 2 | 8 | 174.0/261.6 | 57.872 | 1.0575 | schematic: CLK->Z 174.0 ps > target 171.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.3 0.85 2 | 9 | 163.78/243.49 | 56.123 | 1.0611 |  |
| 0.75 0.75 0.45 0.15 0.18 0.3 0.95 2 | 8 | 169.93/252.08 | 57.909 | 1.0568 |  |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.95 2 | 8 | 162.21/240.77 | 56.63 | 1.0557 |  |
| 0.65 0.75 0.45 0.15 0.28 0.3 0.95 2 | 8 | 168.25/251.95 | 56.655 | 1.0627 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.95 2 | 8 | 163.38/242.84 | 57.109 | 1.0596 |  |
| 0.85 0.75 0.45 0.15 0.28 0.3 0.95 2 | 8 | 160.23/236.78 | 57.583 | 1.0565 |  |
| 0.75 0.75 0.55 0.15 0.28 0.3 0.95 2 | 8 | 164.53/244.86 | 57.565 | 1.0623 |  |
| 0.75 0.75 0.45 0.25 0.28 0.3 0.95 2 | 8 | 171.34/257.68 | 58.666 | 1.0584 | schematic: CLK->Z 257.7 ps > target 254.5 ps at slow |
| 0.75 0.75 0.45 0.15 0.38 0.3 0.95 2 | 9 | 161.29/239.79 | 56.944 | 1.0621 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 1.05 2 | 8 | 161.8/240.61 | 57.927 | 1.0606 |  |
| 0.75 0.75 0.3 0.15 0.43 0.35 0.6 2 | 9 | 177.39/264.52 | 53.927 | 1.053 | schematic: CLK->Z 177.4 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.35 0.6 2 | 9 | 176.89/263.82 | 53.96 | 1.0545 | schematic: CLK->Z 176.9 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.35 0.65 2 | 9 | 173.48/258.29 | 54.32 | 1.0536 | schematic: CLK->Z 173.5 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.28 0.35 0.7 2 | 8 | 173.02/257.21 | 54.939 | 1.0516 | schematic: CLK->Z 173.0 ps > target 171.4 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.35 0.7 2 | 8 | 173.63/258.29 | 55.178 | 1.0543 | schematic: CLK->Z 173.6 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.33 0.35 0.7 2 | 8 | 171.68/255.26 | 54.8 | 1.0525 | schematic: CLK->Z 171.7 ps > target 171.4 ps at typ |
| 0.7 0.75 0.3 0.15 0.33 0.35 0.7 2 | 8 | 173.41/258.59 | 54.563 | 1.0546 | schematic: CLK->Z 173.4 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.38 0.35 0.7 2 | 9 | 170.84/254.04 | 54.736 | 1.0533 |  |
| 0.65 0.75 0.3 0.15 0.43 0.35 0.7 2 | 9 | 173.89/260.22 | 54.231 | 1.0584 | schematic: CLK->Z 173.9 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.35 0.7 2 | 9 | 170.3/253.27 | 54.718 | 1.0541 |  |
| 0.7 0.75 0.3 0.15 0.43 0.35 0.7 2 | 9 | 171.89/256.38 | 54.473 | 1.0563 | schematic: CLK->Z 171.9 ps > target 171.4 ps at typ |
| 0.85 0.75 0.3 0.15 0.43 0.35 0.7 2 | 9 | 168.05/248.75 | 55.213 | 1.0497 |  |
| 0.8 0.75 0.3 0.15 0.43 0.35 0.7 2 | 9 | 169.04/250.77 | 54.965 | 1.0519 |  |
| 0.75 0.75 0.35 0.15 0.43 0.35 0.7 2 | 9 | 170.91/254.37 | 54.957 | 1.0573 |  |
| 0.75 0.75 0.4 0.15 0.43 0.35 0.7 2 | 9 | 171.51/255.44 | 55.19 | 1.0598 | schematic: CLK->Z 171.5 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.2 0.43 0.35 0.7 2 | 9 | 174.15/260.02 | 55.546 | 1.0539 | schematic: CLK->Z 174.1 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.25 0.43 0.35 0.7 2 | 9 | 178.27/267.07 | 56.414 | 1.054 | schematic: CLK->Z 178.3 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.48 0.35 0.7 2 | 9 | 169.97/252.81 | 54.729 | 1.0548 |  |
| 0.65 0.75 0.3 0.15 0.53 0.35 0.7 2 | 9 | 173.18/259.22 | 54.265 | 1.0598 | schematic: CLK->Z 173.2 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.35 0.7 2 | 9 | 169.78/252.55 | 54.761 | 1.0555 |  |
| 0.85 0.75 0.3 0.15 0.53 0.35 0.7 2 | 9 | 167.65/248.2 | 55.263 | 1.051 |  |
| 0.75 0.75 0.4 0.15 0.53 0.35 0.7 2 | 9 | 170.99/254.73 | 55.234 | 1.0615 | schematic: CLK->Z 254.7 ps > target 254.5 ps at slow |
| 0.75 0.75 0.3 0.25 0.53 0.35 0.7 2 | 9 | 177.67/265.88 | 56.543 | 1.0554 | schematic: CLK->Z 177.7 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.35 0.7 2 | 9 | 169.68/252.45 | 54.868 | 1.0566 |  |
| 0.75 0.75 0.35 0.15 0.28 0.35 0.75 2 | 8 | 171.03/254.24 | 55.569 | 1.0548 |  |
| 0.75 0.75 0.3 0.15 0.43 0.35 0.75 2 | 9 | 167.7/249.23 | 55.118 | 1.0546 |  |
| 0.75 0.75 1.0 0.25 0.33 0.35 0.8 2 | 8 | 183.08/276.76 | 60.285 | 1.0677 | schematic: CLK->Z 183.1 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.35 0.8 2 | 9 | 165.6/245.97 | 55.519 | 1.0551 |  |
| 0.75 0.75 0.4 0.15 0.43 0.35 0.8 2 | 9 | 166.8/248.12 | 56.0 | 1.0608 |  |
| 0.65 0.75 0.3 0.15 0.53 0.35 0.8 2 | 9 | 168.74/252.34 | 55.073 | 1.0606 |  |
| 0.75 0.75 0.3 0.15 0.53 0.35 0.8 2 | 9 | 165.06/245.21 | 55.569 | 1.0563 |  |
| 0.85 0.75 0.3 0.15 0.53 0.35 0.8 2 | 9 | 162.72/240.5 | 56.069 | 1.0518 |  |
| 0.65 0.75 0.4 0.15 0.53 0.35 0.8 2 | 9 | 170.08/254.75 | 55.551 | 1.0657 | schematic: CLK->Z 254.8 ps > target 254.5 ps at slow |
| 0.75 0.75 0.4 0.15 0.53 0.35 0.8 2 | 9 | 166.26/247.38 | 56.05 | 1.0624 |  |
| 0.85 0.75 0.4 0.15 0.53 0.35 0.8 2 | 9 | 163.83/242.5 | 56.553 | 1.059 |  |
| 0.75 0.75 0.5 0.15 0.53 0.35 0.8 2 | 9 | 167.42/249.46 | 56.506 | 1.0661 |  |
| 0.75 0.75 0.3 0.25 0.53 0.35 0.8 2 | 9 | 172.63/258.05 | 57.326 | 1.0562 | schematic: CLK->Z 172.6 ps > target 171.4 ps at typ |
| 0.75 0.75 0.4 0.25 0.53 0.35 0.8 2 | 9 | 173.84/260.23 | 57.809 | 1.0612 | schematic: CLK->Z 173.8 ps > target 171.4 ps at typ |
| 0.75 0.75 0.6 0.25 0.53 0.35 0.8 2 | 9 | 176.17/264.37 | 58.709 | 1.0666 | schematic: CLK->Z 176.2 ps > target 171.4 ps at typ |
| 0.75 0.75 0.8 0.25 0.53 0.35 0.8 2 | 9 | 178.42/268.36 | 59.562 | 1.07 | schematic: CLK->Z 178.4 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.53 0.35 0.8 2 | 9 | 180.63/272.27 | 60.396 | 1.0722 | schematic: CLK->Z 180.6 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.35 0.8 2 | 9 | 164.93/245.06 | 55.679 | 1.0573 |  |
| 0.75 0.75 0.4 0.15 0.63 0.35 0.8 2 | 9 | 166.14/247.24 | 56.161 | 1.0636 |  |
| 0.75 0.75 0.4 0.15 0.43 0.35 0.9 2 | 9 | 163.65/243.36 | 56.813 | 1.0617 |  |
| 0.75 0.75 0.3 0.15 0.53 0.35 0.9 2 | 9 | 161.9/240.42 | 56.378 | 1.057 |  |
| 0.65 0.75 0.4 0.15 0.53 0.35 0.9 2 | 9 | 167.18/250.43 | 56.371 | 1.0664 |  |
| 0.75 0.75 0.4 0.15 0.53 0.35 0.9 2 | 9 | 163.09/242.58 | 56.868 | 1.0632 |  |
| 0.85 0.75 0.4 0.15 0.53 0.35 0.9 2 | 9 | 160.47/237.35 | 57.37 | 1.0598 |  |
| 0.75 0.75 0.5 0.15 0.53 0.35 0.9 2 | 9 | 164.26/244.66 | 57.331 | 1.0668 |  |
| 0.75 0.75 0.4 0.25 0.53 0.35 0.9 2 | 9 | 170.45/255.09 | 58.609 | 1.062 | schematic: CLK->Z 255.1 ps > target 254.5 ps at slow |
| 0.75 0.75 0.4 0.15 0.63 0.35 0.9 2 | 9 | 162.94/242.41 | 56.982 | 1.0643 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 2 | 8 | 200.2/304.92 | 64.544 | 1.0633 | schematic: CLK->Z 200.2 ps > target 171.4 ps at typ |
| 0.75 0.75 0.4 0.25 0.33 0.35 1.0 2 | 8 | 170.65/256.35 | 59.264 | 1.0593 | schematic: CLK->Z 256.4 ps > target 254.5 ps at slow |
| 0.75 0.75 0.6 0.25 0.33 0.35 1.0 2 | 8 | 172.95/260.47 | 60.194 | 1.064 | schematic: CLK->Z 173.0 ps > target 171.4 ps at typ |
| 0.75 0.75 0.8 0.25 0.33 0.35 1.0 2 | 8 | 175.21/264.46 | 61.068 | 1.067 | schematic: CLK->Z 175.2 ps > target 171.4 ps at typ |
| 0.55 0.75 1.0 0.25 0.33 0.35 1.0 2 | 8 | 195.21/301.94 | 61.141 | 1.0731 | schematic: CLK->Z 195.2 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.0 2 | 8 | 177.42/268.37 | 61.914 | 1.0693 | schematic: CLK->Z 177.4 ps > target 171.4 ps at typ |
| 0.95 0.75 1.0 0.25 0.33 0.35 1.0 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.33 0.35 1.0 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.45 0.33 0.35 1.0 2 | 8 | 197.33/304.21 | 65.674 | 1.0667 | schematic: CLK->Z 197.3 ps > target 171.4 ps at typ |
| 0.75 0.75 0.4 0.15 0.43 0.35 1.0 2 | 9 | 161.58/240.34 | 57.629 | 1.0625 |  |
| 0.75 0.75 0.4 0.25 0.43 0.35 1.0 2 | 9 | 168.88/253.13 | 59.265 | 1.0611 |  |
| 0.75 0.75 0.3 0.15 0.53 0.35 1.0 2 | 9 | 159.82/237.35 | 57.189 | 1.0577 |  |
| 0.65 0.75 0.4 0.15 0.53 0.35 1.0 2 | 9 | 165.37/247.82 | 57.19 | 1.067 |  |
| 0.75 0.75 0.4 0.15 0.53 0.35 1.0 2 | 9 | 161.01/239.52 | 57.686 | 1.0638 |  |
| 0.85 0.75 0.4 0.15 0.53 0.35 1.0 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.15 0.53 0.35 1.0 2 | 9 | 162.16/241.59 | 58.157 | 1.0675 |  |
| 0.75 0.75 0.3 0.25 0.53 0.35 1.0 2 | 9 | 166.98/249.61 | 58.915 | 1.0576 |  |
| 0.55 0.75 0.4 0.25 0.53 0.35 1.0 2 | 9 | 181.74/277.39 | 58.506 | 1.0686 | schematic: CLK->Z 181.7 ps > target 171.4 ps at typ |
| 0.65 0.75 0.4 0.25 0.53 0.35 1.0 2 | 9 | 173.51/261.94 | 58.948 | 1.0657 | schematic: CLK->Z 173.5 ps > target 171.4 ps at typ |
| 0.75 0.75 0.4 0.25 0.53 0.35 1.0 2 | 9 | 168.17/251.78 | 59.414 | 1.0627 |  |
| 0.85 0.75 0.4 0.25 0.53 0.35 1.0 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.75 0.4 0.25 0.53 0.35 1.0 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.53 0.35 1.0 2 | 9 | 169.34/253.86 | 59.888 | 1.0658 |  |
| 0.55 0.75 0.6 0.25 0.53 0.35 1.0 2 | 9 | 184.67/282.66 | 59.425 | 1.0725 | schematic: CLK->Z 184.7 ps > target 171.4 ps at typ |
| 0.75 0.75 0.6 0.25 0.53 0.35 1.0 2 | 9 | 170.48/255.89 | 60.341 | 1.0681 | schematic: CLK->Z 255.9 ps > target 254.5 ps at slow |
| 0.95 0.75 0.6 0.25 0.53 0.35 1.0 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.55 0.75 0.8 0.25 0.53 0.35 1.0 2 | 9 | 187.51/287.74 | 60.291 | 1.0747 | schematic: CLK->Z 187.5 ps > target 171.4 ps at typ |
| 0.75 0.75 0.8 0.25 0.53 0.35 1.0 2 | 9 | 172.7/259.84 | 61.211 | 1.0712 | schematic: CLK->Z 172.7 ps > target 171.4 ps at typ |
| 0.95 0.75 0.8 0.25 0.53 0.35 1.0 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.55 0.75 1.0 0.25 0.53 0.35 1.0 2 | 9 | 190.31/292.72 | 61.135 | 1.0761 | schematic: CLK->Z 190.3 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.53 0.35 1.0 2 | 9 | 174.89/263.7 | 62.051 | 1.0733 | schematic: CLK->Z 174.9 ps > target 171.4 ps at typ |
| 0.95 0.75 1.0 0.25 0.53 0.35 1.0 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.53 0.35 1.0 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.4 0.35 0.53 0.35 1.0 2 | 9 | 175.89/264.81 | 61.206 | 1.0623 | schematic: CLK->Z 175.9 ps > target 171.4 ps at typ |
| 0.75 0.75 0.4 0.45 0.53 0.35 1.0 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.45 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.75 0.6 0.45 0.53 0.35 1.0 2 | 9 | 186.45/283.04 | 63.997 | 1.0666 | schematic: CLK->Z 186.4 ps > target 171.4 ps at typ |
| 0.75 0.75 0.8 0.45 0.53 0.35 1.0 2 | 9 | 188.75/287.16 | 64.881 | 1.0693 | schematic: CLK->Z 188.7 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.45 0.53 0.35 1.0 2 | 9 | 191.01/291.19 | 65.735 | 1.0713 | schematic: CLK->Z 191.0 ps > target 171.4 ps at typ |
| 0.75 0.75 0.4 0.15 0.63 0.35 1.0 2 | 9 | 160.85/239.31 | 57.801 | 1.0649 |  |
| 0.75 0.75 0.4 0.25 0.63 0.35 1.0 2 | 9 | 168.04/251.41 | 59.644 | 1.064 |  |
| 0.75 0.75 0.4 0.15 0.53 0.35 1.1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.4 0.25 0.53 0.35 1.1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.2 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.4 0.25 0.53 0.35 1.2 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.6 0.25 0.53 0.35 1.2 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.8 0.25 0.53 0.35 1.2 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.53 0.35 1.2 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.35 2 | 8 | 229.3/349.68 | 54.554 | 1.0595 | schematic: CLK->Z 229.3 ps > target 171.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 | 8 | 189.63/283.87 | 55.036 | 1.0574 | schematic: CLK->Z 189.6 ps > target 171.4 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.55 2 | 8 | 203.91/309.97 | 54.995 | 1.0676 | schematic: CLK->Z 203.9 ps > target 171.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 | 8 | 191.96/287.96 | 55.894 | 1.0622 | schematic: CLK->Z 192.0 ps > target 171.4 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.55 2 | 8 | 194.26/291.96 | 56.727 | 1.0657 | schematic: CLK->Z 194.3 ps > target 171.4 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.55 2 | 8 | 213.48/327.01 | 59.727 | 1.0599 | schematic: CLK->Z 213.5 ps > target 171.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.55 2 | 9 | 188.69/283.3 | 55.608 | 1.0676 | schematic: CLK->Z 188.7 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.4 0.7 2 | 9 | 172.78/257.19 | 55.245 | 1.0553 | schematic: CLK->Z 172.8 ps > target 171.4 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.75 2 | 8 | 173.55/258.25 | 56.106 | 1.056 | schematic: CLK->Z 173.6 ps > target 171.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 | 8 | 174.74/260.36 | 56.57 | 1.0597 | schematic: CLK->Z 174.7 ps > target 171.4 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.75 2 | 8 | 190.19/288.56 | 56.56 | 1.0695 | schematic: CLK->Z 190.2 ps > target 171.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 | 8 | 177.04/264.42 | 57.447 | 1.0644 | schematic: CLK->Z 177.0 ps > target 171.4 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.75 2 | 8 | 179.3/268.37 | 58.291 | 1.0677 | schematic: CLK->Z 179.3 ps > target 171.4 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.75 2 | 8 | 196.65/300.25 | 61.046 | 1.0616 | schematic: CLK->Z 196.6 ps > target 171.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.75 2 | 9 | 173.88/259.86 | 57.232 | 1.0693 | schematic: CLK->Z 173.9 ps > target 171.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.85 2 | 8 | 170.8/254.35 | 57.365 | 1.0607 |  |
| 0.75 0.75 0.45 0.15 0.18 0.4 0.95 2 | 8 | 175.02/260.23 | 59.011 | 1.0588 | schematic: CLK->Z 175.0 ps > target 171.4 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.95 2 | 8 | 167.0/248.36 | 57.689 | 1.0578 |  |
| 0.55 0.75 0.45 0.15 0.28 0.4 0.95 2 | 8 | 181.93/275.65 | 57.298 | 1.0674 | schematic: CLK->Z 181.9 ps > target 171.4 ps at typ |
| 0.65 0.75 0.45 0.15 0.28 0.4 0.95 2 | 8 | 173.56/260.43 | 57.716 | 1.0646 | schematic: CLK->Z 173.6 ps > target 171.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.95 2 | 8 | 168.17/250.46 | 58.169 | 1.0616 |  |
| 0.85 0.75 0.45 0.15 0.28 0.4 0.95 2 | 8 | 164.63/243.76 | 58.642 | 1.0587 |  |
| 0.95 0.75 0.45 0.15 0.28 0.4 0.95 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.55 0.15 0.28 0.4 0.95 2 | 8 | 169.32/252.49 | 58.627 | 1.0643 |  |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.95 2 | 8 | 184.84/280.84 | 58.194 | 1.0709 | schematic: CLK->Z 184.8 ps > target 171.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 2 | 8 | 170.45/254.49 | 59.068 | 1.0663 |  |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.95 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.95 2 | 8 | 172.66/258.39 | 59.926 | 1.0693 | schematic: CLK->Z 172.7 ps > target 171.4 ps at typ |
| 0.75 0.75 0.45 0.25 0.28 0.4 0.95 2 | 8 | 176.32/265.77 | 59.745 | 1.0603 | schematic: CLK->Z 176.3 ps > target 171.4 ps at typ |
| 0.75 0.75 0.45 0.35 0.28 0.4 0.95 2 | 8 | 186.74/284.63 | 61.632 | 1.0603 | schematic: CLK->Z 186.7 ps > target 171.4 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.95 2 | 8 | 189.12/288.9 | 62.551 | 1.0631 | schematic: CLK->Z 189.1 ps > target 171.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.4 0.95 2 | 9 | 165.95/247.18 | 57.985 | 1.064 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.95 2 | 9 | 165.03/245.84 | 57.988 | 1.0656 |  |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.95 2 | 9 | 167.28/249.87 | 58.884 | 1.0706 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 1.05 2 | 8 | 166.47/248.04 | 58.978 | 1.0624 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 1.15 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.4 1.15 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.43 0.45 0.7 2 | 9 | 175.25/261.09 | 55.766 | 1.0564 | schematic: CLK->Z 175.2 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.45 0.7 2 | 9 | 174.66/260.25 | 55.799 | 1.0575 | schematic: CLK->Z 174.7 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.45 0.8 2 | 9 | 169.77/252.65 | 56.597 | 1.0582 |  |
| 0.75 0.75 0.4 0.15 0.53 0.45 0.8 2 | 9 | 170.98/254.85 | 57.077 | 1.0641 | schematic: CLK->Z 254.8 ps > target 254.5 ps at slow |
| 0.75 0.75 0.4 0.15 0.53 0.45 0.9 2 | 9 | 167.68/249.85 | 57.886 | 1.0647 |  |
| 0.75 0.75 0.4 0.15 0.53 0.45 1.0 2 | 9 | 165.49/246.61 | 58.697 | 1.0652 |  |
| 0.75 0.75 0.4 0.25 0.53 0.45 1.0 2 | 9 | 172.74/259.1 | 60.428 | 1.0641 | schematic: CLK->Z 172.7 ps > target 171.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.5 0.95 2 | 8 | 172.89/257.98 | 59.212 | 1.0633 | schematic: CLK->Z 172.9 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.5 1.2 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.33 0.55 1.0 2 | 8 | 186.97/283.86 | 64.018 | 1.0717 | schematic: CLK->Z 187.0 ps > target 171.4 ps at typ |
| 0.75 0.75 0.4 0.25 0.53 0.55 1.0 2 | 9 | 177.27/266.35 | 61.431 | 1.0653 | schematic: CLK->Z 177.3 ps > target 171.4 ps at typ |
| 0.75 0.75 0.6 0.25 0.53 0.55 1.0 2 | 9 | 179.58/270.51 | 62.36 | 1.0704 | schematic: CLK->Z 179.6 ps > target 171.4 ps at typ |
| 0.75 0.75 0.8 0.25 0.53 0.55 1.0 2 | 9 | 181.81/274.49 | 63.235 | 1.0731 | schematic: CLK->Z 181.8 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.53 0.55 1.0 2 | 9 | 183.99/278.37 | 64.081 | 1.0748 | schematic: CLK->Z 184.0 ps > target 171.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.55 2 | 8 | 202.75/305.18 | 58.052 | 1.0663 | schematic: CLK->Z 202.7 ps > target 171.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.75 2 | 8 | 187.0/280.31 | 59.562 | 1.0678 | schematic: CLK->Z 187.0 ps > target 171.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.6 0.95 2 | 8 | 177.58/265.45 | 60.245 | 1.0648 | schematic: CLK->Z 177.6 ps > target 171.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.95 2 | 8 | 179.87/269.52 | 61.15 | 1.0691 | schematic: CLK->Z 179.9 ps > target 171.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.35 3 | 9 | 197.9/299.84 | 56.297 | 1.0632 | schematic: CLK->Z 197.9 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.45 3 | 9 | 180.2/269.67 | 55.866 | 1.0539 | schematic: CLK->Z 180.2 ps > target 171.4 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.45 3 | 9 | 180.81/270.76 | 56.104 | 1.0565 | schematic: CLK->Z 180.8 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.33 0.3 0.45 3 | 10 | 178.74/267.5 | 55.711 | 1.0547 | schematic: CLK->Z 178.7 ps > target 171.4 ps at typ |
| 0.7 0.75 0.3 0.15 0.33 0.3 0.45 3 | 10 | 180.71/271.23 | 55.473 | 1.0568 | schematic: CLK->Z 180.7 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.3 0.45 3 | 10 | 177.22/265.28 | 55.608 | 1.0562 | schematic: CLK->Z 177.2 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.3 0.45 3 | 10 | 176.61/264.41 | 55.637 | 1.0574 | schematic: CLK->Z 176.6 ps > target 171.4 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.5 3 | 9 | 176.53/263.76 | 56.68 | 1.0572 | schematic: CLK->Z 176.5 ps > target 171.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.5 3 | 9 | 177.72/265.89 | 57.144 | 1.0609 | schematic: CLK->Z 177.7 ps > target 171.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.5 3 | 9 | 180.03/269.98 | 58.022 | 1.0654 | schematic: CLK->Z 180.0 ps > target 171.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.55 3 | 9 | 174.51/260.73 | 57.734 | 1.0615 | schematic: CLK->Z 174.5 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.3 0.55 3 | 10 | 169.17/252.28 | 56.832 | 1.0584 |  |
| 0.75 0.75 0.4 0.15 0.53 0.3 0.55 3 | 10 | 170.38/254.48 | 57.315 | 1.0643 |  |
| 0.75 0.75 0.4 0.15 0.53 0.3 0.6 3 | 10 | 167.98/250.68 | 57.921 | 1.0647 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.65 3 | 9 | 170.34/254.19 | 58.931 | 1.0628 |  |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.65 3 | 9 | 172.61/258.24 | 59.834 | 1.0673 | schematic: CLK->Z 172.6 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.3 0.65 3 | 10 | 183.1/277.76 | 62.808 | 1.0705 | schematic: CLK->Z 183.1 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.3 0.65 3 | 10 | 165.65/246.64 | 57.992 | 1.0583 |  |
| 0.75 0.75 0.4 0.15 0.53 0.3 0.65 3 | 10 | 166.21/247.89 | 58.529 | 1.0651 |  |
| 0.75 0.75 0.4 0.25 0.53 0.3 0.65 3 | 10 | 173.55/260.55 | 60.264 | 1.064 | schematic: CLK->Z 173.6 ps > target 171.4 ps at typ |
| 0.75 0.75 0.6 0.25 0.53 0.3 0.65 3 | 10 | 175.87/264.71 | 61.189 | 1.0692 | schematic: CLK->Z 175.9 ps > target 171.4 ps at typ |
| 0.75 0.75 0.8 0.25 0.53 0.3 0.65 3 | 10 | 178.1/268.69 | 62.059 | 1.0721 | schematic: CLK->Z 178.1 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.53 0.3 0.65 3 | 10 | 180.29/272.58 | 62.901 | 1.074 | schematic: CLK->Z 180.3 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.28 0.3 0.7 3 | 9 | 167.27/249.05 | 58.8 | 1.0568 |  |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.7 3 | 9 | 167.87/250.14 | 59.049 | 1.0595 |  |
| 0.75 0.75 0.3 0.15 0.33 0.3 0.7 3 | 10 | 165.86/246.93 | 58.669 | 1.0575 |  |
| 0.7 0.75 0.3 0.15 0.33 0.3 0.7 3 | 10 | 168.29/251.45 | 58.434 | 1.0595 |  |
| 0.75 0.75 0.3 0.15 0.43 0.3 0.7 3 | 10 | 164.35/244.67 | 58.594 | 1.0587 |  |
| 0.75 0.75 0.35 0.15 0.28 0.3 0.75 3 | 9 | 166.97/248.83 | 59.651 | 1.06 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.75 3 | 9 | 168.14/250.93 | 60.14 | 1.0638 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.85 3 | 9 | 167.2/249.73 | 61.355 | 1.0647 |  |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.95 3 | 9 | 167.1/249.89 | 62.574 | 1.0656 |  |
| 0.75 0.75 0.3 0.15 0.43 0.35 0.7 3 | 10 | 167.7/249.99 | 59.36 | 1.0598 |  |
| 0.75 0.75 0.3 0.15 0.53 0.35 0.7 3 | 10 | 167.01/248.95 | 59.399 | 1.0605 |  |
| 0.75 0.75 1.0 0.25 0.33 0.35 0.8 3 | 10 | 183.43/278.8 | 65.44 | 1.0725 | schematic: CLK->Z 183.4 ps > target 171.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.35 0.8 3 | 10 | 165.38/246.57 | 60.607 | 1.0611 |  |
| 0.75 0.75 0.4 0.15 0.53 0.35 0.8 3 | 10 | 166.58/248.77 | 61.105 | 1.0669 |  |
| 0.75 0.75 0.4 0.15 0.53 0.35 0.9 3 | 10 | 165.96/248.05 | 62.317 | 1.0674 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 3 | 9 | 207.32/318.63 | 70.691 | 1.0678 | schematic: CLK->Z 207.3 ps > target 171.4 ps at typ |
| 0.75 0.75 0.8 0.25 0.33 0.35 1.0 3 | 10 | 180.6/274.57 | 67.04 | 1.0719 | schematic: CLK->Z 180.6 ps > target 171.4 ps at typ |
| 0.55 0.75 1.0 0.25 0.33 0.35 1.0 3 | 10 | 205.92/321.26 | 67.218 | 1.0763 | schematic: CLK->Z 205.9 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.0 3 | 10 | 182.74/278.4 | 67.921 | 1.0737 | schematic: CLK->Z 182.7 ps > target 171.4 ps at typ |
| 0.95 0.75 1.0 0.25 0.33 0.35 1.0 3 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.33 0.35 1.0 3 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.45 0.33 0.35 1.0 3 | 10 | 202.74/315.01 | 71.668 | 1.0711 | schematic: CLK->Z 202.7 ps > target 171.4 ps at typ |
| 0.75 0.75 0.4 0.15 0.53 0.35 1.0 3 | 10 | 166.04/248.46 | 63.531 | 1.0679 |  |
| 0.75 0.75 0.4 0.25 0.53 0.35 1.0 3 | 10 | 173.01/260.68 | 65.24 | 1.067 | schematic: CLK->Z 173.0 ps > target 171.4 ps at typ |
| 0.75 0.75 0.6 0.25 0.53 0.35 1.0 3 | 10 | 175.27/264.78 | 66.217 | 1.0721 | schematic: CLK->Z 175.3 ps > target 171.4 ps at typ |
| 0.75 0.75 0.8 0.25 0.53 0.35 1.0 3 | 10 | 177.44/268.68 | 67.131 | 1.0746 | schematic: CLK->Z 177.4 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.53 0.35 1.0 3 | 10 | 179.56/272.47 | 68.007 | 1.076 | schematic: CLK->Z 179.6 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.2 3 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 3 | 9 | 184.17/276.56 | 60.206 | 1.0683 | schematic: CLK->Z 184.2 ps > target 171.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 3 | 9 | 177.25/265.86 | 62.612 | 1.07 | schematic: CLK->Z 177.2 ps > target 171.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.95 3 | 9 | 173.6/260.21 | 64.105 | 1.0671 | schematic: CLK->Z 173.6 ps > target 171.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 3 | 9 | 175.83/264.22 | 65.054 | 1.0713 | schematic: CLK->Z 175.8 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.45 1.2 3 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.33 0.55 1.0 3 | 10 | 195.88/299.53 | 70.993 | 1.0753 | schematic: CLK->Z 195.9 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.3 0.75 4 | 11 | 186.35/284.3 | 68.726 | 1.0741 | schematic: CLK->Z 186.3 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 0.8 4 | 11 | 190.95/291.88 | 70.581 | 1.075 | schematic: CLK->Z 190.9 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 4 | 10 | 220.19/340.77 | 76.945 | 1.071 | schematic: CLK->Z 220.2 ps > target 171.4 ps at typ |
| 0.75 0.75 0.8 0.25 0.33 0.35 1.0 4 | 11 | 191.31/292.85 | 72.98 | 1.0744 | schematic: CLK->Z 191.3 ps > target 171.4 ps at typ |
| 0.55 0.75 1.0 0.25 0.33 0.35 1.0 4 | 11 | 221.66/348.08 | 73.298 | 1.0777 | schematic: CLK->Z 221.7 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.0 4 | 11 | 193.42/296.61 | 73.893 | 1.0758 | schematic: CLK->Z 193.4 ps > target 171.4 ps at typ |
| 0.95 0.75 1.0 0.25 0.33 0.35 1.0 4 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.33 0.35 1.0 4 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.45 0.33 0.35 1.0 4 | 11 | 214.21/334.96 | 77.737 | 1.0738 | schematic: CLK->Z 214.2 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.53 0.35 1.0 4 | 11 | 189.64/289.54 | 73.904 | 1.0773 | schematic: CLK->Z 189.6 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.2 4 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.33 0.45 1.2 4 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.33 0.55 1.0 4 | 11 | 210.11/323.25 | 78.009 | 1.077 | schematic: CLK->Z 210.1 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.7 1.2 4 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 4 | 10 | 260.75/405.3 | 86.459 | 1.0745 | schematic: CLK->Z 260.7 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.75 1.0 4 | 11 | 226.87/349.94 | 82.228 | 1.0777 | schematic: CLK->Z 226.9 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.2 4 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.33 0.95 1.2 4 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.33 0.3 0.8 5 | 12 | 195.81/300.46 | 74.437 | 1.076 | schematic: CLK->Z 195.8 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 0.8 5 | 12 | 201.04/308.83 | 75.723 | 1.0764 | schematic: CLK->Z 201.0 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 5 | 11 | 235.08/365.7 | 83.299 | 1.0732 | schematic: CLK->Z 235.1 ps > target 171.4 ps at typ |
| 0.75 0.75 0.8 0.25 0.33 0.35 1.0 5 | 12 | 203.89/313.8 | 78.943 | 1.0759 | schematic: CLK->Z 203.9 ps > target 171.4 ps at typ |
| 0.55 0.75 1.0 0.25 0.33 0.35 1.0 5 | 12 | 239.03/377.18 | 79.444 | 1.0784 | schematic: CLK->Z 239.0 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.0 5 | 12 | 205.97/317.54 | 79.881 | 1.0771 | schematic: CLK->Z 206.0 ps > target 171.4 ps at typ |
| 0.95 0.75 1.0 0.25 0.33 0.35 1.0 5 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.33 0.35 1.0 5 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.45 0.33 0.35 1.0 5 | 12 | 227.8/358.0 | 83.888 | 1.0754 | schematic: CLK->Z 227.8 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.53 0.35 1.0 5 | 12 | 201.62/309.39 | 79.805 | 1.078 | schematic: CLK->Z 201.6 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.2 5 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.33 0.55 0.8 5 | 12 | 221.99/342.22 | 80.928 | 1.0775 | schematic: CLK->Z 222.0 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 5 | 11 | 259.57/404.5 | 89.328 | 1.0749 | schematic: CLK->Z 259.6 ps > target 171.4 ps at typ |
| 0.75 0.75 0.8 0.25 0.33 0.55 1.0 5 | 12 | 224.05/345.85 | 84.227 | 1.077 | schematic: CLK->Z 224.0 ps > target 171.4 ps at typ |
| 0.55 0.75 1.0 0.25 0.33 0.55 1.0 5 | 12 | 265.36/419.37 | 85.017 | 1.0788 | schematic: CLK->Z 265.4 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.55 1.0 5 | 12 | 226.16/349.65 | 85.147 | 1.0779 | schematic: CLK->Z 226.2 ps > target 171.4 ps at typ |
| 0.95 0.75 1.0 0.25 0.33 0.55 1.0 5 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.33 0.55 1.0 5 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.45 0.33 0.55 1.0 5 | 12 | 250.18/394.06 | 89.522 | 1.0767 | schematic: CLK->Z 250.2 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.53 0.55 1.0 5 | 12 | 220.95/340.0 | 84.905 | 1.0784 | schematic: CLK->Z 220.9 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.55 1.2 5 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.75 0.8 5 | 11 | 280.7/437.1 | 91.112 | 1.0756 | schematic: CLK->Z 280.7 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.75 0.8 5 | 12 | 243.03/375.69 | 86.275 | 1.0781 | schematic: CLK->Z 243.0 ps > target 171.4 ps at typ |
| 0.75 0.75 0.8 0.25 0.13 0.75 1.0 5 | 11 | 282.25/439.91 | 94.739 | 1.075 | schematic: CLK->Z 282.3 ps > target 171.4 ps at typ |
| 0.55 0.75 1.0 0.25 0.13 0.75 1.0 5 | 11 | 364.64/583.59 | 99.125 | 1.0778 | schematic: CLK->Z 364.6 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 | 11 | 284.57/444.03 | 95.633 | 1.0761 | schematic: CLK->Z 284.6 ps > target 171.4 ps at typ |
| 0.95 0.75 1.0 0.25 0.13 0.75 1.0 5 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.75 1.0 5 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.45 0.13 0.75 1.0 5 | 11 | 398.09/671.53 | 113.038 | 1.0743 | schematic: CLK->Z 398.1 ps > target 171.4 ps at typ |
| 0.75 0.75 0.8 0.25 0.33 0.75 1.0 5 | 12 | 244.36/378.08 | 89.741 | 1.0776 | schematic: CLK->Z 244.4 ps > target 171.4 ps at typ |
| 0.55 0.75 1.0 0.25 0.33 0.75 1.0 5 | 12 | 291.99/461.94 | 90.859 | 1.0791 | schematic: CLK->Z 292.0 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.75 1.0 5 | 12 | 246.52/381.96 | 90.613 | 1.0784 | schematic: CLK->Z 246.5 ps > target 171.4 ps at typ |
| 0.95 0.75 1.0 0.25 0.33 0.75 1.0 5 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.33 0.75 1.0 5 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.45 0.33 0.75 1.0 5 | 12 | 272.92/430.66 | 95.416 | 1.0775 | schematic: CLK->Z 272.9 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.53 0.75 1.0 5 | 12 | 240.4/370.74 | 90.197 | 1.0787 | schematic: CLK->Z 240.4 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.2 5 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.33 0.75 1.2 5 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.0 5 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.33 0.95 1.0 5 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.33 0.3 0.85 6 | 13 | 207.84/320.6 | 80.591 | 1.0772 | schematic: CLK->Z 207.8 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.0 6 | 13 | 219.31/339.56 | 85.934 | 1.0778 | schematic: CLK->Z 219.3 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.45 0.85 6 | 13 | 225.99/349.48 | 85.327 | 1.0779 | schematic: CLK->Z 226.0 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.55 1.0 6 | 13 | 243.03/377.15 | 92.486 | 1.0784 | schematic: CLK->Z 243.0 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.6 0.85 6 | 12 | 281.78/439.8 | 95.113 | 1.076 | schematic: CLK->Z 281.8 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.6 0.85 6 | 13 | 244.25/378.47 | 90.215 | 1.0783 | schematic: CLK->Z 244.3 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 6 | 12 | 309.42/484.09 | 105.307 | 1.0772 | schematic: CLK->Z 309.4 ps > target 171.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.75 1.0 6 | 13 | 266.99/415.05 | 99.365 | 1.0787 | schematic: CLK->Z 267.0 ps > target 171.4 ps at typ |
| 0.95 0.75 1.2 0.45 0.28 0.95 1.2 6 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.8 0.3 0.15 0.43 0.3 0.65 2 | 9 | 168.49/250.87 | 53.976 | 1.0521 |  |
| 0.75 0.8 0.3 0.15 0.28 0.3 0.7 2 | 8 | 167.85/249.47 | 54.577 | 1.0501 |  |
| 0.75 0.8 0.35 0.15 0.28 0.3 0.7 2 | 8 | 168.45/250.52 | 54.817 | 1.0528 |  |
| 0.75 0.8 0.3 0.15 0.33 0.3 0.7 2 | 8 | 166.61/247.67 | 54.447 | 1.0509 |  |
| 0.7 0.8 0.3 0.15 0.33 0.3 0.7 2 | 8 | 168.26/250.88 | 54.211 | 1.0531 |  |
| 0.75 0.8 0.3 0.15 0.43 0.3 0.7 2 | 9 | 165.36/245.9 | 54.376 | 1.0527 |  |
| 0.75 0.8 0.35 0.15 0.28 0.3 0.75 2 | 8 | 165.88/246.51 | 55.212 | 1.0534 |  |
| 0.75 0.8 0.3 0.15 0.43 0.35 0.7 2 | 9 | 167.81/249.77 | 54.911 | 1.054 |  |
| 0.75 0.85 0.35 0.15 0.28 0.3 0.75 2 | 8 | 163.56/243.25 | 55.399 | 1.0533 |  |
| 0.75 0.85 0.45 0.15 0.28 0.3 0.75 2 | 8 | 164.71/245.26 | 55.864 | 1.0571 |  |
| 0.75 0.85 0.45 0.15 0.28 0.3 0.85 2 | 8 | 160.87/239.37 | 56.673 | 1.0583 |  |
| 0.75 0.85 0.45 0.15 0.28 0.3 0.95 2 | 8 | 158.31/235.58 | 57.488 | 1.0594 |  |
| 0.75 0.85 0.3 0.15 0.43 0.35 0.7 2 | 9 | 165.59/246.66 | 55.104 | 1.0539 |  |
| 0.75 0.85 0.3 0.15 0.53 0.35 0.7 2 | 9 | 165.14/246.04 | 55.152 | 1.0552 |  |
| 0.75 0.85 0.3 0.15 0.53 0.35 0.8 2 | 9 | 160.36/238.57 | 55.962 | 1.0561 |  |
| 0.75 0.85 0.4 0.15 0.53 0.35 0.8 2 | 9 | 161.52/240.66 | 56.446 | 1.0622 |  |
| 0.75 0.85 0.4 0.15 0.53 0.35 0.9 2 | 9 | 158.29/235.75 | 57.266 | 1.063 |  |
| 0.75 0.85 0.4 0.15 0.53 0.35 1.0 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.4 0.25 0.53 0.35 1.0 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.45 0.15 0.28 0.4 0.95 2 | 8 | 162.93/242.9 | 58.55 | 1.0615 |  |
| 0.75 0.95 1.0 0.25 0.33 0.35 1.0 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.4 0.25 0.53 0.35 1.0 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.6 0.25 0.53 0.35 1.0 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.8 0.25 0.53 0.35 1.0 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.53 0.35 1.0 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.55 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.75 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.45 0.15 0.28 0.4 0.95 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.95 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.33 0.35 1.0 3 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.33 0.35 1.0 4 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.33 0.35 1.0 5 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.33 0.55 1.0 5 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.75 1.0 5 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.33 0.75 1.0 5 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.2 0.45 0.28 0.95 1.2 5 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.2 0.45 0.28 0.75 1.2 6 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.2 0.45 0.28 0.95 1.0 6 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.2 0.25 0.28 0.95 1.2 6 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.0 0.45 0.28 0.95 1.2 6 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.2 0.45 0.28 0.95 1.2 6 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.2 0.45 0.28 0.95 1.2 6 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.3 0.15 0.43 0.3 0.65 2 | 9 | 184.26/273.9 | 53.021 | 1.0527 | schematic: CLK->Z 184.3 ps > target 156.43 ps at typ |
| 0.75 0.55 0.3 0.15 0.43 0.3 0.85 2 | 9 | 175.22/259.97 | 54.624 | 1.0548 | schematic: CLK->Z 175.2 ps > target 156.43 ps at typ |
| 0.75 0.55 0.3 0.15 0.43 0.3 1.05 2 | 9 | 171.53/254.71 | 56.245 | 1.0564 | schematic: CLK->Z 171.5 ps > target 156.43 ps at typ |
| 0.75 0.55 0.3 0.15 0.63 0.3 1.05 2 | 9 | 170.45/253.11 | 56.399 | 1.0584 | schematic: CLK->Z 170.4 ps > target 156.43 ps at typ |
| 0.75 0.65 0.3 0.15 0.63 0.3 1.05 2 | 9 | 162.64/241.3 | 56.8 | 1.0582 | schematic: CLK->Z 162.6 ps > target 156.43 ps at typ |
| 0.75 0.7 0.3 0.15 0.63 0.3 1.05 2 | 9 | 159.49/236.63 | 57.001 | 1.0581 | schematic: CLK->Z 159.5 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.3 0.65 1 | 8 | 214.36/321.76 | 49.623 | 1.0392 | schematic: CLK->Z 214.4 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.3 0.85 1 | 8 | 188.73/281.46 | 50.328 | 1.0419 | schematic: CLK->Z 188.7 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.3 1.05 1 | 8 | 174.03/258.75 | 51.103 | 1.0443 | schematic: CLK->Z 174.0 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.05 1 | 8 | 173.8/258.59 | 51.264 | 1.0481 | schematic: CLK->Z 173.8 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.6 1.2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.63 0.6 1.2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.43 0.3 0.45 2 | 9 | 193.16/290.2 | 52.231 | 1.0494 | schematic: CLK->Z 193.2 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.23 0.3 0.65 2 | 8 | 175.86/261.3 | 54.285 | 1.049 | schematic: CLK->Z 175.9 ps > target 156.43 ps at typ |
| 0.55 0.75 0.3 0.15 0.43 0.3 0.65 2 | 9 | 179.34/270.44 | 52.825 | 1.0609 | schematic: CLK->Z 179.3 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.3 0.65 2 | 9 | 170.92/254.27 | 53.784 | 1.0522 | schematic: CLK->Z 170.9 ps > target 156.43 ps at typ |
| 0.95 0.75 0.3 0.15 0.43 0.3 0.65 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.5 0.15 0.43 0.3 0.65 2 | 9 | 173.3/258.49 | 54.696 | 1.0617 | schematic: CLK->Z 173.3 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.35 0.43 0.3 0.65 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.75 0.3 0.15 0.63 0.3 0.65 2 | 9 | 170.38/253.58 | 53.937 | 1.055 | schematic: CLK->Z 170.4 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.23 0.3 0.85 2 | 8 | 166.31/246.54 | 55.832 | 1.0513 | schematic: CLK->Z 166.3 ps > target 156.43 ps at typ |
| 0.55 0.75 0.3 0.15 0.43 0.3 0.85 2 | 9 | 171.22/258.03 | 54.442 | 1.0628 | schematic: CLK->Z 171.2 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.3 0.85 2 | 9 | 161.49/239.57 | 55.396 | 1.0543 | schematic: CLK->Z 161.5 ps > target 156.43 ps at typ |
| 0.95 0.75 0.3 0.15 0.43 0.3 0.85 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.5 0.15 0.43 0.3 0.85 2 | 9 | 163.84/243.78 | 56.341 | 1.0639 | schematic: CLK->Z 163.8 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.35 0.43 0.3 0.85 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.75 0.3 0.15 0.63 0.3 0.85 2 | 9 | 160.85/238.71 | 55.569 | 1.0567 | schematic: CLK->Z 160.9 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 0.95 2 | 9 | 158.31/234.93 | 56.385 | 1.0574 | schematic: CLK->Z 158.3 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.0 2 | 9 | 157.4/233.59 | 56.793 | 1.0577 | schematic: CLK->Z 157.4 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.23 0.3 1.05 2 | 8 | 162.23/240.66 | 57.428 | 1.0532 | schematic: CLK->Z 162.2 ps > target 156.43 ps at typ |
| 0.55 0.75 0.3 0.15 0.43 0.3 1.05 2 | 9 | 168.41/254.26 | 56.073 | 1.0643 | schematic: CLK->Z 168.4 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.3 1.05 2 | 9 | 157.4/233.57 | 57.02 | 1.056 | schematic: CLK->Z 157.4 ps > target 156.43 ps at typ |
| 0.95 0.75 0.3 0.15 0.43 0.3 1.05 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.15 0.43 0.3 1.05 2 | 9 | 159.73/237.76 | 57.995 | 1.0656 | schematic: CLK->Z 159.7 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.35 0.43 0.3 1.05 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.75 0.3 0.15 0.53 0.3 1.05 2 | 9 | 156.85/232.77 | 57.082 | 1.0571 | schematic: CLK->Z 156.8 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.58 0.3 1.05 2 | 9 | 156.73/232.61 | 57.137 | 1.0576 | schematic: CLK->Z 156.7 ps > target 156.43 ps at typ |
| 0.55 0.75 0.3 0.15 0.63 0.3 1.05 2 | 9 | 166.97/252.08 | 56.214 | 1.0664 | schematic: CLK->Z 167.0 ps > target 156.43 ps at typ |
| 0.65 0.75 0.3 0.15 0.63 0.3 1.05 2 | 9 | 160.72/240.32 | 56.703 | 1.0623 | schematic: CLK->Z 160.7 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.05 2 | 9 | 156.68/232.56 | 57.201 | 1.058 | schematic: CLK->Z 156.7 ps > target 156.43 ps at typ |
| 0.7 0.75 0.3 0.15 0.63 0.3 1.05 2 | 9 | 158.48/236.05 | 56.952 | 1.0602 | schematic: CLK->Z 158.5 ps > target 156.43 ps at typ |
| 0.85 0.75 0.3 0.15 0.63 0.3 1.05 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.75 0.3 0.15 0.63 0.3 1.05 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.75 0.3 0.15 0.63 0.3 1.05 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.35 0.15 0.63 0.3 1.05 2 | 9 | 157.29/233.66 | 57.457 | 1.0617 | schematic: CLK->Z 157.3 ps > target 156.43 ps at typ |
| 0.75 0.75 0.4 0.15 0.63 0.3 1.05 2 | 9 | 157.87/234.73 | 57.704 | 1.0645 | schematic: CLK->Z 157.9 ps > target 156.43 ps at typ |
| 0.75 0.75 0.5 0.15 0.63 0.3 1.05 2 | 9 | 159.03/236.8 | 58.178 | 1.0682 | schematic: CLK->Z 159.0 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.2 0.63 0.3 1.05 2 | 9 | 160.18/238.47 | 58.115 | 1.058 | schematic: CLK->Z 160.2 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.25 0.63 0.3 1.05 2 | 9 | 163.77/244.46 | 59.038 | 1.0582 | schematic: CLK->Z 163.8 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.35 0.63 0.3 1.05 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.15 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.63 0.35 1.05 2 | 9 | 158.89/236.05 | 57.71 | 1.0588 | schematic: CLK->Z 158.9 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.4 1.05 2 | 9 | 161.09/239.52 | 58.214 | 1.0595 | schematic: CLK->Z 161.1 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.5 0.65 2 | 9 | 181.01/270.19 | 55.894 | 1.057 | schematic: CLK->Z 181.0 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.5 0.85 2 | 9 | 170.91/254.47 | 57.467 | 1.0583 | schematic: CLK->Z 170.9 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.5 1.05 2 | 9 | 166.35/247.75 | 59.067 | 1.0594 | schematic: CLK->Z 166.4 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.5 1.05 2 | 9 | 165.44/246.41 | 59.214 | 1.0608 | schematic: CLK->Z 165.4 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.3 0.45 3 | 10 | 177.22/265.28 | 55.608 | 1.0562 | schematic: CLK->Z 177.2 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.3 0.55 3 | 10 | 169.79/253.18 | 56.793 | 1.0573 | schematic: CLK->Z 169.8 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.3 0.65 3 | 10 | 165.65/246.64 | 57.992 | 1.0583 | schematic: CLK->Z 165.6 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.3 0.7 3 | 10 | 164.35/244.67 | 58.594 | 1.0587 | schematic: CLK->Z 164.4 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 0.7 3 | 10 | 163.46/243.38 | 58.748 | 1.0602 | schematic: CLK->Z 163.5 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.3 0.85 3 | 10 | 162.48/242.06 | 60.41 | 1.0598 | schematic: CLK->Z 162.5 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.3 1.05 3 | 10 | 162.79/243.11 | 62.844 | 1.0609 | schematic: CLK->Z 162.8 ps > target 156.43 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.05 3 | 10 | 161.74/241.51 | 63.0 | 1.0618 | schematic: CLK->Z 161.7 ps > target 156.43 ps at typ |
| 0.75 0.8 0.3 0.15 0.63 0.3 1.05 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.3 0.15 0.63 0.3 1.05 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.3 0.15 0.43 0.3 0.65 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.3 0.15 0.43 0.3 0.85 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.3 0.15 0.43 0.3 1.05 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.3 0.15 0.63 0.3 1.05 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.55 0.3 0.15 0.33 0.3 0.7 2 | 9 | 184.41/274.53 | 53.281 | 1.0537 | schematic: CLK->Z 184.4 ps > target 155.61 ps at typ |
| 0.7 0.55 0.3 0.15 0.33 0.3 0.9 2 | 9 | 177.39/263.95 | 54.878 | 1.0558 | schematic: CLK->Z 177.4 ps > target 155.61 ps at typ |
| 0.7 0.55 0.3 0.15 0.53 0.3 0.9 2 | 9 | 174.62/259.81 | 54.825 | 1.0587 | schematic: CLK->Z 174.6 ps > target 155.61 ps at typ |
| 0.8 0.65 0.3 0.15 0.33 0.3 0.9 2 | 9 | 166.18/245.68 | 55.721 | 1.0513 | schematic: CLK->Z 166.2 ps > target 155.61 ps at typ |
| 0.7 0.65 0.3 0.15 0.53 0.3 0.9 2 | 9 | 167.04/248.42 | 55.218 | 1.0585 | schematic: CLK->Z 167.0 ps > target 155.61 ps at typ |
| 0.8 0.65 0.3 0.15 0.53 0.3 0.9 2 | 9 | 164.25/242.88 | 55.715 | 1.054 | schematic: CLK->Z 164.3 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.15 0.33 0.3 0.7 1 | 7 | 208.39/312.5 | 49.683 | 1.0404 | schematic: CLK->Z 208.4 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.15 0.33 0.3 0.9 1 | 7 | 186.36/278.08 | 50.371 | 1.043 | schematic: CLK->Z 186.4 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.3 0.9 1 | 8 | 184.73/275.92 | 50.302 | 1.0472 | schematic: CLK->Z 184.7 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.15 0.33 0.6 1.2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.53 0.6 1.2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.33 0.3 0.5 2 | 8 | 188.3/282.41 | 52.481 | 1.0505 | schematic: CLK->Z 188.3 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.15 0.13 0.3 0.7 2 | 8 | 195.28/286.37 | 57.137 | 1.054 | schematic: CLK->Z 195.3 ps > target 155.61 ps at typ |
| 0.5 0.75 0.3 0.15 0.33 0.3 0.7 2 | 8 | 182.97/277.15 | 53.126 | 1.0617 | schematic: CLK->Z 183.0 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.15 0.33 0.3 0.7 2 | 8 | 170.74/254.36 | 54.022 | 1.0532 | schematic: CLK->Z 170.7 ps > target 155.61 ps at typ |
| 0.9 0.75 0.3 0.15 0.33 0.3 0.7 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.7 0.75 0.5 0.15 0.33 0.3 0.7 2 | 8 | 173.23/258.78 | 54.939 | 1.0612 | schematic: CLK->Z 173.2 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.35 0.33 0.3 0.7 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.7 0.75 0.3 0.15 0.53 0.3 0.7 2 | 9 | 168.7/251.46 | 53.985 | 1.0565 | schematic: CLK->Z 168.7 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.3 0.8 2 | 9 | 164.19/244.46 | 54.799 | 1.0574 | schematic: CLK->Z 164.2 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.15 0.13 0.3 0.9 2 | 8 | 187.02/274.41 | 58.541 | 1.0553 | schematic: CLK->Z 187.0 ps > target 155.61 ps at typ |
| 0.5 0.75 0.3 0.15 0.33 0.3 0.9 2 | 8 | 177.11/268.55 | 54.741 | 1.0635 | schematic: CLK->Z 177.1 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.15 0.33 0.3 0.9 2 | 8 | 163.31/243.03 | 55.623 | 1.0554 | schematic: CLK->Z 163.3 ps > target 155.61 ps at typ |
| 0.8 0.75 0.3 0.15 0.33 0.3 0.9 2 | 9 | 159.94/236.51 | 56.099 | 1.0511 | schematic: CLK->Z 159.9 ps > target 155.61 ps at typ |
| 0.9 0.75 0.3 0.15 0.33 0.3 0.9 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.7 0.75 0.5 0.15 0.33 0.3 0.9 2 | 8 | 165.79/247.43 | 56.573 | 1.0634 | schematic: CLK->Z 165.8 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.35 0.33 0.3 0.9 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.7 0.75 0.3 0.15 0.43 0.3 0.9 2 | 9 | 161.84/240.87 | 55.558 | 1.0569 | schematic: CLK->Z 161.8 ps > target 155.61 ps at typ |
| 0.5 0.75 0.3 0.15 0.53 0.3 0.9 2 | 9 | 173.34/262.78 | 54.649 | 1.0665 | schematic: CLK->Z 173.3 ps > target 155.61 ps at typ |
| 0.6 0.75 0.3 0.15 0.53 0.3 0.9 2 | 9 | 165.91/248.92 | 55.125 | 1.0625 | schematic: CLK->Z 165.9 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.3 0.9 2 | 9 | 161.24/240.0 | 55.613 | 1.0582 | schematic: CLK->Z 161.2 ps > target 155.61 ps at typ |
| 0.8 0.75 0.3 0.15 0.53 0.3 0.9 2 | 9 | 158.26/234.13 | 56.109 | 1.0538 | schematic: CLK->Z 158.3 ps > target 155.61 ps at typ |
| 0.9 0.75 0.3 0.15 0.53 0.3 0.9 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.7 0.75 0.4 0.15 0.53 0.3 0.9 2 | 9 | 162.49/242.26 | 56.102 | 1.0639 | schematic: CLK->Z 162.5 ps > target 155.61 ps at typ |
| 0.7 0.75 0.5 0.15 0.53 0.3 0.9 2 | 9 | 163.71/244.44 | 56.563 | 1.0674 | schematic: CLK->Z 163.7 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.25 0.53 0.3 0.9 2 | 9 | 168.96/253.19 | 57.363 | 1.0579 | schematic: CLK->Z 169.0 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.35 0.53 0.3 0.9 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.7 0.75 0.3 0.15 0.63 0.3 0.9 2 | 9 | 161.07/239.78 | 55.728 | 1.0592 | schematic: CLK->Z 161.1 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.3 1.0 2 | 9 | 159.34/237.24 | 56.428 | 1.059 | schematic: CLK->Z 159.3 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.15 0.33 0.3 1.1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.53 0.3 1.1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.3 0.15 0.53 0.4 0.9 2 | 9 | 166.07/247.64 | 56.642 | 1.06 | schematic: CLK->Z 166.1 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.15 0.33 0.5 0.7 2 | 8 | 181.31/271.14 | 56.15 | 1.0579 | schematic: CLK->Z 181.3 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.15 0.33 0.5 0.9 2 | 8 | 173.26/258.82 | 57.716 | 1.0593 | schematic: CLK->Z 173.3 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.5 0.9 2 | 9 | 170.84/255.2 | 57.654 | 1.0615 | schematic: CLK->Z 170.8 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.15 0.33 0.3 0.45 3 | 10 | 180.71/271.23 | 55.473 | 1.0568 | schematic: CLK->Z 180.7 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.15 0.33 0.3 0.6 3 | 10 | 171.16/255.83 | 57.237 | 1.0585 | schematic: CLK->Z 171.2 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.3 0.6 3 | 10 | 168.77/252.27 | 57.184 | 1.0609 | schematic: CLK->Z 168.8 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.15 0.33 0.3 0.7 3 | 10 | 168.29/251.45 | 58.434 | 1.0595 | schematic: CLK->Z 168.3 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.15 0.33 0.3 0.9 3 | 10 | 166.68/249.46 | 60.854 | 1.061 | schematic: CLK->Z 166.7 ps > target 155.61 ps at typ |
| 0.7 0.75 0.3 0.15 0.53 0.3 0.9 3 | 10 | 164.16/245.6 | 60.818 | 1.0627 | schematic: CLK->Z 164.2 ps > target 155.61 ps at typ |
| 0.8 0.8 0.3 0.15 0.33 0.3 0.9 2 | 8 | 157.32/232.78 | 56.288 | 1.051 | schematic: CLK->Z 157.3 ps > target 155.61 ps at typ |
| 0.8 0.85 0.3 0.15 0.33 0.3 0.9 1 | 7 | 180.46/268.73 | 51.237 | 1.0378 | schematic: CLK->Z 180.5 ps > target 155.61 ps at typ |
| 0.7 0.85 0.3 0.15 0.53 0.3 0.9 1 | 8 | 180.72/270.51 | 50.689 | 1.0469 | schematic: CLK->Z 180.7 ps > target 155.61 ps at typ |
| 0.8 0.85 0.3 0.15 0.53 0.3 0.9 1 | 8 | 179.39/267.39 | 51.195 | 1.0418 | schematic: CLK->Z 179.4 ps > target 155.61 ps at typ |
| 0.8 0.85 0.3 0.15 0.33 0.6 1.2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.85 0.3 0.15 0.53 0.6 1.2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.85 0.3 0.15 0.53 0.6 1.2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.85 0.3 0.15 0.33 0.3 0.7 2 | 8 | 163.0/241.9 | 54.875 | 1.0486 | schematic: CLK->Z 163.0 ps > target 155.61 ps at typ |
| 0.8 0.85 0.3 0.15 0.53 0.3 0.7 2 | 9 | 161.57/239.92 | 54.869 | 1.0517 | schematic: CLK->Z 161.6 ps > target 155.61 ps at typ |
| 0.8 0.85 0.3 0.15 0.33 0.3 0.8 2 | 8 | 158.21/234.42 | 55.673 | 1.0498 | schematic: CLK->Z 158.2 ps > target 155.61 ps at typ |
| 0.7 0.85 0.3 0.15 0.53 0.3 0.8 2 | 9 | 159.65/238.08 | 55.19 | 1.0572 | schematic: CLK->Z 159.6 ps > target 155.61 ps at typ |
| 0.8 0.85 0.3 0.15 0.33 0.3 0.85 2 | 8 | 156.45/231.69 | 56.075 | 1.0504 | schematic: CLK->Z 156.4 ps > target 155.61 ps at typ |
| 0.8 0.85 0.3 0.15 0.13 0.3 0.9 2 | 8 | 172.82/252.65 | 59.041 | 1.0518 | schematic: CLK->Z 172.8 ps > target 155.61 ps at typ |
| 0.8 0.85 0.3 0.15 0.23 0.3 0.9 2 | 8 | 157.91/233.67 | 56.817 | 1.0496 | schematic: CLK->Z 157.9 ps > target 155.61 ps at typ |
| 0.8 0.85 0.3 0.15 0.28 0.3 0.9 2 | 8 | 156.07/231.04 | 56.586 | 1.0502 | schematic: CLK->Z 156.1 ps > target 155.61 ps at typ |
| 0.6 0.85 0.3 0.15 0.33 0.3 0.9 2 | 8 | 163.96/246.37 | 55.549 | 1.0593 | schematic: CLK->Z 164.0 ps > target 155.61 ps at typ |
| 0.75 0.85 0.3 0.15 0.33 0.3 0.9 2 | 8 | 156.56/232.52 | 56.24 | 1.0531 | schematic: CLK->Z 156.6 ps > target 155.61 ps at typ |
| 0.7 0.85 0.3 0.15 0.33 0.3 0.9 2 | 8 | 158.51/236.23 | 56.005 | 1.0552 | schematic: CLK->Z 158.5 ps > target 155.61 ps at typ |
| 0.85 0.85 0.3 0.15 0.33 0.3 0.9 2 | 8 | 153.72/226.98 | 56.72 | 1.0487 |  |
| 0.8 0.85 0.3 0.15 0.33 0.3 0.9 2 | 8 | 154.99/229.48 | 56.478 | 1.0509 |  |
| 0.9 0.85 0.3 0.15 0.33 0.3 0.9 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.8 0.85 0.35 0.15 0.33 0.3 0.9 2 | 8 | 155.55/230.47 | 56.728 | 1.0542 |  |
| 0.8 0.85 0.4 0.15 0.33 0.3 0.9 2 | 8 | 156.09/231.43 | 56.971 | 1.0567 | schematic: CLK->Z 156.1 ps > target 155.61 ps at typ |
| 0.8 0.85 0.5 0.15 0.33 0.3 0.9 2 | 8 | 157.15/233.31 | 57.438 | 1.0604 | schematic: CLK->Z 157.2 ps > target 155.61 ps at typ |
| 0.8 0.85 0.3 0.2 0.33 0.3 0.9 2 | 8 | 158.18/235.32 | 57.214 | 1.051 | schematic: CLK->Z 158.2 ps > target 155.61 ps at typ |
| 0.8 0.85 0.3 0.25 0.33 0.3 0.9 2 | 8 | 161.85/241.67 | 58.024 | 1.0514 | schematic: CLK->Z 161.8 ps > target 155.61 ps at typ |
| 0.8 0.85 0.3 0.35 0.33 0.3 0.9 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.8 0.85 0.3 0.15 0.38 0.3 0.9 2 | 9 | 154.32/228.52 | 56.436 | 1.0517 |  |
| 0.7 0.85 0.3 0.15 0.43 0.3 0.9 2 | 9 | 157.16/234.26 | 55.948 | 1.0567 | schematic: CLK->Z 157.2 ps > target 155.61 ps at typ |
| 0.8 0.85 0.3 0.15 0.43 0.3 0.9 2 | 9 | 153.9/227.92 | 56.434 | 1.0524 |  |
| 0.6 0.85 0.3 0.15 0.53 0.3 0.9 2 | 9 | 161.46/242.67 | 55.52 | 1.0623 | schematic: CLK->Z 161.5 ps > target 155.61 ps at typ |
| 0.7 0.85 0.3 0.15 0.53 0.3 0.9 2 | 9 | 156.63/233.5 | 56.007 | 1.058 | schematic: CLK->Z 156.6 ps > target 155.61 ps at typ |
| 0.8 0.85 0.3 0.15 0.53 0.3 0.9 2 | 9 | 153.5/227.38 | 56.5 | 1.0536 |  |
| 0.7 0.85 0.4 0.15 0.53 0.3 0.9 2 | 9 | 157.84/235.69 | 56.498 | 1.0638 | schematic: CLK->Z 157.8 ps > target 155.61 ps at typ |
| 0.8 0.85 0.5 0.15 0.53 0.3 0.9 2 | 9 | 155.68/231.26 | 57.462 | 1.0645 | schematic: CLK->Z 155.7 ps > target 155.61 ps at typ |
| 0.7 0.85 0.3 0.25 0.53 0.3 0.9 2 | 9 | 164.01/246.03 | 57.747 | 1.0578 | schematic: CLK->Z 164.0 ps > target 155.61 ps at typ |
| 0.8 0.85 0.3 0.35 0.53 0.3 0.9 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.7 0.85 0.3 0.15 0.63 0.3 0.9 2 | 9 | 156.5/233.34 | 56.124 | 1.059 | schematic: CLK->Z 156.5 ps > target 155.61 ps at typ |
| 0.8 0.85 0.3 0.15 0.33 0.3 0.95 2 | 8 | 153.8/227.69 | 56.883 | 1.0514 |  |
| 0.8 0.85 0.3 0.15 0.33 0.3 1.0 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.85 0.3 0.15 0.53 0.3 1.0 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.85 0.3 0.15 0.33 0.3 1.1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.85 0.3 0.15 0.53 0.3 1.1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.85 0.3 0.15 0.33 0.35 0.9 2 | 8 | 157.2/232.96 | 57.011 | 1.0521 | schematic: CLK->Z 157.2 ps > target 155.61 ps at typ |
| 0.8 0.85 0.3 0.15 0.33 0.4 0.9 2 | 8 | 159.41/236.43 | 57.539 | 1.0533 | schematic: CLK->Z 159.4 ps > target 155.61 ps at typ |
| 0.7 0.85 0.3 0.15 0.53 0.4 0.9 2 | 9 | 161.31/240.88 | 57.041 | 1.0598 | schematic: CLK->Z 161.3 ps > target 155.61 ps at typ |
| 0.8 0.85 0.3 0.15 0.33 0.5 0.9 2 | 8 | 163.75/243.28 | 58.581 | 1.0552 | schematic: CLK->Z 163.8 ps > target 155.61 ps at typ |
| 0.8 0.85 0.3 0.15 0.53 0.5 0.9 2 | 9 | 162.0/240.74 | 58.56 | 1.0573 | schematic: CLK->Z 162.0 ps > target 155.61 ps at typ |
| 0.8 0.85 0.3 0.15 0.33 0.3 0.6 3 | 10 | 161.88/240.68 | 58.1 | 1.0544 | schematic: CLK->Z 161.9 ps > target 155.61 ps at typ |
| 0.7 0.85 0.3 0.15 0.53 0.3 0.6 3 | 10 | 163.92/245.35 | 57.585 | 1.0607 | schematic: CLK->Z 163.9 ps > target 155.61 ps at typ |
| 0.8 0.85 0.3 0.15 0.53 0.3 0.6 3 | 10 | 160.17/238.18 | 58.086 | 1.0565 | schematic: CLK->Z 160.2 ps > target 155.61 ps at typ |
| 0.8 0.85 0.3 0.15 0.33 0.3 0.9 3 | 10 | 156.13/232.09 | 61.717 | 1.0571 | schematic: CLK->Z 156.1 ps > target 155.61 ps at typ |
| 0.7 0.85 0.3 0.15 0.53 0.3 0.9 3 | 10 | 159.04/238.19 | 61.219 | 1.0626 | schematic: CLK->Z 159.0 ps > target 155.61 ps at typ |
| 0.8 0.85 0.3 0.15 0.53 0.3 0.9 3 | 10 | 154.3/229.33 | 61.725 | 1.0586 |  |
| 0.8 0.9 0.3 0.15 0.33 0.3 0.9 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.7 0.95 0.3 0.15 0.33 0.3 0.7 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.7 0.95 0.3 0.15 0.33 0.3 0.9 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.9 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.95 0.3 0.15 0.33 0.3 0.9 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.9 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.95 0.3 0.15 0.53 0.3 0.9 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.9 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.3 0.15 0.63 0.3 1.05 2 | 9 | 170.45/253.11 | 56.399 | 1.0584 | schematic: CLK->Z 170.4 ps > target 154.87 ps at typ |
| 0.75 0.65 0.3 0.15 0.63 0.3 1.05 2 | 9 | 162.64/241.3 | 56.8 | 1.0582 | schematic: CLK->Z 162.6 ps > target 154.87 ps at typ |
| 0.75 0.7 0.3 0.15 0.63 0.3 1.05 2 | 9 | 159.49/236.63 | 57.001 | 1.0581 | schematic: CLK->Z 159.5 ps > target 154.87 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.05 1 | 8 | 173.8/258.59 | 51.264 | 1.0481 | schematic: CLK->Z 173.8 ps > target 154.87 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.6 1.2 1 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.63 0.3 0.85 2 | 9 | 160.85/238.71 | 55.569 | 1.0567 | schematic: CLK->Z 160.9 ps > target 154.87 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 0.95 2 | 9 | 158.31/234.93 | 56.385 | 1.0574 | schematic: CLK->Z 158.3 ps > target 154.87 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.0 2 | 9 | 157.4/233.59 | 56.793 | 1.0577 | schematic: CLK->Z 157.4 ps > target 154.87 ps at typ |
| 0.75 0.75 0.3 0.15 0.43 0.3 1.05 2 | 9 | 157.4/233.57 | 57.02 | 1.056 | schematic: CLK->Z 157.4 ps > target 154.87 ps at typ |
| 0.75 0.75 0.3 0.15 0.53 0.3 1.05 2 | 9 | 156.85/232.77 | 57.082 | 1.0571 | schematic: CLK->Z 156.8 ps > target 154.87 ps at typ |
| 0.75 0.75 0.3 0.15 0.58 0.3 1.05 2 | 9 | 156.73/232.61 | 57.137 | 1.0576 | schematic: CLK->Z 156.7 ps > target 154.87 ps at typ |
| 0.55 0.75 0.3 0.15 0.63 0.3 1.05 2 | 9 | 166.97/252.08 | 56.214 | 1.0664 | schematic: CLK->Z 167.0 ps > target 154.87 ps at typ |
| 0.65 0.75 0.3 0.15 0.63 0.3 1.05 2 | 9 | 160.72/240.32 | 56.703 | 1.0623 | schematic: CLK->Z 160.7 ps > target 154.87 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.05 2 | 9 | 156.68/232.56 | 57.201 | 1.058 | schematic: CLK->Z 156.7 ps > target 154.87 ps at typ |
| 0.7 0.75 0.3 0.15 0.63 0.3 1.05 2 | 9 | 158.48/236.05 | 56.952 | 1.0602 | schematic: CLK->Z 158.5 ps > target 154.87 ps at typ |
| 0.85 0.75 0.3 0.15 0.63 0.3 1.05 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.75 0.3 0.15 0.63 0.3 1.05 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.75 0.3 0.15 0.63 0.3 1.05 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.35 0.15 0.63 0.3 1.05 2 | 9 | 157.29/233.66 | 57.457 | 1.0617 | schematic: CLK->Z 157.3 ps > target 154.87 ps at typ |
| 0.75 0.75 0.4 0.15 0.63 0.3 1.05 2 | 9 | 157.87/234.73 | 57.704 | 1.0645 | schematic: CLK->Z 157.9 ps > target 154.87 ps at typ |
| 0.75 0.75 0.5 0.15 0.63 0.3 1.05 2 | 9 | 159.03/236.8 | 58.178 | 1.0682 | schematic: CLK->Z 159.0 ps > target 154.87 ps at typ |
| 0.75 0.75 0.3 0.2 0.63 0.3 1.05 2 | 9 | 160.18/238.47 | 58.115 | 1.058 | schematic: CLK->Z 160.2 ps > target 154.87 ps at typ |
| 0.75 0.75 0.3 0.25 0.63 0.3 1.05 2 | 9 | 163.77/244.46 | 59.038 | 1.0582 | schematic: CLK->Z 163.8 ps > target 154.87 ps at typ |
| 0.75 0.75 0.3 0.35 0.63 0.3 1.05 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.1 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.15 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.15 0.63 0.35 1.05 2 | 9 | 158.89/236.05 | 57.71 | 1.0588 | schematic: CLK->Z 158.9 ps > target 154.87 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.4 1.05 2 | 9 | 161.09/239.52 | 58.214 | 1.0595 | schematic: CLK->Z 161.1 ps > target 154.87 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.5 1.05 2 | 9 | 165.44/246.41 | 59.214 | 1.0608 | schematic: CLK->Z 165.4 ps > target 154.87 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 0.7 3 | 10 | 163.46/243.38 | 58.748 | 1.0602 | schematic: CLK->Z 163.5 ps > target 154.87 ps at typ |
| 0.75 0.75 0.3 0.15 0.63 0.3 1.05 3 | 10 | 161.74/241.51 | 63.0 | 1.0618 | schematic: CLK->Z 161.7 ps > target 154.87 ps at typ |
| 0.75 0.8 0.3 0.15 0.63 0.3 1.05 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.3 0.15 0.63 0.3 1.05 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.3 0.15 0.63 0.3 1.05 2 |  |  |  |  | layout: dom_and2_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
