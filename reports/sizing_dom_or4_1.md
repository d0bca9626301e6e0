# Sizing report: dom_or4_1

Targets (ps, at slew 0.0966 ns, load 0.0234 pF): CLK->Z {'typ': 144.4, 'slow': 223.9}, data->Z {'typ': 144.4, 'slow': 223.9}, largest data-input capacitance (fF) {'typ': 3.679, 'slow': 3.493}, precharge (ps) {'typ': 333.5, 'slow': 528.2}. Droop limit: domino/sim/bench.py DroopLimit.

Accepted: {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.33, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.8}, 13 sites.

- sch typ: CLK->Z 133.37 ps, data->Z 134.34 ps, precharge 288.32 ps, C in 1.8 fF, E 65.88 fJ, X min 1.2 V, droop pass
- sch slow: CLK->Z 198.76 ps, data->Z 191.67 ps, precharge 459.58 ps, C in 1.711 fF, E 52.578 fJ, X min 1.0799 V, droop pass
- pex typ: CLK->Z 141.19 ps, data->Z 142.7 ps, precharge 307.61 ps, C in 2.295 fF, E 69.698 fJ, X min 1.2 V, droop pass
- pex slow: CLK->Z 210.57 ps, data->Z 203.98 ps, precharge 491.94 ps, C in 2.203 fF, E 55.477 fJ, X min 1.08 V, droop pass

Points screened: 1227; confirmed (layout, DRC, LVS, extraction): 5; paths searched: 2 (with the oversized start).

## Path

- grow clk_nf+0.2 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.55, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.65, "stack_w": 0.75} schematic
- grow invp_w+0.2 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.65, "stack_w": 0.75} ok
- descend pre_w-0.2 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.75}  13
- descend foot_w-0.1 {"clk_nf": 3, "foot_w": 0.65, "inv_nf": 2, "invn_w": 0.4, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.75}  13
- descend invn_w-0.1 {"clk_nf": 3, "foot_w": 0.65, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.75}  13
- descend foot_w-0.1 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.75}  13
- descend pre_w-0.1 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.28, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.75}  13
- descend keep_l+0.1 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.75}  13
- descend stack_w-0.1 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65}  13
- confirm  {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} pex 13
- grow inv_nf+0.2 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow clk_nf+0.2 {"clk_nf": 5, "foot_w": 0.35, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow clk_nf-0.2 {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow keep_l+0.2 {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow keep_l-0.05 {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.53, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- confirm  {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.53, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} pex 15
- grow keep_l+0.05 {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- confirm  {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} pex 15
- shrink all- {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 5, "invn_w": 0.75, "invp_w": 1.0, "keep_l": 0.13, "keep_w": 0.25, "net_nf": 1, "pre_nf": 1, "pre_w": 1.0, "stack_w": 0.75}
- grow clk_nf+0.2 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 5, "invn_w": 0.75, "invp_w": 1.0, "keep_l": 0.13, "keep_w": 0.25, "net_nf": 1, "pre_nf": 1, "pre_w": 1.0, "stack_w": 0.75} schematic
- grow net_nf+0.2 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 5, "invn_w": 0.75, "invp_w": 1.0, "keep_l": 0.13, "keep_w": 0.25, "net_nf": 2, "pre_nf": 1, "pre_w": 1.0, "stack_w": 0.75} ok
- descend inv_nf-1 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 4, "invn_w": 0.75, "invp_w": 1.0, "keep_l": 0.13, "keep_w": 0.25, "net_nf": 2, "pre_nf": 1, "pre_w": 1.0, "stack_w": 0.75}  19
- descend inv_nf-1 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 3, "invn_w": 0.75, "invp_w": 1.0, "keep_l": 0.13, "keep_w": 0.25, "net_nf": 2, "pre_nf": 1, "pre_w": 1.0, "stack_w": 0.75}  18
- descend inv_nf-1 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.75, "invp_w": 1.0, "keep_l": 0.13, "keep_w": 0.25, "net_nf": 2, "pre_nf": 1, "pre_w": 1.0, "stack_w": 0.75}  17
- descend invn_w-0.2 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.55, "invp_w": 1.0, "keep_l": 0.13, "keep_w": 0.25, "net_nf": 2, "pre_nf": 1, "pre_w": 1.0, "stack_w": 0.75}  17
- descend invn_w-0.2 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.13, "keep_w": 0.25, "net_nf": 2, "pre_nf": 1, "pre_w": 1.0, "stack_w": 0.75}  17
- descend net_nf-1 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.13, "keep_w": 0.25, "net_nf": 1, "pre_nf": 1, "pre_w": 1.0, "stack_w": 0.75}  13
- descend pre_w-0.2 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.13, "keep_w": 0.25, "net_nf": 1, "pre_nf": 1, "pre_w": 0.8, "stack_w": 0.75}  13
- descend pre_w-0.2 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.13, "keep_w": 0.25, "net_nf": 1, "pre_nf": 1, "pre_w": 0.6, "stack_w": 0.75}  13
- descend pre_w-0.2 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.13, "keep_w": 0.25, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.75}  13
- descend keep_l+0.2 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.33, "keep_w": 0.25, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.75}  13
- descend foot_w-0.2 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.33, "keep_w": 0.25, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.75}  13
- descend keep_w-0.1 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.33, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.75}  13
- descend foot_w-0.1 {"clk_nf": 3, "foot_w": 0.45, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.33, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.75}  13
- descend stack_w-0.1 {"clk_nf": 3, "foot_w": 0.45, "inv_nf": 2, "invn_w": 0.35, "invp_w": 1.0, "keep_l": 0.33, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.65}  13
- descend invp_w-0.1 {"clk_nf": 3, "foot_w": 0.45, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.9, "keep_l": 0.33, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.65}  13
- descend pre_w-0.1 {"clk_nf": 3, "foot_w": 0.45, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.9, "keep_l": 0.33, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65}  13
- descend invp_w-0.05 {"clk_nf": 3, "foot_w": 0.45, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.85, "keep_l": 0.33, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65}  13
- descend keep_l+0.05 {"clk_nf": 3, "foot_w": 0.45, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65}  13
- confirm  {"clk_nf": 3, "foot_w": 0.45, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} pex 13
- grow pre_w+0.2 {"clk_nf": 3, "foot_w": 0.45, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.5, "stack_w": 0.65} schematic
- grow clk_nf+0.2 {"clk_nf": 5, "foot_w": 0.45, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.5, "stack_w": 0.65} schematic
- grow stack_w+0.2 {"clk_nf": 5, "foot_w": 0.45, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.5, "stack_w": 0.85} ok
- descend clk_nf-2 {"clk_nf": 3, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.5, "stack_w": 0.85}  13
- descend foot_w-0.1 {"clk_nf": 3, "foot_w": 0.65, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.5, "stack_w": 0.85}  13
- descend invn_w-0.05 {"clk_nf": 3, "foot_w": 0.65, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.5, "stack_w": 0.85}  13
- descend foot_w-0.05 {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.5, "stack_w": 0.85}  13
- descend stack_w-0.05 {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.5, "stack_w": 0.8}  13
- descend pre_w-0.05 {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.8}  13
- descend keep_l-0.05 {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.33, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.8}  13
- confirm  {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.33, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.8} accepted 13

## Every screened point

point = stack_w foot_w pre_w keep_w keep_l invn_w invp_w inv_nf clk_nf pre_nf net_nf; margin = the screen margin.

| point | sites | CLK->Z typ/slow ps | E fJ | X min V | rejected by |
|---|---|---|---|---|---|
| 0.65 0.45 0.3 0.15 0.33 0.35 0.85 2 1 1 1 | 11 | 190.69/286.18 | 58.542 | 1.08 | schematic: CLK->Z 190.7 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 2 1 1 1 | 11 | 189.63/284.5 | 58.473 | 1.08 | schematic: CLK->Z 189.6 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.9 2 1 1 1 | 11 | 189.15/283.87 | 58.936 | 1.08 | schematic: CLK->Z 189.2 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.35 0.9 2 1 1 1 | 11 | 190.36/286.12 | 59.421 | 1.08 | schematic: CLK->Z 190.4 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.35 1.0 2 1 1 1 | 11 | 188.04/282.71 | 60.217 | 1.08 | schematic: CLK->Z 188.0 ps > target 144.4 ps at typ |
| 0.75 0.45 0.4 0.15 0.33 0.35 1.0 2 1 1 1 | 11 | 189.05/284.15 | 61.383 | 1.08 | schematic: CLK->Z 189.0 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.15 0.28 0.3 0.75 2 1 1 1 | 11 | 182.18/271.25 | 59.103 | 1.08 | schematic: CLK->Z 182.2 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.28 0.3 0.75 2 1 1 1 | 11 | 183.17/273.07 | 59.577 | 1.08 | schematic: CLK->Z 183.2 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 1 1 1 | 11 | 179.34/267.26 | 57.753 | 1.08 | schematic: CLK->Z 179.3 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.15 0.38 0.3 0.75 2 1 1 1 | 11 | 180.33/268.41 | 58.918 | 1.08 | schematic: CLK->Z 180.3 ps > target 144.4 ps at typ |
| 0.75 0.55 0.4 0.15 0.33 0.35 1.0 2 1 1 1 | 11 | 174.85/260.36 | 61.719 | 1.08 | schematic: CLK->Z 174.8 ps > target 144.4 ps at typ |
| 0.75 0.55 0.4 0.25 0.33 0.35 1.0 2 1 1 1 | 11 | 181.42/272.6 | 63.24 | 1.08 | schematic: CLK->Z 181.4 ps > target 144.4 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.55 2 1 1 1 | 11 | 205.31/308.69 | 60.031 | 1.08 | schematic: CLK->Z 205.3 ps > target 144.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.75 1.0 5 1 1 1 | 14 | 264.47/411.19 | 96.706 | 1.08 | schematic: CLK->Z 264.5 ps > target 144.4 ps at typ |
| 0.75 0.65 0.45 0.15 0.28 0.3 0.75 2 1 1 1 | 11 | 173.23/256.96 | 59.914 | 1.08 | schematic: CLK->Z 173.2 ps > target 144.4 ps at typ |
| 0.75 0.65 0.45 0.15 0.28 0.4 0.75 2 1 1 1 | 11 | 177.09/263.1 | 60.977 | 1.08 | schematic: CLK->Z 177.1 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 1 1 1 1 | 10 | 245.48/370.62 | 56.789 | 1.08 | schematic: CLK->Z 245.5 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.1 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.4 0.25 0.13 0.35 1.0 2 1 1 1 | 10 | 174.11/259.85 | 65.422 | 1.08 | schematic: CLK->Z 174.1 ps > target 144.4 ps at typ |
| 0.75 0.75 0.6 0.25 0.13 0.35 1.0 2 1 1 1 | 10 | 175.74/262.78 | 66.36 | 1.08 | schematic: CLK->Z 175.7 ps > target 144.4 ps at typ |
| 0.75 0.75 0.8 0.25 0.13 0.35 1.0 2 1 1 1 | 10 | 177.34/265.65 | 67.253 | 1.08 | schematic: CLK->Z 177.3 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 2 1 1 1 | 10 | 178.92/268.46 | 68.112 | 1.08 | schematic: CLK->Z 178.9 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 2 1 1 2 | 15 | 184.25/276.44 | 77.361 | 1.08 | schematic: CLK->Z 184.2 ps > target 144.4 ps at typ |
| 0.75 0.75 0.4 0.25 0.33 0.35 1.0 2 1 1 1 | 11 | 162.31/241.3 | 63.892 | 1.08 | schematic: CLK->Z 162.3 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.35 2 1 1 1 | 11 | 225.61/343.24 | 59.419 | 1.08 | schematic: CLK->Z 225.6 ps > target 144.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 1 1 1 | 11 | 185.7/276.95 | 59.841 | 1.08 | schematic: CLK->Z 185.7 ps > target 144.4 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 1 | 11 | 187.33/279.87 | 60.724 | 1.08 | schematic: CLK->Z 187.3 ps > target 144.4 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.55 2 1 1 1 | 11 | 188.91/282.67 | 61.57 | 1.08 | schematic: CLK->Z 188.9 ps > target 144.4 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.55 2 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.4 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 1 1 2 | 15 | 200.16/299.82 | 69.714 | 1.08 | schematic: CLK->Z 200.2 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.55 2 1 1 1 | 11 | 201.38/304.9 | 64.078 | 1.08 | schematic: CLK->Z 201.4 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.55 2 1 1 1 | 11 | 185.54/277.3 | 60.522 | 1.08 | schematic: CLK->Z 185.5 ps > target 144.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 1 1 1 | 11 | 169.41/251.05 | 61.335 | 1.08 | schematic: CLK->Z 169.4 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 1 1 1 | 11 | 171.03/253.94 | 62.241 | 1.08 | schematic: CLK->Z 171.0 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 2 1 1 2 | 15 | 189.97/285.69 | 79.523 | 1.08 | schematic: CLK->Z 190.0 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.55 2 1 1 1 | 11 | 195.13/292.3 | 62.853 | 1.08 | schematic: CLK->Z 195.1 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 2 1 1 2 | 15 | 195.63/294.77 | 81.658 | 1.08 | schematic: CLK->Z 195.6 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.35 3 1 1 1 | 12 | 192.51/290.52 | 61.119 | 1.08 | schematic: CLK->Z 192.5 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 3 1 1 1 | 12 | 174.65/260.42 | 64.966 | 1.08 | schematic: CLK->Z 174.7 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 3 1 1 2 | 16 | 194.95/294.51 | 89.261 | 1.08 | schematic: CLK->Z 194.9 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 4 1 1 1 | 13 | 209.98/320.53 | 88.032 | 1.08 | schematic: CLK->Z 210.0 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 4 1 1 2 | 17 | 200.58/304.05 | 97.085 | 1.08 | schematic: CLK->Z 200.6 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.2 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 5 1 1 1 | 14 | 207.62/317.45 | 90.762 | 1.08 | schematic: CLK->Z 207.6 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 0.8 5 1 1 1 | 14 | 222.51/340.58 | 92.011 | 1.08 | schematic: CLK->Z 222.5 ps > target 144.4 ps at typ |
| 0.75 0.75 0.8 0.25 0.13 0.75 1.0 5 1 1 1 | 14 | 221.67/339.48 | 95.213 | 1.08 | schematic: CLK->Z 221.7 ps > target 144.4 ps at typ |
| 0.55 0.75 1.0 0.25 0.13 0.75 1.0 5 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 1 1 1 | 14 | 223.2/342.21 | 96.016 | 1.08 | schematic: CLK->Z 223.2 ps > target 144.4 ps at typ |
| 0.95 0.75 1.0 0.25 0.13 0.75 1.0 5 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.75 1.0 5 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.75 1.0 5 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.4 0.75 1.0 0.25 0.13 0.75 1.0 5 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 1 1 2 | 18 | 208.74/317.46 | 105.113 | 1.08 | schematic: CLK->Z 208.7 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.45 0.13 0.75 1.0 5 1 1 1 | 14 | 261.97/415.88 | 104.401 | 1.08 | schematic: CLK->Z 262.0 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.75 1.0 5 1 1 1 | 14 | 205.8/313.76 | 94.139 | 1.08 | schematic: CLK->Z 205.8 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.2 5 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.0 5 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.6 0.85 6 1 1 1 | 15 | 221.35/339.42 | 95.661 | 1.08 | schematic: CLK->Z 221.4 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 6 1 1 1 | 15 | 237.44/365.37 | 104.644 | 1.08 | schematic: CLK->Z 237.4 ps > target 144.4 ps at typ |
| 0.95 0.75 1.2 0.45 0.28 0.95 1.2 6 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.35 0.15 0.28 0.3 0.75 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.45 0.15 0.28 0.3 0.75 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.35 0.15 0.38 0.3 0.75 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.35 0.15 0.38 0.3 0.75 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.3 0.15 0.33 0.35 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.3 0.15 0.38 0.35 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.3 0.15 0.33 0.35 0.9 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.9 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.95 0.4 0.15 0.33 0.35 0.9 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.9 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.4 0.25 0.13 0.35 1.0 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.6 0.25 0.13 0.35 1.0 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.8 0.25 0.13 0.35 1.0 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.35 1.0 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.35 1.0 2 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.95 0.4 0.15 0.33 0.35 1.0 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.4 0.15 0.33 0.35 1.0 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.4 0.25 0.33 0.35 1.0 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.55 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.45 0.15 0.28 0.4 0.75 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.75 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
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
| 0.75 0.3 0.65 0.15 0.28 0.4 0.55 2 3 1 1 | 13 | 181.64/273.8 | 61.387 | 1.08 | schematic: CLK->Z 181.6 ps > target 144.4 ps at typ |
| 0.75 0.3 1.0 0.25 0.13 0.75 1.0 5 3 1 1 | 16 | 210.35/326.49 | 96.41 | 1.08 | schematic: CLK->Z 210.4 ps > target 144.4 ps at typ |
| 0.65 0.35 0.3 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 149.38/223.1 | 61.258 | 1.08 | schematic: CLK->Z 149.4 ps > target 144.4 ps at typ |
| 0.65 0.35 0.4 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 150.22/224.61 | 61.745 | 1.08 | schematic: CLK->Z 150.2 ps > target 144.4 ps at typ |
| 0.65 0.35 0.4 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 147.44/220.41 | 62.546 | 1.08 | schematic: CLK->Z 147.4 ps > target 144.4 ps at typ |
| 0.75 0.35 0.4 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 146.45/217.84 | 63.712 | 1.08 | schematic: CLK->Z 146.5 ps > target 144.4 ps at typ |
| 0.75 0.35 0.4 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 150.81/225.62 | 65.101 | 1.08 | schematic: CLK->Z 150.8 ps > target 144.4 ps at typ |
| 0.65 0.4 0.3 0.15 0.33 0.35 0.85 2 3 1 1 | 13 | 147.02/219.62 | 61.462 | 1.0799 | schematic: CLK->Z 147.0 ps > target 144.4 ps at typ |
| 0.65 0.4 0.3 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 146.64/219.06 | 61.448 | 1.0799 | schematic: CLK->Z 146.6 ps > target 144.4 ps at typ |
| 0.65 0.4 0.3 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 145.24/216.86 | 61.857 | 1.0799 | schematic: CLK->Z 145.2 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.85 1 3 1 1 | 12 | 176.41/265.61 | 56.962 | 1.0799 | schematic: CLK->Z 176.4 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 1 3 1 1 | 12 | 176.15/265.26 | 56.916 | 1.0799 | schematic: CLK->Z 176.2 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.9 1 3 1 1 | 12 | 171.77/258.4 | 57.133 | 1.0799 | schematic: CLK->Z 171.8 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.35 0.9 1 3 1 1 | 12 | 172.53/259.75 | 57.595 | 1.0799 | schematic: CLK->Z 172.5 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.35 1.0 1 3 1 1 | 12 | 164.8/247.76 | 57.954 | 1.0799 | schematic: CLK->Z 164.8 ps > target 144.4 ps at typ |
| 0.75 0.45 0.4 0.15 0.33 0.35 1.0 1 3 1 1 | 12 | 164.72/246.64 | 59.124 | 1.0799 | schematic: CLK->Z 164.7 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.4 0.15 0.33 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.45 0.4 0.15 0.33 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.3 0.15 0.38 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.45 0.35 0.15 0.28 0.3 0.75 2 3 1 1 | 13 | 146.55/218.23 | 62.23 | 1.0799 | schematic: CLK->Z 146.5 ps > target 144.4 ps at typ |
| 0.75 0.45 0.45 0.15 0.28 0.3 0.75 2 3 1 1 | 13 | 147.24/219.45 | 62.709 | 1.08 | schematic: CLK->Z 147.2 ps > target 144.4 ps at typ |
| 0.65 0.45 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 146.54/219.39 | 60.989 | 1.0799 | schematic: CLK->Z 146.5 ps > target 144.4 ps at typ |
| 0.75 0.45 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 145.81/217.19 | 62.149 | 1.0799 | schematic: CLK->Z 145.8 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 141.89/211.99 | 61.54 | 1.0799 | schematic: precharge 336.9 ps > target 333.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 141.56/211.51 | 61.533 | 1.0799 | schematic: precharge 337.0 ps > target 333.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.3 0.9 2 3 1 1 | 13 | 140.12/209.24 | 61.935 | 1.0799 | schematic: precharge 340.7 ps > target 333.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.8 2 3 1 1 | 13 | 145.62/217.81 | 61.682 | 1.0799 | schematic: CLK->Z 145.6 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.35 0.8 2 3 1 1 | 13 | 146.4/219.2 | 62.167 | 1.0799 | schematic: CLK->Z 146.4 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.8 2 3 1 1 | 13 | 145.28/217.31 | 61.67 | 1.0799 | schematic: CLK->Z 145.3 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.28 0.35 0.85 2 3 1 1 | 13 | 144.08/215.36 | 62.133 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.85 2 3 1 1 | 13 | 143.49/214.5 | 62.074 | 1.0799 |  |
| 0.6 0.45 0.3 0.15 0.33 0.35 0.85 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.7 0.45 0.3 0.15 0.33 0.35 0.85 2 3 1 1 | 13 | 142.85/212.94 | 62.657 | 1.0799 | schematic: precharge 338.3 ps > target 333.5 ps at typ |
| 0.65 0.45 0.35 0.15 0.33 0.35 0.85 2 3 1 1 | 13 | 143.88/215.21 | 62.317 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.85 2 3 2 1 | 13 | 145.83/218.64 | 63.485 | 1.08 | schematic: CLK->Z 145.8 ps > target 144.4 ps at typ |
| 0.35 0.45 0.3 0.15 0.33 0.35 0.85 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.85 2 3 1 2 | 17 | 146.22/215.47 | 69.891 | 1.0799 | schematic: CLK->Z 146.2 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.2 0.33 0.35 0.85 2 3 1 1 | 13 | 145.67/218.4 | 62.738 | 1.0799 | schematic: CLK->Z 145.7 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 143.14/214.0 | 62.064 | 1.0799 |  |
| 0.6 0.45 0.3 0.15 0.38 0.35 0.85 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.7 0.45 0.3 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 142.55/212.5 | 62.647 | 1.0799 | schematic: precharge 338.5 ps > target 333.5 ps at typ |
| 0.65 0.45 0.35 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 143.54/214.71 | 62.308 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 2 3 2 1 | 13 | 145.49/218.15 | 63.477 | 1.08 | schematic: CLK->Z 145.5 ps > target 144.4 ps at typ |
| 0.35 0.45 0.3 0.15 0.38 0.35 0.85 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 2 3 1 2 | 17 | 146.06/215.23 | 69.869 | 1.0799 | schematic: CLK->Z 146.1 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.2 0.38 0.35 0.85 2 3 1 1 | 13 | 145.36/217.86 | 62.765 | 1.0799 | schematic: CLK->Z 145.4 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.43 0.35 0.85 2 3 1 1 | 13 | 142.94/213.72 | 62.086 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.23 0.35 0.9 2 3 1 1 | 13 | 143.31/214.07 | 62.669 | 1.0799 |  |
| 0.65 0.45 0.4 0.15 0.23 0.35 0.9 2 3 1 1 | 13 | 144.08/215.43 | 63.153 | 1.08 |  |
| 0.65 0.45 0.3 0.15 0.28 0.35 0.9 2 3 1 1 | 13 | 142.28/212.57 | 62.524 | 1.0799 |  |
| 0.55 0.45 0.3 0.15 0.33 0.35 0.9 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 141.69/211.71 | 62.468 | 1.0799 |  |
| 0.6 0.45 0.3 0.15 0.33 0.35 0.9 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.45 0.3 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 140.57/208.87 | 63.64 | 1.0799 | schematic: precharge 352.1 ps > target 333.5 ps at typ |
| 0.7 0.45 0.3 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 141.02/210.09 | 63.052 | 1.0799 | schematic: precharge 342.1 ps > target 333.5 ps at typ |
| 0.65 0.45 0.35 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 142.08/212.41 | 62.711 | 1.0799 |  |
| 0.55 0.45 0.4 0.15 0.33 0.35 0.9 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.4 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 142.46/213.09 | 62.955 | 1.0799 |  |
| 0.75 0.45 0.4 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 141.28/210.14 | 64.117 | 1.0799 |  |
| 0.65 0.45 0.5 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 143.2/214.42 | 63.436 | 1.08 |  |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.9 2 3 2 1 | 13 | 144.01/215.85 | 63.886 | 1.08 |  |
| 0.65 0.45 0.4 0.15 0.33 0.35 0.9 2 3 2 1 | 13 | 145.44/218.33 | 64.77 | 1.08 | schematic: CLK->Z 145.4 ps > target 144.4 ps at typ |
| 0.35 0.45 0.3 0.15 0.33 0.35 0.9 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.9 2 3 1 2 | 17 | 144.13/212.21 | 70.294 | 1.0799 | schematic: precharge 462.7 ps > target 333.5 ps at typ |
| 0.35 0.45 0.4 0.15 0.33 0.35 0.9 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.4 0.15 0.33 0.35 0.9 2 3 1 2 | 17 | 144.7/213.24 | 70.689 | 1.08 | schematic: CLK->Z 144.7 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.2 0.33 0.35 0.9 2 3 1 1 | 13 | 143.82/215.56 | 63.127 | 1.0799 | schematic: precharge 333.7 ps > target 333.5 ps at typ |
| 0.65 0.45 0.3 0.25 0.33 0.35 0.9 2 3 1 1 | 13 | 146.2/219.64 | 63.834 | 1.0799 | schematic: CLK->Z 146.2 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.25 0.33 0.35 0.9 2 3 1 1 | 13 | 146.97/221.01 | 64.321 | 1.08 | schematic: CLK->Z 147.0 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.9 2 3 1 1 | 13 | 141.34/211.21 | 62.461 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.43 0.35 0.9 2 3 1 1 | 13 | 141.15/210.92 | 62.484 | 1.0799 |  |
| 0.65 0.45 0.4 0.15 0.43 0.35 0.9 2 3 1 1 | 13 | 141.92/212.32 | 62.973 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.95 2 3 1 1 | 13 | 140.16/209.35 | 62.865 | 1.0799 | schematic: precharge 336.1 ps > target 333.5 ps at typ |
| 0.65 0.45 0.4 0.15 0.23 0.35 1.0 2 3 1 1 | 13 | 141.24/211.08 | 63.935 | 1.08 |  |
| 0.75 0.45 0.4 0.15 0.23 0.35 1.0 2 3 1 1 | 13 | 139.63/207.45 | 65.101 | 1.08 |  |
| 0.65 0.45 0.3 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 138.84/207.35 | 63.264 | 1.0799 | schematic: precharge 339.9 ps > target 333.5 ps at typ |
| 0.75 0.45 0.3 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 137.56/204.25 | 64.439 | 1.0799 | schematic: precharge 359.7 ps > target 333.5 ps at typ |
| 0.55 0.45 0.4 0.15 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.4 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 139.62/208.74 | 63.751 | 1.0799 |  |
| 0.75 0.45 0.4 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 138.26/205.52 | 64.912 | 1.0799 |  |
| 0.85 0.45 0.4 0.15 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.5 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 140.37/210.06 | 64.237 | 1.08 |  |
| 0.75 0.45 0.5 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 138.95/206.72 | 65.396 | 1.08 |  |
| 0.65 0.45 0.3 0.15 0.33 0.35 1.0 2 3 2 1 | 13 | 141.16/211.49 | 64.694 | 1.08 |  |
| 0.75 0.45 0.3 0.15 0.33 0.35 1.0 2 3 2 1 | 13 | 139.68/208.0 | 65.857 | 1.08 |  |
| 0.65 0.45 0.4 0.15 0.33 0.35 1.0 2 3 2 1 | 13 | 142.56/213.97 | 65.587 | 1.08 |  |
| 0.75 0.45 0.4 0.15 0.33 0.35 1.0 2 3 2 1 | 13 | 140.96/210.26 | 66.756 | 1.08 |  |
| 0.35 0.45 0.4 0.15 0.33 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.4 0.45 0.4 0.15 0.33 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.4 0.15 0.33 0.35 1.0 2 3 1 2 | 17 | 141.27/207.93 | 71.494 | 1.08 | schematic: precharge 383.2 ps > target 333.5 ps at typ |
| 0.75 0.45 0.4 0.15 0.33 0.35 1.0 2 3 1 2 | 17 | 142.91/209.93 | 73.875 | 1.0799 | schematic: precharge 415.5 ps > target 333.5 ps at typ |
| 0.65 0.45 0.4 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 143.99/216.46 | 65.098 | 1.08 |  |
| 0.75 0.45 0.4 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 142.19/212.34 | 66.264 | 1.08 |  |
| 0.65 0.45 0.4 0.15 0.43 0.35 1.0 2 3 1 1 | 13 | 139.06/207.93 | 63.776 | 1.0799 |  |
| 0.75 0.45 0.4 0.15 0.43 0.35 1.0 2 3 1 1 | 13 | 137.82/204.89 | 64.935 | 1.0799 |  |
| 0.65 0.45 0.4 0.15 0.33 0.35 1.1 2 3 1 1 | 13 | 137.54/205.62 | 64.552 | 1.0799 |  |
| 0.75 0.45 0.4 0.15 0.33 0.35 1.1 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.3 0.15 0.33 0.4 0.85 2 3 1 1 | 13 | 145.09/216.99 | 62.604 | 1.0799 | schematic: CLK->Z 145.1 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.4 0.85 2 3 1 1 | 13 | 144.73/216.47 | 62.593 | 1.0799 | schematic: CLK->Z 144.7 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.4 0.9 2 3 1 1 | 13 | 143.24/214.16 | 62.999 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.33 0.45 0.9 2 3 1 1 | 13 | 144.8/216.6 | 63.528 | 1.0799 | schematic: CLK->Z 144.8 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.45 0.9 2 3 1 1 | 13 | 145.58/217.99 | 64.006 | 1.0799 | schematic: CLK->Z 145.6 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.45 1.0 2 3 1 1 | 13 | 142.63/213.49 | 64.798 | 1.0799 |  |
| 0.75 0.45 0.4 0.15 0.33 0.45 1.0 2 3 1 1 | 13 | 141.04/209.86 | 65.962 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.33 0.3 0.55 3 3 1 1 | 14 | 147.91/221.97 | 62.971 | 1.0799 | schematic: CLK->Z 147.9 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.3 0.55 3 3 1 1 | 14 | 147.54/221.42 | 62.956 | 1.0799 | schematic: CLK->Z 147.5 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.3 0.6 3 3 1 1 | 14 | 144.98/217.22 | 63.561 | 1.0799 | schematic: CLK->Z 145.0 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.3 0.6 3 3 1 1 | 14 | 145.76/218.62 | 64.04 | 1.0799 | schematic: CLK->Z 145.8 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.3 0.65 3 3 1 1 | 14 | 143.42/214.91 | 64.633 | 1.0799 |  |
| 0.75 0.45 0.4 0.15 0.33 0.3 0.65 3 3 1 1 | 14 | 141.85/211.31 | 65.797 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.85 3 3 1 1 | 14 | 139.42/208.53 | 67.381 | 1.0799 | schematic: precharge 340.8 ps > target 333.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 3 3 1 1 | 14 | 139.01/207.91 | 67.379 | 1.0799 | schematic: precharge 340.9 ps > target 333.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.9 3 3 1 1 | 14 | 138.69/207.47 | 67.999 | 1.0799 | schematic: precharge 345.9 ps > target 333.5 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.35 0.9 3 3 1 1 | 14 | 139.46/208.88 | 68.427 | 1.0799 |  |
| 0.65 0.45 0.4 0.15 0.33 0.35 1.0 3 3 1 1 | 14 | 138.5/207.55 | 69.647 | 1.0799 |  |
| 0.75 0.45 0.4 0.15 0.33 0.35 1.0 3 3 1 1 | 14 | 136.0/202.35 | 70.82 | 1.0799 |  |
| 0.65 0.5 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 143.6/215.28 | 61.613 | 1.0799 | schematic: data->Z 144.9 ps > target 144.4 ps at typ |
| 0.65 0.5 0.3 0.15 0.33 0.35 0.85 2 3 1 1 | 13 | 140.47/210.25 | 62.693 | 1.0799 |  |
| 0.65 0.5 0.3 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 140.16/209.79 | 62.688 | 1.0799 |  |
| 0.65 0.5 0.3 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 138.64/207.42 | 63.088 | 1.0799 | schematic: precharge 335.1 ps > target 333.5 ps at typ |
| 0.75 0.55 0.35 0.15 0.28 0.3 0.75 1 3 1 1 | 12 | 182.23/274.8 | 59.115 | 1.0799 | schematic: CLK->Z 182.2 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.28 0.3 0.75 1 3 1 1 | 12 | 182.88/275.93 | 59.568 | 1.0799 | schematic: CLK->Z 182.9 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 1 3 1 1 | 12 | 181.78/275.19 | 57.767 | 1.0799 | schematic: CLK->Z 181.8 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.15 0.38 0.3 0.75 1 3 1 1 | 12 | 181.77/274.2 | 58.942 | 1.0799 | schematic: CLK->Z 181.8 ps > target 144.4 ps at typ |
| 0.75 0.55 0.4 0.15 0.33 0.35 1.0 1 3 1 1 | 12 | 159.3/239.16 | 60.364 | 1.0799 | schematic: CLK->Z 159.3 ps > target 144.4 ps at typ |
| 0.75 0.55 0.4 0.25 0.33 0.35 1.0 1 3 1 1 | 12 | 164.06/247.09 | 61.863 | 1.0799 | schematic: CLK->Z 164.1 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.15 0.28 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.45 0.15 0.28 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.55 0.35 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.35 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.4 0.15 0.33 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.4 0.25 0.33 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.35 0.15 0.28 0.3 0.65 2 3 1 1 | 13 | 147.43/220.72 | 62.707 | 1.0799 | schematic: CLK->Z 147.4 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.28 0.3 0.65 2 3 1 1 | 13 | 148.07/221.87 | 63.182 | 1.0799 | schematic: CLK->Z 148.1 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.65 2 3 1 1 | 13 | 147.64/222.23 | 61.46 | 1.0799 | schematic: CLK->Z 147.6 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.15 0.38 0.3 0.65 2 3 1 1 | 13 | 146.82/219.88 | 62.623 | 1.0799 | schematic: CLK->Z 146.8 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.7 2 3 1 1 | 13 | 144.06/216.54 | 61.847 | 1.0799 | schematic: data->Z 146.7 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.15 0.18 0.3 0.75 2 3 1 1 | 13 | 143.03/213.19 | 63.961 | 1.0799 | schematic: data->Z 144.5 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.18 0.3 0.75 2 3 1 1 | 13 | 143.68/214.32 | 64.438 | 1.0799 | schematic: data->Z 145.0 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.28 0.3 0.75 2 3 1 1 | 13 | 141.84/212.89 | 62.3 | 1.0799 | schematic: data->Z 144.8 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.15 0.28 0.3 0.75 2 3 1 1 | 13 | 140.71/210.04 | 63.464 | 1.0799 |  |
| 0.85 0.55 0.35 0.15 0.28 0.3 0.75 2 3 1 1 | 13 | 140.26/208.44 | 64.63 | 1.0799 | schematic: precharge 337.2 ps > target 333.5 ps at typ |
| 0.65 0.55 0.45 0.15 0.28 0.3 0.75 2 3 1 1 | 13 | 142.55/214.17 | 62.78 | 1.0799 | schematic: data->Z 145.3 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.28 0.3 0.75 2 3 1 1 | 13 | 141.36/211.19 | 63.944 | 1.0799 |  |
| 0.85 0.55 0.45 0.15 0.28 0.3 0.75 2 3 1 1 | 13 | 140.86/209.51 | 65.108 | 1.0799 |  |
| 0.75 0.55 0.55 0.15 0.28 0.3 0.75 2 3 1 1 | 13 | 141.98/212.29 | 64.41 | 1.0799 |  |
| 0.75 0.55 0.3 0.15 0.28 0.3 0.75 2 3 2 1 | 13 | 142.36/212.95 | 64.624 | 1.08 |  |
| 0.75 0.55 0.35 0.15 0.28 0.3 0.75 2 3 2 1 | 13 | 142.96/214.02 | 65.067 | 1.08 |  |
| 0.75 0.55 0.45 0.15 0.28 0.3 0.75 2 3 2 1 | 13 | 144.18/216.09 | 65.928 | 1.08 |  |
| 0.4 0.55 0.35 0.15 0.28 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.55 0.35 0.15 0.28 0.3 0.75 2 3 1 2 | 17 | 145.15/213.57 | 72.403 | 1.0799 | schematic: CLK->Z 145.2 ps > target 144.4 ps at typ |
| 0.4 0.55 0.45 0.15 0.28 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.55 0.45 0.15 0.28 0.3 0.75 2 3 1 2 | 17 | 145.62/214.42 | 72.821 | 1.08 | schematic: CLK->Z 145.6 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.25 0.28 0.3 0.75 2 3 1 1 | 13 | 144.68/216.99 | 64.788 | 1.0799 | schematic: CLK->Z 144.7 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.25 0.28 0.3 0.75 2 3 1 1 | 13 | 145.34/218.12 | 65.268 | 1.0799 | schematic: CLK->Z 145.3 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.33 0.3 0.75 2 3 1 1 | 13 | 141.35/212.19 | 62.245 | 1.0799 |  |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 140.7/211.13 | 61.992 | 1.0799 | schematic: precharge 334.7 ps > target 333.5 ps at typ |
| 0.55 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 141.07/211.8 | 62.239 | 1.0799 |  |
| 0.6 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 140.09/209.18 | 63.399 | 1.0799 |  |
| 0.7 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 140.49/210.31 | 62.819 | 1.0799 |  |
| 0.85 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 139.75/207.74 | 64.562 | 1.0799 | schematic: precharge 337.5 ps > target 333.5 ps at typ |
| 0.65 0.55 0.4 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 141.44/212.45 | 62.481 | 1.0799 |  |
| 0.65 0.55 0.45 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 141.79/213.08 | 62.721 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 140.75/210.35 | 63.881 | 1.0799 |  |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 2 3 2 1 | 13 | 142.9/215.06 | 63.398 | 1.08 | schematic: data->Z 145.1 ps > target 144.4 ps at typ |
| 0.75 0.55 0.3 0.15 0.38 0.3 0.75 2 3 2 1 | 13 | 141.75/212.12 | 64.562 | 1.08 |  |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 3 2 1 | 13 | 143.58/216.25 | 63.838 | 1.08 | schematic: data->Z 145.6 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.15 0.38 0.3 0.75 2 3 2 1 | 13 | 142.36/213.19 | 65.006 | 1.08 |  |
| 0.35 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.4 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 2 | 17 | 143.32/211.56 | 69.95 | 1.0799 | schematic: precharge 420.6 ps > target 333.5 ps at typ |
| 0.75 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 2 | 17 | 144.88/213.18 | 72.306 | 1.0799 | schematic: CLK->Z 144.9 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.2 0.38 0.3 0.75 2 3 1 1 | 13 | 143.22/215.53 | 62.941 | 1.0799 | schematic: data->Z 146.1 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.25 0.38 0.3 0.75 2 3 1 1 | 13 | 145.55/219.39 | 63.675 | 1.0799 | schematic: CLK->Z 145.5 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.25 0.38 0.3 0.75 2 3 1 1 | 13 | 144.15/215.99 | 64.839 | 1.0799 | schematic: data->Z 145.1 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.43 0.3 0.75 2 3 1 1 | 13 | 140.94/211.61 | 62.263 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.48 0.3 0.75 2 3 1 1 | 13 | 140.89/211.55 | 62.307 | 1.0799 |  |
| 0.75 0.55 0.35 0.15 0.48 0.3 0.75 2 3 1 1 | 13 | 139.98/209.05 | 63.465 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.8 2 3 1 1 | 13 | 138.54/207.84 | 62.632 | 1.0799 |  |
| 0.75 0.55 0.35 0.15 0.28 0.3 0.85 2 3 1 1 | 13 | 135.91/202.51 | 64.237 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.28 0.3 0.85 2 3 1 1 | 13 | 136.55/203.66 | 64.721 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 136.42/204.52 | 63.028 | 1.0799 |  |
| 0.75 0.55 0.35 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 135.28/201.63 | 64.187 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.38 0.35 0.75 2 3 1 1 | 13 | 142.65/214.27 | 62.772 | 1.0799 | schematic: data->Z 145.4 ps > target 144.4 ps at typ |
| 0.75 0.55 0.4 0.25 0.33 0.35 0.8 2 3 1 1 | 13 | 143.39/214.94 | 65.942 | 1.0799 | schematic: data->Z 144.4 ps > target 144.4 ps at typ |
| 0.65 0.55 0.3 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 136.03/203.8 | 63.71 | 1.0799 | schematic: precharge 337.7 ps > target 333.5 ps at typ |
| 0.65 0.55 0.4 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 136.76/205.13 | 64.199 | 1.0799 |  |
| 0.75 0.55 0.4 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 135.32/201.74 | 65.358 | 1.0799 |  |
| 0.75 0.55 0.4 0.25 0.33 0.35 0.9 2 3 1 1 | 13 | 139.08/208.2 | 66.701 | 1.0799 |  |
| 0.75 0.55 0.4 0.25 0.13 0.35 1.0 2 3 1 1 | 13 | 142.37/213.0 | 68.465 | 1.08 | schematic: data->Z 144.9 ps > target 144.4 ps at typ |
| 0.75 0.55 0.6 0.25 0.13 0.35 1.0 2 3 1 1 | 13 | 143.63/215.2 | 69.414 | 1.08 | schematic: data->Z 145.7 ps > target 144.4 ps at typ |
| 0.75 0.55 0.8 0.25 0.13 0.35 1.0 2 3 1 1 | 13 | 144.87/217.32 | 70.316 | 1.08 | schematic: CLK->Z 144.9 ps > target 144.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.35 1.0 2 3 1 1 | 13 | 146.08/219.42 | 71.183 | 1.08 | schematic: CLK->Z 146.1 ps > target 144.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.35 1.0 2 3 1 2 | 17 | 143.58/211.61 | 80.226 | 1.08 |  |
| 0.75 0.55 0.4 0.15 0.23 0.35 1.0 2 3 1 1 | 13 | 133.43/198.68 | 66.315 | 1.0799 |  |
| 0.75 0.55 0.4 0.25 0.23 0.35 1.0 2 3 1 1 | 13 | 137.04/205.3 | 67.508 | 1.0799 |  |
| 0.75 0.55 0.3 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 131.59/195.82 | 65.679 | 1.0799 | schematic: precharge 365.0 ps > target 333.5 ps at typ |
| 0.65 0.55 0.4 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 133.85/200.66 | 64.994 | 1.0799 |  |
| 0.75 0.55 0.4 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 132.25/197.01 | 66.151 | 1.0799 |  |
| 0.85 0.55 0.4 0.15 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.5 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 132.89/198.14 | 66.637 | 1.0799 |  |
| 0.75 0.55 0.3 0.15 0.33 0.35 1.0 2 3 2 1 | 13 | 133.58/199.36 | 67.097 | 1.08 |  |
| 0.75 0.55 0.4 0.15 0.33 0.35 1.0 2 3 2 1 | 13 | 134.79/201.47 | 67.999 | 1.08 |  |
| 0.4 0.55 0.4 0.15 0.33 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.55 0.4 0.15 0.33 0.35 1.0 2 3 1 2 | 17 | 135.21/198.07 | 75.085 | 1.0799 | schematic: precharge 418.9 ps > target 333.5 ps at typ |
| 0.75 0.55 0.3 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 135.24/202.12 | 67.004 | 1.0799 | schematic: precharge 367.8 ps > target 333.5 ps at typ |
| 0.55 0.55 0.4 0.25 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.4 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 137.92/207.79 | 66.315 | 1.0799 |  |
| 0.75 0.55 0.4 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 135.9/203.29 | 67.475 | 1.0799 |  |
| 0.85 0.55 0.4 0.25 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.55 0.4 0.25 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.5 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 136.54/204.42 | 67.962 | 1.0799 |  |
| 0.75 0.55 0.6 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 137.16/205.51 | 68.434 | 1.08 |  |
| 0.75 0.55 0.3 0.25 0.33 0.35 1.0 2 3 2 1 | 13 | 137.22/205.63 | 68.423 | 1.08 |  |
| 0.75 0.55 0.4 0.25 0.33 0.35 1.0 2 3 2 1 | 13 | 138.43/207.74 | 69.327 | 1.08 |  |
| 0.4 0.55 0.4 0.25 0.33 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.55 0.4 0.25 0.33 0.35 1.0 2 3 1 2 | 17 | 137.76/202.41 | 76.447 | 1.08 | schematic: precharge 421.1 ps > target 333.5 ps at typ |
| 0.75 0.55 0.4 0.35 0.33 0.35 1.0 2 3 1 1 | 13 | 139.95/210.04 | 68.881 | 1.0799 |  |
| 0.75 0.55 0.4 0.45 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.45 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.55 0.4 0.15 0.43 0.35 1.0 2 3 1 1 | 13 | 131.89/196.51 | 66.186 | 1.0799 |  |
| 0.75 0.55 0.4 0.25 0.43 0.35 1.0 2 3 1 1 | 13 | 135.6/202.67 | 67.631 | 1.0799 |  |
| 0.75 0.55 0.4 0.25 0.53 0.35 1.0 2 3 1 1 | 13 | 135.67/202.7 | 67.876 | 1.0799 |  |
| 0.75 0.55 0.4 0.15 0.33 0.35 1.1 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.4 0.25 0.33 0.35 1.1 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.4 0.25 0.33 0.35 1.2 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.55 2 3 1 1 | 13 | 162.32/244.77 | 64.428 | 1.08 | schematic: CLK->Z 162.3 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.15 0.28 0.4 0.75 2 3 1 1 | 13 | 143.64/214.63 | 64.536 | 1.0799 | schematic: data->Z 144.5 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.28 0.4 0.75 2 3 1 1 | 13 | 144.3/215.79 | 65.014 | 1.0799 | schematic: data->Z 145.0 ps > target 144.4 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.75 2 3 1 1 | 13 | 145.55/217.96 | 65.932 | 1.08 | schematic: CLK->Z 145.6 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.4 0.75 2 3 1 1 | 13 | 144.22/216.73 | 63.302 | 1.0799 | schematic: data->Z 147.0 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.15 0.38 0.4 0.75 2 3 1 1 | 13 | 142.97/213.69 | 64.463 | 1.0799 |  |
| 0.75 0.55 0.4 0.15 0.33 0.45 1.0 2 3 1 1 | 13 | 134.9/201.13 | 67.203 | 1.0799 |  |
| 0.75 0.55 0.4 0.25 0.33 0.45 1.0 2 3 1 1 | 13 | 138.56/207.5 | 68.529 | 1.0799 |  |
| 0.75 0.55 1.0 0.25 0.13 0.55 1.0 2 3 1 2 | 17 | 147.58/218.01 | 82.384 | 1.08 | schematic: CLK->Z 147.6 ps > target 144.4 ps at typ |
| 0.75 0.55 0.4 0.25 0.33 0.55 1.0 2 3 1 1 | 13 | 141.21/211.67 | 69.575 | 1.0799 |  |
| 0.75 0.55 1.0 0.25 0.13 0.75 1.0 2 3 1 2 | 17 | 151.49/224.27 | 84.51 | 1.08 | schematic: CLK->Z 151.5 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.15 0.28 0.3 0.5 3 3 1 1 | 14 | 145.32/217.98 | 65.104 | 1.0799 | schematic: CLK->Z 145.3 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.28 0.3 0.5 3 3 1 1 | 14 | 145.98/219.15 | 65.58 | 1.0799 | schematic: CLK->Z 146.0 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.5 3 3 1 1 | 14 | 146.0/220.27 | 63.863 | 1.0799 | schematic: CLK->Z 146.0 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.15 0.38 0.3 0.5 3 3 1 1 | 14 | 144.62/216.98 | 65.024 | 1.0799 | schematic: CLK->Z 144.6 ps > target 144.4 ps at typ |
| 0.75 0.55 0.4 0.15 0.33 0.3 0.65 3 3 1 1 | 14 | 135.71/202.56 | 67.038 | 1.0799 |  |
| 0.75 0.55 0.4 0.25 0.33 0.3 0.65 3 3 1 1 | 14 | 139.43/209.04 | 68.37 | 1.0799 |  |
| 0.75 0.55 0.35 0.15 0.28 0.3 0.75 3 3 1 1 | 14 | 132.22/196.91 | 68.038 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.28 0.3 0.75 3 3 1 1 | 14 | 132.86/198.06 | 68.511 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 133.45/200.1 | 66.835 | 1.0799 |  |
| 0.75 0.55 0.35 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 131.5/195.86 | 68.0 | 1.0799 |  |
| 0.75 0.55 0.4 0.15 0.33 0.35 1.0 3 3 1 1 | 14 | 129.52/192.97 | 72.042 | 1.0799 |  |
| 0.75 0.55 0.4 0.25 0.33 0.35 1.0 3 3 1 1 | 14 | 132.87/198.95 | 73.315 | 1.0799 |  |
| 0.75 0.55 1.0 0.25 0.13 0.75 1.0 3 3 1 2 | 18 | 147.12/217.97 | 92.155 | 1.08 | schematic: CLK->Z 147.1 ps > target 144.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.75 1.0 4 3 1 2 | 19 | 148.76/221.05 | 99.933 | 1.08 | schematic: CLK->Z 148.8 ps > target 144.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.75 1.0 5 3 1 1 | 16 | 173.81/266.38 | 98.901 | 1.08 | schematic: CLK->Z 173.8 ps > target 144.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.75 1.0 5 3 1 2 | 20 | 152.7/227.73 | 107.807 | 1.08 | schematic: CLK->Z 152.7 ps > target 144.4 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 138.86/208.82 | 62.863 | 1.0799 |  |
| 0.75 0.65 0.45 0.15 0.28 0.3 0.75 1 3 1 1 | 12 | 178.74/270.43 | 60.801 | 1.0799 | schematic: CLK->Z 178.7 ps > target 144.4 ps at typ |
| 0.75 0.65 0.45 0.15 0.28 0.4 0.75 1 3 1 1 | 12 | 180.72/273.49 | 61.368 | 1.0799 | schematic: CLK->Z 180.7 ps > target 144.4 ps at typ |
| 0.75 0.65 0.45 0.15 0.28 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.65 0.45 0.15 0.28 0.8 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.65 0.45 0.15 0.28 0.3 0.65 2 3 1 1 | 13 | 143.67/215.93 | 64.425 | 1.0799 | schematic: data->Z 146.8 ps > target 144.4 ps at typ |
| 0.75 0.65 0.45 0.15 0.18 0.3 0.75 2 3 1 1 | 13 | 139.0/208.0 | 65.654 | 1.0799 |  |
| 0.75 0.65 0.35 0.15 0.28 0.3 0.75 2 3 1 1 | 13 | 136.28/204.07 | 64.704 | 1.0799 |  |
| 0.65 0.65 0.45 0.15 0.28 0.3 0.75 2 3 1 1 | 13 | 138.28/208.44 | 64.023 | 1.0799 |  |
| 0.75 0.65 0.45 0.15 0.28 0.3 0.75 2 3 1 1 | 13 | 136.9/205.18 | 65.188 | 1.0799 |  |
| 0.85 0.65 0.45 0.15 0.28 0.3 0.75 2 3 1 1 | 13 | 136.22/203.2 | 66.355 | 1.0799 |  |
| 0.75 0.65 0.55 0.15 0.28 0.3 0.75 2 3 1 1 | 13 | 137.5/206.24 | 65.658 | 1.0799 |  |
| 0.75 0.65 0.3 0.15 0.28 0.3 0.75 2 3 2 1 | 13 | 137.85/206.87 | 65.872 | 1.0799 |  |
| 0.75 0.65 0.45 0.15 0.28 0.3 0.75 2 3 2 1 | 13 | 139.59/209.87 | 67.185 | 1.08 |  |
| 0.4 0.65 0.45 0.15 0.28 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.65 0.45 0.15 0.28 0.3 0.75 2 3 1 2 | 17 | 139.91/206.12 | 74.046 | 1.0799 | schematic: precharge 381.8 ps > target 333.5 ps at typ |
| 0.75 0.65 0.45 0.25 0.28 0.3 0.75 2 3 1 1 | 13 | 140.67/211.72 | 66.493 | 1.0799 |  |
| 0.65 0.65 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 136.91/206.24 | 63.487 | 1.0799 |  |
| 0.75 0.65 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 135.75/203.32 | 64.651 | 1.0799 |  |
| 0.75 0.65 0.45 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 136.37/204.45 | 65.137 | 1.0799 |  |
| 0.75 0.65 0.45 0.15 0.28 0.3 0.85 2 3 1 1 | 13 | 132.05/197.57 | 65.966 | 1.0799 |  |
| 0.75 0.65 0.4 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 127.69/190.83 | 67.405 | 1.0799 |  |
| 0.75 0.65 0.4 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 131.15/196.75 | 68.711 | 1.0799 |  |
| 0.75 0.65 0.45 0.15 0.28 0.4 0.65 2 3 1 1 | 13 | 146.67/220.61 | 65.505 | 1.0799 | schematic: CLK->Z 146.7 ps > target 144.4 ps at typ |
| 0.75 0.65 0.45 0.15 0.18 0.4 0.75 2 3 1 1 | 13 | 141.94/212.59 | 66.745 | 1.0799 | schematic: data->Z 145.8 ps > target 144.4 ps at typ |
| 0.75 0.65 0.35 0.15 0.28 0.4 0.75 2 3 1 1 | 13 | 139.12/208.5 | 65.779 | 1.0799 |  |
| 0.65 0.65 0.45 0.15 0.28 0.4 0.75 2 3 1 1 | 13 | 141.4/213.32 | 65.097 | 1.0799 | schematic: data->Z 146.7 ps > target 144.4 ps at typ |
| 0.75 0.65 0.45 0.15 0.28 0.4 0.75 2 3 1 1 | 13 | 139.75/209.62 | 66.261 | 1.0799 |  |
| 0.85 0.65 0.45 0.15 0.28 0.4 0.75 2 3 1 1 | 13 | 138.87/207.31 | 67.428 | 1.0799 |  |
| 0.75 0.65 0.55 0.15 0.28 0.4 0.75 2 3 1 1 | 13 | 140.36/210.68 | 66.731 | 1.0799 |  |
| 0.75 0.65 0.3 0.15 0.28 0.4 0.75 2 3 2 1 | 13 | 140.71/211.32 | 66.946 | 1.0799 |  |
| 0.75 0.65 0.45 0.15 0.28 0.4 0.75 2 3 2 1 | 13 | 142.44/214.33 | 68.262 | 1.08 | schematic: data->Z 145.0 ps > target 144.4 ps at typ |
| 0.4 0.65 0.45 0.15 0.28 0.4 0.75 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.65 0.45 0.15 0.28 0.4 0.75 2 3 1 2 | 17 | 141.98/209.34 | 75.131 | 1.0799 | schematic: precharge 363.0 ps > target 333.5 ps at typ |
| 0.75 0.65 0.45 0.25 0.28 0.4 0.75 2 3 1 1 | 13 | 143.54/216.26 | 67.573 | 1.0799 | schematic: data->Z 147.2 ps > target 144.4 ps at typ |
| 0.75 0.65 0.45 0.15 0.38 0.4 0.75 2 3 1 1 | 13 | 139.18/208.82 | 66.201 | 1.0799 |  |
| 0.75 0.65 0.45 0.15 0.28 0.4 0.85 2 3 1 1 | 13 | 134.78/201.82 | 67.033 | 1.0799 |  |
| 0.75 0.65 0.45 0.15 0.28 0.5 0.75 2 3 1 1 | 13 | 142.54/213.98 | 67.323 | 1.0799 | schematic: data->Z 145.8 ps > target 144.4 ps at typ |
| 0.75 0.65 0.45 0.15 0.28 0.3 0.5 3 3 1 1 | 14 | 141.36/212.86 | 66.828 | 1.0799 | schematic: data->Z 144.6 ps > target 144.4 ps at typ |
| 0.75 0.65 0.45 0.15 0.28 0.3 0.75 3 3 1 1 | 14 | 128.09/191.54 | 69.762 | 1.0799 |  |
| 0.75 0.65 0.45 0.15 0.28 0.4 0.75 3 3 1 1 | 14 | 131.8/197.31 | 71.328 | 1.0799 |  |
| 0.75 0.75 0.4 0.25 0.13 0.35 1.0 1 3 1 1 | 12 | 161.5/244.18 | 65.677 | 1.0799 | schematic: CLK->Z 161.5 ps > target 144.4 ps at typ |
| 0.75 0.75 0.6 0.25 0.13 0.35 1.0 1 3 1 1 | 12 | 162.68/246.22 | 66.582 | 1.0799 | schematic: CLK->Z 162.7 ps > target 144.4 ps at typ |
| 0.75 0.75 0.8 0.25 0.13 0.35 1.0 1 3 1 1 | 12 | 163.84/248.19 | 67.446 | 1.08 | schematic: CLK->Z 163.8 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 1 3 1 1 | 12 | 164.99/250.14 | 68.284 | 1.08 | schematic: CLK->Z 165.0 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 1 3 1 2 | 16 | 164.03/244.59 | 77.374 | 1.08 | schematic: CLK->Z 164.0 ps > target 144.4 ps at typ |
| 0.75 0.75 0.4 0.25 0.33 0.35 1.0 1 3 1 1 | 12 | 156.29/236.72 | 64.313 | 1.0799 | schematic: CLK->Z 156.3 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 1 3 1 1 | 12 | 214.94/329.16 | 62.98 | 1.0799 | schematic: CLK->Z 214.9 ps > target 144.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 1 3 1 1 | 12 | 177.4/269.21 | 62.604 | 1.0799 | schematic: CLK->Z 177.4 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 1 3 1 1 | 12 | 178.56/271.22 | 63.486 | 1.0799 | schematic: CLK->Z 178.6 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 1 3 1 2 | 16 | 166.67/248.74 | 78.541 | 1.08 | schematic: CLK->Z 166.7 ps > target 144.4 ps at typ |
| 0.75 0.75 0.4 0.25 0.13 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.6 0.25 0.13 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.8 0.25 0.13 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.7 1.2 1 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.4 0.25 0.33 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 1 3 1 2 | 16 | 169.23/252.77 | 79.688 | 1.08 | schematic: CLK->Z 169.2 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.1 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.28 0.8 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.2 1 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.75 2 3 1 1 | 13 | 133.39/200.59 | 66.433 | 1.0799 |  |
| 0.75 0.75 0.4 0.25 0.13 0.35 0.8 2 3 1 1 | 13 | 140.56/211.79 | 69.407 | 1.0799 | schematic: data->Z 148.0 ps > target 144.4 ps at typ |
| 0.75 0.75 0.6 0.25 0.13 0.35 0.8 2 3 1 1 | 13 | 141.74/213.84 | 70.352 | 1.0799 | schematic: data->Z 148.8 ps > target 144.4 ps at typ |
| 0.75 0.75 0.8 0.25 0.13 0.35 0.8 2 3 1 1 | 13 | 142.89/215.83 | 71.248 | 1.08 | schematic: data->Z 149.6 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.35 0.8 2 3 1 1 | 13 | 144.04/217.77 | 72.111 | 1.08 | schematic: data->Z 150.4 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.35 0.8 2 3 1 2 | 17 | 140.38/207.68 | 81.1 | 1.08 |  |
| 0.75 0.75 0.4 0.25 0.33 0.35 0.8 2 3 1 1 | 13 | 135.09/203.68 | 68.412 | 1.0799 |  |
| 0.55 0.75 0.4 0.25 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.4 0.25 0.13 0.35 1.0 2 3 1 1 | 13 | 132.81/199.85 | 70.789 | 1.0799 |  |
| 0.95 0.75 0.4 0.25 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.55 0.75 0.6 0.25 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.6 0.25 0.13 0.35 1.0 2 3 1 1 | 13 | 134.0/201.89 | 71.75 | 1.0799 |  |
| 0.95 0.75 0.6 0.25 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.55 0.75 0.8 0.25 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.8 0.25 0.13 0.35 1.0 2 3 1 1 | 13 | 135.15/203.86 | 72.664 | 1.08 |  |
| 0.95 0.75 0.8 0.25 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.55 0.75 1.0 0.25 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 2 3 1 1 | 13 | 136.29/205.8 | 73.54 | 1.08 |  |
| 0.95 0.75 1.0 0.25 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.3 0.25 0.13 0.35 1.0 2 3 2 1 | 13 | 134.07/202.02 | 71.738 | 1.0799 |  |
| 0.75 0.75 0.4 0.25 0.13 0.35 1.0 2 3 2 1 | 13 | 135.23/204.0 | 72.648 | 1.08 |  |
| 0.75 0.75 0.5 0.25 0.13 0.35 1.0 2 3 2 1 | 13 | 136.36/205.94 | 73.524 | 1.08 |  |
| 0.75 0.75 0.6 0.25 0.13 0.35 1.0 2 3 2 1 | 13 | 137.48/207.84 | 74.373 | 1.08 |  |
| 0.75 0.75 0.8 0.25 0.13 0.35 1.0 2 3 2 1 | 13 | 139.71/211.62 | 76.044 | 1.08 | schematic: data->Z 145.1 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 2 3 2 1 | 13 | 141.9/215.36 | 77.699 | 1.08 | schematic: data->Z 146.6 ps > target 144.4 ps at typ |
| 0.4 0.75 0.4 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.4 0.25 0.13 0.35 1.0 2 3 1 2 | 17 | 129.62/190.57 | 79.827 | 1.0799 | schematic: precharge 426.5 ps > target 333.5 ps at typ |
| 0.4 0.75 0.6 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.6 0.25 0.13 0.35 1.0 2 3 1 2 | 17 | 130.37/191.84 | 80.67 | 1.08 |  |
| 0.4 0.75 0.8 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.8 0.25 0.13 0.35 1.0 2 3 1 2 | 17 | 131.09/193.06 | 81.593 | 1.08 |  |
| 0.4 0.75 1.0 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.55 0.75 1.0 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 2 3 1 2 | 17 | 131.78/194.26 | 82.492 | 1.08 |  |
| 0.95 0.75 1.0 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.35 1.0 2 3 2 2 | 17 | 131.82/194.34 | 82.475 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 2 3 2 2 | 17 | 135.17/200.01 | 86.698 | 1.08 |  |
| 0.75 0.75 0.4 0.45 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.45 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.75 0.6 0.45 0.13 0.35 1.0 2 3 1 1 | 13 | 148.28/226.78 | 75.321 | 1.08 | schematic: CLK->Z 148.3 ps > target 144.4 ps at typ |
| 0.75 0.75 0.8 0.45 0.13 0.35 1.0 2 3 1 1 | 13 | 149.5/228.91 | 76.238 | 1.08 | schematic: CLK->Z 149.5 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.45 0.13 0.35 1.0 2 3 1 1 | 13 | 150.71/231.01 | 77.137 | 1.08 | schematic: CLK->Z 150.7 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.45 0.13 0.35 1.0 2 3 1 2 | 17 | 139.17/206.39 | 86.131 | 1.08 |  |
| 0.55 0.75 0.4 0.25 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.4 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 127.42/191.79 | 69.949 | 1.0799 |  |
| 0.95 0.75 0.4 0.25 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.6 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 128.6/193.85 | 70.921 | 1.0799 |  |
| 0.75 0.75 0.8 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 129.73/195.81 | 71.84 | 1.0799 |  |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 130.83/197.7 | 72.718 | 1.08 |  |
| 0.75 0.75 0.3 0.25 0.33 0.35 1.0 2 3 2 1 | 13 | 128.66/193.97 | 70.907 | 1.0799 |  |
| 0.75 0.75 0.4 0.25 0.33 0.35 1.0 2 3 2 1 | 13 | 129.79/195.93 | 71.822 | 1.0799 |  |
| 0.4 0.75 0.4 0.25 0.33 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.4 0.25 0.33 0.35 1.0 2 3 1 2 | 17 | 127.14/187.05 | 78.877 | 1.0799 | schematic: precharge 427.4 ps > target 333.5 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.35 1.0 2 3 1 2 | 17 | 129.37/190.95 | 81.577 | 1.08 |  |
| 0.75 0.75 0.4 0.45 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.45 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.75 0.4 0.25 0.53 0.35 1.0 2 3 1 1 | 13 | 127.39/191.52 | 70.389 | 1.0799 |  |
| 0.75 0.75 0.4 0.25 0.13 0.35 1.2 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.6 0.25 0.13 0.35 1.2 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.8 0.25 0.13 0.35 1.2 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.2 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.2 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.4 0.25 0.33 0.35 1.2 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.35 2 3 1 1 | 13 | 192.96/298.09 | 65.625 | 1.0799 | schematic: CLK->Z 193.0 ps > target 144.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.55 2 3 1 1 | 13 | 153.1/231.96 | 66.021 | 1.0799 | schematic: CLK->Z 153.1 ps > target 144.4 ps at typ |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 1 | 13 | 154.27/234.0 | 66.931 | 1.0799 | schematic: CLK->Z 154.3 ps > target 144.4 ps at typ |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.55 2 3 1 1 | 13 | 155.39/235.94 | 67.798 | 1.0799 | schematic: CLK->Z 155.4 ps > target 144.4 ps at typ |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.55 2 3 2 1 | 13 | 154.62/234.61 | 67.13 | 1.0799 | schematic: CLK->Z 154.6 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 3 2 1 | 13 | 157.89/240.26 | 69.656 | 1.08 | schematic: CLK->Z 157.9 ps > target 144.4 ps at typ |
| 0.4 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 3 1 2 | 17 | 156.04/232.87 | 75.81 | 1.0799 | schematic: CLK->Z 156.0 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.55 2 3 1 1 | 13 | 163.31/249.35 | 69.889 | 1.0799 | schematic: CLK->Z 163.3 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.55 2 3 1 1 | 13 | 153.79/233.38 | 66.88 | 1.0799 | schematic: CLK->Z 153.8 ps > target 144.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.65 2 3 1 1 | 13 | 143.13/215.97 | 66.752 | 1.0799 | schematic: data->Z 148.5 ps > target 144.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.18 0.4 0.75 2 3 1 1 | 13 | 138.2/207.68 | 67.973 | 1.0799 |  |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.75 2 3 1 1 | 13 | 135.58/203.84 | 67.023 | 1.0799 |  |
| 0.55 0.75 0.45 0.15 0.28 0.4 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.45 0.15 0.28 0.4 0.75 2 3 1 1 | 13 | 137.97/208.84 | 66.342 | 1.0799 | schematic: data->Z 145.3 ps > target 144.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 3 1 1 | 13 | 136.18/204.92 | 67.511 | 1.0799 |  |
| 0.85 0.75 0.45 0.15 0.28 0.4 0.75 2 3 1 1 | 13 | 135.16/202.4 | 68.677 | 1.0799 |  |
| 0.95 0.75 0.45 0.15 0.28 0.4 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.55 0.15 0.28 0.4 0.75 2 3 1 1 | 13 | 136.76/205.96 | 67.982 | 1.0799 |  |
| 0.55 0.75 0.65 0.15 0.28 0.4 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 3 1 1 | 13 | 137.33/206.95 | 68.441 | 1.0799 |  |
| 0.95 0.75 0.65 0.15 0.28 0.4 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.75 0.85 0.15 0.28 0.4 0.75 2 3 1 1 | 13 | 138.44/208.89 | 69.325 | 1.0799 |  |
| 0.75 0.75 0.3 0.15 0.28 0.4 0.75 2 3 2 1 | 13 | 137.11/206.57 | 68.197 | 1.0799 |  |
| 0.75 0.75 0.35 0.15 0.28 0.4 0.75 2 3 2 1 | 13 | 137.67/207.56 | 68.647 | 1.0799 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 3 2 1 | 13 | 138.78/209.49 | 69.522 | 1.08 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 3 2 1 | 13 | 140.95/213.19 | 71.205 | 1.08 | schematic: data->Z 145.1 ps > target 144.4 ps at typ |
| 0.4 0.75 0.45 0.15 0.28 0.4 0.75 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 3 1 2 | 17 | 137.45/202.99 | 76.383 | 1.0799 | schematic: precharge 366.9 ps > target 333.5 ps at typ |
| 0.4 0.75 0.65 0.15 0.28 0.4 0.75 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 3 1 2 | 17 | 138.22/204.38 | 77.282 | 1.0799 |  |
| 0.75 0.75 0.45 0.25 0.28 0.4 0.75 2 3 1 1 | 13 | 139.83/211.29 | 68.806 | 1.0799 | schematic: data->Z 145.7 ps > target 144.4 ps at typ |
| 0.75 0.75 0.45 0.35 0.28 0.4 0.75 2 3 1 1 | 13 | 144.04/218.33 | 70.241 | 1.0799 | schematic: data->Z 150.4 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.35 0.28 0.4 0.75 2 3 1 1 | 13 | 145.22/220.38 | 71.174 | 1.0799 | schematic: CLK->Z 145.2 ps > target 144.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.38 0.4 0.75 2 3 1 1 | 13 | 135.67/204.2 | 67.46 | 1.0799 |  |
| 0.75 0.75 0.45 0.15 0.48 0.4 0.75 2 3 1 1 | 13 | 135.61/204.13 | 67.533 | 1.0799 |  |
| 0.75 0.75 0.65 0.15 0.48 0.4 0.75 2 3 1 1 | 13 | 136.76/206.19 | 68.467 | 1.0799 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.85 2 3 1 1 | 13 | 131.18/197.07 | 68.283 | 1.0799 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.95 2 3 1 1 | 13 | 127.49/191.37 | 69.068 | 1.0799 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.95 2 3 1 1 | 13 | 128.64/193.39 | 70.018 | 1.0799 |  |
| 0.75 0.75 0.45 0.15 0.28 0.5 0.75 2 3 1 1 | 13 | 138.91/209.18 | 68.574 | 1.0799 |  |
| 0.75 0.75 1.0 0.25 0.13 0.55 0.8 2 3 1 2 | 17 | 144.39/214.0 | 83.292 | 1.08 |  |
| 0.75 0.75 0.4 0.25 0.13 0.55 1.0 2 3 1 1 | 13 | 138.23/208.44 | 72.985 | 1.0799 | schematic: data->Z 145.5 ps > target 144.4 ps at typ |
| 0.75 0.75 0.6 0.25 0.13 0.55 1.0 2 3 1 1 | 13 | 139.42/210.5 | 73.927 | 1.0799 | schematic: data->Z 146.3 ps > target 144.4 ps at typ |
| 0.75 0.75 0.8 0.25 0.13 0.55 1.0 2 3 1 1 | 13 | 140.58/212.48 | 74.839 | 1.08 | schematic: data->Z 147.0 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 2 3 1 1 | 13 | 141.71/214.42 | 75.719 | 1.08 | schematic: data->Z 147.8 ps > target 144.4 ps at typ |
| 0.95 0.75 1.0 0.25 0.13 0.55 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.8 0.25 0.13 0.55 1.0 2 3 1 2 | 17 | 134.74/198.81 | 83.755 | 1.08 |  |
| 0.55 0.75 1.0 0.25 0.13 0.55 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 2 3 1 2 | 17 | 135.44/200.01 | 84.651 | 1.08 |  |
| 0.95 0.75 1.0 0.25 0.13 0.55 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.55 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.55 1.0 2 3 2 2 | 17 | 135.48/200.09 | 84.634 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 2 3 2 2 | 17 | 138.81/205.78 | 88.871 | 1.08 |  |
| 0.75 0.75 1.0 0.45 0.13 0.55 1.0 2 3 1 2 | 17 | 142.98/212.54 | 88.356 | 1.08 |  |
| 0.75 0.75 0.4 0.25 0.33 0.55 1.0 2 3 1 1 | 13 | 132.41/199.63 | 72.063 | 1.0799 |  |
| 0.75 0.75 1.0 0.25 0.33 0.55 1.0 2 3 1 2 | 17 | 132.83/196.37 | 83.661 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.2 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.55 2 3 1 1 | 13 | 160.36/243.54 | 69.081 | 1.0799 | schematic: CLK->Z 160.4 ps > target 144.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.6 0.75 2 3 1 1 | 13 | 141.6/213.38 | 69.629 | 1.0799 | schematic: data->Z 147.1 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.75 2 3 1 1 | 13 | 142.75/215.44 | 70.558 | 1.0799 | schematic: data->Z 147.8 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 0.8 2 3 1 2 | 17 | 148.29/220.15 | 85.444 | 1.08 | schematic: CLK->Z 148.3 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 2 3 1 1 | 13 | 147.0/222.85 | 77.86 | 1.08 | schematic: CLK->Z 147.0 ps > target 144.4 ps at typ |
| 0.95 0.75 1.0 0.25 0.13 0.75 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.8 0.25 0.13 0.75 1.0 2 3 1 2 | 17 | 138.29/204.42 | 85.885 | 1.08 |  |
| 0.55 0.75 1.0 0.25 0.13 0.75 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 2 3 1 2 | 17 | 138.99/205.62 | 86.775 | 1.08 |  |
| 0.95 0.75 1.0 0.25 0.13 0.75 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.75 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.75 1.0 2 3 2 2 | 17 | 139.03/205.7 | 86.757 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 2 3 2 2 | 17 | 142.37/211.41 | 91.003 | 1.08 |  |
| 0.75 0.75 1.0 0.45 0.13 0.75 1.0 2 3 1 2 | 17 | 146.71/218.53 | 90.538 | 1.08 | schematic: CLK->Z 146.7 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.75 1.0 2 3 1 2 | 17 | 136.24/201.68 | 85.717 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.2 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.2 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.35 3 3 1 1 | 14 | 158.87/243.58 | 67.326 | 1.0799 | schematic: CLK->Z 158.9 ps > target 144.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.3 0.5 3 3 1 1 | 14 | 137.73/208.09 | 68.078 | 1.0799 |  |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.5 3 3 1 1 | 14 | 138.9/210.14 | 69.01 | 1.0799 |  |
| 0.75 0.75 0.4 0.25 0.13 0.3 0.65 3 3 1 1 | 14 | 136.49/205.84 | 71.752 | 1.0799 |  |
| 0.75 0.75 0.6 0.25 0.13 0.3 0.65 3 3 1 1 | 14 | 137.67/207.89 | 72.705 | 1.0799 | schematic: data->Z 144.6 ps > target 144.4 ps at typ |
| 0.75 0.75 0.8 0.25 0.13 0.3 0.65 3 3 1 1 | 14 | 138.83/209.88 | 73.617 | 1.08 | schematic: data->Z 145.4 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.3 0.65 3 3 1 1 | 14 | 139.97/211.83 | 74.493 | 1.08 | schematic: data->Z 146.2 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.3 0.65 3 3 1 2 | 18 | 134.59/198.86 | 83.441 | 1.08 |  |
| 0.75 0.75 0.4 0.25 0.33 0.3 0.65 3 3 1 1 | 14 | 130.79/197.24 | 70.849 | 1.0799 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 0.65 3 3 1 2 | 18 | 135.98/201.06 | 84.255 | 1.08 |  |
| 0.75 0.75 0.4 0.25 0.13 0.35 1.0 3 3 1 1 | 14 | 129.58/195.33 | 76.514 | 1.0799 |  |
| 0.75 0.75 0.6 0.25 0.13 0.35 1.0 3 3 1 1 | 14 | 130.74/197.35 | 77.449 | 1.0799 |  |
| 0.75 0.75 0.8 0.25 0.13 0.35 1.0 3 3 1 1 | 14 | 131.86/199.3 | 78.39 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 3 3 1 1 | 14 | 132.96/201.21 | 79.298 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 3 3 1 2 | 18 | 124.67/183.26 | 88.173 | 1.08 |  |
| 0.75 0.75 0.4 0.25 0.33 0.35 1.0 3 3 1 1 | 14 | 123.81/186.41 | 75.802 | 1.0799 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 3 3 1 1 | 14 | 138.9/209.9 | 71.177 | 1.0799 |  |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 3 3 1 1 | 14 | 127.96/192.2 | 72.586 | 1.0799 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 3 3 1 1 | 14 | 129.13/194.25 | 73.538 | 1.0799 |  |
| 0.75 0.75 1.0 0.25 0.13 0.5 0.65 3 3 1 2 | 18 | 140.08/207.51 | 86.66 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 3 3 1 2 | 18 | 129.32/190.59 | 91.302 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 0.8 3 3 1 2 | 18 | 139.48/206.49 | 92.17 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 3 3 1 1 | 14 | 147.04/223.77 | 85.523 | 1.08 | schematic: CLK->Z 147.0 ps > target 144.4 ps at typ |
| 0.95 0.75 1.0 0.25 0.13 0.75 1.0 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.8 0.25 0.13 0.75 1.0 3 3 1 2 | 18 | 133.18/196.58 | 93.53 | 1.08 |  |
| 0.55 0.75 1.0 0.25 0.13 0.75 1.0 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 3 3 1 2 | 18 | 133.87/197.78 | 94.399 | 1.08 |  |
| 0.95 0.75 1.0 0.25 0.13 0.75 1.0 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.75 1.0 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.75 1.0 3 3 2 2 | 18 | 133.91/197.85 | 94.38 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 3 3 2 2 | 18 | 137.15/203.53 | 98.71 | 1.08 |  |
| 0.75 0.75 1.0 0.45 0.13 0.75 1.0 3 3 1 2 | 18 | 141.06/210.15 | 97.87 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.33 0.75 1.0 3 3 1 2 | 18 | 130.91/193.34 | 93.478 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.2 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.0 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.2 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.55 0.75 4 3 1 2 | 19 | 133.63/197.46 | 94.194 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 4 3 1 2 | 19 | 129.14/190.57 | 98.077 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 0.8 4 3 1 2 | 19 | 138.26/204.84 | 99.072 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 4 3 1 1 | 15 | 152.79/233.64 | 93.282 | 1.08 | schematic: CLK->Z 152.8 ps > target 144.4 ps at typ |
| 0.95 0.75 1.0 0.25 0.13 0.75 1.0 4 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.8 0.25 0.13 0.75 1.0 4 3 1 2 | 19 | 133.99/198.14 | 101.393 | 1.08 |  |
| 0.55 0.75 1.0 0.25 0.13 0.75 1.0 4 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 4 3 1 2 | 19 | 134.66/199.35 | 102.188 | 1.08 |  |
| 0.95 0.75 1.0 0.25 0.13 0.75 1.0 4 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.75 1.0 4 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.75 1.0 4 3 2 2 | 19 | 134.7/199.42 | 102.166 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 4 3 2 2 | 19 | 137.88/205.06 | 106.501 | 1.08 |  |
| 0.75 0.75 1.0 0.45 0.13 0.75 1.0 4 3 1 2 | 19 | 141.74/211.77 | 105.546 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.33 0.75 1.0 4 3 1 2 | 19 | 131.51/194.48 | 101.305 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.2 4 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.0 4 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.2 4 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.2 4 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 5 3 1 1 | 16 | 150.22/230.07 | 96.02 | 1.08 | schematic: CLK->Z 150.2 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 5 3 1 2 | 20 | 131.2/194.14 | 104.938 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.6 0.8 5 3 1 2 | 20 | 134.8/199.6 | 102.231 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 0.8 5 3 1 1 | 16 | 161.17/247.1 | 97.173 | 1.08 | schematic: CLK->Z 161.2 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 0.8 5 3 1 2 | 20 | 139.96/207.81 | 106.099 | 1.08 |  |
| 0.75 0.75 0.8 0.25 0.13 0.75 1.0 5 3 1 1 | 16 | 159.53/244.77 | 100.363 | 1.08 | schematic: CLK->Z 159.5 ps > target 144.4 ps at typ |
| 0.55 0.75 1.0 0.25 0.13 0.75 1.0 5 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 3 1 1 | 16 | 160.6/246.67 | 101.148 | 1.08 | schematic: CLK->Z 160.6 ps > target 144.4 ps at typ |
| 0.95 0.75 1.0 0.25 0.13 0.75 1.0 5 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.75 1.0 5 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.75 1.0 5 3 2 1 | 16 | 160.65/246.77 | 101.127 | 1.08 | schematic: CLK->Z 160.6 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 3 2 1 | 16 | 165.76/255.8 | 105.466 | 1.08 | schematic: CLK->Z 165.8 ps > target 144.4 ps at typ |
| 0.75 0.75 0.8 0.25 0.13 0.75 1.0 5 3 1 2 | 20 | 137.04/203.29 | 109.49 | 1.08 |  |
| 0.4 0.75 1.0 0.25 0.13 0.75 1.0 5 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.55 0.75 1.0 0.25 0.13 0.75 1.0 5 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 3 1 2 | 20 | 137.7/204.5 | 110.115 | 1.08 |  |
| 0.95 0.75 1.0 0.25 0.13 0.75 1.0 5 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.2 0.25 0.13 0.75 1.0 5 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.5 0.25 0.13 0.75 1.0 5 3 2 2 | 20 | 137.73/204.56 | 110.086 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 3 2 2 | 20 | 140.89/210.18 | 114.319 | 1.08 |  |
| 0.75 0.75 1.0 0.45 0.13 0.75 1.0 5 3 1 1 | 16 | 177.06/277.08 | 105.763 | 1.08 | schematic: CLK->Z 177.1 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.45 0.13 0.75 1.0 5 3 1 2 | 20 | 144.87/217.21 | 113.42 | 1.08 | schematic: CLK->Z 144.9 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.75 1.0 5 3 1 1 | 16 | 152.7/233.84 | 100.255 | 1.08 | schematic: CLK->Z 152.7 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.33 0.75 1.0 5 3 1 2 | 20 | 134.36/199.21 | 109.234 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.2 5 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.2 5 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.0 5 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.95 1.0 5 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 1.0 0.25 0.13 0.6 0.85 6 3 1 1 | 17 | 159.29/244.66 | 100.818 | 1.08 | schematic: CLK->Z 159.3 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.6 0.85 6 3 1 2 | 21 | 136.73/203.0 | 109.773 | 1.08 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 6 3 1 1 | 17 | 169.34/261.08 | 109.136 | 1.08 | schematic: CLK->Z 169.3 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 6 3 1 2 | 21 | 141.83/211.34 | 118.179 | 1.08 |  |
| 0.75 0.85 0.45 0.15 0.28 0.4 0.75 2 3 1 1 | 13 | 133.29/201.21 | 68.756 | 1.0799 |  |
| 0.75 0.95 0.4 0.25 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.6 0.25 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.8 0.25 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.35 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.4 0.25 0.33 0.35 1.0 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.55 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.45 0.15 0.28 0.4 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.65 0.15 0.28 0.4 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 1.0 0.25 0.13 0.55 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.75 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.75 1.0 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.75 1.0 4 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.75 1.0 5 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.75 1.0 5 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.3 0.3 0.15 0.33 0.35 0.85 2 5 1 1 | 15 | 140.52/211.59 | 62.767 | 1.0799 |  |
| 0.65 0.3 0.3 0.15 0.38 0.35 0.85 2 5 1 1 | 15 | 140.2/211.13 | 62.761 | 1.0799 |  |
| 0.65 0.3 0.3 0.15 0.33 0.35 0.9 2 5 1 1 | 15 | 138.69/208.77 | 63.161 | 1.0799 | schematic: precharge 335.6 ps > target 333.5 ps at typ |
| 0.65 0.3 0.4 0.15 0.33 0.35 0.9 2 5 1 1 | 15 | 139.45/210.12 | 63.649 | 1.0799 |  |
| 0.65 0.3 0.4 0.15 0.33 0.35 1.0 2 5 1 1 | 15 | 136.57/205.72 | 64.443 | 1.0799 |  |
| 0.75 0.3 0.4 0.15 0.33 0.35 1.0 2 5 1 1 | 15 | 135.08/202.26 | 65.602 | 1.0799 |  |
| 0.75 0.35 0.35 0.15 0.28 0.3 0.75 2 5 1 1 | 15 | 140.06/210.12 | 63.958 | 1.0799 |  |
| 0.75 0.35 0.45 0.15 0.28 0.3 0.75 2 5 1 1 | 15 | 140.7/211.25 | 64.439 | 1.0799 |  |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.75 2 5 1 1 | 15 | 140.51/211.98 | 62.734 | 1.0799 |  |
| 0.75 0.35 0.35 0.15 0.38 0.3 0.75 2 5 1 1 | 15 | 139.47/209.28 | 63.896 | 1.0799 |  |
| 0.75 0.35 0.4 0.15 0.33 0.35 1.0 2 5 1 1 | 15 | 131.57/197.05 | 66.649 | 1.0799 |  |
| 0.75 0.35 0.4 0.25 0.33 0.35 1.0 2 5 1 1 | 15 | 135.16/203.25 | 67.968 | 1.0799 |  |
| 0.75 0.4 0.45 0.15 0.28 0.3 0.75 2 5 1 1 | 15 | 137.68/206.98 | 65.48 | 1.0799 |  |
| 0.75 0.4 0.45 0.15 0.28 0.4 0.75 2 5 1 1 | 15 | 140.54/211.43 | 66.554 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.85 2 5 1 1 | 15 | 131.9/199.31 | 65.894 | 1.0799 | schematic: precharge 344.9 ps > target 333.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 2 5 1 1 | 15 | 131.66/198.95 | 65.899 | 1.0799 | schematic: precharge 345.0 ps > target 333.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.9 2 5 1 1 | 15 | 130.03/196.41 | 66.29 | 1.0799 | schematic: precharge 348.5 ps > target 333.5 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.35 0.9 2 5 1 1 | 15 | 130.73/197.66 | 66.782 | 1.0799 |  |
| 0.75 0.45 0.4 0.25 0.13 0.35 1.0 2 5 1 1 | 15 | 134.64/202.94 | 70.889 | 1.0799 |  |
| 0.75 0.45 0.6 0.25 0.13 0.35 1.0 2 5 1 1 | 15 | 135.82/205.0 | 71.849 | 1.0799 |  |
| 0.75 0.45 0.8 0.25 0.13 0.35 1.0 2 5 1 1 | 15 | 136.97/206.98 | 72.761 | 1.08 |  |
| 0.75 0.45 1.0 0.25 0.13 0.35 1.0 2 5 1 1 | 15 | 138.1/208.93 | 73.635 | 1.08 |  |
| 0.75 0.45 1.0 0.25 0.13 0.35 1.0 2 5 1 2 | 19 | 133.71/197.72 | 82.601 | 1.08 |  |
| 0.65 0.45 0.4 0.15 0.33 0.35 1.0 2 5 1 1 | 15 | 127.74/193.09 | 67.578 | 1.0799 |  |
| 0.75 0.45 0.4 0.15 0.33 0.35 1.0 2 5 1 1 | 15 | 125.82/188.96 | 68.742 | 1.0799 |  |
| 0.75 0.45 0.4 0.25 0.33 0.35 1.0 2 5 1 1 | 15 | 129.15/194.7 | 70.037 | 1.0799 |  |
| 0.75 0.45 0.65 0.15 0.28 0.4 0.55 2 5 1 1 | 15 | 155.96/236.82 | 67.017 | 1.0799 | schematic: CLK->Z 156.0 ps > target 144.4 ps at typ |
| 0.75 0.45 0.45 0.15 0.28 0.4 0.75 2 5 1 1 | 15 | 137.86/207.75 | 67.596 | 1.0799 |  |
| 0.75 0.45 0.65 0.15 0.28 0.4 0.75 2 5 1 1 | 15 | 139.03/209.81 | 68.526 | 1.0799 |  |
| 0.75 0.45 1.0 0.25 0.13 0.55 1.0 2 5 1 2 | 19 | 137.4/203.56 | 84.765 | 1.08 |  |
| 0.75 0.45 1.0 0.25 0.13 0.75 1.0 2 5 1 2 | 19 | 141.0/209.26 | 86.889 | 1.08 |  |
| 0.75 0.45 1.0 0.25 0.13 0.75 1.0 3 5 1 2 | 20 | 135.94/201.64 | 94.523 | 1.08 |  |
| 0.75 0.45 1.0 0.25 0.13 0.75 1.0 4 5 1 2 | 21 | 136.8/203.41 | 102.324 | 1.08 |  |
| 0.75 0.45 1.0 0.25 0.13 0.75 1.0 5 5 1 1 | 18 | 162.72/250.61 | 101.284 | 1.08 | schematic: CLK->Z 162.7 ps > target 144.4 ps at typ |
| 0.75 0.45 1.0 0.25 0.13 0.75 1.0 5 5 1 2 | 22 | 139.93/208.76 | 110.254 | 1.08 |  |
| 0.75 0.55 0.35 0.15 0.28 0.3 0.75 2 5 1 1 | 15 | 130.27/196.7 | 68.101 | 1.0799 | schematic: precharge 337.5 ps > target 333.5 ps at typ |
| 0.75 0.55 0.45 0.15 0.28 0.3 0.75 2 5 1 1 | 15 | 130.85/197.75 | 68.593 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 5 1 1 | 15 | 131.36/199.49 | 66.892 | 1.0798 |  |
| 0.75 0.55 0.35 0.15 0.38 0.3 0.75 2 5 1 1 | 15 | 129.85/196.11 | 68.066 | 1.0798 | schematic: precharge 337.7 ps > target 333.5 ps at typ |
| 0.75 0.55 0.4 0.15 0.33 0.35 1.0 2 5 1 1 | 15 | 121.5/183.16 | 70.829 | 1.0799 |  |
| 0.75 0.55 0.4 0.25 0.33 0.35 1.0 2 5 1 1 | 15 | 124.67/188.62 | 72.106 | 1.0799 |  |
| 0.75 0.65 0.45 0.15 0.28 0.3 0.75 2 5 1 1 | 15 | 127.59/193.53 | 70.658 | 1.0799 |  |
| 0.75 0.65 0.45 0.15 0.28 0.4 0.75 2 5 1 1 | 15 | 130.26/197.69 | 71.744 | 1.0799 |  |
| 0.75 0.75 0.4 0.25 0.13 0.35 1.0 2 5 1 1 | 15 | 122.86/187.26 | 76.887 | 1.0799 |  |
| 0.75 0.75 0.6 0.25 0.13 0.35 1.0 2 5 1 1 | 15 | 123.97/189.18 | 77.876 | 1.0799 |  |
| 0.75 0.75 0.8 0.25 0.13 0.35 1.0 2 5 1 1 | 15 | 125.04/191.02 | 78.816 | 1.0799 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 2 5 1 1 | 15 | 126.09/192.81 | 79.715 | 1.0799 |  |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 2 5 1 2 | 19 | 119.04/177.43 | 88.678 | 1.0799 |  |
| 0.75 0.75 0.4 0.25 0.33 0.35 1.0 2 5 1 1 | 15 | 118.53/180.64 | 76.223 | 1.0798 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 2 5 1 1 | 15 | 145.81/223.55 | 73.247 | 1.0799 | schematic: CLK->Z 145.8 ps > target 144.4 ps at typ |
| 0.75 0.75 0.45 0.15 0.28 0.4 0.75 2 5 1 1 | 15 | 127.63/194.36 | 73.802 | 1.0798 |  |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.75 2 5 1 1 | 15 | 128.7/196.28 | 74.766 | 1.0799 |  |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 2 5 1 2 | 19 | 122.35/182.63 | 90.855 | 1.0799 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 2 5 1 2 | 19 | 125.58/187.68 | 92.994 | 1.0799 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 3 5 1 2 | 20 | 119.59/178.38 | 100.629 | 1.0799 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 4 5 1 2 | 21 | 119.62/178.54 | 108.379 | 1.0799 |  |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 5 1 1 | 18 | 147.17/228.11 | 107.286 | 1.0799 | schematic: CLK->Z 147.2 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 5 5 1 2 | 22 | 121.91/182.31 | 116.233 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 2 1 1 1 | 11 | 189.63/284.5 | 58.473 | 1.08 | schematic: CLK->Z 189.6 ps > target 134.5 ps at typ |
| 0.65 0.45 0.5 0.15 0.38 0.35 0.85 2 1 1 1 | 11 | 192.01/288.92 | 59.426 | 1.08 | schematic: CLK->Z 192.0 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 2 1 1 1 | 11 | 172.85/256.55 | 61.0 | 1.08 | schematic: CLK->Z 172.9 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.38 0.3 0.85 2 1 1 1 | 11 | 172.26/255.64 | 60.954 | 1.08 | schematic: CLK->Z 172.3 ps > target 134.5 ps at typ |
| 0.85 0.6 0.5 0.15 0.38 0.3 0.85 2 1 1 1 | 11 | 173.34/257.34 | 61.772 | 1.08 | schematic: CLK->Z 173.3 ps > target 134.5 ps at typ |
| 0.8 0.6 0.5 0.15 0.38 0.3 0.85 2 1 1 1 | 11 | 172.71/256.47 | 61.189 | 1.08 | schematic: CLK->Z 172.7 ps > target 134.5 ps at typ |
| 0.85 0.65 0.5 0.15 0.38 0.3 0.85 2 1 1 1 | 11 | 168.64/249.69 | 61.958 | 1.08 | schematic: CLK->Z 168.6 ps > target 134.5 ps at typ |
| 0.85 0.65 0.5 0.15 0.38 0.35 0.85 2 1 1 1 | 11 | 170.38/252.45 | 62.481 | 1.08 | schematic: CLK->Z 170.4 ps > target 134.5 ps at typ |
| 0.85 0.75 0.5 0.15 0.38 0.35 0.85 2 1 1 1 | 11 | 162.61/240.09 | 62.862 | 1.08 | schematic: CLK->Z 162.6 ps > target 134.5 ps at typ |
| 0.8 0.95 0.45 0.15 0.33 0.3 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.8 0.95 0.45 0.15 0.38 0.3 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.95 0.5 0.15 0.38 0.3 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.8 0.95 0.5 0.15 0.38 0.3 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.3 0.15 0.38 0.35 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.5 0.15 0.38 0.35 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.95 0.5 0.15 0.38 0.35 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 1 3 1 1 | 12 | 176.15/265.26 | 56.916 | 1.0799 | schematic: CLK->Z 176.2 ps > target 134.5 ps at typ |
| 0.65 0.45 0.5 0.15 0.38 0.35 0.85 1 3 1 1 | 12 | 177.66/267.92 | 57.819 | 1.08 | schematic: CLK->Z 177.7 ps > target 134.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.5 0.15 0.38 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.65 2 3 1 1 | 13 | 154.38/231.71 | 60.506 | 1.0799 | schematic: CLK->Z 154.4 ps > target 134.5 ps at typ |
| 0.65 0.45 0.5 0.15 0.38 0.35 0.65 2 3 1 1 | 13 | 155.92/234.43 | 61.449 | 1.08 | schematic: CLK->Z 155.9 ps > target 134.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.18 0.35 0.85 2 3 1 1 | 13 | 147.2/219.74 | 62.638 | 1.0799 | schematic: CLK->Z 147.2 ps > target 134.5 ps at typ |
| 0.65 0.45 0.5 0.15 0.18 0.35 0.85 2 3 1 1 | 13 | 148.71/222.38 | 63.594 | 1.08 | schematic: CLK->Z 148.7 ps > target 134.5 ps at typ |
| 0.45 0.45 0.3 0.15 0.38 0.35 0.85 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 143.14/214.0 | 62.064 | 1.0799 | schematic: CLK->Z 143.1 ps > target 134.5 ps at typ |
| 0.85 0.45 0.3 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 141.86/210.08 | 64.412 | 1.0799 | schematic: CLK->Z 141.9 ps > target 134.5 ps at typ |
| 0.45 0.45 0.5 0.15 0.38 0.35 0.85 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.5 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 144.68/216.72 | 63.03 | 1.08 | schematic: CLK->Z 144.7 ps > target 134.5 ps at typ |
| 0.85 0.45 0.5 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 143.15/212.39 | 65.355 | 1.08 | schematic: CLK->Z 143.2 ps > target 134.5 ps at typ |
| 0.65 0.45 0.7 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 146.12/219.26 | 63.935 | 1.08 | schematic: CLK->Z 146.1 ps > target 134.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 2 3 2 1 | 13 | 145.49/218.15 | 63.477 | 1.08 | schematic: CLK->Z 145.5 ps > target 134.5 ps at typ |
| 0.65 0.45 0.5 0.15 0.38 0.35 0.85 2 3 2 1 | 13 | 148.28/223.05 | 65.203 | 1.08 | schematic: CLK->Z 148.3 ps > target 134.5 ps at typ |
| 0.35 0.45 0.3 0.15 0.38 0.35 0.85 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 2 3 1 2 | 17 | 146.06/215.23 | 69.869 | 1.0799 | schematic: CLK->Z 146.1 ps > target 134.5 ps at typ |
| 0.35 0.45 0.5 0.15 0.38 0.35 0.85 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.5 0.15 0.38 0.35 0.85 2 3 1 2 | 17 | 147.17/217.26 | 70.72 | 1.08 | schematic: CLK->Z 147.2 ps > target 134.5 ps at typ |
| 0.65 0.45 0.3 0.35 0.38 0.35 0.85 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.45 0.5 0.35 0.38 0.35 0.85 2 3 1 1 | 13 | 154.25/232.98 | 65.962 | 1.08 | schematic: CLK->Z 154.3 ps > target 134.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.58 0.35 0.85 2 3 1 1 | 14 | 142.85/213.6 | 62.252 | 1.0799 | schematic: CLK->Z 142.8 ps > target 134.5 ps at typ |
| 0.65 0.45 0.5 0.15 0.58 0.35 0.85 2 3 1 1 | 14 | 144.4/216.37 | 63.222 | 1.08 | schematic: CLK->Z 144.4 ps > target 134.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 1.05 2 3 1 1 | 13 | 137.37/205.14 | 63.664 | 1.0799 | schematic: CLK->Z 137.4 ps > target 134.5 ps at typ |
| 0.65 0.45 0.5 0.15 0.38 0.35 1.05 2 3 1 1 | 13 | 138.89/207.85 | 64.639 | 1.08 | schematic: CLK->Z 138.9 ps > target 134.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.55 0.85 2 3 1 1 | 13 | 149.39/223.79 | 64.169 | 1.0799 | schematic: CLK->Z 149.4 ps > target 134.5 ps at typ |
| 0.65 0.45 0.5 0.15 0.38 0.55 0.85 2 3 1 1 | 13 | 150.93/226.56 | 65.113 | 1.08 | schematic: CLK->Z 150.9 ps > target 134.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.3 0.55 3 3 1 1 | 14 | 147.54/221.42 | 62.956 | 1.0799 | schematic: CLK->Z 147.5 ps > target 134.5 ps at typ |
| 0.65 0.45 0.5 0.15 0.38 0.3 0.55 3 3 1 1 | 14 | 149.09/224.17 | 63.913 | 1.08 | schematic: CLK->Z 149.1 ps > target 134.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 3 3 1 1 | 14 | 139.01/207.91 | 67.379 | 1.0799 | schematic: CLK->Z 139.0 ps > target 134.5 ps at typ |
| 0.65 0.45 0.5 0.15 0.38 0.35 0.85 3 3 1 1 | 14 | 140.53/210.68 | 68.302 | 1.08 | schematic: CLK->Z 140.5 ps > target 134.5 ps at typ |
| 0.8 0.55 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 135.8/202.07 | 65.253 | 1.0799 | schematic: CLK->Z 135.8 ps > target 134.5 ps at typ |
| 0.8 0.55 0.45 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 135.61/201.81 | 65.252 | 1.0799 | schematic: CLK->Z 135.6 ps > target 134.5 ps at typ |
| 0.85 0.55 0.5 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 135.71/201.59 | 66.071 | 1.0799 | schematic: CLK->Z 135.7 ps > target 134.5 ps at typ |
| 0.8 0.55 0.5 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 135.91/202.34 | 65.491 | 1.0799 | schematic: CLK->Z 135.9 ps > target 134.5 ps at typ |
| 0.85 0.55 0.5 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 137.01/203.61 | 66.6 | 1.0799 | schematic: CLK->Z 137.0 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 1 3 1 1 | 12 | 169.05/254.4 | 60.991 | 1.0799 | schematic: CLK->Z 169.1 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.38 0.3 0.85 1 3 1 1 | 12 | 168.97/254.31 | 60.953 | 1.0799 | schematic: CLK->Z 169.0 ps > target 134.5 ps at typ |
| 0.85 0.6 0.5 0.15 0.38 0.3 0.85 1 3 1 1 | 12 | 169.39/254.62 | 61.766 | 1.0799 | schematic: CLK->Z 169.4 ps > target 134.5 ps at typ |
| 0.8 0.6 0.5 0.15 0.38 0.3 0.85 1 3 1 1 | 12 | 169.26/254.83 | 61.177 | 1.0799 | schematic: CLK->Z 169.3 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.6 0.45 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.6 0.5 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.6 0.5 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.8 2 3 1 1 | 13 | 135.64/202.29 | 65.486 | 1.0799 | schematic: CLK->Z 135.6 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.38 0.3 0.8 2 3 1 1 | 13 | 135.47/202.06 | 65.484 | 1.0799 | schematic: CLK->Z 135.5 ps > target 134.5 ps at typ |
| 0.85 0.6 0.5 0.15 0.38 0.3 0.8 2 3 1 1 | 13 | 135.54/201.79 | 66.304 | 1.0799 | schematic: CLK->Z 135.5 ps > target 134.5 ps at typ |
| 0.8 0.6 0.5 0.15 0.38 0.3 0.8 2 3 1 1 | 13 | 135.76/202.58 | 65.723 | 1.0799 | schematic: CLK->Z 135.8 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.28 0.3 0.85 2 3 1 1 | 13 | 133.72/199.24 | 65.924 | 1.0799 | schematic: data->Z 134.8 ps > target 134.5 ps at typ |
| 0.8 0.6 0.4 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 133.07/198.22 | 65.639 | 1.0799 | schematic: precharge 309.9 ps > target 304.82 ps at typ |
| 0.75 0.6 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 133.77/199.87 | 65.299 | 1.0799 | schematic: data->Z 135.7 ps > target 134.5 ps at typ |
| 0.85 0.6 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 133.11/197.91 | 66.462 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 133.37/198.76 | 65.88 | 1.0799 |  |
| 0.85 0.6 0.5 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 133.4/198.42 | 66.7 | 1.0799 |  |
| 0.8 0.6 0.5 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 133.67/199.28 | 66.12 | 1.0799 | schematic: data->Z 134.5 ps > target 134.5 ps at typ |
| 0.8 0.6 0.3 0.15 0.33 0.3 0.85 2 3 2 1 | 13 | 134.32/200.42 | 66.574 | 1.0799 | schematic: data->Z 135.0 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 2 3 2 1 | 13 | 136.0/203.32 | 67.899 | 1.08 | schematic: CLK->Z 136.0 ps > target 134.5 ps at typ |
| 0.4 0.6 0.45 0.15 0.33 0.3 0.85 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 2 3 1 2 | 17 | 137.8/202.12 | 75.327 | 1.0799 | schematic: CLK->Z 137.8 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.2 0.33 0.3 0.85 2 3 1 1 | 13 | 135.08/201.7 | 66.53 | 1.0799 | schematic: CLK->Z 135.1 ps > target 134.5 ps at typ |
| 0.8 0.6 0.4 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 132.89/197.98 | 65.64 | 1.0799 | schematic: precharge 310.0 ps > target 304.82 ps at typ |
| 0.75 0.6 0.45 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 133.57/199.59 | 65.301 | 1.0799 | schematic: data->Z 135.4 ps > target 134.5 ps at typ |
| 0.85 0.6 0.45 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 132.95/197.7 | 66.462 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 133.19/198.52 | 65.881 | 1.0799 |  |
| 0.75 0.6 0.5 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 133.88/200.14 | 65.541 | 1.0799 | schematic: data->Z 135.6 ps > target 134.5 ps at typ |
| 0.85 0.6 0.5 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 133.24/198.21 | 66.701 | 1.0799 |  |
| 0.8 0.6 0.5 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 133.49/199.05 | 66.121 | 1.0799 |  |
| 0.9 0.6 0.5 0.15 0.38 0.3 0.85 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.6 0.55 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 133.52/198.7 | 66.938 | 1.0799 |  |
| 0.8 0.6 0.55 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 133.79/199.56 | 66.357 | 1.0799 |  |
| 0.85 0.6 0.3 0.15 0.38 0.3 0.85 2 3 2 1 | 13 | 133.86/199.3 | 67.157 | 1.0799 |  |
| 0.8 0.6 0.3 0.15 0.38 0.3 0.85 2 3 2 1 | 13 | 134.14/200.18 | 66.575 | 1.0799 | schematic: data->Z 134.8 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.38 0.3 0.85 2 3 2 1 | 13 | 135.82/203.09 | 67.901 | 1.08 | schematic: CLK->Z 135.8 ps > target 134.5 ps at typ |
| 0.85 0.6 0.5 0.15 0.38 0.3 0.85 2 3 2 1 | 13 | 136.0/202.98 | 68.914 | 1.08 | schematic: CLK->Z 136.0 ps > target 134.5 ps at typ |
| 0.8 0.6 0.5 0.15 0.38 0.3 0.85 2 3 2 1 | 13 | 136.36/204.03 | 68.327 | 1.08 | schematic: CLK->Z 136.4 ps > target 134.5 ps at typ |
| 0.4 0.6 0.45 0.15 0.38 0.3 0.85 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.8 0.6 0.45 0.15 0.38 0.3 0.85 2 3 1 2 | 17 | 137.74/202.05 | 75.315 | 1.0799 | schematic: CLK->Z 137.7 ps > target 134.5 ps at typ |
| 0.4 0.6 0.5 0.15 0.38 0.3 0.85 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.85 0.6 0.5 0.15 0.38 0.3 0.85 2 3 1 2 | 17 | 138.73/203.33 | 76.706 | 1.0799 | schematic: CLK->Z 138.7 ps > target 134.5 ps at typ |
| 0.8 0.6 0.5 0.15 0.38 0.3 0.85 2 3 1 2 | 17 | 137.95/202.43 | 75.528 | 1.08 | schematic: CLK->Z 137.9 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.2 0.38 0.3 0.85 2 3 1 1 | 13 | 134.95/201.48 | 66.569 | 1.0799 | schematic: CLK->Z 135.0 ps > target 134.5 ps at typ |
| 0.85 0.6 0.5 0.2 0.38 0.3 0.85 2 3 1 1 | 13 | 134.93/201.05 | 67.39 | 1.0799 | schematic: CLK->Z 134.9 ps > target 134.5 ps at typ |
| 0.8 0.6 0.5 0.2 0.38 0.3 0.85 2 3 1 1 | 13 | 135.25/202.0 | 66.81 | 1.0799 | schematic: CLK->Z 135.2 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.43 0.3 0.85 2 3 1 1 | 13 | 133.12/198.42 | 65.91 | 1.0799 |  |
| 0.85 0.6 0.5 0.15 0.43 0.3 0.85 2 3 1 1 | 13 | 133.18/198.13 | 66.73 | 1.0799 |  |
| 0.8 0.6 0.5 0.15 0.43 0.3 0.85 2 3 1 1 | 13 | 133.42/198.95 | 66.151 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.9 2 3 1 1 | 13 | 131.45/195.75 | 66.277 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 131.27/195.51 | 66.281 | 1.0799 |  |
| 0.85 0.6 0.5 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 131.29/195.15 | 67.1 | 1.0799 |  |
| 0.8 0.6 0.5 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 131.56/196.03 | 66.521 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.33 0.35 0.85 2 3 1 1 | 13 | 134.71/200.83 | 66.413 | 1.0799 | schematic: CLK->Z 134.7 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 134.52/200.58 | 66.412 | 1.0799 | schematic: CLK->Z 134.5 ps > target 134.5 ps at typ |
| 0.85 0.6 0.5 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 134.53/200.2 | 67.231 | 1.0799 | schematic: CLK->Z 134.5 ps > target 134.5 ps at typ |
| 0.8 0.6 0.5 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 134.82/201.1 | 66.651 | 1.0799 | schematic: CLK->Z 134.8 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.55 3 3 1 1 | 14 | 138.61/207.43 | 67.307 | 1.0799 | schematic: CLK->Z 138.6 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.38 0.3 0.55 3 3 1 1 | 14 | 138.4/207.15 | 67.301 | 1.0799 | schematic: CLK->Z 138.4 ps > target 134.5 ps at typ |
| 0.85 0.6 0.5 0.15 0.38 0.3 0.55 3 3 1 1 | 14 | 138.33/206.64 | 68.118 | 1.0799 | schematic: CLK->Z 138.3 ps > target 134.5 ps at typ |
| 0.8 0.6 0.5 0.15 0.38 0.3 0.55 3 3 1 1 | 14 | 138.71/207.68 | 67.538 | 1.0799 | schematic: CLK->Z 138.7 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 3 3 1 1 | 14 | 126.72/188.45 | 70.882 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.38 0.3 0.85 3 3 1 1 | 14 | 126.49/188.12 | 70.892 | 1.0799 |  |
| 0.85 0.6 0.5 0.15 0.38 0.3 0.85 3 3 1 1 | 14 | 126.17/187.21 | 71.711 | 1.0799 |  |
| 0.8 0.6 0.5 0.15 0.38 0.3 0.85 3 3 1 1 | 14 | 126.79/188.66 | 71.133 | 1.0799 |  |
| 0.85 0.65 0.5 0.15 0.38 0.3 0.85 1 3 1 1 | 12 | 167.39/251.96 | 62.39 | 1.0799 | schematic: CLK->Z 167.4 ps > target 134.5 ps at typ |
| 0.85 0.65 0.5 0.15 0.38 0.35 0.85 1 3 1 1 | 12 | 168.25/253.3 | 62.669 | 1.0799 | schematic: CLK->Z 168.3 ps > target 134.5 ps at typ |
| 0.85 0.65 0.5 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.65 0.5 0.15 0.38 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.65 0.5 0.15 0.38 0.3 0.8 2 3 1 1 | 13 | 133.38/198.89 | 66.934 | 1.0799 |  |
| 0.8 0.65 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 131.26/195.9 | 66.508 | 1.0799 |  |
| 0.85 0.65 0.5 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 131.24/195.49 | 67.328 | 1.0799 |  |
| 0.85 0.65 0.45 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 130.81/194.8 | 67.092 | 1.0799 |  |
| 0.8 0.65 0.45 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 131.09/195.68 | 66.511 | 1.0799 |  |
| 0.85 0.65 0.5 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 131.09/195.3 | 67.332 | 1.0799 |  |
| 0.8 0.65 0.5 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 131.38/196.2 | 66.751 | 1.0799 |  |
| 0.9 0.65 0.5 0.15 0.38 0.3 0.85 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.65 0.55 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 131.37/195.78 | 67.569 | 1.0799 |  |
| 0.85 0.65 0.3 0.15 0.38 0.3 0.85 2 3 2 1 | 13 | 131.69/196.36 | 67.788 | 1.0799 |  |
| 0.85 0.65 0.5 0.15 0.38 0.3 0.85 2 3 2 1 | 13 | 133.76/199.96 | 69.551 | 1.08 |  |
| 0.4 0.65 0.5 0.15 0.38 0.3 0.85 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.85 0.65 0.5 0.15 0.38 0.3 0.85 2 3 1 2 | 17 | 135.94/199.24 | 77.323 | 1.0799 | schematic: CLK->Z 135.9 ps > target 134.5 ps at typ |
| 0.85 0.65 0.5 0.2 0.38 0.3 0.85 2 3 1 1 | 13 | 132.72/198.05 | 68.017 | 1.0799 |  |
| 0.85 0.65 0.5 0.15 0.43 0.3 0.85 2 3 1 1 | 13 | 131.04/195.24 | 67.363 | 1.0799 |  |
| 0.85 0.65 0.5 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 129.11/192.21 | 67.731 | 1.0799 |  |
| 0.85 0.65 0.5 0.15 0.38 0.35 0.75 2 3 1 1 | 13 | 137.38/205.17 | 67.072 | 1.0799 | schematic: CLK->Z 137.4 ps > target 134.5 ps at typ |
| 0.85 0.65 0.5 0.15 0.38 0.35 0.8 2 3 1 1 | 13 | 134.67/200.89 | 67.466 | 1.0799 | schematic: CLK->Z 134.7 ps > target 134.5 ps at typ |
| 0.85 0.65 0.5 0.15 0.28 0.35 0.85 2 3 1 1 | 13 | 132.79/197.85 | 67.905 | 1.0799 |  |
| 0.85 0.65 0.5 0.15 0.33 0.35 0.85 2 3 1 1 | 13 | 132.49/197.44 | 67.861 | 1.0799 |  |
| 0.65 0.65 0.3 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 133.32/200.54 | 64.565 | 1.0799 | schematic: data->Z 138.7 ps > target 134.5 ps at typ |
| 0.85 0.65 0.4 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 131.78/196.24 | 67.381 | 1.0799 | schematic: precharge 310.4 ps > target 304.82 ps at typ |
| 0.85 0.65 0.45 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 132.06/196.75 | 67.622 | 1.0799 |  |
| 0.65 0.65 0.5 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 134.72/203.03 | 65.541 | 1.0799 | schematic: CLK->Z 134.7 ps > target 134.5 ps at typ |
| 0.75 0.65 0.5 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 133.15/199.46 | 66.703 | 1.0799 | schematic: data->Z 136.2 ps > target 134.5 ps at typ |
| 0.85 0.65 0.5 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 132.34/197.24 | 67.862 | 1.0799 |  |
| 0.8 0.65 0.5 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 132.67/198.21 | 67.282 | 1.0799 | schematic: data->Z 134.7 ps > target 134.5 ps at typ |
| 0.95 0.65 0.5 0.15 0.38 0.35 0.85 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.9 0.65 0.5 0.15 0.38 0.35 0.85 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.65 0.55 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 132.61/197.72 | 68.1 | 1.0799 |  |
| 0.85 0.65 0.6 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 132.88/198.2 | 68.333 | 1.0799 |  |
| 0.85 0.65 0.3 0.15 0.38 0.35 0.85 2 3 2 1 | 13 | 132.93/198.3 | 68.318 | 1.0799 |  |
| 0.85 0.65 0.5 0.15 0.38 0.35 0.85 2 3 2 1 | 13 | 135.03/201.92 | 70.083 | 1.08 | schematic: CLK->Z 135.0 ps > target 134.5 ps at typ |
| 0.4 0.65 0.5 0.15 0.38 0.35 0.85 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.85 0.65 0.5 0.15 0.38 0.35 0.85 2 3 1 2 | 17 | 136.87/200.68 | 77.861 | 1.0799 | schematic: CLK->Z 136.9 ps > target 134.5 ps at typ |
| 0.85 0.65 0.5 0.2 0.38 0.35 0.85 2 3 1 1 | 13 | 133.99/200.02 | 68.548 | 1.0799 | schematic: data->Z 135.3 ps > target 134.5 ps at typ |
| 0.85 0.65 0.5 0.25 0.38 0.35 0.85 2 3 1 1 | 13 | 135.74/202.86 | 69.263 | 1.0799 | schematic: CLK->Z 135.7 ps > target 134.5 ps at typ |
| 0.85 0.65 0.5 0.15 0.43 0.35 0.85 2 3 1 1 | 13 | 132.28/197.17 | 67.892 | 1.0799 |  |
| 0.85 0.65 0.5 0.15 0.48 0.35 0.85 2 3 1 1 | 13 | 132.29/197.2 | 67.941 | 1.0799 |  |
| 0.85 0.65 0.5 0.15 0.38 0.35 0.9 2 3 1 1 | 13 | 130.35/194.12 | 68.26 | 1.0799 |  |
| 0.85 0.65 0.5 0.15 0.38 0.35 0.95 2 3 1 1 | 13 | 128.61/191.44 | 68.659 | 1.0799 |  |
| 0.85 0.65 0.5 0.15 0.38 0.4 0.85 2 3 1 1 | 13 | 133.58/199.17 | 68.389 | 1.0799 | schematic: data->Z 134.8 ps > target 134.5 ps at typ |
| 0.85 0.65 0.5 0.15 0.38 0.45 0.85 2 3 1 1 | 13 | 134.82/201.09 | 68.914 | 1.0799 | schematic: CLK->Z 134.8 ps > target 134.5 ps at typ |
| 0.85 0.65 0.5 0.15 0.38 0.3 0.55 3 3 1 1 | 14 | 136.11/203.62 | 68.751 | 1.0799 | schematic: CLK->Z 136.1 ps > target 134.5 ps at typ |
| 0.85 0.65 0.5 0.15 0.38 0.3 0.85 3 3 1 1 | 14 | 123.85/184.05 | 72.346 | 1.0799 |  |
| 0.85 0.65 0.5 0.15 0.38 0.35 0.85 3 3 1 1 | 14 | 125.49/186.58 | 73.122 | 1.0799 |  |
| 0.85 0.7 0.5 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 129.17/192.74 | 67.962 | 1.0799 |  |
| 0.85 0.7 0.5 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 130.41/194.67 | 68.493 | 1.0799 |  |
| 0.85 0.75 0.5 0.15 0.38 0.35 0.85 1 3 1 1 | 12 | 164.87/248.88 | 63.917 | 1.0799 | schematic: CLK->Z 164.9 ps > target 134.5 ps at typ |
| 0.85 0.75 0.5 0.15 0.38 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.5 0.15 0.38 0.35 0.65 2 3 1 1 | 13 | 140.78/211.52 | 67.55 | 1.0799 | schematic: CLK->Z 140.8 ps > target 134.5 ps at typ |
| 0.85 0.75 0.5 0.15 0.38 0.35 0.75 2 3 1 1 | 13 | 133.76/200.37 | 68.33 | 1.0799 | schematic: data->Z 137.0 ps > target 134.5 ps at typ |
| 0.85 0.75 0.5 0.15 0.18 0.35 0.85 2 3 1 1 | 13 | 130.75/195.15 | 69.577 | 1.0799 | schematic: data->Z 134.9 ps > target 134.5 ps at typ |
| 0.85 0.75 0.5 0.15 0.28 0.35 0.85 2 3 1 1 | 13 | 129.08/192.93 | 69.156 | 1.0799 |  |
| 0.85 0.75 0.3 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 127.55/190.39 | 68.171 | 1.0799 | schematic: precharge 384.4 ps > target 304.82 ps at typ |
| 0.85 0.75 0.4 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 128.12/191.42 | 68.638 | 1.0799 | schematic: precharge 314.4 ps > target 304.82 ps at typ |
| 0.65 0.75 0.5 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 131.36/198.62 | 66.797 | 1.0799 | schematic: data->Z 138.4 ps > target 134.5 ps at typ |
| 0.75 0.75 0.5 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 129.65/194.83 | 67.961 | 1.0799 | schematic: data->Z 134.8 ps > target 134.5 ps at typ |
| 0.85 0.75 0.5 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 128.68/192.39 | 69.122 | 1.0799 |  |
| 0.95 0.75 0.5 0.15 0.38 0.35 0.85 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.75 0.6 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 129.21/193.31 | 69.597 | 1.0799 |  |
| 0.85 0.75 0.7 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 129.72/194.22 | 70.057 | 1.0799 |  |
| 0.85 0.75 0.3 0.15 0.38 0.35 0.85 2 3 2 1 | 13 | 129.26/193.41 | 69.581 | 1.0799 |  |
| 0.85 0.75 0.5 0.15 0.38 0.35 0.85 2 3 2 1 | 13 | 131.26/196.9 | 71.357 | 1.08 |  |
| 0.4 0.75 0.5 0.15 0.38 0.35 0.85 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.85 0.75 0.5 0.15 0.38 0.35 0.85 2 3 1 2 | 17 | 132.16/193.98 | 79.116 | 1.0799 | schematic: data-input capacitance 3.83 fF > target 2.7647 fF at typ |
| 0.85 0.75 0.5 0.25 0.38 0.35 0.85 2 3 1 1 | 13 | 131.94/197.78 | 70.512 | 1.0799 | schematic: data->Z 135.7 ps > target 134.5 ps at typ |
| 0.85 0.75 0.5 0.35 0.38 0.35 0.85 2 3 1 1 | 13 | 135.42/203.4 | 71.956 | 1.0799 | schematic: CLK->Z 135.4 ps > target 134.5 ps at typ |
| 0.85 0.75 0.5 0.15 0.48 0.35 0.85 2 3 1 1 | 13 | 128.65/192.38 | 69.206 | 1.0799 |  |
| 0.85 0.75 0.5 0.15 0.58 0.35 0.85 2 3 1 1 | 14 | 128.8/192.62 | 69.345 | 1.0799 |  |
| 0.85 0.75 0.5 0.15 0.38 0.35 0.95 2 3 1 1 | 13 | 124.92/186.53 | 69.923 | 1.0799 |  |
| 0.85 0.75 0.5 0.15 0.38 0.35 1.05 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.5 0.15 0.38 0.45 0.85 2 3 1 1 | 13 | 131.09/196.14 | 70.178 | 1.0799 | schematic: data->Z 134.5 ps > target 134.5 ps at typ |
| 0.85 0.75 0.5 0.15 0.38 0.55 0.85 2 3 1 1 | 13 | 133.46/199.83 | 71.223 | 1.0799 | schematic: data->Z 137.0 ps > target 134.5 ps at typ |
| 0.85 0.75 0.5 0.15 0.38 0.3 0.55 3 3 1 1 | 14 | 132.37/198.65 | 70.014 | 1.0799 | schematic: data->Z 135.8 ps > target 134.5 ps at typ |
| 0.85 0.75 0.5 0.15 0.38 0.35 0.85 3 3 1 1 | 14 | 121.57/181.32 | 74.393 | 1.0799 |  |
| 0.85 0.85 0.5 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 125.72/188.55 | 70.381 | 1.0799 |  |
| 0.85 0.95 0.5 0.15 0.38 0.35 0.85 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.3 0.3 0.15 0.38 0.35 0.85 2 5 1 1 | 15 | 140.2/211.13 | 62.761 | 1.0799 | schematic: CLK->Z 140.2 ps > target 134.5 ps at typ |
| 0.65 0.3 0.5 0.15 0.38 0.35 0.85 2 5 1 1 | 15 | 141.68/213.78 | 63.728 | 1.0799 | schematic: CLK->Z 141.7 ps > target 134.5 ps at typ |
| 0.8 0.35 0.45 0.15 0.33 0.3 0.85 2 5 1 1 | 15 | 135.11/202.09 | 65.751 | 1.0799 | schematic: CLK->Z 135.1 ps > target 134.5 ps at typ |
| 0.8 0.35 0.45 0.15 0.38 0.3 0.85 2 5 1 1 | 15 | 134.93/201.84 | 65.751 | 1.0799 | schematic: CLK->Z 134.9 ps > target 134.5 ps at typ |
| 0.85 0.35 0.5 0.15 0.38 0.3 0.85 2 5 1 1 | 15 | 135.0/201.58 | 66.571 | 1.0799 | schematic: CLK->Z 135.0 ps > target 134.5 ps at typ |
| 0.8 0.35 0.5 0.15 0.38 0.3 0.85 2 5 1 1 | 15 | 135.23/202.37 | 65.99 | 1.0799 | schematic: CLK->Z 135.2 ps > target 134.5 ps at typ |
| 0.85 0.4 0.5 0.15 0.38 0.3 0.85 2 5 1 1 | 15 | 131.86/197.09 | 67.625 | 1.0799 |  |
| 0.85 0.4 0.5 0.15 0.38 0.35 0.85 2 5 1 1 | 15 | 133.1/199.05 | 68.155 | 1.0799 |  |
| 0.65 0.45 0.5 0.15 0.38 0.35 0.85 1 5 1 1 | 14 | 167.19/254.49 | 61.642 | 1.0799 | schematic: CLK->Z 167.2 ps > target 134.5 ps at typ |
| 0.85 0.45 0.5 0.15 0.38 0.35 0.85 1 5 1 1 | 14 | 166.51/251.62 | 64.006 | 1.0799 | schematic: CLK->Z 166.5 ps > target 134.5 ps at typ |
| 0.65 0.45 0.5 0.15 0.38 0.7 1.2 1 5 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.45 0.5 0.15 0.38 0.7 1.2 1 5 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.5 0.15 0.38 0.35 0.65 2 5 1 1 | 15 | 144.55/219.58 | 65.296 | 1.0799 | schematic: CLK->Z 144.6 ps > target 134.5 ps at typ |
| 0.85 0.45 0.5 0.15 0.38 0.35 0.65 2 5 1 1 | 15 | 142.45/214.34 | 67.636 | 1.0799 | schematic: CLK->Z 142.4 ps > target 134.5 ps at typ |
| 0.65 0.45 0.5 0.15 0.18 0.35 0.85 2 5 1 1 | 15 | 136.12/205.74 | 67.325 | 1.0799 | schematic: CLK->Z 136.1 ps > target 134.5 ps at typ |
| 0.85 0.45 0.5 0.15 0.18 0.35 0.85 2 5 1 1 | 15 | 132.47/198.07 | 69.668 | 1.0799 | schematic: data->Z 135.3 ps > target 134.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 2 5 1 1 | 15 | 131.66/198.95 | 65.899 | 1.0799 | schematic: data->Z 137.7 ps > target 134.5 ps at typ |
| 0.85 0.45 0.3 0.15 0.38 0.35 0.85 2 5 1 1 | 15 | 129.25/193.21 | 68.258 | 1.0799 | schematic: precharge 385.1 ps > target 304.82 ps at typ |
| 0.45 0.45 0.5 0.15 0.38 0.35 0.85 2 5 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.5 0.15 0.38 0.35 0.85 2 5 1 1 | 15 | 133.01/201.41 | 66.879 | 1.0799 | schematic: data->Z 138.6 ps > target 134.5 ps at typ |
| 0.85 0.45 0.5 0.15 0.38 0.35 0.85 2 5 1 1 | 15 | 130.38/195.25 | 69.208 | 1.0799 |  |
| 0.65 0.45 0.7 0.15 0.38 0.35 0.85 2 5 1 1 | 15 | 134.31/203.67 | 67.803 | 1.0799 | schematic: data->Z 139.6 ps > target 134.5 ps at typ |
| 0.85 0.45 0.7 0.15 0.38 0.35 0.85 2 5 1 1 | 15 | 131.42/197.09 | 70.141 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 2 5 2 1 | 15 | 133.74/202.69 | 67.333 | 1.0799 | schematic: data->Z 139.2 ps > target 134.5 ps at typ |
| 0.85 0.45 0.3 0.15 0.38 0.35 0.85 2 5 2 1 | 15 | 130.96/196.28 | 69.666 | 1.0799 |  |
| 0.65 0.45 0.5 0.15 0.38 0.35 0.85 2 5 2 1 | 15 | 136.24/207.05 | 69.086 | 1.08 | schematic: CLK->Z 136.2 ps > target 134.5 ps at typ |
| 0.85 0.45 0.5 0.15 0.38 0.35 0.85 2 5 2 1 | 15 | 132.96/199.8 | 71.44 | 1.08 |  |
| 0.35 0.45 0.5 0.15 0.38 0.35 0.85 2 5 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.4 0.45 0.5 0.15 0.38 0.35 0.85 2 5 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.5 0.15 0.38 0.35 0.85 2 5 1 2 | 20 | 132.01/195.83 | 74.532 | 1.0799 | schematic: data-input capacitance 2.93 fF > target 2.7647 fF at typ |
| 0.85 0.45 0.5 0.15 0.38 0.35 0.85 2 5 1 2 | 20 | 133.99/197.23 | 79.213 | 1.0799 | schematic: data-input capacitance 3.83 fF > target 2.7647 fF at typ |
| 0.65 0.45 0.5 0.35 0.38 0.35 0.85 2 5 1 1 | 15 | 141.34/215.39 | 69.71 | 1.0799 | schematic: CLK->Z 141.3 ps > target 134.5 ps at typ |
| 0.85 0.45 0.5 0.35 0.38 0.35 0.85 2 5 1 1 | 15 | 137.17/206.39 | 72.046 | 1.0799 | schematic: CLK->Z 137.2 ps > target 134.5 ps at typ |
| 0.65 0.45 0.5 0.15 0.58 0.35 0.85 2 5 1 1 | 16 | 132.94/201.34 | 67.105 | 1.0799 | schematic: data->Z 138.4 ps > target 134.5 ps at typ |
| 0.85 0.45 0.5 0.15 0.58 0.35 0.85 2 5 1 1 | 16 | 130.5/195.46 | 69.428 | 1.0799 |  |
| 0.65 0.45 0.5 0.15 0.38 0.35 1.05 2 5 1 1 | 15 | 126.98/192.12 | 68.488 | 1.0799 |  |
| 0.85 0.45 0.5 0.15 0.38 0.35 1.05 2 5 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.5 0.15 0.38 0.55 0.85 2 5 1 1 | 15 | 138.72/210.35 | 68.978 | 1.0799 | schematic: CLK->Z 138.7 ps > target 134.5 ps at typ |
| 0.85 0.45 0.5 0.15 0.38 0.55 0.85 2 5 1 1 | 15 | 135.19/202.74 | 71.309 | 1.0799 | schematic: CLK->Z 135.2 ps > target 134.5 ps at typ |
| 0.65 0.45 0.5 0.15 0.38 0.3 0.55 3 5 1 1 | 16 | 137.14/208.38 | 67.769 | 1.0799 | schematic: CLK->Z 137.1 ps > target 134.5 ps at typ |
| 0.85 0.45 0.5 0.15 0.38 0.3 0.55 3 5 1 1 | 16 | 134.08/201.54 | 70.099 | 1.0799 | schematic: data->Z 136.1 ps > target 134.5 ps at typ |
| 0.65 0.45 0.5 0.15 0.38 0.35 0.85 3 5 1 1 | 16 | 127.89/193.68 | 72.155 | 1.0799 |  |
| 0.85 0.45 0.5 0.15 0.38 0.35 0.85 3 5 1 1 | 16 | 123.31/184.3 | 74.476 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 2 5 1 1 | 15 | 123.26/185.92 | 70.969 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.38 0.3 0.85 2 5 1 1 | 15 | 123.14/185.77 | 70.983 | 1.0799 |  |
| 0.85 0.6 0.5 0.15 0.38 0.3 0.85 2 5 1 1 | 15 | 122.92/185.07 | 71.814 | 1.0799 |  |
| 0.8 0.6 0.5 0.15 0.38 0.3 0.85 2 5 1 1 | 15 | 123.42/186.25 | 71.229 | 1.0799 |  |
| 0.85 0.65 0.5 0.15 0.38 0.3 0.85 2 5 1 1 | 15 | 121.35/183.0 | 72.855 | 1.0799 |  |
| 0.65 0.65 0.5 0.15 0.38 0.35 0.85 2 5 1 1 | 15 | 125.87/191.95 | 71.041 | 1.0799 | schematic: data->Z 136.1 ps > target 134.5 ps at typ |
| 0.85 0.65 0.5 0.15 0.38 0.35 0.85 2 5 1 1 | 15 | 122.5/184.83 | 73.392 | 1.0799 |  |
| 0.85 0.75 0.5 0.15 0.38 0.35 0.85 2 5 1 1 | 15 | 119.8/181.36 | 75.466 | 1.0798 |  |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 1 1 1 | 11 | 179.34/267.26 | 57.753 | 1.08 | schematic: CLK->Z 179.3 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 3 1 1 1 | 12 | 175.28/261.79 | 62.338 | 1.08 | schematic: CLK->Z 175.3 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 3 1 1 1 | 12 | 169.94/253.15 | 62.529 | 1.08 | schematic: CLK->Z 169.9 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.3 0.75 3 1 1 1 | 12 | 168.86/251.48 | 62.592 | 1.08 | schematic: CLK->Z 168.9 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.75 3 1 1 1 | 13 | 168.72/251.28 | 62.647 | 1.08 | schematic: CLK->Z 168.7 ps > target 134.49 ps at typ |
| 0.65 0.95 0.35 0.15 0.38 0.3 0.75 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.35 0.15 0.38 0.3 0.75 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.35 0.15 0.53 0.3 0.75 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.35 0.15 0.58 0.3 0.75 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 153.95/230.29 | 59.762 | 1.08 | schematic: CLK->Z 154.0 ps > target 134.49 ps at typ |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 147.37/220.52 | 64.379 | 1.08 | schematic: CLK->Z 147.4 ps > target 134.49 ps at typ |
| 0.65 0.4 0.35 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 143.04/213.89 | 64.977 | 1.0799 | schematic: CLK->Z 143.0 ps > target 134.49 ps at typ |
| 0.65 0.4 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 142.53/213.13 | 65.168 | 1.0799 | schematic: CLK->Z 142.5 ps > target 134.49 ps at typ |
| 0.65 0.5 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 135.81/203.34 | 66.417 | 1.0799 | schematic: CLK->Z 135.8 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 1 3 1 1 | 12 | 181.78/275.19 | 57.767 | 1.0799 | schematic: CLK->Z 181.8 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.55 2 3 1 1 | 13 | 157.19/237.53 | 60.701 | 1.0799 | schematic: CLK->Z 157.2 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.18 0.3 0.75 2 3 1 1 | 13 | 144.61/216.7 | 62.791 | 1.0799 | schematic: CLK->Z 144.6 ps > target 134.49 ps at typ |
| 0.45 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 141.07/211.8 | 62.239 | 1.0799 | schematic: CLK->Z 141.1 ps > target 134.49 ps at typ |
| 0.85 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 139.75/207.74 | 64.562 | 1.0799 | schematic: CLK->Z 139.7 ps > target 134.49 ps at typ |
| 0.65 0.55 0.55 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 142.48/214.31 | 63.185 | 1.0799 | schematic: CLK->Z 142.5 ps > target 134.49 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 2 3 2 1 | 13 | 142.9/215.06 | 63.398 | 1.08 | schematic: CLK->Z 142.9 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 3 2 1 | 13 | 143.58/216.25 | 63.838 | 1.08 | schematic: CLK->Z 143.6 ps > target 134.49 ps at typ |
| 0.35 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 2 | 17 | 143.32/211.56 | 69.95 | 1.0799 | schematic: CLK->Z 143.3 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.35 0.38 0.3 0.75 2 3 1 1 | 13 | 150.41/227.43 | 65.176 | 1.0799 | schematic: CLK->Z 150.4 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.58 0.3 0.75 2 3 1 1 | 14 | 140.97/211.69 | 62.436 | 1.0799 | schematic: CLK->Z 141.0 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 133.05/199.33 | 63.823 | 1.0799 | schematic: data->Z 135.9 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.45 1.1 2 3 1 1 | 13 | 133.86/200.72 | 66.602 | 1.0799 | schematic: data->Z 136.7 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.5 0.75 2 3 1 1 | 13 | 147.32/221.59 | 64.354 | 1.0799 | schematic: CLK->Z 147.3 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.5 3 3 1 1 | 14 | 146.0/220.27 | 63.863 | 1.0799 | schematic: CLK->Z 146.0 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.55 3 3 1 1 | 14 | 142.2/214.08 | 64.449 | 1.0799 | schematic: CLK->Z 142.2 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.18 0.3 0.75 3 3 1 1 | 14 | 137.19/205.49 | 67.29 | 1.0799 | schematic: CLK->Z 137.2 ps > target 134.49 ps at typ |
| 0.45 0.55 0.35 0.15 0.38 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 133.45/200.1 | 66.835 | 1.0799 | schematic: data->Z 136.3 ps > target 134.49 ps at typ |
| 0.85 0.55 0.35 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 130.42/193.19 | 69.176 | 1.0799 | schematic: precharge 338.4 ps > target 307.77 ps at typ |
| 0.65 0.55 0.55 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 134.89/202.64 | 67.804 | 1.0799 | schematic: CLK->Z 134.9 ps > target 134.49 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 3 3 2 1 | 14 | 135.3/203.38 | 68.027 | 1.08 | schematic: CLK->Z 135.3 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 3 3 2 1 | 14 | 135.97/204.58 | 68.487 | 1.08 | schematic: CLK->Z 136.0 ps > target 134.49 ps at typ |
| 0.35 0.55 0.35 0.15 0.38 0.3 0.75 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 3 3 1 2 | 18 | 132.28/194.3 | 74.663 | 1.0799 | schematic: data-input capacitance 2.93 fF > target 2.7618 fF at typ |
| 0.65 0.55 0.35 0.35 0.38 0.3 0.75 3 3 1 1 | 14 | 141.81/214.45 | 69.616 | 1.0799 | schematic: CLK->Z 141.8 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.53 0.3 0.75 3 3 1 1 | 15 | 133.1/199.59 | 66.98 | 1.0799 | schematic: data->Z 135.9 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 133.1/199.6 | 67.052 | 1.0799 | schematic: data->Z 135.9 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.95 3 3 1 1 | 14 | 130.06/194.94 | 69.264 | 1.0799 | schematic: precharge 324.4 ps > target 307.77 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.5 0.75 3 3 1 1 | 14 | 141.69/213.03 | 69.953 | 1.0799 | schematic: CLK->Z 141.7 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.55 4 3 1 1 | 15 | 138.3/208.07 | 68.23 | 1.0799 | schematic: CLK->Z 138.3 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 4 3 1 1 | 15 | 133.6/200.64 | 71.479 | 1.0799 | schematic: data->Z 136.5 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 138.86/208.82 | 62.863 | 1.0799 | schematic: CLK->Z 138.9 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.3 0.75 2 3 1 1 | 13 | 138.72/208.65 | 62.995 | 1.0799 | schematic: CLK->Z 138.7 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.75 2 3 1 1 | 14 | 138.79/208.76 | 63.066 | 1.0799 | schematic: CLK->Z 138.8 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.45 1.1 2 3 1 1 | 13 | 131.49/197.47 | 67.231 | 1.0799 | schematic: data->Z 135.7 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.45 1.1 2 3 1 1 | 13 | 131.18/197.03 | 67.381 | 1.0799 | schematic: data->Z 135.3 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.45 1.1 2 3 1 1 | 14 | 131.2/197.05 | 67.455 | 1.0799 | schematic: data->Z 135.3 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.55 3 3 1 1 | 14 | 139.89/210.94 | 65.076 | 1.0799 | schematic: CLK->Z 139.9 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.55 3 3 1 1 | 15 | 139.68/210.66 | 65.272 | 1.0799 | schematic: CLK->Z 139.7 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.65 3 3 1 1 | 15 | 134.23/201.88 | 66.475 | 1.0799 | schematic: data->Z 138.2 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.3 0.7 3 3 1 1 | 15 | 132.28/198.78 | 67.008 | 1.0799 | schematic: data->Z 136.4 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.7 3 3 1 1 | 15 | 132.3/198.81 | 67.081 | 1.0799 | schematic: data->Z 136.3 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.18 0.3 0.75 3 3 1 1 | 14 | 134.65/201.98 | 67.897 | 1.0799 | schematic: CLK->Z 134.6 ps > target 134.49 ps at typ |
| 0.45 0.6 0.35 0.15 0.38 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 131.08/196.84 | 67.464 | 1.0799 | schematic: data->Z 135.3 ps > target 134.49 ps at typ |
| 0.85 0.6 0.35 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 127.82/189.62 | 69.806 | 1.0799 | schematic: precharge 340.7 ps > target 307.77 ps at typ |
| 0.65 0.6 0.55 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 132.47/199.34 | 68.435 | 1.0799 | schematic: data->Z 136.2 ps > target 134.49 ps at typ |
| 0.65 0.6 0.3 0.15 0.38 0.3 0.75 3 3 2 1 | 14 | 132.86/200.07 | 68.658 | 1.0799 | schematic: data->Z 136.5 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 3 3 2 1 | 14 | 133.53/201.23 | 69.119 | 1.08 | schematic: data->Z 137.0 ps > target 134.49 ps at typ |
| 0.35 0.6 0.35 0.15 0.38 0.3 0.75 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 3 3 1 2 | 18 | 129.3/189.97 | 75.274 | 1.0799 | schematic: data-input capacitance 2.93 fF > target 2.7618 fF at typ |
| 0.65 0.6 0.35 0.35 0.38 0.3 0.75 3 3 1 1 | 14 | 139.21/210.78 | 70.227 | 1.0799 | schematic: CLK->Z 139.2 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.48 0.3 0.75 3 3 1 1 | 14 | 130.8/196.43 | 67.549 | 1.0799 | schematic: data->Z 134.9 ps > target 134.49 ps at typ |
| 0.65 0.6 0.3 0.15 0.53 0.3 0.75 3 3 1 1 | 15 | 130.39/195.69 | 67.387 | 1.0799 | schematic: data->Z 134.6 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.3 0.75 3 3 1 1 | 15 | 130.76/196.37 | 67.614 | 1.0799 | schematic: data->Z 134.9 ps > target 134.49 ps at typ |
| 0.6 0.6 0.35 0.15 0.53 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.7 0.6 0.35 0.15 0.53 0.3 0.75 3 3 1 1 | 15 | 129.65/194.02 | 68.195 | 1.0799 | schematic: precharge 316.4 ps > target 307.77 ps at typ |
| 0.65 0.6 0.4 0.15 0.53 0.3 0.75 3 3 1 1 | 15 | 131.12/197.03 | 67.857 | 1.0799 | schematic: data->Z 135.1 ps > target 134.49 ps at typ |
| 0.65 0.6 0.3 0.15 0.53 0.3 0.75 3 3 2 1 | 15 | 132.55/199.62 | 68.812 | 1.0799 | schematic: data->Z 136.1 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.3 0.75 3 3 2 1 | 15 | 133.21/200.8 | 69.273 | 1.08 | schematic: data->Z 136.6 ps > target 134.49 ps at typ |
| 0.35 0.6 0.35 0.15 0.53 0.3 0.75 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.6 0.35 0.15 0.53 0.3 0.75 3 3 1 2 | 19 | 129.27/189.94 | 75.404 | 1.0799 | schematic: data-input capacitance 2.93 fF > target 2.7618 fF at typ |
| 0.65 0.6 0.35 0.2 0.53 0.3 0.75 3 3 1 1 | 15 | 132.72/199.7 | 68.386 | 1.0799 | schematic: data->Z 136.9 ps > target 134.49 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 130.4/195.7 | 67.461 | 1.0799 | schematic: data->Z 134.6 ps > target 134.49 ps at typ |
| 0.45 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.55 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 130.77/196.39 | 67.688 | 1.0799 | schematic: data->Z 134.8 ps > target 134.49 ps at typ |
| 0.6 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 128.83/192.18 | 68.852 | 1.0799 | schematic: precharge 324.5 ps > target 307.77 ps at typ |
| 0.7 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 129.67/194.05 | 68.268 | 1.0799 | schematic: precharge 316.5 ps > target 307.77 ps at typ |
| 0.85 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 127.72/189.49 | 70.024 | 1.0799 | schematic: precharge 341.1 ps > target 307.77 ps at typ |
| 0.65 0.6 0.4 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 131.13/197.05 | 67.932 | 1.0799 | schematic: data->Z 135.1 ps > target 134.49 ps at typ |
| 0.65 0.6 0.45 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 131.49/197.68 | 68.178 | 1.0799 | schematic: data->Z 135.3 ps > target 134.49 ps at typ |
| 0.65 0.6 0.55 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 132.17/198.92 | 68.663 | 1.0799 | schematic: data->Z 135.8 ps > target 134.49 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.75 3 3 2 1 | 15 | 132.56/199.65 | 68.886 | 1.0799 | schematic: data->Z 136.1 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.75 3 3 2 1 | 15 | 133.22/200.82 | 69.348 | 1.08 | schematic: data->Z 136.6 ps > target 134.49 ps at typ |
| 0.35 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 2 | 19 | 129.33/190.02 | 75.473 | 1.0799 | schematic: data-input capacitance 2.93 fF > target 2.7618 fF at typ |
| 0.65 0.6 0.35 0.2 0.58 0.3 0.75 3 3 1 1 | 15 | 132.76/199.74 | 68.497 | 1.0799 | schematic: data->Z 136.9 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.25 0.58 0.3 0.75 3 3 1 1 | 15 | 134.82/203.09 | 69.309 | 1.0799 | schematic: CLK->Z 134.8 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.35 0.58 0.3 0.75 3 3 1 1 | 15 | 138.98/209.92 | 70.941 | 1.0799 | schematic: CLK->Z 139.0 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.63 0.3 0.75 3 3 1 1 | 15 | 130.81/196.46 | 67.769 | 1.0799 | schematic: data->Z 134.9 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.3 0.8 3 3 1 1 | 15 | 129.54/194.48 | 68.222 | 1.0799 | schematic: precharge 313.2 ps > target 307.77 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.8 3 3 1 1 | 15 | 129.55/194.49 | 68.296 | 1.0799 | schematic: precharge 313.3 ps > target 307.77 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.85 3 3 1 1 | 15 | 128.57/193.0 | 68.906 | 1.0799 | schematic: precharge 317.9 ps > target 307.77 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.95 3 3 1 1 | 14 | 127.61/191.58 | 69.894 | 1.0799 | schematic: precharge 326.7 ps > target 307.77 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.95 3 3 1 1 | 15 | 127.23/191.0 | 70.132 | 1.0799 | schematic: precharge 327.1 ps > target 307.77 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.35 0.75 3 3 1 1 | 15 | 132.77/199.53 | 68.393 | 1.0799 | schematic: data->Z 136.9 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.35 0.75 3 3 1 1 | 15 | 132.77/199.54 | 68.466 | 1.0799 | schematic: data->Z 136.9 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.4 0.75 3 3 1 1 | 15 | 134.78/202.65 | 69.24 | 1.0799 | schematic: CLK->Z 134.8 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.5 0.75 3 3 1 1 | 14 | 139.17/209.53 | 70.588 | 1.0799 | schematic: CLK->Z 139.2 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.5 0.75 3 3 1 1 | 15 | 138.72/208.85 | 70.786 | 1.0799 | schematic: CLK->Z 138.7 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.55 4 3 1 1 | 15 | 135.86/204.7 | 68.861 | 1.0799 | schematic: CLK->Z 135.9 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.3 0.55 4 3 1 1 | 16 | 135.48/204.13 | 68.998 | 1.0799 | schematic: CLK->Z 135.5 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.55 4 3 1 1 | 16 | 135.48/204.12 | 69.069 | 1.0799 | schematic: CLK->Z 135.5 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 4 3 1 1 | 15 | 131.08/197.13 | 72.111 | 1.0799 | schematic: data->Z 135.3 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.3 0.75 4 3 1 1 | 16 | 130.65/196.45 | 72.264 | 1.0799 | schematic: data->Z 134.8 ps > target 134.49 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.75 4 3 1 1 | 16 | 130.62/196.41 | 72.338 | 1.0799 | schematic: data->Z 134.8 ps > target 134.49 ps at typ |
| 0.65 0.65 0.35 0.15 0.53 0.3 0.75 3 3 1 1 | 14 | 128.69/193.59 | 68.248 | 1.0799 | schematic: precharge 310.8 ps > target 307.77 ps at typ |
| 0.65 0.65 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 128.7/193.61 | 68.323 | 1.0799 | schematic: precharge 310.9 ps > target 307.77 ps at typ |
| 0.65 0.7 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 126.88/191.19 | 68.957 | 1.0799 | schematic: precharge 313.1 ps > target 307.77 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 133.64/201.98 | 64.734 | 1.0799 | schematic: data->Z 140.9 ps > target 134.49 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 125.49/189.4 | 69.352 | 1.0799 | schematic: precharge 314.8 ps > target 307.77 ps at typ |
| 0.65 0.8 0.35 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 124.0/187.47 | 69.981 | 1.0799 | schematic: precharge 317.0 ps > target 307.77 ps at typ |
| 0.65 0.8 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 123.79/187.15 | 70.224 | 1.0799 | schematic: precharge 317.4 ps > target 307.77 ps at typ |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.75 2 5 1 1 | 15 | 140.51/211.98 | 62.734 | 1.0799 | schematic: CLK->Z 140.5 ps > target 134.49 ps at typ |
| 0.65 0.35 0.35 0.15 0.38 0.45 1.1 2 5 1 1 | 15 | 133.2/200.81 | 67.1 | 1.0799 | schematic: data->Z 136.2 ps > target 134.49 ps at typ |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.55 3 5 1 1 | 16 | 141.59/214.2 | 64.946 | 1.0799 | schematic: CLK->Z 141.6 ps > target 134.49 ps at typ |
| 0.65 0.35 0.35 0.15 0.18 0.3 0.75 3 5 1 1 | 16 | 136.46/205.48 | 67.777 | 1.0799 | schematic: CLK->Z 136.5 ps > target 134.49 ps at typ |
| 0.45 0.35 0.35 0.15 0.38 0.3 0.75 3 5 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.75 3 5 1 1 | 16 | 132.8/200.19 | 67.333 | 1.0799 | schematic: data->Z 135.8 ps > target 134.49 ps at typ |
| 0.85 0.35 0.35 0.15 0.38 0.3 0.75 3 5 1 1 | 16 | 129.64/193.11 | 69.677 | 1.0799 | schematic: precharge 340.5 ps > target 307.77 ps at typ |
| 0.65 0.35 0.55 0.15 0.38 0.3 0.75 3 5 1 1 | 16 | 134.22/202.71 | 68.302 | 1.0799 | schematic: data->Z 136.7 ps > target 134.49 ps at typ |
| 0.65 0.35 0.3 0.15 0.38 0.3 0.75 3 5 2 1 | 16 | 134.62/203.45 | 68.526 | 1.0799 | schematic: CLK->Z 134.6 ps > target 134.49 ps at typ |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.75 3 5 2 1 | 16 | 135.29/204.64 | 68.986 | 1.08 | schematic: CLK->Z 135.3 ps > target 134.49 ps at typ |
| 0.35 0.35 0.35 0.15 0.38 0.3 0.75 3 5 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.75 3 5 1 2 | 21 | 131.27/193.91 | 75.156 | 1.0799 | schematic: data-input capacitance 2.93 fF > target 2.7618 fF at typ |
| 0.65 0.35 0.35 0.35 0.38 0.3 0.75 3 5 1 1 | 16 | 141.05/214.39 | 70.105 | 1.0799 | schematic: CLK->Z 141.0 ps > target 134.49 ps at typ |
| 0.65 0.35 0.35 0.15 0.53 0.3 0.75 3 5 1 1 | 17 | 132.47/199.69 | 67.48 | 1.0799 | schematic: data->Z 135.3 ps > target 134.49 ps at typ |
| 0.65 0.35 0.35 0.15 0.58 0.3 0.75 3 5 1 1 | 17 | 132.47/199.7 | 67.553 | 1.0799 | schematic: data->Z 135.3 ps > target 134.49 ps at typ |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.95 3 5 1 1 | 16 | 129.37/194.99 | 69.763 | 1.0799 | schematic: precharge 326.5 ps > target 307.77 ps at typ |
| 0.65 0.35 0.35 0.15 0.38 0.5 0.75 3 5 1 1 | 16 | 140.96/213.03 | 70.454 | 1.0799 | schematic: CLK->Z 141.0 ps > target 134.49 ps at typ |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.55 4 5 1 1 | 17 | 137.61/208.12 | 68.729 | 1.0799 | schematic: CLK->Z 137.6 ps > target 134.49 ps at typ |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.75 4 5 1 1 | 17 | 132.86/200.65 | 71.979 | 1.0799 | schematic: data->Z 135.8 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 5 1 1 | 15 | 131.36/199.49 | 66.892 | 1.0798 | schematic: data->Z 139.7 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 3 5 1 1 | 16 | 122.95/186.58 | 71.528 | 1.0798 | schematic: precharge 322.6 ps > target 307.77 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 3 5 1 1 | 16 | 121.25/184.32 | 72.571 | 1.0798 | schematic: precharge 326.1 ps > target 307.77 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.3 0.75 3 5 1 1 | 17 | 121.06/184.01 | 72.746 | 1.0798 | schematic: precharge 326.4 ps > target 307.77 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.75 3 5 1 1 | 17 | 121.09/184.05 | 72.825 | 1.0798 | schematic: precharge 326.5 ps > target 307.77 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.3 0.75 3 1 1 1 | 12 | 168.86/251.48 | 62.592 | 1.08 | schematic: CLK->Z 168.9 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.75 3 1 1 1 | 13 | 168.72/251.28 | 62.647 | 1.08 | schematic: CLK->Z 168.7 ps > target 132.61 ps at typ |
| 0.65 0.95 0.35 0.15 0.53 0.3 0.75 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.35 0.15 0.58 0.3 0.75 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.4 0.35 0.15 0.53 0.3 0.75 3 3 1 1 | 15 | 142.56/213.16 | 65.1 | 1.0799 | schematic: CLK->Z 142.6 ps > target 132.61 ps at typ |
| 0.65 0.5 0.35 0.15 0.53 0.3 0.75 3 3 1 1 | 15 | 135.81/203.35 | 66.346 | 1.0799 | schematic: CLK->Z 135.8 ps > target 132.61 ps at typ |
| 0.65 0.55 0.35 0.15 0.53 0.3 0.75 3 3 1 1 | 15 | 133.1/199.59 | 66.98 | 1.0799 | schematic: CLK->Z 133.1 ps > target 132.61 ps at typ |
| 0.65 0.55 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 133.1/199.6 | 67.052 | 1.0799 | schematic: CLK->Z 133.1 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.3 0.75 2 3 1 1 | 13 | 138.72/208.65 | 62.995 | 1.0799 | schematic: CLK->Z 138.7 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.75 2 3 1 1 | 14 | 138.79/208.76 | 63.066 | 1.0799 | schematic: CLK->Z 138.8 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.45 1.1 2 3 1 1 | 13 | 131.18/197.03 | 67.381 | 1.0799 | schematic: data->Z 135.3 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.45 1.1 2 3 1 1 | 14 | 131.2/197.05 | 67.455 | 1.0799 | schematic: data->Z 135.3 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.3 0.55 3 3 1 1 | 15 | 139.65/210.59 | 65.203 | 1.0799 | schematic: CLK->Z 139.6 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.3 0.65 3 3 1 1 | 15 | 134.21/201.84 | 66.403 | 1.0799 | schematic: CLK->Z 134.2 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.3 0.7 3 3 1 1 | 15 | 132.28/198.78 | 67.008 | 1.0799 | schematic: data->Z 136.4 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.7 3 3 1 1 | 15 | 132.3/198.81 | 67.081 | 1.0799 | schematic: data->Z 136.3 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.33 0.3 0.75 3 3 1 1 | 14 | 131.39/197.31 | 67.457 | 1.0799 | schematic: data->Z 135.7 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.43 0.3 0.75 3 3 1 1 | 14 | 130.9/196.57 | 67.498 | 1.0799 | schematic: data->Z 135.0 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.48 0.3 0.75 3 3 1 1 | 14 | 130.8/196.43 | 67.549 | 1.0799 | schematic: data->Z 134.9 ps > target 132.61 ps at typ |
| 0.65 0.6 0.3 0.15 0.53 0.3 0.75 3 3 1 1 | 15 | 130.39/195.69 | 67.387 | 1.0799 | schematic: data->Z 134.6 ps > target 132.61 ps at typ |
| 0.45 0.6 0.35 0.15 0.53 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.55 0.6 0.35 0.15 0.53 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.6 0.35 0.15 0.53 0.3 0.75 3 3 1 1 | 15 | 130.76/196.37 | 67.614 | 1.0799 | schematic: data->Z 134.9 ps > target 132.61 ps at typ |
| 0.6 0.6 0.35 0.15 0.53 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.6 0.35 0.15 0.53 0.3 0.75 3 3 1 1 | 15 | 128.8/192.13 | 68.778 | 1.0799 | schematic: precharge 324.4 ps > target 304.73 ps at typ |
| 0.7 0.6 0.35 0.15 0.53 0.3 0.75 3 3 1 1 | 15 | 129.65/194.02 | 68.195 | 1.0799 | schematic: data->Z 132.7 ps > target 132.61 ps at typ |
| 0.85 0.6 0.35 0.15 0.53 0.3 0.75 3 3 1 1 | 15 | 127.68/189.43 | 69.951 | 1.0799 | schematic: precharge 341.0 ps > target 304.73 ps at typ |
| 0.65 0.6 0.4 0.15 0.53 0.3 0.75 3 3 1 1 | 15 | 131.12/197.03 | 67.857 | 1.0799 | schematic: data->Z 135.1 ps > target 132.61 ps at typ |
| 0.65 0.6 0.45 0.15 0.53 0.3 0.75 3 3 1 1 | 15 | 131.48/197.67 | 68.104 | 1.0799 | schematic: data->Z 135.3 ps > target 132.61 ps at typ |
| 0.65 0.6 0.55 0.15 0.53 0.3 0.75 3 3 1 1 | 15 | 132.16/198.9 | 68.588 | 1.0799 | schematic: data->Z 135.8 ps > target 132.61 ps at typ |
| 0.65 0.6 0.3 0.15 0.53 0.3 0.75 3 3 2 1 | 15 | 132.55/199.62 | 68.812 | 1.0799 | schematic: data->Z 136.1 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.3 0.75 3 3 2 1 | 15 | 133.21/200.8 | 69.273 | 1.08 | schematic: CLK->Z 133.2 ps > target 132.61 ps at typ |
| 0.35 0.6 0.35 0.15 0.53 0.3 0.75 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.6 0.35 0.15 0.53 0.3 0.75 3 3 1 2 | 19 | 129.27/189.94 | 75.404 | 1.0799 | schematic: data-input capacitance 2.93 fF > target 2.7618 fF at typ |
| 0.65 0.6 0.35 0.2 0.53 0.3 0.75 3 3 1 1 | 15 | 132.72/199.7 | 68.386 | 1.0799 | schematic: CLK->Z 132.7 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.25 0.53 0.3 0.75 3 3 1 1 | 15 | 134.74/203.03 | 69.165 | 1.0799 | schematic: CLK->Z 134.7 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.35 0.53 0.3 0.75 3 3 1 1 | 14 | 138.88/209.85 | 70.732 | 1.0799 | schematic: CLK->Z 138.9 ps > target 132.61 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 130.4/195.7 | 67.461 | 1.0799 | schematic: data->Z 134.6 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 130.77/196.39 | 67.688 | 1.0799 | schematic: data->Z 134.8 ps > target 132.61 ps at typ |
| 0.6 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.7 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 129.67/194.05 | 68.268 | 1.0799 | schematic: data->Z 132.7 ps > target 132.61 ps at typ |
| 0.65 0.6 0.4 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 131.13/197.05 | 67.932 | 1.0799 | schematic: data->Z 135.1 ps > target 132.61 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.75 3 3 2 1 | 15 | 132.56/199.65 | 68.886 | 1.0799 | schematic: data->Z 136.1 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.75 3 3 2 1 | 15 | 133.22/200.82 | 69.348 | 1.08 | schematic: CLK->Z 133.2 ps > target 132.61 ps at typ |
| 0.35 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 2 | 19 | 129.33/190.02 | 75.473 | 1.0799 | schematic: data-input capacitance 2.93 fF > target 2.7618 fF at typ |
| 0.65 0.6 0.35 0.2 0.58 0.3 0.75 3 3 1 1 | 15 | 132.76/199.74 | 68.497 | 1.0799 | schematic: CLK->Z 132.8 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.63 0.3 0.75 3 3 1 1 | 15 | 130.81/196.46 | 67.769 | 1.0799 | schematic: data->Z 134.9 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.3 0.8 3 3 1 1 | 15 | 129.54/194.48 | 68.222 | 1.0799 | schematic: data->Z 133.6 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.8 3 3 1 1 | 15 | 129.55/194.49 | 68.296 | 1.0799 | schematic: data->Z 133.6 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.3 0.85 3 3 1 1 | 15 | 128.57/193.0 | 68.831 | 1.0799 | schematic: data->Z 132.7 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.3 0.95 3 3 1 1 | 15 | 127.24/191.02 | 70.056 | 1.0799 | schematic: precharge 327.0 ps > target 304.73 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.35 0.75 3 3 1 1 | 15 | 132.77/199.53 | 68.393 | 1.0799 | schematic: CLK->Z 132.8 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.35 0.75 3 3 1 1 | 15 | 132.77/199.54 | 68.466 | 1.0799 | schematic: CLK->Z 132.8 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.4 0.75 3 3 1 1 | 15 | 134.78/202.66 | 69.169 | 1.0799 | schematic: CLK->Z 134.8 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.5 0.75 3 3 1 1 | 15 | 138.74/208.88 | 70.717 | 1.0799 | schematic: CLK->Z 138.7 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.3 0.55 4 3 1 1 | 16 | 135.48/204.13 | 68.998 | 1.0799 | schematic: CLK->Z 135.5 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.55 4 3 1 1 | 16 | 135.48/204.12 | 69.069 | 1.0799 | schematic: CLK->Z 135.5 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.3 0.75 4 3 1 1 | 16 | 130.65/196.45 | 72.264 | 1.0799 | schematic: data->Z 134.8 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.75 4 3 1 1 | 16 | 130.62/196.41 | 72.338 | 1.0799 | schematic: data->Z 134.8 ps > target 132.61 ps at typ |
| 0.65 0.65 0.35 0.15 0.53 0.3 0.75 3 3 1 1 | 14 | 128.69/193.59 | 68.248 | 1.0799 | schematic: data->Z 134.0 ps > target 132.61 ps at typ |
| 0.65 0.65 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 128.7/193.61 | 68.323 | 1.0799 | schematic: data->Z 134.0 ps > target 132.61 ps at typ |
| 0.65 0.7 0.35 0.15 0.53 0.3 0.75 3 3 1 1 | 14 | 126.86/191.17 | 68.881 | 1.0799 | schematic: data->Z 133.2 ps > target 132.61 ps at typ |
| 0.65 0.8 0.35 0.15 0.53 0.3 0.75 3 3 1 1 | 14 | 123.76/187.11 | 70.146 | 1.0799 | schematic: precharge 317.3 ps > target 304.73 ps at typ |
| 0.65 0.35 0.35 0.15 0.53 0.3 0.75 3 5 1 1 | 17 | 132.47/199.69 | 67.48 | 1.0799 | schematic: data->Z 135.3 ps > target 132.61 ps at typ |
| 0.65 0.35 0.35 0.15 0.58 0.3 0.75 3 5 1 1 | 17 | 132.47/199.7 | 67.553 | 1.0799 | schematic: data->Z 135.3 ps > target 132.61 ps at typ |
| 0.65 0.6 0.35 0.15 0.53 0.3 0.75 3 5 1 1 | 17 | 121.06/184.01 | 72.746 | 1.0798 | schematic: precharge 326.4 ps > target 304.73 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.75 3 5 1 1 | 17 | 121.09/184.05 | 72.825 | 1.0798 | schematic: precharge 326.5 ps > target 304.73 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.75 3 1 1 1 | 13 | 168.72/251.28 | 62.647 | 1.08 | schematic: CLK->Z 168.7 ps > target 131.3 ps at typ |
| 0.65 0.95 0.35 0.15 0.58 0.3 0.75 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.4 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 142.53/213.13 | 65.168 | 1.0799 | schematic: CLK->Z 142.5 ps > target 131.3 ps at typ |
| 0.65 0.5 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 135.81/203.34 | 66.417 | 1.0799 | schematic: CLK->Z 135.8 ps > target 131.3 ps at typ |
| 0.65 0.55 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 133.1/199.6 | 67.052 | 1.0799 | schematic: CLK->Z 133.1 ps > target 131.3 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.75 2 3 1 1 | 14 | 138.79/208.76 | 63.066 | 1.0799 | schematic: CLK->Z 138.8 ps > target 131.3 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.45 1.1 2 3 1 1 | 14 | 131.2/197.05 | 67.455 | 1.0799 | schematic: data->Z 135.3 ps > target 131.3 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.55 3 3 1 1 | 15 | 139.68/210.66 | 65.272 | 1.0799 | schematic: CLK->Z 139.7 ps > target 131.3 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.65 3 3 1 1 | 15 | 134.23/201.88 | 66.475 | 1.0799 | schematic: CLK->Z 134.2 ps > target 131.3 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.7 3 3 1 1 | 15 | 132.3/198.81 | 67.081 | 1.0799 | schematic: CLK->Z 132.3 ps > target 131.3 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 131.08/196.84 | 67.464 | 1.0799 | schematic: data->Z 135.3 ps > target 131.3 ps at typ |
| 0.65 0.6 0.35 0.15 0.48 0.3 0.75 3 3 1 1 | 14 | 130.8/196.43 | 67.549 | 1.0799 | schematic: data->Z 134.9 ps > target 131.3 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 130.4/195.7 | 67.461 | 1.0799 | schematic: data->Z 134.6 ps > target 131.3 ps at typ |
| 0.45 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.55 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 130.77/196.39 | 67.688 | 1.0799 | schematic: data->Z 134.8 ps > target 131.3 ps at typ |
| 0.6 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 128.83/192.18 | 68.852 | 1.0799 | schematic: precharge 324.5 ps > target 301.73 ps at typ |
| 0.7 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 129.67/194.05 | 68.268 | 1.0799 | schematic: data->Z 132.7 ps > target 131.3 ps at typ |
| 0.85 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 127.72/189.49 | 70.024 | 1.0799 | schematic: precharge 341.1 ps > target 301.73 ps at typ |
| 0.65 0.6 0.4 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 131.13/197.05 | 67.932 | 1.0799 | schematic: data->Z 135.1 ps > target 131.3 ps at typ |
| 0.65 0.6 0.45 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 131.49/197.68 | 68.178 | 1.0799 | schematic: CLK->Z 131.5 ps > target 131.3 ps at typ |
| 0.65 0.6 0.55 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 132.17/198.92 | 68.663 | 1.0799 | schematic: CLK->Z 132.2 ps > target 131.3 ps at typ |
| 0.65 0.6 0.3 0.15 0.58 0.3 0.75 3 3 2 1 | 15 | 132.56/199.65 | 68.886 | 1.0799 | schematic: CLK->Z 132.6 ps > target 131.3 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.75 3 3 2 1 | 15 | 133.22/200.82 | 69.348 | 1.08 | schematic: CLK->Z 133.2 ps > target 131.3 ps at typ |
| 0.35 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.75 3 3 1 2 | 19 | 129.33/190.02 | 75.473 | 1.0799 | schematic: data-input capacitance 2.93 fF > target 2.7618 fF at typ |
| 0.65 0.6 0.35 0.2 0.58 0.3 0.75 3 3 1 1 | 15 | 132.76/199.74 | 68.497 | 1.0799 | schematic: CLK->Z 132.8 ps > target 131.3 ps at typ |
| 0.65 0.6 0.35 0.25 0.58 0.3 0.75 3 3 1 1 | 15 | 134.82/203.09 | 69.309 | 1.0799 | schematic: CLK->Z 134.8 ps > target 131.3 ps at typ |
| 0.65 0.6 0.35 0.35 0.58 0.3 0.75 3 3 1 1 | 15 | 138.98/209.92 | 70.941 | 1.0799 | schematic: CLK->Z 139.0 ps > target 131.3 ps at typ |
| 0.65 0.6 0.35 0.15 0.63 0.3 0.75 3 3 1 1 | 15 | 130.81/196.46 | 67.769 | 1.0799 | schematic: data->Z 134.9 ps > target 131.3 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.8 3 3 1 1 | 15 | 129.55/194.49 | 68.296 | 1.0799 | schematic: data->Z 133.6 ps > target 131.3 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.85 3 3 1 1 | 15 | 128.57/193.0 | 68.906 | 1.0799 | schematic: data->Z 132.7 ps > target 131.3 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.95 3 3 1 1 | 15 | 127.23/191.0 | 70.132 | 1.0799 | schematic: data->Z 131.4 ps > target 131.3 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.35 0.75 3 3 1 1 | 15 | 132.77/199.54 | 68.466 | 1.0799 | schematic: CLK->Z 132.8 ps > target 131.3 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.4 0.75 3 3 1 1 | 15 | 134.78/202.65 | 69.24 | 1.0799 | schematic: CLK->Z 134.8 ps > target 131.3 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.5 0.75 3 3 1 1 | 15 | 138.72/208.85 | 70.786 | 1.0799 | schematic: CLK->Z 138.7 ps > target 131.3 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.55 4 3 1 1 | 16 | 135.48/204.12 | 69.069 | 1.0799 | schematic: CLK->Z 135.5 ps > target 131.3 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.75 4 3 1 1 | 16 | 130.62/196.41 | 72.338 | 1.0799 | schematic: data->Z 134.8 ps > target 131.3 ps at typ |
| 0.65 0.65 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 128.7/193.61 | 68.323 | 1.0799 | schematic: data->Z 134.0 ps > target 131.3 ps at typ |
| 0.65 0.7 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 126.88/191.19 | 68.957 | 1.0799 | schematic: data->Z 133.2 ps > target 131.3 ps at typ |
| 0.65 0.8 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 123.79/187.15 | 70.224 | 1.0799 | schematic: data->Z 132.1 ps > target 131.3 ps at typ |
| 0.65 0.35 0.35 0.15 0.58 0.3 0.75 3 5 1 1 | 17 | 132.47/199.7 | 67.553 | 1.0799 | schematic: CLK->Z 132.5 ps > target 131.3 ps at typ |
| 0.65 0.6 0.35 0.15 0.58 0.3 0.75 3 5 1 1 | 17 | 121.09/184.05 | 72.825 | 1.0798 | schematic: precharge 326.5 ps > target 301.73 ps at typ |
