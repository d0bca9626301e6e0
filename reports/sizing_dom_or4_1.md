# Sizing report: dom_or4_1

Targets (ps, at slew 0.0966 ns, load 0.0234 pF): CLK->Z {'typ': 144.4, 'slow': 223.9}, data->Z {'typ': 144.4, 'slow': 223.9}, largest data-input capacitance (fF) {'typ': 3.679, 'slow': 3.493}, precharge (ps) {'typ': 333.5, 'slow': 528.2}. Droop limit: domino/sim/bench.py DroopLimit.

Accepted: {"clk_nf": 3, "foot_w": 0.5, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.1, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.7}, 13 sites.

- sch typ: CLK->Z 131.46 ps, data->Z 131.81 ps, precharge 302.17 ps, C in 1.578 fF, E 63.386 fJ, X min 1.2 V, droop pass
- sch slow: CLK->Z 195.88 ps, data->Z 187.88 ps, precharge 464.38 ps, C in 1.499 fF, E 50.715 fJ, X min 1.0799 V, droop pass
- pex typ: CLK->Z 140.14 ps, data->Z 140.64 ps, precharge 323.33 ps, C in 2.05 fF, E 67.302 fJ, X min 1.2 V, droop pass
- pex slow: CLK->Z 209.15 ps, data->Z 201.41 ps, precharge 497.95 ps, C in 1.968 fF, E 53.668 fJ, X min 1.08 V, droop pass

Points screened: 1273; confirmed (layout, DRC, LVS, extraction): 5; paths searched: 2 (with the oversized start).

## Path

- grow clk_nf+0.2 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.55, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.65, "stack_w": 0.75} schematic
- grow invp_w+0.2 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.65, "stack_w": 0.75} ok
- descend pre_w-0.2 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.75}  13
- descend keep_l+0.2 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.75, "keep_l": 0.48, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.75}  13
- descend foot_w-0.2 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.75, "keep_l": 0.48, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.75}  13
- descend invn_w-0.1 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.48, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.75}  13
- descend stack_w-0.1 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.48, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.65}  13
- descend pre_w-0.1 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.48, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65}  13
- descend keep_l-0.1 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65}  13
- descend pre_w-0.05 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65}  13
- confirm  {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} pex 13
- grow inv_nf+0.2 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow clk_nf+0.2 {"clk_nf": 5, "foot_w": 0.35, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow keep_l+0.2 {"clk_nf": 5, "foot_w": 0.35, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow clk_nf-0.2 {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- confirm  {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} pex 15
- grow foot_w+0.05 {"clk_nf": 3, "foot_w": 0.65, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow pre_w+0.05 {"clk_nf": 3, "foot_w": 0.65, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow stack_w+0.05 {"clk_nf": 3, "foot_w": 0.65, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.7} ok
- descend inv_nf-1 {"clk_nf": 3, "foot_w": 0.65, "inv_nf": 2, "invn_w": 0.45, "invp_w": 1.1, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.7}  14
- descend keep_l-0.1 {"clk_nf": 3, "foot_w": 0.65, "inv_nf": 2, "invn_w": 0.45, "invp_w": 1.1, "keep_l": 0.48, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.7}  13
- descend invn_w-0.1 {"clk_nf": 3, "foot_w": 0.65, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.1, "keep_l": 0.48, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.7}  13
- descend foot_w-0.1 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.1, "keep_l": 0.48, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.7}  13
- descend keep_l-0.1 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.1, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.7}  13
- descend invn_w-0.05 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.1, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.7}  13
- descend foot_w-0.05 {"clk_nf": 3, "foot_w": 0.5, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.1, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.7}  13
- confirm  {"clk_nf": 3, "foot_w": 0.5, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.1, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.7} accepted 13
- shrink all- {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 5, "invn_w": 0.75, "invp_w": 1.0, "keep_l": 0.13, "keep_w": 0.25, "net_nf": 1, "pre_nf": 1, "pre_w": 1.0, "stack_w": 0.75}
- grow clk_nf+0.2 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 5, "invn_w": 0.75, "invp_w": 1.0, "keep_l": 0.13, "keep_w": 0.25, "net_nf": 1, "pre_nf": 1, "pre_w": 1.0, "stack_w": 0.75} schematic
- grow net_nf+0.2 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 5, "invn_w": 0.75, "invp_w": 1.0, "keep_l": 0.13, "keep_w": 0.25, "net_nf": 2, "pre_nf": 1, "pre_w": 1.0, "stack_w": 0.75} ok
- descend inv_nf-1 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 4, "invn_w": 0.75, "invp_w": 1.0, "keep_l": 0.13, "keep_w": 0.25, "net_nf": 2, "pre_nf": 1, "pre_w": 1.0, "stack_w": 0.75}  19
- descend inv_nf-1 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 3, "invn_w": 0.75, "invp_w": 1.0, "keep_l": 0.13, "keep_w": 0.25, "net_nf": 2, "pre_nf": 1, "pre_w": 1.0, "stack_w": 0.75}  18
- descend inv_nf-1 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.75, "invp_w": 1.0, "keep_l": 0.13, "keep_w": 0.25, "net_nf": 2, "pre_nf": 1, "pre_w": 1.0, "stack_w": 0.75}  17
- descend invn_w-0.2 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.55, "invp_w": 1.0, "keep_l": 0.13, "keep_w": 0.25, "net_nf": 2, "pre_nf": 1, "pre_w": 1.0, "stack_w": 0.75}  17
- descend invn_w-0.2 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.13, "keep_w": 0.25, "net_nf": 2, "pre_nf": 1, "pre_w": 1.0, "stack_w": 0.75}  17
- descend net_nf-1 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.13, "keep_w": 0.25, "net_nf": 1, "pre_nf": 1, "pre_w": 1.0, "stack_w": 0.75}  13
- descend keep_l+0.2 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.33, "keep_w": 0.25, "net_nf": 1, "pre_nf": 1, "pre_w": 1.0, "stack_w": 0.75}  13
- descend foot_w-0.2 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.33, "keep_w": 0.25, "net_nf": 1, "pre_nf": 1, "pre_w": 1.0, "stack_w": 0.75}  13
- descend pre_w-0.2 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.33, "keep_w": 0.25, "net_nf": 1, "pre_nf": 1, "pre_w": 0.8, "stack_w": 0.75}  13
- descend pre_w-0.2 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.33, "keep_w": 0.25, "net_nf": 1, "pre_nf": 1, "pre_w": 0.6, "stack_w": 0.75}  13
- descend pre_w-0.2 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.33, "keep_w": 0.25, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.75}  13
- descend keep_w-0.1 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.33, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.75}  13
- descend foot_w-0.1 {"clk_nf": 3, "foot_w": 0.45, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.33, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.75}  13
- descend stack_w-0.1 {"clk_nf": 3, "foot_w": 0.45, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.33, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.65}  13
- descend invp_w-0.1 {"clk_nf": 3, "foot_w": 0.45, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.9, "keep_l": 0.33, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.65}  13
- descend pre_w-0.1 {"clk_nf": 3, "foot_w": 0.45, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.9, "keep_l": 0.33, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65}  13
- descend keep_l+0.1 {"clk_nf": 3, "foot_w": 0.45, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.9, "keep_l": 0.43, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65}  13
- descend invn_w-0.05 {"clk_nf": 3, "foot_w": 0.45, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.43, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65}  13
- descend foot_w-0.05 {"clk_nf": 3, "foot_w": 0.4, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.43, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65}  13
- descend keep_l-0.05 {"clk_nf": 3, "foot_w": 0.4, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65}  13
- confirm  {"clk_nf": 3, "foot_w": 0.4, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} pex 13
- grow foot_w+0.2 {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- confirm  {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} pex 13

## Every screened point

point = stack_w foot_w pre_w keep_w keep_l invn_w invp_w inv_nf clk_nf pre_nf net_nf; margin = the screen margin.

| point | sites | CLK->Z typ/slow ps | E fJ | X min V | rejected by |
|---|---|---|---|---|---|
| 0.65 0.4 0.3 0.15 0.38 0.3 0.9 2 1 1 1 | 11 | 194.21/292.78 | 56.742 | 1.08 | schematic: CLK->Z 194.2 ps > target 144.4 ps at typ |
| 0.65 0.4 0.3 0.15 0.43 0.3 0.9 2 1 1 1 | 11 | 193.39/291.45 | 56.701 | 1.08 | schematic: CLK->Z 193.4 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.43 0.3 0.9 2 1 1 1 | 11 | 185.08/277.37 | 56.871 | 1.08 | schematic: CLK->Z 185.1 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.9 2 1 1 1 | 11 | 189.15/283.87 | 57.51 | 1.08 | schematic: CLK->Z 189.2 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.35 0.9 2 1 1 1 | 11 | 190.36/286.12 | 58.0 | 1.08 | schematic: CLK->Z 190.4 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.43 0.35 0.9 2 1 1 1 | 11 | 187.38/281.06 | 57.388 | 1.08 | schematic: CLK->Z 187.4 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.35 1.0 2 1 1 1 | 11 | 188.04/282.71 | 58.803 | 1.08 | schematic: CLK->Z 188.0 ps > target 144.4 ps at typ |
| 0.75 0.45 0.4 0.15 0.33 0.35 1.0 2 1 1 1 | 11 | 189.05/284.14 | 59.714 | 1.08 | schematic: CLK->Z 189.0 ps > target 144.4 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 2 1 1 1 | 11 | 178.79/266.26 | 56.059 | 1.08 | schematic: CLK->Z 178.8 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 1 1 1 | 11 | 179.34/267.26 | 56.303 | 1.08 | schematic: CLK->Z 179.3 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.48 0.3 0.75 2 1 1 1 | 11 | 178.51/266.01 | 56.283 | 1.08 | schematic: CLK->Z 178.5 ps > target 144.4 ps at typ |
| 0.65 0.55 0.45 0.15 0.48 0.3 0.75 2 1 1 1 | 11 | 179.58/267.96 | 56.753 | 1.08 | schematic: CLK->Z 179.6 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.48 0.3 0.75 2 1 1 1 | 11 | 180.6/269.15 | 57.672 | 1.08 | schematic: CLK->Z 180.6 ps > target 144.4 ps at typ |
| 0.75 0.55 0.4 0.15 0.33 0.35 1.0 2 1 1 1 | 11 | 174.85/260.36 | 60.046 | 1.08 | schematic: CLK->Z 174.8 ps > target 144.4 ps at typ |
| 0.75 0.55 0.4 0.25 0.33 0.35 1.0 2 1 1 1 | 11 | 181.42/272.6 | 61.643 | 1.08 | schematic: CLK->Z 181.4 ps > target 144.4 ps at typ |
| 0.75 0.55 0.6 0.25 0.33 0.35 1.0 2 1 1 1 | 11 | 183.34/276.13 | 62.587 | 1.08 | schematic: CLK->Z 183.3 ps > target 144.4 ps at typ |
| 0.75 0.55 0.8 0.25 0.33 0.35 1.0 2 1 1 1 | 11 | 185.21/279.51 | 63.474 | 1.08 | schematic: CLK->Z 185.2 ps > target 144.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.33 0.35 1.0 2 1 1 1 | 11 | 187.03/282.81 | 64.333 | 1.08 | schematic: CLK->Z 187.0 ps > target 144.4 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.55 2 1 1 1 | 11 | 205.31/308.69 | 58.34 | 1.08 | schematic: CLK->Z 205.3 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.48 0.4 0.75 2 1 1 1 | 11 | 184.65/275.61 | 58.707 | 1.08 | schematic: CLK->Z 184.6 ps > target 144.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.75 1.0 5 1 1 1 | 14 | 264.47/411.19 | 96.706 | 1.08 | schematic: CLK->Z 264.5 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 1 1 1 1 | 10 | 245.48/370.62 | 55.072 | 1.08 | schematic: CLK->Z 245.5 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.1 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 2 1 1 1 | 10 | 178.92/268.46 | 67.012 | 1.08 | schematic: CLK->Z 178.9 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 2 1 1 2 | 15 | 184.24/276.44 | 74.005 | 1.08 | schematic: CLK->Z 184.2 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.0 2 1 1 1 | 11 | 167.01/249.73 | 64.992 | 1.08 | schematic: CLK->Z 167.0 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.35 2 1 1 1 | 11 | 225.61/343.25 | 57.73 | 1.08 | schematic: CLK->Z 225.6 ps > target 144.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 1 1 1 | 11 | 185.7/276.95 | 58.175 | 1.08 | schematic: CLK->Z 185.7 ps > target 144.4 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 1 | 11 | 187.33/279.87 | 59.049 | 1.08 | schematic: CLK->Z 187.3 ps > target 144.4 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.55 2 1 1 1 | 11 | 188.91/282.67 | 59.891 | 1.08 | schematic: CLK->Z 188.9 ps > target 144.4 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.55 2 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.4 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 2 | 15 | 200.16/299.82 | 66.191 | 1.08 | schematic: CLK->Z 200.2 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.55 2 1 1 1 | 11 | 201.38/304.9 | 62.637 | 1.08 | schematic: CLK->Z 201.4 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.55 2 1 1 1 | 11 | 185.54/277.29 | 58.789 | 1.08 | schematic: CLK->Z 185.5 ps > target 144.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 1 1 1 | 11 | 169.41/251.05 | 59.683 | 1.08 | schematic: CLK->Z 169.4 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 1 1 1 | 11 | 171.03/253.94 | 60.579 | 1.08 | schematic: CLK->Z 171.0 ps > target 144.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 2 1 1 1 | 11 | 167.63/248.45 | 59.497 | 1.08 | schematic: CLK->Z 167.6 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 2 1 1 2 | 15 | 189.97/285.69 | 76.194 | 1.08 | schematic: CLK->Z 190.0 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.55 2 1 1 1 | 11 | 195.13/292.3 | 61.176 | 1.08 | schematic: CLK->Z 195.1 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 2 1 1 2 | 15 | 195.63/294.77 | 78.36 | 1.08 | schematic: CLK->Z 195.6 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.35 3 1 1 1 | 12 | 192.51/290.52 | 59.444 | 1.08 | schematic: CLK->Z 192.5 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 3 1 1 1 | 12 | 174.65/260.42 | 63.303 | 1.08 | schematic: CLK->Z 174.7 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 3 1 1 2 | 16 | 194.95/294.51 | 86.092 | 1.08 | schematic: CLK->Z 194.9 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 4 1 1 1 | 13 | 209.98/320.53 | 87.58 | 1.08 | schematic: CLK->Z 210.0 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 4 1 1 2 | 17 | 200.58/304.05 | 94.031 | 1.08 | schematic: CLK->Z 200.6 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.2 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 5 1 1 1 | 14 | 207.62/317.45 | 90.354 | 1.08 | schematic: CLK->Z 207.6 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 0.8 5 1 1 1 | 14 | 222.51/340.58 | 91.79 | 1.08 | schematic: CLK->Z 222.5 ps > target 144.4 ps at typ |
| 0.75 0.75 0.8 0.25 0.13 0.75 1.0 5 1 1 1 | 14 | 221.67/339.48 | 95.115 | 1.08 | schematic: CLK->Z 221.7 ps > target 144.4 ps at typ |
| 0.55 0.75 1.0 0.25 0.13 0.75 1.0 5 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 1 1 1 | 14 | 223.2/342.21 | 95.97 | 1.08 | schematic: CLK->Z 223.2 ps > target 144.4 ps at typ |
| 0.95 0.75 1.0 0.25 0.13 0.75 1.0 5 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.75 1.0 5 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.75 1.0 5 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.4 0.75 1.0 0.25 0.13 0.75 1.0 5 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 1 1 2 | 18 | 208.74/317.46 | 102.18 | 1.08 | schematic: CLK->Z 208.7 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.45 0.13 0.75 1.0 5 1 1 1 | 14 | 261.97/415.88 | 104.401 | 1.08 | schematic: CLK->Z 262.0 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.75 1.0 5 1 1 1 | 14 | 205.8/313.76 | 92.926 | 1.08 | schematic: CLK->Z 205.8 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.2 5 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.0 5 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.6 0.85 6 1 1 1 | 15 | 221.35/339.42 | 95.558 | 1.08 | schematic: CLK->Z 221.4 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 6 1 1 1 | 15 | 237.44/365.37 | 104.643 | 1.08 | schematic: CLK->Z 237.4 ps > target 144.4 ps at typ |
| 0.95 0.75 1.2 0.45 0.28 0.95 1.2 6 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.95 0.3 0.15 0.38 0.3 0.75 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.35 0.15 0.38 0.3 0.75 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.35 0.15 0.48 0.3 0.75 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.45 0.15 0.48 0.3 0.75 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.45 0.15 0.48 0.3 0.75 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.3 0.15 0.38 0.3 0.9 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.9 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.95 0.3 0.15 0.43 0.3 0.9 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.9 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.95 0.3 0.15 0.33 0.35 0.9 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.9 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.95 0.4 0.15 0.33 0.35 0.9 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.9 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.95 0.3 0.15 0.43 0.35 0.9 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.9 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.35 1.0 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.35 1.0 2 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.95 0.4 0.15 0.33 0.35 1.0 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.4 0.15 0.33 0.35 1.0 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.4 0.25 0.33 0.35 1.0 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.6 0.25 0.33 0.35 1.0 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.8 0.25 0.33 0.35 1.0 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.33 0.35 1.0 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.45 0.15 0.28 0.4 0.75 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.75 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.45 0.15 0.48 0.4 0.75 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 1.0 0.25 0.13 0.55 1.0 2 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.75 1.0 2 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.75 1.0 3 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.75 1.0 4 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.75 1.0 5 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.75 1.0 5 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.2 0.45 0.28 0.95 1.2 5 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.2 0.45 0.28 0.75 1.2 6 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.2 0.45 0.28 0.95 1.0 6 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.2 0.25 0.28 0.95 1.2 6 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.0 0.45 0.28 0.95 1.2 6 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.2 0.45 0.28 0.95 1.2 6 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.2 0.45 0.28 0.95 1.2 6 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.3 0.65 0.15 0.28 0.4 0.55 2 3 1 1 | 13 | 181.64/273.8 | 59.71 | 1.08 | schematic: CLK->Z 181.6 ps > target 144.4 ps at typ |
| 0.75 0.3 1.0 0.25 0.13 0.75 1.0 5 3 1 1 | 16 | 210.35/326.49 | 96.215 | 1.08 | schematic: CLK->Z 210.4 ps > target 144.4 ps at typ |
| 0.65 0.35 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 147.29/219.85 | 59.281 | 1.08 | schematic: CLK->Z 147.3 ps > target 144.4 ps at typ |
| 0.65 0.35 0.3 0.15 0.43 0.3 0.9 2 3 1 1 | 13 | 147.05/219.49 | 59.282 | 1.0799 | schematic: CLK->Z 147.0 ps > target 144.4 ps at typ |
| 0.65 0.35 0.3 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 149.38/223.1 | 59.849 | 1.08 | schematic: CLK->Z 149.4 ps > target 144.4 ps at typ |
| 0.65 0.35 0.4 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 150.22/224.61 | 60.345 | 1.08 | schematic: CLK->Z 150.2 ps > target 144.4 ps at typ |
| 0.65 0.35 0.3 0.15 0.43 0.35 0.9 2 3 1 1 | 13 | 148.7/222.09 | 59.809 | 1.0799 | schematic: CLK->Z 148.7 ps > target 144.4 ps at typ |
| 0.65 0.35 0.4 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 147.44/220.41 | 61.153 | 1.08 | schematic: CLK->Z 147.4 ps > target 144.4 ps at typ |
| 0.75 0.35 0.4 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 146.45/217.84 | 62.059 | 1.08 | schematic: CLK->Z 146.5 ps > target 144.4 ps at typ |
| 0.75 0.35 0.4 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 150.81/225.62 | 63.525 | 1.08 | schematic: CLK->Z 150.8 ps > target 144.4 ps at typ |
| 0.75 0.35 0.6 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 152.24/228.2 | 64.478 | 1.08 | schematic: CLK->Z 152.2 ps > target 144.4 ps at typ |
| 0.75 0.35 0.8 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 153.62/230.67 | 65.37 | 1.08 | schematic: CLK->Z 153.6 ps > target 144.4 ps at typ |
| 0.75 0.35 1.0 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 154.98/233.07 | 66.229 | 1.08 | schematic: CLK->Z 155.0 ps > target 144.4 ps at typ |
| 0.75 0.35 0.45 0.15 0.48 0.4 0.75 2 3 1 1 | 13 | 157.27/234.82 | 60.792 | 1.08 | schematic: CLK->Z 157.3 ps > target 144.4 ps at typ |
| 0.65 0.4 0.3 0.15 0.38 0.3 0.9 1 3 1 1 | 12 | 173.6/260.86 | 54.663 | 1.0799 | schematic: CLK->Z 173.6 ps > target 144.4 ps at typ |
| 0.65 0.4 0.3 0.15 0.43 0.3 0.9 1 3 1 1 | 12 | 173.48/260.72 | 54.646 | 1.0799 | schematic: CLK->Z 173.5 ps > target 144.4 ps at typ |
| 0.65 0.4 0.3 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.4 0.3 0.15 0.43 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.4 0.3 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 145.01/216.49 | 59.465 | 1.0799 | schematic: CLK->Z 145.0 ps > target 144.4 ps at typ |
| 0.65 0.4 0.3 0.15 0.43 0.3 0.85 2 3 1 1 | 13 | 144.8/216.19 | 59.468 | 1.0799 | schematic: CLK->Z 144.8 ps > target 144.4 ps at typ |
| 0.65 0.4 0.3 0.15 0.33 0.3 0.9 2 3 1 1 | 13 | 143.61/214.31 | 59.901 | 1.0799 |  |
| 0.65 0.4 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 143.24/213.77 | 59.869 | 1.0799 |  |
| 0.6 0.4 0.3 0.15 0.38 0.3 0.9 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.7 0.4 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 142.75/212.45 | 60.323 | 1.0799 |  |
| 0.65 0.4 0.35 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 143.65/214.5 | 60.122 | 1.0799 |  |
| 0.65 0.4 0.3 0.15 0.38 0.3 0.9 2 3 2 1 | 13 | 145.65/218.06 | 61.302 | 1.08 | schematic: CLK->Z 145.7 ps > target 144.4 ps at typ |
| 0.35 0.4 0.3 0.15 0.38 0.3 0.9 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.4 0.3 0.15 0.38 0.3 0.9 2 3 1 2 | 17 | 147.3/217.21 | 65.983 | 1.0798 | schematic: CLK->Z 147.3 ps > target 144.4 ps at typ |
| 0.65 0.4 0.3 0.2 0.38 0.3 0.9 2 3 1 1 | 13 | 145.5/217.73 | 60.613 | 1.0799 | schematic: CLK->Z 145.5 ps > target 144.4 ps at typ |
| 0.65 0.4 0.3 0.15 0.43 0.3 0.9 2 3 1 1 | 13 | 143.02/213.46 | 59.873 | 1.0799 |  |
| 0.6 0.4 0.3 0.15 0.43 0.3 0.9 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.7 0.4 0.3 0.15 0.43 0.3 0.9 2 3 1 1 | 13 | 142.56/212.18 | 60.329 | 1.0799 |  |
| 0.65 0.4 0.35 0.15 0.43 0.3 0.9 2 3 1 1 | 13 | 143.43/214.2 | 60.127 | 1.0799 |  |
| 0.65 0.4 0.3 0.15 0.43 0.3 0.9 2 3 2 1 | 13 | 145.44/217.76 | 61.307 | 1.08 | schematic: CLK->Z 145.4 ps > target 144.4 ps at typ |
| 0.35 0.4 0.3 0.15 0.43 0.3 0.9 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.4 0.3 0.15 0.43 0.3 0.9 2 3 1 2 | 18 | 147.21/217.07 | 65.989 | 1.0798 | schematic: CLK->Z 147.2 ps > target 144.4 ps at typ |
| 0.65 0.4 0.3 0.2 0.43 0.3 0.9 2 3 1 1 | 13 | 145.31/217.4 | 60.648 | 1.0799 | schematic: CLK->Z 145.3 ps > target 144.4 ps at typ |
| 0.65 0.4 0.3 0.15 0.48 0.3 0.9 2 3 1 1 | 13 | 142.91/213.3 | 59.902 | 1.0799 |  |
| 0.65 0.4 0.3 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 141.75/211.48 | 60.274 | 1.0799 |  |
| 0.65 0.4 0.3 0.15 0.43 0.3 0.95 2 3 1 1 | 13 | 141.54/211.16 | 60.28 | 1.0799 |  |
| 0.65 0.4 0.3 0.15 0.38 0.35 0.9 2 3 1 1 | 13 | 144.86/216.3 | 60.4 | 1.0799 | schematic: CLK->Z 144.9 ps > target 144.4 ps at typ |
| 0.65 0.4 0.3 0.15 0.43 0.35 0.9 2 3 1 1 | 13 | 144.63/215.97 | 60.402 | 1.0799 | schematic: CLK->Z 144.6 ps > target 144.4 ps at typ |
| 0.65 0.4 0.3 0.15 0.38 0.3 0.6 3 3 1 1 | 14 | 148.2/221.94 | 61.489 | 1.0799 | schematic: CLK->Z 148.2 ps > target 144.4 ps at typ |
| 0.65 0.4 0.3 0.15 0.43 0.3 0.6 3 3 1 1 | 14 | 147.95/221.57 | 61.486 | 1.0799 | schematic: CLK->Z 148.0 ps > target 144.4 ps at typ |
| 0.65 0.4 0.3 0.15 0.38 0.3 0.9 3 3 1 1 | 14 | 139.97/209.14 | 65.138 | 1.0799 |  |
| 0.65 0.4 0.3 0.15 0.43 0.3 0.9 3 3 1 1 | 14 | 139.7/208.72 | 65.143 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.43 0.3 0.9 1 3 1 1 | 12 | 170.42/256.37 | 55.248 | 1.0799 | schematic: CLK->Z 170.4 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.9 1 3 1 1 | 12 | 171.77/258.4 | 55.599 | 1.0799 | schematic: CLK->Z 171.8 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.35 0.9 1 3 1 1 | 12 | 172.53/259.75 | 56.059 | 1.0799 | schematic: CLK->Z 172.5 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.43 0.35 0.9 1 3 1 1 | 12 | 171.42/257.93 | 55.525 | 1.0799 | schematic: CLK->Z 171.4 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.35 1.0 1 3 1 1 | 12 | 164.8/247.76 | 56.425 | 1.0799 | schematic: CLK->Z 164.8 ps > target 144.4 ps at typ |
| 0.75 0.45 0.4 0.15 0.33 0.35 1.0 1 3 1 1 | 12 | 164.72/246.64 | 57.35 | 1.0799 | schematic: CLK->Z 164.7 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.43 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.3 0.15 0.33 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.4 0.15 0.33 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.45 0.4 0.15 0.33 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.3 0.15 0.43 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 146.54/219.39 | 59.501 | 1.0799 | schematic: CLK->Z 146.5 ps > target 144.4 ps at typ |
| 0.65 0.45 0.35 0.15 0.48 0.3 0.75 2 3 1 1 | 13 | 146.29/219.04 | 59.53 | 1.0799 | schematic: CLK->Z 146.3 ps > target 144.4 ps at typ |
| 0.65 0.45 0.45 0.15 0.48 0.3 0.75 2 3 1 1 | 13 | 147.05/220.41 | 60.012 | 1.0799 | schematic: CLK->Z 147.1 ps > target 144.4 ps at typ |
| 0.75 0.45 0.45 0.15 0.48 0.3 0.75 2 3 1 1 | 13 | 146.34/218.21 | 60.931 | 1.0799 | schematic: CLK->Z 146.3 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.43 0.3 0.85 2 3 1 1 | 13 | 141.37/211.25 | 60.059 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 139.78/208.75 | 60.457 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.43 0.3 0.9 2 3 1 1 | 13 | 139.59/208.48 | 60.464 | 1.0799 |  |
| 0.6 0.45 0.3 0.15 0.43 0.3 0.9 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.7 0.45 0.3 0.15 0.43 0.3 0.9 2 3 1 1 | 13 | 139.04/207.06 | 60.919 | 1.0799 |  |
| 0.65 0.45 0.35 0.15 0.43 0.3 0.9 2 3 1 1 | 13 | 139.99/209.19 | 60.718 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.43 0.3 0.9 2 3 2 1 | 13 | 141.92/212.63 | 61.903 | 1.08 |  |
| 0.35 0.45 0.3 0.15 0.43 0.3 0.9 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.3 0.15 0.43 0.3 0.9 2 3 1 2 | 18 | 142.76/210.09 | 66.58 | 1.0798 | schematic: precharge 383.5 ps > target 333.5 ps at typ |
| 0.65 0.45 0.3 0.2 0.43 0.3 0.9 2 3 1 1 | 13 | 141.78/212.24 | 61.234 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.48 0.3 0.9 2 3 1 1 | 13 | 139.5/208.35 | 60.495 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.43 0.3 0.95 2 3 1 1 | 13 | 138.06/206.15 | 60.871 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.8 2 3 1 1 | 13 | 145.62/217.81 | 60.222 | 1.0799 | schematic: CLK->Z 145.6 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.35 0.8 2 3 1 1 | 13 | 146.4/219.2 | 60.718 | 1.0799 | schematic: CLK->Z 146.4 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.43 0.35 0.8 2 3 1 1 | 13 | 145.09/217.04 | 60.187 | 1.0799 | schematic: CLK->Z 145.1 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.43 0.35 0.85 2 3 1 1 | 13 | 142.94/213.72 | 60.59 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.23 0.35 0.9 2 3 1 1 | 13 | 143.31/214.07 | 61.313 | 1.0799 |  |
| 0.65 0.45 0.4 0.15 0.23 0.35 0.9 2 3 1 1 | 13 | 144.08/215.43 | 61.813 | 1.0799 |  |
| 0.55 0.45 0.3 0.15 0.33 0.35 0.9 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 141.69/211.71 | 61.021 | 1.0799 |  |
| 0.75 0.45 0.3 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 140.57/208.87 | 61.928 | 1.0799 |  |
| 0.55 0.45 0.4 0.15 0.33 0.35 0.9 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.4 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 142.46/213.09 | 61.523 | 1.0799 |  |
| 0.75 0.45 0.4 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 141.28/210.14 | 62.429 | 1.0799 |  |
| 0.65 0.45 0.5 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 143.2/214.42 | 62.004 | 1.08 |  |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.9 2 3 2 1 | 13 | 144.01/215.85 | 62.458 | 1.08 |  |
| 0.65 0.45 0.4 0.15 0.33 0.35 0.9 2 3 2 1 | 13 | 145.44/218.33 | 63.34 | 1.08 | schematic: CLK->Z 145.4 ps > target 144.4 ps at typ |
| 0.35 0.45 0.3 0.15 0.33 0.35 0.9 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.9 2 3 1 2 | 17 | 144.13/212.21 | 67.134 | 1.0798 | schematic: precharge 374.6 ps > target 333.5 ps at typ |
| 0.35 0.45 0.4 0.15 0.33 0.35 0.9 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.4 0.15 0.33 0.35 0.9 2 3 1 2 | 17 | 144.7/213.24 | 67.615 | 1.08 | schematic: CLK->Z 144.7 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.25 0.33 0.35 0.9 2 3 1 1 | 13 | 146.2/219.64 | 62.499 | 1.0799 | schematic: CLK->Z 146.2 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.25 0.33 0.35 0.9 2 3 1 1 | 13 | 146.97/221.01 | 63.002 | 1.0799 | schematic: CLK->Z 147.0 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.9 2 3 1 1 | 13 | 141.34/211.21 | 60.989 | 1.0799 |  |
| 0.55 0.45 0.3 0.15 0.43 0.35 0.9 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.3 0.15 0.43 0.35 0.9 2 3 1 1 | 13 | 141.15/210.92 | 60.994 | 1.0799 |  |
| 0.6 0.45 0.3 0.15 0.43 0.35 0.9 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.45 0.3 0.15 0.43 0.35 0.9 2 3 1 1 | 13 | 140.13/208.24 | 61.907 | 1.0799 |  |
| 0.7 0.45 0.3 0.15 0.43 0.35 0.9 2 3 1 1 | 13 | 140.53/209.38 | 61.449 | 1.0799 |  |
| 0.65 0.45 0.35 0.15 0.43 0.35 0.9 2 3 1 1 | 13 | 141.54/211.63 | 61.248 | 1.0799 |  |
| 0.65 0.45 0.4 0.15 0.43 0.35 0.9 2 3 1 1 | 13 | 141.92/212.32 | 61.497 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.43 0.35 0.9 2 3 2 1 | 13 | 143.47/215.09 | 62.433 | 1.08 |  |
| 0.35 0.45 0.3 0.15 0.43 0.35 0.9 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.3 0.15 0.43 0.35 0.9 2 3 1 2 | 18 | 143.89/211.85 | 67.114 | 1.0798 | schematic: precharge 374.9 ps > target 333.5 ps at typ |
| 0.65 0.45 0.3 0.2 0.43 0.35 0.9 2 3 1 1 | 13 | 143.33/214.71 | 61.765 | 1.0799 |  |
| 0.65 0.45 0.3 0.25 0.43 0.35 0.9 2 3 1 1 | 13 | 145.66/218.58 | 62.563 | 1.0799 | schematic: CLK->Z 145.7 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.48 0.35 0.9 2 3 1 1 | 13 | 141.04/210.77 | 61.023 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.53 0.35 0.9 2 3 1 1 | 13 | 141.01/210.74 | 61.069 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.43 0.35 0.95 2 3 1 1 | 13 | 139.6/208.54 | 61.4 | 1.0799 |  |
| 0.65 0.45 0.4 0.15 0.23 0.35 1.0 2 3 1 1 | 13 | 141.24/211.08 | 62.611 | 1.0799 |  |
| 0.75 0.45 0.4 0.15 0.23 0.35 1.0 2 3 1 1 | 13 | 139.63/207.45 | 63.501 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 138.84/207.35 | 61.828 | 1.0799 |  |
| 0.75 0.45 0.3 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 137.56/204.25 | 62.734 | 1.0799 |  |
| 0.55 0.45 0.4 0.15 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.4 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 139.62/208.74 | 62.333 | 1.0799 |  |
| 0.75 0.45 0.4 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 138.26/205.52 | 63.238 | 1.0799 |  |
| 0.85 0.45 0.4 0.15 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.5 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 140.37/210.06 | 62.821 | 1.08 |  |
| 0.75 0.45 0.5 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 138.95/206.72 | 63.727 | 1.08 |  |
| 0.65 0.45 0.3 0.15 0.33 0.35 1.0 2 3 2 1 | 13 | 141.16/211.49 | 63.282 | 1.08 |  |
| 0.75 0.45 0.3 0.15 0.33 0.35 1.0 2 3 2 1 | 13 | 139.68/208.0 | 64.19 | 1.08 |  |
| 0.65 0.45 0.4 0.15 0.33 0.35 1.0 2 3 2 1 | 13 | 142.56/213.96 | 64.172 | 1.08 |  |
| 0.75 0.45 0.4 0.15 0.33 0.35 1.0 2 3 2 1 | 13 | 140.96/210.26 | 65.086 | 1.08 |  |
| 0.35 0.45 0.4 0.15 0.33 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.4 0.45 0.4 0.15 0.33 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.4 0.15 0.33 0.35 1.0 2 3 1 2 | 17 | 141.27/207.93 | 68.417 | 1.08 |  |
| 0.75 0.45 0.4 0.15 0.33 0.35 1.0 2 3 1 2 | 17 | 142.91/209.93 | 70.278 | 1.0799 | schematic: precharge 339.4 ps > target 333.5 ps at typ |
| 0.65 0.45 0.4 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 143.99/216.45 | 63.794 | 1.0799 |  |
| 0.75 0.45 0.4 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 142.19/212.34 | 64.68 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.43 0.35 1.0 2 3 1 1 | 13 | 138.28/206.53 | 61.807 | 1.0799 |  |
| 0.65 0.45 0.4 0.15 0.43 0.35 1.0 2 3 1 1 | 13 | 139.06/207.93 | 62.314 | 1.0799 |  |
| 0.75 0.45 0.4 0.15 0.43 0.35 1.0 2 3 1 1 | 13 | 137.82/204.89 | 63.224 | 1.0799 |  |
| 0.65 0.45 0.4 0.15 0.33 0.35 1.1 2 3 1 1 | 13 | 137.54/205.62 | 63.148 | 1.0799 |  |
| 0.75 0.45 0.4 0.15 0.33 0.35 1.1 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.45 0.45 0.15 0.48 0.4 0.75 2 3 1 1 | 13 | 149.34/222.91 | 61.989 | 1.0799 | schematic: CLK->Z 149.3 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.43 0.4 0.9 2 3 1 1 | 13 | 142.67/213.32 | 61.521 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.33 0.45 0.9 2 3 1 1 | 13 | 144.8/216.6 | 62.083 | 1.0799 | schematic: CLK->Z 144.8 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.45 0.9 2 3 1 1 | 13 | 145.58/217.99 | 62.578 | 1.0799 | schematic: CLK->Z 145.6 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.43 0.45 0.9 2 3 1 1 | 13 | 144.21/215.73 | 62.045 | 1.0799 |  |
| 0.65 0.45 0.4 0.15 0.33 0.45 1.0 2 3 1 1 | 13 | 142.63/213.49 | 63.383 | 1.0799 |  |
| 0.75 0.45 0.4 0.15 0.33 0.45 1.0 2 3 1 1 | 13 | 141.04/209.86 | 64.289 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.33 0.3 0.6 3 3 1 1 | 14 | 144.98/217.22 | 62.12 | 1.0799 | schematic: CLK->Z 145.0 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.3 0.6 3 3 1 1 | 14 | 145.76/218.62 | 62.616 | 1.0799 | schematic: CLK->Z 145.8 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.43 0.3 0.6 3 3 1 1 | 14 | 144.38/216.34 | 62.081 | 1.0799 |  |
| 0.65 0.45 0.4 0.15 0.33 0.3 0.65 3 3 1 1 | 14 | 143.42/214.91 | 63.219 | 1.0799 |  |
| 0.75 0.45 0.4 0.15 0.33 0.3 0.65 3 3 1 1 | 14 | 141.85/211.31 | 64.124 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.43 0.3 0.9 3 3 1 1 | 14 | 135.98/203.2 | 65.746 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.9 3 3 1 1 | 14 | 138.69/207.47 | 66.549 | 1.0799 |  |
| 0.65 0.45 0.4 0.15 0.33 0.35 0.9 3 3 1 1 | 14 | 139.46/208.88 | 67.032 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.43 0.35 0.9 3 3 1 1 | 14 | 138.02/206.45 | 66.523 | 1.0799 |  |
| 0.65 0.45 0.4 0.15 0.33 0.35 1.0 3 3 1 1 | 14 | 138.5/207.55 | 68.251 | 1.0799 |  |
| 0.75 0.45 0.4 0.15 0.33 0.35 1.0 3 3 1 1 | 14 | 136.0/202.35 | 69.161 | 1.0799 |  |
| 0.65 0.5 0.3 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 143.21/214.59 | 59.844 | 1.0799 | schematic: data->Z 144.6 ps > target 144.4 ps at typ |
| 0.65 0.5 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 143.6/215.28 | 60.095 | 1.0799 | schematic: data->Z 144.9 ps > target 144.4 ps at typ |
| 0.65 0.5 0.3 0.15 0.43 0.3 0.9 2 3 1 1 | 13 | 136.63/204.33 | 61.058 | 1.0799 |  |
| 0.65 0.5 0.3 0.15 0.43 0.35 0.9 2 3 1 1 | 13 | 138.14/206.7 | 61.588 | 1.0799 |  |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 1 3 1 1 | 12 | 181.41/274.53 | 55.941 | 1.0799 | schematic: CLK->Z 181.4 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 1 3 1 1 | 12 | 181.78/275.19 | 56.171 | 1.0799 | schematic: CLK->Z 181.8 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.48 0.3 0.75 1 3 1 1 | 12 | 181.84/275.32 | 56.157 | 1.0799 | schematic: CLK->Z 181.8 ps > target 144.4 ps at typ |
| 0.65 0.55 0.45 0.15 0.48 0.3 0.75 1 3 1 1 | 12 | 182.56/276.59 | 56.604 | 1.0799 | schematic: CLK->Z 182.6 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.48 0.3 0.75 1 3 1 1 | 12 | 182.57/275.6 | 57.544 | 1.0799 | schematic: CLK->Z 182.6 ps > target 144.4 ps at typ |
| 0.75 0.55 0.4 0.15 0.33 0.35 1.0 1 3 1 1 | 12 | 159.3/239.15 | 58.552 | 1.0799 | schematic: CLK->Z 159.3 ps > target 144.4 ps at typ |
| 0.75 0.55 0.4 0.25 0.33 0.35 1.0 1 3 1 1 | 12 | 164.06/247.09 | 60.123 | 1.0799 | schematic: CLK->Z 164.1 ps > target 144.4 ps at typ |
| 0.75 0.55 0.6 0.25 0.33 0.35 1.0 1 3 1 1 | 12 | 165.32/249.28 | 61.018 | 1.08 | schematic: CLK->Z 165.3 ps > target 144.4 ps at typ |
| 0.75 0.55 0.8 0.25 0.33 0.35 1.0 1 3 1 1 | 12 | 166.54/251.37 | 61.873 | 1.08 | schematic: CLK->Z 166.5 ps > target 144.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.33 0.35 1.0 1 3 1 1 | 12 | 167.73/253.41 | 62.709 | 1.08 | schematic: CLK->Z 167.7 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.48 0.4 0.75 1 3 1 1 | 12 | 184.54/278.65 | 58.1 | 1.0799 | schematic: CLK->Z 184.5 ps > target 144.4 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.55 0.35 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.55 0.35 0.15 0.48 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.55 0.45 0.15 0.48 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.45 0.15 0.48 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.4 0.15 0.33 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.4 0.25 0.33 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.6 0.25 0.33 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.8 0.25 0.33 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 1.0 0.25 0.33 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.45 0.15 0.48 0.8 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.65 2 3 1 1 | 13 | 147.64/222.23 | 59.902 | 1.0799 | schematic: CLK->Z 147.6 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.48 0.3 0.65 2 3 1 1 | 13 | 147.48/222.03 | 59.929 | 1.0799 | schematic: CLK->Z 147.5 ps > target 144.4 ps at typ |
| 0.65 0.55 0.45 0.15 0.48 0.3 0.65 2 3 1 1 | 13 | 148.21/223.32 | 60.405 | 1.0799 | schematic: CLK->Z 148.2 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.48 0.3 0.65 2 3 1 1 | 13 | 147.4/220.97 | 61.329 | 1.0799 | schematic: CLK->Z 147.4 ps > target 144.4 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.7 2 3 1 1 | 13 | 143.69/215.87 | 60.046 | 1.0799 | schematic: data->Z 146.5 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.7 2 3 1 1 | 13 | 144.06/216.54 | 60.295 | 1.0799 | schematic: data->Z 146.7 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.28 0.3 0.75 2 3 1 1 | 13 | 141.84/212.89 | 60.812 | 1.0799 | schematic: data->Z 144.8 ps > target 144.4 ps at typ |
| 0.65 0.55 0.3 0.15 0.33 0.3 0.75 2 3 1 1 | 13 | 140.97/211.52 | 60.471 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.33 0.3 0.75 2 3 1 1 | 13 | 141.35/212.19 | 60.723 | 1.0799 |  |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 140.7/211.13 | 60.441 | 1.0799 |  |
| 0.6 0.55 0.3 0.15 0.38 0.3 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.7 0.55 0.3 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 140.13/209.67 | 60.897 | 1.0799 |  |
| 0.55 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 141.07/211.8 | 60.693 | 1.0799 |  |
| 0.6 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 140.09/209.18 | 61.607 | 1.0799 |  |
| 0.7 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 140.49/210.31 | 61.149 | 1.0799 |  |
| 0.65 0.55 0.4 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 141.44/212.45 | 60.937 | 1.0799 |  |
| 0.65 0.55 0.45 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 141.79/213.08 | 61.177 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 140.75/210.35 | 62.092 | 1.0799 |  |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 2 3 2 1 | 13 | 142.9/215.06 | 61.853 | 1.0799 | schematic: data->Z 145.1 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 3 2 1 | 13 | 143.58/216.25 | 62.293 | 1.08 | schematic: data->Z 145.6 ps > target 144.4 ps at typ |
| 0.35 0.55 0.3 0.15 0.38 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 2 3 1 2 | 17 | 143.05/211.08 | 66.549 | 1.0799 | schematic: precharge 377.5 ps > target 333.5 ps at typ |
| 0.35 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 2 | 17 | 143.32/211.56 | 66.797 | 1.0799 | schematic: precharge 345.9 ps > target 333.5 ps at typ |
| 0.65 0.55 0.3 0.2 0.38 0.3 0.75 2 3 1 1 | 13 | 142.85/214.87 | 61.187 | 1.0799 | schematic: data->Z 145.9 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.2 0.38 0.3 0.75 2 3 1 1 | 13 | 143.22/215.53 | 61.439 | 1.0799 | schematic: data->Z 146.1 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.25 0.38 0.3 0.75 2 3 1 1 | 13 | 145.55/219.39 | 62.226 | 1.0799 | schematic: CLK->Z 145.5 ps > target 144.4 ps at typ |
| 0.65 0.55 0.3 0.15 0.43 0.3 0.75 2 3 1 1 | 13 | 140.56/210.93 | 60.447 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.43 0.3 0.75 2 3 1 1 | 13 | 140.94/211.61 | 60.699 | 1.0799 |  |
| 0.55 0.55 0.35 0.15 0.48 0.3 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.35 0.15 0.48 0.3 0.75 2 3 1 1 | 13 | 140.89/211.55 | 60.73 | 1.0799 |  |
| 0.75 0.55 0.35 0.15 0.48 0.3 0.75 2 3 1 1 | 13 | 139.98/209.05 | 61.648 | 1.0799 |  |
| 0.55 0.55 0.45 0.15 0.48 0.3 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.45 0.15 0.48 0.3 0.75 2 3 1 1 | 13 | 141.61/212.84 | 61.214 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.48 0.3 0.75 2 3 1 1 | 13 | 140.64/210.23 | 62.134 | 1.0799 |  |
| 0.85 0.55 0.45 0.15 0.48 0.3 0.75 2 3 1 1 | 13 | 140.3/208.78 | 63.058 | 1.0799 |  |
| 0.65 0.55 0.55 0.15 0.48 0.3 0.75 2 3 1 1 | 13 | 142.3/214.08 | 61.677 | 1.0799 | schematic: data->Z 144.5 ps > target 144.4 ps at typ |
| 0.75 0.55 0.55 0.15 0.48 0.3 0.75 2 3 1 1 | 13 | 141.27/211.34 | 62.6 | 1.0799 |  |
| 0.65 0.55 0.3 0.15 0.48 0.3 0.75 2 3 2 1 | 13 | 142.71/214.83 | 61.89 | 1.0799 | schematic: data->Z 144.8 ps > target 144.4 ps at typ |
| 0.75 0.55 0.3 0.15 0.48 0.3 0.75 2 3 2 1 | 13 | 141.64/212.01 | 62.815 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.48 0.3 0.75 2 3 2 1 | 13 | 143.4/216.01 | 62.329 | 1.08 | schematic: data->Z 145.3 ps > target 144.4 ps at typ |
| 0.65 0.55 0.45 0.15 0.48 0.3 0.75 2 3 2 1 | 13 | 144.74/218.31 | 63.186 | 1.08 | schematic: CLK->Z 144.7 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.48 0.3 0.75 2 3 2 1 | 13 | 143.44/215.15 | 64.116 | 1.08 |  |
| 0.35 0.55 0.35 0.15 0.48 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.35 0.15 0.48 0.3 0.75 2 3 1 2 | 18 | 143.34/211.6 | 66.838 | 1.0799 | schematic: precharge 346.2 ps > target 333.5 ps at typ |
| 0.35 0.55 0.45 0.15 0.48 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.4 0.55 0.45 0.15 0.48 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.45 0.15 0.48 0.3 0.75 2 3 1 2 | 18 | 143.86/212.54 | 67.328 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.48 0.3 0.75 2 3 1 2 | 18 | 145.41/214.15 | 69.189 | 1.0799 | schematic: CLK->Z 145.4 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.25 0.48 0.3 0.75 2 3 1 1 | 13 | 145.48/219.14 | 62.366 | 1.0799 | schematic: CLK->Z 145.5 ps > target 144.4 ps at typ |
| 0.65 0.55 0.45 0.25 0.48 0.3 0.75 2 3 1 1 | 13 | 146.21/220.43 | 62.853 | 1.0799 | schematic: CLK->Z 146.2 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.25 0.48 0.3 0.75 2 3 1 1 | 13 | 144.85/217.09 | 63.76 | 1.0799 | schematic: CLK->Z 144.8 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.58 0.3 0.75 2 3 1 1 | 14 | 140.97/211.69 | 60.837 | 1.0799 |  |
| 0.65 0.55 0.45 0.15 0.58 0.3 0.75 2 3 1 1 | 14 | 141.69/212.98 | 61.322 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.58 0.3 0.75 2 3 1 1 | 14 | 140.76/210.43 | 62.245 | 1.0799 |  |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.8 2 3 1 1 | 13 | 138.16/207.17 | 60.84 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.8 2 3 1 1 | 13 | 138.54/207.84 | 61.093 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 136.42/204.52 | 61.495 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.48 0.3 0.85 2 3 1 1 | 13 | 136.21/204.23 | 61.538 | 1.0799 |  |
| 0.65 0.55 0.45 0.15 0.48 0.3 0.85 2 3 1 1 | 13 | 136.93/205.53 | 62.031 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.48 0.3 0.85 2 3 1 1 | 13 | 135.8/202.63 | 62.947 | 1.0799 |  |
| 0.65 0.55 0.3 0.15 0.38 0.35 0.75 2 3 1 1 | 13 | 142.27/213.6 | 60.977 | 1.0799 | schematic: data->Z 145.1 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.35 0.75 2 3 1 1 | 13 | 142.65/214.27 | 61.228 | 1.0799 | schematic: data->Z 145.4 ps > target 144.4 ps at typ |
| 0.75 0.55 0.4 0.25 0.33 0.35 0.8 2 3 1 1 | 13 | 143.39/214.94 | 64.275 | 1.0799 | schematic: data->Z 144.4 ps > target 144.4 ps at typ |
| 0.75 0.55 0.6 0.25 0.33 0.35 0.8 2 3 1 1 | 13 | 144.67/217.16 | 65.22 | 1.08 | schematic: CLK->Z 144.7 ps > target 144.4 ps at typ |
| 0.75 0.55 0.8 0.25 0.33 0.35 0.8 2 3 1 1 | 13 | 145.89/219.28 | 66.109 | 1.08 | schematic: CLK->Z 145.9 ps > target 144.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.33 0.35 0.8 2 3 1 1 | 13 | 147.08/221.33 | 66.968 | 1.08 | schematic: CLK->Z 147.1 ps > target 144.4 ps at typ |
| 0.65 0.55 0.3 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 136.03/203.8 | 62.202 | 1.0799 |  |
| 0.65 0.55 0.4 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 136.76/205.13 | 62.707 | 1.0799 |  |
| 0.75 0.55 0.4 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 135.32/201.74 | 63.611 | 1.0799 |  |
| 0.75 0.55 0.4 0.25 0.33 0.35 0.9 2 3 1 1 | 13 | 139.08/208.2 | 65.051 | 1.0799 |  |
| 0.65 0.55 0.3 0.15 0.43 0.35 0.9 2 3 1 1 | 13 | 135.57/203.13 | 62.184 | 1.0799 |  |
| 0.75 0.55 0.4 0.25 0.13 0.35 1.0 2 3 1 1 | 13 | 142.37/213.0 | 67.308 | 1.0799 | schematic: data->Z 144.9 ps > target 144.4 ps at typ |
| 0.75 0.55 0.6 0.25 0.13 0.35 1.0 2 3 1 1 | 13 | 143.63/215.2 | 68.278 | 1.08 | schematic: data->Z 145.7 ps > target 144.4 ps at typ |
| 0.75 0.55 0.8 0.25 0.13 0.35 1.0 2 3 1 1 | 13 | 144.87/217.32 | 69.19 | 1.08 | schematic: CLK->Z 144.9 ps > target 144.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.35 1.0 2 3 1 1 | 13 | 146.08/219.42 | 70.068 | 1.08 | schematic: CLK->Z 146.1 ps > target 144.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.35 1.0 2 3 1 2 | 17 | 143.58/211.61 | 76.905 | 1.08 |  |
| 0.75 0.55 0.4 0.15 0.23 0.35 1.0 2 3 1 1 | 13 | 133.43/198.68 | 64.662 | 1.0799 |  |
| 0.75 0.55 0.4 0.25 0.23 0.35 1.0 2 3 1 1 | 13 | 137.04/205.3 | 65.98 | 1.0799 |  |
| 0.75 0.55 0.3 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 131.59/195.82 | 63.913 | 1.0799 |  |
| 0.65 0.55 0.4 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 133.85/200.66 | 63.516 | 1.0799 |  |
| 0.75 0.55 0.4 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 132.25/197.01 | 64.418 | 1.0799 |  |
| 0.85 0.55 0.4 0.15 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.5 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 132.89/198.14 | 64.911 | 1.0799 |  |
| 0.75 0.55 0.3 0.15 0.33 0.35 1.0 2 3 2 1 | 13 | 133.58/199.36 | 65.375 | 1.08 |  |
| 0.75 0.55 0.4 0.15 0.33 0.35 1.0 2 3 2 1 | 13 | 134.79/201.47 | 66.277 | 1.08 |  |
| 0.4 0.55 0.4 0.15 0.33 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.55 0.4 0.15 0.33 0.35 1.0 2 3 1 2 | 17 | 135.21/198.07 | 71.457 | 1.0799 | schematic: precharge 342.7 ps > target 333.5 ps at typ |
| 0.75 0.55 0.3 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 135.24/202.12 | 65.334 | 1.0799 |  |
| 0.55 0.55 0.4 0.25 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.4 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 137.92/207.79 | 64.958 | 1.0799 |  |
| 0.75 0.55 0.4 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 135.9/203.29 | 65.841 | 1.0799 |  |
| 0.85 0.55 0.4 0.25 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.55 0.4 0.25 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.5 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 136.54/204.42 | 66.335 | 1.0799 |  |
| 0.55 0.55 0.6 0.25 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.55 0.6 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 137.16/205.51 | 66.81 | 1.08 |  |
| 0.95 0.55 0.6 0.25 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.55 0.55 0.8 0.25 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.55 0.8 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 138.36/207.61 | 67.719 | 1.08 |  |
| 0.95 0.55 0.8 0.25 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.55 0.55 1.0 0.25 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.55 1.0 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 139.56/209.66 | 68.589 | 1.08 |  |
| 0.95 0.55 1.0 0.25 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 1.2 0.25 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.3 0.25 0.33 0.35 1.0 2 3 2 1 | 13 | 137.22/205.63 | 66.802 | 1.08 |  |
| 0.75 0.55 0.4 0.25 0.33 0.35 1.0 2 3 2 1 | 13 | 138.43/207.74 | 67.707 | 1.08 |  |
| 0.75 0.55 0.5 0.25 0.33 0.35 1.0 2 3 2 1 | 13 | 139.63/209.8 | 68.578 | 1.08 |  |
| 0.75 0.55 0.6 0.25 0.33 0.35 1.0 2 3 2 1 | 13 | 140.8/211.81 | 69.428 | 1.08 |  |
| 0.75 0.55 0.8 0.25 0.33 0.35 1.0 2 3 2 1 | 13 | 143.08/215.76 | 71.1 | 1.08 |  |
| 0.75 0.55 1.0 0.25 0.33 0.35 1.0 2 3 2 1 | 13 | 145.35/219.64 | 72.798 | 1.08 | schematic: CLK->Z 145.3 ps > target 144.4 ps at typ |
| 0.4 0.55 0.4 0.25 0.33 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.55 0.4 0.25 0.33 0.35 1.0 2 3 1 2 | 17 | 137.76/202.41 | 72.851 | 1.0799 | schematic: precharge 344.7 ps > target 333.5 ps at typ |
| 0.4 0.55 0.6 0.25 0.33 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.55 0.6 0.25 0.33 0.35 1.0 2 3 1 2 | 17 | 138.66/204.0 | 73.817 | 1.08 |  |
| 0.4 0.55 0.8 0.25 0.33 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.55 0.8 0.25 0.33 0.35 1.0 2 3 1 2 | 17 | 139.5/205.48 | 74.752 | 1.08 |  |
| 0.4 0.55 1.0 0.25 0.33 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.55 1.0 0.25 0.33 0.35 1.0 2 3 1 2 | 17 | 140.3/206.88 | 75.648 | 1.08 |  |
| 0.75 0.55 0.4 0.35 0.33 0.35 1.0 2 3 1 1 | 13 | 139.95/210.04 | 67.379 | 1.0799 |  |
| 0.75 0.55 0.4 0.45 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.45 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.55 0.6 0.45 0.33 0.35 1.0 2 3 1 1 | 13 | 145.46/219.38 | 69.942 | 1.08 | schematic: CLK->Z 145.5 ps > target 144.4 ps at typ |
| 0.75 0.55 0.8 0.45 0.33 0.35 1.0 2 3 1 1 | 13 | 146.69/221.53 | 70.858 | 1.08 | schematic: CLK->Z 146.7 ps > target 144.4 ps at typ |
| 0.75 0.55 1.0 0.45 0.33 0.35 1.0 2 3 1 1 | 13 | 147.88/223.63 | 71.736 | 1.08 | schematic: CLK->Z 147.9 ps > target 144.4 ps at typ |
| 0.75 0.55 0.4 0.15 0.43 0.35 1.0 2 3 1 1 | 13 | 131.89/196.51 | 64.415 | 1.0799 |  |
| 0.75 0.55 0.4 0.25 0.43 0.35 1.0 2 3 1 1 | 13 | 135.6/202.67 | 65.939 | 1.0799 |  |
| 0.75 0.55 0.4 0.25 0.53 0.35 1.0 2 3 1 1 | 13 | 135.67/202.7 | 66.147 | 1.0799 |  |
| 0.75 0.55 0.6 0.25 0.53 0.35 1.0 2 3 1 1 | 13 | 136.94/204.96 | 67.12 | 1.0799 |  |
| 0.75 0.55 0.8 0.25 0.53 0.35 1.0 2 3 1 1 | 13 | 138.14/207.08 | 68.028 | 1.08 |  |
| 0.75 0.55 1.0 0.25 0.53 0.35 1.0 2 3 1 1 | 13 | 139.33/209.13 | 68.898 | 1.08 |  |
| 0.75 0.55 0.4 0.15 0.33 0.35 1.1 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.4 0.25 0.33 0.35 1.1 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.4 0.25 0.33 0.35 1.2 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.6 0.25 0.33 0.35 1.2 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.8 0.25 0.33 0.35 1.2 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 1.0 0.25 0.33 0.35 1.2 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.55 2 3 1 1 | 13 | 162.32/244.77 | 62.663 | 1.08 | schematic: CLK->Z 162.3 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.48 0.4 0.55 2 3 1 1 | 13 | 160.35/241.61 | 61.608 | 1.0799 | schematic: CLK->Z 160.4 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.48 0.4 0.65 2 3 1 1 | 13 | 150.42/225.68 | 62.392 | 1.0799 | schematic: CLK->Z 150.4 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.28 0.4 0.75 2 3 1 1 | 13 | 144.3/215.79 | 63.281 | 1.0799 | schematic: data->Z 145.0 ps > target 144.4 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.75 2 3 1 1 | 13 | 145.55/217.96 | 64.201 | 1.08 | schematic: CLK->Z 145.6 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.4 0.75 2 3 1 1 | 13 | 144.22/216.73 | 61.76 | 1.0799 | schematic: data->Z 147.0 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.38 0.4 0.75 2 3 1 1 | 13 | 143.64/214.87 | 63.158 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.48 0.4 0.75 2 3 1 1 | 13 | 144.0/216.42 | 61.787 | 1.0799 | schematic: data->Z 146.6 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.15 0.48 0.4 0.75 2 3 1 1 | 13 | 142.84/213.51 | 62.705 | 1.0799 |  |
| 0.55 0.55 0.45 0.15 0.48 0.4 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.45 0.15 0.48 0.4 0.75 2 3 1 1 | 13 | 144.74/217.72 | 62.272 | 1.0799 | schematic: CLK->Z 144.7 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.48 0.4 0.75 2 3 1 1 | 13 | 143.5/214.7 | 63.191 | 1.0799 |  |
| 0.85 0.55 0.45 0.15 0.48 0.4 0.75 2 3 1 1 | 13 | 142.96/212.94 | 64.115 | 1.0799 |  |
| 0.95 0.55 0.45 0.15 0.48 0.4 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.55 0.55 0.15 0.48 0.4 0.75 2 3 1 1 | 13 | 144.14/215.83 | 63.659 | 1.0799 |  |
| 0.75 0.55 0.65 0.15 0.48 0.4 0.75 2 3 1 1 | 13 | 144.76/216.91 | 64.111 | 1.08 | schematic: CLK->Z 144.8 ps > target 144.4 ps at typ |
| 0.75 0.55 0.3 0.15 0.48 0.4 0.75 2 3 2 1 | 13 | 144.52/216.49 | 63.875 | 1.0799 | schematic: CLK->Z 144.5 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.48 0.4 0.75 2 3 2 1 | 13 | 146.33/219.65 | 65.181 | 1.08 | schematic: CLK->Z 146.3 ps > target 144.4 ps at typ |
| 0.4 0.55 0.45 0.15 0.48 0.4 0.75 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.55 0.45 0.15 0.48 0.4 0.75 2 3 1 2 | 18 | 147.53/217.47 | 70.246 | 1.0799 | schematic: CLK->Z 147.5 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.25 0.48 0.4 0.75 2 3 1 1 | 13 | 147.72/221.62 | 64.82 | 1.0799 | schematic: CLK->Z 147.7 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.35 0.48 0.4 0.75 2 3 1 1 | 13 | 152.13/228.72 | 66.498 | 1.0799 | schematic: CLK->Z 152.1 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.58 0.4 0.75 2 3 1 1 | 14 | 143.6/214.87 | 63.295 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.48 0.4 0.85 2 3 1 1 | 13 | 138.55/206.93 | 63.999 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.48 0.4 0.95 2 3 1 1 | 13 | 134.93/201.29 | 64.813 | 1.0799 |  |
| 0.75 0.55 0.4 0.15 0.33 0.45 1.0 2 3 1 1 | 13 | 134.9/201.13 | 65.473 | 1.0799 |  |
| 0.75 0.55 0.4 0.25 0.33 0.45 1.0 2 3 1 1 | 13 | 138.56/207.5 | 66.902 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.48 0.5 0.75 2 3 1 1 | 13 | 146.33/219.1 | 64.236 | 1.0799 | schematic: CLK->Z 146.3 ps > target 144.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.55 1.0 2 3 1 2 | 17 | 147.58/218.01 | 79.085 | 1.08 | schematic: CLK->Z 147.6 ps > target 144.4 ps at typ |
| 0.75 0.55 0.4 0.25 0.33 0.55 1.0 2 3 1 1 | 13 | 141.21/211.67 | 67.952 | 1.0799 |  |
| 0.75 0.55 0.6 0.25 0.33 0.55 1.0 2 3 1 1 | 13 | 142.47/213.9 | 68.911 | 1.08 |  |
| 0.75 0.55 0.8 0.25 0.33 0.55 1.0 2 3 1 1 | 13 | 143.68/216.03 | 69.82 | 1.08 |  |
| 0.75 0.55 1.0 0.25 0.33 0.55 1.0 2 3 1 1 | 13 | 144.87/218.08 | 70.694 | 1.08 | schematic: CLK->Z 144.9 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.48 0.6 0.75 2 3 1 1 | 13 | 149.12/223.45 | 65.271 | 1.0799 | schematic: CLK->Z 149.1 ps > target 144.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.75 1.0 2 3 1 2 | 17 | 151.49/224.27 | 81.225 | 1.08 | schematic: CLK->Z 151.5 ps > target 144.4 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.5 3 3 1 1 | 14 | 145.63/219.58 | 62.075 | 1.0799 | schematic: CLK->Z 145.6 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.5 3 3 1 1 | 14 | 146.0/220.27 | 62.325 | 1.0799 | schematic: CLK->Z 146.0 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.48 0.3 0.5 3 3 1 1 | 14 | 145.76/219.92 | 62.347 | 1.0799 | schematic: CLK->Z 145.8 ps > target 144.4 ps at typ |
| 0.65 0.55 0.45 0.15 0.48 0.3 0.5 3 3 1 1 | 14 | 146.49/221.23 | 62.831 | 1.0799 | schematic: CLK->Z 146.5 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.48 0.3 0.5 3 3 1 1 | 14 | 145.12/217.95 | 63.75 | 1.0799 | schematic: CLK->Z 145.1 ps > target 144.4 ps at typ |
| 0.75 0.55 0.4 0.15 0.33 0.3 0.65 3 3 1 1 | 14 | 135.71/202.56 | 65.308 | 1.0799 |  |
| 0.75 0.55 0.4 0.25 0.33 0.3 0.65 3 3 1 1 | 14 | 139.43/209.04 | 66.743 | 1.0799 |  |
| 0.75 0.55 0.6 0.25 0.33 0.3 0.65 3 3 1 1 | 14 | 140.7/211.27 | 67.706 | 1.08 |  |
| 0.75 0.55 0.8 0.25 0.33 0.3 0.65 3 3 1 1 | 14 | 141.91/213.39 | 68.613 | 1.08 |  |
| 0.75 0.55 1.0 0.25 0.33 0.3 0.65 3 3 1 1 | 14 | 143.09/215.46 | 69.483 | 1.08 |  |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 133.07/199.42 | 65.089 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 133.45/200.1 | 65.341 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.48 0.3 0.75 3 3 1 1 | 14 | 133.14/199.65 | 65.382 | 1.0799 |  |
| 0.65 0.55 0.45 0.15 0.48 0.3 0.75 3 3 1 1 | 14 | 133.88/200.97 | 65.885 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.48 0.3 0.75 3 3 1 1 | 14 | 131.94/196.73 | 66.796 | 1.0799 |  |
| 0.75 0.55 0.4 0.15 0.33 0.35 1.0 3 3 1 1 | 14 | 129.52/192.97 | 70.359 | 1.0799 |  |
| 0.75 0.55 0.4 0.25 0.33 0.35 1.0 3 3 1 1 | 14 | 132.87/198.95 | 71.741 | 1.0799 |  |
| 0.75 0.55 0.6 0.25 0.33 0.35 1.0 3 3 1 1 | 14 | 134.12/201.17 | 72.719 | 1.08 |  |
| 0.75 0.55 0.8 0.25 0.33 0.35 1.0 3 3 1 1 | 14 | 135.31/203.27 | 73.663 | 1.08 |  |
| 0.75 0.55 1.0 0.25 0.33 0.35 1.0 3 3 1 1 | 14 | 136.46/205.31 | 74.564 | 1.08 |  |
| 0.75 0.55 0.45 0.15 0.48 0.4 0.75 3 3 1 1 | 14 | 135.69/202.58 | 68.34 | 1.0799 |  |
| 0.75 0.55 1.0 0.25 0.13 0.75 1.0 3 3 1 2 | 18 | 147.12/217.97 | 88.897 | 1.08 | schematic: CLK->Z 147.1 ps > target 144.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.75 1.0 4 3 1 2 | 19 | 148.76/221.05 | 96.676 | 1.08 | schematic: CLK->Z 148.8 ps > target 144.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.75 1.0 5 3 1 1 | 16 | 173.81/266.38 | 98.292 | 1.08 | schematic: CLK->Z 173.8 ps > target 144.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.75 1.0 5 3 1 2 | 20 | 152.7/227.73 | 104.581 | 1.08 | schematic: CLK->Z 152.7 ps > target 144.4 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 138.49/208.16 | 61.041 | 1.0799 |  |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 138.86/208.82 | 61.293 | 1.0799 |  |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 136.91/206.24 | 61.895 | 1.0799 |  |
| 0.65 0.65 0.35 0.15 0.48 0.3 0.75 2 3 1 1 | 13 | 136.77/206.05 | 61.937 | 1.0799 |  |
| 0.65 0.65 0.45 0.15 0.48 0.3 0.75 2 3 1 1 | 13 | 137.46/207.3 | 62.426 | 1.0799 |  |
| 0.75 0.65 0.45 0.15 0.48 0.3 0.75 2 3 1 1 | 13 | 136.31/204.38 | 63.349 | 1.0799 |  |
| 0.75 0.65 0.4 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 127.69/190.83 | 65.614 | 1.0799 |  |
| 0.75 0.65 0.4 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 131.15/196.75 | 67.019 | 1.0799 |  |
| 0.75 0.65 0.45 0.15 0.48 0.4 0.75 2 3 1 1 | 13 | 139.08/208.71 | 64.405 | 1.0799 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 1 3 1 1 | 12 | 164.99/250.14 | 66.921 | 1.08 | schematic: CLK->Z 165.0 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 1 3 1 2 | 16 | 164.03/244.59 | 73.885 | 1.08 | schematic: CLK->Z 164.0 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.0 1 3 1 1 | 12 | 159.7/242.6 | 65.129 | 1.08 | schematic: CLK->Z 159.7 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 1 3 1 1 | 12 | 214.94/329.16 | 61.114 | 1.0799 | schematic: CLK->Z 214.9 ps > target 144.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 1 3 1 1 | 12 | 177.4/269.21 | 60.746 | 1.0799 | schematic: CLK->Z 177.4 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 1 3 1 1 | 12 | 178.56/271.22 | 61.622 | 1.0799 | schematic: CLK->Z 178.6 ps > target 144.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 1 3 1 1 | 12 | 177.28/269.13 | 60.542 | 1.0799 | schematic: CLK->Z 177.3 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 1 3 1 2 | 16 | 166.67/248.73 | 75.071 | 1.08 | schematic: CLK->Z 166.7 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.7 1.2 1 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.33 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 1 3 1 2 | 16 | 169.23/252.77 | 76.235 | 1.08 | schematic: CLK->Z 169.2 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.1 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.28 0.8 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.48 0.8 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.2 1 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.35 0.8 2 3 1 1 | 13 | 144.04/217.77 | 70.861 | 1.08 | schematic: data->Z 150.4 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.35 0.8 2 3 1 2 | 17 | 140.38/207.67 | 77.692 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.33 0.35 0.8 2 3 1 1 | 13 | 138.48/209.61 | 69.368 | 1.08 |  |
| 0.75 0.75 0.8 0.25 0.13 0.35 1.0 2 3 1 1 | 13 | 135.15/203.86 | 71.442 | 1.08 |  |
| 0.55 0.75 1.0 0.25 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 2 3 1 1 | 13 | 136.29/205.8 | 72.33 | 1.08 |  |
| 0.95 0.75 1.0 0.25 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.35 1.0 2 3 2 1 | 13 | 136.36/205.94 | 72.318 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 2 3 2 1 | 13 | 141.9/215.36 | 76.618 | 1.08 | schematic: data->Z 146.6 ps > target 144.4 ps at typ |
| 0.75 0.75 0.8 0.25 0.13 0.35 1.0 2 3 1 2 | 17 | 131.09/193.06 | 78.216 | 1.08 |  |
| 0.4 0.75 1.0 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.55 0.75 1.0 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 2 3 1 2 | 17 | 131.78/194.26 | 79.115 | 1.08 |  |
| 0.95 0.75 1.0 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.35 1.0 2 3 2 2 | 17 | 131.82/194.34 | 79.103 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 2 3 2 2 | 17 | 135.17/200.01 | 83.344 | 1.08 |  |
| 0.75 0.75 1.0 0.45 0.13 0.35 1.0 2 3 1 1 | 13 | 150.71/231.01 | 77.137 | 1.08 | schematic: CLK->Z 150.7 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.45 0.13 0.35 1.0 2 3 1 2 | 17 | 139.17/206.39 | 83.191 | 1.08 |  |
| 0.75 0.75 0.4 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 127.42/191.79 | 68.209 | 1.0799 |  |
| 0.75 0.75 0.6 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 128.6/193.85 | 69.188 | 1.0799 |  |
| 0.75 0.75 0.8 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 129.73/195.81 | 70.105 | 1.0799 |  |
| 0.55 0.75 1.0 0.25 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 130.83/197.7 | 70.982 | 1.08 |  |
| 0.95 0.75 1.0 0.25 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.33 0.35 1.0 2 3 2 1 | 13 | 130.89/197.82 | 70.967 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.0 2 3 2 1 | 13 | 136.21/206.92 | 75.202 | 1.08 |  |
| 0.4 0.75 1.0 0.25 0.33 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.0 2 3 1 2 | 17 | 129.37/190.95 | 78.012 | 1.08 |  |
| 0.75 0.75 1.0 0.45 0.33 0.35 1.0 2 3 1 1 | 13 | 138.36/210.21 | 74.06 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.53 0.35 1.0 2 3 1 1 | 13 | 130.79/197.47 | 71.319 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.2 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.2 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.2 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.35 2 3 1 1 | 13 | 192.96/298.09 | 63.772 | 1.0799 | schematic: CLK->Z 193.0 ps > target 144.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 3 1 1 | 13 | 153.1/231.96 | 64.183 | 1.0799 | schematic: CLK->Z 153.1 ps > target 144.4 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 1 | 13 | 154.27/234.0 | 65.086 | 1.0799 | schematic: CLK->Z 154.3 ps > target 144.4 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.55 2 3 1 1 | 13 | 155.39/235.94 | 65.949 | 1.0799 | schematic: CLK->Z 155.4 ps > target 144.4 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.55 2 3 2 1 | 13 | 154.62/234.61 | 65.286 | 1.0799 | schematic: CLK->Z 154.6 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 3 2 1 | 13 | 157.89/240.26 | 67.809 | 1.08 | schematic: CLK->Z 157.9 ps > target 144.4 ps at typ |
| 0.4 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 2 | 17 | 156.04/232.87 | 72.176 | 1.0799 | schematic: CLK->Z 156.0 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.55 2 3 1 1 | 13 | 163.31/249.35 | 68.307 | 1.0799 | schematic: CLK->Z 163.3 ps > target 144.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.55 2 3 1 1 | 13 | 152.62/231.32 | 64.052 | 1.0799 | schematic: CLK->Z 152.6 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.55 2 3 1 1 | 13 | 153.79/233.38 | 64.955 | 1.0799 | schematic: CLK->Z 153.8 ps > target 144.4 ps at typ |
| 0.55 0.75 0.45 0.15 0.28 0.4 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 3 1 1 | 13 | 136.18/204.92 | 65.687 | 1.0799 |  |
| 0.95 0.75 0.45 0.15 0.28 0.4 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 3 1 1 | 13 | 137.33/206.95 | 66.613 | 1.0799 |  |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.75 2 3 1 1 | 13 | 138.44/208.89 | 67.492 | 1.0799 |  |
| 0.75 0.75 0.3 0.15 0.28 0.4 0.75 2 3 2 1 | 13 | 137.11/206.57 | 66.372 | 1.0799 |  |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.75 2 3 2 1 | 13 | 137.67/207.56 | 66.82 | 1.0799 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 3 2 1 | 13 | 138.78/209.49 | 67.689 | 1.0799 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 3 2 1 | 13 | 140.95/213.19 | 69.373 | 1.08 | schematic: data->Z 145.1 ps > target 144.4 ps at typ |
| 0.4 0.75 0.45 0.15 0.28 0.4 0.75 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 3 1 2 | 17 | 137.45/202.99 | 72.718 | 1.0799 |  |
| 0.4 0.75 0.65 0.15 0.28 0.4 0.75 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 3 1 2 | 17 | 138.22/204.38 | 73.667 | 1.0799 |  |
| 0.75 0.75 0.45 0.35 0.28 0.4 0.75 2 3 1 1 | 13 | 144.04/218.33 | 68.68 | 1.0799 | schematic: data->Z 150.4 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.75 2 3 1 1 | 13 | 145.22/220.38 | 69.617 | 1.0799 | schematic: CLK->Z 145.2 ps > target 144.4 ps at typ |
| 0.55 0.75 0.45 0.15 0.48 0.4 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 2 3 1 1 | 13 | 135.61/204.13 | 65.627 | 1.0799 |  |
| 0.95 0.75 0.45 0.15 0.48 0.4 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.75 2 3 1 1 | 13 | 136.76/206.19 | 66.553 | 1.0799 |  |
| 0.75 0.75 0.3 0.15 0.48 0.4 0.75 2 3 2 1 | 13 | 136.54/205.8 | 66.312 | 1.0799 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 2 3 2 1 | 13 | 138.2/208.72 | 67.627 | 1.0799 |  |
| 0.4 0.75 0.45 0.15 0.48 0.4 0.75 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 2 3 1 2 | 18 | 137.39/202.96 | 72.674 | 1.0799 |  |
| 0.75 0.75 0.45 0.35 0.48 0.4 0.75 2 3 1 1 | 13 | 143.59/217.06 | 68.883 | 1.0799 | schematic: data->Z 149.2 ps > target 144.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.95 2 3 1 1 | 13 | 127.49/191.36 | 67.261 | 1.0799 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 2 3 1 1 | 13 | 128.64/193.39 | 68.211 | 1.0799 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.95 2 3 1 1 | 13 | 126.85/190.47 | 67.237 | 1.0799 |  |
| 0.75 0.75 1.0 0.25 0.13 0.55 0.8 2 3 1 2 | 17 | 144.39/214.0 | 79.917 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 2 3 1 1 | 13 | 141.71/214.42 | 74.568 | 1.08 | schematic: data->Z 147.8 ps > target 144.4 ps at typ |
| 0.95 0.75 1.0 0.25 0.13 0.55 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.8 0.25 0.13 0.55 1.0 2 3 1 2 | 17 | 134.74/198.81 | 80.406 | 1.08 |  |
| 0.55 0.75 1.0 0.25 0.13 0.55 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 2 3 1 2 | 17 | 135.44/200.01 | 81.306 | 1.08 |  |
| 0.95 0.75 1.0 0.25 0.13 0.55 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.55 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.55 1.0 2 3 2 2 | 17 | 135.48/200.09 | 81.293 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 2 3 2 2 | 17 | 138.81/205.78 | 85.549 | 1.08 |  |
| 0.75 0.75 1.0 0.45 0.13 0.55 1.0 2 3 1 2 | 17 | 142.98/212.54 | 85.473 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.33 0.55 1.0 2 3 1 1 | 13 | 135.83/205.59 | 73.09 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.33 0.55 1.0 2 3 1 2 | 17 | 132.83/196.37 | 80.105 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.2 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.55 2 3 1 1 | 13 | 160.36/243.54 | 67.238 | 1.0799 | schematic: CLK->Z 160.4 ps > target 144.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.6 0.75 2 3 1 1 | 13 | 141.6/213.38 | 67.804 | 1.0799 | schematic: data->Z 147.1 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.75 2 3 1 1 | 13 | 142.75/215.44 | 68.732 | 1.0799 | schematic: data->Z 147.8 ps > target 144.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.48 0.6 0.75 2 3 1 1 | 13 | 140.9/212.39 | 67.703 | 1.0799 | schematic: data->Z 146.1 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 0.8 2 3 1 2 | 17 | 148.29/220.15 | 82.104 | 1.08 | schematic: CLK->Z 148.3 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 2 3 1 1 | 13 | 147.0/222.85 | 76.759 | 1.08 | schematic: CLK->Z 147.0 ps > target 144.4 ps at typ |
| 0.95 0.75 1.0 0.25 0.13 0.75 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.8 0.25 0.13 0.75 1.0 2 3 1 2 | 17 | 138.29/204.41 | 82.56 | 1.08 |  |
| 0.55 0.75 1.0 0.25 0.13 0.75 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 2 3 1 2 | 17 | 138.99/205.62 | 83.46 | 1.08 |  |
| 0.95 0.75 1.0 0.25 0.13 0.75 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.75 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.75 1.0 2 3 2 2 | 17 | 139.03/205.69 | 83.447 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 2 3 2 2 | 17 | 142.37/211.41 | 87.71 | 1.08 |  |
| 0.75 0.75 1.0 0.45 0.13 0.75 1.0 2 3 1 2 | 17 | 146.71/218.53 | 87.712 | 1.08 | schematic: CLK->Z 146.7 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.75 1.0 2 3 1 2 | 17 | 136.24/201.68 | 82.17 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.2 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.2 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.35 3 3 1 1 | 14 | 158.87/243.58 | 65.484 | 1.0799 | schematic: CLK->Z 158.9 ps > target 144.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.5 3 3 1 1 | 14 | 137.73/208.09 | 66.258 | 1.0799 |  |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.5 3 3 1 1 | 14 | 138.9/210.14 | 67.185 | 1.0799 |  |
| 0.75 0.75 0.45 0.15 0.48 0.3 0.5 3 3 1 1 | 14 | 137.11/207.22 | 66.184 | 1.0799 |  |
| 0.75 0.75 1.0 0.25 0.13 0.3 0.65 3 3 1 1 | 14 | 139.97/211.83 | 73.319 | 1.08 | schematic: data->Z 146.2 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.3 0.65 3 3 1 2 | 18 | 134.59/198.86 | 80.08 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.33 0.3 0.65 3 3 1 1 | 14 | 134.2/203.2 | 71.877 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 0.65 3 3 1 2 | 18 | 135.98/201.06 | 80.907 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 3 3 1 1 | 14 | 132.96/201.21 | 78.25 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 3 3 1 2 | 18 | 124.67/183.26 | 84.907 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.0 3 3 1 1 | 14 | 127.17/192.31 | 76.963 | 1.08 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 3 3 1 1 | 14 | 138.9/209.9 | 69.365 | 1.0799 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 3 3 1 1 | 14 | 127.96/192.2 | 70.796 | 1.0799 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 3 3 1 1 | 14 | 129.13/194.25 | 71.759 | 1.0799 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 3 3 1 1 | 14 | 127.16/191.02 | 70.752 | 1.0799 |  |
| 0.75 0.75 1.0 0.25 0.13 0.5 0.65 3 3 1 2 | 18 | 140.08/207.51 | 83.348 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 3 3 1 2 | 18 | 129.32/190.59 | 88.066 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 0.8 3 3 1 2 | 18 | 139.48/206.49 | 88.939 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 3 3 1 1 | 14 | 147.04/223.77 | 84.581 | 1.08 | schematic: CLK->Z 147.0 ps > target 144.4 ps at typ |
| 0.95 0.75 1.0 0.25 0.13 0.75 1.0 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.8 0.25 0.13 0.75 1.0 3 3 1 2 | 18 | 133.18/196.58 | 90.291 | 1.08 |  |
| 0.55 0.75 1.0 0.25 0.13 0.75 1.0 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 3 3 1 2 | 18 | 133.87/197.78 | 91.185 | 1.08 |  |
| 0.95 0.75 1.0 0.25 0.13 0.75 1.0 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.75 1.0 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.75 1.0 3 3 2 2 | 18 | 133.91/197.85 | 91.172 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 3 3 2 2 | 18 | 137.15/203.53 | 95.5 | 1.08 |  |
| 0.75 0.75 1.0 0.45 0.13 0.75 1.0 3 3 1 2 | 18 | 141.06/210.15 | 95.167 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.33 0.75 1.0 3 3 1 2 | 18 | 130.91/193.34 | 89.997 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.2 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.0 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.2 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.55 0.75 4 3 1 2 | 19 | 133.63/197.46 | 90.983 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 4 3 1 2 | 19 | 129.14/190.57 | 94.882 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 0.8 4 3 1 2 | 19 | 138.26/204.84 | 95.872 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 4 3 1 1 | 15 | 152.79/233.64 | 92.47 | 1.08 | schematic: CLK->Z 152.8 ps > target 144.4 ps at typ |
| 0.95 0.75 1.0 0.25 0.13 0.75 1.0 4 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.8 0.25 0.13 0.75 1.0 4 3 1 2 | 19 | 133.99/198.14 | 98.139 | 1.08 |  |
| 0.55 0.75 1.0 0.25 0.13 0.75 1.0 4 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 4 3 1 2 | 19 | 134.67/199.35 | 98.972 | 1.08 |  |
| 0.95 0.75 1.0 0.25 0.13 0.75 1.0 4 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.75 1.0 4 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.75 1.0 4 3 2 2 | 19 | 134.7/199.41 | 98.954 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 4 3 2 2 | 19 | 137.88/205.06 | 103.301 | 1.08 |  |
| 0.75 0.75 1.0 0.45 0.13 0.75 1.0 4 3 1 2 | 19 | 141.74/211.77 | 102.881 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.33 0.75 1.0 4 3 1 2 | 19 | 131.51/194.48 | 97.797 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.2 4 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.0 4 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.2 4 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.2 4 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 5 3 1 1 | 16 | 150.21/230.07 | 95.226 | 1.08 | schematic: CLK->Z 150.2 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 5 3 1 2 | 20 | 131.2/194.14 | 101.721 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.6 0.8 5 3 1 2 | 20 | 134.8/199.6 | 99.019 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 0.8 5 3 1 1 | 16 | 161.17/247.1 | 96.448 | 1.08 | schematic: CLK->Z 161.2 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 0.8 5 3 1 2 | 20 | 139.96/207.81 | 102.855 | 1.08 |  |
| 0.75 0.75 0.8 0.25 0.13 0.75 1.0 5 3 1 1 | 16 | 159.53/244.77 | 99.641 | 1.08 | schematic: CLK->Z 159.5 ps > target 144.4 ps at typ |
| 0.55 0.75 1.0 0.25 0.13 0.75 1.0 5 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 3 1 1 | 16 | 160.6/246.67 | 100.474 | 1.08 | schematic: CLK->Z 160.6 ps > target 144.4 ps at typ |
| 0.95 0.75 1.0 0.25 0.13 0.75 1.0 5 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.75 1.0 5 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.75 1.0 5 3 2 1 | 16 | 160.65/246.77 | 100.458 | 1.08 | schematic: CLK->Z 160.6 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 3 2 1 | 16 | 165.76/255.8 | 104.841 | 1.08 | schematic: CLK->Z 165.8 ps > target 144.4 ps at typ |
| 0.75 0.75 0.8 0.25 0.13 0.75 1.0 5 3 1 2 | 20 | 137.04/203.29 | 106.121 | 1.08 |  |
| 0.4 0.75 1.0 0.25 0.13 0.75 1.0 5 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.55 0.75 1.0 0.25 0.13 0.75 1.0 5 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 3 1 2 | 20 | 137.7/204.5 | 106.845 | 1.08 |  |
| 0.95 0.75 1.0 0.25 0.13 0.75 1.0 5 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.75 1.0 5 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.75 1.0 5 3 2 2 | 20 | 137.73/204.56 | 106.819 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 3 2 2 | 20 | 140.89/210.18 | 111.112 | 1.08 |  |
| 0.75 0.75 1.0 0.45 0.13 0.75 1.0 5 3 1 1 | 16 | 177.06/277.08 | 105.762 | 1.08 | schematic: CLK->Z 177.1 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.45 0.13 0.75 1.0 5 3 1 2 | 20 | 144.87/217.21 | 110.789 | 1.08 | schematic: CLK->Z 144.9 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.75 1.0 5 3 1 1 | 16 | 152.7/233.84 | 98.651 | 1.08 | schematic: CLK->Z 152.7 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.75 1.0 5 3 1 2 | 20 | 134.36/199.21 | 105.628 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.2 5 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.2 5 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.0 5 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.0 5 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.6 0.85 6 3 1 1 | 17 | 159.29/244.66 | 100.121 | 1.08 | schematic: CLK->Z 159.3 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.6 0.85 6 3 1 2 | 21 | 136.73/203.0 | 106.511 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 6 3 1 1 | 17 | 169.34/261.08 | 108.651 | 1.08 | schematic: CLK->Z 169.3 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 6 3 1 2 | 21 | 141.83/211.34 | 114.867 | 1.08 |  |
| 0.75 0.95 1.0 0.25 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.55 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.45 0.15 0.28 0.4 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.45 0.15 0.48 0.4 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 1.0 0.25 0.13 0.55 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.75 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.75 1.0 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.75 1.0 4 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.75 1.0 5 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.75 1.0 5 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.3 0.3 0.15 0.38 0.3 0.9 2 5 1 1 | 15 | 136.85/205.91 | 61.119 | 1.0799 |  |
| 0.65 0.3 0.3 0.15 0.43 0.3 0.9 2 5 1 1 | 15 | 136.68/205.67 | 61.128 | 1.0799 |  |
| 0.65 0.3 0.3 0.15 0.33 0.35 0.9 2 5 1 1 | 15 | 138.69/208.77 | 61.68 | 1.0799 |  |
| 0.65 0.3 0.4 0.15 0.33 0.35 0.9 2 5 1 1 | 15 | 139.45/210.12 | 62.183 | 1.0799 |  |
| 0.65 0.3 0.3 0.15 0.43 0.35 0.9 2 5 1 1 | 15 | 138.19/208.03 | 61.658 | 1.0799 |  |
| 0.65 0.3 0.4 0.15 0.33 0.35 1.0 2 5 1 1 | 15 | 136.57/205.72 | 62.993 | 1.0799 |  |
| 0.75 0.3 0.4 0.15 0.33 0.35 1.0 2 5 1 1 | 15 | 135.08/202.26 | 63.897 | 1.0799 |  |
| 0.65 0.35 0.3 0.15 0.38 0.3 0.75 2 5 1 1 | 15 | 140.14/211.31 | 60.919 | 1.0799 |  |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.75 2 5 1 1 | 15 | 140.51/211.98 | 61.171 | 1.0799 |  |
| 0.65 0.35 0.35 0.15 0.48 0.3 0.75 2 5 1 1 | 15 | 140.34/211.74 | 61.209 | 1.0799 |  |
| 0.65 0.35 0.45 0.15 0.48 0.3 0.75 2 5 1 1 | 15 | 141.06/213.02 | 61.694 | 1.0799 |  |
| 0.75 0.35 0.45 0.15 0.48 0.3 0.75 2 5 1 1 | 15 | 140.02/210.32 | 62.616 | 1.0799 |  |
| 0.75 0.35 0.4 0.15 0.33 0.35 1.0 2 5 1 1 | 15 | 131.57/197.05 | 64.898 | 1.0799 |  |
| 0.75 0.35 0.4 0.25 0.33 0.35 1.0 2 5 1 1 | 15 | 135.16/203.25 | 66.316 | 1.0799 |  |
| 0.75 0.35 0.6 0.25 0.33 0.35 1.0 2 5 1 1 | 15 | 136.4/205.45 | 67.286 | 1.0799 |  |
| 0.75 0.35 0.8 0.25 0.33 0.35 1.0 2 5 1 1 | 15 | 137.59/207.53 | 68.196 | 1.08 |  |
| 0.75 0.35 1.0 0.25 0.33 0.35 1.0 2 5 1 1 | 15 | 138.76/209.57 | 69.068 | 1.08 |  |
| 0.75 0.35 0.45 0.15 0.48 0.4 0.75 2 5 1 1 | 15 | 142.85/214.77 | 63.673 | 1.0799 |  |
| 0.65 0.4 0.3 0.15 0.38 0.3 0.9 2 5 1 1 | 15 | 130.82/197.2 | 63.121 | 1.0799 |  |
| 0.65 0.4 0.3 0.15 0.43 0.3 0.9 2 5 1 1 | 15 | 130.69/197.01 | 63.136 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.43 0.3 0.9 2 5 1 1 | 15 | 128.23/193.65 | 64.14 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.9 2 5 1 1 | 15 | 130.03/196.41 | 64.675 | 1.0799 |  |
| 0.65 0.45 0.4 0.15 0.33 0.35 0.9 2 5 1 1 | 15 | 130.73/197.66 | 65.186 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.43 0.35 0.9 2 5 1 1 | 15 | 129.66/195.86 | 64.67 | 1.0799 |  |
| 0.75 0.45 1.0 0.25 0.13 0.35 1.0 2 5 1 1 | 15 | 138.1/208.93 | 72.43 | 1.08 |  |
| 0.75 0.45 1.0 0.25 0.13 0.35 1.0 2 5 1 2 | 19 | 133.71/197.72 | 79.231 | 1.08 |  |
| 0.65 0.45 0.4 0.15 0.33 0.35 1.0 2 5 1 1 | 15 | 127.74/193.09 | 65.992 | 1.0799 |  |
| 0.75 0.45 0.4 0.15 0.33 0.35 1.0 2 5 1 1 | 15 | 125.82/188.96 | 66.903 | 1.0799 |  |
| 0.75 0.45 1.0 0.25 0.33 0.35 1.0 2 5 1 1 | 15 | 132.56/200.66 | 71.07 | 1.0799 |  |
| 0.75 0.45 0.65 0.15 0.28 0.4 0.55 2 5 1 1 | 15 | 155.96/236.82 | 65.168 | 1.0799 | schematic: CLK->Z 156.0 ps > target 144.4 ps at typ |
| 0.75 0.45 0.45 0.15 0.28 0.4 0.75 2 5 1 1 | 15 | 137.86/207.75 | 65.771 | 1.0799 |  |
| 0.75 0.45 0.65 0.15 0.28 0.4 0.75 2 5 1 1 | 15 | 139.03/209.81 | 66.697 | 1.0799 |  |
| 0.75 0.45 0.45 0.15 0.48 0.4 0.75 2 5 1 1 | 15 | 137.28/206.94 | 65.708 | 1.0799 |  |
| 0.75 0.45 1.0 0.25 0.13 0.55 1.0 2 5 1 2 | 19 | 137.4/203.56 | 81.422 | 1.08 |  |
| 0.75 0.45 1.0 0.25 0.13 0.75 1.0 2 5 1 2 | 19 | 141.0/209.26 | 83.577 | 1.08 |  |
| 0.75 0.45 1.0 0.25 0.13 0.75 1.0 3 5 1 2 | 20 | 135.94/201.64 | 91.295 | 1.08 |  |
| 0.75 0.45 1.0 0.25 0.13 0.75 1.0 4 5 1 2 | 21 | 136.8/203.41 | 99.073 | 1.08 |  |
| 0.75 0.45 1.0 0.25 0.13 0.75 1.0 5 5 1 1 | 18 | 162.72/250.61 | 100.579 | 1.08 | schematic: CLK->Z 162.7 ps > target 144.4 ps at typ |
| 0.75 0.45 1.0 0.25 0.13 0.75 1.0 5 5 1 2 | 22 | 139.93/208.76 | 106.949 | 1.08 |  |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 2 5 1 1 | 15 | 131.02/198.86 | 64.931 | 1.0798 |  |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 5 1 1 | 15 | 131.36/199.49 | 65.191 | 1.0798 |  |
| 0.65 0.55 0.35 0.15 0.48 0.3 0.75 2 5 1 1 | 15 | 131.28/199.38 | 65.242 | 1.0798 |  |
| 0.65 0.55 0.45 0.15 0.48 0.3 0.75 2 5 1 1 | 15 | 131.94/200.58 | 65.741 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.48 0.3 0.75 2 5 1 1 | 15 | 130.43/197.17 | 66.68 | 1.0799 |  |
| 0.75 0.55 0.4 0.15 0.33 0.35 1.0 2 5 1 1 | 15 | 121.5/183.16 | 68.916 | 1.0799 |  |
| 0.75 0.55 0.4 0.25 0.33 0.35 1.0 2 5 1 1 | 15 | 124.67/188.62 | 70.293 | 1.0799 |  |
| 0.75 0.55 0.6 0.25 0.33 0.35 1.0 2 5 1 1 | 15 | 125.81/190.64 | 71.281 | 1.0799 |  |
| 0.75 0.55 0.8 0.25 0.33 0.35 1.0 2 5 1 1 | 15 | 126.89/192.53 | 72.204 | 1.0799 |  |
| 0.75 0.55 1.0 0.25 0.33 0.35 1.0 2 5 1 1 | 15 | 127.94/194.38 | 73.086 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.48 0.4 0.75 2 5 1 1 | 15 | 133.07/201.32 | 67.738 | 1.0799 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 2 5 1 1 | 15 | 126.09/192.81 | 78.316 | 1.0799 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 2 5 1 2 | 19 | 119.04/177.43 | 85.125 | 1.0799 |  |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.0 2 5 1 1 | 15 | 121.67/186.17 | 77.124 | 1.0799 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 5 1 1 | 15 | 145.81/223.55 | 71.234 | 1.0799 | schematic: CLK->Z 145.8 ps > target 144.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 5 1 1 | 15 | 127.63/194.36 | 71.799 | 1.0798 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 5 1 1 | 15 | 128.7/196.28 | 72.755 | 1.0799 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 2 5 1 1 | 15 | 127.27/193.83 | 71.772 | 1.0798 |  |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 2 5 1 2 | 19 | 122.35/182.63 | 87.314 | 1.0799 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 2 5 1 2 | 19 | 125.58/187.68 | 89.461 | 1.0799 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 3 5 1 2 | 20 | 119.59/178.38 | 97.16 | 1.0799 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 4 5 1 2 | 21 | 119.62/178.54 | 104.989 | 1.0799 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 5 1 1 | 18 | 147.17/228.11 | 106.407 | 1.0799 | schematic: CLK->Z 147.2 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 5 1 2 | 22 | 121.91/182.31 | 112.917 | 1.0799 |  |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 2 1 1 1 | 11 | 178.79/266.26 | 56.059 | 1.08 | schematic: CLK->Z 178.8 ps > target 134.53 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 3 1 1 1 | 12 | 174.74/260.78 | 60.647 | 1.08 | schematic: CLK->Z 174.7 ps > target 134.53 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.75 3 1 1 1 | 13 | 168.2/250.3 | 60.897 | 1.08 | schematic: CLK->Z 168.2 ps > target 134.53 ps at typ |
| 0.65 0.95 0.3 0.15 0.38 0.3 0.75 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.3 0.15 0.38 0.3 0.75 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.3 0.15 0.58 0.3 0.75 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.35 0.3 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 153.53/229.53 | 58.074 | 1.08 | schematic: CLK->Z 153.5 ps > target 134.53 ps at typ |
| 0.65 0.35 0.3 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 146.95/219.74 | 62.704 | 1.08 | schematic: CLK->Z 147.0 ps > target 134.53 ps at typ |
| 0.65 0.35 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 146.35/218.81 | 62.825 | 1.0799 | schematic: CLK->Z 146.4 ps > target 134.53 ps at typ |
| 0.65 0.4 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 142.13/212.37 | 63.435 | 1.0799 | schematic: CLK->Z 142.1 ps > target 134.53 ps at typ |
| 0.65 0.5 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 135.42/202.63 | 64.639 | 1.0799 | schematic: CLK->Z 135.4 ps > target 134.53 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 1 3 1 1 | 12 | 181.41/274.53 | 55.941 | 1.0799 | schematic: CLK->Z 181.4 ps > target 134.53 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.55 2 3 1 1 | 13 | 156.82/236.87 | 58.889 | 1.0799 | schematic: CLK->Z 156.8 ps > target 134.53 ps at typ |
| 0.65 0.55 0.3 0.15 0.18 0.3 0.75 2 3 1 1 | 13 | 144.24/216.06 | 61.21 | 1.0799 | schematic: CLK->Z 144.2 ps > target 134.53 ps at typ |
| 0.45 0.55 0.3 0.15 0.38 0.3 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 140.7/211.13 | 60.441 | 1.0799 | schematic: CLK->Z 140.7 ps > target 134.53 ps at typ |
| 0.85 0.55 0.3 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 139.43/207.18 | 62.276 | 1.0799 | schematic: CLK->Z 139.4 ps > target 134.53 ps at typ |
| 0.65 0.55 0.5 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 142.14/213.7 | 61.41 | 1.0799 | schematic: CLK->Z 142.1 ps > target 134.53 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 2 3 2 1 | 13 | 142.9/215.06 | 61.853 | 1.0799 | schematic: CLK->Z 142.9 ps > target 134.53 ps at typ |
| 0.35 0.55 0.3 0.15 0.38 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 2 3 1 2 | 17 | 143.05/211.08 | 66.549 | 1.0799 | schematic: CLK->Z 143.0 ps > target 134.53 ps at typ |
| 0.65 0.55 0.3 0.35 0.38 0.3 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.55 0.3 0.15 0.58 0.3 0.75 2 3 1 1 | 14 | 140.59/211.0 | 60.584 | 1.0799 | schematic: CLK->Z 140.6 ps > target 134.53 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 132.67/198.65 | 62.047 | 1.0799 | schematic: data->Z 135.7 ps > target 134.53 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.45 1.1 2 3 1 1 | 13 | 133.48/200.04 | 64.851 | 1.0799 | schematic: data->Z 136.5 ps > target 134.53 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.5 0.75 2 3 1 1 | 13 | 146.95/220.91 | 62.566 | 1.0799 | schematic: CLK->Z 146.9 ps > target 134.53 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.5 3 3 1 1 | 14 | 145.63/219.58 | 62.075 | 1.0799 | schematic: CLK->Z 145.6 ps > target 134.53 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.55 3 3 1 1 | 14 | 141.82/213.39 | 62.669 | 1.0799 | schematic: CLK->Z 141.8 ps > target 134.53 ps at typ |
| 0.65 0.55 0.3 0.15 0.18 0.3 0.75 3 3 1 1 | 14 | 136.83/204.84 | 65.805 | 1.0799 | schematic: CLK->Z 136.8 ps > target 134.53 ps at typ |
| 0.45 0.55 0.3 0.15 0.38 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 133.07/199.42 | 65.089 | 1.0799 | schematic: data->Z 136.1 ps > target 134.53 ps at typ |
| 0.85 0.55 0.3 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 130.1/192.62 | 66.921 | 1.0799 | schematic: precharge 327.4 ps > target 308.45 ps at typ |
| 0.65 0.55 0.5 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 134.54/202.03 | 66.087 | 1.0799 | schematic: CLK->Z 134.5 ps > target 134.53 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 3 3 2 1 | 14 | 135.3/203.38 | 66.556 | 1.0799 | schematic: CLK->Z 135.3 ps > target 134.53 ps at typ |
| 0.35 0.55 0.3 0.15 0.38 0.3 0.75 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 3 3 1 2 | 18 | 132.02/193.8 | 71.208 | 1.0798 | schematic: data-input capacitance 2.93 fF > target 2.7633 fF at typ |
| 0.65 0.55 0.3 0.35 0.38 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.55 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 132.72/198.89 | 65.238 | 1.0799 | schematic: data->Z 135.6 ps > target 134.53 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.95 3 3 1 1 | 14 | 129.68/194.26 | 67.547 | 1.0799 | schematic: precharge 323.1 ps > target 308.45 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.5 0.75 3 3 1 1 | 14 | 141.31/212.33 | 68.213 | 1.0799 | schematic: CLK->Z 141.3 ps > target 134.53 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.55 4 3 1 1 | 15 | 137.92/207.38 | 66.488 | 1.0799 | schematic: CLK->Z 137.9 ps > target 134.53 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 4 3 1 1 | 15 | 133.22/199.95 | 69.765 | 1.0799 | schematic: data->Z 136.3 ps > target 134.53 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.75 2 3 1 1 | 14 | 138.41/208.08 | 61.189 | 1.0799 | schematic: CLK->Z 138.4 ps > target 134.53 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.45 1.1 2 3 1 1 | 14 | 130.82/196.37 | 65.6 | 1.0799 | schematic: data->Z 135.0 ps > target 134.53 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.55 3 3 1 1 | 15 | 139.31/209.97 | 63.398 | 1.0799 | schematic: CLK->Z 139.3 ps > target 134.53 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.65 3 3 1 1 | 15 | 133.85/201.19 | 64.613 | 1.0799 | schematic: data->Z 138.0 ps > target 134.53 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.7 3 3 1 1 | 15 | 131.92/198.12 | 65.224 | 1.0799 | schematic: data->Z 136.1 ps > target 134.53 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 130.71/196.18 | 65.684 | 1.0799 | schematic: data->Z 135.1 ps > target 134.53 ps at typ |
| 0.65 0.6 0.3 0.15 0.48 0.3 0.75 3 3 1 1 | 14 | 130.43/195.75 | 65.727 | 1.0799 | schematic: data->Z 134.7 ps > target 134.53 ps at typ |
| 0.65 0.6 0.3 0.15 0.53 0.3 0.75 3 3 1 1 | 15 | 130.39/195.69 | 65.776 | 1.0799 | schematic: data->Z 134.6 ps > target 134.53 ps at typ |
| 0.45 0.6 0.3 0.15 0.58 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.55 0.6 0.3 0.15 0.58 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 130.4/195.7 | 65.837 | 1.0799 | schematic: data->Z 134.6 ps > target 134.53 ps at typ |
| 0.6 0.6 0.3 0.15 0.58 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.6 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 128.48/191.55 | 66.759 | 1.0799 | schematic: precharge 318.5 ps > target 308.45 ps at typ |
| 0.7 0.6 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 129.31/193.39 | 66.298 | 1.0799 | schematic: precharge 312.8 ps > target 308.45 ps at typ |
| 0.85 0.6 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 127.41/188.91 | 67.686 | 1.0799 | schematic: precharge 329.8 ps > target 308.45 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 130.77/196.39 | 66.092 | 1.0799 | schematic: data->Z 134.8 ps > target 134.53 ps at typ |
| 0.65 0.6 0.4 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 131.13/197.05 | 66.345 | 1.0799 | schematic: data->Z 135.1 ps > target 134.53 ps at typ |
| 0.65 0.6 0.5 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 131.83/198.31 | 66.842 | 1.0799 | schematic: data->Z 135.6 ps > target 134.53 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.75 3 3 2 1 | 15 | 132.56/199.65 | 67.312 | 1.0799 | schematic: data->Z 136.1 ps > target 134.53 ps at typ |
| 0.35 0.6 0.3 0.15 0.58 0.3 0.75 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.75 3 3 1 2 | 19 | 129.06/189.5 | 71.967 | 1.0798 | schematic: data-input capacitance 2.93 fF > target 2.7633 fF at typ |
| 0.65 0.6 0.3 0.2 0.58 0.3 0.75 3 3 1 1 | 15 | 132.39/199.06 | 66.683 | 1.0799 | schematic: data->Z 136.7 ps > target 134.53 ps at typ |
| 0.65 0.6 0.3 0.25 0.58 0.3 0.75 3 3 1 1 | 15 | 134.44/202.42 | 67.535 | 1.0799 | schematic: data->Z 138.8 ps > target 134.53 ps at typ |
| 0.65 0.6 0.3 0.35 0.58 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.6 0.3 0.15 0.63 0.3 0.75 3 3 1 1 | 15 | 130.44/195.77 | 65.908 | 1.0799 | schematic: data->Z 134.6 ps > target 134.53 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.8 3 3 1 1 | 15 | 129.17/193.8 | 66.453 | 1.0799 | schematic: precharge 311.7 ps > target 308.45 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.85 3 3 1 1 | 15 | 128.19/192.31 | 67.069 | 1.0799 | schematic: precharge 316.4 ps > target 308.45 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.95 3 3 1 1 | 15 | 126.86/190.31 | 68.305 | 1.0799 | schematic: precharge 325.5 ps > target 308.45 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.35 0.75 3 3 1 1 | 15 | 132.4/198.84 | 66.615 | 1.0799 | schematic: data->Z 136.6 ps > target 134.53 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.4 0.75 3 3 1 1 | 15 | 134.4/201.96 | 67.388 | 1.0799 | schematic: data->Z 138.6 ps > target 134.53 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.5 0.75 3 3 1 1 | 15 | 138.34/208.14 | 68.929 | 1.0799 | schematic: CLK->Z 138.3 ps > target 134.53 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.55 4 3 1 1 | 16 | 135.1/203.42 | 67.216 | 1.0799 | schematic: CLK->Z 135.1 ps > target 134.53 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.75 4 3 1 1 | 16 | 130.25/195.71 | 70.509 | 1.0799 | schematic: data->Z 134.5 ps > target 134.53 ps at typ |
| 0.65 0.65 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 128.33/192.93 | 66.439 | 1.0799 | schematic: precharge 309.1 ps > target 308.45 ps at typ |
| 0.65 0.7 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 126.52/190.52 | 67.04 | 1.0799 | schematic: precharge 311.1 ps > target 308.45 ps at typ |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 133.29/201.35 | 62.845 | 1.0799 | schematic: data->Z 140.7 ps > target 134.53 ps at typ |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 125.13/188.75 | 67.476 | 1.0799 | schematic: precharge 312.7 ps > target 308.45 ps at typ |
| 0.65 0.8 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 123.43/186.49 | 68.245 | 1.0798 | schematic: precharge 315.0 ps > target 308.45 ps at typ |
| 0.65 0.35 0.3 0.15 0.38 0.3 0.75 2 5 1 1 | 15 | 140.14/211.31 | 60.919 | 1.0799 | schematic: CLK->Z 140.1 ps > target 134.53 ps at typ |
| 0.65 0.35 0.3 0.15 0.58 0.3 0.75 2 5 1 1 | 16 | 140.05/211.21 | 61.064 | 1.0799 | schematic: CLK->Z 140.1 ps > target 134.53 ps at typ |
| 0.65 0.35 0.3 0.15 0.38 0.45 1.1 2 5 1 1 | 15 | 132.83/200.13 | 65.328 | 1.0799 | schematic: data->Z 135.9 ps > target 134.53 ps at typ |
| 0.65 0.35 0.3 0.15 0.58 0.45 1.1 2 5 1 1 | 16 | 132.52/199.66 | 65.48 | 1.0799 | schematic: data->Z 135.5 ps > target 134.53 ps at typ |
| 0.65 0.35 0.3 0.15 0.38 0.3 0.55 3 5 1 1 | 16 | 141.21/213.52 | 63.146 | 1.0799 | schematic: CLK->Z 141.2 ps > target 134.53 ps at typ |
| 0.65 0.35 0.3 0.15 0.58 0.3 0.55 3 5 1 1 | 17 | 140.99/213.19 | 63.275 | 1.0799 | schematic: CLK->Z 141.0 ps > target 134.53 ps at typ |
| 0.65 0.35 0.3 0.15 0.18 0.3 0.75 3 5 1 1 | 16 | 136.1/204.84 | 66.274 | 1.0799 | schematic: CLK->Z 136.1 ps > target 134.53 ps at typ |
| 0.45 0.35 0.3 0.15 0.38 0.3 0.75 3 5 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.35 0.3 0.15 0.38 0.3 0.75 3 5 1 1 | 16 | 132.43/199.51 | 65.566 | 1.0799 | schematic: data->Z 135.5 ps > target 134.53 ps at typ |
| 0.85 0.35 0.3 0.15 0.38 0.3 0.75 3 5 1 1 | 16 | 129.32/192.55 | 67.4 | 1.0799 | schematic: precharge 329.2 ps > target 308.45 ps at typ |
| 0.65 0.35 0.5 0.15 0.38 0.3 0.75 3 5 1 1 | 16 | 133.87/202.1 | 66.567 | 1.0799 | schematic: data->Z 136.4 ps > target 134.53 ps at typ |
| 0.65 0.35 0.3 0.15 0.38 0.3 0.75 3 5 2 1 | 16 | 134.62/203.45 | 67.036 | 1.0799 | schematic: CLK->Z 134.6 ps > target 134.53 ps at typ |
| 0.35 0.35 0.3 0.15 0.38 0.3 0.75 3 5 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.35 0.3 0.15 0.38 0.3 0.75 3 5 1 2 | 21 | 131.01/193.41 | 71.687 | 1.0798 | schematic: data-input capacitance 2.93 fF > target 2.7633 fF at typ |
| 0.65 0.35 0.3 0.35 0.38 0.3 0.75 3 5 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.45 0.35 0.3 0.15 0.58 0.3 0.75 3 5 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.35 0.3 0.15 0.58 0.3 0.75 3 5 1 1 | 17 | 132.1/199.0 | 65.718 | 1.0799 | schematic: data->Z 135.1 ps > target 134.53 ps at typ |
| 0.85 0.35 0.3 0.15 0.58 0.3 0.75 3 5 1 1 | 17 | 129.2/192.37 | 67.568 | 1.0799 | schematic: precharge 329.6 ps > target 308.45 ps at typ |
| 0.65 0.35 0.5 0.15 0.58 0.3 0.75 3 5 1 1 | 17 | 133.55/201.65 | 66.722 | 1.0799 | schematic: data->Z 136.0 ps > target 134.53 ps at typ |
| 0.65 0.35 0.3 0.15 0.58 0.3 0.75 3 5 2 1 | 17 | 134.3/203.0 | 67.191 | 1.0799 | schematic: data->Z 136.6 ps > target 134.53 ps at typ |
| 0.35 0.35 0.3 0.15 0.58 0.3 0.75 3 5 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.35 0.3 0.15 0.58 0.3 0.75 3 5 1 2 | 21 | 131.02/193.39 | 71.855 | 1.0798 | schematic: data-input capacitance 2.93 fF > target 2.7633 fF at typ |
| 0.65 0.35 0.3 0.35 0.58 0.3 0.75 3 5 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.35 0.3 0.15 0.38 0.3 0.95 3 5 1 1 | 16 | 129.0/194.32 | 68.026 | 1.0799 | schematic: precharge 325.0 ps > target 308.45 ps at typ |
| 0.65 0.35 0.3 0.15 0.58 0.3 0.95 3 5 1 1 | 17 | 128.59/193.68 | 68.186 | 1.0799 | schematic: precharge 325.4 ps > target 308.45 ps at typ |
| 0.65 0.35 0.3 0.15 0.38 0.5 0.75 3 5 1 1 | 16 | 140.59/212.34 | 68.694 | 1.0799 | schematic: CLK->Z 140.6 ps > target 134.53 ps at typ |
| 0.65 0.35 0.3 0.15 0.58 0.5 0.75 3 5 1 1 | 17 | 140.12/211.61 | 68.808 | 1.0799 | schematic: CLK->Z 140.1 ps > target 134.53 ps at typ |
| 0.65 0.35 0.3 0.15 0.38 0.3 0.55 4 5 1 1 | 17 | 137.24/207.43 | 66.967 | 1.0799 | schematic: CLK->Z 137.2 ps > target 134.53 ps at typ |
| 0.65 0.35 0.3 0.15 0.58 0.3 0.55 4 5 1 1 | 18 | 136.84/206.81 | 67.096 | 1.0799 | schematic: CLK->Z 136.8 ps > target 134.53 ps at typ |
| 0.65 0.35 0.3 0.15 0.38 0.3 0.75 4 5 1 1 | 17 | 132.5/199.96 | 70.246 | 1.0799 | schematic: data->Z 135.6 ps > target 134.53 ps at typ |
| 0.65 0.35 0.3 0.15 0.58 0.3 0.75 4 5 1 1 | 18 | 132.02/199.18 | 70.389 | 1.0799 | schematic: data->Z 135.1 ps > target 134.53 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 2 5 1 1 | 15 | 131.02/198.86 | 64.931 | 1.0798 | schematic: data->Z 139.5 ps > target 134.53 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 3 5 1 1 | 16 | 122.61/185.94 | 69.563 | 1.0798 | schematic: precharge 319.6 ps > target 308.45 ps at typ |
| 0.65 0.55 0.3 0.15 0.58 0.3 0.75 3 5 1 1 | 17 | 122.42/185.63 | 69.736 | 1.0798 | schematic: precharge 320.0 ps > target 308.45 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.75 3 5 1 1 | 17 | 120.74/183.39 | 70.738 | 1.0798 | schematic: precharge 323.1 ps > target 308.45 ps at typ |
| 0.65 0.4 0.3 0.15 0.38 0.3 0.9 2 1 1 1 | 11 | 194.21/292.78 | 56.742 | 1.08 | schematic: CLK->Z 194.2 ps > target 134.21 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.9 2 1 1 1 | 11 | 168.11/249.55 | 57.44 | 1.08 | schematic: CLK->Z 168.1 ps > target 134.21 ps at typ |
| 0.65 0.95 0.3 0.15 0.38 0.3 0.9 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.9 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.4 0.3 0.15 0.38 0.3 0.9 1 3 1 1 | 12 | 173.6/260.86 | 54.663 | 1.0799 | schematic: CLK->Z 173.6 ps > target 134.21 ps at typ |
| 0.65 0.4 0.3 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.4 0.3 0.15 0.38 0.3 0.7 2 3 1 1 | 13 | 152.48/228.22 | 58.264 | 1.0799 | schematic: CLK->Z 152.5 ps > target 134.21 ps at typ |
| 0.65 0.4 0.3 0.15 0.18 0.3 0.9 2 3 1 1 | 13 | 147.5/219.83 | 60.652 | 1.08 | schematic: CLK->Z 147.5 ps > target 134.21 ps at typ |
| 0.45 0.4 0.3 0.15 0.38 0.3 0.9 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.4 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 143.24/213.77 | 59.869 | 1.0799 | schematic: CLK->Z 143.2 ps > target 134.21 ps at typ |
| 0.85 0.4 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 142.35/210.56 | 61.698 | 1.0799 | schematic: CLK->Z 142.4 ps > target 134.21 ps at typ |
| 0.65 0.4 0.5 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 144.82/216.58 | 60.85 | 1.08 | schematic: CLK->Z 144.8 ps > target 134.21 ps at typ |
| 0.65 0.4 0.3 0.15 0.38 0.3 0.9 2 3 2 1 | 13 | 145.65/218.06 | 61.302 | 1.08 | schematic: CLK->Z 145.7 ps > target 134.21 ps at typ |
| 0.35 0.4 0.3 0.15 0.38 0.3 0.9 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.4 0.3 0.15 0.38 0.3 0.9 2 3 1 2 | 17 | 147.3/217.21 | 65.983 | 1.0798 | schematic: CLK->Z 147.3 ps > target 134.21 ps at typ |
| 0.65 0.4 0.3 0.35 0.38 0.3 0.9 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.4 0.3 0.15 0.58 0.3 0.9 2 3 1 1 | 14 | 142.89/213.28 | 60.008 | 1.0799 | schematic: CLK->Z 142.9 ps > target 134.21 ps at typ |
| 0.65 0.4 0.3 0.15 0.38 0.3 1.1 2 3 1 1 | 13 | 138.48/206.54 | 61.496 | 1.0799 | schematic: CLK->Z 138.5 ps > target 134.21 ps at typ |
| 0.65 0.4 0.3 0.15 0.38 0.5 0.9 2 3 1 1 | 13 | 149.6/223.78 | 61.974 | 1.0799 | schematic: CLK->Z 149.6 ps > target 134.21 ps at typ |
| 0.65 0.4 0.3 0.15 0.38 0.3 0.6 3 3 1 1 | 14 | 148.2/221.94 | 61.489 | 1.0799 | schematic: CLK->Z 148.2 ps > target 134.21 ps at typ |
| 0.65 0.4 0.3 0.15 0.38 0.3 0.9 3 3 1 1 | 14 | 139.97/209.14 | 65.138 | 1.0799 | schematic: CLK->Z 140.0 ps > target 134.21 ps at typ |
| 0.65 0.5 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 136.8/204.57 | 61.048 | 1.0799 | schematic: CLK->Z 136.8 ps > target 134.21 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 134.23/201.04 | 61.643 | 1.0799 | schematic: CLK->Z 134.2 ps > target 134.21 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.9 1 3 1 1 | 12 | 163.45/246.95 | 57.067 | 1.0799 | schematic: CLK->Z 163.5 ps > target 134.21 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.7 2 3 1 1 | 13 | 141.5/212.92 | 60.646 | 1.0799 | schematic: CLK->Z 141.5 ps > target 134.21 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.8 2 3 1 1 | 13 | 135.96/204.19 | 61.438 | 1.0799 | schematic: CLK->Z 136.0 ps > target 134.21 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 133.81/200.84 | 61.838 | 1.0799 | schematic: data->Z 138.0 ps > target 134.21 ps at typ |
| 0.65 0.6 0.3 0.15 0.18 0.3 0.9 2 3 1 1 | 13 | 135.32/202.68 | 62.93 | 1.0799 | schematic: CLK->Z 135.3 ps > target 134.21 ps at typ |
| 0.65 0.6 0.3 0.15 0.28 0.3 0.9 2 3 1 1 | 13 | 132.72/199.09 | 62.337 | 1.0799 | schematic: data->Z 137.2 ps > target 134.21 ps at typ |
| 0.65 0.6 0.3 0.15 0.33 0.3 0.9 2 3 1 1 | 13 | 132.25/198.39 | 62.261 | 1.0799 | schematic: data->Z 136.6 ps > target 134.21 ps at typ |
| 0.45 0.6 0.3 0.15 0.38 0.3 0.9 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.55 0.6 0.3 0.15 0.38 0.3 0.9 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 131.98/198.0 | 62.24 | 1.0799 | schematic: data->Z 136.2 ps > target 134.21 ps at typ |
| 0.6 0.6 0.3 0.15 0.38 0.3 0.9 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.6 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 130.7/194.89 | 63.152 | 1.0799 | schematic: precharge 324.6 ps > target 307.97 ps at typ |
| 0.7 0.6 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 131.24/196.26 | 62.695 | 1.0799 | schematic: data->Z 134.4 ps > target 134.21 ps at typ |
| 0.85 0.6 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 130.11/193.04 | 64.071 | 1.0799 | schematic: precharge 336.4 ps > target 307.97 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 132.35/198.66 | 62.496 | 1.0799 | schematic: data->Z 136.5 ps > target 134.21 ps at typ |
| 0.65 0.6 0.4 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 132.7/199.31 | 62.749 | 1.0799 | schematic: data->Z 136.7 ps > target 134.21 ps at typ |
| 0.65 0.6 0.5 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 133.4/200.54 | 63.234 | 1.0799 | schematic: data->Z 137.2 ps > target 134.21 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.9 2 3 2 1 | 13 | 134.15/201.86 | 63.688 | 1.0799 | schematic: data->Z 137.7 ps > target 134.21 ps at typ |
| 0.35 0.6 0.3 0.15 0.38 0.3 0.9 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.9 2 3 1 2 | 17 | 132.88/195.5 | 68.335 | 1.0799 | schematic: data-input capacitance 2.93 fF > target 2.7647 fF at typ |
| 0.65 0.6 0.3 0.2 0.38 0.3 0.9 2 3 1 1 | 13 | 133.96/201.44 | 62.966 | 1.0799 | schematic: data->Z 138.4 ps > target 134.21 ps at typ |
| 0.65 0.6 0.3 0.25 0.38 0.3 0.9 2 3 1 1 | 13 | 136.08/204.98 | 63.73 | 1.0799 | schematic: CLK->Z 136.1 ps > target 134.21 ps at typ |
| 0.65 0.6 0.3 0.35 0.38 0.3 0.9 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.6 0.3 0.15 0.43 0.3 0.9 2 3 1 1 | 13 | 131.84/197.8 | 62.252 | 1.0799 | schematic: data->Z 136.0 ps > target 134.21 ps at typ |
| 0.65 0.6 0.3 0.15 0.48 0.3 0.9 2 3 1 1 | 13 | 131.79/197.72 | 62.288 | 1.0799 | schematic: data->Z 135.9 ps > target 134.21 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.9 2 3 1 1 | 14 | 131.84/197.8 | 62.403 | 1.0799 | schematic: data->Z 135.9 ps > target 134.21 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 130.43/195.61 | 62.644 | 1.0799 | schematic: data->Z 134.7 ps > target 134.21 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 129.1/193.56 | 63.049 | 1.0799 | schematic: precharge 319.3 ps > target 307.97 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 1.1 2 3 1 1 | 13 | 126.98/190.35 | 63.862 | 1.0799 | schematic: precharge 326.0 ps > target 307.97 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.35 0.9 2 3 1 1 | 13 | 133.45/200.31 | 62.772 | 1.0799 | schematic: data->Z 137.7 ps > target 134.21 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.4 0.9 2 3 1 1 | 13 | 134.92/202.58 | 63.302 | 1.0799 | schematic: CLK->Z 134.9 ps > target 134.21 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.5 0.9 2 3 1 1 | 13 | 137.79/207.09 | 64.355 | 1.0799 | schematic: CLK->Z 137.8 ps > target 134.21 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.6 3 3 1 1 | 14 | 136.51/205.41 | 63.865 | 1.0799 | schematic: CLK->Z 136.5 ps > target 134.21 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.9 3 3 1 1 | 14 | 127.81/191.74 | 67.526 | 1.0799 | schematic: precharge 320.6 ps > target 307.97 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 130.02/195.39 | 62.839 | 1.0799 | schematic: data->Z 135.5 ps > target 134.21 ps at typ |
| 0.65 0.7 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 128.25/193.08 | 63.439 | 1.0799 | schematic: data->Z 134.8 ps > target 134.21 ps at typ |
| 0.65 0.8 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 125.3/189.25 | 64.64 | 1.0799 | schematic: precharge 320.7 ps > target 307.97 ps at typ |
| 0.65 0.3 0.3 0.15 0.38 0.3 0.9 2 5 1 1 | 15 | 136.85/205.91 | 61.119 | 1.0799 | schematic: CLK->Z 136.9 ps > target 134.21 ps at typ |
| 0.65 0.35 0.3 0.15 0.38 0.3 0.9 2 5 1 1 | 15 | 133.65/201.2 | 62.119 | 1.0799 | schematic: data->Z 136.7 ps > target 134.21 ps at typ |
| 0.65 0.4 0.3 0.15 0.38 0.3 0.9 2 5 1 1 | 15 | 130.82/197.2 | 63.121 | 1.0799 | schematic: data->Z 135.4 ps > target 134.21 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.9 2 5 1 1 | 15 | 122.73/186.37 | 67.123 | 1.0798 | schematic: precharge 328.9 ps > target 307.97 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.9 2 1 1 1 | 11 | 168.11/249.55 | 57.44 | 1.08 | schematic: CLK->Z 168.1 ps > target 132.88 ps at typ |
| 0.65 0.95 0.3 0.15 0.38 0.3 0.9 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.9 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.5 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 136.8/204.57 | 61.048 | 1.0799 | schematic: CLK->Z 136.8 ps > target 132.88 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 134.23/201.04 | 61.643 | 1.0799 | schematic: CLK->Z 134.2 ps > target 132.88 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.9 1 3 1 1 | 12 | 163.45/246.95 | 57.067 | 1.0799 | schematic: CLK->Z 163.5 ps > target 132.88 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.7 2 3 1 1 | 13 | 141.5/212.92 | 60.646 | 1.0799 | schematic: CLK->Z 141.5 ps > target 132.88 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.8 2 3 1 1 | 13 | 135.96/204.19 | 61.438 | 1.0799 | schematic: CLK->Z 136.0 ps > target 132.88 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 133.81/200.84 | 61.838 | 1.0799 | schematic: CLK->Z 133.8 ps > target 132.88 ps at typ |
| 0.65 0.6 0.3 0.15 0.18 0.3 0.9 2 3 1 1 | 13 | 135.32/202.68 | 62.93 | 1.0799 | schematic: CLK->Z 135.3 ps > target 132.88 ps at typ |
| 0.65 0.6 0.3 0.15 0.28 0.3 0.9 2 3 1 1 | 13 | 132.72/199.09 | 62.337 | 1.0799 | schematic: data->Z 137.2 ps > target 132.88 ps at typ |
| 0.65 0.6 0.3 0.15 0.33 0.3 0.9 2 3 1 1 | 13 | 132.25/198.39 | 62.261 | 1.0799 | schematic: data->Z 136.6 ps > target 132.88 ps at typ |
| 0.45 0.6 0.3 0.15 0.38 0.3 0.9 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.55 0.6 0.3 0.15 0.38 0.3 0.9 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 131.98/198.0 | 62.24 | 1.0799 | schematic: data->Z 136.2 ps > target 132.88 ps at typ |
| 0.6 0.6 0.3 0.15 0.38 0.3 0.9 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.6 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 130.7/194.89 | 63.152 | 1.0799 | schematic: data->Z 132.9 ps > target 132.88 ps at typ |
| 0.7 0.6 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 131.24/196.26 | 62.695 | 1.0799 | schematic: data->Z 134.4 ps > target 132.88 ps at typ |
| 0.85 0.6 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 130.11/193.04 | 64.071 | 1.0799 | schematic: precharge 336.4 ps > target 304.93 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 132.35/198.66 | 62.496 | 1.0799 | schematic: data->Z 136.5 ps > target 132.88 ps at typ |
| 0.65 0.6 0.4 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 132.7/199.31 | 62.749 | 1.0799 | schematic: data->Z 136.7 ps > target 132.88 ps at typ |
| 0.65 0.6 0.5 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 133.4/200.54 | 63.234 | 1.0799 | schematic: CLK->Z 133.4 ps > target 132.88 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.9 2 3 2 1 | 13 | 134.15/201.86 | 63.688 | 1.0799 | schematic: CLK->Z 134.1 ps > target 132.88 ps at typ |
| 0.35 0.6 0.3 0.15 0.38 0.3 0.9 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.9 2 3 1 2 | 17 | 132.88/195.5 | 68.335 | 1.0799 | schematic: CLK->Z 132.9 ps > target 132.88 ps at typ |
| 0.65 0.6 0.3 0.2 0.38 0.3 0.9 2 3 1 1 | 13 | 133.96/201.44 | 62.966 | 1.0799 | schematic: CLK->Z 134.0 ps > target 132.88 ps at typ |
| 0.65 0.6 0.3 0.25 0.38 0.3 0.9 2 3 1 1 | 13 | 136.08/204.98 | 63.73 | 1.0799 | schematic: CLK->Z 136.1 ps > target 132.88 ps at typ |
| 0.65 0.6 0.3 0.35 0.38 0.3 0.9 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.6 0.3 0.15 0.43 0.3 0.9 2 3 1 1 | 13 | 131.84/197.8 | 62.252 | 1.0799 | schematic: data->Z 136.0 ps > target 132.88 ps at typ |
| 0.65 0.6 0.3 0.15 0.48 0.3 0.9 2 3 1 1 | 13 | 131.79/197.72 | 62.288 | 1.0799 | schematic: data->Z 135.9 ps > target 132.88 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.9 2 3 1 1 | 14 | 131.84/197.8 | 62.403 | 1.0799 | schematic: data->Z 135.9 ps > target 132.88 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 130.43/195.61 | 62.644 | 1.0799 | schematic: data->Z 134.7 ps > target 132.88 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 129.1/193.56 | 63.049 | 1.0799 | schematic: data->Z 133.4 ps > target 132.88 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 1.1 2 3 1 1 | 13 | 126.98/190.35 | 63.862 | 1.0799 | schematic: precharge 326.0 ps > target 304.93 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.35 0.9 2 3 1 1 | 13 | 133.45/200.31 | 62.772 | 1.0799 | schematic: CLK->Z 133.4 ps > target 132.88 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.4 0.9 2 3 1 1 | 13 | 134.92/202.58 | 63.302 | 1.0799 | schematic: CLK->Z 134.9 ps > target 132.88 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.5 0.9 2 3 1 1 | 13 | 137.79/207.09 | 64.355 | 1.0799 | schematic: CLK->Z 137.8 ps > target 132.88 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.6 3 3 1 1 | 14 | 136.51/205.41 | 63.865 | 1.0799 | schematic: CLK->Z 136.5 ps > target 132.88 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.9 3 3 1 1 | 14 | 127.81/191.74 | 67.526 | 1.0799 | schematic: precharge 320.6 ps > target 304.93 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 130.02/195.39 | 62.839 | 1.0799 | schematic: data->Z 135.5 ps > target 132.88 ps at typ |
| 0.65 0.7 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 128.25/193.08 | 63.439 | 1.0799 | schematic: data->Z 134.8 ps > target 132.88 ps at typ |
| 0.65 0.8 0.3 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 125.3/189.25 | 64.64 | 1.0799 | schematic: data->Z 133.7 ps > target 132.88 ps at typ |
| 0.65 0.35 0.3 0.15 0.38 0.3 0.9 2 5 1 1 | 15 | 133.65/201.2 | 62.119 | 1.0799 | schematic: CLK->Z 133.6 ps > target 132.88 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.9 2 5 1 1 | 15 | 122.73/186.37 | 67.123 | 1.0798 | schematic: precharge 328.9 ps > target 304.93 ps at typ |
| 0.7 0.5 0.35 0.15 0.38 0.3 1.1 2 1 1 1 | 11 | 175.7/262.4 | 59.392 | 1.08 | schematic: CLK->Z 175.7 ps > target 132.6 ps at typ |
| 0.7 0.55 0.35 0.15 0.38 0.3 1.1 2 1 1 1 | 11 | 169.59/252.31 | 59.572 | 1.08 | schematic: CLK->Z 169.6 ps > target 132.6 ps at typ |
| 0.7 0.55 0.35 0.15 0.38 0.35 1.1 2 1 1 1 | 11 | 171.51/255.38 | 60.088 | 1.08 | schematic: CLK->Z 171.5 ps > target 132.6 ps at typ |
| 0.7 0.55 0.35 0.15 0.48 0.35 1.1 2 1 1 1 | 11 | 170.67/254.07 | 60.081 | 1.08 | schematic: CLK->Z 170.7 ps > target 132.6 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.75 3 1 1 1 | 13 | 168.2/250.3 | 60.897 | 1.08 | schematic: CLK->Z 168.2 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.48 0.35 1.1 2 1 1 1 | 11 | 161.08/238.63 | 60.473 | 1.08 | schematic: CLK->Z 161.1 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.48 0.45 1.1 2 1 1 1 | 11 | 164.53/244.13 | 61.487 | 1.08 | schematic: CLK->Z 164.5 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.58 0.45 1.1 2 1 1 1 | 11 | 164.26/243.72 | 61.568 | 1.08 | schematic: CLK->Z 164.3 ps > target 132.6 ps at typ |
| 0.65 0.65 0.3 0.15 0.58 0.3 0.75 3 1 1 1 | 12 | 163.78/243.29 | 61.099 | 1.08 | schematic: CLK->Z 163.8 ps > target 132.6 ps at typ |
| 0.65 0.65 0.35 0.15 0.58 0.3 0.75 3 1 1 1 | 12 | 164.28/244.23 | 61.348 | 1.08 | schematic: CLK->Z 164.3 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.58 0.3 0.75 3 1 1 1 | 13 | 164.0/243.38 | 61.803 | 1.08 | schematic: CLK->Z 164.0 ps > target 132.6 ps at typ |
| 0.7 0.95 0.35 0.15 0.38 0.3 1.1 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.95 0.35 0.15 0.38 0.35 1.1 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.95 0.35 0.15 0.48 0.35 1.1 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.95 0.35 0.15 0.48 0.45 1.1 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.95 0.35 0.15 0.58 0.45 1.1 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.95 0.3 0.15 0.58 0.3 0.75 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.35 0.15 0.58 0.3 0.75 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.7 0.95 0.35 0.15 0.58 0.3 0.75 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.4 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 142.13/212.37 | 63.435 | 1.0799 | schematic: CLK->Z 142.1 ps > target 132.6 ps at typ |
| 0.7 0.45 0.35 0.15 0.38 0.3 1.1 2 3 1 1 | 13 | 134.59/200.32 | 62.795 | 1.0799 | schematic: CLK->Z 134.6 ps > target 132.6 ps at typ |
| 0.7 0.45 0.35 0.15 0.38 0.35 1.1 2 3 1 1 | 13 | 136.0/202.52 | 63.322 | 1.0799 | schematic: CLK->Z 136.0 ps > target 132.6 ps at typ |
| 0.7 0.45 0.35 0.15 0.48 0.35 1.1 2 3 1 1 | 13 | 135.71/202.11 | 63.367 | 1.0799 | schematic: CLK->Z 135.7 ps > target 132.6 ps at typ |
| 0.7 0.45 0.35 0.15 0.58 0.45 1.1 2 3 1 1 | 14 | 138.42/206.39 | 64.511 | 1.0799 | schematic: CLK->Z 138.4 ps > target 132.6 ps at typ |
| 0.7 0.45 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 138.0/205.76 | 64.75 | 1.0799 | schematic: CLK->Z 138.0 ps > target 132.6 ps at typ |
| 0.7 0.5 0.35 0.15 0.38 0.3 1.1 1 3 1 1 | 12 | 154.18/231.25 | 57.314 | 1.0799 | schematic: CLK->Z 154.2 ps > target 132.6 ps at typ |
| 0.7 0.5 0.35 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.5 0.35 0.15 0.38 0.3 1.05 2 3 1 1 | 13 | 132.45/197.38 | 62.976 | 1.0799 | schematic: data->Z 132.8 ps > target 132.6 ps at typ |
| 0.7 0.5 0.35 0.15 0.33 0.3 1.1 2 3 1 1 | 13 | 131.75/196.29 | 63.404 | 1.0799 |  |
| 0.7 0.5 0.3 0.15 0.38 0.3 1.1 2 3 1 1 | 13 | 131.1/195.23 | 63.128 | 1.0799 | schematic: precharge 327.8 ps > target 305.4 ps at typ |
| 0.65 0.5 0.35 0.15 0.38 0.3 1.1 2 3 1 1 | 13 | 132.28/197.77 | 62.934 | 1.0799 | schematic: data->Z 133.7 ps > target 132.6 ps at typ |
| 0.75 0.5 0.35 0.15 0.38 0.3 1.1 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.5 0.35 0.15 0.38 0.3 1.1 2 3 1 1 | 13 | 131.46/195.88 | 63.386 | 1.0799 |  |
| 0.7 0.5 0.4 0.15 0.38 0.3 1.1 2 3 1 1 | 13 | 131.82/196.51 | 63.641 | 1.0799 |  |
| 0.7 0.5 0.3 0.15 0.38 0.3 1.1 2 3 2 1 | 13 | 133.23/199.04 | 64.607 | 1.08 | schematic: CLK->Z 133.2 ps > target 132.6 ps at typ |
| 0.7 0.5 0.35 0.15 0.38 0.3 1.1 2 3 2 1 | 13 | 133.89/200.19 | 65.064 | 1.08 | schematic: CLK->Z 133.9 ps > target 132.6 ps at typ |
| 0.35 0.5 0.35 0.15 0.38 0.3 1.1 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.7 0.5 0.35 0.15 0.38 0.3 1.1 2 3 1 2 | 17 | 133.93/196.22 | 69.958 | 1.0799 | schematic: CLK->Z 133.9 ps > target 132.6 ps at typ |
| 0.7 0.5 0.35 0.2 0.38 0.3 1.1 2 3 1 1 | 13 | 133.31/199.12 | 64.104 | 1.0799 | schematic: CLK->Z 133.3 ps > target 132.6 ps at typ |
| 0.7 0.5 0.35 0.15 0.43 0.3 1.1 2 3 1 1 | 13 | 131.3/195.65 | 63.401 | 1.0799 |  |
| 0.7 0.5 0.35 0.15 0.38 0.3 1.15 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.5 0.35 0.15 0.38 0.35 1.1 2 3 1 1 | 13 | 132.83/198.02 | 63.914 | 1.0799 | schematic: CLK->Z 132.8 ps > target 132.6 ps at typ |
| 0.7 0.5 0.35 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 135.15/201.65 | 65.199 | 1.0799 | schematic: CLK->Z 135.1 ps > target 132.6 ps at typ |
| 0.65 0.5 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 135.42/202.63 | 64.639 | 1.0799 | schematic: CLK->Z 135.4 ps > target 132.6 ps at typ |
| 0.7 0.5 0.35 0.15 0.38 0.3 1.1 3 3 1 1 | 14 | 130.57/194.85 | 69.497 | 1.0799 | schematic: precharge 311.0 ps > target 305.4 ps at typ |
| 0.7 0.55 0.35 0.15 0.38 0.3 1.1 1 3 1 1 | 12 | 151.76/227.94 | 57.917 | 1.0799 | schematic: CLK->Z 151.8 ps > target 132.6 ps at typ |
| 0.7 0.55 0.35 0.15 0.38 0.35 1.1 1 3 1 1 | 12 | 152.62/229.3 | 58.193 | 1.0799 | schematic: CLK->Z 152.6 ps > target 132.6 ps at typ |
| 0.7 0.55 0.35 0.15 0.48 0.35 1.1 1 3 1 1 | 12 | 152.6/229.31 | 58.222 | 1.0799 | schematic: CLK->Z 152.6 ps > target 132.6 ps at typ |
| 0.7 0.55 0.35 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.55 0.35 0.15 0.38 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.55 0.35 0.15 0.48 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.55 0.35 0.15 0.38 0.3 1.05 2 3 1 1 | 13 | 129.77/193.66 | 63.57 | 1.0799 |  |
| 0.7 0.55 0.35 0.15 0.33 0.3 1.1 2 3 1 1 | 13 | 129.03/192.52 | 63.994 | 1.0799 |  |
| 0.7 0.55 0.3 0.15 0.38 0.3 1.1 2 3 1 1 | 13 | 128.4/191.5 | 63.72 | 1.0799 | schematic: precharge 329.9 ps > target 305.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 1.1 2 3 1 1 | 13 | 129.65/194.13 | 63.527 | 1.0799 |  |
| 0.75 0.55 0.35 0.15 0.38 0.3 1.1 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.55 0.35 0.15 0.38 0.3 1.1 2 3 1 1 | 13 | 128.76/192.14 | 63.978 | 1.0799 |  |
| 0.7 0.55 0.4 0.15 0.38 0.3 1.1 2 3 1 1 | 13 | 129.11/192.75 | 64.234 | 1.0799 |  |
| 0.7 0.55 0.3 0.15 0.38 0.3 1.1 2 3 2 1 | 13 | 130.5/195.22 | 65.202 | 1.0799 |  |
| 0.7 0.55 0.35 0.15 0.38 0.3 1.1 2 3 2 1 | 13 | 131.14/196.34 | 65.661 | 1.08 |  |
| 0.35 0.55 0.35 0.15 0.38 0.3 1.1 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.7 0.55 0.35 0.15 0.38 0.3 1.1 2 3 1 2 | 17 | 130.5/191.1 | 70.545 | 1.0799 | schematic: data-input capacitance 3.16 fF > target 2.7633 fF at typ |
| 0.7 0.55 0.35 0.2 0.38 0.3 1.1 2 3 1 1 | 13 | 130.57/195.27 | 64.692 | 1.0799 |  |
| 0.7 0.55 0.35 0.15 0.43 0.3 1.1 2 3 1 1 | 13 | 128.61/191.93 | 63.995 | 1.0799 |  |
| 0.7 0.55 0.35 0.15 0.38 0.3 1.15 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.55 0.35 0.15 0.38 0.35 1.0 2 3 1 1 | 13 | 132.32/197.61 | 63.693 | 1.0799 | schematic: data->Z 134.1 ps > target 132.6 ps at typ |
| 0.7 0.55 0.35 0.15 0.48 0.35 1.0 2 3 1 1 | 13 | 132.11/197.32 | 63.742 | 1.0799 | schematic: data->Z 133.8 ps > target 132.6 ps at typ |
| 0.7 0.55 0.35 0.15 0.38 0.35 1.05 2 3 1 1 | 13 | 131.14/195.8 | 64.1 | 1.0799 | schematic: data->Z 132.9 ps > target 132.6 ps at typ |
| 0.7 0.55 0.35 0.15 0.28 0.35 1.1 2 3 1 1 | 13 | 130.86/195.32 | 64.597 | 1.0799 | schematic: data->Z 132.9 ps > target 132.6 ps at typ |
| 0.7 0.55 0.35 0.15 0.33 0.35 1.1 2 3 1 1 | 13 | 130.39/194.64 | 64.525 | 1.0799 |  |
| 0.7 0.55 0.3 0.15 0.38 0.35 1.1 2 3 1 1 | 13 | 129.76/193.6 | 64.251 | 1.0799 | schematic: precharge 321.9 ps > target 305.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.35 1.1 2 3 1 1 | 13 | 131.07/196.34 | 64.055 | 1.0799 | schematic: data->Z 133.9 ps > target 132.6 ps at typ |
| 0.6 0.55 0.35 0.15 0.38 0.35 1.1 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.55 0.35 0.15 0.38 0.35 1.1 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.55 0.35 0.15 0.38 0.35 1.1 2 3 1 1 | 13 | 130.12/194.24 | 64.507 | 1.0799 |  |
| 0.8 0.55 0.35 0.15 0.38 0.35 1.1 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.55 0.4 0.15 0.38 0.35 1.1 2 3 1 1 | 13 | 130.46/194.86 | 64.761 | 1.0799 |  |
| 0.7 0.55 0.45 0.15 0.38 0.35 1.1 2 3 1 1 | 13 | 130.8/195.47 | 65.012 | 1.0799 |  |
| 0.7 0.55 0.3 0.15 0.38 0.35 1.1 2 3 2 1 | 13 | 131.84/197.32 | 65.728 | 1.0799 | schematic: data->Z 133.1 ps > target 132.6 ps at typ |
| 0.7 0.55 0.35 0.15 0.38 0.35 1.1 2 3 2 1 | 13 | 132.48/198.44 | 66.188 | 1.08 | schematic: data->Z 133.6 ps > target 132.6 ps at typ |
| 0.35 0.55 0.35 0.15 0.38 0.35 1.1 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.7 0.55 0.35 0.15 0.38 0.35 1.1 2 3 1 2 | 17 | 131.46/192.57 | 71.08 | 1.0799 | schematic: data-input capacitance 3.16 fF > target 2.7633 fF at typ |
| 0.7 0.55 0.35 0.2 0.38 0.35 1.1 2 3 1 1 | 13 | 131.92/197.39 | 65.222 | 1.0799 | schematic: data->Z 133.9 ps > target 132.6 ps at typ |
| 0.7 0.55 0.35 0.25 0.38 0.35 1.1 2 3 1 1 | 13 | 133.85/200.65 | 65.973 | 1.0799 | schematic: CLK->Z 133.9 ps > target 132.6 ps at typ |
| 0.7 0.55 0.35 0.15 0.43 0.35 1.1 2 3 1 1 | 13 | 129.96/194.02 | 64.522 | 1.0799 |  |
| 0.6 0.55 0.35 0.15 0.48 0.35 1.1 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.7 0.55 0.35 0.15 0.48 0.35 1.1 2 3 1 1 | 13 | 129.89/193.92 | 64.559 | 1.0799 |  |
| 0.8 0.55 0.35 0.15 0.48 0.35 1.1 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.55 0.45 0.15 0.48 0.35 1.1 2 3 1 1 | 13 | 130.58/195.16 | 65.065 | 1.0799 |  |
| 0.7 0.55 0.3 0.15 0.48 0.35 1.1 2 3 2 1 | 13 | 131.62/197.02 | 65.782 | 1.0799 | schematic: data->Z 132.8 ps > target 132.6 ps at typ |
| 0.7 0.55 0.35 0.15 0.48 0.35 1.1 2 3 2 1 | 13 | 132.26/198.14 | 66.241 | 1.08 | schematic: data->Z 133.3 ps > target 132.6 ps at typ |
| 0.35 0.55 0.35 0.15 0.48 0.35 1.1 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.7 0.55 0.35 0.15 0.48 0.35 1.1 2 3 1 2 | 18 | 131.41/192.51 | 71.137 | 1.0799 | schematic: data-input capacitance 3.16 fF > target 2.7633 fF at typ |
| 0.7 0.55 0.35 0.25 0.48 0.35 1.1 2 3 1 1 | 13 | 133.69/200.27 | 66.134 | 1.0799 | schematic: CLK->Z 133.7 ps > target 132.6 ps at typ |
| 0.7 0.55 0.35 0.15 0.58 0.35 1.1 2 3 1 1 | 14 | 129.9/193.94 | 64.676 | 1.0799 |  |
| 0.7 0.55 0.35 0.15 0.38 0.35 1.15 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.55 0.35 0.15 0.38 0.35 1.2 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.55 0.35 0.15 0.48 0.35 1.2 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.55 0.35 0.15 0.38 0.4 1.1 2 3 1 1 | 13 | 131.45/196.33 | 65.032 | 1.0799 | schematic: data->Z 133.3 ps > target 132.6 ps at typ |
| 0.7 0.55 0.35 0.15 0.38 0.45 1.1 2 3 1 1 | 13 | 132.76/198.39 | 65.555 | 1.0799 | schematic: CLK->Z 132.8 ps > target 132.6 ps at typ |
| 0.7 0.55 0.35 0.15 0.48 0.45 1.1 2 3 1 1 | 13 | 132.52/198.03 | 65.6 | 1.0799 | schematic: data->Z 134.3 ps > target 132.6 ps at typ |
| 0.7 0.55 0.35 0.15 0.58 0.45 1.1 2 3 1 1 | 14 | 132.51/198.02 | 65.711 | 1.0799 | schematic: data->Z 134.2 ps > target 132.6 ps at typ |
| 0.7 0.55 0.35 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 132.34/197.73 | 65.793 | 1.0799 | schematic: data->Z 134.2 ps > target 132.6 ps at typ |
| 0.7 0.55 0.35 0.15 0.48 0.3 0.75 3 3 1 1 | 14 | 132.08/197.35 | 65.838 | 1.0799 | schematic: data->Z 133.9 ps > target 132.6 ps at typ |
| 0.65 0.55 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 132.72/198.89 | 65.238 | 1.0799 | schematic: CLK->Z 132.7 ps > target 132.6 ps at typ |
| 0.7 0.55 0.35 0.15 0.38 0.3 1.1 3 3 1 1 | 14 | 127.66/190.73 | 70.096 | 1.0799 | schematic: precharge 312.9 ps > target 305.4 ps at typ |
| 0.7 0.55 0.35 0.15 0.38 0.35 1.1 3 3 1 1 | 14 | 129.45/193.53 | 70.875 | 1.0799 | schematic: precharge 308.1 ps > target 305.4 ps at typ |
| 0.7 0.55 0.35 0.15 0.48 0.35 1.1 3 3 1 1 | 14 | 129.12/193.02 | 70.923 | 1.0799 | schematic: precharge 308.2 ps > target 305.4 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.75 2 3 1 1 | 14 | 138.41/208.08 | 61.189 | 1.0799 | schematic: CLK->Z 138.4 ps > target 132.6 ps at typ |
| 0.7 0.6 0.35 0.15 0.38 0.3 1.1 2 3 1 1 | 13 | 126.42/188.94 | 64.574 | 1.0799 | schematic: precharge 305.9 ps > target 305.4 ps at typ |
| 0.7 0.6 0.35 0.15 0.38 0.35 1.1 2 3 1 1 | 13 | 127.73/191.0 | 65.102 | 1.0799 |  |
| 0.65 0.6 0.3 0.15 0.58 0.45 1.1 2 3 1 1 | 14 | 130.82/196.37 | 65.6 | 1.0799 | schematic: data->Z 135.0 ps > target 132.6 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.55 3 3 1 1 | 15 | 139.31/209.97 | 63.398 | 1.0799 | schematic: CLK->Z 139.3 ps > target 132.6 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.65 3 3 1 1 | 15 | 133.85/201.19 | 64.613 | 1.0799 | schematic: CLK->Z 133.8 ps > target 132.6 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.7 3 3 1 1 | 15 | 131.92/198.12 | 65.224 | 1.0799 | schematic: data->Z 136.1 ps > target 132.6 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 130.71/196.18 | 65.684 | 1.0799 | schematic: data->Z 135.1 ps > target 132.6 ps at typ |
| 0.65 0.6 0.3 0.15 0.48 0.3 0.75 3 3 1 1 | 14 | 130.43/195.75 | 65.727 | 1.0799 | schematic: data->Z 134.7 ps > target 132.6 ps at typ |
| 0.65 0.6 0.3 0.15 0.53 0.3 0.75 3 3 1 1 | 15 | 130.39/195.69 | 65.776 | 1.0799 | schematic: data->Z 134.6 ps > target 132.6 ps at typ |
| 0.45 0.6 0.3 0.15 0.58 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.55 0.6 0.3 0.15 0.58 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 130.4/195.7 | 65.837 | 1.0799 | schematic: data->Z 134.6 ps > target 132.6 ps at typ |
| 0.6 0.6 0.3 0.15 0.58 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.6 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 128.48/191.55 | 66.759 | 1.0799 | schematic: precharge 318.5 ps > target 305.4 ps at typ |
| 0.7 0.6 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 129.31/193.39 | 66.298 | 1.0799 | schematic: precharge 312.8 ps > target 305.4 ps at typ |
| 0.85 0.6 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 127.41/188.91 | 67.686 | 1.0799 | schematic: precharge 329.8 ps > target 305.4 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 130.77/196.39 | 66.092 | 1.0799 | schematic: data->Z 134.8 ps > target 132.6 ps at typ |
| 0.65 0.6 0.4 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 131.13/197.05 | 66.345 | 1.0799 | schematic: data->Z 135.1 ps > target 132.6 ps at typ |
| 0.65 0.6 0.5 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 131.83/198.31 | 66.842 | 1.0799 | schematic: data->Z 135.6 ps > target 132.6 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.75 3 3 2 1 | 15 | 132.56/199.65 | 67.312 | 1.0799 | schematic: data->Z 136.1 ps > target 132.6 ps at typ |
| 0.35 0.6 0.3 0.15 0.58 0.3 0.75 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.75 3 3 1 2 | 19 | 129.06/189.5 | 71.967 | 1.0798 | schematic: data-input capacitance 2.93 fF > target 2.7633 fF at typ |
| 0.65 0.6 0.3 0.2 0.58 0.3 0.75 3 3 1 1 | 15 | 132.39/199.06 | 66.683 | 1.0799 | schematic: data->Z 136.7 ps > target 132.6 ps at typ |
| 0.65 0.6 0.3 0.25 0.58 0.3 0.75 3 3 1 1 | 15 | 134.44/202.42 | 67.535 | 1.0799 | schematic: CLK->Z 134.4 ps > target 132.6 ps at typ |
| 0.65 0.6 0.3 0.35 0.58 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.6 0.3 0.15 0.63 0.3 0.75 3 3 1 1 | 15 | 130.44/195.77 | 65.908 | 1.0799 | schematic: data->Z 134.6 ps > target 132.6 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.8 3 3 1 1 | 15 | 129.17/193.8 | 66.453 | 1.0799 | schematic: data->Z 133.4 ps > target 132.6 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.85 3 3 1 1 | 15 | 128.19/192.31 | 67.069 | 1.0799 | schematic: precharge 316.4 ps > target 305.4 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.95 3 3 1 1 | 15 | 126.86/190.31 | 68.305 | 1.0799 | schematic: precharge 325.5 ps > target 305.4 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.35 0.75 3 3 1 1 | 15 | 132.4/198.84 | 66.615 | 1.0799 | schematic: data->Z 136.6 ps > target 132.6 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.4 0.75 3 3 1 1 | 15 | 134.4/201.96 | 67.388 | 1.0799 | schematic: CLK->Z 134.4 ps > target 132.6 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.5 0.75 3 3 1 1 | 15 | 138.34/208.14 | 68.929 | 1.0799 | schematic: CLK->Z 138.3 ps > target 132.6 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.55 4 3 1 1 | 16 | 135.1/203.42 | 67.216 | 1.0799 | schematic: CLK->Z 135.1 ps > target 132.6 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.75 4 3 1 1 | 16 | 130.25/195.71 | 70.509 | 1.0799 | schematic: data->Z 134.5 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.48 0.35 1.1 1 3 1 1 | 12 | 148.63/224.03 | 59.437 | 1.0799 | schematic: CLK->Z 148.6 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.48 0.45 1.1 1 3 1 1 | 12 | 150.29/226.61 | 59.981 | 1.0799 | schematic: CLK->Z 150.3 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.58 0.45 1.1 1 3 1 1 | 13 | 150.53/226.99 | 60.084 | 1.0799 | schematic: CLK->Z 150.5 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.48 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.65 0.35 0.15 0.48 0.9 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.65 0.35 0.15 0.58 0.9 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.3 0.15 0.58 0.3 0.75 2 3 1 1 | 14 | 136.52/205.56 | 61.795 | 1.0799 | schematic: CLK->Z 136.5 ps > target 132.6 ps at typ |
| 0.65 0.65 0.35 0.15 0.58 0.3 0.75 2 3 1 1 | 14 | 136.88/206.22 | 62.049 | 1.0799 | schematic: CLK->Z 136.9 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.58 0.3 0.75 2 3 1 1 | 14 | 136.26/204.68 | 62.511 | 1.0799 | schematic: CLK->Z 136.3 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.48 0.35 1.0 2 3 1 1 | 13 | 127.72/191.41 | 64.944 | 1.0799 |  |
| 0.7 0.65 0.35 0.15 0.38 0.35 1.1 2 3 1 1 | 13 | 125.65/188.19 | 65.701 | 1.0799 |  |
| 0.6 0.65 0.35 0.15 0.48 0.35 1.1 2 3 1 1 | 13 | 127.77/192.84 | 64.848 | 1.0799 | schematic: data->Z 134.1 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.48 0.35 1.1 2 3 1 1 | 13 | 125.47/187.93 | 65.759 | 1.0799 |  |
| 0.8 0.65 0.35 0.15 0.48 0.35 1.1 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.65 0.45 0.15 0.48 0.35 1.1 2 3 1 1 | 13 | 126.13/189.13 | 66.268 | 1.0799 |  |
| 0.7 0.65 0.3 0.15 0.48 0.35 1.1 2 3 2 1 | 13 | 127.13/190.93 | 66.986 | 1.0799 |  |
| 0.7 0.65 0.35 0.15 0.48 0.35 1.1 2 3 2 1 | 13 | 127.73/192.0 | 67.447 | 1.0799 |  |
| 0.35 0.65 0.35 0.15 0.48 0.35 1.1 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.7 0.65 0.35 0.15 0.48 0.35 1.1 2 3 1 2 | 18 | 125.81/184.44 | 72.327 | 1.0799 | schematic: data-input capacitance 3.16 fF > target 2.7633 fF at typ |
| 0.7 0.65 0.35 0.25 0.48 0.35 1.1 2 3 1 1 | 13 | 129.1/193.98 | 67.323 | 1.0799 | schematic: data->Z 133.6 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.58 0.35 1.1 2 3 1 1 | 14 | 125.5/187.98 | 65.88 | 1.0799 |  |
| 0.7 0.65 0.35 0.15 0.48 0.35 1.2 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.65 0.35 0.15 0.58 0.45 0.9 2 3 1 1 | 14 | 133.54/200.43 | 65.288 | 1.0799 | schematic: CLK->Z 133.5 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.48 0.45 1.0 2 3 1 1 | 13 | 130.36/195.5 | 65.987 | 1.0799 | schematic: data->Z 134.6 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.58 0.45 1.0 2 3 1 1 | 14 | 130.39/195.55 | 66.1 | 1.0799 | schematic: data->Z 134.6 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.38 0.45 1.1 2 3 1 1 | 13 | 128.21/192.21 | 66.75 | 1.0799 | schematic: data->Z 132.6 ps > target 132.6 ps at typ |
| 0.6 0.65 0.35 0.15 0.48 0.45 1.1 2 3 1 1 | 13 | 130.62/197.28 | 65.887 | 1.0799 | schematic: data->Z 136.9 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.48 0.45 1.1 2 3 1 1 | 13 | 128.0/191.91 | 66.801 | 1.0799 |  |
| 0.8 0.65 0.35 0.15 0.48 0.45 1.1 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.65 0.45 0.15 0.48 0.45 1.1 2 3 1 1 | 13 | 128.67/193.1 | 67.303 | 1.0799 | schematic: data->Z 132.8 ps > target 132.6 ps at typ |
| 0.7 0.65 0.3 0.15 0.48 0.45 1.1 2 3 2 1 | 13 | 129.69/194.92 | 68.019 | 1.0799 | schematic: data->Z 133.5 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.48 0.45 1.1 2 3 2 1 | 13 | 130.31/196.0 | 68.481 | 1.0799 | schematic: data->Z 134.0 ps > target 132.6 ps at typ |
| 0.35 0.65 0.35 0.15 0.48 0.45 1.1 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.7 0.65 0.35 0.15 0.48 0.45 1.1 2 3 1 2 | 18 | 127.58/187.19 | 73.385 | 1.0799 | schematic: data-input capacitance 3.16 fF > target 2.7633 fF at typ |
| 0.7 0.65 0.35 0.25 0.48 0.45 1.1 2 3 1 1 | 13 | 131.67/198.01 | 68.365 | 1.0799 | schematic: data->Z 136.2 ps > target 132.6 ps at typ |
| 0.65 0.65 0.3 0.15 0.58 0.45 1.1 2 3 1 1 | 14 | 128.77/193.62 | 66.202 | 1.0799 | schematic: data->Z 134.2 ps > target 132.6 ps at typ |
| 0.5 0.65 0.35 0.15 0.58 0.45 1.1 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.35 0.15 0.58 0.45 1.1 2 3 1 1 | 14 | 129.14/194.3 | 66.456 | 1.0799 | schematic: data->Z 134.4 ps > target 132.6 ps at typ |
| 0.6 0.65 0.35 0.15 0.58 0.45 1.1 2 3 1 1 | 14 | 130.58/197.22 | 65.997 | 1.0799 | schematic: data->Z 136.8 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.58 0.45 1.1 2 3 1 1 | 14 | 128.01/191.94 | 66.916 | 1.0799 |  |
| 0.8 0.65 0.35 0.15 0.58 0.45 1.1 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.9 0.65 0.35 0.15 0.58 0.45 1.1 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.65 0.45 0.15 0.58 0.45 1.1 2 3 1 1 | 14 | 128.69/193.14 | 67.419 | 1.0799 | schematic: data->Z 132.8 ps > target 132.6 ps at typ |
| 0.7 0.65 0.55 0.15 0.58 0.45 1.1 2 3 1 1 | 14 | 129.34/194.29 | 67.908 | 1.0799 | schematic: data->Z 133.2 ps > target 132.6 ps at typ |
| 0.7 0.65 0.3 0.15 0.58 0.45 1.1 2 3 2 1 | 14 | 129.71/194.96 | 68.135 | 1.0799 | schematic: data->Z 133.5 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.58 0.45 1.1 2 3 2 1 | 14 | 130.32/196.05 | 68.597 | 1.0799 | schematic: data->Z 134.0 ps > target 132.6 ps at typ |
| 0.35 0.65 0.35 0.15 0.58 0.45 1.1 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.7 0.65 0.35 0.15 0.58 0.45 1.1 2 3 1 2 | 18 | 127.69/187.35 | 73.505 | 1.0799 | schematic: data-input capacitance 3.16 fF > target 2.7633 fF at typ |
| 0.7 0.65 0.35 0.25 0.58 0.45 1.1 2 3 1 1 | 14 | 131.81/198.14 | 68.605 | 1.0799 | schematic: data->Z 136.2 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.35 0.58 0.45 1.1 2 3 1 1 | 14 | 135.7/204.44 | 70.315 | 1.0799 | schematic: CLK->Z 135.7 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.48 0.45 1.2 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.65 0.35 0.15 0.58 0.45 1.2 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.65 0.35 0.15 0.48 0.55 1.1 2 3 1 1 | 13 | 130.54/195.84 | 67.835 | 1.0799 | schematic: data->Z 134.9 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.58 0.55 1.1 2 3 1 1 | 14 | 130.54/195.85 | 67.944 | 1.0799 | schematic: data->Z 134.9 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.58 0.65 1.1 2 3 1 1 | 14 | 133.0/199.72 | 68.967 | 1.0799 | schematic: CLK->Z 133.0 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.58 0.3 0.55 3 3 1 1 | 15 | 136.78/205.99 | 64.717 | 1.0799 | schematic: CLK->Z 136.8 ps > target 132.6 ps at typ |
| 0.65 0.65 0.3 0.15 0.58 0.3 0.7 3 3 1 1 | 15 | 129.89/195.38 | 65.826 | 1.0799 | schematic: data->Z 135.3 ps > target 132.6 ps at typ |
| 0.65 0.65 0.35 0.15 0.58 0.3 0.7 3 3 1 1 | 15 | 130.26/196.06 | 66.081 | 1.0799 | schematic: data->Z 135.5 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 127.76/191.51 | 66.987 | 1.0799 |  |
| 0.7 0.65 0.35 0.15 0.48 0.3 0.75 3 3 1 1 | 14 | 127.55/191.19 | 67.038 | 1.0799 |  |
| 0.65 0.65 0.3 0.15 0.53 0.3 0.75 3 3 1 1 | 14 | 128.32/192.91 | 66.377 | 1.0799 | schematic: data->Z 133.7 ps > target 132.6 ps at typ |
| 0.65 0.65 0.35 0.15 0.53 0.3 0.75 3 3 1 1 | 14 | 128.69/193.59 | 66.631 | 1.0799 | schematic: data->Z 134.0 ps > target 132.6 ps at typ |
| 0.65 0.65 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 128.33/192.93 | 66.439 | 1.0799 | schematic: data->Z 133.7 ps > target 132.6 ps at typ |
| 0.6 0.65 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 129.79/195.89 | 65.979 | 1.0799 | schematic: data->Z 136.2 ps > target 132.6 ps at typ |
| 0.7 0.65 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 127.21/190.57 | 66.9 | 1.0799 | schematic: precharge 314.8 ps > target 305.4 ps at typ |
| 0.5 0.65 0.35 0.15 0.58 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 128.7/193.61 | 66.693 | 1.0799 | schematic: data->Z 134.0 ps > target 132.6 ps at typ |
| 0.6 0.65 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 130.18/196.61 | 66.235 | 1.0799 | schematic: data->Z 136.4 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 127.55/191.21 | 67.153 | 1.0799 |  |
| 0.9 0.65 0.35 0.15 0.58 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.65 0.4 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 129.06/194.27 | 66.947 | 1.0799 | schematic: data->Z 134.2 ps > target 132.6 ps at typ |
| 0.7 0.65 0.55 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 128.87/193.57 | 68.147 | 1.0799 | schematic: data->Z 132.8 ps > target 132.6 ps at typ |
| 0.65 0.65 0.3 0.15 0.58 0.3 0.75 3 3 2 1 | 15 | 130.48/196.82 | 67.915 | 1.0799 | schematic: data->Z 135.3 ps > target 132.6 ps at typ |
| 0.7 0.65 0.3 0.15 0.58 0.3 0.75 3 3 2 1 | 15 | 129.24/194.24 | 68.375 | 1.0799 | schematic: data->Z 133.1 ps > target 132.6 ps at typ |
| 0.65 0.65 0.35 0.15 0.58 0.3 0.75 3 3 2 1 | 15 | 131.13/197.97 | 68.378 | 1.0799 | schematic: data->Z 135.7 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.58 0.3 0.75 3 3 2 1 | 15 | 129.86/195.33 | 68.839 | 1.0799 | schematic: data->Z 133.5 ps > target 132.6 ps at typ |
| 0.35 0.65 0.3 0.15 0.58 0.3 0.75 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.3 0.15 0.58 0.3 0.75 3 3 1 2 | 19 | 126.48/185.84 | 72.565 | 1.0798 | schematic: data-input capacitance 2.93 fF > target 2.7633 fF at typ |
| 0.35 0.65 0.35 0.15 0.58 0.3 0.75 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.35 0.15 0.58 0.3 0.75 3 3 1 2 | 19 | 126.74/186.34 | 72.809 | 1.0799 | schematic: data-input capacitance 2.93 fF > target 2.7633 fF at typ |
| 0.7 0.65 0.35 0.15 0.58 0.3 0.75 3 3 1 2 | 19 | 127.07/186.36 | 73.742 | 1.0799 | schematic: data-input capacitance 3.16 fF > target 2.7633 fF at typ |
| 0.65 0.65 0.3 0.2 0.58 0.3 0.75 3 3 1 1 | 15 | 130.31/196.23 | 67.282 | 1.0799 | schematic: data->Z 135.8 ps > target 132.6 ps at typ |
| 0.65 0.65 0.35 0.2 0.58 0.3 0.75 3 3 1 1 | 15 | 130.68/196.9 | 67.537 | 1.0799 | schematic: data->Z 136.0 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.35 0.58 0.3 0.75 3 3 1 1 | 15 | 135.2/203.68 | 70.549 | 1.0799 | schematic: CLK->Z 135.2 ps > target 132.6 ps at typ |
| 0.65 0.65 0.3 0.15 0.63 0.3 0.75 3 3 1 1 | 15 | 128.37/193.0 | 66.51 | 1.0799 | schematic: data->Z 133.8 ps > target 132.6 ps at typ |
| 0.65 0.65 0.35 0.15 0.63 0.3 0.75 3 3 1 1 | 15 | 128.75/193.68 | 66.764 | 1.0799 | schematic: data->Z 134.0 ps > target 132.6 ps at typ |
| 0.65 0.65 0.3 0.15 0.58 0.3 0.8 3 3 1 1 | 15 | 127.1/191.01 | 67.053 | 1.0799 | schematic: precharge 313.7 ps > target 305.4 ps at typ |
| 0.65 0.65 0.35 0.15 0.58 0.3 0.8 3 3 1 1 | 15 | 127.46/191.69 | 67.306 | 1.0799 | schematic: data->Z 132.8 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.58 0.3 0.95 3 3 1 1 | 15 | 123.75/185.34 | 69.614 | 1.0799 |  |
| 0.65 0.65 0.3 0.15 0.58 0.35 0.75 3 3 1 1 | 15 | 130.32/196.03 | 67.216 | 1.0799 | schematic: data->Z 135.7 ps > target 132.6 ps at typ |
| 0.65 0.65 0.35 0.15 0.58 0.35 0.75 3 3 1 1 | 15 | 130.69/196.71 | 67.466 | 1.0799 | schematic: data->Z 136.0 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.48 0.35 1.1 3 3 1 1 | 14 | 124.35/186.44 | 72.126 | 1.0799 | schematic: precharge 311.8 ps > target 305.4 ps at typ |
| 0.7 0.65 0.35 0.15 0.48 0.45 1.1 3 3 1 1 | 14 | 127.73/191.75 | 73.676 | 1.0799 |  |
| 0.7 0.65 0.35 0.15 0.58 0.45 1.1 3 3 1 1 | 15 | 127.65/191.61 | 73.785 | 1.0799 |  |
| 0.7 0.65 0.35 0.15 0.58 0.5 0.75 3 3 1 1 | 15 | 135.03/202.85 | 70.229 | 1.0799 | schematic: CLK->Z 135.0 ps > target 132.6 ps at typ |
| 0.65 0.65 0.3 0.15 0.58 0.3 0.55 4 3 1 1 | 16 | 132.97/200.56 | 67.817 | 1.0799 | schematic: CLK->Z 133.0 ps > target 132.6 ps at typ |
| 0.65 0.65 0.35 0.15 0.58 0.3 0.55 4 3 1 1 | 16 | 133.35/201.25 | 68.063 | 1.0799 | schematic: CLK->Z 133.3 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.58 0.3 0.55 4 3 1 1 | 16 | 132.03/198.54 | 68.526 | 1.0799 | schematic: data->Z 136.4 ps > target 132.6 ps at typ |
| 0.65 0.65 0.3 0.15 0.58 0.3 0.75 4 3 1 1 | 16 | 128.06/192.73 | 71.111 | 1.0799 | schematic: data->Z 133.6 ps > target 132.6 ps at typ |
| 0.65 0.65 0.35 0.15 0.58 0.3 0.75 4 3 1 1 | 16 | 128.43/193.43 | 71.341 | 1.0799 | schematic: data->Z 133.8 ps > target 132.6 ps at typ |
| 0.7 0.65 0.35 0.15 0.58 0.3 0.75 4 3 1 1 | 16 | 126.82/190.22 | 71.807 | 1.0799 |  |
| 0.65 0.7 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 126.52/190.52 | 67.04 | 1.0799 | schematic: data->Z 133.0 ps > target 132.6 ps at typ |
| 0.65 0.7 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 126.88/191.19 | 67.295 | 1.0799 | schematic: data->Z 133.2 ps > target 132.6 ps at typ |
| 0.7 0.75 0.35 0.15 0.48 0.35 1.1 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.35 0.15 0.48 0.45 1.1 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.75 0.35 0.15 0.58 0.45 1.1 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.8 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 123.43/186.49 | 68.245 | 1.0798 | schematic: precharge 315.0 ps > target 305.4 ps at typ |
| 0.7 0.85 0.35 0.15 0.58 0.45 1.1 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.85 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 121.18/182.83 | 69.571 | 1.0799 |  |
| 0.7 0.3 0.35 0.15 0.38 0.3 1.1 2 5 1 1 | 15 | 131.5/197.23 | 63.456 | 1.0799 |  |
| 0.7 0.35 0.35 0.15 0.38 0.3 1.1 2 5 1 1 | 15 | 128.11/192.23 | 64.456 | 1.0799 | schematic: precharge 305.7 ps > target 305.4 ps at typ |
| 0.7 0.35 0.35 0.15 0.38 0.35 1.1 2 5 1 1 | 15 | 129.46/194.32 | 64.985 | 1.0799 |  |
| 0.7 0.35 0.35 0.15 0.48 0.35 1.1 2 5 1 1 | 15 | 129.25/194.01 | 65.038 | 1.0799 |  |
| 0.65 0.35 0.3 0.15 0.58 0.3 0.75 3 5 1 1 | 17 | 132.1/199.0 | 65.718 | 1.0799 | schematic: data->Z 135.1 ps > target 132.6 ps at typ |
| 0.7 0.4 0.35 0.15 0.48 0.35 1.1 2 5 1 1 | 15 | 126.26/189.76 | 66.044 | 1.0799 |  |
| 0.7 0.4 0.35 0.15 0.48 0.45 1.1 2 5 1 1 | 15 | 128.81/193.74 | 67.086 | 1.0799 |  |
| 0.7 0.4 0.35 0.15 0.58 0.45 1.1 2 5 1 1 | 16 | 128.82/193.77 | 67.201 | 1.0799 |  |
| 0.65 0.4 0.3 0.15 0.58 0.3 0.75 3 5 1 1 | 17 | 129.14/194.78 | 66.724 | 1.0799 | schematic: data->Z 133.7 ps > target 132.6 ps at typ |
| 0.65 0.4 0.35 0.15 0.58 0.3 0.75 3 5 1 1 | 17 | 129.51/195.46 | 66.978 | 1.0799 | schematic: data->Z 134.0 ps > target 132.6 ps at typ |
| 0.7 0.4 0.35 0.15 0.58 0.3 0.75 3 5 1 1 | 17 | 128.35/193.04 | 67.439 | 1.0799 |  |
| 0.7 0.5 0.35 0.15 0.38 0.3 1.1 2 5 1 1 | 15 | 120.33/181.41 | 67.463 | 1.0799 | schematic: precharge 314.7 ps > target 305.4 ps at typ |
| 0.7 0.55 0.35 0.15 0.38 0.3 1.1 2 5 1 1 | 15 | 118.37/178.82 | 68.467 | 1.0798 | schematic: precharge 317.6 ps > target 305.4 ps at typ |
| 0.7 0.55 0.35 0.15 0.38 0.35 1.1 2 5 1 1 | 15 | 119.62/180.76 | 68.996 | 1.0798 | schematic: precharge 309.5 ps > target 305.4 ps at typ |
| 0.7 0.55 0.35 0.15 0.48 0.35 1.1 2 5 1 1 | 15 | 119.49/180.56 | 69.063 | 1.0798 | schematic: precharge 309.8 ps > target 305.4 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.75 3 5 1 1 | 17 | 120.74/183.39 | 70.738 | 1.0798 | schematic: precharge 323.1 ps > target 305.4 ps at typ |
| 0.7 0.65 0.35 0.15 0.48 0.35 1.1 2 5 1 1 | 15 | 116.27/176.36 | 71.068 | 1.0798 | schematic: precharge 315.3 ps > target 305.4 ps at typ |
| 0.7 0.65 0.35 0.15 0.48 0.45 1.1 2 5 1 1 | 15 | 118.63/180.07 | 72.113 | 1.0798 |  |
| 0.7 0.65 0.35 0.15 0.58 0.45 1.1 2 5 1 1 | 16 | 118.69/180.16 | 72.237 | 1.0798 |  |
| 0.65 0.65 0.3 0.15 0.58 0.3 0.75 3 5 1 1 | 17 | 119.25/181.45 | 71.737 | 1.0798 | schematic: precharge 326.1 ps > target 305.4 ps at typ |
| 0.65 0.65 0.35 0.15 0.58 0.3 0.75 3 5 1 1 | 17 | 119.59/182.1 | 71.997 | 1.0798 |  |
| 0.7 0.65 0.35 0.15 0.58 0.3 0.75 3 5 1 1 | 17 | 118.18/179.35 | 72.472 | 1.0798 |  |
