# Sizing report: dom_or4_1

Targets (ps, at slew 0.0966 ns, load 0.0234 pF): CLK->Z {'typ': 144.4, 'slow': 223.9}, data->Z {'typ': 144.4, 'slow': 223.9}, largest data-input capacitance (fF) {'typ': 3.679, 'slow': 3.493}, precharge (ps) {'typ': 333.5, 'slow': 528.2}. Droop limit: domino/sim/bench.py DroopLimit.

Accepted: {"clk_nf": 3, "foot_w": 0.5, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.65}, 13 sites.

- sch typ: CLK->Z 133.6 ps, data->Z 134.88 ps, precharge 297.07 ps, C in 1.467 fF, E 64.247 fJ, X min 1.2 V, droop pass
- sch slow: CLK->Z 199.88 ps, data->Z 192.61 ps, precharge 470.84 ps, C in 1.392 fF, E 51.339 fJ, X min 1.0799 V, droop pass
- pex typ: CLK->Z 142.91 ps, data->Z 144.33 ps, precharge 319.54 ps, C in 1.93 fF, E 68.128 fJ, X min 1.2 V, droop pass
- pex slow: CLK->Z 214.25 ps, data->Z 207.24 ps, precharge 507.58 ps, C in 1.853 fF, E 54.294 fJ, X min 1.08 V, droop pass

Points screened: 2952; confirmed (layout, DRC, LVS, extraction): 30; paths searched: 2 (with the oversized start).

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
- floor plans  {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65}  13
- grow invp_w+0.2 {"clk_nf": 1, "foot_w": 0.55, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow foot_w+0.2 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow keep_l+0.2 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow invp_w+0.1 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow keep_l-0.1 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.48, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow pre_w-0.05 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.48, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow stack_w-0.05 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.48, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6} schematic
- grow keep_l+0.05 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.53, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6} schematic
- floor plan 1/1/1 {"clk_nf": 1, "foot_w": 0.55, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} infeasible
- grow foot_w+0.2 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow invp_w+0.2 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow keep_l+0.2 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow foot_w+0.1 {"clk_nf": 1, "foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow stack_w+0.1 {"clk_nf": 1, "foot_w": 0.85, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.75} schematic
- floor plan 2/1/1 {"clk_nf": 1, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} infeasible
- grow foot_w+0.2 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow invp_w+0.2 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow stack_w+0.2 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.85} schematic
- grow keep_l+0.2 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.85} schematic
- grow foot_w+0.1 {"clk_nf": 1, "foot_w": 0.85, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.85} schematic
- grow stack_w-0.1 {"clk_nf": 1, "foot_w": 0.85, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.75} schematic
- grow stack_w+0.05 {"clk_nf": 1, "foot_w": 0.85, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.8} schematic
- floor plan 3/1/1 {"clk_nf": 1, "foot_w": 0.55, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} infeasible
- grow invp_w+0.2 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow invp_w+0.2 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.15, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow pre_w+0.2 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.15, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.55, "stack_w": 0.65} schematic
- grow keep_l+0.2 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.15, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.55, "stack_w": 0.65} schematic
- grow foot_w+0.1 {"clk_nf": 3, "foot_w": 0.65, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.15, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.55, "stack_w": 0.65} schematic
- grow pre_w-0.1 {"clk_nf": 3, "foot_w": 0.65, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.15, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.65} schematic
- grow keep_l-0.1 {"clk_nf": 3, "foot_w": 0.65, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.15, "keep_l": 0.48, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.65} schematic
- floor plan 1/3/1 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 1, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} infeasible
- grow foot_w+0.2 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 4, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow stack_w+0.2 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 4, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.85} schematic
- grow invp_w+0.2 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 4, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.85} schematic
- grow keep_l+0.2 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 4, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.85} schematic
- grow invp_w-0.1 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 4, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.85} schematic
- grow foot_w+0.1 {"clk_nf": 1, "foot_w": 0.85, "inv_nf": 4, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.85} schematic
- grow pre_w+0.1 {"clk_nf": 1, "foot_w": 0.85, "inv_nf": 4, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.85} schematic
- grow invp_w+0.1 {"clk_nf": 1, "foot_w": 0.85, "inv_nf": 4, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.85} schematic
- floor plan 4/1/1 {"clk_nf": 1, "foot_w": 0.55, "inv_nf": 4, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} infeasible
- confirm  {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} pex 13
- grow inv_nf+0.2 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow clk_nf+0.2 {"clk_nf": 5, "foot_w": 0.35, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow clk_nf-0.2 {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow keep_l+0.2 {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow keep_l-0.05 {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.53, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- confirm  {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.53, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} pex 15
- grow keep_l+0.05 {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- confirm  {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.75, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} pex 15
- grow invp_w+0.2 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow pre_w+0.2 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.55, "stack_w": 0.65} schematic
- grow stack_w+0.2 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.55, "stack_w": 0.85} ok
- descend stack_w-0.1 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.55, "stack_w": 0.75}  13
- descend pre_w-0.1 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.75}  13
- descend pre_w-0.05 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.75}  13
- descend stack_w-0.05 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.7}  13
- plan confirm  {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.7} accepted 13
- polish  {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.7}  13
- polish confirm  {"clk_nf": 3, "foot_w": 0.5, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.7} pex 13
- polish confirm  {"clk_nf": 3, "foot_w": 0.5, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.43, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.7} pex 13
- polish confirm  {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.43, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.65} pex 13
- polish confirm  {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.7} pex 13
- polish confirm  {"clk_nf": 3, "foot_w": 0.5, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.7} pex 13
- polish confirm  {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.43, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.7} pex 13
- polish confirm  {"clk_nf": 3, "foot_w": 0.5, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.0, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.7} accepted 13
- polish  {"clk_nf": 3, "foot_w": 0.5, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.0, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.7}  13
- polish confirm  {"clk_nf": 3, "foot_w": 0.5, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.0, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.65} pex 13
- polish confirm  {"clk_nf": 3, "foot_w": 0.5, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.0, "keep_l": 0.43, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.65} pex 13
- polish confirm  {"clk_nf": 3, "foot_w": 0.45, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.7} pex 13
- polish confirm  {"clk_nf": 3, "foot_w": 0.5, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.65} accepted 13
- polish  {"clk_nf": 3, "foot_w": 0.5, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.65}  13
- polish confirm  {"clk_nf": 3, "foot_w": 0.5, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.33, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.65} pex 13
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
- floor plans  {"clk_nf": 3, "foot_w": 0.45, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65}  13
- grow foot_w+0.2 {"clk_nf": 1, "foot_w": 0.65, "inv_nf": 1, "invn_w": 0.35, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow invp_w+0.2 {"clk_nf": 1, "foot_w": 0.65, "inv_nf": 1, "invn_w": 0.35, "invp_w": 1.05, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow keep_l+0.2 {"clk_nf": 1, "foot_w": 0.65, "inv_nf": 1, "invn_w": 0.35, "invp_w": 1.05, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow foot_w+0.1 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 1, "invn_w": 0.35, "invp_w": 1.05, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow keep_l-0.1 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 1, "invn_w": 0.35, "invp_w": 1.05, "keep_l": 0.48, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow invn_w-0.05 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.48, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow stack_w-0.05 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.48, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6} schematic
- grow keep_l+0.05 {"clk_nf": 1, "foot_w": 0.75, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.53, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.6} schematic
- floor plan 1/1/1 {"clk_nf": 1, "foot_w": 0.45, "inv_nf": 1, "invn_w": 0.35, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} infeasible
- grow foot_w+0.2 {"clk_nf": 1, "foot_w": 0.65, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow foot_w+0.2 {"clk_nf": 1, "foot_w": 0.85, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow keep_l+0.2 {"clk_nf": 1, "foot_w": 0.85, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.85, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow invp_w+0.1 {"clk_nf": 1, "foot_w": 0.85, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.95, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow stack_w+0.1 {"clk_nf": 1, "foot_w": 0.85, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.95, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.75} schematic
- floor plan 2/1/1 {"clk_nf": 1, "foot_w": 0.45, "inv_nf": 2, "invn_w": 0.35, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} infeasible
- grow invp_w+0.2 {"clk_nf": 3, "foot_w": 0.45, "inv_nf": 1, "invn_w": 0.35, "invp_w": 1.05, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow invp_w+0.1 {"clk_nf": 3, "foot_w": 0.45, "inv_nf": 1, "invn_w": 0.35, "invp_w": 1.15, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow pre_w+0.1 {"clk_nf": 3, "foot_w": 0.45, "inv_nf": 1, "invn_w": 0.35, "invp_w": 1.15, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.65} schematic
- grow foot_w+0.1 {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 1, "invn_w": 0.35, "invp_w": 1.15, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.65} schematic
- grow foot_w+0.1 {"clk_nf": 3, "foot_w": 0.65, "inv_nf": 1, "invn_w": 0.35, "invp_w": 1.15, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.65} schematic
- grow keep_l+0.1 {"clk_nf": 3, "foot_w": 0.65, "inv_nf": 1, "invn_w": 0.35, "invp_w": 1.15, "keep_l": 0.48, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.65} schematic
- grow invn_w-0.05 {"clk_nf": 3, "foot_w": 0.65, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.15, "keep_l": 0.48, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.65} schematic
- grow pre_w+0.05 {"clk_nf": 3, "foot_w": 0.65, "inv_nf": 1, "invn_w": 0.3, "invp_w": 1.15, "keep_l": 0.48, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.65} schematic
- floor plan 1/3/1 {"clk_nf": 3, "foot_w": 0.45, "inv_nf": 1, "invn_w": 0.35, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} infeasible
- grow foot_w+0.2 {"clk_nf": 1, "foot_w": 0.65, "inv_nf": 3, "invn_w": 0.35, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow foot_w+0.2 {"clk_nf": 1, "foot_w": 0.85, "inv_nf": 3, "invn_w": 0.35, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow keep_l+0.2 {"clk_nf": 1, "foot_w": 0.85, "inv_nf": 3, "invn_w": 0.35, "invp_w": 0.85, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow invp_w+0.1 {"clk_nf": 1, "foot_w": 0.85, "inv_nf": 3, "invn_w": 0.35, "invp_w": 0.95, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow invn_w-0.05 {"clk_nf": 1, "foot_w": 0.85, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow pre_w+0.05 {"clk_nf": 1, "foot_w": 0.85, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.65} schematic
- grow stack_w+0.05 {"clk_nf": 1, "foot_w": 0.85, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.7} schematic
- grow stack_w+0.05 {"clk_nf": 1, "foot_w": 0.85, "inv_nf": 3, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.35, "stack_w": 0.75} schematic
- floor plan 3/1/1 {"clk_nf": 1, "foot_w": 0.45, "inv_nf": 3, "invn_w": 0.35, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} infeasible
- grow foot_w+0.2 {"clk_nf": 1, "foot_w": 0.65, "inv_nf": 4, "invn_w": 0.35, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow foot_w+0.2 {"clk_nf": 1, "foot_w": 0.85, "inv_nf": 4, "invn_w": 0.35, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow keep_l+0.2 {"clk_nf": 1, "foot_w": 0.85, "inv_nf": 4, "invn_w": 0.35, "invp_w": 0.85, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow invn_w-0.05 {"clk_nf": 1, "foot_w": 0.85, "inv_nf": 4, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow invp_w-0.05 {"clk_nf": 1, "foot_w": 0.85, "inv_nf": 4, "invn_w": 0.3, "invp_w": 0.8, "keep_l": 0.58, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- grow keep_l+0.05 {"clk_nf": 1, "foot_w": 0.85, "inv_nf": 4, "invn_w": 0.3, "invp_w": 0.8, "keep_l": 0.63, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} schematic
- floor plan 4/1/1 {"clk_nf": 1, "foot_w": 0.45, "inv_nf": 4, "invn_w": 0.35, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.3, "stack_w": 0.65} infeasible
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
- floor plans  {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.33, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.8}  13
- confirm  {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.33, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.8} accepted 13
- polish  {"clk_nf": 3, "foot_w": 0.6, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.33, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.8}  13
- polish confirm  {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.8} accepted 13
- polish  {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.8}  13
- polish confirm  {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.75} pex 13
- polish confirm  {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.43, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.75} pex 13
- polish confirm  {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.5, "stack_w": 0.75} pex 13
- polish confirm  {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.8} accepted 13
- polish  {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.8}  13
- polish confirm  {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.75} pex 13
- polish confirm  {"clk_nf": 3, "foot_w": 0.55, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.85, "keep_l": 0.43, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.75} pex 13
- polish confirm  {"clk_nf": 3, "foot_w": 0.5, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.8} accepted 13
- polish  {"clk_nf": 3, "foot_w": 0.5, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.8}  13
- polish confirm  {"clk_nf": 3, "foot_w": 0.5, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.75} pex 13
- polish confirm  {"clk_nf": 3, "foot_w": 0.5, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.43, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.75} pex 13
- polish confirm  {"clk_nf": 3, "foot_w": 0.5, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.9, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.45, "stack_w": 0.75} pex 13
- polish confirm  {"clk_nf": 3, "foot_w": 0.5, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.75} accepted 13
- polish  {"clk_nf": 3, "foot_w": 0.5, "inv_nf": 2, "invn_w": 0.3, "invp_w": 0.95, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.75}  13
- polish  {"clk_nf": 3, "foot_w": 0.5, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.0, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.7}  13
- polish  {"clk_nf": 3, "foot_w": 0.5, "inv_nf": 2, "invn_w": 0.3, "invp_w": 1.05, "keep_l": 0.38, "keep_w": 0.15, "net_nf": 1, "pre_nf": 1, "pre_w": 0.4, "stack_w": 0.65}  13

## Every screened point

point = stack_w foot_w pre_w keep_w keep_l invn_w invp_w inv_nf clk_nf pre_nf net_nf; margin = the screen margin.

| point | sites | CLK->Z typ/slow ps | E fJ | X min V | rejected by |
|---|---|---|---|---|---|
| 0.65 0.35 0.35 0.15 0.38 0.3 0.75 1 1 1 1 | 10 | 243.65/370.06 | 52.649 | 1.08 | schematic: CLK->Z 243.7 ps > target 144.4 ps at typ |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.95 1 1 1 1 | 10 | 224.49/340.37 | 53.349 | 1.08 | schematic: CLK->Z 224.5 ps > target 144.4 ps at typ |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.75 2 1 1 1 | 11 | 210.55/319.98 | 57.096 | 1.08 | schematic: CLK->Z 210.6 ps > target 144.4 ps at typ |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.75 3 1 1 1 | 12 | 209.95/320.34 | 61.661 | 1.08 | schematic: CLK->Z 209.9 ps > target 144.4 ps at typ |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.75 4 1 1 1 | 13 | 216.85/332.32 | 66.266 | 1.08 | schematic: CLK->Z 216.9 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.65 1 1 1 1 | 10 | 243.02/366.68 | 52.68 | 1.08 | schematic: CLK->Z 243.0 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.18 0.35 0.85 1 1 1 1 | 10 | 228.17/342.32 | 54.725 | 1.08 | schematic: CLK->Z 228.2 ps > target 144.4 ps at typ |
| 0.45 0.45 0.3 0.15 0.38 0.35 0.85 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 1 1 1 1 | 10 | 217.06/325.94 | 53.33 | 1.08 | schematic: CLK->Z 217.1 ps > target 144.4 ps at typ |
| 0.85 0.45 0.3 0.15 0.38 0.35 0.85 1 1 1 1 | 10 | 222.74/335.12 | 55.705 | 1.08 | schematic: CLK->Z 222.7 ps > target 144.4 ps at typ |
| 0.65 0.45 0.5 0.15 0.38 0.35 0.85 1 1 1 1 | 10 | 219.46/330.35 | 54.217 | 1.08 | schematic: CLK->Z 219.5 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 1 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 1 1 1 2 | 14 | 242.94/367.0 | 61.201 | 1.0798 | schematic: CLK->Z 242.9 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.35 0.38 0.35 0.85 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.45 0.3 0.15 0.58 0.35 0.85 1 1 1 1 | 10 | 215.79/323.99 | 53.312 | 1.08 | schematic: CLK->Z 215.8 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 1.05 1 1 1 1 | 10 | 202.05/302.83 | 54.058 | 1.08 | schematic: CLK->Z 202.0 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.58 0.35 1.05 1 1 1 1 | 10 | 200.74/300.82 | 54.083 | 1.08 | schematic: CLK->Z 200.7 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.55 0.85 1 1 1 1 | 10 | 222.74/335.07 | 54.418 | 1.08 | schematic: CLK->Z 222.7 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.65 2 1 1 1 | 11 | 199.76/300.23 | 56.913 | 1.08 | schematic: CLK->Z 199.8 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.18 0.35 0.85 2 1 1 1 | 11 | 200.46/301.08 | 59.558 | 1.08 | schematic: CLK->Z 200.5 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.85 2 1 1 1 | 11 | 190.69/286.18 | 58.542 | 1.08 | schematic: CLK->Z 190.7 ps > target 144.4 ps at typ |
| 0.45 0.45 0.3 0.15 0.38 0.35 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 2 1 1 1 | 11 | 189.63/284.5 | 58.473 | 1.08 | schematic: CLK->Z 189.6 ps > target 144.4 ps at typ |
| 0.85 0.45 0.3 0.15 0.38 0.35 0.85 2 1 1 1 | 11 | 193.11/289.98 | 60.82 | 1.08 | schematic: CLK->Z 193.1 ps > target 144.4 ps at typ |
| 0.65 0.45 0.5 0.15 0.38 0.35 0.85 2 1 1 1 | 11 | 192.01/288.92 | 59.426 | 1.08 | schematic: CLK->Z 192.0 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 2 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 2 1 1 2 | 15 | 208.36/316.36 | 66.349 | 1.0798 | schematic: CLK->Z 208.4 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.35 0.38 0.35 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.45 0.3 0.15 0.58 0.35 0.85 2 1 1 1 | 11 | 187.92/281.79 | 58.528 | 1.08 | schematic: CLK->Z 187.9 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.9 2 1 1 1 | 11 | 189.15/283.87 | 58.936 | 1.08 | schematic: CLK->Z 189.2 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.35 0.9 2 1 1 1 | 11 | 190.36/286.12 | 59.421 | 1.08 | schematic: CLK->Z 190.4 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.35 1.0 2 1 1 1 | 11 | 188.04/282.71 | 60.217 | 1.08 | schematic: CLK->Z 188.0 ps > target 144.4 ps at typ |
| 0.75 0.45 0.4 0.15 0.33 0.35 1.0 2 1 1 1 | 11 | 189.05/284.15 | 61.383 | 1.08 | schematic: CLK->Z 189.0 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 1.05 2 1 1 1 | 11 | 184.93/277.57 | 60.07 | 1.08 | schematic: CLK->Z 184.9 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.55 0.85 2 1 1 1 | 11 | 198.95/299.41 | 60.541 | 1.08 | schematic: CLK->Z 198.9 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.65 3 1 1 1 | 12 | 194.58/293.05 | 61.312 | 1.08 | schematic: CLK->Z 194.6 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.18 0.35 0.85 3 1 1 1 | 12 | 202.04/305.03 | 64.778 | 1.08 | schematic: CLK->Z 202.0 ps > target 144.4 ps at typ |
| 0.45 0.45 0.3 0.15 0.38 0.35 0.85 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 3 1 1 1 | 12 | 190.55/287.07 | 63.731 | 1.08 | schematic: CLK->Z 190.5 ps > target 144.4 ps at typ |
| 0.85 0.45 0.3 0.15 0.38 0.35 0.85 3 1 1 1 | 12 | 191.97/289.09 | 66.138 | 1.08 | schematic: CLK->Z 192.0 ps > target 144.4 ps at typ |
| 0.65 0.45 0.5 0.15 0.38 0.35 0.85 3 1 1 1 | 12 | 192.92/291.49 | 64.663 | 1.08 | schematic: CLK->Z 192.9 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 3 1 1 2 | 16 | 204.54/311.04 | 71.786 | 1.0797 | schematic: CLK->Z 204.5 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.35 0.38 0.35 0.85 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.45 0.3 0.15 0.58 0.35 0.85 3 1 1 1 | 13 | 188.52/283.77 | 63.787 | 1.08 | schematic: CLK->Z 188.5 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 1.05 3 1 1 1 | 12 | 190.14/287.0 | 66.202 | 1.08 | schematic: CLK->Z 190.1 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.55 0.85 3 1 1 1 | 12 | 203.34/307.47 | 66.859 | 1.08 | schematic: CLK->Z 203.3 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.65 4 1 1 1 | 13 | 198.26/299.64 | 65.785 | 1.08 | schematic: CLK->Z 198.3 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.18 0.35 0.85 4 1 1 1 | 13 | 210.29/319.18 | 70.214 | 1.08 | schematic: CLK->Z 210.3 ps > target 144.4 ps at typ |
| 0.45 0.45 0.3 0.15 0.38 0.35 0.85 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 4 1 1 1 | 13 | 197.92/299.61 | 69.134 | 1.08 | schematic: CLK->Z 197.9 ps > target 144.4 ps at typ |
| 0.85 0.45 0.3 0.15 0.38 0.35 0.85 4 1 1 1 | 13 | 197.5/298.56 | 71.654 | 1.0799 | schematic: CLK->Z 197.5 ps > target 144.4 ps at typ |
| 0.65 0.45 0.5 0.15 0.38 0.35 0.85 4 1 1 1 | 13 | 200.28/304.05 | 69.89 | 1.08 | schematic: CLK->Z 200.3 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 4 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 4 1 1 2 | 17 | 207.83/316.77 | 77.329 | 1.0796 | schematic: CLK->Z 207.8 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.35 0.38 0.35 0.85 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.45 0.3 0.15 0.58 0.35 0.85 4 1 1 1 | 14 | 195.59/295.77 | 69.174 | 1.08 | schematic: CLK->Z 195.6 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 1.05 4 1 1 1 | 13 | 200.34/304.11 | 72.558 | 1.08 | schematic: CLK->Z 200.3 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.55 0.85 4 1 1 1 | 13 | 214.11/325.37 | 73.532 | 1.08 | schematic: CLK->Z 214.1 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 5 1 1 1 | 14 | 207.65/315.77 | 74.761 | 1.08 | schematic: CLK->Z 207.6 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 5 1 1 2 | 18 | 213.96/326.9 | 82.883 | 1.0796 | schematic: CLK->Z 214.0 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 6 1 1 1 | 15 | 218.46/333.53 | 80.634 | 1.08 | schematic: CLK->Z 218.5 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 6 1 1 2 | 20 | 221.51/339.22 | 88.489 | 1.0795 | schematic: CLK->Z 221.5 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.55 1 1 1 1 | 10 | 251.76/380.33 | 52.682 | 1.08 | schematic: CLK->Z 251.8 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.18 0.3 0.75 1 1 1 1 | 10 | 224.97/336.27 | 54.606 | 1.08 | schematic: CLK->Z 225.0 ps > target 144.4 ps at typ |
| 0.45 0.55 0.35 0.15 0.38 0.3 0.75 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 1 1 1 1 | 10 | 216.1/323.68 | 53.273 | 1.08 | schematic: CLK->Z 216.1 ps > target 144.4 ps at typ |
| 0.85 0.55 0.35 0.15 0.38 0.3 0.75 1 1 1 1 | 10 | 220.48/330.16 | 55.647 | 1.08 | schematic: CLK->Z 220.5 ps > target 144.4 ps at typ |
| 0.65 0.55 0.55 0.15 0.38 0.3 0.75 1 1 1 1 | 10 | 218.2/327.46 | 54.136 | 1.08 | schematic: CLK->Z 218.2 ps > target 144.4 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 1 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 1 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 1 1 1 2 | 14 | 235.52/355.09 | 61.111 | 1.0799 | schematic: CLK->Z 235.5 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.35 0.38 0.3 0.75 1 1 1 1 | 10 | 235.78/357.58 | 57.086 | 1.08 | schematic: CLK->Z 235.8 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.58 0.3 0.75 1 1 1 1 | 10 | 215.41/322.72 | 53.268 | 1.08 | schematic: CLK->Z 215.4 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.18 0.3 0.95 1 1 1 1 | 10 | 204.86/305.14 | 55.122 | 1.08 | schematic: CLK->Z 204.9 ps > target 144.4 ps at typ |
| 0.45 0.55 0.35 0.15 0.38 0.3 0.95 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.95 1 1 1 1 | 10 | 196.57/293.31 | 53.98 | 1.08 | schematic: CLK->Z 196.6 ps > target 144.4 ps at typ |
| 0.85 0.55 0.35 0.15 0.38 0.3 0.95 1 1 1 1 | 10 | 200.68/299.33 | 56.343 | 1.08 | schematic: CLK->Z 200.7 ps > target 144.4 ps at typ |
| 0.65 0.55 0.55 0.15 0.38 0.3 0.95 1 1 1 1 | 10 | 198.66/297.09 | 54.86 | 1.08 | schematic: CLK->Z 198.7 ps > target 144.4 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.95 1 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.95 1 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.55 0.35 0.35 0.38 0.3 0.95 1 1 1 1 | 10 | 214.25/323.97 | 57.576 | 1.08 | schematic: CLK->Z 214.3 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.58 0.3 0.95 1 1 1 1 | 10 | 195.8/292.23 | 54.028 | 1.08 | schematic: CLK->Z 195.8 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 1.15 1 1 1 1 | 10 | 184.67/275.07 | 54.74 | 1.08 | schematic: CLK->Z 184.7 ps > target 144.4 ps at typ |
| 0.65 0.55 0.3 0.15 0.58 0.35 1.05 1 1 1 1 | 10 | 189.79/282.88 | 54.455 | 1.08 | schematic: CLK->Z 189.8 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.5 0.75 1 1 1 1 | 10 | 221.55/332.36 | 54.378 | 1.08 | schematic: CLK->Z 221.6 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.5 0.95 1 1 1 1 | 10 | 201.59/301.33 | 55.073 | 1.08 | schematic: CLK->Z 201.6 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.55 2 1 1 1 | 11 | 194.5/291.27 | 56.206 | 1.08 | schematic: CLK->Z 194.5 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.18 0.3 0.75 2 1 1 1 | 11 | 187.67/279.58 | 58.712 | 1.08 | schematic: CLK->Z 187.7 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.15 0.28 0.3 0.75 2 1 1 1 | 11 | 182.18/271.25 | 59.103 | 1.08 | schematic: CLK->Z 182.2 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.28 0.3 0.75 2 1 1 1 | 11 | 183.17/273.07 | 59.577 | 1.08 | schematic: CLK->Z 183.2 ps > target 144.4 ps at typ |
| 0.45 0.55 0.35 0.15 0.38 0.3 0.75 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 1 1 1 | 11 | 179.34/267.26 | 57.753 | 1.08 | schematic: CLK->Z 179.3 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.15 0.38 0.3 0.75 2 1 1 1 | 11 | 180.33/268.41 | 58.918 | 1.08 | schematic: CLK->Z 180.3 ps > target 144.4 ps at typ |
| 0.85 0.55 0.35 0.15 0.38 0.3 0.75 2 1 1 1 | 11 | 181.92/270.77 | 60.086 | 1.08 | schematic: CLK->Z 181.9 ps > target 144.4 ps at typ |
| 0.65 0.55 0.55 0.15 0.38 0.3 0.75 2 1 1 1 | 11 | 181.43/271.08 | 58.68 | 1.08 | schematic: CLK->Z 181.4 ps > target 144.4 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 2 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 1 1 2 | 15 | 194.58/292.17 | 65.517 | 1.0799 | schematic: CLK->Z 194.6 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.35 0.38 0.3 0.75 2 1 1 1 | 11 | 194.91/295.02 | 61.068 | 1.08 | schematic: CLK->Z 194.9 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.58 0.3 0.75 2 1 1 1 | 11 | 178.22/265.58 | 57.842 | 1.08 | schematic: CLK->Z 178.2 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.95 2 1 1 1 | 11 | 172.25/256.46 | 59.349 | 1.08 | schematic: CLK->Z 172.2 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.58 0.3 0.95 2 1 1 1 | 11 | 171.08/254.66 | 59.461 | 1.08 | schematic: CLK->Z 171.1 ps > target 144.4 ps at typ |
| 0.75 0.55 0.4 0.15 0.33 0.35 1.0 2 1 1 1 | 11 | 174.85/260.36 | 61.719 | 1.08 | schematic: CLK->Z 174.8 ps > target 144.4 ps at typ |
| 0.75 0.55 0.4 0.25 0.33 0.35 1.0 2 1 1 1 | 11 | 181.42/272.6 | 63.24 | 1.08 | schematic: CLK->Z 181.4 ps > target 144.4 ps at typ |
| 0.75 0.55 0.65 0.15 0.28 0.4 0.55 2 1 1 1 | 11 | 205.31/308.69 | 60.031 | 1.08 | schematic: CLK->Z 205.3 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.5 0.75 2 1 1 1 | 11 | 187.98/281.09 | 59.838 | 1.08 | schematic: CLK->Z 188.0 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.55 3 1 1 1 | 12 | 182.8/273.55 | 59.946 | 1.08 | schematic: CLK->Z 182.8 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.18 0.3 0.75 3 1 1 1 | 12 | 183.94/274.92 | 63.214 | 1.08 | schematic: CLK->Z 183.9 ps > target 144.4 ps at typ |
| 0.45 0.55 0.35 0.15 0.38 0.3 0.75 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 3 1 1 1 | 12 | 175.28/261.79 | 62.338 | 1.08 | schematic: CLK->Z 175.3 ps > target 144.4 ps at typ |
| 0.85 0.55 0.35 0.15 0.38 0.3 0.75 3 1 1 1 | 12 | 176.08/262.31 | 64.665 | 1.08 | schematic: CLK->Z 176.1 ps > target 144.4 ps at typ |
| 0.65 0.55 0.55 0.15 0.38 0.3 0.75 3 1 1 1 | 12 | 177.35/265.6 | 63.293 | 1.08 | schematic: CLK->Z 177.3 ps > target 144.4 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 3 1 1 2 | 16 | 186.56/280.16 | 70.179 | 1.0799 | schematic: CLK->Z 186.6 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.35 0.38 0.3 0.75 3 1 1 1 | 12 | 189.99/288.55 | 65.5 | 1.08 | schematic: CLK->Z 190.0 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.58 0.3 0.75 3 1 1 1 | 13 | 173.9/259.62 | 62.44 | 1.08 | schematic: CLK->Z 173.9 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.95 3 1 1 1 | 12 | 173.09/258.79 | 64.766 | 1.08 | schematic: CLK->Z 173.1 ps > target 144.4 ps at typ |
| 0.85 0.55 0.35 0.15 0.38 0.3 0.95 3 1 1 1 | 12 | 173.04/257.88 | 67.106 | 1.08 | schematic: CLK->Z 173.0 ps > target 144.4 ps at typ |
| 0.85 0.55 0.35 0.15 0.58 0.3 0.95 3 1 1 1 | 13 | 171.87/255.99 | 67.207 | 1.08 | schematic: CLK->Z 171.9 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.5 0.75 3 1 1 1 | 12 | 187.01/280.46 | 65.401 | 1.08 | schematic: CLK->Z 187.0 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.55 4 1 1 1 | 13 | 181.95/272.78 | 63.705 | 1.08 | schematic: CLK->Z 181.9 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.18 0.3 0.75 4 1 1 1 | 13 | 187.96/282.2 | 67.814 | 1.08 | schematic: CLK->Z 188.0 ps > target 144.4 ps at typ |
| 0.45 0.55 0.35 0.15 0.38 0.3 0.75 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 4 1 1 1 | 13 | 178.78/268.03 | 66.943 | 1.08 | schematic: CLK->Z 178.8 ps > target 144.4 ps at typ |
| 0.85 0.55 0.35 0.15 0.38 0.3 0.75 4 1 1 1 | 13 | 177.93/265.83 | 69.315 | 1.08 | schematic: CLK->Z 177.9 ps > target 144.4 ps at typ |
| 0.65 0.55 0.55 0.15 0.38 0.3 0.75 4 1 1 1 | 13 | 180.83/271.84 | 67.868 | 1.08 | schematic: CLK->Z 180.8 ps > target 144.4 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 4 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 4 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 4 1 1 2 | 17 | 186.49/280.52 | 74.981 | 1.0799 | schematic: CLK->Z 186.5 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.35 0.38 0.3 0.75 4 1 1 1 | 13 | 193.42/295.05 | 70.052 | 1.08 | schematic: CLK->Z 193.4 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.58 0.3 0.75 4 1 1 1 | 14 | 177.17/265.46 | 67.041 | 1.08 | schematic: CLK->Z 177.2 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.95 4 1 1 1 | 13 | 179.61/269.91 | 70.238 | 1.08 | schematic: CLK->Z 179.6 ps > target 144.4 ps at typ |
| 0.85 0.55 0.35 0.15 0.38 0.3 0.95 4 1 1 1 | 13 | 177.77/266.01 | 72.663 | 1.08 | schematic: CLK->Z 177.8 ps > target 144.4 ps at typ |
| 0.85 0.55 0.35 0.15 0.58 0.3 0.95 4 1 1 1 | 14 | 176.41/263.77 | 72.753 | 1.08 | schematic: CLK->Z 176.4 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.5 0.75 4 1 1 1 | 13 | 193.5/291.42 | 71.073 | 1.08 | schematic: CLK->Z 193.5 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 5 1 1 1 | 14 | 185.05/278.58 | 71.625 | 1.08 | schematic: CLK->Z 185.1 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 5 1 1 2 | 18 | 189.56/285.75 | 79.887 | 1.0798 | schematic: CLK->Z 189.6 ps > target 144.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.75 1.0 5 1 1 1 | 14 | 264.47/411.19 | 96.706 | 1.08 | schematic: CLK->Z 264.5 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 6 1 1 1 | 15 | 192.62/291.07 | 76.451 | 1.08 | schematic: CLK->Z 192.6 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 6 1 1 2 | 20 | 194.18/293.39 | 84.864 | 1.0798 | schematic: CLK->Z 194.2 ps > target 144.4 ps at typ |
| 0.65 0.65 0.35 0.15 0.58 0.3 0.95 1 1 1 1 | 10 | 187.94/279.96 | 54.41 | 1.08 | schematic: CLK->Z 187.9 ps > target 144.4 ps at typ |
| 0.65 0.65 0.35 0.15 0.48 0.3 1.05 1 1 1 1 | 10 | 181.25/269.59 | 54.718 | 1.08 | schematic: CLK->Z 181.2 ps > target 144.4 ps at typ |
| 0.65 0.65 0.35 0.15 0.58 0.3 1.05 1 1 1 1 | 10 | 181.22/269.59 | 54.804 | 1.08 | schematic: CLK->Z 181.2 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.35 0.65 1 1 1 1 | 10 | 223.86/336.02 | 53.372 | 1.08 | schematic: CLK->Z 223.9 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.18 0.35 0.85 1 1 1 1 | 9 | 204.89/304.85 | 55.169 | 1.08 | schematic: CLK->Z 204.9 ps > target 144.4 ps at typ |
| 0.45 0.65 0.3 0.15 0.38 0.35 0.85 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.3 0.15 0.38 0.35 0.85 1 1 1 1 | 10 | 197.68/294.84 | 54.024 | 1.08 | schematic: CLK->Z 197.7 ps > target 144.4 ps at typ |
| 0.85 0.65 0.3 0.15 0.38 0.35 0.85 1 1 1 1 | 10 | 200.88/298.93 | 56.383 | 1.08 | schematic: CLK->Z 200.9 ps > target 144.4 ps at typ |
| 0.65 0.65 0.5 0.15 0.38 0.35 0.85 1 1 1 1 | 10 | 199.65/298.32 | 54.915 | 1.08 | schematic: CLK->Z 199.6 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.35 0.85 1 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.65 0.3 0.35 0.38 0.35 0.85 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.65 0.3 0.15 0.58 0.35 0.85 1 1 1 1 | 10 | 197.21/294.22 | 54.066 | 1.08 | schematic: CLK->Z 197.2 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.58 0.35 0.95 1 1 1 1 | 10 | 188.6/280.87 | 54.448 | 1.08 | schematic: CLK->Z 188.6 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.18 0.35 1.05 1 1 1 1 | 9 | 189.21/280.75 | 55.749 | 1.08 | schematic: CLK->Z 189.2 ps > target 144.4 ps at typ |
| 0.45 0.65 0.3 0.15 0.38 0.35 1.05 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.3 0.15 0.38 0.35 1.05 1 1 1 1 | 10 | 182.39/271.19 | 54.755 | 1.08 | schematic: CLK->Z 182.4 ps > target 144.4 ps at typ |
| 0.85 0.65 0.3 0.15 0.38 0.35 1.05 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.5 0.15 0.38 0.35 1.05 1 1 1 1 | 10 | 184.34/274.67 | 55.664 | 1.08 | schematic: CLK->Z 184.3 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.35 1.05 1 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.65 0.3 0.35 0.38 0.35 1.05 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.65 0.3 0.15 0.48 0.35 1.05 1 1 1 1 | 10 | 181.88/270.47 | 54.754 | 1.08 | schematic: CLK->Z 181.9 ps > target 144.4 ps at typ |
| 0.45 0.65 0.3 0.15 0.58 0.35 1.05 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.55 0.65 0.3 0.15 0.58 0.35 1.05 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.3 0.15 0.58 0.35 1.05 1 1 1 1 | 10 | 181.84/270.45 | 54.837 | 1.08 | schematic: CLK->Z 181.8 ps > target 144.4 ps at typ |
| 0.75 0.65 0.3 0.15 0.58 0.35 1.05 1 1 1 1 | 10 | 183.19/271.97 | 56.003 | 1.08 | schematic: CLK->Z 183.2 ps > target 144.4 ps at typ |
| 0.85 0.65 0.3 0.15 0.58 0.35 1.05 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.4 0.15 0.58 0.35 1.05 1 1 1 1 | 10 | 182.83/272.25 | 55.304 | 1.08 | schematic: CLK->Z 182.8 ps > target 144.4 ps at typ |
| 0.65 0.65 0.5 0.15 0.58 0.35 1.05 1 1 1 1 | 10 | 183.8/273.97 | 55.751 | 1.08 | schematic: CLK->Z 183.8 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.58 0.35 1.05 1 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.65 0.3 0.25 0.58 0.35 1.05 1 1 1 1 | 10 | 189.28/282.67 | 56.7 | 1.08 | schematic: CLK->Z 189.3 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.35 0.58 0.35 1.05 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.65 0.3 0.15 0.58 0.35 1.15 1 1 1 1 | 10 | 176.43/262.15 | 55.232 | 1.08 | schematic: CLK->Z 176.4 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.58 0.45 1.05 1 1 1 1 | 10 | 184.05/273.94 | 55.372 | 1.08 | schematic: CLK->Z 184.1 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.55 0.85 1 1 1 1 | 10 | 202.54/302.5 | 55.117 | 1.08 | schematic: CLK->Z 202.5 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.55 1.05 1 1 1 1 | 10 | 186.91/278.33 | 55.837 | 1.08 | schematic: CLK->Z 186.9 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.58 0.55 1.05 1 1 1 1 | 10 | 186.25/277.4 | 55.902 | 1.08 | schematic: CLK->Z 186.2 ps > target 144.4 ps at typ |
| 0.75 0.65 0.45 0.15 0.28 0.3 0.75 2 1 1 1 | 11 | 173.23/256.96 | 59.914 | 1.08 | schematic: CLK->Z 173.2 ps > target 144.4 ps at typ |
| 0.65 0.65 0.35 0.15 0.58 0.3 0.95 2 1 1 1 | 11 | 162.14/240.43 | 59.856 | 1.08 | schematic: CLK->Z 162.1 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.35 0.65 2 1 1 1 | 11 | 178.14/265.14 | 57.626 | 1.08 | schematic: CLK->Z 178.1 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.18 0.35 0.85 2 1 1 1 | 11 | 174.45/258.68 | 60.028 | 1.08 | schematic: CLK->Z 174.5 ps > target 144.4 ps at typ |
| 0.45 0.65 0.3 0.15 0.38 0.35 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.3 0.15 0.38 0.35 0.85 2 1 1 1 | 11 | 167.49/248.5 | 59.197 | 1.08 | schematic: CLK->Z 167.5 ps > target 144.4 ps at typ |
| 0.85 0.65 0.3 0.15 0.38 0.35 0.85 2 1 1 1 | 11 | 168.64/249.26 | 61.536 | 1.08 | schematic: CLK->Z 168.6 ps > target 144.4 ps at typ |
| 0.65 0.65 0.5 0.15 0.38 0.35 0.85 2 1 1 1 | 11 | 169.43/252.03 | 60.155 | 1.08 | schematic: CLK->Z 169.4 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.35 0.85 2 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.65 0.3 0.35 0.38 0.35 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.65 0.3 0.15 0.58 0.35 0.85 2 1 1 1 | 11 | 166.59/247.15 | 59.316 | 1.08 | schematic: CLK->Z 166.6 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.35 1.05 2 1 1 1 | 11 | 162.26/240.65 | 60.805 | 1.08 | schematic: CLK->Z 162.3 ps > target 144.4 ps at typ |
| 0.75 0.65 0.45 0.15 0.28 0.4 0.75 2 1 1 1 | 11 | 177.09/263.1 | 60.977 | 1.08 | schematic: CLK->Z 177.1 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.55 0.85 2 1 1 1 | 11 | 175.18/260.74 | 61.284 | 1.08 | schematic: CLK->Z 175.2 ps > target 144.4 ps at typ |
| 0.85 0.65 0.35 0.15 0.58 0.3 0.95 3 1 1 1 | 13 | 161.02/238.2 | 67.626 | 1.08 | schematic: CLK->Z 161.0 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.35 0.65 3 1 1 1 | 12 | 170.59/253.94 | 62.057 | 1.08 | schematic: CLK->Z 170.6 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.18 0.35 0.85 3 1 1 1 | 12 | 173.15/257.76 | 65.256 | 1.08 | schematic: CLK->Z 173.2 ps > target 144.4 ps at typ |
| 0.45 0.65 0.3 0.15 0.38 0.35 0.85 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.3 0.15 0.38 0.35 0.85 3 1 1 1 | 12 | 165.82/246.69 | 64.491 | 1.08 | schematic: CLK->Z 165.8 ps > target 144.4 ps at typ |
| 0.85 0.65 0.3 0.15 0.38 0.35 0.85 3 1 1 1 | 12 | 165.01/244.21 | 66.887 | 1.08 | schematic: CLK->Z 165.0 ps > target 144.4 ps at typ |
| 0.65 0.65 0.5 0.15 0.38 0.35 0.85 3 1 1 1 | 12 | 167.73/250.23 | 65.42 | 1.08 | schematic: CLK->Z 167.7 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.35 0.85 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.65 0.3 0.35 0.38 0.35 0.85 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.65 0.3 0.15 0.58 0.35 0.85 3 1 1 1 | 12 | 164.65/244.87 | 64.619 | 1.08 | schematic: CLK->Z 164.7 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.35 1.05 3 1 1 1 | 12 | 164.62/245.26 | 66.971 | 1.08 | schematic: CLK->Z 164.6 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.55 0.85 3 1 1 1 | 12 | 176.24/263.24 | 67.622 | 1.08 | schematic: CLK->Z 176.2 ps > target 144.4 ps at typ |
| 0.85 0.65 0.35 0.15 0.58 0.3 0.85 4 1 1 1 | 14 | 164.58/244.16 | 71.499 | 1.08 | schematic: CLK->Z 164.6 ps > target 144.4 ps at typ |
| 0.85 0.65 0.35 0.15 0.58 0.3 0.95 4 1 1 1 | 14 | 164.59/244.37 | 73.185 | 1.08 | schematic: CLK->Z 164.6 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.35 0.65 4 1 1 1 | 13 | 171.98/256.72 | 66.549 | 1.08 | schematic: CLK->Z 172.0 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.18 0.35 0.85 4 1 1 1 | 13 | 178.5/267.07 | 70.672 | 1.08 | schematic: CLK->Z 178.5 ps > target 144.4 ps at typ |
| 0.45 0.65 0.3 0.15 0.38 0.35 0.85 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.3 0.15 0.38 0.35 0.85 4 1 1 1 | 13 | 170.63/254.98 | 69.905 | 1.08 | schematic: CLK->Z 170.6 ps > target 144.4 ps at typ |
| 0.85 0.65 0.3 0.15 0.38 0.35 0.85 4 1 1 1 | 13 | 168.04/249.52 | 72.408 | 1.08 | schematic: CLK->Z 168.0 ps > target 144.4 ps at typ |
| 0.65 0.65 0.5 0.15 0.38 0.35 0.85 4 1 1 1 | 13 | 172.54/258.54 | 70.65 | 1.08 | schematic: CLK->Z 172.5 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.35 0.85 4 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.65 0.3 0.35 0.38 0.35 0.85 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.65 0.3 0.15 0.58 0.35 0.85 4 1 1 1 | 14 | 169.25/252.76 | 70.026 | 1.08 | schematic: CLK->Z 169.3 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.35 1.05 4 1 1 1 | 13 | 171.96/257.61 | 73.323 | 1.08 | schematic: CLK->Z 172.0 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.55 0.85 4 1 1 1 | 13 | 183.73/275.72 | 74.279 | 1.08 | schematic: CLK->Z 183.7 ps > target 144.4 ps at typ |
| 0.65 0.7 0.3 0.15 0.48 0.3 1.05 1 1 1 1 | 10 | 177.5/263.8 | 54.672 | 1.08 | schematic: CLK->Z 177.5 ps > target 144.4 ps at typ |
| 0.6 0.7 0.3 0.15 0.48 0.3 1.05 1 1 1 1 | 10 | 177.11/263.64 | 54.087 | 1.08 | schematic: CLK->Z 177.1 ps > target 144.4 ps at typ |
| 0.65 0.7 0.35 0.15 0.48 0.3 1.05 1 1 1 1 | 10 | 177.98/264.67 | 54.908 | 1.08 | schematic: CLK->Z 178.0 ps > target 144.4 ps at typ |
| 0.65 0.7 0.3 0.15 0.48 0.35 1.05 1 1 1 1 | 10 | 178.61/265.53 | 54.943 | 1.08 | schematic: CLK->Z 178.6 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.75 1 1 1 1 | 10 | 201.93/302.03 | 54.005 | 1.08 | schematic: CLK->Z 201.9 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.58 0.3 0.75 1 1 1 1 | 10 | 201.76/301.9 | 54.042 | 1.08 | schematic: CLK->Z 201.8 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.58 0.3 0.85 1 1 1 1 | 10 | 190.55/284.36 | 54.415 | 1.08 | schematic: CLK->Z 190.6 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.18 0.3 0.95 1 1 1 1 | 9 | 188.19/279.41 | 55.69 | 1.08 | schematic: CLK->Z 188.2 ps > target 144.4 ps at typ |
| 0.45 0.75 0.35 0.15 0.38 0.3 0.95 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.95 1 1 1 1 | 10 | 182.22/271.29 | 54.712 | 1.08 | schematic: CLK->Z 182.2 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.38 0.3 0.95 1 1 1 1 | 10 | 184.66/273.83 | 57.069 | 1.08 | schematic: CLK->Z 184.7 ps > target 144.4 ps at typ |
| 0.65 0.75 0.55 0.15 0.38 0.3 0.95 1 1 1 1 | 10 | 184.02/274.44 | 55.596 | 1.08 | schematic: CLK->Z 184.0 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.95 1 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.95 1 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.35 0.35 0.38 0.3 0.95 1 1 1 1 | 10 | 196.91/295.84 | 58.146 | 1.08 | schematic: CLK->Z 196.9 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.48 0.3 0.95 1 1 1 1 | 10 | 181.86/270.82 | 54.714 | 1.08 | schematic: CLK->Z 181.9 ps > target 144.4 ps at typ |
| 0.45 0.75 0.35 0.15 0.58 0.3 0.95 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.55 0.75 0.35 0.15 0.58 0.3 0.95 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.35 0.15 0.58 0.3 0.95 1 1 1 1 | 10 | 181.93/270.98 | 54.799 | 1.08 | schematic: CLK->Z 181.9 ps > target 144.4 ps at typ |
| 0.75 0.75 0.35 0.15 0.58 0.3 0.95 1 1 1 1 | 10 | 183.07/271.99 | 55.97 | 1.08 | schematic: CLK->Z 183.1 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.58 0.3 0.95 1 1 1 1 | 10 | 184.58/273.79 | 57.14 | 1.08 | schematic: CLK->Z 184.6 ps > target 144.4 ps at typ |
| 0.65 0.75 0.45 0.15 0.58 0.3 0.95 1 1 1 1 | 10 | 182.85/272.6 | 55.251 | 1.08 | schematic: CLK->Z 182.8 ps > target 144.4 ps at typ |
| 0.65 0.75 0.55 0.15 0.58 0.3 0.95 1 1 1 1 | 10 | 183.74/274.17 | 55.686 | 1.08 | schematic: CLK->Z 183.7 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.58 0.3 0.95 1 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.35 0.15 0.58 0.3 0.95 1 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.35 0.25 0.58 0.3 0.95 1 1 1 1 | 10 | 189.3/282.86 | 56.672 | 1.08 | schematic: CLK->Z 189.3 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.35 0.58 0.3 0.95 1 1 1 1 | 10 | 196.94/295.09 | 58.579 | 1.08 | schematic: CLK->Z 196.9 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.48 0.3 1.0 1 1 1 1 | 10 | 177.81/264.47 | 54.671 | 1.08 | schematic: CLK->Z 177.8 ps > target 144.4 ps at typ |
| 0.6 0.75 0.3 0.15 0.48 0.3 1.0 1 1 1 1 | 10 | 177.48/264.43 | 54.086 | 1.08 | schematic: CLK->Z 177.5 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.48 0.3 1.0 1 1 1 1 | 10 | 178.29/265.31 | 54.906 | 1.08 | schematic: CLK->Z 178.3 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 1.05 1 1 1 1 | 10 | 175.49/260.9 | 55.087 | 1.08 | schematic: CLK->Z 175.5 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.43 0.3 1.05 1 1 1 1 | 10 | 174.76/259.71 | 54.844 | 1.08 | schematic: CLK->Z 174.8 ps > target 144.4 ps at typ |
| 0.6 0.75 0.3 0.15 0.43 0.3 1.05 1 1 1 1 | 10 | 174.47/259.75 | 54.259 | 1.08 | schematic: CLK->Z 174.5 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.43 0.3 1.05 1 1 1 1 | 10 | 175.23/260.55 | 55.08 | 1.08 | schematic: CLK->Z 175.2 ps > target 144.4 ps at typ |
| 0.55 0.75 0.3 0.15 0.48 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.3 0.15 0.48 0.3 1.05 1 1 1 1 | 10 | 174.64/259.57 | 54.863 | 1.08 | schematic: CLK->Z 174.6 ps > target 144.4 ps at typ |
| 0.6 0.75 0.3 0.15 0.48 0.3 1.05 1 1 1 1 | 10 | 174.33/259.57 | 54.279 | 1.08 | schematic: CLK->Z 174.3 ps > target 144.4 ps at typ |
| 0.7 0.75 0.3 0.15 0.48 0.3 1.05 1 1 1 1 | 10 | 175.11/259.88 | 55.448 | 1.08 | schematic: CLK->Z 175.1 ps > target 144.4 ps at typ |
| 0.55 0.75 0.35 0.15 0.48 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.35 0.15 0.48 0.3 1.05 1 1 1 1 | 10 | 175.12/260.41 | 55.1 | 1.08 | schematic: CLK->Z 175.1 ps > target 144.4 ps at typ |
| 0.6 0.75 0.35 0.15 0.48 0.3 1.05 1 1 1 1 | 10 | 174.82/260.45 | 54.515 | 1.08 | schematic: CLK->Z 174.8 ps > target 144.4 ps at typ |
| 0.75 0.75 0.35 0.15 0.48 0.3 1.05 1 1 1 1 | 10 | 176.14/261.23 | 56.271 | 1.08 | schematic: CLK->Z 176.1 ps > target 144.4 ps at typ |
| 0.7 0.75 0.35 0.15 0.48 0.3 1.05 1 1 1 1 | 10 | 175.57/260.69 | 55.685 | 1.08 | schematic: CLK->Z 175.6 ps > target 144.4 ps at typ |
| 0.65 0.75 0.4 0.15 0.48 0.3 1.05 1 1 1 1 | 10 | 175.58/261.22 | 55.329 | 1.08 | schematic: CLK->Z 175.6 ps > target 144.4 ps at typ |
| 0.65 0.75 0.45 0.15 0.48 0.3 1.05 1 1 1 1 | 10 | 176.03/262.02 | 55.555 | 1.08 | schematic: CLK->Z 176.0 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.48 0.3 1.05 1 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.6 0.75 0.3 0.15 0.48 0.3 1.05 1 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.35 0.15 0.48 0.3 1.05 1 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.3 0.2 0.48 0.3 1.05 1 1 1 1 | 10 | 177.96/265.1 | 55.716 | 1.08 | schematic: CLK->Z 178.0 ps > target 144.4 ps at typ |
| 0.6 0.75 0.3 0.2 0.48 0.3 1.05 1 1 1 1 | 10 | 177.77/265.34 | 55.13 | 1.08 | schematic: CLK->Z 177.8 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.2 0.48 0.3 1.05 1 1 1 1 | 10 | 178.43/265.94 | 55.953 | 1.08 | schematic: CLK->Z 178.4 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.25 0.48 0.3 1.05 1 1 1 1 | 10 | 181.89/271.58 | 56.827 | 1.08 | schematic: CLK->Z 181.9 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.53 0.3 1.05 1 1 1 1 | 10 | 174.62/259.56 | 54.902 | 1.08 | schematic: CLK->Z 174.6 ps > target 144.4 ps at typ |
| 0.6 0.75 0.3 0.15 0.53 0.3 1.05 1 1 1 1 | 10 | 174.29/259.55 | 54.319 | 1.08 | schematic: CLK->Z 174.3 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.53 0.3 1.05 1 1 1 1 | 10 | 175.1/260.41 | 55.139 | 1.08 | schematic: CLK->Z 175.1 ps > target 144.4 ps at typ |
| 0.55 0.75 0.35 0.15 0.58 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.35 0.15 0.58 0.3 1.05 1 1 1 1 | 10 | 175.16/260.52 | 55.192 | 1.08 | schematic: CLK->Z 175.2 ps > target 144.4 ps at typ |
| 0.75 0.75 0.35 0.15 0.58 0.3 1.05 1 1 1 1 | 10 | 176.22/261.39 | 56.361 | 1.08 | schematic: CLK->Z 176.2 ps > target 144.4 ps at typ |
| 0.65 0.75 0.45 0.15 0.58 0.3 1.05 1 1 1 1 | 10 | 176.08/262.14 | 55.648 | 1.08 | schematic: CLK->Z 176.1 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.58 0.3 1.05 1 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.35 0.15 0.58 0.3 1.05 1 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.35 0.25 0.58 0.3 1.05 1 1 1 1 | 10 | 182.16/271.85 | 57.037 | 1.08 | schematic: CLK->Z 182.2 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.48 0.3 1.1 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.75 0.3 0.15 0.48 0.3 1.1 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.35 0.15 0.48 0.3 1.1 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.35 0.15 0.38 0.3 1.15 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.35 0.15 0.48 0.3 1.15 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.35 0.15 0.58 0.3 1.15 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.3 0.15 0.48 0.35 0.95 1 1 1 1 | 10 | 182.5/271.73 | 54.754 | 1.08 | schematic: CLK->Z 182.5 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.58 0.35 0.95 1 1 1 1 | 10 | 182.56/271.86 | 54.837 | 1.08 | schematic: CLK->Z 182.6 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.48 0.35 1.0 1 1 1 1 | 10 | 178.92/266.18 | 54.943 | 1.08 | schematic: CLK->Z 178.9 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.38 0.35 1.05 1 1 1 1 | 10 | 176.12/261.78 | 55.126 | 1.08 | schematic: CLK->Z 176.1 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.43 0.35 1.05 1 1 1 1 | 10 | 175.85/261.41 | 55.117 | 1.08 | schematic: CLK->Z 175.8 ps > target 144.4 ps at typ |
| 0.55 0.75 0.3 0.15 0.48 0.35 1.05 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.3 0.15 0.48 0.35 1.05 1 1 1 1 | 10 | 175.72/261.25 | 55.135 | 1.08 | schematic: CLK->Z 175.7 ps > target 144.4 ps at typ |
| 0.6 0.75 0.3 0.15 0.48 0.35 1.05 1 1 1 1 | 10 | 175.45/261.33 | 54.551 | 1.08 | schematic: CLK->Z 175.5 ps > target 144.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.48 0.35 1.05 1 1 1 1 | 10 | 176.71/262.02 | 56.305 | 1.08 | schematic: CLK->Z 176.7 ps > target 144.4 ps at typ |
| 0.7 0.75 0.3 0.15 0.48 0.35 1.05 1 1 1 1 | 10 | 176.15/261.51 | 55.72 | 1.08 | schematic: CLK->Z 176.2 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.48 0.35 1.05 1 1 1 1 | 10 | 176.2/262.09 | 55.372 | 1.08 | schematic: CLK->Z 176.2 ps > target 144.4 ps at typ |
| 0.65 0.75 0.4 0.15 0.48 0.35 1.05 1 1 1 1 | 10 | 176.66/262.91 | 55.602 | 1.08 | schematic: CLK->Z 176.7 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.48 0.35 1.05 1 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.3 0.2 0.48 0.35 1.05 1 1 1 1 | 10 | 179.05/266.81 | 55.988 | 1.08 | schematic: CLK->Z 179.0 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.25 0.48 0.35 1.05 1 1 1 1 | 10 | 182.51/272.46 | 56.862 | 1.08 | schematic: CLK->Z 182.5 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.53 0.35 1.05 1 1 1 1 | 10 | 175.7/261.24 | 55.173 | 1.08 | schematic: CLK->Z 175.7 ps > target 144.4 ps at typ |
| 0.55 0.75 0.3 0.15 0.58 0.35 1.05 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.3 0.15 0.58 0.35 1.05 1 1 1 1 | 10 | 175.75/261.34 | 55.225 | 1.08 | schematic: CLK->Z 175.8 ps > target 144.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.58 0.35 1.05 1 1 1 1 | 10 | 176.78/262.16 | 56.392 | 1.08 | schematic: CLK->Z 176.8 ps > target 144.4 ps at typ |
| 0.65 0.75 0.4 0.15 0.58 0.35 1.05 1 1 1 1 | 10 | 176.69/263.01 | 55.693 | 1.08 | schematic: CLK->Z 176.7 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.58 0.35 1.05 1 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.3 0.25 0.58 0.35 1.05 1 1 1 1 | 10 | 182.75/272.7 | 57.069 | 1.08 | schematic: CLK->Z 182.8 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.48 0.35 1.1 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.3 0.15 0.48 0.35 1.15 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.3 0.15 0.58 0.35 1.15 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 1 1 1 1 | 10 | 245.48/370.62 | 56.789 | 1.08 | schematic: CLK->Z 245.5 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.58 0.4 0.95 1 1 1 1 | 10 | 184.14/274.43 | 55.341 | 1.08 | schematic: CLK->Z 184.1 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.48 0.4 1.05 1 1 1 1 | 10 | 176.79/262.92 | 55.406 | 1.08 | schematic: CLK->Z 176.8 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.48 0.4 1.05 1 1 1 1 | 10 | 177.26/263.77 | 55.642 | 1.08 | schematic: CLK->Z 177.3 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.58 0.4 1.05 1 1 1 1 | 10 | 177.29/263.85 | 55.731 | 1.08 | schematic: CLK->Z 177.3 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.48 0.45 1.05 1 1 1 1 | 10 | 177.85/264.59 | 55.675 | 1.08 | schematic: CLK->Z 177.9 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.58 0.45 1.05 1 1 1 1 | 10 | 177.86/264.65 | 55.761 | 1.08 | schematic: CLK->Z 177.9 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.5 0.95 1 1 1 1 | 10 | 186.71/278.31 | 55.806 | 1.08 | schematic: CLK->Z 186.7 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.58 0.5 0.95 1 1 1 1 | 10 | 186.32/277.83 | 55.876 | 1.08 | schematic: CLK->Z 186.3 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.8 1.1 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.55 2 1 1 1 | 11 | 179.06/267.23 | 56.94 | 1.08 | schematic: CLK->Z 179.1 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.18 0.3 0.75 2 1 1 1 | 11 | 169.52/251.04 | 59.283 | 1.08 | schematic: CLK->Z 169.5 ps > target 144.4 ps at typ |
| 0.45 0.75 0.35 0.15 0.38 0.3 0.75 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.75 2 1 1 1 | 11 | 163.53/242.51 | 58.491 | 1.08 | schematic: CLK->Z 163.5 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.38 0.3 0.75 2 1 1 1 | 11 | 164.48/242.63 | 60.825 | 1.08 | schematic: CLK->Z 164.5 ps > target 144.4 ps at typ |
| 0.65 0.75 0.55 0.15 0.38 0.3 0.75 2 1 1 1 | 11 | 165.32/245.73 | 59.423 | 1.08 | schematic: CLK->Z 165.3 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.75 2 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.75 2 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.35 0.35 0.38 0.3 0.75 2 1 1 1 | 11 | 176.08/264.17 | 61.65 | 1.08 | schematic: CLK->Z 176.1 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.58 0.3 0.75 2 1 1 1 | 11 | 162.89/241.63 | 58.622 | 1.08 | schematic: CLK->Z 162.9 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.58 0.3 0.85 2 1 1 1 | 11 | 158.48/234.78 | 59.432 | 1.08 | schematic: CLK->Z 158.5 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.18 0.3 0.95 2 1 1 1 | 11 | 161.9/239.42 | 60.796 | 1.08 | schematic: CLK->Z 161.9 ps > target 144.4 ps at typ |
| 0.45 0.75 0.35 0.15 0.38 0.3 0.95 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.95 2 1 1 1 | 11 | 156.06/231.01 | 60.091 | 1.08 | schematic: CLK->Z 156.1 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.38 0.3 0.95 2 1 1 1 | 11 | 156.42/230.16 | 62.419 | 1.08 | schematic: CLK->Z 156.4 ps > target 144.4 ps at typ |
| 0.65 0.75 0.55 0.15 0.38 0.3 0.95 2 1 1 1 | 11 | 157.83/234.21 | 61.049 | 1.08 | schematic: CLK->Z 157.8 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.95 2 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.95 2 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.35 0.35 0.38 0.3 0.95 2 1 1 1 | 11 | 167.78/251.42 | 63.146 | 1.08 | schematic: CLK->Z 167.8 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.48 0.3 0.95 2 1 1 1 | 11 | 155.52/230.22 | 60.135 | 1.08 | schematic: CLK->Z 155.5 ps > target 144.4 ps at typ |
| 0.45 0.75 0.35 0.15 0.58 0.3 0.95 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.55 0.75 0.35 0.15 0.58 0.3 0.95 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.35 0.15 0.58 0.3 0.95 2 1 1 1 | 11 | 155.36/230.0 | 60.246 | 1.08 | schematic: CLK->Z 155.4 ps > target 144.4 ps at typ |
| 0.75 0.75 0.35 0.15 0.58 0.3 0.95 2 1 1 1 | 11 | 155.34/229.11 | 61.402 | 1.08 | schematic: CLK->Z 155.3 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.58 0.3 0.95 2 1 1 1 | 11 | 155.94/229.47 | 62.561 | 1.08 | schematic: CLK->Z 155.9 ps > target 144.4 ps at typ |
| 0.65 0.75 0.45 0.15 0.58 0.3 0.95 2 1 1 1 | 11 | 156.27/231.66 | 60.736 | 1.08 | schematic: CLK->Z 156.3 ps > target 144.4 ps at typ |
| 0.65 0.75 0.55 0.15 0.58 0.3 0.95 2 1 1 1 | 11 | 157.14/233.23 | 61.208 | 1.08 | schematic: CLK->Z 157.1 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.58 0.3 0.95 2 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.35 0.15 0.58 0.3 0.95 2 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.35 0.25 0.58 0.3 0.95 2 1 1 1 | 11 | 160.93/239.35 | 61.969 | 1.08 | schematic: CLK->Z 160.9 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.35 0.58 0.3 0.95 2 1 1 1 | 11 | 166.73/248.98 | 63.711 | 1.08 | schematic: CLK->Z 166.7 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.58 0.3 1.05 2 1 1 1 | 11 | 153.13/226.67 | 61.063 | 1.08 | schematic: CLK->Z 153.1 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 1.15 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.35 0.15 0.58 0.3 1.15 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.3 0.15 0.58 0.35 0.85 2 1 1 1 | 11 | 159.82/236.76 | 59.706 | 1.08 | schematic: CLK->Z 159.8 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.58 0.35 0.95 2 1 1 1 | 11 | 156.64/231.9 | 60.518 | 1.08 | schematic: CLK->Z 156.6 ps > target 144.4 ps at typ |
| 0.75 0.75 0.3 0.15 0.58 0.35 0.95 2 1 1 1 | 11 | 156.53/230.87 | 61.682 | 1.08 | schematic: CLK->Z 156.5 ps > target 144.4 ps at typ |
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
| 0.65 0.75 0.35 0.15 0.58 0.4 0.95 2 1 1 1 | 11 | 158.85/235.53 | 61.283 | 1.08 | schematic: CLK->Z 158.8 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.5 0.75 2 1 1 1 | 11 | 171.08/254.48 | 60.595 | 1.08 | schematic: CLK->Z 171.1 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.5 0.95 2 1 1 1 | 11 | 163.13/242.25 | 62.181 | 1.08 | schematic: CLK->Z 163.1 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.58 0.5 0.95 2 1 1 1 | 11 | 162.29/240.99 | 62.311 | 1.08 | schematic: CLK->Z 162.3 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.55 1.0 2 1 1 2 | 15 | 189.97/285.69 | 79.523 | 1.08 | schematic: CLK->Z 190.0 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.6 0.55 2 1 1 1 | 11 | 195.13/292.3 | 62.853 | 1.08 | schematic: CLK->Z 195.1 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 2 1 1 2 | 15 | 195.63/294.77 | 81.658 | 1.08 | schematic: CLK->Z 195.6 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.3 0.35 3 1 1 1 | 12 | 192.51/290.52 | 61.119 | 1.08 | schematic: CLK->Z 192.5 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.55 3 1 1 1 | 12 | 165.94/246.99 | 60.701 | 1.08 | schematic: CLK->Z 165.9 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.18 0.3 0.75 3 1 1 1 | 12 | 164.09/243.43 | 63.81 | 1.08 | schematic: CLK->Z 164.1 ps > target 144.4 ps at typ |
| 0.45 0.75 0.35 0.15 0.38 0.3 0.75 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.75 3 1 1 1 | 12 | 157.89/234.3 | 63.108 | 1.08 | schematic: CLK->Z 157.9 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.38 0.3 0.75 3 1 1 1 | 12 | 157.1/231.55 | 65.436 | 1.08 | schematic: CLK->Z 157.1 ps > target 144.4 ps at typ |
| 0.65 0.75 0.55 0.15 0.38 0.3 0.75 3 1 1 1 | 12 | 159.67/237.52 | 64.069 | 1.08 | schematic: CLK->Z 159.7 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.75 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.75 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.35 0.35 0.38 0.3 0.75 3 1 1 1 | 12 | 169.48/254.78 | 66.108 | 1.08 | schematic: CLK->Z 169.5 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.58 0.3 0.75 3 1 1 1 | 12 | 157.02/232.98 | 63.256 | 1.08 | schematic: CLK->Z 157.0 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.58 0.3 0.75 3 1 1 1 | 13 | 156.48/230.62 | 65.574 | 1.08 | schematic: CLK->Z 156.5 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.58 0.3 0.85 3 1 1 1 | 13 | 154.26/227.22 | 66.805 | 1.08 | schematic: CLK->Z 154.3 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.18 0.3 0.95 3 1 1 1 | 12 | 161.34/239.58 | 66.197 | 1.08 | schematic: CLK->Z 161.3 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.18 0.3 0.95 3 1 1 1 | 12 | 158.47/233.52 | 68.564 | 1.08 | schematic: CLK->Z 158.5 ps > target 144.4 ps at typ |
| 0.45 0.75 0.35 0.15 0.38 0.3 0.95 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.95 3 1 1 1 | 12 | 155.16/230.36 | 65.551 | 1.08 | schematic: CLK->Z 155.2 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.38 0.3 0.95 3 1 1 1 | 12 | 153.57/226.26 | 67.892 | 1.08 | schematic: CLK->Z 153.6 ps > target 144.4 ps at typ |
| 0.65 0.75 0.55 0.15 0.38 0.3 0.95 3 1 1 1 | 12 | 156.91/233.55 | 66.514 | 1.08 | schematic: CLK->Z 156.9 ps > target 144.4 ps at typ |
| 0.85 0.75 0.55 0.15 0.38 0.3 0.95 3 1 1 1 | 12 | 155.11/229.1 | 68.815 | 1.08 | schematic: CLK->Z 155.1 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.95 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.85 0.75 0.3 0.15 0.38 0.3 0.95 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.95 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.85 0.75 0.35 0.15 0.38 0.3 0.95 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.35 0.35 0.38 0.3 0.95 3 1 1 1 | 12 | 166.3/250.23 | 68.482 | 1.08 | schematic: CLK->Z 166.3 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.35 0.38 0.3 0.95 3 1 1 1 | 12 | 162.93/242.76 | 70.846 | 1.08 | schematic: CLK->Z 162.9 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.48 0.3 0.95 3 1 1 1 | 12 | 153.06/225.48 | 67.935 | 1.08 | schematic: CLK->Z 153.1 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.58 0.3 0.95 3 1 1 1 | 12 | 154.23/228.92 | 65.713 | 1.08 | schematic: CLK->Z 154.2 ps > target 144.4 ps at typ |
| 0.75 0.75 0.35 0.15 0.58 0.3 0.95 3 1 1 1 | 12 | 153.12/226.24 | 66.873 | 1.08 | schematic: CLK->Z 153.1 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.58 0.3 0.95 3 1 1 1 | 13 | 152.88/225.21 | 68.044 | 1.08 | schematic: CLK->Z 152.9 ps > target 144.4 ps at typ |
| 0.95 0.75 0.35 0.15 0.58 0.3 0.95 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.45 0.15 0.58 0.3 0.95 3 1 1 1 | 13 | 153.69/226.7 | 68.493 | 1.08 | schematic: CLK->Z 153.7 ps > target 144.4 ps at typ |
| 0.85 0.75 0.55 0.15 0.58 0.3 0.95 3 1 1 1 | 13 | 154.46/228.11 | 68.973 | 1.08 | schematic: CLK->Z 154.5 ps > target 144.4 ps at typ |
| 0.85 0.75 0.3 0.15 0.58 0.3 0.95 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.85 0.75 0.35 0.15 0.58 0.3 0.95 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.85 0.75 0.35 0.25 0.58 0.3 0.95 3 1 1 1 | 13 | 157.32/232.76 | 69.719 | 1.08 | schematic: CLK->Z 157.3 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.35 0.58 0.3 0.95 3 1 1 1 | 12 | 161.92/240.47 | 71.409 | 1.08 | schematic: CLK->Z 161.9 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.58 0.3 1.05 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.35 0.15 0.38 0.3 1.15 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.35 0.15 0.38 0.3 1.15 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.35 0.15 0.58 0.3 1.15 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.3 0.15 0.58 0.35 0.85 3 1 1 1 | 12 | 157.15/233.23 | 65.034 | 1.08 | schematic: CLK->Z 157.2 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.58 0.35 0.95 3 1 1 1 | 12 | 156.12/231.78 | 66.281 | 1.08 | schematic: CLK->Z 156.1 ps > target 144.4 ps at typ |
| 0.75 0.75 0.65 0.15 0.28 0.4 0.55 3 1 1 1 | 12 | 174.65/260.42 | 64.966 | 1.08 | schematic: CLK->Z 174.7 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.58 0.4 0.95 3 1 1 1 | 13 | 157.01/231.73 | 69.598 | 1.08 | schematic: CLK->Z 157.0 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.5 0.75 3 1 1 1 | 12 | 167.99/250.33 | 66.199 | 1.08 | schematic: CLK->Z 168.0 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.5 0.95 3 1 1 1 | 12 | 164.72/245.53 | 68.644 | 1.08 | schematic: CLK->Z 164.7 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.38 0.5 0.95 3 1 1 1 | 12 | 161.92/239.47 | 71.035 | 1.08 | schematic: CLK->Z 161.9 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.58 0.5 0.95 3 1 1 1 | 13 | 161.1/238.19 | 71.159 | 1.08 | schematic: CLK->Z 161.1 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.75 1.0 3 1 1 2 | 16 | 194.95/294.51 | 89.261 | 1.08 | schematic: CLK->Z 194.9 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.55 4 1 1 1 | 13 | 163.71/243.9 | 64.491 | 1.08 | schematic: CLK->Z 163.7 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.38 0.3 0.55 4 1 1 1 | 13 | 162.34/240.22 | 66.825 | 1.08 | schematic: CLK->Z 162.3 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.18 0.3 0.75 4 1 1 1 | 13 | 166.41/247.85 | 68.422 | 1.08 | schematic: CLK->Z 166.4 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.18 0.3 0.75 4 1 1 1 | 13 | 162.63/240.3 | 70.817 | 1.08 | schematic: CLK->Z 162.6 ps > target 144.4 ps at typ |
| 0.45 0.75 0.35 0.15 0.38 0.3 0.75 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.75 4 1 1 1 | 13 | 159.86/237.97 | 67.746 | 1.08 | schematic: CLK->Z 159.9 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.38 0.3 0.75 4 1 1 1 | 13 | 157.45/232.54 | 70.115 | 1.08 | schematic: CLK->Z 157.4 ps > target 144.4 ps at typ |
| 0.65 0.75 0.55 0.15 0.38 0.3 0.75 4 1 1 1 | 13 | 161.61/241.2 | 68.671 | 1.08 | schematic: CLK->Z 161.6 ps > target 144.4 ps at typ |
| 0.85 0.75 0.55 0.15 0.38 0.3 0.75 4 1 1 1 | 13 | 159.0/235.42 | 70.972 | 1.08 | schematic: CLK->Z 159.0 ps > target 144.4 ps at typ |
| 0.65 0.75 0.3 0.15 0.38 0.3 0.75 4 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.85 0.75 0.3 0.15 0.38 0.3 0.75 4 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.75 4 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.85 0.75 0.35 0.15 0.38 0.3 0.75 4 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.75 0.35 0.35 0.38 0.3 0.75 4 1 1 1 | 13 | 171.21/258.4 | 70.672 | 1.08 | schematic: CLK->Z 171.2 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.35 0.38 0.3 0.75 4 1 1 1 | 13 | 166.94/249.41 | 73.066 | 1.08 | schematic: CLK->Z 166.9 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.58 0.3 0.75 4 1 1 1 | 14 | 158.8/236.33 | 67.894 | 1.08 | schematic: CLK->Z 158.8 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.58 0.3 0.75 4 1 1 1 | 14 | 156.68/231.34 | 70.254 | 1.08 | schematic: CLK->Z 156.7 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.48 0.3 0.85 4 1 1 1 | 13 | 156.13/230.62 | 71.827 | 1.08 | schematic: CLK->Z 156.1 ps > target 144.4 ps at typ |
| 0.75 0.75 0.35 0.15 0.58 0.3 0.85 4 1 1 1 | 14 | 156.69/232.19 | 70.731 | 1.08 | schematic: CLK->Z 156.7 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.58 0.3 0.85 4 1 1 1 | 14 | 155.9/230.26 | 71.932 | 1.08 | schematic: CLK->Z 155.9 ps > target 144.4 ps at typ |
| 0.95 0.75 0.35 0.15 0.58 0.3 0.85 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.75 0.45 0.15 0.58 0.3 0.85 4 1 1 1 | 14 | 156.7/231.77 | 72.287 | 1.08 | schematic: CLK->Z 156.7 ps > target 144.4 ps at typ |
| 0.85 0.75 0.3 0.15 0.58 0.3 0.85 4 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.85 0.75 0.35 0.15 0.58 0.3 0.85 4 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.85 0.75 0.35 0.25 0.58 0.3 0.85 4 1 1 1 | 14 | 160.26/237.76 | 73.587 | 1.08 | schematic: CLK->Z 160.3 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.18 0.3 0.95 4 1 1 1 | 13 | 161.8/239.44 | 74.137 | 1.08 | schematic: CLK->Z 161.8 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.95 4 1 1 1 | 13 | 159.95/238.59 | 71.054 | 1.08 | schematic: CLK->Z 159.9 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.38 0.3 0.95 4 1 1 1 | 13 | 156.59/231.54 | 73.473 | 1.08 | schematic: CLK->Z 156.6 ps > target 144.4 ps at typ |
| 0.85 0.75 0.55 0.15 0.38 0.3 0.95 4 1 1 1 | 13 | 158.12/234.39 | 74.219 | 1.08 | schematic: CLK->Z 158.1 ps > target 144.4 ps at typ |
| 0.85 0.75 0.3 0.15 0.38 0.3 0.95 4 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.85 0.75 0.35 0.15 0.38 0.3 0.95 4 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.85 0.75 0.35 0.35 0.38 0.3 0.95 4 1 1 1 | 13 | 165.83/248.08 | 76.377 | 1.08 | schematic: CLK->Z 165.8 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.48 0.3 0.95 4 1 1 1 | 13 | 156.0/230.61 | 73.515 | 1.08 | schematic: CLK->Z 156.0 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.58 0.3 0.95 4 1 1 1 | 14 | 158.83/236.81 | 71.211 | 1.08 | schematic: CLK->Z 158.8 ps > target 144.4 ps at typ |
| 0.75 0.75 0.35 0.15 0.58 0.3 0.95 4 1 1 1 | 14 | 156.76/232.5 | 72.407 | 1.08 | schematic: CLK->Z 156.8 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.58 0.3 0.95 4 1 1 1 | 14 | 155.76/230.22 | 73.621 | 1.08 | schematic: CLK->Z 155.8 ps > target 144.4 ps at typ |
| 0.95 0.75 0.35 0.15 0.58 0.3 0.95 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.45 0.15 0.58 0.3 0.95 4 1 1 1 | 14 | 156.56/231.73 | 73.927 | 1.08 | schematic: CLK->Z 156.6 ps > target 144.4 ps at typ |
| 0.85 0.75 0.55 0.15 0.58 0.3 0.95 4 1 1 1 | 14 | 157.32/233.14 | 74.373 | 1.08 | schematic: CLK->Z 157.3 ps > target 144.4 ps at typ |
| 0.85 0.75 0.3 0.15 0.58 0.3 0.95 4 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.85 0.75 0.35 0.15 0.58 0.3 0.95 4 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.85 0.75 0.35 0.25 0.58 0.3 0.95 4 1 1 1 | 14 | 160.05/237.64 | 75.267 | 1.08 | schematic: CLK->Z 160.1 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.35 0.58 0.3 0.95 4 1 1 1 | 14 | 164.5/245.18 | 76.929 | 1.08 | schematic: CLK->Z 164.5 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.58 0.3 1.05 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.35 0.15 0.38 0.3 1.15 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.75 0.35 0.15 0.58 0.3 1.15 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.3 0.15 0.58 0.35 0.85 4 1 1 1 | 14 | 161.06/239.96 | 70.464 | 1.08 | schematic: CLK->Z 161.1 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.58 0.4 0.85 4 1 1 1 | 14 | 161.17/238.58 | 74.041 | 1.08 | schematic: CLK->Z 161.2 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.58 0.4 0.95 4 1 1 1 | 14 | 160.91/238.34 | 75.759 | 1.08 | schematic: CLK->Z 160.9 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.5 0.75 4 1 1 1 | 13 | 172.44/257.93 | 71.885 | 1.08 | schematic: CLK->Z 172.4 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.38 0.5 0.75 4 1 1 1 | 13 | 168.44/249.91 | 74.346 | 1.08 | schematic: CLK->Z 168.4 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.38 0.5 0.95 4 1 1 1 | 13 | 167.04/248.02 | 77.832 | 1.08 | schematic: CLK->Z 167.0 ps > target 144.4 ps at typ |
| 0.85 0.75 0.35 0.15 0.58 0.5 0.95 4 1 1 1 | 14 | 166.04/246.42 | 77.948 | 1.08 | schematic: CLK->Z 166.0 ps > target 144.4 ps at typ |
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
| 0.65 0.8 0.3 0.15 0.48 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.6 0.8 0.3 0.15 0.48 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.8 0.35 0.15 0.48 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.8 0.3 0.15 0.48 0.35 1.05 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.8 0.35 0.15 0.58 0.3 0.95 2 1 1 1 | 11 | 152.37/224.61 | 61.599 | 1.08 | schematic: CLK->Z 152.4 ps > target 144.4 ps at typ |
| 0.75 0.8 0.3 0.15 0.58 0.35 0.95 2 1 1 1 | 11 | 153.54/226.32 | 61.879 | 1.08 | schematic: CLK->Z 153.5 ps > target 144.4 ps at typ |
| 0.65 0.8 0.3 0.15 0.58 0.3 0.95 3 1 1 1 | 12 | 150.68/223.35 | 65.701 | 1.08 | schematic: CLK->Z 150.7 ps > target 144.4 ps at typ |
| 0.65 0.8 0.35 0.15 0.58 0.3 0.95 3 1 1 1 | 12 | 151.13/224.2 | 65.914 | 1.08 | schematic: CLK->Z 151.1 ps > target 144.4 ps at typ |
| 0.75 0.8 0.35 0.15 0.58 0.3 0.95 3 1 1 1 | 12 | 149.9/221.25 | 67.077 | 1.08 | schematic: CLK->Z 149.9 ps > target 144.4 ps at typ |
| 0.7 0.8 0.35 0.15 0.58 0.3 0.95 3 1 1 1 | 12 | 150.38/222.47 | 66.494 | 1.08 | schematic: CLK->Z 150.4 ps > target 144.4 ps at typ |
| 0.8 0.8 0.35 0.15 0.58 0.3 0.95 3 1 1 1 | 12 | 149.63/220.44 | 67.663 | 1.08 | schematic: CLK->Z 149.6 ps > target 144.4 ps at typ |
| 0.65 0.8 0.3 0.15 0.58 0.35 0.95 3 1 1 1 | 12 | 152.96/226.99 | 66.486 | 1.08 | schematic: CLK->Z 153.0 ps > target 144.4 ps at typ |
| 0.65 0.8 0.3 0.15 0.58 0.3 0.8 4 1 1 1 | 14 | 154.83/230.17 | 68.774 | 1.08 | schematic: CLK->Z 154.8 ps > target 144.4 ps at typ |
| 0.65 0.8 0.3 0.15 0.63 0.3 0.8 4 1 1 1 | 14 | 154.77/230.07 | 68.844 | 1.08 | schematic: CLK->Z 154.8 ps > target 144.4 ps at typ |
| 0.65 0.8 0.3 0.15 0.58 0.3 0.85 4 1 1 1 | 14 | 154.74/230.14 | 69.619 | 1.08 | schematic: CLK->Z 154.7 ps > target 144.4 ps at typ |
| 0.65 0.8 0.3 0.15 0.58 0.35 0.85 4 1 1 1 | 14 | 157.67/234.79 | 70.681 | 1.08 | schematic: CLK->Z 157.7 ps > target 144.4 ps at typ |
| 0.65 0.85 0.35 0.15 0.58 0.3 0.95 1 1 1 1 | 10 | 177.15/264.11 | 55.197 | 1.08 | schematic: CLK->Z 177.2 ps > target 144.4 ps at typ |
| 0.65 0.85 0.35 0.15 0.48 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.35 0.15 0.58 0.3 1.05 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.3 0.15 0.38 0.35 0.85 1 1 1 1 | 10 | 186.6/278.55 | 54.783 | 1.08 | schematic: CLK->Z 186.6 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.38 0.35 1.05 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.3 0.15 0.48 0.35 1.05 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.3 0.15 0.58 0.35 1.05 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.35 0.15 0.58 0.3 0.85 2 1 1 1 | 11 | 153.18/226.93 | 59.823 | 1.08 | schematic: CLK->Z 153.2 ps > target 144.4 ps at typ |
| 0.75 0.85 0.35 0.15 0.58 0.3 0.85 2 1 1 1 | 11 | 153.06/225.8 | 60.983 | 1.08 | schematic: CLK->Z 153.1 ps > target 144.4 ps at typ |
| 0.75 0.85 0.35 0.15 0.58 0.3 0.9 2 1 1 1 | 11 | 151.27/223.0 | 61.389 | 1.08 | schematic: CLK->Z 151.3 ps > target 144.4 ps at typ |
| 0.65 0.85 0.35 0.15 0.48 0.3 0.95 2 1 1 1 | 11 | 150.12/222.18 | 60.519 | 1.08 | schematic: CLK->Z 150.1 ps > target 144.4 ps at typ |
| 0.75 0.85 0.35 0.15 0.48 0.3 0.95 2 1 1 1 | 11 | 149.79/220.71 | 61.681 | 1.08 | schematic: CLK->Z 149.8 ps > target 144.4 ps at typ |
| 0.75 0.85 0.35 0.15 0.53 0.3 0.95 2 1 1 1 | 11 | 149.73/220.63 | 61.732 | 1.08 | schematic: CLK->Z 149.7 ps > target 144.4 ps at typ |
| 0.75 0.85 0.3 0.15 0.58 0.3 0.95 2 1 1 1 | 11 | 149.31/219.87 | 61.551 | 1.08 | schematic: CLK->Z 149.3 ps > target 144.4 ps at typ |
| 0.55 0.85 0.35 0.15 0.58 0.3 0.95 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.85 0.35 0.15 0.58 0.3 0.95 2 1 1 1 | 11 | 150.01/222.04 | 60.636 | 1.08 | schematic: CLK->Z 150.0 ps > target 144.4 ps at typ |
| 0.75 0.85 0.35 0.15 0.58 0.3 0.95 2 1 1 1 | 11 | 149.73/220.64 | 61.795 | 1.08 | schematic: CLK->Z 149.7 ps > target 144.4 ps at typ |
| 0.7 0.85 0.35 0.15 0.58 0.3 0.95 2 1 1 1 | 11 | 149.77/221.15 | 61.215 | 1.08 | schematic: CLK->Z 149.8 ps > target 144.4 ps at typ |
| 0.85 0.85 0.35 0.15 0.58 0.3 0.95 2 1 1 1 | 11 | 150.08/220.48 | 62.958 | 1.08 | schematic: CLK->Z 150.1 ps > target 144.4 ps at typ |
| 0.8 0.85 0.35 0.15 0.58 0.3 0.95 2 1 1 1 | 11 | 149.85/220.44 | 62.376 | 1.08 | schematic: CLK->Z 149.8 ps > target 144.4 ps at typ |
| 0.75 0.85 0.4 0.15 0.58 0.3 0.95 2 1 1 1 | 11 | 150.14/221.38 | 62.043 | 1.08 | schematic: CLK->Z 150.1 ps > target 144.4 ps at typ |
| 0.65 0.85 0.45 0.15 0.58 0.3 0.95 2 1 1 1 | 11 | 150.87/223.6 | 61.128 | 1.08 | schematic: CLK->Z 150.9 ps > target 144.4 ps at typ |
| 0.75 0.85 0.45 0.15 0.58 0.3 0.95 2 1 1 1 | 11 | 150.54/222.09 | 62.287 | 1.08 | schematic: CLK->Z 150.5 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.3 0.95 2 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.85 0.3 0.15 0.58 0.3 0.95 2 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.85 0.35 0.15 0.58 0.3 0.95 2 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.85 0.35 0.15 0.58 0.3 0.95 2 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.85 0.35 0.2 0.58 0.3 0.95 2 1 1 1 | 11 | 152.14/224.65 | 62.648 | 1.08 | schematic: CLK->Z 152.1 ps > target 144.4 ps at typ |
| 0.65 0.85 0.35 0.25 0.58 0.3 0.95 2 1 1 1 | 11 | 155.27/230.78 | 62.344 | 1.08 | schematic: CLK->Z 155.3 ps > target 144.4 ps at typ |
| 0.75 0.85 0.35 0.25 0.58 0.3 0.95 2 1 1 1 | 11 | 154.61/228.68 | 63.508 | 1.08 | schematic: CLK->Z 154.6 ps > target 144.4 ps at typ |
| 0.75 0.85 0.35 0.15 0.63 0.3 0.95 2 1 1 1 | 11 | 149.77/220.71 | 61.868 | 1.08 | schematic: CLK->Z 149.8 ps > target 144.4 ps at typ |
| 0.75 0.85 0.35 0.15 0.58 0.3 1.0 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.35 0.15 0.58 0.3 1.05 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.35 0.15 0.58 0.3 1.05 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.3 0.15 0.38 0.35 0.65 2 1 1 1 | 11 | 165.98/246.82 | 58.378 | 1.08 | schematic: CLK->Z 166.0 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.35 0.65 2 1 1 1 | 11 | 165.48/246.15 | 58.496 | 1.08 | schematic: CLK->Z 165.5 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.35 0.75 2 1 1 1 | 11 | 159.01/235.9 | 59.293 | 1.08 | schematic: CLK->Z 159.0 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.18 0.35 0.85 2 1 1 1 | 11 | 160.45/237.32 | 60.657 | 1.08 | schematic: CLK->Z 160.4 ps > target 144.4 ps at typ |
| 0.45 0.85 0.3 0.15 0.38 0.35 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.85 0.3 0.15 0.38 0.35 0.85 2 1 1 1 | 11 | 155.05/229.65 | 59.948 | 1.08 | schematic: CLK->Z 155.1 ps > target 144.4 ps at typ |
| 0.85 0.85 0.3 0.15 0.38 0.35 0.85 2 1 1 1 | 11 | 155.04/227.98 | 62.297 | 1.08 | schematic: CLK->Z 155.0 ps > target 144.4 ps at typ |
| 0.65 0.85 0.5 0.15 0.38 0.35 0.85 2 1 1 1 | 11 | 156.78/232.74 | 60.91 | 1.08 | schematic: CLK->Z 156.8 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.38 0.35 0.85 2 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.85 0.3 0.35 0.38 0.35 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.85 0.3 0.15 0.48 0.35 0.85 2 1 1 1 | 11 | 154.58/228.96 | 59.989 | 1.08 | schematic: CLK->Z 154.6 ps > target 144.4 ps at typ |
| 0.45 0.85 0.3 0.15 0.58 0.35 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.55 0.85 0.3 0.15 0.58 0.35 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.85 0.3 0.15 0.58 0.35 0.85 2 1 1 1 | 11 | 154.47/228.83 | 60.098 | 1.08 | schematic: CLK->Z 154.5 ps > target 144.4 ps at typ |
| 0.75 0.85 0.3 0.15 0.58 0.35 0.85 2 1 1 1 | 11 | 154.26/227.55 | 61.263 | 1.08 | schematic: CLK->Z 154.3 ps > target 144.4 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.35 0.85 2 1 1 1 | 11 | 154.68/227.49 | 62.436 | 1.08 | schematic: CLK->Z 154.7 ps > target 144.4 ps at typ |
| 0.65 0.85 0.4 0.15 0.58 0.35 0.85 2 1 1 1 | 11 | 155.37/230.45 | 60.591 | 1.08 | schematic: CLK->Z 155.4 ps > target 144.4 ps at typ |
| 0.65 0.85 0.5 0.15 0.58 0.35 0.85 2 1 1 1 | 11 | 156.22/231.97 | 61.065 | 1.08 | schematic: CLK->Z 156.2 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.35 0.85 2 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.85 0.3 0.25 0.58 0.35 0.85 2 1 1 1 | 11 | 159.95/237.91 | 61.821 | 1.08 | schematic: CLK->Z 159.9 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.35 0.58 0.35 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.75 0.85 0.3 0.15 0.58 0.35 0.9 2 1 1 1 | 11 | 152.43/224.72 | 61.669 | 1.08 | schematic: CLK->Z 152.4 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.48 0.35 0.95 2 1 1 1 | 11 | 151.36/224.03 | 60.796 | 1.08 | schematic: CLK->Z 151.4 ps > target 144.4 ps at typ |
| 0.75 0.85 0.3 0.15 0.48 0.35 0.95 2 1 1 1 | 11 | 150.95/222.41 | 61.965 | 1.08 | schematic: CLK->Z 150.9 ps > target 144.4 ps at typ |
| 0.75 0.85 0.3 0.15 0.53 0.35 0.95 2 1 1 1 | 11 | 150.88/222.32 | 62.015 | 1.08 | schematic: CLK->Z 150.9 ps > target 144.4 ps at typ |
| 0.55 0.85 0.3 0.15 0.58 0.35 0.95 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.85 0.3 0.15 0.58 0.35 0.95 2 1 1 1 | 11 | 151.23/223.86 | 60.909 | 1.08 | schematic: CLK->Z 151.2 ps > target 144.4 ps at typ |
| 0.75 0.85 0.3 0.15 0.58 0.35 0.95 2 1 1 1 | 11 | 150.87/222.31 | 62.076 | 1.08 | schematic: CLK->Z 150.9 ps > target 144.4 ps at typ |
| 0.7 0.85 0.3 0.15 0.58 0.35 0.95 2 1 1 1 | 11 | 150.95/222.89 | 61.492 | 1.08 | schematic: CLK->Z 151.0 ps > target 144.4 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.35 0.95 2 1 1 1 | 11 | 151.15/222.05 | 63.253 | 1.08 | schematic: CLK->Z 151.2 ps > target 144.4 ps at typ |
| 0.8 0.85 0.3 0.15 0.58 0.35 0.95 2 1 1 1 | 11 | 150.95/222.05 | 62.663 | 1.08 | schematic: CLK->Z 150.9 ps > target 144.4 ps at typ |
| 0.75 0.85 0.35 0.15 0.58 0.35 0.95 2 1 1 1 | 11 | 151.29/223.08 | 62.317 | 1.08 | schematic: CLK->Z 151.3 ps > target 144.4 ps at typ |
| 0.65 0.85 0.4 0.15 0.58 0.35 0.95 2 1 1 1 | 11 | 152.12/225.48 | 61.404 | 1.08 | schematic: CLK->Z 152.1 ps > target 144.4 ps at typ |
| 0.75 0.85 0.4 0.15 0.58 0.35 0.95 2 1 1 1 | 11 | 151.69/223.82 | 62.563 | 1.08 | schematic: CLK->Z 151.7 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.35 0.95 2 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.85 0.3 0.15 0.58 0.35 0.95 2 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.85 0.3 0.2 0.58 0.35 0.95 2 1 1 1 | 11 | 153.28/226.36 | 62.929 | 1.08 | schematic: CLK->Z 153.3 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.25 0.58 0.35 0.95 2 1 1 1 | 11 | 156.5/232.65 | 62.617 | 1.08 | schematic: CLK->Z 156.5 ps > target 144.4 ps at typ |
| 0.75 0.85 0.3 0.25 0.58 0.35 0.95 2 1 1 1 | 11 | 155.75/230.41 | 63.787 | 1.08 | schematic: CLK->Z 155.8 ps > target 144.4 ps at typ |
| 0.75 0.85 0.3 0.15 0.63 0.35 0.95 2 1 1 1 | 11 | 150.9/222.37 | 62.147 | 1.08 | schematic: CLK->Z 150.9 ps > target 144.4 ps at typ |
| 0.75 0.85 0.3 0.15 0.58 0.35 1.0 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.3 0.15 0.38 0.35 1.05 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.3 0.15 0.58 0.35 1.05 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.3 0.15 0.58 0.35 1.05 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.3 0.15 0.58 0.4 0.95 2 1 1 1 | 11 | 152.41/224.74 | 62.599 | 1.08 | schematic: CLK->Z 152.4 ps > target 144.4 ps at typ |
| 0.65 0.85 0.35 0.15 0.58 0.4 0.95 2 1 1 1 | 11 | 153.34/227.3 | 61.674 | 1.08 | schematic: CLK->Z 153.3 ps > target 144.4 ps at typ |
| 0.75 0.85 0.35 0.15 0.58 0.4 0.95 2 1 1 1 | 11 | 152.82/225.51 | 62.835 | 1.08 | schematic: CLK->Z 152.8 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.45 0.85 2 1 1 1 | 11 | 157.88/234.2 | 61.138 | 1.08 | schematic: CLK->Z 157.9 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.45 0.95 2 1 1 1 | 11 | 154.55/229.08 | 61.95 | 1.08 | schematic: CLK->Z 154.5 ps > target 144.4 ps at typ |
| 0.75 0.85 0.3 0.15 0.58 0.45 0.95 2 1 1 1 | 11 | 153.94/227.15 | 63.122 | 1.08 | schematic: CLK->Z 153.9 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.38 0.55 0.85 2 1 1 1 | 11 | 161.98/240.59 | 62.049 | 1.08 | schematic: CLK->Z 162.0 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.55 0.85 2 1 1 1 | 11 | 161.26/239.53 | 62.175 | 1.08 | schematic: CLK->Z 161.3 ps > target 144.4 ps at typ |
| 0.75 0.85 0.35 0.15 0.58 0.3 0.85 3 1 1 1 | 12 | 148.29/218.72 | 66.042 | 1.08 | schematic: CLK->Z 148.3 ps > target 144.4 ps at typ |
| 0.85 0.85 0.35 0.15 0.58 0.3 0.85 3 1 1 1 | 12 | 147.97/217.47 | 67.214 | 1.08 | schematic: CLK->Z 148.0 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.3 0.9 3 1 1 1 | 12 | 148.36/219.83 | 65.276 | 1.08 | schematic: CLK->Z 148.4 ps > target 144.4 ps at typ |
| 0.65 0.85 0.35 0.15 0.58 0.3 0.9 3 1 1 1 | 12 | 148.81/220.66 | 65.495 | 1.08 | schematic: CLK->Z 148.8 ps > target 144.4 ps at typ |
| 0.75 0.85 0.35 0.15 0.58 0.3 0.9 3 1 1 1 | 12 | 147.56/217.64 | 66.66 | 1.08 | schematic: CLK->Z 147.6 ps > target 144.4 ps at typ |
| 0.7 0.85 0.35 0.15 0.58 0.3 0.9 3 1 1 1 | 12 | 148.05/218.9 | 66.076 | 1.08 | schematic: CLK->Z 148.0 ps > target 144.4 ps at typ |
| 0.8 0.85 0.35 0.15 0.58 0.3 0.9 3 1 1 1 | 12 | 147.28/216.79 | 67.246 | 1.08 | schematic: CLK->Z 147.3 ps > target 144.4 ps at typ |
| 0.75 0.85 0.35 0.15 0.48 0.3 0.95 3 1 1 1 | 12 | 147.17/217.09 | 67.161 | 1.08 | schematic: CLK->Z 147.2 ps > target 144.4 ps at typ |
| 0.85 0.85 0.35 0.15 0.48 0.3 0.95 3 1 1 1 | 12 | 146.66/215.52 | 68.341 | 1.08 | schematic: CLK->Z 146.7 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.53 0.3 0.95 3 1 1 1 | 12 | 147.99/219.34 | 65.835 | 1.08 | schematic: CLK->Z 148.0 ps > target 144.4 ps at typ |
| 0.65 0.85 0.35 0.15 0.53 0.3 0.95 3 1 1 1 | 12 | 148.43/220.16 | 66.047 | 1.08 | schematic: CLK->Z 148.4 ps > target 144.4 ps at typ |
| 0.75 0.85 0.35 0.15 0.53 0.3 0.95 3 1 1 1 | 12 | 147.06/216.93 | 67.214 | 1.08 | schematic: CLK->Z 147.1 ps > target 144.4 ps at typ |
| 0.7 0.85 0.35 0.15 0.53 0.3 0.95 3 1 1 1 | 12 | 147.61/218.29 | 66.629 | 1.08 | schematic: CLK->Z 147.6 ps > target 144.4 ps at typ |
| 0.8 0.85 0.35 0.15 0.53 0.3 0.95 3 1 1 1 | 12 | 146.73/215.99 | 67.802 | 1.08 | schematic: CLK->Z 146.7 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.3 0.95 3 1 1 1 | 12 | 147.91/219.22 | 65.899 | 1.08 | schematic: CLK->Z 147.9 ps > target 144.4 ps at typ |
| 0.6 0.85 0.3 0.15 0.58 0.3 0.95 3 1 1 1 | 12 | 149.04/221.67 | 65.308 | 1.08 | schematic: CLK->Z 149.0 ps > target 144.4 ps at typ |
| 0.75 0.85 0.3 0.15 0.58 0.3 0.95 3 1 1 1 | 12 | 146.6/216.08 | 67.094 | 1.08 | schematic: CLK->Z 146.6 ps > target 144.4 ps at typ |
| 0.7 0.85 0.3 0.15 0.58 0.3 0.95 3 1 1 1 | 12 | 147.12/217.4 | 66.495 | 1.08 | schematic: CLK->Z 147.1 ps > target 144.4 ps at typ |
| 0.8 0.85 0.3 0.15 0.58 0.3 0.95 3 1 1 1 | 12 | 146.28/215.17 | 67.696 | 1.08 | schematic: CLK->Z 146.3 ps > target 144.4 ps at typ |
| 0.65 0.85 0.35 0.15 0.58 0.3 0.95 3 1 1 1 | 12 | 148.36/220.05 | 66.112 | 1.08 | schematic: CLK->Z 148.4 ps > target 144.4 ps at typ |
| 0.6 0.85 0.35 0.15 0.58 0.3 0.95 3 1 1 1 | 12 | 149.51/222.53 | 65.531 | 1.08 | schematic: CLK->Z 149.5 ps > target 144.4 ps at typ |
| 0.75 0.85 0.35 0.15 0.58 0.3 0.95 3 1 1 1 | 12 | 147.01/216.85 | 67.279 | 1.08 | schematic: CLK->Z 147.0 ps > target 144.4 ps at typ |
| 0.7 0.85 0.35 0.15 0.58 0.3 0.95 3 1 1 1 | 12 | 147.55/218.19 | 66.694 | 1.08 | schematic: CLK->Z 147.5 ps > target 144.4 ps at typ |
| 0.85 0.85 0.35 0.15 0.58 0.3 0.95 3 1 1 1 | 12 | 146.53/215.33 | 68.457 | 1.08 | schematic: CLK->Z 146.5 ps > target 144.4 ps at typ |
| 0.8 0.85 0.35 0.15 0.58 0.3 0.95 3 1 1 1 | 12 | 146.68/215.92 | 67.866 | 1.08 | schematic: CLK->Z 146.7 ps > target 144.4 ps at typ |
| 0.95 0.85 0.35 0.15 0.58 0.3 0.95 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.4 0.15 0.58 0.3 0.95 3 1 1 1 | 12 | 148.79/220.84 | 66.352 | 1.08 | schematic: CLK->Z 148.8 ps > target 144.4 ps at typ |
| 0.75 0.85 0.4 0.15 0.58 0.3 0.95 3 1 1 1 | 12 | 147.41/217.6 | 67.509 | 1.08 | schematic: CLK->Z 147.4 ps > target 144.4 ps at typ |
| 0.7 0.85 0.4 0.15 0.58 0.3 0.95 3 1 1 1 | 12 | 147.96/218.97 | 66.93 | 1.08 | schematic: CLK->Z 148.0 ps > target 144.4 ps at typ |
| 0.8 0.85 0.4 0.15 0.58 0.3 0.95 3 1 1 1 | 12 | 147.07/216.65 | 68.089 | 1.08 | schematic: CLK->Z 147.1 ps > target 144.4 ps at typ |
| 0.75 0.85 0.45 0.15 0.58 0.3 0.95 3 1 1 1 | 12 | 147.8/218.32 | 67.75 | 1.08 | schematic: CLK->Z 147.8 ps > target 144.4 ps at typ |
| 0.85 0.85 0.45 0.15 0.58 0.3 0.95 3 1 1 1 | 12 | 147.28/216.72 | 68.905 | 1.08 | schematic: CLK->Z 147.3 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.3 0.95 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.85 0.3 0.15 0.58 0.3 0.95 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.7 0.85 0.3 0.15 0.58 0.3 0.95 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.95 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.8 0.85 0.3 0.15 0.58 0.3 0.95 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.85 0.35 0.15 0.58 0.3 0.95 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.75 0.85 0.35 0.15 0.58 0.3 0.95 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.7 0.85 0.35 0.15 0.58 0.3 0.95 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.85 0.85 0.35 0.15 0.58 0.3 0.95 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.8 0.85 0.35 0.15 0.58 0.3 0.95 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.85 0.3 0.2 0.58 0.3 0.95 3 1 1 1 | 12 | 150.29/223.31 | 66.727 | 1.08 | schematic: CLK->Z 150.3 ps > target 144.4 ps at typ |
| 0.65 0.85 0.35 0.2 0.58 0.3 0.95 3 1 1 1 | 12 | 150.74/224.13 | 66.938 | 1.08 | schematic: CLK->Z 150.7 ps > target 144.4 ps at typ |
| 0.75 0.85 0.35 0.2 0.58 0.3 0.95 3 1 1 1 | 12 | 149.19/220.57 | 68.106 | 1.08 | schematic: CLK->Z 149.2 ps > target 144.4 ps at typ |
| 0.7 0.85 0.35 0.2 0.58 0.3 0.95 3 1 1 1 | 12 | 149.82/222.08 | 67.521 | 1.08 | schematic: CLK->Z 149.8 ps > target 144.4 ps at typ |
| 0.8 0.85 0.35 0.2 0.58 0.3 0.95 3 1 1 1 | 12 | 148.78/219.5 | 68.694 | 1.08 | schematic: CLK->Z 148.8 ps > target 144.4 ps at typ |
| 0.75 0.85 0.35 0.25 0.58 0.3 0.95 3 1 1 1 | 12 | 151.41/224.3 | 68.938 | 1.08 | schematic: CLK->Z 151.4 ps > target 144.4 ps at typ |
| 0.85 0.85 0.35 0.25 0.58 0.3 0.95 3 1 1 1 | 12 | 150.64/222.25 | 70.118 | 1.08 | schematic: CLK->Z 150.6 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.63 0.3 0.95 3 1 1 1 | 13 | 147.88/219.18 | 65.972 | 1.08 | schematic: CLK->Z 147.9 ps > target 144.4 ps at typ |
| 0.65 0.85 0.35 0.15 0.63 0.3 0.95 3 1 1 1 | 13 | 148.33/220.01 | 66.185 | 1.08 | schematic: CLK->Z 148.3 ps > target 144.4 ps at typ |
| 0.75 0.85 0.35 0.15 0.63 0.3 0.95 3 1 1 1 | 13 | 147.0/216.84 | 67.352 | 1.08 | schematic: CLK->Z 147.0 ps > target 144.4 ps at typ |
| 0.7 0.85 0.35 0.15 0.63 0.3 0.95 3 1 1 1 | 13 | 147.53/218.17 | 66.767 | 1.08 | schematic: CLK->Z 147.5 ps > target 144.4 ps at typ |
| 0.8 0.85 0.35 0.15 0.63 0.3 0.95 3 1 1 1 | 13 | 146.68/215.92 | 67.939 | 1.08 | schematic: CLK->Z 146.7 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.3 1.0 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.35 0.15 0.58 0.3 1.0 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.35 0.15 0.58 0.3 1.0 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.85 0.35 0.15 0.58 0.3 1.0 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.85 0.35 0.15 0.58 0.3 1.0 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.85 0.35 0.15 0.58 0.3 1.05 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.35 0.15 0.58 0.3 1.05 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.3 0.15 0.38 0.35 0.65 3 1 1 1 | 12 | 157.25/233.54 | 62.825 | 1.08 | schematic: CLK->Z 157.2 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.35 0.65 3 1 1 1 | 12 | 156.5/232.42 | 62.966 | 1.08 | schematic: CLK->Z 156.5 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.35 0.75 3 1 1 1 | 12 | 153.25/227.34 | 64.196 | 1.08 | schematic: CLK->Z 153.2 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.18 0.35 0.85 3 1 1 1 | 12 | 157.77/234.0 | 65.918 | 1.08 | schematic: CLK->Z 157.8 ps > target 144.4 ps at typ |
| 0.45 0.85 0.3 0.15 0.38 0.35 0.85 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.85 0.3 0.15 0.38 0.35 0.85 3 1 1 1 | 12 | 152.09/225.61 | 65.276 | 1.08 | schematic: CLK->Z 152.1 ps > target 144.4 ps at typ |
| 0.85 0.85 0.3 0.15 0.38 0.35 0.85 3 1 1 1 | 12 | 150.16/220.75 | 67.687 | 1.08 | schematic: CLK->Z 150.2 ps > target 144.4 ps at typ |
| 0.65 0.85 0.5 0.15 0.38 0.35 0.85 3 1 1 1 | 12 | 153.8/228.73 | 66.208 | 1.08 | schematic: CLK->Z 153.8 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.38 0.35 0.85 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.85 0.3 0.35 0.38 0.35 0.85 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.85 0.3 0.15 0.48 0.35 0.85 3 1 1 1 | 12 | 151.5/224.7 | 65.324 | 1.08 | schematic: CLK->Z 151.5 ps > target 144.4 ps at typ |
| 0.45 0.85 0.3 0.15 0.58 0.35 0.85 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.55 0.85 0.3 0.15 0.58 0.35 0.85 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.85 0.3 0.15 0.58 0.35 0.85 3 1 1 1 | 12 | 151.28/224.36 | 65.437 | 1.08 | schematic: CLK->Z 151.3 ps > target 144.4 ps at typ |
| 0.75 0.85 0.3 0.15 0.58 0.35 0.85 3 1 1 1 | 12 | 150.01/221.31 | 66.631 | 1.08 | schematic: CLK->Z 150.0 ps > target 144.4 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.35 0.85 3 1 1 1 | 12 | 149.59/219.9 | 67.839 | 1.08 | schematic: CLK->Z 149.6 ps > target 144.4 ps at typ |
| 0.65 0.85 0.4 0.15 0.58 0.35 0.85 3 1 1 1 | 12 | 152.16/226.0 | 65.89 | 1.08 | schematic: CLK->Z 152.2 ps > target 144.4 ps at typ |
| 0.65 0.85 0.5 0.15 0.58 0.35 0.85 3 1 1 1 | 12 | 153.0/227.54 | 66.374 | 1.08 | schematic: CLK->Z 153.0 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.35 0.85 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.85 0.3 0.25 0.58 0.35 0.85 3 1 1 1 | 12 | 156.22/232.79 | 67.103 | 1.08 | schematic: CLK->Z 156.2 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.35 0.58 0.35 0.85 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.85 0.3 0.15 0.58 0.35 0.9 3 1 1 1 | 12 | 150.64/223.42 | 66.062 | 1.08 | schematic: CLK->Z 150.6 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.48 0.35 0.95 3 1 1 1 | 12 | 150.4/223.13 | 66.572 | 1.08 | schematic: CLK->Z 150.4 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.53 0.35 0.95 3 1 1 1 | 12 | 150.25/222.9 | 66.624 | 1.08 | schematic: CLK->Z 150.2 ps > target 144.4 ps at typ |
| 0.55 0.85 0.3 0.15 0.58 0.35 0.95 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.85 0.3 0.15 0.58 0.35 0.95 3 1 1 1 | 12 | 150.16/222.77 | 66.687 | 1.08 | schematic: CLK->Z 150.2 ps > target 144.4 ps at typ |
| 0.6 0.85 0.3 0.15 0.58 0.35 0.95 3 1 1 1 | 12 | 151.39/225.4 | 66.092 | 1.08 | schematic: CLK->Z 151.4 ps > target 144.4 ps at typ |
| 0.75 0.85 0.3 0.15 0.58 0.35 0.95 3 1 1 1 | 12 | 148.67/219.36 | 67.889 | 1.08 | schematic: CLK->Z 148.7 ps > target 144.4 ps at typ |
| 0.7 0.85 0.3 0.15 0.58 0.35 0.95 3 1 1 1 | 12 | 149.28/220.8 | 67.287 | 1.08 | schematic: CLK->Z 149.3 ps > target 144.4 ps at typ |
| 0.65 0.85 0.35 0.15 0.58 0.35 0.95 3 1 1 1 | 12 | 150.61/223.6 | 66.886 | 1.08 | schematic: CLK->Z 150.6 ps > target 144.4 ps at typ |
| 0.75 0.85 0.35 0.15 0.58 0.35 0.95 3 1 1 1 | 12 | 149.09/220.14 | 68.056 | 1.08 | schematic: CLK->Z 149.1 ps > target 144.4 ps at typ |
| 0.7 0.85 0.35 0.15 0.58 0.35 0.95 3 1 1 1 | 12 | 149.71/221.6 | 67.469 | 1.08 | schematic: CLK->Z 149.7 ps > target 144.4 ps at typ |
| 0.8 0.85 0.35 0.15 0.58 0.35 0.95 3 1 1 1 | 12 | 148.69/219.09 | 68.646 | 1.08 | schematic: CLK->Z 148.7 ps > target 144.4 ps at typ |
| 0.65 0.85 0.4 0.15 0.58 0.35 0.95 3 1 1 1 | 12 | 151.04/224.4 | 67.119 | 1.08 | schematic: CLK->Z 151.0 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.35 0.95 3 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.85 0.3 0.2 0.58 0.35 0.95 3 1 1 1 | 12 | 152.54/226.9 | 67.513 | 1.08 | schematic: CLK->Z 152.5 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.25 0.58 0.35 0.95 3 1 1 1 | 12 | 154.99/231.05 | 68.343 | 1.08 | schematic: CLK->Z 155.0 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.63 0.35 0.95 3 1 1 1 | 13 | 150.13/222.71 | 66.759 | 1.08 | schematic: CLK->Z 150.1 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.35 1.0 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.3 0.15 0.38 0.35 1.05 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.3 0.15 0.58 0.35 1.05 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.3 0.15 0.58 0.4 0.95 3 1 1 1 | 12 | 152.39/226.3 | 67.476 | 1.08 | schematic: CLK->Z 152.4 ps > target 144.4 ps at typ |
| 0.75 0.85 0.35 0.15 0.58 0.4 0.95 3 1 1 1 | 12 | 151.16/223.39 | 68.832 | 1.08 | schematic: CLK->Z 151.2 ps > target 144.4 ps at typ |
| 0.85 0.85 0.35 0.15 0.58 0.4 0.95 3 1 1 1 | 12 | 150.42/221.46 | 70.021 | 1.08 | schematic: CLK->Z 150.4 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.45 0.85 3 1 1 1 | 12 | 155.86/231.59 | 67.005 | 1.08 | schematic: CLK->Z 155.9 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.45 0.95 3 1 1 1 | 12 | 154.62/229.82 | 68.266 | 1.08 | schematic: CLK->Z 154.6 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.38 0.55 0.85 3 1 1 1 | 12 | 161.38/240.31 | 68.448 | 1.08 | schematic: CLK->Z 161.4 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.55 0.85 3 1 1 1 | 12 | 160.4/238.77 | 68.581 | 1.08 | schematic: CLK->Z 160.4 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.3 0.75 4 1 1 1 | 14 | 152.2/226.15 | 68.137 | 1.08 | schematic: CLK->Z 152.2 ps > target 144.4 ps at typ |
| 0.85 0.85 0.35 0.15 0.58 0.3 0.75 4 1 1 1 | 14 | 150.03/220.97 | 70.68 | 1.08 | schematic: CLK->Z 150.0 ps > target 144.4 ps at typ |
| 0.85 0.85 0.45 0.15 0.58 0.3 0.75 4 1 1 1 | 14 | 150.78/222.37 | 71.075 | 1.08 | schematic: CLK->Z 150.8 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.63 0.3 0.75 4 1 1 1 | 14 | 152.16/226.08 | 68.207 | 1.08 | schematic: CLK->Z 152.2 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.53 0.3 0.8 4 1 1 1 | 13 | 152.01/225.93 | 68.919 | 1.08 | schematic: CLK->Z 152.0 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.3 0.8 4 1 1 1 | 14 | 151.91/225.77 | 68.981 | 1.08 | schematic: CLK->Z 151.9 ps > target 144.4 ps at typ |
| 0.6 0.85 0.3 0.15 0.58 0.3 0.8 4 1 1 1 | 14 | 153.4/228.83 | 68.376 | 1.08 | schematic: CLK->Z 153.4 ps > target 144.4 ps at typ |
| 0.7 0.85 0.3 0.15 0.58 0.3 0.8 4 1 1 1 | 14 | 150.8/223.42 | 69.59 | 1.08 | schematic: CLK->Z 150.8 ps > target 144.4 ps at typ |
| 0.65 0.85 0.35 0.15 0.58 0.3 0.8 4 1 1 1 | 14 | 152.35/226.61 | 69.137 | 1.08 | schematic: CLK->Z 152.4 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.3 0.8 4 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.85 0.3 0.2 0.58 0.3 0.8 4 1 1 1 | 14 | 154.27/229.9 | 69.801 | 1.08 | schematic: CLK->Z 154.3 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.63 0.3 0.8 4 1 1 1 | 14 | 151.86/225.69 | 69.052 | 1.08 | schematic: CLK->Z 151.9 ps > target 144.4 ps at typ |
| 0.6 0.85 0.3 0.15 0.63 0.3 0.8 4 1 1 1 | 14 | 153.33/228.72 | 68.447 | 1.08 | schematic: CLK->Z 153.3 ps > target 144.4 ps at typ |
| 0.7 0.85 0.3 0.15 0.63 0.3 0.8 4 1 1 1 | 14 | 150.76/223.36 | 69.66 | 1.08 | schematic: CLK->Z 150.8 ps > target 144.4 ps at typ |
| 0.65 0.85 0.35 0.15 0.63 0.3 0.8 4 1 1 1 | 14 | 152.3/226.53 | 69.208 | 1.08 | schematic: CLK->Z 152.3 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.63 0.3 0.8 4 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.85 0.3 0.2 0.63 0.3 0.8 4 1 1 1 | 14 | 154.24/229.81 | 69.906 | 1.08 | schematic: CLK->Z 154.2 ps > target 144.4 ps at typ |
| 0.85 0.85 0.35 0.15 0.48 0.3 0.85 4 1 1 1 | 13 | 149.32/219.98 | 72.252 | 1.08 | schematic: CLK->Z 149.3 ps > target 144.4 ps at typ |
| 0.85 0.85 0.45 0.15 0.48 0.3 0.85 4 1 1 1 | 13 | 150.07/221.37 | 72.602 | 1.08 | schematic: CLK->Z 150.1 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.53 0.3 0.85 4 1 1 1 | 13 | 151.9/225.86 | 69.765 | 1.08 | schematic: CLK->Z 151.9 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.3 0.85 4 1 1 1 | 14 | 151.8/225.69 | 69.827 | 1.08 | schematic: CLK->Z 151.8 ps > target 144.4 ps at typ |
| 0.6 0.85 0.3 0.15 0.58 0.3 0.85 4 1 1 1 | 14 | 153.37/228.89 | 69.219 | 1.08 | schematic: CLK->Z 153.4 ps > target 144.4 ps at typ |
| 0.7 0.85 0.3 0.15 0.58 0.3 0.85 4 1 1 1 | 14 | 150.62/223.23 | 70.439 | 1.08 | schematic: CLK->Z 150.6 ps > target 144.4 ps at typ |
| 0.65 0.85 0.35 0.15 0.58 0.3 0.85 4 1 1 1 | 14 | 152.24/226.53 | 69.968 | 1.08 | schematic: CLK->Z 152.2 ps > target 144.4 ps at typ |
| 0.75 0.85 0.35 0.15 0.58 0.3 0.85 4 1 1 1 | 14 | 150.18/222.14 | 71.159 | 1.08 | schematic: CLK->Z 150.2 ps > target 144.4 ps at typ |
| 0.85 0.85 0.35 0.15 0.58 0.3 0.85 4 1 1 1 | 14 | 149.14/219.7 | 72.364 | 1.08 | schematic: CLK->Z 149.1 ps > target 144.4 ps at typ |
| 0.95 0.85 0.35 0.15 0.58 0.3 0.85 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.85 0.45 0.15 0.58 0.3 0.85 4 1 1 1 | 14 | 150.97/223.62 | 71.557 | 1.08 | schematic: CLK->Z 151.0 ps > target 144.4 ps at typ |
| 0.85 0.85 0.45 0.15 0.58 0.3 0.85 4 1 1 1 | 14 | 149.9/221.11 | 72.716 | 1.08 | schematic: CLK->Z 149.9 ps > target 144.4 ps at typ |
| 0.95 0.85 0.45 0.15 0.58 0.3 0.85 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.85 0.55 0.15 0.58 0.3 0.85 4 1 1 1 | 14 | 150.61/222.43 | 73.174 | 1.08 | schematic: CLK->Z 150.6 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.3 0.85 4 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.85 4 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.85 0.85 0.35 0.15 0.58 0.3 0.85 4 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.85 0.85 0.45 0.15 0.58 0.3 0.85 4 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.85 0.3 0.2 0.58 0.3 0.85 4 1 1 1 | 14 | 154.14/229.8 | 70.644 | 1.08 | schematic: CLK->Z 154.1 ps > target 144.4 ps at typ |
| 0.85 0.85 0.35 0.25 0.58 0.3 0.85 4 1 1 1 | 14 | 153.15/226.55 | 74.004 | 1.08 | schematic: CLK->Z 153.2 ps > target 144.4 ps at typ |
| 0.85 0.85 0.45 0.25 0.58 0.3 0.85 4 1 1 1 | 14 | 153.9/227.94 | 74.353 | 1.08 | schematic: CLK->Z 153.9 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.63 0.3 0.85 4 1 1 1 | 14 | 151.74/225.61 | 69.898 | 1.08 | schematic: CLK->Z 151.7 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.3 0.9 4 1 1 1 | 14 | 151.84/225.87 | 70.676 | 1.08 | schematic: CLK->Z 151.8 ps > target 144.4 ps at typ |
| 0.85 0.85 0.45 0.15 0.48 0.3 0.95 4 1 1 1 | 13 | 149.83/221.17 | 74.245 | 1.08 | schematic: CLK->Z 149.8 ps > target 144.4 ps at typ |
| 0.85 0.85 0.35 0.15 0.58 0.3 0.95 4 1 1 1 | 14 | 148.9/219.48 | 74.059 | 1.08 | schematic: CLK->Z 148.9 ps > target 144.4 ps at typ |
| 0.75 0.85 0.45 0.15 0.58 0.3 0.95 4 1 1 1 | 14 | 150.92/223.74 | 73.198 | 1.08 | schematic: CLK->Z 150.9 ps > target 144.4 ps at typ |
| 0.85 0.85 0.45 0.15 0.58 0.3 0.95 4 1 1 1 | 14 | 149.65/220.88 | 74.36 | 1.08 | schematic: CLK->Z 149.6 ps > target 144.4 ps at typ |
| 0.95 0.85 0.45 0.15 0.58 0.3 0.95 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.85 0.55 0.15 0.58 0.3 0.95 4 1 1 1 | 14 | 150.36/222.2 | 74.807 | 1.08 | schematic: CLK->Z 150.4 ps > target 144.4 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.3 0.95 4 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.85 0.85 0.45 0.15 0.58 0.3 0.95 4 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.85 0.85 0.45 0.25 0.58 0.3 0.95 4 1 1 1 | 14 | 153.58/227.62 | 75.989 | 1.08 | schematic: CLK->Z 153.6 ps > target 144.4 ps at typ |
| 0.85 0.85 0.45 0.15 0.58 0.3 1.05 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.3 0.15 0.38 0.35 0.65 4 1 1 1 | 13 | 157.52/234.42 | 67.361 | 1.08 | schematic: CLK->Z 157.5 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.35 0.65 4 1 1 1 | 14 | 156.59/232.96 | 67.505 | 1.08 | schematic: CLK->Z 156.6 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.35 0.75 4 1 1 1 | 14 | 155.15/230.81 | 69.192 | 1.08 | schematic: CLK->Z 155.2 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.35 0.8 4 1 1 1 | 14 | 154.82/230.37 | 70.041 | 1.08 | schematic: CLK->Z 154.8 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.63 0.35 0.8 4 1 1 1 | 14 | 154.76/230.27 | 70.11 | 1.08 | schematic: CLK->Z 154.8 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.18 0.35 0.85 4 1 1 1 | 13 | 161.73/240.99 | 71.361 | 1.08 | schematic: CLK->Z 161.7 ps > target 144.4 ps at typ |
| 0.45 0.85 0.3 0.15 0.38 0.35 0.85 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.85 0.3 0.15 0.38 0.35 0.85 4 1 1 1 | 13 | 155.66/231.8 | 70.735 | 1.08 | schematic: CLK->Z 155.7 ps > target 144.4 ps at typ |
| 0.85 0.85 0.3 0.15 0.38 0.35 0.85 4 1 1 1 | 13 | 151.94/223.98 | 73.232 | 1.08 | schematic: CLK->Z 151.9 ps > target 144.4 ps at typ |
| 0.65 0.85 0.5 0.15 0.38 0.35 0.85 4 1 1 1 | 13 | 157.35/234.94 | 71.477 | 1.08 | schematic: CLK->Z 157.4 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.38 0.35 0.85 4 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.85 0.3 0.35 0.38 0.35 0.85 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.85 0.3 0.15 0.48 0.35 0.85 4 1 1 1 | 13 | 154.97/230.71 | 70.783 | 1.08 | schematic: CLK->Z 155.0 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.53 0.35 0.85 4 1 1 1 | 13 | 154.78/230.41 | 70.832 | 1.08 | schematic: CLK->Z 154.8 ps > target 144.4 ps at typ |
| 0.45 0.85 0.3 0.15 0.58 0.35 0.85 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.55 0.85 0.3 0.15 0.58 0.35 0.85 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.85 0.3 0.15 0.58 0.35 0.85 4 1 1 1 | 14 | 154.67/230.23 | 70.893 | 1.08 | schematic: CLK->Z 154.7 ps > target 144.4 ps at typ |
| 0.6 0.85 0.3 0.15 0.58 0.35 0.85 4 1 1 1 | 14 | 156.37/233.65 | 70.278 | 1.08 | schematic: CLK->Z 156.4 ps > target 144.4 ps at typ |
| 0.75 0.85 0.3 0.15 0.58 0.35 0.85 4 1 1 1 | 14 | 152.41/225.54 | 72.134 | 1.08 | schematic: CLK->Z 152.4 ps > target 144.4 ps at typ |
| 0.7 0.85 0.3 0.15 0.58 0.35 0.85 4 1 1 1 | 14 | 153.37/227.57 | 71.512 | 1.08 | schematic: CLK->Z 153.4 ps > target 144.4 ps at typ |
| 0.85 0.85 0.3 0.15 0.58 0.35 0.85 4 1 1 1 | 14 | 151.23/222.86 | 73.383 | 1.08 | schematic: CLK->Z 151.2 ps > target 144.4 ps at typ |
| 0.65 0.85 0.35 0.15 0.58 0.35 0.85 4 1 1 1 | 14 | 155.11/231.07 | 71.004 | 1.08 | schematic: CLK->Z 155.1 ps > target 144.4 ps at typ |
| 0.65 0.85 0.4 0.15 0.58 0.35 0.85 4 1 1 1 | 14 | 155.55/231.88 | 71.192 | 1.08 | schematic: CLK->Z 155.5 ps > target 144.4 ps at typ |
| 0.65 0.85 0.5 0.15 0.58 0.35 0.85 4 1 1 1 | 14 | 156.38/233.43 | 71.641 | 1.08 | schematic: CLK->Z 156.4 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.35 0.85 4 1 2 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: pre_nf=2: precharge fingers must be 1..clk_nf (1) |
| 0.65 0.85 0.3 0.2 0.58 0.35 0.85 4 1 1 1 | 14 | 157.03/234.38 | 71.709 | 1.08 | schematic: CLK->Z 157.0 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.25 0.58 0.35 0.85 4 1 1 1 | 14 | 159.46/238.54 | 72.529 | 1.08 | schematic: CLK->Z 159.5 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.35 0.58 0.35 0.85 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.85 0.3 0.15 0.63 0.35 0.85 4 1 1 1 | 14 | 154.61/230.13 | 70.963 | 1.08 | schematic: CLK->Z 154.6 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.35 0.9 4 1 1 1 | 14 | 154.68/230.35 | 71.748 | 1.08 | schematic: CLK->Z 154.7 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.35 0.95 4 1 1 1 | 14 | 154.81/230.67 | 72.605 | 1.08 | schematic: CLK->Z 154.8 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.38 0.35 1.05 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.3 0.15 0.58 0.35 1.05 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.85 0.3 0.15 0.58 0.4 0.85 4 1 1 1 | 14 | 157.52/234.74 | 71.967 | 1.08 | schematic: CLK->Z 157.5 ps > target 144.4 ps at typ |
| 0.85 0.85 0.35 0.15 0.58 0.4 0.85 4 1 1 1 | 14 | 154.1/227.52 | 74.486 | 1.08 | schematic: CLK->Z 154.1 ps > target 144.4 ps at typ |
| 0.85 0.85 0.45 0.15 0.58 0.4 0.85 4 1 1 1 | 14 | 154.86/228.95 | 74.743 | 1.08 | schematic: CLK->Z 154.9 ps > target 144.4 ps at typ |
| 0.85 0.85 0.45 0.15 0.58 0.4 0.95 4 1 1 1 | 14 | 154.49/228.53 | 76.395 | 1.08 | schematic: CLK->Z 154.5 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.45 0.85 4 1 1 1 | 14 | 160.37/239.25 | 73.051 | 1.08 | schematic: CLK->Z 160.4 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.38 0.55 0.85 4 1 1 1 | 13 | 167.26/250.14 | 75.124 | 1.08 | schematic: CLK->Z 167.3 ps > target 144.4 ps at typ |
| 0.65 0.85 0.3 0.15 0.58 0.55 0.85 4 1 1 1 | 14 | 166.06/248.22 | 75.254 | 1.08 | schematic: CLK->Z 166.1 ps > target 144.4 ps at typ |
| 0.75 0.9 0.35 0.15 0.58 0.3 0.95 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.9 0.3 0.15 0.58 0.35 0.95 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.9 0.3 0.15 0.58 0.3 0.95 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.9 0.35 0.15 0.58 0.3 0.95 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.9 0.35 0.15 0.58 0.3 0.95 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.9 0.35 0.15 0.58 0.3 0.95 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.9 0.35 0.15 0.58 0.3 0.95 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.9 0.3 0.15 0.58 0.35 0.95 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.9 0.3 0.15 0.58 0.3 0.8 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.9 0.3 0.15 0.63 0.3 0.8 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.9 0.3 0.15 0.58 0.3 0.85 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.9 0.3 0.15 0.58 0.35 0.85 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.35 0.15 0.38 0.3 0.95 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.95 0.35 0.15 0.58 0.3 0.95 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.95 0.35 0.15 0.38 0.6 1.2 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.35 0.95 0.35 0.15 0.38 0.6 1.2 1 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.95 0.3 0.15 0.38 0.7 1.2 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.35 0.95 0.3 0.15 0.38 0.7 1.2 1 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.35 0.15 0.28 0.3 0.75 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.45 0.15 0.28 0.3 0.75 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.35 0.15 0.38 0.3 0.75 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 0.35 0.15 0.38 0.3 0.75 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.35 0.95 0.35 0.15 0.38 0.3 0.75 2 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.35 0.15 0.38 0.3 0.95 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.95 0.35 0.15 0.58 0.3 0.95 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.35 0.15 0.58 0.3 0.95 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.95 0.3 0.15 0.33 0.35 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.3 0.15 0.38 0.35 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.35 0.95 0.3 0.15 0.38 0.35 0.85 2 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.3 0.15 0.58 0.35 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.3 0.15 0.33 0.35 0.9 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.9 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.95 0.4 0.15 0.33 0.35 0.9 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.9 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.95 0.3 0.15 0.58 0.35 0.95 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.3 0.15 0.58 0.35 0.95 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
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
| 0.65 0.95 0.35 0.15 0.38 0.3 0.5 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.35 0.95 0.35 0.15 0.38 0.3 0.5 3 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.3 0.15 0.38 0.3 0.55 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.35 0.95 0.3 0.15 0.38 0.3 0.55 3 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.35 0.15 0.38 0.3 0.75 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.35 0.15 0.38 0.3 0.95 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.95 0.35 0.15 0.38 0.3 0.95 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 0.35 0.15 0.58 0.3 0.95 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.95 0.35 0.15 0.58 0.3 0.95 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.95 0.3 0.15 0.58 0.35 0.85 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.3 0.15 0.58 0.35 0.95 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.75 1.0 3 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.95 0.3 0.15 0.38 0.3 0.4 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.35 0.15 0.38 0.3 0.4 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.35 0.95 0.3 0.15 0.38 0.3 0.4 4 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.35 0.95 0.35 0.15 0.38 0.3 0.4 4 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.35 0.15 0.38 0.3 0.75 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.95 0.35 0.15 0.38 0.3 0.75 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.95 0.35 0.15 0.58 0.3 0.85 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.95 0.45 0.15 0.58 0.3 0.85 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.95 0.35 0.15 0.38 0.3 0.95 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.95 0.35 0.15 0.58 0.3 0.95 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.95 0.45 0.15 0.58 0.3 0.95 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.95 0.3 0.15 0.58 0.35 0.85 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 1.0 0.25 0.13 0.75 1.0 4 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.95 0.35 0.15 0.38 0.3 0.3 5 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.35 0.95 0.35 0.15 0.38 0.3 0.3 5 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.3 0.15 0.38 0.3 0.35 5 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.35 0.95 0.3 0.15 0.38 0.3 0.35 5 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.75 0.95 1.0 0.25 0.13 0.75 1.0 5 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.0 0.25 0.13 0.75 1.0 5 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.2 0.45 0.28 0.95 1.2 5 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.95 0.3 0.15 0.38 0.3 0.3 6 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.35 0.15 0.38 0.3 0.3 6 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.35 0.95 0.3 0.15 0.38 0.3 0.3 6 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.35 0.95 0.35 0.15 0.38 0.3 0.3 6 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.95 0.95 1.2 0.45 0.28 0.75 1.2 6 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.2 0.45 0.28 0.95 1.0 6 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.2 0.25 0.28 0.95 1.2 6 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.0 0.45 0.28 0.95 1.2 6 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.95 1.2 0.45 0.28 0.95 1.2 6 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.95 0.95 1.2 0.45 0.28 0.95 1.2 6 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.3 0.65 0.15 0.28 0.4 0.55 2 3 1 1 | 13 | 181.64/273.8 | 61.387 | 1.08 | schematic: CLK->Z 181.6 ps > target 144.4 ps at typ |
| 0.75 0.3 1.0 0.25 0.13 0.75 1.0 5 3 1 1 | 16 | 210.35/326.49 | 96.41 | 1.08 | schematic: CLK->Z 210.4 ps > target 144.4 ps at typ |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.75 1 3 1 1 | 12 | 193.43/291.58 | 55.293 | 1.08 | schematic: CLK->Z 193.4 ps > target 144.4 ps at typ |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.95 1 3 1 1 | 12 | 173.58/260.61 | 55.995 | 1.08 | schematic: CLK->Z 173.6 ps > target 144.4 ps at typ |
| 0.65 0.35 0.35 0.15 0.38 0.3 1.15 1 3 1 1 | 12 | 161.32/241.69 | 56.749 | 1.08 | schematic: CLK->Z 161.3 ps > target 144.4 ps at typ |
| 0.65 0.35 0.55 0.15 0.38 0.3 1.15 1 3 1 1 | 12 | 162.91/244.52 | 57.653 | 1.08 | schematic: CLK->Z 162.9 ps > target 144.4 ps at typ |
| 0.65 0.35 0.55 0.15 0.58 0.3 1.15 1 3 1 1 | 13 | 162.81/244.47 | 57.804 | 1.08 | schematic: CLK->Z 162.8 ps > target 144.4 ps at typ |
| 0.65 0.35 0.3 0.15 0.38 0.35 1.05 1 3 1 1 | 12 | 167.36/250.93 | 56.405 | 1.08 | schematic: CLK->Z 167.4 ps > target 144.4 ps at typ |
| 0.65 0.35 0.3 0.15 0.38 0.35 1.15 1 3 1 1 | 12 | 161.87/242.47 | 56.783 | 1.08 | schematic: CLK->Z 161.9 ps > target 144.4 ps at typ |
| 0.65 0.35 0.4 0.15 0.38 0.35 1.15 1 3 1 1 | 12 | 162.7/243.95 | 57.256 | 1.08 | schematic: CLK->Z 162.7 ps > target 144.4 ps at typ |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 153.95/230.29 | 59.762 | 1.08 | schematic: CLK->Z 154.0 ps > target 144.4 ps at typ |
| 0.65 0.35 0.3 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 150.73/225.19 | 60.841 | 1.08 | schematic: CLK->Z 150.7 ps > target 144.4 ps at typ |
| 0.65 0.35 0.3 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 149.38/223.1 | 61.258 | 1.08 | schematic: CLK->Z 149.4 ps > target 144.4 ps at typ |
| 0.65 0.35 0.4 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 150.22/224.61 | 61.745 | 1.08 | schematic: CLK->Z 150.2 ps > target 144.4 ps at typ |
| 0.65 0.35 0.4 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 147.44/220.41 | 62.546 | 1.08 | schematic: CLK->Z 147.4 ps > target 144.4 ps at typ |
| 0.75 0.35 0.4 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 146.45/217.84 | 63.712 | 1.08 | schematic: CLK->Z 146.5 ps > target 144.4 ps at typ |
| 0.75 0.35 0.4 0.25 0.33 0.35 1.0 2 3 1 1 | 13 | 150.81/225.62 | 65.101 | 1.08 | schematic: CLK->Z 150.8 ps > target 144.4 ps at typ |
| 0.65 0.4 0.3 0.15 0.33 0.35 0.85 2 3 1 1 | 13 | 147.02/219.62 | 61.462 | 1.0799 | schematic: CLK->Z 147.0 ps > target 144.4 ps at typ |
| 0.65 0.4 0.3 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 146.64/219.06 | 61.448 | 1.0799 | schematic: CLK->Z 146.6 ps > target 144.4 ps at typ |
| 0.65 0.4 0.3 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 145.24/216.86 | 61.857 | 1.0799 | schematic: CLK->Z 145.2 ps > target 144.4 ps at typ |
| 0.65 0.45 0.55 0.15 0.58 0.3 1.15 1 3 1 1 | 13 | 155.98/234.51 | 59.062 | 1.08 | schematic: CLK->Z 156.0 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.65 1 3 1 1 | 12 | 202.58/306.92 | 56.267 | 1.0799 | schematic: CLK->Z 202.6 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.18 0.35 0.85 1 3 1 1 | 12 | 180.21/270.72 | 57.807 | 1.0799 | schematic: CLK->Z 180.2 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.85 1 3 1 1 | 12 | 176.41/265.61 | 56.962 | 1.0799 | schematic: CLK->Z 176.4 ps > target 144.4 ps at typ |
| 0.45 0.45 0.3 0.15 0.38 0.35 0.85 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 1 3 1 1 | 12 | 176.15/265.26 | 56.916 | 1.0799 | schematic: CLK->Z 176.2 ps > target 144.4 ps at typ |
| 0.85 0.45 0.3 0.15 0.38 0.35 0.85 1 3 1 1 | 12 | 176.85/264.61 | 59.252 | 1.0799 | schematic: CLK->Z 176.8 ps > target 144.4 ps at typ |
| 0.65 0.45 0.5 0.15 0.38 0.35 0.85 1 3 1 1 | 12 | 177.66/267.92 | 57.819 | 1.08 | schematic: CLK->Z 177.7 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 1 3 2 1 | 12 | 178.47/269.35 | 58.233 | 1.08 | schematic: CLK->Z 178.5 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 1 3 1 2 | 16 | 182.98/272.78 | 64.646 | 1.0799 | schematic: CLK->Z 183.0 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.35 0.38 0.35 0.85 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.45 0.3 0.15 0.58 0.35 0.85 1 3 1 1 | 13 | 176.36/265.63 | 57.023 | 1.0799 | schematic: CLK->Z 176.4 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.9 1 3 1 1 | 12 | 171.77/258.4 | 57.133 | 1.0799 | schematic: CLK->Z 171.8 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.35 0.9 1 3 1 1 | 12 | 172.53/259.75 | 57.595 | 1.0799 | schematic: CLK->Z 172.5 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.95 1 3 1 1 | 12 | 167.41/251.69 | 57.271 | 1.0799 | schematic: CLK->Z 167.4 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.35 1.0 1 3 1 1 | 12 | 164.8/247.76 | 57.954 | 1.0799 | schematic: CLK->Z 164.8 ps > target 144.4 ps at typ |
| 0.75 0.45 0.4 0.15 0.33 0.35 1.0 1 3 1 1 | 12 | 164.72/246.64 | 59.124 | 1.0799 | schematic: CLK->Z 164.7 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.18 0.35 1.05 1 3 1 1 | 12 | 164.39/246.26 | 58.386 | 1.0799 | schematic: CLK->Z 164.4 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.28 0.35 1.05 1 3 1 1 | 12 | 161.3/242.11 | 57.755 | 1.0799 | schematic: CLK->Z 161.3 ps > target 144.4 ps at typ |
| 0.45 0.45 0.3 0.15 0.38 0.35 1.05 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.55 0.45 0.3 0.15 0.38 0.35 1.05 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.3 0.15 0.38 0.35 1.05 1 3 1 1 | 12 | 160.52/241.03 | 57.64 | 1.0799 | schematic: CLK->Z 160.5 ps > target 144.4 ps at typ |
| 0.75 0.45 0.3 0.15 0.38 0.35 1.05 1 3 1 1 | 12 | 160.52/240.05 | 58.804 | 1.0799 | schematic: CLK->Z 160.5 ps > target 144.4 ps at typ |
| 0.85 0.45 0.3 0.15 0.38 0.35 1.05 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.4 0.15 0.38 0.35 1.05 1 3 1 1 | 12 | 161.29/242.39 | 58.109 | 1.0799 | schematic: CLK->Z 161.3 ps > target 144.4 ps at typ |
| 0.65 0.45 0.5 0.15 0.38 0.35 1.05 1 3 1 1 | 12 | 162.03/243.69 | 58.56 | 1.08 | schematic: CLK->Z 162.0 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 1.05 1 3 2 1 | 12 | 162.83/245.11 | 58.982 | 1.08 | schematic: CLK->Z 162.8 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.25 0.38 0.35 1.05 1 3 1 1 | 12 | 165.98/250.14 | 59.191 | 1.0799 | schematic: CLK->Z 166.0 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.35 0.38 0.35 1.05 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.45 0.3 0.15 0.48 0.35 1.05 1 3 1 1 | 12 | 160.41/240.9 | 57.678 | 1.0799 | schematic: CLK->Z 160.4 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.58 0.35 1.05 1 3 1 1 | 13 | 160.6/241.21 | 57.787 | 1.0799 | schematic: CLK->Z 160.6 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.28 0.35 1.15 1 3 1 1 | 12 | 155.76/233.57 | 58.116 | 1.0799 | schematic: CLK->Z 155.8 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.28 0.35 1.15 1 3 1 1 | 12 | 156.52/234.92 | 58.589 | 1.0799 | schematic: CLK->Z 156.5 ps > target 144.4 ps at typ |
| 0.55 0.45 0.3 0.15 0.38 0.35 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.3 0.15 0.38 0.35 1.15 1 3 1 1 | 12 | 154.97/232.48 | 58.016 | 1.0799 | schematic: CLK->Z 155.0 ps > target 144.4 ps at typ |
| 0.75 0.45 0.3 0.15 0.38 0.35 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.55 0.45 0.4 0.15 0.38 0.35 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.4 0.15 0.38 0.35 1.15 1 3 1 1 | 12 | 155.74/233.84 | 58.491 | 1.0799 | schematic: CLK->Z 155.7 ps > target 144.4 ps at typ |
| 0.75 0.45 0.4 0.15 0.38 0.35 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.5 0.15 0.38 0.35 1.15 1 3 1 1 | 12 | 156.48/235.15 | 58.946 | 1.08 | schematic: CLK->Z 156.5 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 1.15 1 3 2 1 | 12 | 157.28/236.57 | 59.371 | 1.08 | schematic: CLK->Z 157.3 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.38 0.35 1.15 1 3 2 1 | 12 | 158.71/239.02 | 60.217 | 1.08 | schematic: CLK->Z 158.7 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.25 0.38 0.35 1.15 1 3 1 1 | 12 | 160.21/241.24 | 59.538 | 1.0799 | schematic: CLK->Z 160.2 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.25 0.38 0.35 1.15 1 3 1 1 | 12 | 160.98/242.6 | 60.014 | 1.08 | schematic: CLK->Z 161.0 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.48 0.35 1.15 1 3 1 1 | 12 | 154.84/232.32 | 58.063 | 1.0799 | schematic: CLK->Z 154.8 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.48 0.35 1.15 1 3 1 1 | 12 | 155.61/233.7 | 58.539 | 1.0799 | schematic: CLK->Z 155.6 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.45 1.05 1 3 1 1 | 12 | 162.4/243.97 | 58.185 | 1.0799 | schematic: CLK->Z 162.4 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.45 1.15 1 3 1 1 | 12 | 156.79/235.33 | 58.559 | 1.0799 | schematic: CLK->Z 156.8 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.38 0.45 1.15 1 3 1 1 | 12 | 157.56/236.7 | 59.034 | 1.0799 | schematic: CLK->Z 157.6 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.55 0.85 1 3 1 1 | 12 | 180.23/271.63 | 58.014 | 1.0799 | schematic: CLK->Z 180.2 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.55 1.05 1 3 1 1 | 12 | 164.27/246.89 | 58.727 | 1.0799 | schematic: CLK->Z 164.3 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.4 0.15 0.33 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.45 0.4 0.15 0.33 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.3 0.15 0.38 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.35 0.45 0.3 0.15 0.38 0.7 1.2 1 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.45 0.35 0.15 0.28 0.3 0.75 2 3 1 1 | 13 | 146.55/218.23 | 62.23 | 1.0799 | schematic: CLK->Z 146.5 ps > target 144.4 ps at typ |
| 0.75 0.45 0.45 0.15 0.28 0.3 0.75 2 3 1 1 | 13 | 147.24/219.45 | 62.709 | 1.08 | schematic: CLK->Z 147.2 ps > target 144.4 ps at typ |
| 0.65 0.45 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 146.54/219.39 | 60.989 | 1.0799 | schematic: CLK->Z 146.5 ps > target 144.4 ps at typ |
| 0.75 0.45 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 145.81/217.19 | 62.149 | 1.0799 | schematic: CLK->Z 145.8 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 141.89/211.99 | 61.54 | 1.0799 | schematic: precharge 336.9 ps > target 333.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 141.56/211.51 | 61.533 | 1.0799 | schematic: precharge 337.0 ps > target 333.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.3 0.9 2 3 1 1 | 13 | 140.12/209.24 | 61.935 | 1.0799 | schematic: precharge 340.7 ps > target 333.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.65 2 3 1 1 | 13 | 154.38/231.71 | 60.506 | 1.0799 | schematic: CLK->Z 154.4 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.75 2 3 1 1 | 13 | 147.79/221.27 | 61.278 | 1.0799 | schematic: CLK->Z 147.8 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.8 2 3 1 1 | 13 | 145.62/217.81 | 61.682 | 1.0799 | schematic: CLK->Z 145.6 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.35 0.8 2 3 1 1 | 13 | 146.4/219.2 | 62.167 | 1.0799 | schematic: CLK->Z 146.4 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.8 2 3 1 1 | 13 | 145.28/217.31 | 61.67 | 1.0799 | schematic: CLK->Z 145.3 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.18 0.35 0.85 2 3 1 1 | 13 | 147.2/219.74 | 62.638 | 1.0799 | schematic: CLK->Z 147.2 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.28 0.35 0.85 2 3 1 1 | 13 | 144.08/215.36 | 62.133 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.85 2 3 1 1 | 13 | 143.49/214.5 | 62.074 | 1.0799 |  |
| 0.6 0.45 0.3 0.15 0.33 0.35 0.85 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.7 0.45 0.3 0.15 0.33 0.35 0.85 2 3 1 1 | 13 | 142.85/212.94 | 62.657 | 1.0799 | schematic: precharge 338.3 ps > target 333.5 ps at typ |
| 0.65 0.45 0.35 0.15 0.33 0.35 0.85 2 3 1 1 | 13 | 143.88/215.21 | 62.317 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.85 2 3 2 1 | 13 | 145.83/218.64 | 63.485 | 1.08 | schematic: CLK->Z 145.8 ps > target 144.4 ps at typ |
| 0.35 0.45 0.3 0.15 0.33 0.35 0.85 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.85 2 3 1 2 | 17 | 146.22/215.47 | 69.891 | 1.0799 | schematic: CLK->Z 146.2 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.2 0.33 0.35 0.85 2 3 1 1 | 13 | 145.67/218.4 | 62.738 | 1.0799 | schematic: CLK->Z 145.7 ps > target 144.4 ps at typ |
| 0.45 0.45 0.3 0.15 0.38 0.35 0.85 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.55 0.45 0.3 0.15 0.38 0.35 0.85 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 143.14/214.0 | 62.064 | 1.0799 |  |
| 0.6 0.45 0.3 0.15 0.38 0.35 0.85 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.45 0.3 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 142.16/211.39 | 63.233 | 1.0799 | schematic: precharge 348.4 ps > target 333.5 ps at typ |
| 0.7 0.45 0.3 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 142.55/212.5 | 62.647 | 1.0799 | schematic: precharge 338.5 ps > target 333.5 ps at typ |
| 0.85 0.45 0.3 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 141.86/210.08 | 64.412 | 1.0799 | schematic: precharge 369.1 ps > target 333.5 ps at typ |
| 0.65 0.45 0.35 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 143.54/214.71 | 62.308 | 1.0799 |  |
| 0.65 0.45 0.4 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 143.93/215.4 | 62.552 | 1.0799 |  |
| 0.65 0.45 0.5 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 144.68/216.72 | 63.03 | 1.08 | schematic: CLK->Z 144.7 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 2 3 2 1 | 13 | 145.49/218.15 | 63.477 | 1.08 | schematic: CLK->Z 145.5 ps > target 144.4 ps at typ |
| 0.35 0.45 0.3 0.15 0.38 0.35 0.85 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 2 3 1 2 | 17 | 146.06/215.23 | 69.869 | 1.0799 | schematic: CLK->Z 146.1 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.2 0.38 0.35 0.85 2 3 1 1 | 13 | 145.36/217.86 | 62.765 | 1.0799 | schematic: CLK->Z 145.4 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.25 0.38 0.35 0.85 2 3 1 1 | 13 | 147.72/221.88 | 63.497 | 1.0799 | schematic: CLK->Z 147.7 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.35 0.38 0.35 0.85 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: keep_w=0.35 um must not exceed pre_w and invp_w (keeper is the weak device) |
| 0.65 0.45 0.3 0.15 0.43 0.35 0.85 2 3 1 1 | 13 | 142.94/213.72 | 62.086 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.48 0.35 0.85 2 3 1 1 | 13 | 142.85/213.58 | 62.128 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.58 0.35 0.85 2 3 1 1 | 14 | 142.85/213.6 | 62.252 | 1.0799 |  |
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
| 0.65 0.45 0.3 0.15 0.38 0.35 0.95 2 3 1 1 | 13 | 139.81/208.84 | 62.86 | 1.0799 | schematic: precharge 336.3 ps > target 333.5 ps at typ |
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
| 0.65 0.45 0.3 0.15 0.38 0.35 1.05 2 3 1 1 | 13 | 137.37/205.14 | 63.664 | 1.0799 | schematic: precharge 343.7 ps > target 333.5 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.35 1.1 2 3 1 1 | 13 | 137.54/205.62 | 64.552 | 1.0799 |  |
| 0.75 0.45 0.4 0.15 0.33 0.35 1.1 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.1 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.3 0.15 0.33 0.4 0.85 2 3 1 1 | 13 | 145.09/216.99 | 62.604 | 1.0799 | schematic: CLK->Z 145.1 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.4 0.85 2 3 1 1 | 13 | 144.73/216.47 | 62.593 | 1.0799 | schematic: CLK->Z 144.7 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.4 0.9 2 3 1 1 | 13 | 143.24/214.16 | 62.999 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.38 0.45 0.85 2 3 1 1 | 13 | 146.29/218.92 | 63.12 | 1.0799 | schematic: CLK->Z 146.3 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.45 0.9 2 3 1 1 | 13 | 144.8/216.6 | 63.528 | 1.0799 | schematic: CLK->Z 144.8 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.45 0.9 2 3 1 1 | 13 | 145.58/217.99 | 64.006 | 1.0799 | schematic: CLK->Z 145.6 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.45 1.0 2 3 1 1 | 13 | 142.63/213.49 | 64.798 | 1.0799 |  |
| 0.75 0.45 0.4 0.15 0.33 0.45 1.0 2 3 1 1 | 13 | 141.04/209.86 | 65.962 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.38 0.55 0.85 2 3 1 1 | 13 | 149.39/223.79 | 64.169 | 1.0799 | schematic: CLK->Z 149.4 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.3 0.55 3 3 1 1 | 14 | 147.91/221.97 | 62.971 | 1.0799 | schematic: CLK->Z 147.9 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.3 0.55 3 3 1 1 | 14 | 147.54/221.42 | 62.956 | 1.0799 | schematic: CLK->Z 147.5 ps > target 144.4 ps at typ |
| 0.35 0.45 0.3 0.15 0.38 0.3 0.55 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.3 0.15 0.33 0.3 0.6 3 3 1 1 | 14 | 144.98/217.22 | 63.561 | 1.0799 | schematic: CLK->Z 145.0 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.3 0.6 3 3 1 1 | 14 | 145.76/218.62 | 64.04 | 1.0799 | schematic: CLK->Z 145.8 ps > target 144.4 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.3 0.65 3 3 1 1 | 14 | 143.42/214.91 | 64.633 | 1.0799 |  |
| 0.75 0.45 0.4 0.15 0.33 0.3 0.65 3 3 1 1 | 14 | 141.85/211.31 | 65.797 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.85 3 3 1 1 | 14 | 139.42/208.53 | 67.381 | 1.0799 | schematic: precharge 340.8 ps > target 333.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 3 3 1 1 | 14 | 139.01/207.91 | 67.379 | 1.0799 | schematic: precharge 340.9 ps > target 333.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 3 3 1 2 | 18 | 138.03/202.83 | 75.346 | 1.0798 | schematic: precharge 466.4 ps > target 333.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.9 3 3 1 1 | 14 | 138.69/207.47 | 67.999 | 1.0799 | schematic: precharge 345.9 ps > target 333.5 ps at typ |
| 0.65 0.45 0.4 0.15 0.33 0.35 0.9 3 3 1 1 | 14 | 139.46/208.88 | 68.427 | 1.0799 |  |
| 0.65 0.45 0.4 0.15 0.33 0.35 1.0 3 3 1 1 | 14 | 138.5/207.55 | 69.647 | 1.0799 |  |
| 0.75 0.45 0.4 0.15 0.33 0.35 1.0 3 3 1 1 | 14 | 136.0/202.35 | 70.82 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.38 0.3 0.4 4 3 1 1 | 15 | 153.67/232.06 | 64.365 | 1.0799 | schematic: CLK->Z 153.7 ps > target 144.4 ps at typ |
| 0.35 0.45 0.3 0.15 0.38 0.3 0.4 4 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 4 3 1 2 | 20 | 136.86/201.24 | 80.888 | 1.0798 | schematic: precharge 481.2 ps > target 333.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.3 0.35 5 3 1 1 | 16 | 155.08/234.98 | 66.552 | 1.0799 | schematic: CLK->Z 155.1 ps > target 144.4 ps at typ |
| 0.35 0.45 0.3 0.15 0.38 0.3 0.35 5 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 5 3 1 2 | 21 | 138.3/203.75 | 86.414 | 1.0797 | schematic: precharge 498.7 ps > target 333.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.3 0.3 6 3 1 1 | 17 | 158.48/241.47 | 68.34 | 1.0799 | schematic: CLK->Z 158.5 ps > target 144.4 ps at typ |
| 0.35 0.45 0.3 0.15 0.38 0.3 0.3 6 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 6 3 1 2 | 22 | 140.98/208.22 | 91.986 | 1.0797 | schematic: precharge 517.8 ps > target 333.5 ps at typ |
| 0.65 0.5 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 143.6/215.28 | 61.613 | 1.0799 | schematic: data->Z 144.9 ps > target 144.4 ps at typ |
| 0.65 0.5 0.3 0.15 0.33 0.35 0.85 2 3 1 1 | 13 | 140.47/210.25 | 62.693 | 1.0799 |  |
| 0.65 0.5 0.3 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 140.16/209.79 | 62.688 | 1.0799 |  |
| 0.65 0.5 0.3 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 138.64/207.42 | 63.088 | 1.0799 | schematic: precharge 335.1 ps > target 333.5 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.55 1 3 1 1 | 12 | 217.69/332.37 | 57.177 | 1.0799 | schematic: CLK->Z 217.7 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.18 0.3 0.75 1 3 1 1 | 12 | 185.39/279.97 | 58.698 | 1.0799 | schematic: CLK->Z 185.4 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.15 0.28 0.3 0.75 1 3 1 1 | 12 | 182.23/274.8 | 59.115 | 1.0799 | schematic: CLK->Z 182.2 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.28 0.3 0.75 1 3 1 1 | 12 | 182.88/275.93 | 59.568 | 1.0799 | schematic: CLK->Z 182.9 ps > target 144.4 ps at typ |
| 0.45 0.55 0.35 0.15 0.38 0.3 0.75 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 1 3 1 1 | 12 | 181.78/275.19 | 57.767 | 1.0799 | schematic: CLK->Z 181.8 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.15 0.38 0.3 0.75 1 3 1 1 | 12 | 181.77/274.2 | 58.942 | 1.0799 | schematic: CLK->Z 181.8 ps > target 144.4 ps at typ |
| 0.85 0.55 0.35 0.15 0.38 0.3 0.75 1 3 1 1 | 12 | 182.16/273.98 | 60.116 | 1.0799 | schematic: CLK->Z 182.2 ps > target 144.4 ps at typ |
| 0.65 0.55 0.55 0.15 0.38 0.3 0.75 1 3 1 1 | 12 | 183.19/277.66 | 58.653 | 1.0799 | schematic: CLK->Z 183.2 ps > target 144.4 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 1 3 2 1 | 12 | 183.61/278.4 | 58.849 | 1.08 | schematic: CLK->Z 183.6 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 1 3 2 1 | 12 | 184.29/279.58 | 59.27 | 1.08 | schematic: CLK->Z 184.3 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 1 3 1 2 | 16 | 187.4/280.39 | 65.489 | 1.0799 | schematic: CLK->Z 187.4 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.35 0.38 0.3 0.75 1 3 1 1 | 12 | 194.65/296.16 | 61.19 | 1.0799 | schematic: CLK->Z 194.7 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.58 0.3 0.75 1 3 1 1 | 13 | 182.21/275.89 | 57.864 | 1.0799 | schematic: CLK->Z 182.2 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.18 0.3 0.95 1 3 1 1 | 12 | 165.17/248.48 | 59.219 | 1.0799 | schematic: CLK->Z 165.2 ps > target 144.4 ps at typ |
| 0.45 0.55 0.35 0.15 0.38 0.3 0.95 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.95 1 3 1 1 | 12 | 161.77/243.96 | 58.47 | 1.0799 | schematic: CLK->Z 161.8 ps > target 144.4 ps at typ |
| 0.85 0.55 0.35 0.15 0.38 0.3 0.95 1 3 1 1 | 12 | 161.91/242.34 | 60.811 | 1.0799 | schematic: CLK->Z 161.9 ps > target 144.4 ps at typ |
| 0.65 0.55 0.55 0.15 0.38 0.3 0.95 1 3 1 1 | 12 | 163.17/246.43 | 59.373 | 1.0799 | schematic: CLK->Z 163.2 ps > target 144.4 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.95 1 3 2 1 | 12 | 163.59/247.17 | 59.573 | 1.08 | schematic: CLK->Z 163.6 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.95 1 3 2 1 | 12 | 164.28/248.33 | 59.998 | 1.08 | schematic: CLK->Z 164.3 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.35 0.38 0.3 0.95 1 3 1 1 | 12 | 173.04/262.39 | 61.685 | 1.0799 | schematic: CLK->Z 173.0 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.58 0.3 0.95 1 3 1 1 | 13 | 162.04/244.42 | 58.618 | 1.0799 | schematic: CLK->Z 162.0 ps > target 144.4 ps at typ |
| 0.65 0.55 0.55 0.15 0.58 0.3 0.95 1 3 1 1 | 13 | 163.45/246.91 | 59.524 | 1.0799 | schematic: CLK->Z 163.4 ps > target 144.4 ps at typ |
| 0.65 0.55 0.55 0.15 0.58 0.3 1.05 1 3 1 1 | 13 | 156.49/236.16 | 59.923 | 1.0799 | schematic: CLK->Z 156.5 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.18 0.3 1.15 1 3 1 1 | 12 | 152.61/229.15 | 59.857 | 1.0799 | schematic: CLK->Z 152.6 ps > target 144.4 ps at typ |
| 0.65 0.55 0.55 0.15 0.18 0.3 1.15 1 3 1 1 | 12 | 154.02/231.58 | 60.769 | 1.08 | schematic: CLK->Z 154.0 ps > target 144.4 ps at typ |
| 0.45 0.55 0.35 0.15 0.38 0.3 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.35 0.15 0.38 0.3 1.15 1 3 1 1 | 12 | 149.32/224.74 | 59.225 | 1.0799 | schematic: CLK->Z 149.3 ps > target 144.4 ps at typ |
| 0.85 0.55 0.35 0.15 0.38 0.3 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.45 0.55 0.55 0.15 0.38 0.3 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.55 0.15 0.38 0.3 1.15 1 3 1 1 | 12 | 150.73/227.21 | 60.143 | 1.0799 | schematic: CLK->Z 150.7 ps > target 144.4 ps at typ |
| 0.85 0.55 0.55 0.15 0.38 0.3 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.55 0.75 0.15 0.38 0.3 1.15 1 3 1 1 | 12 | 152.07/229.54 | 61.007 | 1.08 | schematic: CLK->Z 152.1 ps > target 144.4 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 1.15 1 3 2 1 | 12 | 151.15/227.95 | 60.348 | 1.08 | schematic: CLK->Z 151.1 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 1.15 1 3 2 1 | 12 | 151.82/229.12 | 60.777 | 1.08 | schematic: CLK->Z 151.8 ps > target 144.4 ps at typ |
| 0.65 0.55 0.55 0.15 0.38 0.3 1.15 1 3 2 1 | 12 | 154.46/233.63 | 62.439 | 1.08 | schematic: CLK->Z 154.5 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.35 0.38 0.3 1.15 1 3 1 1 | 12 | 159.59/241.59 | 62.305 | 1.0799 | schematic: CLK->Z 159.6 ps > target 144.4 ps at typ |
| 0.65 0.55 0.55 0.35 0.38 0.3 1.15 1 3 1 1 | 12 | 161.02/244.09 | 63.228 | 1.08 | schematic: CLK->Z 161.0 ps > target 144.4 ps at typ |
| 0.65 0.55 0.45 0.15 0.48 0.3 1.15 1 3 1 1 | 12 | 149.99/225.96 | 59.752 | 1.0799 | schematic: CLK->Z 150.0 ps > target 144.4 ps at typ |
| 0.65 0.55 0.55 0.15 0.48 0.3 1.15 1 3 1 1 | 12 | 150.68/227.18 | 60.203 | 1.0799 | schematic: CLK->Z 150.7 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.58 0.3 1.15 1 3 1 1 | 13 | 149.48/225.03 | 59.405 | 1.0799 | schematic: CLK->Z 149.5 ps > target 144.4 ps at typ |
| 0.65 0.55 0.45 0.15 0.58 0.3 1.15 1 3 1 1 | 13 | 150.2/226.3 | 59.876 | 1.0799 | schematic: CLK->Z 150.2 ps > target 144.4 ps at typ |
| 0.45 0.55 0.55 0.15 0.58 0.3 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.55 0.55 0.55 0.15 0.58 0.3 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.55 0.15 0.58 0.3 1.15 1 3 1 1 | 13 | 150.89/227.52 | 60.327 | 1.0799 | schematic: CLK->Z 150.9 ps > target 144.4 ps at typ |
| 0.75 0.55 0.55 0.15 0.58 0.3 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.55 0.55 0.15 0.58 0.3 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.55 0.65 0.15 0.58 0.3 1.15 1 3 1 1 | 13 | 151.56/228.7 | 60.764 | 1.08 | schematic: CLK->Z 151.6 ps > target 144.4 ps at typ |
| 0.65 0.55 0.75 0.15 0.58 0.3 1.15 1 3 1 1 | 13 | 152.23/229.86 | 61.191 | 1.08 | schematic: CLK->Z 152.2 ps > target 144.4 ps at typ |
| 0.65 0.55 0.3 0.15 0.58 0.3 1.15 1 3 2 1 | 13 | 151.3/228.26 | 60.531 | 1.08 | schematic: CLK->Z 151.3 ps > target 144.4 ps at typ |
| 0.65 0.55 0.55 0.15 0.58 0.3 1.15 1 3 2 1 | 13 | 154.6/233.93 | 62.624 | 1.08 | schematic: CLK->Z 154.6 ps > target 144.4 ps at typ |
| 0.65 0.55 0.55 0.25 0.58 0.3 1.15 1 3 1 1 | 13 | 156.33/236.19 | 62.085 | 1.0799 | schematic: CLK->Z 156.3 ps > target 144.4 ps at typ |
| 0.65 0.55 0.55 0.35 0.58 0.3 1.15 1 3 1 1 | 13 | 161.92/245.03 | 63.866 | 1.0799 | schematic: CLK->Z 161.9 ps > target 144.4 ps at typ |
| 0.75 0.55 0.4 0.15 0.33 0.35 1.0 1 3 1 1 | 12 | 159.3/239.16 | 60.364 | 1.0799 | schematic: CLK->Z 159.3 ps > target 144.4 ps at typ |
| 0.75 0.55 0.4 0.25 0.33 0.35 1.0 1 3 1 1 | 12 | 164.06/247.09 | 61.863 | 1.0799 | schematic: CLK->Z 164.1 ps > target 144.4 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.35 1.05 1 3 1 1 | 12 | 155.43/234.07 | 58.879 | 1.0799 | schematic: CLK->Z 155.4 ps > target 144.4 ps at typ |
| 0.65 0.55 0.4 0.15 0.38 0.35 1.05 1 3 1 1 | 12 | 156.16/235.37 | 59.354 | 1.0799 | schematic: CLK->Z 156.2 ps > target 144.4 ps at typ |
| 0.65 0.55 0.4 0.15 0.28 0.35 1.15 1 3 1 1 | 12 | 151.23/227.65 | 59.82 | 1.0799 | schematic: CLK->Z 151.2 ps > target 144.4 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.35 1.15 1 3 1 1 | 12 | 149.85/225.47 | 59.256 | 1.0799 | schematic: CLK->Z 149.8 ps > target 144.4 ps at typ |
| 0.55 0.55 0.4 0.15 0.38 0.35 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.4 0.15 0.38 0.35 1.15 1 3 1 1 | 12 | 150.58/226.76 | 59.736 | 1.0799 | schematic: CLK->Z 150.6 ps > target 144.4 ps at typ |
| 0.75 0.55 0.4 0.15 0.38 0.35 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.55 0.5 0.15 0.38 0.35 1.15 1 3 1 1 | 12 | 151.28/227.99 | 60.196 | 1.0799 | schematic: CLK->Z 151.3 ps > target 144.4 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.35 1.15 1 3 2 1 | 12 | 152.04/229.34 | 60.623 | 1.08 | schematic: CLK->Z 152.0 ps > target 144.4 ps at typ |
| 0.65 0.55 0.4 0.15 0.38 0.35 1.15 1 3 2 1 | 12 | 153.38/231.66 | 61.476 | 1.08 | schematic: CLK->Z 153.4 ps > target 144.4 ps at typ |
| 0.65 0.55 0.4 0.25 0.38 0.35 1.15 1 3 1 1 | 12 | 155.52/234.98 | 61.24 | 1.0799 | schematic: CLK->Z 155.5 ps > target 144.4 ps at typ |
| 0.65 0.55 0.4 0.15 0.48 0.35 1.15 1 3 1 1 | 12 | 150.51/226.71 | 59.793 | 1.0799 | schematic: CLK->Z 150.5 ps > target 144.4 ps at typ |
| 0.65 0.55 0.55 0.15 0.58 0.4 1.15 1 3 1 1 | 13 | 152.62/230.24 | 60.87 | 1.0799 | schematic: CLK->Z 152.6 ps > target 144.4 ps at typ |
| 0.65 0.55 0.4 0.15 0.38 0.45 1.15 1 3 1 1 | 12 | 152.33/229.51 | 60.282 | 1.0799 | schematic: CLK->Z 152.3 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.5 0.75 1 3 1 1 | 12 | 185.99/281.74 | 58.88 | 1.0799 | schematic: CLK->Z 186.0 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.5 0.95 1 3 1 1 | 12 | 165.57/249.87 | 59.572 | 1.0799 | schematic: CLK->Z 165.6 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.5 1.15 1 3 1 1 | 12 | 152.84/230.23 | 60.316 | 1.0799 | schematic: CLK->Z 152.8 ps > target 144.4 ps at typ |
| 0.65 0.55 0.55 0.15 0.38 0.5 1.15 1 3 1 1 | 12 | 154.26/232.71 | 61.238 | 1.0799 | schematic: CLK->Z 154.3 ps > target 144.4 ps at typ |
| 0.65 0.55 0.55 0.15 0.58 0.5 1.15 1 3 1 1 | 13 | 154.34/232.92 | 61.408 | 1.0799 | schematic: CLK->Z 154.3 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.15 0.28 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.45 0.15 0.28 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.55 0.35 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.35 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.35 0.55 0.35 0.15 0.38 0.6 1.2 1 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.55 0.4 0.15 0.33 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.4 0.25 0.33 0.7 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.55 2 3 1 1 | 13 | 157.19/237.53 | 60.701 | 1.0799 | schematic: CLK->Z 157.2 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.15 0.28 0.3 0.65 2 3 1 1 | 13 | 147.43/220.72 | 62.707 | 1.0799 | schematic: CLK->Z 147.4 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.28 0.3 0.65 2 3 1 1 | 13 | 148.07/221.87 | 63.182 | 1.0799 | schematic: CLK->Z 148.1 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.65 2 3 1 1 | 13 | 147.64/222.23 | 61.46 | 1.0799 | schematic: CLK->Z 147.6 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.15 0.38 0.3 0.65 2 3 1 1 | 13 | 146.82/219.88 | 62.623 | 1.0799 | schematic: CLK->Z 146.8 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.7 2 3 1 1 | 13 | 144.06/216.54 | 61.847 | 1.0799 | schematic: data->Z 146.7 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.18 0.3 0.75 2 3 1 1 | 13 | 144.61/216.7 | 62.791 | 1.0799 | schematic: CLK->Z 144.6 ps > target 144.4 ps at typ |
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
| 0.45 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.55 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 141.07/211.8 | 62.239 | 1.0799 |  |
| 0.6 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 140.09/209.18 | 63.399 | 1.0799 |  |
| 0.7 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 140.49/210.31 | 62.819 | 1.0799 |  |
| 0.85 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 139.75/207.74 | 64.562 | 1.0799 | schematic: precharge 337.5 ps > target 333.5 ps at typ |
| 0.65 0.55 0.4 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 141.44/212.45 | 62.481 | 1.0799 |  |
| 0.65 0.55 0.45 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 141.79/213.08 | 62.721 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 140.75/210.35 | 63.881 | 1.0799 |  |
| 0.65 0.55 0.55 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 142.48/214.31 | 63.185 | 1.0799 | schematic: data->Z 144.8 ps > target 144.4 ps at typ |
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
| 0.65 0.55 0.35 0.35 0.38 0.3 0.75 2 3 1 1 | 13 | 150.41/227.43 | 65.176 | 1.0799 | schematic: CLK->Z 150.4 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.43 0.3 0.75 2 3 1 1 | 13 | 140.94/211.61 | 62.263 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.48 0.3 0.75 2 3 1 1 | 13 | 140.89/211.55 | 62.307 | 1.0799 |  |
| 0.75 0.55 0.35 0.15 0.48 0.3 0.75 2 3 1 1 | 13 | 139.98/209.05 | 63.465 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.58 0.3 0.75 2 3 1 1 | 14 | 140.97/211.69 | 62.436 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.8 2 3 1 1 | 13 | 138.54/207.84 | 62.632 | 1.0799 |  |
| 0.75 0.55 0.35 0.15 0.28 0.3 0.85 2 3 1 1 | 13 | 135.91/202.51 | 64.237 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.28 0.3 0.85 2 3 1 1 | 13 | 136.55/203.66 | 64.721 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 136.42/204.52 | 63.028 | 1.0799 |  |
| 0.75 0.55 0.35 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 135.28/201.63 | 64.187 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 133.05/199.33 | 63.823 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.38 0.35 0.75 2 3 1 1 | 13 | 142.65/214.27 | 62.772 | 1.0799 | schematic: data->Z 145.4 ps > target 144.4 ps at typ |
| 0.75 0.55 0.4 0.25 0.33 0.35 0.8 2 3 1 1 | 13 | 143.39/214.94 | 65.942 | 1.0799 | schematic: data->Z 144.4 ps > target 144.4 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 137.56/206.22 | 63.313 | 1.0799 | schematic: precharge 334.1 ps > target 333.5 ps at typ |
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
| 0.65 0.55 0.35 0.15 0.38 0.5 0.75 2 3 1 1 | 13 | 147.32/221.59 | 64.354 | 1.0799 | schematic: CLK->Z 147.3 ps > target 144.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.55 1.0 2 3 1 2 | 17 | 147.58/218.01 | 82.384 | 1.08 | schematic: CLK->Z 147.6 ps > target 144.4 ps at typ |
| 0.75 0.55 0.4 0.25 0.33 0.55 1.0 2 3 1 1 | 13 | 141.21/211.67 | 69.575 | 1.0799 |  |
| 0.75 0.55 1.0 0.25 0.13 0.75 1.0 2 3 1 2 | 17 | 151.49/224.27 | 84.51 | 1.08 | schematic: CLK->Z 151.5 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.15 0.28 0.3 0.5 3 3 1 1 | 14 | 145.32/217.98 | 65.104 | 1.0799 | schematic: CLK->Z 145.3 ps > target 144.4 ps at typ |
| 0.75 0.55 0.45 0.15 0.28 0.3 0.5 3 3 1 1 | 14 | 145.98/219.15 | 65.58 | 1.0799 | schematic: CLK->Z 146.0 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.5 3 3 1 1 | 14 | 146.0/220.27 | 63.863 | 1.0799 | schematic: CLK->Z 146.0 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.15 0.38 0.3 0.5 3 3 1 1 | 14 | 144.62/216.98 | 65.024 | 1.0799 | schematic: CLK->Z 144.6 ps > target 144.4 ps at typ |
| 0.35 0.55 0.35 0.15 0.38 0.3 0.5 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.55 0.4 0.15 0.33 0.3 0.65 3 3 1 1 | 14 | 135.71/202.56 | 67.038 | 1.0799 |  |
| 0.75 0.55 0.4 0.25 0.33 0.3 0.65 3 3 1 1 | 14 | 139.43/209.04 | 68.37 | 1.0799 |  |
| 0.75 0.55 0.35 0.15 0.28 0.3 0.75 3 3 1 1 | 14 | 132.22/196.91 | 68.038 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.28 0.3 0.75 3 3 1 1 | 14 | 132.86/198.06 | 68.511 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 133.45/200.1 | 66.835 | 1.0799 |  |
| 0.75 0.55 0.35 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 131.5/195.86 | 68.0 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 3 3 1 2 | 18 | 132.28/194.3 | 74.663 | 1.0799 | schematic: precharge 419.6 ps > target 333.5 ps at typ |
| 0.75 0.55 0.4 0.15 0.33 0.35 1.0 3 3 1 1 | 14 | 129.52/192.97 | 72.042 | 1.0799 |  |
| 0.75 0.55 0.4 0.25 0.33 0.35 1.0 3 3 1 1 | 14 | 132.87/198.95 | 73.315 | 1.0799 |  |
| 0.75 0.55 1.0 0.25 0.13 0.75 1.0 3 3 1 2 | 18 | 147.12/217.97 | 92.155 | 1.08 | schematic: CLK->Z 147.1 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.4 4 3 1 1 | 15 | 148.11/224.38 | 65.855 | 1.0799 | schematic: CLK->Z 148.1 ps > target 144.4 ps at typ |
| 0.35 0.55 0.35 0.15 0.38 0.3 0.4 4 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 4 3 1 2 | 20 | 129.2/189.54 | 79.486 | 1.0799 | schematic: precharge 429.0 ps > target 333.5 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.75 1.0 4 3 1 2 | 19 | 148.76/221.05 | 99.933 | 1.08 | schematic: CLK->Z 148.8 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.3 5 3 1 1 | 16 | 155.09/237.28 | 67.049 | 1.0799 | schematic: CLK->Z 155.1 ps > target 144.4 ps at typ |
| 0.35 0.55 0.35 0.15 0.38 0.3 0.3 5 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 5 3 1 2 | 21 | 129.13/189.56 | 84.392 | 1.0799 | schematic: precharge 442.1 ps > target 333.5 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.75 1.0 5 3 1 1 | 16 | 173.81/266.38 | 98.901 | 1.08 | schematic: CLK->Z 173.8 ps > target 144.4 ps at typ |
| 0.75 0.55 1.0 0.25 0.13 0.75 1.0 5 3 1 2 | 20 | 152.7/227.73 | 107.807 | 1.08 | schematic: CLK->Z 152.7 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.3 6 3 1 1 | 17 | 152.48/232.94 | 69.793 | 1.0799 | schematic: CLK->Z 152.5 ps > target 144.4 ps at typ |
| 0.35 0.55 0.35 0.15 0.38 0.3 0.3 6 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 6 3 1 2 | 22 | 130.49/191.86 | 89.349 | 1.0799 | schematic: precharge 456.4 ps > target 333.5 ps at typ |
| 0.65 0.6 0.4 0.15 0.48 0.3 1.15 1 3 1 1 | 12 | 147.56/222.59 | 60.144 | 1.0799 | schematic: CLK->Z 147.6 ps > target 144.4 ps at typ |
| 0.65 0.6 0.45 0.15 0.48 0.3 1.15 1 3 1 1 | 12 | 147.9/223.2 | 60.378 | 1.0799 | schematic: CLK->Z 147.9 ps > target 144.4 ps at typ |
| 0.65 0.6 0.4 0.15 0.48 0.35 1.15 1 3 1 1 | 12 | 148.43/223.94 | 60.418 | 1.0799 | schematic: CLK->Z 148.4 ps > target 144.4 ps at typ |
| 0.65 0.6 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 138.86/208.82 | 62.863 | 1.0799 |  |
| 0.75 0.65 0.45 0.15 0.28 0.3 0.75 1 3 1 1 | 12 | 178.74/270.43 | 60.801 | 1.0799 | schematic: CLK->Z 178.7 ps > target 144.4 ps at typ |
| 0.65 0.65 0.45 0.15 0.48 0.3 1.05 1 3 1 1 | 12 | 151.69/229.44 | 60.607 | 1.0799 | schematic: CLK->Z 151.7 ps > target 144.4 ps at typ |
| 0.65 0.65 0.45 0.15 0.58 0.3 1.05 1 3 1 1 | 12 | 151.95/229.86 | 60.729 | 1.0799 | schematic: CLK->Z 152.0 ps > target 144.4 ps at typ |
| 0.65 0.65 0.55 0.15 0.58 0.3 1.05 1 3 1 1 | 12 | 152.61/231.04 | 61.18 | 1.0799 | schematic: CLK->Z 152.6 ps > target 144.4 ps at typ |
| 0.65 0.65 0.4 0.15 0.48 0.3 1.1 1 3 1 1 | 12 | 148.39/224.29 | 60.571 | 1.0799 | schematic: CLK->Z 148.4 ps > target 144.4 ps at typ |
| 0.65 0.65 0.45 0.15 0.48 0.3 1.1 1 3 1 1 | 12 | 148.74/224.9 | 60.804 | 1.0799 | schematic: CLK->Z 148.7 ps > target 144.4 ps at typ |
| 0.65 0.65 0.45 0.15 0.38 0.3 1.15 1 3 1 1 | 12 | 146.1/220.79 | 60.938 | 1.0799 | schematic: CLK->Z 146.1 ps > target 144.4 ps at typ |
| 0.65 0.65 0.4 0.15 0.43 0.3 1.15 1 3 1 1 | 12 | 145.71/220.14 | 60.726 | 1.0799 | schematic: CLK->Z 145.7 ps > target 144.4 ps at typ |
| 0.65 0.65 0.45 0.15 0.43 0.3 1.15 1 3 1 1 | 12 | 146.05/220.74 | 60.96 | 1.0799 | schematic: CLK->Z 146.1 ps > target 144.4 ps at typ |
| 0.65 0.65 0.35 0.15 0.48 0.3 1.15 1 3 1 1 | 12 | 145.4/219.58 | 60.528 | 1.0799 | schematic: CLK->Z 145.4 ps > target 144.4 ps at typ |
| 0.65 0.65 0.4 0.15 0.48 0.3 1.15 1 3 1 1 | 12 | 145.75/220.21 | 60.769 | 1.0799 | schematic: CLK->Z 145.7 ps > target 144.4 ps at typ |
| 0.6 0.65 0.4 0.15 0.48 0.3 1.15 1 3 1 1 | 12 | 146.23/221.55 | 60.185 | 1.0799 | schematic: CLK->Z 146.2 ps > target 144.4 ps at typ |
| 0.7 0.65 0.4 0.15 0.48 0.3 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.55 0.65 0.45 0.15 0.48 0.3 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.45 0.15 0.48 0.3 1.15 1 3 1 1 | 12 | 146.09/220.81 | 61.003 | 1.0799 | schematic: CLK->Z 146.1 ps > target 144.4 ps at typ |
| 0.6 0.65 0.45 0.15 0.48 0.3 1.15 1 3 1 1 | 12 | 146.59/222.19 | 60.417 | 1.0799 | schematic: CLK->Z 146.6 ps > target 144.4 ps at typ |
| 0.75 0.65 0.45 0.15 0.48 0.3 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.65 0.45 0.15 0.48 0.3 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.5 0.15 0.48 0.3 1.15 1 3 1 1 | 12 | 146.42/221.41 | 61.232 | 1.0799 | schematic: CLK->Z 146.4 ps > target 144.4 ps at typ |
| 0.65 0.65 0.55 0.15 0.48 0.3 1.15 1 3 1 1 | 12 | 146.75/221.98 | 61.457 | 1.0799 | schematic: CLK->Z 146.8 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.48 0.3 1.15 1 3 2 1 | 12 | 147.15/222.69 | 61.661 | 1.0799 | schematic: CLK->Z 147.1 ps > target 144.4 ps at typ |
| 0.65 0.65 0.4 0.15 0.48 0.3 1.15 1 3 2 1 | 12 | 148.43/224.93 | 62.52 | 1.08 | schematic: CLK->Z 148.4 ps > target 144.4 ps at typ |
| 0.65 0.65 0.45 0.15 0.48 0.3 1.15 1 3 2 1 | 12 | 149.07/226.02 | 62.938 | 1.08 | schematic: CLK->Z 149.1 ps > target 144.4 ps at typ |
| 0.65 0.65 0.4 0.2 0.48 0.3 1.15 1 3 1 1 | 12 | 148.18/224.2 | 61.566 | 1.0799 | schematic: CLK->Z 148.2 ps > target 144.4 ps at typ |
| 0.65 0.65 0.45 0.2 0.48 0.3 1.15 1 3 1 1 | 12 | 148.53/224.81 | 61.8 | 1.0799 | schematic: CLK->Z 148.5 ps > target 144.4 ps at typ |
| 0.65 0.65 0.45 0.25 0.48 0.3 1.15 1 3 1 1 | 12 | 151.06/228.84 | 62.614 | 1.0799 | schematic: CLK->Z 151.1 ps > target 144.4 ps at typ |
| 0.65 0.65 0.4 0.15 0.53 0.3 1.15 1 3 1 1 | 12 | 145.84/220.36 | 60.827 | 1.0799 | schematic: CLK->Z 145.8 ps > target 144.4 ps at typ |
| 0.65 0.65 0.45 0.15 0.53 0.3 1.15 1 3 1 1 | 12 | 146.18/220.97 | 61.061 | 1.0799 | schematic: CLK->Z 146.2 ps > target 144.4 ps at typ |
| 0.65 0.65 0.35 0.15 0.58 0.3 1.15 1 3 1 1 | 12 | 145.63/219.95 | 60.655 | 1.0799 | schematic: CLK->Z 145.6 ps > target 144.4 ps at typ |
| 0.55 0.65 0.45 0.15 0.58 0.3 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.45 0.15 0.58 0.3 1.15 1 3 1 1 | 12 | 146.32/221.18 | 61.13 | 1.0799 | schematic: CLK->Z 146.3 ps > target 144.4 ps at typ |
| 0.75 0.65 0.45 0.15 0.58 0.3 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.55 0.65 0.55 0.15 0.58 0.3 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.55 0.15 0.58 0.3 1.15 1 3 1 1 | 12 | 146.99/222.36 | 61.585 | 1.0799 | schematic: CLK->Z 147.0 ps > target 144.4 ps at typ |
| 0.75 0.65 0.55 0.15 0.58 0.3 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.65 0.15 0.58 0.3 1.15 1 3 1 1 | 12 | 147.63/223.5 | 62.026 | 1.0799 | schematic: CLK->Z 147.6 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.58 0.3 1.15 1 3 2 1 | 12 | 147.38/223.07 | 61.789 | 1.0799 | schematic: CLK->Z 147.4 ps > target 144.4 ps at typ |
| 0.65 0.65 0.45 0.15 0.58 0.3 1.15 1 3 2 1 | 12 | 149.3/226.4 | 63.066 | 1.08 | schematic: CLK->Z 149.3 ps > target 144.4 ps at typ |
| 0.65 0.65 0.55 0.15 0.58 0.3 1.15 1 3 2 1 | 12 | 150.55/228.53 | 63.896 | 1.08 | schematic: CLK->Z 150.6 ps > target 144.4 ps at typ |
| 0.65 0.65 0.45 0.25 0.58 0.3 1.15 1 3 1 1 | 12 | 151.59/229.56 | 62.876 | 1.0799 | schematic: CLK->Z 151.6 ps > target 144.4 ps at typ |
| 0.65 0.65 0.55 0.25 0.58 0.3 1.15 1 3 1 1 | 12 | 152.25/230.75 | 63.334 | 1.0799 | schematic: CLK->Z 152.3 ps > target 144.4 ps at typ |
| 0.65 0.65 0.4 0.15 0.48 0.3 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.45 0.15 0.48 0.3 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.3 0.15 0.38 0.35 0.85 1 3 1 1 | 12 | 167.27/253.34 | 59.389 | 1.0799 | schematic: CLK->Z 167.3 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.35 1.05 1 3 1 1 | 12 | 151.53/228.92 | 60.117 | 1.0799 | schematic: CLK->Z 151.5 ps > target 144.4 ps at typ |
| 0.65 0.65 0.4 0.15 0.38 0.35 1.05 1 3 1 1 | 12 | 152.23/230.19 | 60.598 | 1.0799 | schematic: CLK->Z 152.2 ps > target 144.4 ps at typ |
| 0.65 0.65 0.4 0.15 0.48 0.35 1.05 1 3 1 1 | 12 | 152.23/230.22 | 60.651 | 1.0799 | schematic: CLK->Z 152.2 ps > target 144.4 ps at typ |
| 0.65 0.65 0.4 0.15 0.48 0.35 1.1 1 3 1 1 | 12 | 149.27/225.65 | 60.846 | 1.0799 | schematic: CLK->Z 149.3 ps > target 144.4 ps at typ |
| 0.65 0.65 0.4 0.15 0.28 0.35 1.15 1 3 1 1 | 12 | 147.19/222.32 | 61.054 | 1.0799 | schematic: CLK->Z 147.2 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.35 1.15 1 3 1 1 | 12 | 145.92/220.28 | 60.495 | 1.0799 | schematic: CLK->Z 145.9 ps > target 144.4 ps at typ |
| 0.55 0.65 0.4 0.15 0.38 0.35 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.4 0.15 0.38 0.35 1.15 1 3 1 1 | 12 | 146.63/221.54 | 60.98 | 1.0799 | schematic: CLK->Z 146.6 ps > target 144.4 ps at typ |
| 0.75 0.65 0.4 0.15 0.38 0.35 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.5 0.15 0.38 0.35 1.15 1 3 1 1 | 12 | 147.3/222.73 | 61.443 | 1.0799 | schematic: CLK->Z 147.3 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.38 0.35 1.15 1 3 2 1 | 12 | 148.02/224.03 | 61.873 | 1.0799 | schematic: CLK->Z 148.0 ps > target 144.4 ps at typ |
| 0.65 0.65 0.4 0.15 0.38 0.35 1.15 1 3 2 1 | 12 | 149.32/226.26 | 62.732 | 1.08 | schematic: CLK->Z 149.3 ps > target 144.4 ps at typ |
| 0.65 0.65 0.4 0.25 0.38 0.35 1.15 1 3 1 1 | 12 | 151.37/229.42 | 62.469 | 1.0799 | schematic: CLK->Z 151.4 ps > target 144.4 ps at typ |
| 0.65 0.65 0.4 0.15 0.43 0.35 1.15 1 3 1 1 | 12 | 146.57/221.48 | 61.001 | 1.0799 | schematic: CLK->Z 146.6 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.48 0.35 1.15 1 3 1 1 | 12 | 145.9/220.27 | 60.556 | 1.0799 | schematic: CLK->Z 145.9 ps > target 144.4 ps at typ |
| 0.65 0.65 0.35 0.15 0.48 0.35 1.15 1 3 1 1 | 12 | 146.26/220.92 | 60.802 | 1.0799 | schematic: CLK->Z 146.3 ps > target 144.4 ps at typ |
| 0.55 0.65 0.4 0.15 0.48 0.35 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: an X diffusion of the network is too narrow to clear the foot track (stack widths >= 0.58 um) |
| 0.65 0.65 0.4 0.15 0.48 0.35 1.15 1 3 1 1 | 12 | 146.6/221.54 | 61.043 | 1.0799 | schematic: CLK->Z 146.6 ps > target 144.4 ps at typ |
| 0.6 0.65 0.4 0.15 0.48 0.35 1.15 1 3 1 1 | 12 | 147.12/222.94 | 60.459 | 1.0799 | schematic: CLK->Z 147.1 ps > target 144.4 ps at typ |
| 0.75 0.65 0.4 0.15 0.48 0.35 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.7 0.65 0.4 0.15 0.48 0.35 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.65 0.45 0.15 0.48 0.35 1.15 1 3 1 1 | 12 | 146.94/222.15 | 61.277 | 1.0799 | schematic: CLK->Z 146.9 ps > target 144.4 ps at typ |
| 0.65 0.65 0.5 0.15 0.48 0.35 1.15 1 3 1 1 | 12 | 147.28/222.74 | 61.507 | 1.0799 | schematic: CLK->Z 147.3 ps > target 144.4 ps at typ |
| 0.65 0.65 0.3 0.15 0.48 0.35 1.15 1 3 2 1 | 12 | 148.0/224.04 | 61.936 | 1.0799 | schematic: CLK->Z 148.0 ps > target 144.4 ps at typ |
| 0.65 0.65 0.4 0.15 0.48 0.35 1.15 1 3 2 1 | 12 | 149.3/226.27 | 62.796 | 1.08 | schematic: CLK->Z 149.3 ps > target 144.4 ps at typ |
| 0.65 0.65 0.4 0.2 0.48 0.35 1.15 1 3 1 1 | 12 | 149.05/225.54 | 61.84 | 1.0799 | schematic: CLK->Z 149.1 ps > target 144.4 ps at typ |
| 0.65 0.65 0.4 0.25 0.48 0.35 1.15 1 3 1 1 | 12 | 151.57/229.59 | 62.654 | 1.0799 | schematic: CLK->Z 151.6 ps > target 144.4 ps at typ |
| 0.65 0.65 0.4 0.15 0.53 0.35 1.15 1 3 1 1 | 12 | 146.69/221.69 | 61.1 | 1.0799 | schematic: CLK->Z 146.7 ps > target 144.4 ps at typ |
| 0.65 0.65 0.4 0.15 0.58 0.35 1.15 1 3 1 1 | 12 | 146.83/221.9 | 61.168 | 1.0799 | schematic: CLK->Z 146.8 ps > target 144.4 ps at typ |
| 0.65 0.65 0.4 0.15 0.48 0.35 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.65 0.45 0.15 0.28 0.4 0.75 1 3 1 1 | 12 | 180.72/273.49 | 61.368 | 1.0799 | schematic: CLK->Z 180.7 ps > target 144.4 ps at typ |
| 0.65 0.65 0.4 0.15 0.48 0.4 1.15 1 3 1 1 | 12 | 147.45/222.86 | 61.316 | 1.0799 | schematic: CLK->Z 147.4 ps > target 144.4 ps at typ |
| 0.65 0.65 0.45 0.15 0.48 0.4 1.15 1 3 1 1 | 12 | 147.79/223.47 | 61.55 | 1.0799 | schematic: CLK->Z 147.8 ps > target 144.4 ps at typ |
| 0.65 0.65 0.45 0.15 0.58 0.4 1.15 1 3 1 1 | 12 | 148.01/223.82 | 61.674 | 1.0799 | schematic: CLK->Z 148.0 ps > target 144.4 ps at typ |
| 0.65 0.65 0.55 0.15 0.58 0.4 1.15 1 3 1 1 | 12 | 148.68/225.01 | 62.131 | 1.0799 | schematic: CLK->Z 148.7 ps > target 144.4 ps at typ |
| 0.65 0.65 0.4 0.15 0.38 0.45 1.15 1 3 1 1 | 12 | 148.33/224.21 | 61.528 | 1.0799 | schematic: CLK->Z 148.3 ps > target 144.4 ps at typ |
| 0.65 0.65 0.4 0.15 0.48 0.45 1.15 1 3 1 1 | 12 | 148.29/224.18 | 61.587 | 1.0799 | schematic: CLK->Z 148.3 ps > target 144.4 ps at typ |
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
| 0.65 0.65 0.3 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 133.32/200.54 | 64.565 | 1.0799 | schematic: precharge 339.3 ps > target 333.5 ps at typ |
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
| 0.65 0.7 0.4 0.15 0.48 0.3 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.7 0.45 0.15 0.48 0.3 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.7 0.4 0.15 0.48 0.35 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.75 1 3 1 1 | 12 | 174.92/266.26 | 60.242 | 1.0799 | schematic: CLK->Z 174.9 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.95 1 3 1 1 | 12 | 154.85/234.93 | 60.946 | 1.0799 | schematic: CLK->Z 154.8 ps > target 144.4 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.55 0.15 0.38 0.3 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.45 0.15 0.48 0.3 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.45 0.15 0.58 0.3 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.55 0.15 0.58 0.3 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.75 0.4 0.25 0.13 0.35 1.0 1 3 1 1 | 12 | 161.5/244.18 | 65.677 | 1.0799 | schematic: CLK->Z 161.5 ps > target 144.4 ps at typ |
| 0.75 0.75 0.6 0.25 0.13 0.35 1.0 1 3 1 1 | 12 | 162.68/246.22 | 66.582 | 1.0799 | schematic: CLK->Z 162.7 ps > target 144.4 ps at typ |
| 0.75 0.75 0.8 0.25 0.13 0.35 1.0 1 3 1 1 | 12 | 163.84/248.19 | 67.446 | 1.08 | schematic: CLK->Z 163.8 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 1 3 1 1 | 12 | 164.99/250.14 | 68.284 | 1.08 | schematic: CLK->Z 165.0 ps > target 144.4 ps at typ |
| 0.75 0.75 1.0 0.25 0.13 0.35 1.0 1 3 1 2 | 16 | 164.03/244.59 | 77.374 | 1.08 | schematic: CLK->Z 164.0 ps > target 144.4 ps at typ |
| 0.75 0.75 0.4 0.25 0.33 0.35 1.0 1 3 1 1 | 12 | 156.29/236.72 | 64.313 | 1.0799 | schematic: CLK->Z 156.3 ps > target 144.4 ps at typ |
| 0.65 0.75 0.4 0.15 0.38 0.35 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.75 0.4 0.15 0.48 0.35 1.15 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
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
| 0.65 0.75 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 133.64/201.98 | 64.734 | 1.0799 |  |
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
| 0.65 0.3 0.3 0.15 0.38 0.7 1.2 1 5 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.35 0.3 0.3 0.15 0.38 0.7 1.2 1 5 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.3 0.3 0.15 0.33 0.35 0.85 2 5 1 1 | 15 | 140.52/211.59 | 62.767 | 1.0799 |  |
| 0.65 0.3 0.3 0.15 0.38 0.35 0.85 2 5 1 1 | 15 | 140.2/211.13 | 62.761 | 1.0799 |  |
| 0.35 0.3 0.3 0.15 0.38 0.35 0.85 2 5 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.3 0.3 0.15 0.33 0.35 0.9 2 5 1 1 | 15 | 138.69/208.77 | 63.161 | 1.0799 | schematic: precharge 335.6 ps > target 333.5 ps at typ |
| 0.65 0.3 0.4 0.15 0.33 0.35 0.9 2 5 1 1 | 15 | 139.45/210.12 | 63.649 | 1.0799 |  |
| 0.65 0.3 0.4 0.15 0.33 0.35 1.0 2 5 1 1 | 15 | 136.57/205.72 | 64.443 | 1.0799 |  |
| 0.75 0.3 0.4 0.15 0.33 0.35 1.0 2 5 1 1 | 15 | 135.08/202.26 | 65.602 | 1.0799 |  |
| 0.65 0.3 0.3 0.15 0.38 0.3 0.55 3 5 1 1 | 16 | 144.52/218.42 | 63.654 | 1.0799 | schematic: CLK->Z 144.5 ps > target 144.4 ps at typ |
| 0.35 0.3 0.3 0.15 0.38 0.3 0.55 3 5 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.3 0.3 0.15 0.38 0.3 0.4 4 5 1 1 | 17 | 150.52/228.89 | 65.065 | 1.0799 | schematic: CLK->Z 150.5 ps > target 144.4 ps at typ |
| 0.35 0.3 0.3 0.15 0.38 0.3 0.4 4 5 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.3 0.3 0.15 0.38 0.3 0.35 5 5 1 1 | 18 | 151.78/231.58 | 67.25 | 1.0799 | schematic: CLK->Z 151.8 ps > target 144.4 ps at typ |
| 0.35 0.3 0.3 0.15 0.38 0.3 0.35 5 5 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.3 0.3 0.15 0.38 0.3 0.3 6 5 1 1 | 20 | 155.06/237.86 | 69.036 | 1.0799 | schematic: CLK->Z 155.1 ps > target 144.4 ps at typ |
| 0.35 0.3 0.3 0.15 0.38 0.3 0.3 6 5 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.35 0.35 0.15 0.38 0.6 1.2 1 5 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.35 0.35 0.35 0.15 0.38 0.6 1.2 1 5 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.35 0.35 0.15 0.28 0.3 0.75 2 5 1 1 | 15 | 140.06/210.12 | 63.958 | 1.0799 |  |
| 0.75 0.35 0.45 0.15 0.28 0.3 0.75 2 5 1 1 | 15 | 140.7/211.25 | 64.439 | 1.0799 |  |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.75 2 5 1 1 | 15 | 140.51/211.98 | 62.734 | 1.0799 |  |
| 0.75 0.35 0.35 0.15 0.38 0.3 0.75 2 5 1 1 | 15 | 139.47/209.28 | 63.896 | 1.0799 |  |
| 0.35 0.35 0.35 0.15 0.38 0.3 0.75 2 5 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.35 0.4 0.15 0.33 0.35 1.0 2 5 1 1 | 15 | 131.57/197.05 | 66.649 | 1.0799 |  |
| 0.75 0.35 0.4 0.25 0.33 0.35 1.0 2 5 1 1 | 15 | 135.16/203.25 | 67.968 | 1.0799 |  |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.5 3 5 1 1 | 16 | 145.4/220.4 | 64.36 | 1.0799 | schematic: CLK->Z 145.4 ps > target 144.4 ps at typ |
| 0.35 0.35 0.35 0.15 0.38 0.3 0.5 3 5 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.4 4 5 1 1 | 17 | 147.46/224.46 | 66.353 | 1.0799 | schematic: CLK->Z 147.5 ps > target 144.4 ps at typ |
| 0.35 0.35 0.35 0.15 0.38 0.3 0.4 4 5 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.3 5 5 1 1 | 18 | 154.38/237.32 | 67.549 | 1.0799 | schematic: CLK->Z 154.4 ps > target 144.4 ps at typ |
| 0.35 0.35 0.35 0.15 0.38 0.3 0.3 5 5 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.3 6 5 1 1 | 20 | 151.73/232.91 | 70.293 | 1.0799 | schematic: CLK->Z 151.7 ps > target 144.4 ps at typ |
| 0.35 0.35 0.35 0.15 0.38 0.3 0.3 6 5 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.4 0.45 0.15 0.28 0.3 0.75 2 5 1 1 | 15 | 137.68/206.98 | 65.48 | 1.0799 |  |
| 0.75 0.4 0.45 0.15 0.28 0.4 0.75 2 5 1 1 | 15 | 140.54/211.43 | 66.554 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 1 5 1 1 | 14 | 165.84/252.07 | 60.713 | 1.0799 | schematic: CLK->Z 165.8 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 1 5 1 2 | 18 | 169.15/253.59 | 68.447 | 1.0799 | schematic: CLK->Z 169.2 ps > target 144.4 ps at typ |
| 0.65 0.45 0.3 0.15 0.33 0.35 0.85 2 5 1 1 | 15 | 131.9/199.31 | 65.894 | 1.0799 | schematic: precharge 344.9 ps > target 333.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 2 5 1 1 | 15 | 131.66/198.95 | 65.899 | 1.0799 | schematic: precharge 345.0 ps > target 333.5 ps at typ |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 2 5 1 2 | 20 | 131.1/194.14 | 73.644 | 1.0799 | schematic: precharge 469.8 ps > target 333.5 ps at typ |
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
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 3 5 1 2 | 21 | 122.12/180.1 | 79.075 | 1.0799 | schematic: precharge 475.8 ps > target 333.5 ps at typ |
| 0.75 0.45 1.0 0.25 0.13 0.75 1.0 3 5 1 2 | 20 | 135.94/201.64 | 94.523 | 1.08 |  |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 4 5 1 2 | 22 | 120.15/176.99 | 84.555 | 1.0798 | schematic: precharge 490.0 ps > target 333.5 ps at typ |
| 0.75 0.45 1.0 0.25 0.13 0.75 1.0 4 5 1 2 | 21 | 136.8/203.41 | 102.324 | 1.08 |  |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 5 5 1 2 | 23 | 120.8/178.04 | 90.047 | 1.0798 | schematic: precharge 507.2 ps > target 333.5 ps at typ |
| 0.75 0.45 1.0 0.25 0.13 0.75 1.0 5 5 1 1 | 18 | 162.72/250.61 | 101.284 | 1.08 | schematic: CLK->Z 162.7 ps > target 144.4 ps at typ |
| 0.75 0.45 1.0 0.25 0.13 0.75 1.0 5 5 1 2 | 22 | 139.93/208.76 | 110.254 | 1.08 |  |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 6 5 1 2 | 24 | 122.66/181.07 | 95.637 | 1.0798 | schematic: precharge 526.0 ps > target 333.5 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 1 5 1 1 | 14 | 172.87/264.1 | 62.388 | 1.0798 | schematic: CLK->Z 172.9 ps > target 144.4 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 1 5 1 2 | 18 | 175.39/264.43 | 70.151 | 1.0799 | schematic: CLK->Z 175.4 ps > target 144.4 ps at typ |
| 0.75 0.55 0.35 0.15 0.28 0.3 0.75 2 5 1 1 | 15 | 130.27/196.7 | 68.101 | 1.0799 | schematic: precharge 337.5 ps > target 333.5 ps at typ |
| 0.75 0.55 0.45 0.15 0.28 0.3 0.75 2 5 1 1 | 15 | 130.85/197.75 | 68.593 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 5 1 1 | 15 | 131.36/199.49 | 66.892 | 1.0798 |  |
| 0.75 0.55 0.35 0.15 0.38 0.3 0.75 2 5 1 1 | 15 | 129.85/196.11 | 68.066 | 1.0798 | schematic: precharge 337.7 ps > target 333.5 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 5 1 2 | 20 | 130.54/194.33 | 74.625 | 1.0799 | schematic: precharge 433.6 ps > target 333.5 ps at typ |
| 0.75 0.55 0.4 0.15 0.33 0.35 1.0 2 5 1 1 | 15 | 121.5/183.16 | 70.829 | 1.0799 |  |
| 0.75 0.55 0.4 0.25 0.33 0.35 1.0 2 5 1 1 | 15 | 124.67/188.62 | 72.106 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 3 5 1 2 | 21 | 118.74/175.87 | 79.324 | 1.0799 | schematic: precharge 432.0 ps > target 333.5 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 4 5 1 2 | 22 | 115.01/170.01 | 84.113 | 1.0799 | schematic: precharge 440.5 ps > target 333.5 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 5 5 1 2 | 23 | 114.36/169.0 | 88.965 | 1.0799 | schematic: precharge 452.7 ps > target 333.5 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 6 5 1 2 | 24 | 115.18/170.31 | 93.85 | 1.0799 | schematic: precharge 466.5 ps > target 333.5 ps at typ |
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
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 2 1 1 1 | 11 | 172.85/256.55 | 61.0 | 1.08 | schematic: CLK->Z 172.9 ps > target 137.04 ps at typ |
| 0.8 0.95 0.45 0.15 0.33 0.3 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.55 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 135.59/201.31 | 65.833 | 1.0799 |  |
| 0.8 0.55 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 135.8/202.07 | 65.253 | 1.0799 |  |
| 0.8 0.55 0.5 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 136.11/202.6 | 65.492 | 1.0799 |  |
| 0.8 0.55 0.45 0.2 0.33 0.3 0.85 2 3 1 1 | 13 | 137.53/205.1 | 65.908 | 1.0799 | schematic: CLK->Z 137.5 ps > target 137.04 ps at typ |
| 0.8 0.55 0.45 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 135.61/201.81 | 65.252 | 1.0799 |  |
| 0.8 0.55 0.45 0.15 0.33 0.3 0.9 2 3 1 1 | 13 | 133.88/199.08 | 65.649 | 1.0799 |  |
| 0.8 0.55 0.45 0.15 0.33 0.35 0.85 2 3 1 1 | 13 | 137.15/204.18 | 65.785 | 1.0799 | schematic: CLK->Z 137.1 ps > target 137.04 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 1 3 1 1 | 12 | 169.05/254.4 | 60.991 | 1.0799 | schematic: CLK->Z 169.1 ps > target 137.04 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.6 0.45 0.15 0.33 0.3 0.8 2 3 1 1 | 13 | 135.41/201.5 | 66.069 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.8 2 3 1 1 | 13 | 135.64/202.29 | 65.486 | 1.0799 |  |
| 0.8 0.6 0.5 0.15 0.33 0.3 0.8 2 3 1 1 | 13 | 135.93/202.81 | 65.725 | 1.0799 |  |
| 0.8 0.6 0.45 0.2 0.33 0.3 0.8 2 3 1 1 | 13 | 137.36/205.29 | 66.142 | 1.0799 | schematic: CLK->Z 137.4 ps > target 137.04 ps at typ |
| 0.8 0.6 0.45 0.15 0.38 0.3 0.8 2 3 1 1 | 13 | 135.47/202.06 | 65.484 | 1.0799 |  |
| 0.85 0.6 0.45 0.15 0.28 0.3 0.85 2 3 1 1 | 13 | 133.43/198.35 | 66.507 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.28 0.3 0.85 2 3 1 1 | 13 | 133.72/199.24 | 65.924 | 1.0799 |  |
| 0.8 0.6 0.5 0.15 0.28 0.3 0.85 2 3 1 1 | 13 | 134.02/199.76 | 66.164 | 1.0799 |  |
| 0.8 0.6 0.45 0.2 0.28 0.3 0.85 2 3 1 1 | 13 | 135.35/202.15 | 66.53 | 1.0799 |  |
| 0.85 0.6 0.4 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 132.82/197.4 | 66.22 | 1.0799 | schematic: precharge 317.1 ps > target 314.68 ps at typ |
| 0.8 0.6 0.4 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 133.07/198.22 | 65.639 | 1.0799 |  |
| 0.75 0.6 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 133.77/199.87 | 65.299 | 1.0799 |  |
| 0.85 0.6 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 133.11/197.91 | 66.462 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 133.37/198.76 | 65.88 | 1.0799 |  |
| 0.75 0.6 0.5 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 134.09/200.42 | 65.539 | 1.0799 |  |
| 0.8 0.6 0.5 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 133.67/199.28 | 66.12 | 1.0799 |  |
| 0.8 0.6 0.3 0.15 0.33 0.3 0.85 2 3 2 1 | 13 | 134.32/200.42 | 66.574 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 2 3 2 1 | 13 | 136.0/203.32 | 67.899 | 1.08 |  |
| 0.4 0.6 0.45 0.15 0.33 0.3 0.85 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 2 3 1 2 | 17 | 137.8/202.12 | 75.327 | 1.0799 | schematic: CLK->Z 137.8 ps > target 137.04 ps at typ |
| 0.8 0.6 0.4 0.2 0.33 0.3 0.85 2 3 1 1 | 13 | 134.77/201.17 | 66.289 | 1.0799 |  |
| 0.75 0.6 0.45 0.2 0.33 0.3 0.85 2 3 1 1 | 13 | 135.55/202.95 | 65.949 | 1.0799 | schematic: data->Z 137.7 ps > target 137.04 ps at typ |
| 0.8 0.6 0.45 0.2 0.33 0.3 0.85 2 3 1 1 | 13 | 135.08/201.7 | 66.53 | 1.0799 |  |
| 0.8 0.6 0.4 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 132.89/197.98 | 65.64 | 1.0799 |  |
| 0.75 0.6 0.45 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 133.57/199.59 | 65.301 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 133.19/198.52 | 65.881 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.28 0.3 0.9 2 3 1 1 | 13 | 131.79/196.23 | 66.318 | 1.0799 |  |
| 0.8 0.6 0.4 0.15 0.33 0.3 0.9 2 3 1 1 | 13 | 131.15/195.22 | 66.034 | 1.0799 |  |
| 0.75 0.6 0.45 0.15 0.33 0.3 0.9 2 3 1 1 | 13 | 131.87/196.91 | 65.696 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.9 2 3 1 1 | 13 | 131.45/195.75 | 66.277 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.33 0.35 0.8 2 3 1 1 | 13 | 136.99/204.4 | 66.019 | 1.0799 | schematic: data->Z 137.9 ps > target 137.04 ps at typ |
| 0.8 0.6 0.45 0.15 0.28 0.35 0.85 2 3 1 1 | 13 | 135.07/201.32 | 66.46 | 1.0799 |  |
| 0.8 0.6 0.4 0.15 0.33 0.35 0.85 2 3 1 1 | 13 | 134.41/200.29 | 66.171 | 1.0799 |  |
| 0.75 0.6 0.45 0.15 0.33 0.35 0.85 2 3 1 1 | 13 | 135.16/202.02 | 65.831 | 1.0799 | schematic: data->Z 137.1 ps > target 137.04 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.35 0.85 2 3 1 1 | 13 | 134.71/200.83 | 66.413 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.55 3 3 1 1 | 14 | 138.61/207.43 | 67.307 | 1.0799 | schematic: CLK->Z 138.6 ps > target 137.04 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 3 3 1 1 | 14 | 126.72/188.45 | 70.882 | 1.0799 |  |
| 0.8 0.65 0.45 0.15 0.33 0.3 0.8 2 3 1 1 | 13 | 133.51/199.45 | 66.114 | 1.0799 |  |
| 0.8 0.65 0.45 0.15 0.28 0.3 0.85 2 3 1 1 | 13 | 131.58/196.35 | 66.549 | 1.0799 |  |
| 0.8 0.65 0.4 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 130.96/195.38 | 66.265 | 1.0799 |  |
| 0.75 0.65 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 131.69/197.07 | 65.925 | 1.0799 |  |
| 0.8 0.65 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 131.26/195.9 | 66.508 | 1.0799 |  |
| 0.8 0.35 0.45 0.15 0.33 0.3 0.85 2 5 1 1 | 15 | 135.11/202.09 | 65.751 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 2 5 1 1 | 15 | 123.26/185.92 | 70.969 | 1.0799 |  |
| 0.8 0.55 0.4 0.15 0.38 0.3 0.85 2 1 1 1 | 11 | 177.12/263.52 | 60.533 | 1.08 | schematic: CLK->Z 177.1 ps > target 137.01 ps at typ |
| 0.8 0.95 0.4 0.15 0.38 0.3 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.5 0.4 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 137.9/204.47 | 64.964 | 1.0799 | schematic: CLK->Z 137.9 ps > target 137.01 ps at typ |
| 0.8 0.5 0.4 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 138.03/205.09 | 64.383 | 1.0799 | schematic: CLK->Z 138.0 ps > target 137.01 ps at typ |
| 0.8 0.5 0.45 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 138.35/205.65 | 64.625 | 1.0799 | schematic: CLK->Z 138.4 ps > target 137.01 ps at typ |
| 0.8 0.5 0.4 0.2 0.38 0.3 0.85 2 3 1 1 | 13 | 139.9/208.24 | 65.08 | 1.0799 | schematic: CLK->Z 139.9 ps > target 137.01 ps at typ |
| 0.8 0.5 0.4 0.15 0.43 0.3 0.85 2 3 1 1 | 13 | 137.92/204.95 | 64.407 | 1.0799 | schematic: CLK->Z 137.9 ps > target 137.01 ps at typ |
| 0.8 0.5 0.4 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 136.13/202.11 | 64.781 | 1.0799 |  |
| 0.8 0.5 0.4 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 139.42/207.22 | 64.913 | 1.0799 | schematic: CLK->Z 139.4 ps > target 137.01 ps at typ |
| 0.8 0.55 0.4 0.15 0.38 0.3 0.85 1 3 1 1 | 12 | 170.87/256.74 | 60.102 | 1.0799 | schematic: CLK->Z 170.9 ps > target 137.01 ps at typ |
| 0.8 0.55 0.4 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.55 0.4 0.15 0.38 0.3 0.8 2 3 1 1 | 13 | 137.38/204.1 | 65.195 | 1.0799 | schematic: CLK->Z 137.4 ps > target 137.01 ps at typ |
| 0.8 0.55 0.4 0.15 0.38 0.3 0.8 2 3 1 1 | 13 | 137.53/204.77 | 64.616 | 1.0799 | schematic: CLK->Z 137.5 ps > target 137.01 ps at typ |
| 0.8 0.55 0.45 0.15 0.38 0.3 0.8 2 3 1 1 | 13 | 137.84/205.32 | 64.855 | 1.0799 | schematic: CLK->Z 137.8 ps > target 137.01 ps at typ |
| 0.8 0.55 0.4 0.2 0.38 0.3 0.8 2 3 1 1 | 13 | 139.38/207.88 | 65.314 | 1.0799 | schematic: CLK->Z 139.4 ps > target 137.01 ps at typ |
| 0.8 0.55 0.4 0.15 0.43 0.3 0.8 2 3 1 1 | 13 | 137.45/204.67 | 64.641 | 1.0799 | schematic: CLK->Z 137.4 ps > target 137.01 ps at typ |
| 0.85 0.55 0.4 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 135.3/200.78 | 65.592 | 1.0799 | schematic: precharge 315.0 ps > target 313.59 ps at typ |
| 0.8 0.55 0.4 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 135.49/201.52 | 65.013 | 1.0799 |  |
| 0.8 0.55 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 135.8/202.07 | 65.253 | 1.0799 |  |
| 0.8 0.55 0.4 0.2 0.33 0.3 0.85 2 3 1 1 | 13 | 137.23/204.56 | 65.668 | 1.0799 | schematic: CLK->Z 137.2 ps > target 137.01 ps at typ |
| 0.85 0.55 0.35 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 134.81/200.0 | 65.349 | 1.0799 | schematic: precharge 344.4 ps > target 313.59 ps at typ |
| 0.8 0.55 0.35 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 134.98/200.69 | 64.768 | 1.0799 | schematic: precharge 335.8 ps > target 313.59 ps at typ |
| 0.75 0.55 0.4 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 135.61/202.22 | 64.431 | 1.0799 |  |
| 0.85 0.55 0.4 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 135.12/200.55 | 65.59 | 1.0799 | schematic: precharge 315.1 ps > target 313.59 ps at typ |
| 0.8 0.55 0.4 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 135.3/201.26 | 65.012 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 135.93/202.79 | 64.673 | 1.0799 |  |
| 0.8 0.55 0.45 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 135.61/201.81 | 65.252 | 1.0799 |  |
| 0.8 0.55 0.3 0.15 0.38 0.3 0.85 2 3 2 1 | 13 | 136.56/203.5 | 65.945 | 1.08 |  |
| 0.8 0.55 0.4 0.15 0.38 0.3 0.85 2 3 2 1 | 13 | 137.71/205.52 | 66.835 | 1.08 | schematic: CLK->Z 137.7 ps > target 137.01 ps at typ |
| 0.4 0.55 0.4 0.15 0.38 0.3 0.85 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.8 0.55 0.4 0.15 0.38 0.3 0.85 2 3 1 2 | 17 | 140.63/206.24 | 74.499 | 1.0799 | schematic: CLK->Z 140.6 ps > target 137.01 ps at typ |
| 0.8 0.55 0.35 0.2 0.38 0.3 0.85 2 3 1 1 | 13 | 136.77/203.74 | 65.46 | 1.0799 | schematic: precharge 337.2 ps > target 313.59 ps at typ |
| 0.75 0.55 0.4 0.2 0.38 0.3 0.85 2 3 1 1 | 13 | 137.47/205.42 | 65.122 | 1.0799 | schematic: CLK->Z 137.5 ps > target 137.01 ps at typ |
| 0.8 0.55 0.4 0.2 0.38 0.3 0.85 2 3 1 1 | 13 | 137.08/204.3 | 65.704 | 1.0799 | schematic: CLK->Z 137.1 ps > target 137.01 ps at typ |
| 0.8 0.55 0.35 0.15 0.43 0.3 0.85 2 3 1 1 | 13 | 134.89/200.57 | 64.794 | 1.0799 | schematic: precharge 335.9 ps > target 313.59 ps at typ |
| 0.75 0.55 0.4 0.15 0.43 0.3 0.85 2 3 1 1 | 13 | 135.51/202.08 | 64.458 | 1.0799 |  |
| 0.8 0.55 0.4 0.15 0.43 0.3 0.85 2 3 1 1 | 13 | 135.21/201.14 | 65.039 | 1.0799 |  |
| 0.8 0.55 0.4 0.15 0.33 0.3 0.9 2 3 1 1 | 13 | 133.56/198.53 | 65.408 | 1.0799 |  |
| 0.8 0.55 0.35 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 133.04/197.69 | 65.164 | 1.0799 | schematic: precharge 339.2 ps > target 313.59 ps at typ |
| 0.75 0.55 0.4 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 133.71/199.28 | 64.828 | 1.0799 |  |
| 0.8 0.55 0.4 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 133.36/198.25 | 65.408 | 1.0799 |  |
| 0.8 0.55 0.4 0.15 0.38 0.35 0.8 2 3 1 1 | 13 | 138.91/206.9 | 65.147 | 1.0799 | schematic: CLK->Z 138.9 ps > target 137.01 ps at typ |
| 0.8 0.55 0.4 0.15 0.33 0.35 0.85 2 3 1 1 | 13 | 136.84/203.63 | 65.545 | 1.0799 |  |
| 0.8 0.55 0.35 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 136.32/202.77 | 65.299 | 1.0799 | schematic: precharge 327.0 ps > target 313.59 ps at typ |
| 0.75 0.55 0.4 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 137.0/204.4 | 64.961 | 1.0799 | schematic: data->Z 137.6 ps > target 137.01 ps at typ |
| 0.8 0.55 0.4 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 136.64/203.34 | 65.541 | 1.0799 |  |
| 0.8 0.55 0.4 0.15 0.38 0.3 0.55 3 3 1 1 | 14 | 140.58/210.01 | 66.431 | 1.0799 | schematic: CLK->Z 140.6 ps > target 137.01 ps at typ |
| 0.8 0.55 0.4 0.15 0.38 0.3 0.85 3 3 1 1 | 14 | 128.76/191.15 | 70.026 | 1.0799 |  |
| 0.8 0.6 0.4 0.15 0.38 0.3 0.8 2 3 1 1 | 13 | 135.16/201.52 | 65.244 | 1.0799 |  |
| 0.8 0.6 0.4 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 133.07/198.22 | 65.639 | 1.0799 |  |
| 0.8 0.6 0.35 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 132.58/197.43 | 65.395 | 1.0799 | schematic: precharge 338.1 ps > target 313.59 ps at typ |
| 0.75 0.6 0.4 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 133.25/199.03 | 65.059 | 1.0799 |  |
| 0.8 0.6 0.4 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 132.89/197.98 | 65.64 | 1.0799 |  |
| 0.8 0.35 0.4 0.15 0.38 0.3 0.85 2 5 1 1 | 15 | 134.62/201.29 | 65.51 | 1.0799 |  |
| 0.8 0.55 0.4 0.15 0.38 0.3 0.85 2 5 1 1 | 15 | 124.64/187.56 | 69.694 | 1.0799 | schematic: precharge 323.3 ps > target 313.59 ps at typ |
| 0.8 0.55 0.45 0.15 0.38 0.3 0.85 2 1 1 1 | 11 | 177.6/264.42 | 60.772 | 1.08 | schematic: CLK->Z 177.6 ps > target 136.99 ps at typ |
| 0.8 0.95 0.45 0.15 0.38 0.3 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.5 0.45 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 138.21/205.02 | 65.205 | 1.0799 | schematic: CLK->Z 138.2 ps > target 136.99 ps at typ |
| 0.8 0.5 0.45 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 138.35/205.65 | 64.625 | 1.0799 | schematic: CLK->Z 138.4 ps > target 136.99 ps at typ |
| 0.8 0.5 0.5 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 138.67/206.21 | 64.865 | 1.0799 | schematic: CLK->Z 138.7 ps > target 136.99 ps at typ |
| 0.8 0.5 0.45 0.2 0.38 0.3 0.85 2 3 1 1 | 13 | 140.21/208.8 | 65.322 | 1.0799 | schematic: CLK->Z 140.2 ps > target 136.99 ps at typ |
| 0.8 0.5 0.45 0.15 0.43 0.3 0.85 2 3 1 1 | 13 | 138.25/205.52 | 64.65 | 1.0799 | schematic: CLK->Z 138.2 ps > target 136.99 ps at typ |
| 0.8 0.5 0.45 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 136.45/202.67 | 65.023 | 1.0799 |  |
| 0.8 0.5 0.45 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 139.74/207.79 | 65.154 | 1.0799 | schematic: CLK->Z 139.7 ps > target 136.99 ps at typ |
| 0.8 0.55 0.45 0.15 0.38 0.3 0.85 1 3 1 1 | 12 | 171.18/257.28 | 60.33 | 1.0799 | schematic: CLK->Z 171.2 ps > target 136.99 ps at typ |
| 0.8 0.55 0.45 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.55 0.45 0.15 0.38 0.3 0.8 2 3 1 1 | 13 | 137.68/204.64 | 65.435 | 1.0799 | schematic: CLK->Z 137.7 ps > target 136.99 ps at typ |
| 0.8 0.55 0.45 0.15 0.38 0.3 0.8 2 3 1 1 | 13 | 137.84/205.32 | 64.855 | 1.0799 | schematic: CLK->Z 137.8 ps > target 136.99 ps at typ |
| 0.8 0.55 0.5 0.15 0.38 0.3 0.8 2 3 1 1 | 13 | 138.14/205.86 | 65.094 | 1.0799 | schematic: CLK->Z 138.1 ps > target 136.99 ps at typ |
| 0.8 0.55 0.45 0.2 0.38 0.3 0.8 2 3 1 1 | 13 | 139.69/208.43 | 65.554 | 1.0799 | schematic: CLK->Z 139.7 ps > target 136.99 ps at typ |
| 0.8 0.55 0.45 0.15 0.43 0.3 0.8 2 3 1 1 | 13 | 137.76/205.22 | 64.881 | 1.0799 | schematic: CLK->Z 137.8 ps > target 136.99 ps at typ |
| 0.85 0.55 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 135.59/201.31 | 65.833 | 1.0799 |  |
| 0.8 0.55 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 135.8/202.07 | 65.253 | 1.0799 |  |
| 0.8 0.55 0.5 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 136.11/202.6 | 65.492 | 1.0799 |  |
| 0.8 0.55 0.45 0.2 0.33 0.3 0.85 2 3 1 1 | 13 | 137.53/205.1 | 65.908 | 1.0799 | schematic: CLK->Z 137.5 ps > target 136.99 ps at typ |
| 0.85 0.55 0.4 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 135.12/200.55 | 65.59 | 1.0799 | schematic: precharge 315.1 ps > target 314.27 ps at typ |
| 0.8 0.55 0.4 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 135.3/201.26 | 65.012 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 135.93/202.79 | 64.673 | 1.0799 |  |
| 0.85 0.55 0.45 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 135.42/201.07 | 65.831 | 1.0799 |  |
| 0.8 0.55 0.45 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 135.61/201.81 | 65.252 | 1.0799 |  |
| 0.75 0.55 0.5 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 136.25/203.35 | 64.913 | 1.0799 |  |
| 0.8 0.55 0.5 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 135.91/202.34 | 65.491 | 1.0799 |  |
| 0.8 0.55 0.3 0.15 0.38 0.3 0.85 2 3 2 1 | 13 | 136.56/203.5 | 65.945 | 1.08 |  |
| 0.8 0.55 0.45 0.15 0.38 0.3 0.85 2 3 2 1 | 13 | 138.28/206.5 | 67.266 | 1.08 | schematic: CLK->Z 138.3 ps > target 136.99 ps at typ |
| 0.4 0.55 0.45 0.15 0.38 0.3 0.85 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.8 0.55 0.45 0.15 0.38 0.3 0.85 2 3 1 2 | 17 | 140.86/206.66 | 74.702 | 1.08 | schematic: CLK->Z 140.9 ps > target 136.99 ps at typ |
| 0.8 0.55 0.4 0.2 0.38 0.3 0.85 2 3 1 1 | 13 | 137.08/204.3 | 65.704 | 1.0799 | schematic: CLK->Z 137.1 ps > target 136.99 ps at typ |
| 0.75 0.55 0.45 0.2 0.38 0.3 0.85 2 3 1 1 | 13 | 137.79/205.99 | 65.364 | 1.0799 | schematic: CLK->Z 137.8 ps > target 136.99 ps at typ |
| 0.8 0.55 0.45 0.2 0.38 0.3 0.85 2 3 1 1 | 13 | 137.39/204.85 | 65.944 | 1.0799 | schematic: CLK->Z 137.4 ps > target 136.99 ps at typ |
| 0.8 0.55 0.4 0.15 0.43 0.3 0.85 2 3 1 1 | 13 | 135.21/201.14 | 65.039 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.43 0.3 0.85 2 3 1 1 | 13 | 135.83/202.66 | 64.701 | 1.0799 |  |
| 0.8 0.55 0.45 0.15 0.43 0.3 0.85 2 3 1 1 | 13 | 135.52/201.7 | 65.279 | 1.0799 |  |
| 0.8 0.55 0.45 0.15 0.33 0.3 0.9 2 3 1 1 | 13 | 133.88/199.08 | 65.649 | 1.0799 |  |
| 0.8 0.55 0.4 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 133.36/198.25 | 65.408 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 134.04/199.86 | 65.071 | 1.0799 |  |
| 0.8 0.55 0.45 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 133.67/198.81 | 65.65 | 1.0799 |  |
| 0.8 0.55 0.45 0.15 0.38 0.35 0.8 2 3 1 1 | 13 | 139.22/207.45 | 65.386 | 1.0799 | schematic: CLK->Z 139.2 ps > target 136.99 ps at typ |
| 0.8 0.55 0.45 0.15 0.33 0.35 0.85 2 3 1 1 | 13 | 137.15/204.18 | 65.785 | 1.0799 | schematic: CLK->Z 137.1 ps > target 136.99 ps at typ |
| 0.8 0.55 0.4 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 136.64/203.34 | 65.541 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 137.32/204.98 | 65.202 | 1.0799 | schematic: CLK->Z 137.3 ps > target 136.99 ps at typ |
| 0.8 0.55 0.45 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 136.95/203.9 | 65.781 | 1.0799 |  |
| 0.8 0.55 0.45 0.15 0.38 0.3 0.55 3 3 1 1 | 14 | 140.89/210.57 | 66.668 | 1.0799 | schematic: CLK->Z 140.9 ps > target 136.99 ps at typ |
| 0.8 0.55 0.45 0.15 0.38 0.3 0.85 3 3 1 1 | 14 | 129.07/191.71 | 70.263 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.38 0.3 0.8 2 3 1 1 | 13 | 135.47/202.06 | 65.484 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 133.37/198.76 | 65.88 | 1.0799 |  |
| 0.8 0.6 0.4 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 132.89/197.98 | 65.64 | 1.0799 |  |
| 0.75 0.6 0.45 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 133.57/199.59 | 65.301 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 133.19/198.52 | 65.881 | 1.0799 |  |
| 0.8 0.35 0.45 0.15 0.38 0.3 0.85 2 5 1 1 | 15 | 134.93/201.84 | 65.751 | 1.0799 |  |
| 0.8 0.55 0.45 0.15 0.38 0.3 0.85 2 5 1 1 | 15 | 124.92/188.06 | 69.941 | 1.0799 |  |
| 0.8 0.5 0.4 0.15 0.38 0.3 0.9 2 1 1 1 | 11 | 181.73/271.46 | 60.754 | 1.08 | schematic: CLK->Z 181.7 ps > target 136.94 ps at typ |
| 0.8 0.95 0.4 0.15 0.38 0.3 0.9 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.9 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.45 0.4 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 139.24/206.14 | 64.743 | 1.0799 | schematic: CLK->Z 139.2 ps > target 136.94 ps at typ |
| 0.8 0.45 0.4 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 139.33/206.69 | 64.161 | 1.0799 | schematic: CLK->Z 139.3 ps > target 136.94 ps at typ |
| 0.8 0.45 0.45 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 139.66/207.27 | 64.404 | 1.08 | schematic: CLK->Z 139.7 ps > target 136.94 ps at typ |
| 0.8 0.45 0.4 0.2 0.38 0.3 0.9 2 3 1 1 | 13 | 141.21/209.92 | 64.859 | 1.0799 | schematic: CLK->Z 141.2 ps > target 136.94 ps at typ |
| 0.8 0.45 0.4 0.15 0.43 0.3 0.9 2 3 1 1 | 13 | 139.2/206.52 | 64.185 | 1.0799 | schematic: CLK->Z 139.2 ps > target 136.94 ps at typ |
| 0.8 0.45 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 137.69/204.17 | 64.561 | 1.0799 | schematic: CLK->Z 137.7 ps > target 136.94 ps at typ |
| 0.8 0.45 0.4 0.15 0.38 0.35 0.9 2 3 1 1 | 13 | 140.72/208.85 | 64.69 | 1.0799 | schematic: CLK->Z 140.7 ps > target 136.94 ps at typ |
| 0.8 0.5 0.4 0.15 0.38 0.3 0.9 1 3 1 1 | 12 | 168.71/252.9 | 59.657 | 1.0799 | schematic: CLK->Z 168.7 ps > target 136.94 ps at typ |
| 0.8 0.5 0.4 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.5 0.4 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 137.9/204.47 | 64.964 | 1.0799 | schematic: CLK->Z 137.9 ps > target 136.94 ps at typ |
| 0.8 0.5 0.4 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 138.03/205.09 | 64.383 | 1.0799 | schematic: CLK->Z 138.0 ps > target 136.94 ps at typ |
| 0.8 0.5 0.45 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 138.35/205.65 | 64.625 | 1.0799 | schematic: CLK->Z 138.4 ps > target 136.94 ps at typ |
| 0.8 0.5 0.4 0.2 0.38 0.3 0.85 2 3 1 1 | 13 | 139.9/208.24 | 65.08 | 1.0799 | schematic: CLK->Z 139.9 ps > target 136.94 ps at typ |
| 0.8 0.5 0.4 0.15 0.43 0.3 0.85 2 3 1 1 | 13 | 137.92/204.95 | 64.407 | 1.0799 | schematic: CLK->Z 137.9 ps > target 136.94 ps at typ |
| 0.85 0.5 0.4 0.15 0.33 0.3 0.9 2 3 1 1 | 13 | 136.18/201.72 | 65.365 | 1.0799 | schematic: precharge 315.9 ps > target 313.29 ps at typ |
| 0.8 0.5 0.4 0.15 0.33 0.3 0.9 2 3 1 1 | 13 | 136.35/202.41 | 64.784 | 1.0799 |  |
| 0.8 0.5 0.45 0.15 0.33 0.3 0.9 2 3 1 1 | 13 | 136.67/202.97 | 65.026 | 1.0799 |  |
| 0.8 0.5 0.4 0.2 0.33 0.3 0.9 2 3 1 1 | 13 | 138.1/205.51 | 65.439 | 1.0799 | schematic: CLK->Z 138.1 ps > target 136.94 ps at typ |
| 0.85 0.5 0.35 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 135.67/200.89 | 65.121 | 1.0799 | schematic: precharge 345.5 ps > target 313.29 ps at typ |
| 0.8 0.5 0.35 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 135.81/201.53 | 64.538 | 1.0799 | schematic: precharge 336.9 ps > target 313.29 ps at typ |
| 0.75 0.5 0.4 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 136.42/203.03 | 64.202 | 1.0799 |  |
| 0.85 0.5 0.4 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 135.98/201.45 | 65.361 | 1.0799 | schematic: precharge 316.1 ps > target 313.29 ps at typ |
| 0.8 0.5 0.4 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 136.13/202.11 | 64.781 | 1.0799 |  |
| 0.75 0.5 0.45 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 136.75/203.62 | 64.444 | 1.0799 |  |
| 0.8 0.5 0.45 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 136.45/202.67 | 65.023 | 1.0799 |  |
| 0.8 0.5 0.3 0.15 0.38 0.3 0.9 2 3 2 1 | 13 | 137.43/204.43 | 65.72 | 1.08 | schematic: CLK->Z 137.4 ps > target 136.94 ps at typ |
| 0.8 0.5 0.4 0.15 0.38 0.3 0.9 2 3 2 1 | 13 | 138.62/206.5 | 66.613 | 1.08 | schematic: CLK->Z 138.6 ps > target 136.94 ps at typ |
| 0.4 0.5 0.4 0.15 0.38 0.3 0.9 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.8 0.5 0.4 0.15 0.38 0.3 0.9 2 3 1 2 | 17 | 142.05/208.31 | 74.291 | 1.0799 | schematic: CLK->Z 142.1 ps > target 136.94 ps at typ |
| 0.8 0.5 0.35 0.2 0.38 0.3 0.9 2 3 1 1 | 13 | 137.61/204.63 | 65.23 | 1.0799 | schematic: CLK->Z 137.6 ps > target 136.94 ps at typ |
| 0.75 0.5 0.4 0.2 0.38 0.3 0.9 2 3 1 1 | 13 | 138.3/206.28 | 64.893 | 1.0799 | schematic: CLK->Z 138.3 ps > target 136.94 ps at typ |
| 0.8 0.5 0.4 0.2 0.38 0.3 0.9 2 3 1 1 | 13 | 137.93/205.21 | 65.473 | 1.0799 | schematic: CLK->Z 137.9 ps > target 136.94 ps at typ |
| 0.8 0.5 0.35 0.15 0.43 0.3 0.9 2 3 1 1 | 13 | 135.7/201.38 | 64.564 | 1.0799 | schematic: precharge 337.0 ps > target 313.29 ps at typ |
| 0.75 0.5 0.4 0.15 0.43 0.3 0.9 2 3 1 1 | 13 | 136.3/202.86 | 64.229 | 1.0799 |  |
| 0.8 0.5 0.4 0.15 0.43 0.3 0.9 2 3 1 1 | 13 | 136.03/201.97 | 64.808 | 1.0799 |  |
| 0.8 0.5 0.4 0.15 0.33 0.3 0.95 2 3 1 1 | 13 | 134.72/199.88 | 65.182 | 1.0799 |  |
| 0.8 0.5 0.35 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 134.16/198.98 | 64.937 | 1.0799 | schematic: precharge 340.3 ps > target 313.29 ps at typ |
| 0.75 0.5 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 134.82/200.55 | 64.601 | 1.0799 |  |
| 0.8 0.5 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 134.49/199.57 | 65.181 | 1.0799 |  |
| 0.8 0.5 0.4 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 139.42/207.22 | 64.913 | 1.0799 | schematic: CLK->Z 139.4 ps > target 136.94 ps at typ |
| 0.8 0.5 0.4 0.15 0.33 0.35 0.9 2 3 1 1 | 13 | 137.7/204.53 | 65.315 | 1.0799 | schematic: CLK->Z 137.7 ps > target 136.94 ps at typ |
| 0.8 0.5 0.35 0.15 0.38 0.35 0.9 2 3 1 1 | 13 | 137.15/203.63 | 65.068 | 1.0799 | schematic: CLK->Z 137.1 ps > target 136.94 ps at typ |
| 0.75 0.5 0.4 0.15 0.38 0.35 0.9 2 3 1 1 | 13 | 137.81/205.22 | 64.73 | 1.0799 | schematic: CLK->Z 137.8 ps > target 136.94 ps at typ |
| 0.8 0.5 0.4 0.15 0.38 0.35 0.9 2 3 1 1 | 13 | 137.47/204.22 | 65.31 | 1.0799 | schematic: CLK->Z 137.5 ps > target 136.94 ps at typ |
| 0.8 0.5 0.4 0.15 0.38 0.3 0.6 3 3 1 1 | 14 | 140.29/208.93 | 66.394 | 1.0799 | schematic: CLK->Z 140.3 ps > target 136.94 ps at typ |
| 0.8 0.5 0.4 0.15 0.38 0.3 0.9 3 3 1 1 | 14 | 130.85/194.01 | 70.013 | 1.0799 |  |
| 0.8 0.55 0.4 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 135.3/201.26 | 65.012 | 1.0799 |  |
| 0.8 0.55 0.4 0.15 0.33 0.3 0.9 2 3 1 1 | 13 | 133.56/198.53 | 65.408 | 1.0799 |  |
| 0.8 0.55 0.35 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 133.04/197.69 | 65.164 | 1.0799 | schematic: precharge 339.2 ps > target 313.29 ps at typ |
| 0.75 0.55 0.4 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 133.71/199.28 | 64.828 | 1.0799 |  |
| 0.8 0.55 0.4 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 133.36/198.25 | 65.408 | 1.0799 |  |
| 0.8 0.3 0.4 0.15 0.38 0.3 0.9 2 5 1 1 | 15 | 136.17/203.46 | 64.857 | 1.0799 |  |
| 0.8 0.5 0.4 0.15 0.38 0.3 0.9 2 5 1 1 | 15 | 124.67/187.14 | 69.051 | 1.0799 | schematic: precharge 323.0 ps > target 313.29 ps at typ |
| 0.75 0.5 0.4 0.15 0.38 0.3 0.95 2 1 1 1 | 11 | 179.59/268.22 | 60.572 | 1.08 | schematic: CLK->Z 179.6 ps > target 136.52 ps at typ |
| 0.75 0.95 0.4 0.15 0.38 0.3 0.95 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.45 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 137.95/205.04 | 63.981 | 1.0799 | schematic: CLK->Z 137.9 ps > target 136.52 ps at typ |
| 0.8 0.45 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 137.69/204.17 | 64.561 | 1.0799 | schematic: CLK->Z 137.7 ps > target 136.52 ps at typ |
| 0.75 0.45 0.45 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 138.3/205.65 | 64.224 | 1.08 | schematic: CLK->Z 138.3 ps > target 136.52 ps at typ |
| 0.75 0.45 0.4 0.2 0.38 0.3 0.95 2 3 1 1 | 13 | 139.89/208.35 | 64.674 | 1.0799 | schematic: CLK->Z 139.9 ps > target 136.52 ps at typ |
| 0.75 0.45 0.4 0.15 0.43 0.3 0.95 2 3 1 1 | 13 | 137.8/204.83 | 64.007 | 1.0799 | schematic: CLK->Z 137.8 ps > target 136.52 ps at typ |
| 0.75 0.45 0.4 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 136.6/202.92 | 64.382 | 1.0799 | schematic: CLK->Z 136.6 ps > target 136.52 ps at typ |
| 0.75 0.45 0.4 0.15 0.38 0.35 0.95 2 3 1 1 | 13 | 139.38/207.24 | 64.508 | 1.0799 | schematic: CLK->Z 139.4 ps > target 136.52 ps at typ |
| 0.75 0.5 0.4 0.15 0.38 0.3 0.95 1 3 1 1 | 12 | 164.43/246.68 | 59.253 | 1.0799 | schematic: CLK->Z 164.4 ps > target 136.52 ps at typ |
| 0.75 0.5 0.4 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.75 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.5 0.4 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 136.42/203.03 | 64.202 | 1.0799 |  |
| 0.8 0.5 0.4 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 136.13/202.11 | 64.781 | 1.0799 |  |
| 0.75 0.5 0.45 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 136.75/203.62 | 64.444 | 1.0799 | schematic: CLK->Z 136.8 ps > target 136.52 ps at typ |
| 0.75 0.5 0.4 0.2 0.38 0.3 0.9 2 3 1 1 | 13 | 138.3/206.28 | 64.893 | 1.0799 | schematic: CLK->Z 138.3 ps > target 136.52 ps at typ |
| 0.75 0.5 0.4 0.15 0.43 0.3 0.9 2 3 1 1 | 13 | 136.3/202.86 | 64.229 | 1.0799 |  |
| 0.75 0.5 0.4 0.15 0.33 0.3 0.95 2 3 1 1 | 13 | 135.06/200.9 | 64.601 | 1.0799 |  |
| 0.8 0.5 0.4 0.15 0.33 0.3 0.95 2 3 1 1 | 13 | 134.72/199.88 | 65.182 | 1.0799 |  |
| 0.75 0.5 0.45 0.15 0.33 0.3 0.95 2 3 1 1 | 13 | 135.39/201.48 | 64.844 | 1.0799 |  |
| 0.75 0.5 0.4 0.2 0.33 0.3 0.95 2 3 1 1 | 13 | 136.87/204.08 | 65.25 | 1.0799 | schematic: CLK->Z 136.9 ps > target 136.52 ps at typ |
| 0.75 0.5 0.35 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 134.47/199.94 | 64.356 | 1.0799 | schematic: precharge 331.8 ps > target 313.17 ps at typ |
| 0.8 0.5 0.35 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 134.16/198.98 | 64.937 | 1.0799 | schematic: precharge 340.3 ps > target 313.17 ps at typ |
| 0.75 0.5 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 134.82/200.55 | 64.601 | 1.0799 |  |
| 0.7 0.5 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 135.31/201.85 | 64.023 | 1.0799 |  |
| 0.8 0.5 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 134.49/199.57 | 65.181 | 1.0799 |  |
| 0.75 0.5 0.45 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 135.15/201.14 | 64.844 | 1.0799 |  |
| 0.7 0.5 0.45 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 135.66/202.47 | 64.266 | 1.0799 |  |
| 0.75 0.5 0.3 0.15 0.38 0.3 0.95 2 3 2 1 | 13 | 136.18/202.95 | 65.543 | 1.08 |  |
| 0.75 0.5 0.4 0.15 0.38 0.3 0.95 2 3 2 1 | 13 | 137.41/205.13 | 66.438 | 1.08 | schematic: CLK->Z 137.4 ps > target 136.52 ps at typ |
| 0.4 0.5 0.4 0.15 0.38 0.3 0.95 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.5 0.4 0.15 0.38 0.3 0.95 2 3 1 2 | 17 | 139.3/204.29 | 73.511 | 1.0799 | schematic: CLK->Z 139.3 ps > target 136.52 ps at typ |
| 0.75 0.5 0.35 0.2 0.38 0.3 0.95 2 3 1 1 | 13 | 136.33/203.13 | 65.043 | 1.0799 | schematic: precharge 333.2 ps > target 313.17 ps at typ |
| 0.75 0.5 0.4 0.2 0.38 0.3 0.95 2 3 1 1 | 13 | 136.66/203.73 | 65.288 | 1.0799 | schematic: CLK->Z 136.7 ps > target 136.52 ps at typ |
| 0.7 0.5 0.4 0.2 0.38 0.3 0.95 2 3 1 1 | 13 | 137.25/205.22 | 64.708 | 1.0799 | schematic: CLK->Z 137.2 ps > target 136.52 ps at typ |
| 0.75 0.5 0.35 0.15 0.43 0.3 0.95 2 3 1 1 | 13 | 134.34/199.76 | 64.385 | 1.0799 | schematic: precharge 331.9 ps > target 313.17 ps at typ |
| 0.75 0.5 0.4 0.15 0.43 0.3 0.95 2 3 1 1 | 13 | 134.69/200.37 | 64.63 | 1.0799 |  |
| 0.7 0.5 0.4 0.15 0.43 0.3 0.95 2 3 1 1 | 13 | 135.17/201.65 | 64.052 | 1.0799 |  |
| 0.75 0.5 0.4 0.15 0.33 0.3 1.0 2 3 1 1 | 13 | 133.67/198.77 | 64.999 | 1.0799 |  |
| 0.75 0.5 0.35 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 133.08/197.8 | 64.756 | 1.0799 | schematic: precharge 335.2 ps > target 313.17 ps at typ |
| 0.75 0.5 0.4 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 133.42/198.41 | 65.001 | 1.0799 |  |
| 0.7 0.5 0.4 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 133.96/199.79 | 64.423 | 1.0799 |  |
| 0.75 0.5 0.4 0.15 0.38 0.35 0.9 2 3 1 1 | 13 | 137.81/205.22 | 64.73 | 1.0799 | schematic: CLK->Z 137.8 ps > target 136.52 ps at typ |
| 0.75 0.5 0.4 0.15 0.33 0.35 0.95 2 3 1 1 | 13 | 136.45/203.05 | 65.13 | 1.0799 |  |
| 0.75 0.5 0.35 0.15 0.38 0.35 0.95 2 3 1 1 | 13 | 135.85/202.09 | 64.885 | 1.0799 | schematic: precharge 323.0 ps > target 313.17 ps at typ |
| 0.75 0.5 0.4 0.15 0.38 0.35 0.95 2 3 1 1 | 13 | 136.19/202.69 | 65.129 | 1.0799 |  |
| 0.7 0.5 0.4 0.15 0.38 0.35 0.95 2 3 1 1 | 13 | 136.75/204.1 | 64.55 | 1.0799 | schematic: CLK->Z 136.7 ps > target 136.52 ps at typ |
| 0.75 0.5 0.4 0.15 0.38 0.3 0.65 3 3 1 1 | 14 | 138.26/206.16 | 66.408 | 1.0799 | schematic: CLK->Z 138.3 ps > target 136.52 ps at typ |
| 0.75 0.5 0.4 0.15 0.38 0.3 0.95 3 3 1 1 | 14 | 130.92/194.7 | 70.038 | 1.0799 |  |
| 0.75 0.55 0.4 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 133.71/199.28 | 64.828 | 1.0799 |  |
| 0.75 0.55 0.4 0.15 0.33 0.3 0.95 2 3 1 1 | 13 | 132.31/197.08 | 65.224 | 1.0799 |  |
| 0.75 0.55 0.35 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 131.76/196.18 | 64.982 | 1.0799 | schematic: precharge 334.1 ps > target 313.17 ps at typ |
| 0.75 0.55 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 132.09/196.76 | 65.227 | 1.0799 |  |
| 0.7 0.55 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 132.64/198.16 | 64.649 | 1.0799 |  |
| 0.75 0.3 0.4 0.15 0.38 0.3 0.95 2 5 1 1 | 15 | 134.85/201.9 | 64.675 | 1.0799 |  |
| 0.75 0.5 0.4 0.15 0.38 0.3 0.95 2 5 1 1 | 15 | 123.54/185.89 | 68.867 | 1.0799 | schematic: precharge 318.8 ps > target 313.17 ps at typ |
| 0.7 0.55 0.4 0.15 0.38 0.3 0.95 2 1 1 1 | 11 | 172.97/257.48 | 60.172 | 1.08 | schematic: CLK->Z 173.0 ps > target 136.11 ps at typ |
| 0.7 0.95 0.4 0.15 0.38 0.3 0.95 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.5 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 134.82/200.55 | 64.601 | 1.0799 |  |
| 0.7 0.5 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 135.31/201.85 | 64.023 | 1.0799 |  |
| 0.7 0.5 0.45 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 135.66/202.47 | 64.266 | 1.0799 |  |
| 0.7 0.5 0.4 0.2 0.38 0.3 0.95 2 3 1 1 | 13 | 137.25/205.22 | 64.708 | 1.0799 | schematic: CLK->Z 137.2 ps > target 136.11 ps at typ |
| 0.7 0.5 0.4 0.15 0.43 0.3 0.95 2 3 1 1 | 13 | 135.17/201.65 | 64.052 | 1.0799 |  |
| 0.7 0.5 0.4 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 133.96/199.79 | 64.423 | 1.0799 |  |
| 0.7 0.5 0.4 0.15 0.38 0.35 0.95 2 3 1 1 | 13 | 136.75/204.1 | 64.55 | 1.0799 | schematic: CLK->Z 136.7 ps > target 136.11 ps at typ |
| 0.7 0.55 0.4 0.15 0.38 0.3 0.95 1 3 1 1 | 12 | 161.98/243.82 | 59.29 | 1.0799 | schematic: CLK->Z 162.0 ps > target 136.11 ps at typ |
| 0.7 0.55 0.4 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.4 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 133.71/199.28 | 64.828 | 1.0799 |  |
| 0.7 0.55 0.4 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 134.23/200.62 | 64.25 | 1.0799 |  |
| 0.7 0.55 0.45 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 134.57/201.22 | 64.493 | 1.0799 |  |
| 0.7 0.55 0.4 0.2 0.38 0.3 0.9 2 3 1 1 | 13 | 136.15/203.92 | 64.935 | 1.0799 | schematic: CLK->Z 136.2 ps > target 136.11 ps at typ |
| 0.7 0.55 0.4 0.15 0.43 0.3 0.9 2 3 1 1 | 13 | 134.1/200.45 | 64.28 | 1.0799 |  |
| 0.75 0.55 0.4 0.15 0.33 0.3 0.95 2 3 1 1 | 13 | 132.31/197.08 | 65.224 | 1.0799 |  |
| 0.7 0.55 0.4 0.15 0.33 0.3 0.95 2 3 1 1 | 13 | 132.89/198.52 | 64.645 | 1.0799 |  |
| 0.7 0.55 0.45 0.15 0.33 0.3 0.95 2 3 1 1 | 13 | 133.23/199.12 | 64.889 | 1.0799 |  |
| 0.7 0.55 0.4 0.2 0.33 0.3 0.95 2 3 1 1 | 13 | 134.74/201.78 | 65.288 | 1.0799 | schematic: data->Z 136.7 ps > target 136.11 ps at typ |
| 0.75 0.55 0.35 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 131.76/196.18 | 64.982 | 1.0799 | schematic: precharge 334.1 ps > target 313.03 ps at typ |
| 0.7 0.55 0.35 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 132.29/197.54 | 64.403 | 1.0799 | schematic: precharge 325.8 ps > target 313.03 ps at typ |
| 0.65 0.55 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 133.41/199.98 | 64.07 | 1.0799 | schematic: data->Z 136.1 ps > target 136.11 ps at typ |
| 0.75 0.55 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 132.09/196.76 | 65.227 | 1.0799 |  |
| 0.7 0.55 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 132.64/198.16 | 64.649 | 1.0799 |  |
| 0.65 0.55 0.45 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 133.78/200.61 | 64.317 | 1.0799 | schematic: data->Z 136.4 ps > target 136.11 ps at typ |
| 0.7 0.55 0.45 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 132.97/198.77 | 64.893 | 1.0799 |  |
| 0.7 0.55 0.3 0.15 0.38 0.3 0.95 2 3 2 1 | 13 | 134.03/200.63 | 65.592 | 1.08 |  |
| 0.7 0.55 0.4 0.15 0.38 0.3 0.95 2 3 2 1 | 13 | 135.31/202.84 | 66.485 | 1.08 | schematic: data->Z 136.2 ps > target 136.11 ps at typ |
| 0.35 0.55 0.4 0.15 0.38 0.3 0.95 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.7 0.55 0.4 0.15 0.38 0.3 0.95 2 3 1 2 | 17 | 135.08/198.25 | 72.938 | 1.0799 | schematic: data-input capacitance 3.16 fF > target 2.8302 fF at typ |
| 0.7 0.55 0.35 0.2 0.38 0.3 0.95 2 3 1 1 | 13 | 134.18/200.81 | 65.083 | 1.0799 | schematic: data->Z 136.1 ps > target 136.11 ps at typ |
| 0.65 0.55 0.4 0.2 0.38 0.3 0.95 2 3 1 1 | 13 | 135.41/203.43 | 64.75 | 1.0799 | schematic: data->Z 138.3 ps > target 136.11 ps at typ |
| 0.7 0.55 0.4 0.2 0.38 0.3 0.95 2 3 1 1 | 13 | 134.53/201.42 | 65.33 | 1.0799 | schematic: data->Z 136.3 ps > target 136.11 ps at typ |
| 0.7 0.55 0.35 0.15 0.43 0.3 0.95 2 3 1 1 | 13 | 132.16/197.36 | 64.434 | 1.0799 | schematic: precharge 326.0 ps > target 313.03 ps at typ |
| 0.65 0.55 0.4 0.15 0.43 0.3 0.95 2 3 1 1 | 13 | 133.26/199.76 | 64.103 | 1.0799 |  |
| 0.7 0.55 0.4 0.15 0.43 0.3 0.95 2 3 1 1 | 13 | 132.51/197.98 | 64.681 | 1.0799 |  |
| 0.7 0.55 0.4 0.15 0.33 0.3 1.0 2 3 1 1 | 13 | 131.54/196.44 | 65.043 | 1.0799 |  |
| 0.7 0.55 0.35 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 130.94/195.46 | 64.802 | 1.0799 | schematic: precharge 329.2 ps > target 313.03 ps at typ |
| 0.65 0.55 0.4 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 132.1/197.95 | 64.471 | 1.0799 |  |
| 0.7 0.55 0.4 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 131.29/196.08 | 65.05 | 1.0799 |  |
| 0.7 0.55 0.4 0.15 0.38 0.35 0.9 2 3 1 1 | 13 | 135.67/202.84 | 64.778 | 1.0799 | schematic: data->Z 137.3 ps > target 136.11 ps at typ |
| 0.7 0.55 0.4 0.15 0.33 0.35 0.95 2 3 1 1 | 13 | 134.32/200.74 | 65.174 | 1.0799 |  |
| 0.7 0.55 0.35 0.15 0.38 0.35 0.95 2 3 1 1 | 13 | 133.7/199.74 | 64.932 | 1.0799 | schematic: precharge 317.2 ps > target 313.03 ps at typ |
| 0.65 0.55 0.4 0.15 0.38 0.35 0.95 2 3 1 1 | 13 | 134.9/202.28 | 64.598 | 1.0799 | schematic: data->Z 137.6 ps > target 136.11 ps at typ |
| 0.7 0.55 0.4 0.15 0.38 0.35 0.95 2 3 1 1 | 13 | 134.05/200.36 | 65.177 | 1.0799 |  |
| 0.7 0.55 0.4 0.15 0.38 0.3 0.65 3 3 1 1 | 14 | 136.2/203.92 | 66.457 | 1.0799 | schematic: CLK->Z 136.2 ps > target 136.11 ps at typ |
| 0.7 0.55 0.4 0.15 0.38 0.3 0.95 3 3 1 1 | 14 | 129.06/192.8 | 70.077 | 1.0799 |  |
| 0.7 0.6 0.4 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 131.92/197.48 | 64.877 | 1.0799 |  |
| 0.7 0.6 0.4 0.15 0.33 0.3 0.95 2 3 1 1 | 13 | 130.56/195.35 | 65.27 | 1.0799 |  |
| 0.7 0.6 0.35 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 129.99/194.41 | 65.029 | 1.0799 | schematic: precharge 328.1 ps > target 313.03 ps at typ |
| 0.65 0.6 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 131.15/196.9 | 64.698 | 1.0799 |  |
| 0.7 0.6 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 130.33/195.02 | 65.277 | 1.0799 |  |
| 0.7 0.35 0.4 0.15 0.38 0.3 0.95 2 5 1 1 | 15 | 132.02/198.27 | 65.146 | 1.0799 |  |
| 0.7 0.55 0.4 0.15 0.38 0.3 0.95 2 5 1 1 | 15 | 122.38/185.06 | 69.325 | 1.0799 | schematic: precharge 315.0 ps > target 313.03 ps at typ |
| 0.7 0.5 0.4 0.15 0.38 0.3 1.0 2 1 1 1 | 11 | 177.91/265.82 | 60.394 | 1.08 | schematic: CLK->Z 177.9 ps > target 136.06 ps at typ |
| 0.7 0.95 0.4 0.15 0.38 0.3 1.0 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.0 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.45 0.4 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 136.6/202.92 | 64.382 | 1.0799 | schematic: CLK->Z 136.6 ps > target 136.06 ps at typ |
| 0.7 0.45 0.4 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 137.06/204.18 | 63.801 | 1.0799 | schematic: CLK->Z 137.1 ps > target 136.06 ps at typ |
| 0.7 0.45 0.45 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 137.41/204.82 | 64.048 | 1.08 | schematic: CLK->Z 137.4 ps > target 136.06 ps at typ |
| 0.7 0.45 0.4 0.2 0.38 0.3 1.0 2 3 1 1 | 13 | 139.04/207.63 | 64.489 | 1.0799 | schematic: CLK->Z 139.0 ps > target 136.06 ps at typ |
| 0.7 0.45 0.4 0.15 0.43 0.3 1.0 2 3 1 1 | 13 | 136.89/203.94 | 63.829 | 1.0799 | schematic: CLK->Z 136.9 ps > target 136.06 ps at typ |
| 0.7 0.45 0.4 0.15 0.38 0.3 1.05 2 3 1 1 | 13 | 135.93/202.44 | 64.204 | 1.0799 |  |
| 0.7 0.45 0.4 0.15 0.38 0.35 1.0 2 3 1 1 | 13 | 138.51/206.45 | 64.328 | 1.0799 | schematic: CLK->Z 138.5 ps > target 136.06 ps at typ |
| 0.7 0.5 0.4 0.15 0.38 0.3 1.0 1 3 1 1 | 12 | 160.74/241.44 | 58.853 | 1.0799 | schematic: CLK->Z 160.7 ps > target 136.06 ps at typ |
| 0.7 0.5 0.4 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.7 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.5 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 134.82/200.55 | 64.601 | 1.0799 |  |
| 0.7 0.5 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 135.31/201.85 | 64.023 | 1.0799 |  |
| 0.7 0.5 0.45 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 135.66/202.47 | 64.266 | 1.0799 |  |
| 0.7 0.5 0.4 0.2 0.38 0.3 0.95 2 3 1 1 | 13 | 137.25/205.22 | 64.708 | 1.0799 | schematic: CLK->Z 137.2 ps > target 136.06 ps at typ |
| 0.7 0.5 0.4 0.15 0.43 0.3 0.95 2 3 1 1 | 13 | 135.17/201.65 | 64.052 | 1.0799 |  |
| 0.75 0.5 0.4 0.15 0.33 0.3 1.0 2 3 1 1 | 13 | 133.67/198.77 | 64.999 | 1.0799 |  |
| 0.7 0.5 0.4 0.15 0.33 0.3 1.0 2 3 1 1 | 13 | 134.24/200.18 | 64.42 | 1.0799 |  |
| 0.7 0.5 0.45 0.15 0.33 0.3 1.0 2 3 1 1 | 13 | 134.59/200.8 | 64.665 | 1.0799 |  |
| 0.7 0.5 0.4 0.2 0.33 0.3 1.0 2 3 1 1 | 13 | 136.12/203.51 | 65.064 | 1.0799 | schematic: CLK->Z 136.1 ps > target 136.06 ps at typ |
| 0.75 0.5 0.35 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 133.08/197.8 | 64.756 | 1.0799 | schematic: precharge 335.2 ps > target 312.82 ps at typ |
| 0.7 0.5 0.35 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 133.6/199.15 | 64.176 | 1.0799 | schematic: precharge 326.9 ps > target 312.82 ps at typ |
| 0.65 0.5 0.4 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 134.73/201.57 | 63.845 | 1.0799 |  |
| 0.75 0.5 0.4 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 133.42/198.41 | 65.001 | 1.0799 |  |
| 0.7 0.5 0.4 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 133.96/199.79 | 64.423 | 1.0799 |  |
| 0.65 0.5 0.45 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 135.09/202.22 | 64.092 | 1.0799 | schematic: data->Z 136.2 ps > target 136.06 ps at typ |
| 0.7 0.5 0.45 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 134.31/200.4 | 64.668 | 1.0799 |  |
| 0.7 0.5 0.3 0.15 0.38 0.3 1.0 2 3 2 1 | 13 | 135.39/202.31 | 65.369 | 1.08 |  |
| 0.7 0.5 0.4 0.15 0.38 0.3 1.0 2 3 2 1 | 13 | 136.69/204.59 | 66.266 | 1.08 | schematic: CLK->Z 136.7 ps > target 136.06 ps at typ |
| 0.35 0.5 0.4 0.15 0.38 0.3 1.0 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.7 0.5 0.4 0.15 0.38 0.3 1.0 2 3 1 2 | 17 | 136.87/200.84 | 72.733 | 1.08 | schematic: CLK->Z 136.9 ps > target 136.06 ps at typ |
| 0.7 0.5 0.35 0.2 0.38 0.3 1.0 2 3 1 1 | 13 | 135.52/202.47 | 64.858 | 1.0799 | schematic: precharge 328.2 ps > target 312.82 ps at typ |
| 0.65 0.5 0.4 0.2 0.38 0.3 1.0 2 3 1 1 | 13 | 136.74/205.1 | 64.526 | 1.0799 | schematic: CLK->Z 136.7 ps > target 136.06 ps at typ |
| 0.7 0.5 0.4 0.2 0.38 0.3 1.0 2 3 1 1 | 13 | 135.88/203.09 | 65.105 | 1.0799 | schematic: data->Z 136.2 ps > target 136.06 ps at typ |
| 0.7 0.5 0.35 0.15 0.43 0.3 1.0 2 3 1 1 | 13 | 133.45/198.93 | 64.207 | 1.0799 | schematic: precharge 327.0 ps > target 312.82 ps at typ |
| 0.65 0.5 0.4 0.15 0.43 0.3 1.0 2 3 1 1 | 13 | 134.55/201.32 | 63.876 | 1.0799 |  |
| 0.7 0.5 0.4 0.15 0.43 0.3 1.0 2 3 1 1 | 13 | 133.81/199.57 | 64.454 | 1.0799 |  |
| 0.7 0.5 0.4 0.15 0.33 0.3 1.05 2 3 1 1 | 13 | 133.08/198.42 | 64.82 | 1.0799 |  |
| 0.7 0.5 0.35 0.15 0.38 0.3 1.05 2 3 1 1 | 13 | 132.45/197.38 | 64.577 | 1.0799 | schematic: precharge 330.2 ps > target 312.82 ps at typ |
| 0.65 0.5 0.4 0.15 0.38 0.3 1.05 2 3 1 1 | 13 | 133.6/199.88 | 64.247 | 1.0799 |  |
| 0.7 0.5 0.4 0.15 0.38 0.3 1.05 2 3 1 1 | 13 | 132.8/198.01 | 64.825 | 1.0799 |  |
| 0.7 0.5 0.4 0.15 0.38 0.35 0.95 2 3 1 1 | 13 | 136.75/204.1 | 64.55 | 1.0799 | schematic: CLK->Z 136.7 ps > target 136.06 ps at typ |
| 0.7 0.5 0.4 0.15 0.33 0.35 1.0 2 3 1 1 | 13 | 135.67/202.4 | 64.948 | 1.0799 |  |
| 0.7 0.5 0.35 0.15 0.38 0.35 1.0 2 3 1 1 | 13 | 135.03/201.36 | 64.704 | 1.0799 | schematic: precharge 318.1 ps > target 312.82 ps at typ |
| 0.65 0.5 0.4 0.15 0.38 0.35 1.0 2 3 1 1 | 13 | 136.21/203.89 | 64.371 | 1.0799 | schematic: CLK->Z 136.2 ps > target 136.06 ps at typ |
| 0.7 0.5 0.4 0.15 0.38 0.35 1.0 2 3 1 1 | 13 | 135.38/201.99 | 64.95 | 1.0799 |  |
| 0.7 0.5 0.4 0.15 0.38 0.3 0.65 3 3 1 1 | 14 | 138.97/207.78 | 65.828 | 1.0799 | schematic: CLK->Z 139.0 ps > target 136.06 ps at typ |
| 0.7 0.5 0.4 0.15 0.38 0.3 1.0 3 3 1 1 | 14 | 131.47/196.21 | 70.065 | 1.0799 |  |
| 0.7 0.55 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 132.64/198.16 | 64.649 | 1.0799 |  |
| 0.7 0.55 0.4 0.15 0.33 0.3 1.0 2 3 1 1 | 13 | 131.54/196.44 | 65.043 | 1.0799 |  |
| 0.7 0.55 0.35 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 130.94/195.46 | 64.802 | 1.0799 | schematic: precharge 329.2 ps > target 312.82 ps at typ |
| 0.65 0.55 0.4 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 132.1/197.95 | 64.471 | 1.0799 |  |
| 0.7 0.55 0.4 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 131.29/196.08 | 65.05 | 1.0799 |  |
| 0.7 0.3 0.4 0.15 0.38 0.3 1.0 2 5 1 1 | 15 | 134.0/201.14 | 64.497 | 1.0799 |  |
| 0.7 0.5 0.4 0.15 0.38 0.3 1.0 2 5 1 1 | 15 | 122.89/185.45 | 68.686 | 1.0799 | schematic: precharge 314.7 ps > target 312.82 ps at typ |
| 0.65 0.5 0.4 0.15 0.38 0.3 1.05 2 1 1 1 | 11 | 176.74/264.27 | 60.219 | 1.08 | schematic: CLK->Z 176.7 ps > target 135.55 ps at typ |
| 0.65 0.95 0.4 0.15 0.38 0.3 1.05 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.45 0.4 0.15 0.38 0.3 1.05 2 3 1 1 | 13 | 136.65/204.18 | 63.626 | 1.0799 | schematic: CLK->Z 136.7 ps > target 135.55 ps at typ |
| 0.7 0.45 0.4 0.15 0.38 0.3 1.05 2 3 1 1 | 13 | 135.93/202.44 | 64.204 | 1.0799 | schematic: CLK->Z 135.9 ps > target 135.55 ps at typ |
| 0.65 0.45 0.45 0.15 0.38 0.3 1.05 2 3 1 1 | 13 | 137.03/204.85 | 63.873 | 1.08 | schematic: CLK->Z 137.0 ps > target 135.55 ps at typ |
| 0.65 0.45 0.4 0.2 0.38 0.3 1.05 2 3 1 1 | 13 | 138.71/207.8 | 64.309 | 1.0799 | schematic: CLK->Z 138.7 ps > target 135.55 ps at typ |
| 0.65 0.45 0.4 0.15 0.43 0.3 1.05 2 3 1 1 | 13 | 136.46/203.9 | 63.656 | 1.0799 | schematic: CLK->Z 136.5 ps > target 135.55 ps at typ |
| 0.65 0.45 0.4 0.15 0.38 0.3 1.1 2 3 1 1 | 13 | 135.72/202.77 | 64.029 | 1.0799 | schematic: CLK->Z 135.7 ps > target 135.55 ps at typ |
| 0.65 0.45 0.4 0.15 0.38 0.35 1.05 2 3 1 1 | 13 | 138.14/206.53 | 64.151 | 1.0799 | schematic: CLK->Z 138.1 ps > target 135.55 ps at typ |
| 0.65 0.5 0.4 0.15 0.38 0.3 1.05 1 3 1 1 | 12 | 157.6/237.13 | 58.457 | 1.0799 | schematic: CLK->Z 157.6 ps > target 135.55 ps at typ |
| 0.65 0.5 0.4 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.5 0.4 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 134.73/201.57 | 63.845 | 1.0799 | schematic: data->Z 136.0 ps > target 135.55 ps at typ |
| 0.7 0.5 0.4 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 133.96/199.79 | 64.423 | 1.0799 |  |
| 0.65 0.5 0.45 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 135.09/202.22 | 64.092 | 1.0799 | schematic: data->Z 136.2 ps > target 135.55 ps at typ |
| 0.65 0.5 0.4 0.2 0.38 0.3 1.0 2 3 1 1 | 13 | 136.74/205.1 | 64.526 | 1.0799 | schematic: CLK->Z 136.7 ps > target 135.55 ps at typ |
| 0.65 0.5 0.4 0.15 0.43 0.3 1.0 2 3 1 1 | 13 | 134.55/201.32 | 63.876 | 1.0799 | schematic: data->Z 135.7 ps > target 135.55 ps at typ |
| 0.65 0.5 0.4 0.15 0.33 0.3 1.05 2 3 1 1 | 13 | 133.92/200.33 | 64.241 | 1.0799 |  |
| 0.7 0.5 0.4 0.15 0.33 0.3 1.05 2 3 1 1 | 13 | 133.08/198.42 | 64.82 | 1.0799 |  |
| 0.65 0.5 0.45 0.15 0.33 0.3 1.05 2 3 1 1 | 13 | 134.29/200.98 | 64.489 | 1.0799 |  |
| 0.65 0.5 0.4 0.2 0.33 0.3 1.05 2 3 1 1 | 13 | 135.88/203.84 | 64.881 | 1.0799 | schematic: CLK->Z 135.9 ps > target 135.55 ps at typ |
| 0.65 0.5 0.35 0.15 0.38 0.3 1.05 2 3 1 1 | 13 | 133.23/199.21 | 63.999 | 1.0799 | schematic: precharge 322.1 ps > target 312.44 ps at typ |
| 0.7 0.5 0.35 0.15 0.38 0.3 1.05 2 3 1 1 | 13 | 132.45/197.38 | 64.577 | 1.0799 | schematic: precharge 330.2 ps > target 312.44 ps at typ |
| 0.65 0.5 0.4 0.15 0.38 0.3 1.05 2 3 1 1 | 13 | 133.6/199.88 | 64.247 | 1.0799 |  |
| 0.6 0.5 0.4 0.15 0.38 0.3 1.05 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.7 0.5 0.4 0.15 0.38 0.3 1.05 2 3 1 1 | 13 | 132.8/198.01 | 64.825 | 1.0799 |  |
| 0.65 0.5 0.45 0.15 0.38 0.3 1.05 2 3 1 1 | 13 | 133.97/200.53 | 64.495 | 1.0799 |  |
| 0.6 0.5 0.45 0.15 0.38 0.3 1.05 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.5 0.3 0.15 0.38 0.3 1.05 2 3 2 1 | 13 | 135.11/202.53 | 65.198 | 1.08 | schematic: data->Z 135.9 ps > target 135.55 ps at typ |
| 0.65 0.5 0.4 0.15 0.38 0.3 1.05 2 3 2 1 | 13 | 136.48/204.94 | 66.096 | 1.08 | schematic: CLK->Z 136.5 ps > target 135.55 ps at typ |
| 0.35 0.5 0.4 0.15 0.38 0.3 1.05 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.5 0.4 0.15 0.38 0.3 1.05 2 3 1 2 | 17 | 134.76/197.94 | 71.955 | 1.08 | schematic: data-input capacitance 2.93 fF > target 2.7914 fF at typ |
| 0.65 0.5 0.35 0.2 0.38 0.3 1.05 2 3 1 1 | 13 | 135.23/202.69 | 64.676 | 1.0799 | schematic: data->Z 136.8 ps > target 135.55 ps at typ |
| 0.65 0.5 0.4 0.2 0.38 0.3 1.05 2 3 1 1 | 13 | 135.6/203.35 | 64.924 | 1.0799 | schematic: CLK->Z 135.6 ps > target 135.55 ps at typ |
| 0.6 0.5 0.4 0.2 0.38 0.3 1.05 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.5 0.35 0.15 0.43 0.3 1.05 2 3 1 1 | 13 | 133.04/198.95 | 64.032 | 1.0799 | schematic: precharge 322.2 ps > target 312.44 ps at typ |
| 0.65 0.5 0.4 0.15 0.43 0.3 1.05 2 3 1 1 | 13 | 133.42/199.62 | 64.279 | 1.0799 |  |
| 0.6 0.5 0.4 0.15 0.43 0.3 1.05 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.5 0.4 0.15 0.33 0.3 1.1 2 3 1 1 | 13 | 132.97/198.9 | 64.642 | 1.0799 |  |
| 0.65 0.5 0.35 0.15 0.38 0.3 1.1 2 3 1 1 | 13 | 132.28/197.77 | 64.401 | 1.0799 | schematic: precharge 325.4 ps > target 312.44 ps at typ |
| 0.65 0.5 0.4 0.15 0.38 0.3 1.1 2 3 1 1 | 13 | 132.65/198.44 | 64.649 | 1.0799 |  |
| 0.6 0.5 0.4 0.15 0.38 0.3 1.1 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.5 0.4 0.15 0.38 0.35 1.0 2 3 1 1 | 13 | 136.21/203.89 | 64.371 | 1.0799 | schematic: CLK->Z 136.2 ps > target 135.55 ps at typ |
| 0.65 0.5 0.4 0.15 0.33 0.35 1.05 2 3 1 1 | 13 | 135.4/202.63 | 64.769 | 1.0799 | schematic: data->Z 136.7 ps > target 135.55 ps at typ |
| 0.65 0.5 0.35 0.15 0.38 0.35 1.05 2 3 1 1 | 13 | 134.7/201.5 | 64.526 | 1.0799 | schematic: data->Z 136.1 ps > target 135.55 ps at typ |
| 0.65 0.5 0.4 0.15 0.38 0.35 1.05 2 3 1 1 | 13 | 135.07/202.16 | 64.772 | 1.0799 | schematic: data->Z 136.3 ps > target 135.55 ps at typ |
| 0.6 0.5 0.4 0.15 0.38 0.35 1.05 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.5 0.4 0.15 0.38 0.3 0.7 3 3 1 1 | 14 | 138.04/206.92 | 65.848 | 1.0799 | schematic: CLK->Z 138.0 ps > target 135.55 ps at typ |
| 0.65 0.5 0.4 0.15 0.38 0.3 1.05 3 3 1 1 | 14 | 132.54/198.65 | 70.094 | 1.0799 |  |
| 0.65 0.55 0.4 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 132.1/197.95 | 64.471 | 1.0799 |  |
| 0.65 0.55 0.4 0.15 0.33 0.3 1.05 2 3 1 1 | 13 | 131.27/196.66 | 64.865 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.38 0.3 1.05 2 3 1 1 | 13 | 130.62/195.59 | 64.624 | 1.0799 | schematic: precharge 324.3 ps > target 312.44 ps at typ |
| 0.65 0.55 0.4 0.15 0.38 0.3 1.05 2 3 1 1 | 13 | 130.98/196.24 | 64.874 | 1.0799 |  |
| 0.6 0.55 0.4 0.15 0.38 0.3 1.05 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.3 0.4 0.15 0.38 0.3 1.05 2 5 1 1 | 15 | 133.65/201.23 | 64.32 | 1.0799 |  |
| 0.65 0.5 0.4 0.15 0.38 0.3 1.05 2 5 1 1 | 15 | 122.77/185.86 | 68.507 | 1.0799 |  |
| 0.65 0.45 0.3 0.15 0.38 0.35 0.85 2 1 1 1 | 11 | 189.63/284.5 | 58.473 | 1.08 | schematic: CLK->Z 189.6 ps > target 134.5 ps at typ |
| 0.65 0.45 0.5 0.15 0.38 0.35 0.85 2 1 1 1 | 11 | 192.01/288.92 | 59.426 | 1.08 | schematic: CLK->Z 192.0 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 1 1 1 1 | 10 | 204.82/305.59 | 56.102 | 1.08 | schematic: CLK->Z 204.8 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 1 1 1 2 | 14 | 229.27/343.34 | 65.723 | 1.08 | schematic: CLK->Z 229.3 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 2 1 1 1 | 11 | 172.85/256.55 | 61.0 | 1.08 | schematic: CLK->Z 172.9 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 2 1 1 2 | 15 | 191.4/287.35 | 70.509 | 1.0799 | schematic: CLK->Z 191.4 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.38 0.3 0.85 2 1 1 1 | 11 | 172.26/255.64 | 60.954 | 1.08 | schematic: CLK->Z 172.3 ps > target 134.5 ps at typ |
| 0.85 0.6 0.5 0.15 0.38 0.3 0.85 2 1 1 1 | 11 | 173.34/257.34 | 61.772 | 1.08 | schematic: CLK->Z 173.3 ps > target 134.5 ps at typ |
| 0.8 0.6 0.5 0.15 0.38 0.3 0.85 2 1 1 1 | 11 | 172.71/256.47 | 61.189 | 1.08 | schematic: CLK->Z 172.7 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 3 1 1 1 | 12 | 169.51/252.06 | 65.991 | 1.08 | schematic: CLK->Z 169.5 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 3 1 1 2 | 16 | 184.3/276.68 | 75.546 | 1.0799 | schematic: CLK->Z 184.3 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 4 1 1 1 | 13 | 172.8/257.91 | 70.989 | 1.08 | schematic: CLK->Z 172.8 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 4 1 1 2 | 17 | 184.32/277.14 | 80.734 | 1.0799 | schematic: CLK->Z 184.3 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 5 1 1 1 | 14 | 178.59/267.6 | 76.033 | 1.08 | schematic: CLK->Z 178.6 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 5 1 1 2 | 18 | 187.21/282.04 | 86.056 | 1.0799 | schematic: CLK->Z 187.2 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 6 1 1 1 | 15 | 185.53/279.06 | 81.183 | 1.08 | schematic: CLK->Z 185.5 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 6 1 1 2 | 19 | 191.54/289.17 | 91.484 | 1.0798 | schematic: CLK->Z 191.5 ps > target 134.5 ps at typ |
| 0.85 0.65 0.5 0.15 0.38 0.3 0.85 2 1 1 1 | 11 | 168.64/249.69 | 61.958 | 1.08 | schematic: CLK->Z 168.6 ps > target 134.5 ps at typ |
| 0.85 0.65 0.5 0.15 0.38 0.35 0.85 2 1 1 1 | 11 | 170.38/252.45 | 62.481 | 1.08 | schematic: CLK->Z 170.4 ps > target 134.5 ps at typ |
| 0.85 0.75 0.5 0.15 0.38 0.35 0.85 2 1 1 1 | 11 | 162.61/240.09 | 62.862 | 1.08 | schematic: CLK->Z 162.6 ps > target 134.5 ps at typ |
| 0.8 0.95 0.45 0.15 0.33 0.6 1.2 1 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.4 0.95 0.45 0.15 0.33 0.6 1.2 1 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.95 0.45 0.15 0.33 0.3 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.4 0.95 0.45 0.15 0.33 0.3 0.85 2 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.8 0.95 0.45 0.15 0.38 0.3 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.95 0.5 0.15 0.38 0.3 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.8 0.95 0.5 0.15 0.38 0.3 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.3 0.15 0.38 0.35 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.95 0.5 0.15 0.38 0.35 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.95 0.5 0.15 0.38 0.35 0.85 2 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.8 0.95 0.45 0.15 0.33 0.3 0.55 3 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.4 0.95 0.45 0.15 0.33 0.3 0.55 3 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.8 0.95 0.45 0.15 0.33 0.3 0.4 4 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.4 0.95 0.45 0.15 0.33 0.3 0.4 4 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.8 0.95 0.45 0.15 0.33 0.3 0.35 5 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.4 0.95 0.45 0.15 0.33 0.3 0.35 5 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.8 0.95 0.45 0.15 0.33 0.3 0.3 6 1 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.4 0.95 0.45 0.15 0.33 0.3 0.3 6 1 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.8 0.4 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 145.56/216.1 | 63.407 | 1.08 | schematic: CLK->Z 145.6 ps > target 134.5 ps at typ |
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
| 0.8 0.5 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 138.57/205.95 | 64.63 | 1.0799 | schematic: CLK->Z 138.6 ps > target 134.5 ps at typ |
| 0.8 0.55 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 135.8/202.07 | 65.253 | 1.0799 | schematic: CLK->Z 135.8 ps > target 134.5 ps at typ |
| 0.8 0.55 0.45 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 135.61/201.81 | 65.252 | 1.0799 | schematic: CLK->Z 135.6 ps > target 134.5 ps at typ |
| 0.85 0.55 0.5 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 135.71/201.59 | 66.071 | 1.0799 | schematic: CLK->Z 135.7 ps > target 134.5 ps at typ |
| 0.8 0.55 0.5 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 135.91/202.34 | 65.491 | 1.0799 | schematic: CLK->Z 135.9 ps > target 134.5 ps at typ |
| 0.85 0.55 0.5 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 137.01/203.61 | 66.6 | 1.0799 | schematic: CLK->Z 137.0 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 1 3 1 1 | 12 | 169.05/254.4 | 60.991 | 1.0799 | schematic: CLK->Z 169.1 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 1 3 1 2 | 16 | 176.44/262.48 | 70.462 | 1.0799 | schematic: CLK->Z 176.4 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.38 0.3 0.85 1 3 1 1 | 12 | 168.97/254.31 | 60.953 | 1.0799 | schematic: CLK->Z 169.0 ps > target 134.5 ps at typ |
| 0.85 0.6 0.5 0.15 0.38 0.3 0.85 1 3 1 1 | 12 | 169.39/254.62 | 61.766 | 1.0799 | schematic: CLK->Z 169.4 ps > target 134.5 ps at typ |
| 0.8 0.6 0.5 0.15 0.38 0.3 0.85 1 3 1 1 | 12 | 169.26/254.83 | 61.177 | 1.0799 | schematic: CLK->Z 169.3 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.4 0.6 0.45 0.15 0.33 0.6 1.2 1 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.8 0.6 0.45 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.85 0.6 0.5 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.6 0.5 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.65 2 3 1 1 | 13 | 145.1/217.28 | 64.323 | 1.0799 | schematic: CLK->Z 145.1 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.75 2 3 1 1 | 13 | 138.27/206.45 | 65.095 | 1.0799 | schematic: CLK->Z 138.3 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.8 2 3 1 1 | 13 | 135.64/202.29 | 65.486 | 1.0799 | schematic: CLK->Z 135.6 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.38 0.3 0.8 2 3 1 1 | 13 | 135.47/202.06 | 65.484 | 1.0799 | schematic: CLK->Z 135.5 ps > target 134.5 ps at typ |
| 0.85 0.6 0.5 0.15 0.38 0.3 0.8 2 3 1 1 | 13 | 135.54/201.79 | 66.304 | 1.0799 | schematic: CLK->Z 135.5 ps > target 134.5 ps at typ |
| 0.8 0.6 0.5 0.15 0.38 0.3 0.8 2 3 1 1 | 13 | 135.76/202.58 | 65.723 | 1.0799 | schematic: CLK->Z 135.8 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.13 0.3 0.85 2 3 1 1 | 13 | 139.77/206.8 | 67.393 | 1.0799 | schematic: CLK->Z 139.8 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.23 0.3 0.85 2 3 1 1 | 13 | 134.38/200.13 | 66.053 | 1.0799 | schematic: data->Z 135.7 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.28 0.3 0.85 2 3 1 1 | 13 | 133.72/199.24 | 65.924 | 1.0799 | schematic: data->Z 134.8 ps > target 134.5 ps at typ |
| 0.8 0.6 0.35 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 132.76/197.67 | 65.395 | 1.0799 | schematic: precharge 338.0 ps > target 304.82 ps at typ |
| 0.8 0.6 0.4 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 133.07/198.22 | 65.639 | 1.0799 | schematic: precharge 309.9 ps > target 304.82 ps at typ |
| 0.6 0.6 0.45 0.15 0.33 0.3 0.85 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.75 0.6 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 133.77/199.87 | 65.299 | 1.0799 | schematic: data->Z 135.7 ps > target 134.5 ps at typ |
| 0.7 0.6 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 134.35/201.3 | 64.721 | 1.0799 | schematic: data->Z 137.3 ps > target 134.5 ps at typ |
| 0.85 0.6 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 133.11/197.91 | 66.462 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 133.37/198.76 | 65.88 | 1.0799 |  |
| 0.9 0.6 0.45 0.15 0.33 0.3 0.85 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.9 um leaves no room for the input pins (limit 0.855 um) |
| 0.85 0.6 0.5 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 133.4/198.42 | 66.7 | 1.0799 |  |
| 0.8 0.6 0.5 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 133.67/199.28 | 66.12 | 1.0799 | schematic: data->Z 134.5 ps > target 134.5 ps at typ |
| 0.8 0.6 0.55 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 133.97/199.8 | 66.355 | 1.0799 | schematic: data->Z 134.8 ps > target 134.5 ps at typ |
| 0.8 0.6 0.65 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 134.54/200.8 | 66.815 | 1.0799 | schematic: CLK->Z 134.5 ps > target 134.5 ps at typ |
| 0.8 0.6 0.3 0.15 0.33 0.3 0.85 2 3 2 1 | 13 | 134.32/200.42 | 66.574 | 1.0799 | schematic: data->Z 135.0 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 2 3 2 1 | 13 | 136.0/203.32 | 67.899 | 1.08 | schematic: CLK->Z 136.0 ps > target 134.5 ps at typ |
| 0.4 0.6 0.45 0.15 0.33 0.3 0.85 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 2 3 1 2 | 17 | 137.8/202.12 | 75.327 | 1.0799 | schematic: CLK->Z 137.8 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.2 0.33 0.3 0.85 2 3 1 1 | 13 | 135.08/201.7 | 66.53 | 1.0799 | schematic: CLK->Z 135.1 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.25 0.33 0.3 0.85 2 3 1 1 | 13 | 136.93/204.78 | 67.226 | 1.0799 | schematic: CLK->Z 136.9 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.35 0.33 0.3 0.85 2 3 1 1 | 13 | 140.86/211.22 | 68.659 | 1.0799 | schematic: CLK->Z 140.9 ps > target 134.5 ps at typ |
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
| 0.8 0.6 0.45 0.15 0.53 0.3 0.85 2 3 1 1 | 13 | 133.15/198.5 | 66.022 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.9 2 3 1 1 | 13 | 131.45/195.75 | 66.277 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 131.27/195.51 | 66.281 | 1.0799 |  |
| 0.85 0.6 0.5 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 131.29/195.15 | 67.1 | 1.0799 |  |
| 0.8 0.6 0.5 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 131.56/196.03 | 66.521 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.95 2 3 1 1 | 13 | 129.78/193.16 | 66.674 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.33 0.3 1.05 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.8 0.6 0.45 0.15 0.33 0.35 0.85 2 3 1 1 | 13 | 134.71/200.83 | 66.413 | 1.0799 | schematic: CLK->Z 134.7 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 134.52/200.58 | 66.412 | 1.0799 | schematic: CLK->Z 134.5 ps > target 134.5 ps at typ |
| 0.85 0.6 0.5 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 134.53/200.2 | 67.231 | 1.0799 | schematic: CLK->Z 134.5 ps > target 134.5 ps at typ |
| 0.8 0.6 0.5 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 134.82/201.1 | 66.651 | 1.0799 | schematic: CLK->Z 134.8 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.4 0.85 2 3 1 1 | 13 | 136.03/202.87 | 66.942 | 1.0799 | schematic: CLK->Z 136.0 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.5 0.85 2 3 1 1 | 13 | 138.62/206.93 | 67.992 | 1.0799 | schematic: CLK->Z 138.6 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.55 3 3 1 1 | 14 | 138.61/207.43 | 67.307 | 1.0799 | schematic: CLK->Z 138.6 ps > target 134.5 ps at typ |
| 0.4 0.6 0.45 0.15 0.33 0.3 0.55 3 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.8 0.6 0.45 0.15 0.38 0.3 0.55 3 3 1 1 | 14 | 138.4/207.15 | 67.301 | 1.0799 | schematic: CLK->Z 138.4 ps > target 134.5 ps at typ |
| 0.85 0.6 0.5 0.15 0.38 0.3 0.55 3 3 1 1 | 14 | 138.33/206.64 | 68.118 | 1.0799 | schematic: CLK->Z 138.3 ps > target 134.5 ps at typ |
| 0.8 0.6 0.5 0.15 0.38 0.3 0.55 3 3 1 1 | 14 | 138.71/207.68 | 67.538 | 1.0799 | schematic: CLK->Z 138.7 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 3 3 1 1 | 14 | 126.72/188.45 | 70.882 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 3 3 1 2 | 18 | 128.14/187.0 | 80.452 | 1.0799 | schematic: data-input capacitance 3.60 fF > target 2.7647 fF at typ |
| 0.8 0.6 0.45 0.15 0.38 0.3 0.85 3 3 1 1 | 14 | 126.49/188.12 | 70.892 | 1.0799 |  |
| 0.85 0.6 0.5 0.15 0.38 0.3 0.85 3 3 1 1 | 14 | 126.17/187.21 | 71.711 | 1.0799 |  |
| 0.8 0.6 0.5 0.15 0.38 0.3 0.85 3 3 1 1 | 14 | 126.79/188.66 | 71.133 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.4 4 3 1 1 | 15 | 143.98/216.83 | 68.718 | 1.0799 | schematic: CLK->Z 144.0 ps > target 134.5 ps at typ |
| 0.4 0.6 0.45 0.15 0.33 0.3 0.4 4 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 4 3 1 2 | 19 | 125.47/182.82 | 85.692 | 1.0799 | schematic: data-input capacitance 3.60 fF > target 2.7647 fF at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.35 5 3 1 1 | 16 | 144.37/218.01 | 70.885 | 1.0799 | schematic: CLK->Z 144.4 ps > target 134.5 ps at typ |
| 0.4 0.6 0.45 0.15 0.33 0.3 0.35 5 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 5 3 1 2 | 20 | 125.43/182.87 | 91.023 | 1.0799 | schematic: data-input capacitance 3.61 fF > target 2.7647 fF at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.3 6 3 1 1 | 17 | 146.91/223.01 | 72.649 | 1.0799 | schematic: CLK->Z 146.9 ps > target 134.5 ps at typ |
| 0.4 0.6 0.45 0.15 0.33 0.3 0.3 6 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 6 3 1 2 | 22 | 126.65/184.95 | 96.428 | 1.0799 | schematic: data-input capacitance 3.61 fF > target 2.7647 fF at typ |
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
| 0.8 0.7 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 129.37/193.4 | 67.134 | 1.0799 |  |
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
| 0.8 0.8 0.45 0.15 0.33 0.3 0.85 2 3 1 1 | 13 | 126.16/189.23 | 68.384 | 1.0799 |  |
| 0.85 0.85 0.5 0.15 0.38 0.35 0.85 2 3 1 1 | 13 | 125.72/188.55 | 70.381 | 1.0799 |  |
| 0.85 0.95 0.5 0.15 0.38 0.35 0.85 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um leaves no room for the input pins (limit 0.855 um) |
| 0.65 0.3 0.3 0.15 0.38 0.35 0.85 2 5 1 1 | 15 | 140.2/211.13 | 62.761 | 1.0799 | schematic: CLK->Z 140.2 ps > target 134.5 ps at typ |
| 0.65 0.3 0.5 0.15 0.38 0.35 0.85 2 5 1 1 | 15 | 141.68/213.78 | 63.728 | 1.0799 | schematic: CLK->Z 141.7 ps > target 134.5 ps at typ |
| 0.8 0.35 0.45 0.15 0.33 0.6 1.2 1 5 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.8 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.4 0.35 0.45 0.15 0.33 0.6 1.2 1 5 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.8 0.35 0.45 0.15 0.33 0.3 0.85 2 5 1 1 | 15 | 135.11/202.09 | 65.751 | 1.0799 | schematic: CLK->Z 135.1 ps > target 134.5 ps at typ |
| 0.4 0.35 0.45 0.15 0.33 0.3 0.85 2 5 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.8 0.35 0.45 0.15 0.38 0.3 0.85 2 5 1 1 | 15 | 134.93/201.84 | 65.751 | 1.0799 | schematic: CLK->Z 134.9 ps > target 134.5 ps at typ |
| 0.85 0.35 0.5 0.15 0.38 0.3 0.85 2 5 1 1 | 15 | 135.0/201.58 | 66.571 | 1.0799 | schematic: CLK->Z 135.0 ps > target 134.5 ps at typ |
| 0.8 0.35 0.5 0.15 0.38 0.3 0.85 2 5 1 1 | 15 | 135.23/202.37 | 65.99 | 1.0799 | schematic: CLK->Z 135.2 ps > target 134.5 ps at typ |
| 0.8 0.35 0.45 0.15 0.33 0.3 0.55 3 5 1 1 | 16 | 140.39/210.86 | 67.178 | 1.0799 | schematic: CLK->Z 140.4 ps > target 134.5 ps at typ |
| 0.4 0.35 0.45 0.15 0.33 0.3 0.55 3 5 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.8 0.35 0.45 0.15 0.33 0.3 0.4 4 5 1 1 | 17 | 145.79/220.35 | 68.588 | 1.0799 | schematic: CLK->Z 145.8 ps > target 134.5 ps at typ |
| 0.4 0.35 0.45 0.15 0.33 0.3 0.4 4 5 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.8 0.35 0.45 0.15 0.33 0.3 0.35 5 5 1 1 | 18 | 146.22/221.65 | 70.755 | 1.0799 | schematic: CLK->Z 146.2 ps > target 134.5 ps at typ |
| 0.4 0.35 0.45 0.15 0.33 0.3 0.35 5 5 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.8 0.35 0.45 0.15 0.33 0.3 0.3 6 5 1 1 | 19 | 148.8/226.76 | 72.518 | 1.0799 | schematic: CLK->Z 148.8 ps > target 134.5 ps at typ |
| 0.4 0.35 0.45 0.15 0.33 0.3 0.3 6 5 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=5: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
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
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 1 5 1 1 | 14 | 159.72/242.73 | 66.046 | 1.0799 | schematic: CLK->Z 159.7 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 1 5 1 2 | 18 | 163.81/245.49 | 75.555 | 1.0799 | schematic: CLK->Z 163.8 ps > target 134.5 ps at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 2 5 1 1 | 15 | 123.26/185.92 | 70.969 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 2 5 1 2 | 19 | 124.44/183.91 | 80.443 | 1.0799 | schematic: data-input capacitance 3.61 fF > target 2.7647 fF at typ |
| 0.8 0.6 0.45 0.15 0.38 0.3 0.85 2 5 1 1 | 15 | 123.14/185.77 | 70.983 | 1.0799 |  |
| 0.85 0.6 0.5 0.15 0.38 0.3 0.85 2 5 1 1 | 15 | 122.92/185.07 | 71.814 | 1.0799 |  |
| 0.8 0.6 0.5 0.15 0.38 0.3 0.85 2 5 1 1 | 15 | 123.42/186.25 | 71.229 | 1.0799 |  |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 3 5 1 2 | 20 | 114.11/167.68 | 85.553 | 1.0799 | schematic: data-input capacitance 3.61 fF > target 2.7647 fF at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 4 5 1 2 | 22 | 110.84/162.51 | 90.752 | 1.0799 | schematic: data-input capacitance 3.60 fF > target 2.7647 fF at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 5 5 1 2 | 23 | 110.26/161.61 | 96.028 | 1.0799 | schematic: data-input capacitance 3.60 fF > target 2.7647 fF at typ |
| 0.8 0.6 0.45 0.15 0.33 0.3 0.85 6 5 1 2 | 24 | 110.98/162.73 | 101.367 | 1.0799 | schematic: data-input capacitance 3.61 fF > target 2.7647 fF at typ |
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
| 0.65 0.35 0.35 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 146.25/218.36 | 61.357 | 1.08 | schematic: CLK->Z 146.2 ps > target 134.49 ps at typ |
| 0.65 0.35 0.55 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 147.83/221.24 | 62.321 | 1.08 | schematic: CLK->Z 147.8 ps > target 134.49 ps at typ |
| 0.85 0.35 0.55 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 146.92/218.05 | 64.659 | 1.08 | schematic: CLK->Z 146.9 ps > target 134.49 ps at typ |
| 0.65 0.35 0.35 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 147.37/220.52 | 64.379 | 1.08 | schematic: CLK->Z 147.4 ps > target 134.49 ps at typ |
| 0.65 0.4 0.35 0.15 0.38 0.3 0.75 3 3 1 1 | 14 | 143.04/213.89 | 64.977 | 1.0799 | schematic: CLK->Z 143.0 ps > target 134.49 ps at typ |
| 0.65 0.4 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 142.53/213.13 | 65.168 | 1.0799 | schematic: CLK->Z 142.5 ps > target 134.49 ps at typ |
| 0.75 0.45 0.45 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 138.3/205.65 | 64.224 | 1.08 | schematic: CLK->Z 138.3 ps > target 134.49 ps at typ |
| 0.75 0.45 0.55 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 138.97/206.82 | 64.702 | 1.08 | schematic: CLK->Z 139.0 ps > target 134.49 ps at typ |
| 0.85 0.45 0.55 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 138.52/205.24 | 65.865 | 1.08 | schematic: CLK->Z 138.5 ps > target 134.49 ps at typ |
| 0.75 0.5 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 134.82/200.55 | 64.601 | 1.0799 | schematic: CLK->Z 134.8 ps > target 134.49 ps at typ |
| 0.7 0.5 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 135.31/201.85 | 64.023 | 1.0799 | schematic: CLK->Z 135.3 ps > target 134.49 ps at typ |
| 0.75 0.5 0.45 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 135.15/201.14 | 64.844 | 1.0799 | schematic: CLK->Z 135.1 ps > target 134.49 ps at typ |
| 0.65 0.5 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 135.81/203.34 | 66.417 | 1.0799 | schematic: CLK->Z 135.8 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 1 3 1 1 | 12 | 181.78/275.19 | 57.767 | 1.0799 | schematic: CLK->Z 181.8 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.6 1.2 1 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.65 um + widest PMOS 1.2 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.55 2 3 1 1 | 13 | 157.19/237.53 | 60.701 | 1.0799 | schematic: CLK->Z 157.2 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.18 0.3 0.75 2 3 1 1 | 13 | 144.61/216.7 | 62.791 | 1.0799 | schematic: CLK->Z 144.6 ps > target 134.49 ps at typ |
| 0.45 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 141.07/211.8 | 62.239 | 1.0799 | schematic: CLK->Z 141.1 ps > target 134.49 ps at typ |
| 0.85 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 139.75/207.74 | 64.562 | 1.0799 | schematic: CLK->Z 139.7 ps > target 134.49 ps at typ |
| 0.65 0.55 0.55 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 142.48/214.31 | 63.185 | 1.0799 | schematic: CLK->Z 142.5 ps > target 134.49 ps at typ |
| 0.85 0.55 0.55 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 140.93/209.85 | 65.513 | 1.0799 | schematic: CLK->Z 140.9 ps > target 134.49 ps at typ |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.75 2 3 2 1 | 13 | 142.9/215.06 | 63.398 | 1.08 | schematic: CLK->Z 142.9 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 3 2 1 | 13 | 143.58/216.25 | 63.838 | 1.08 | schematic: CLK->Z 143.6 ps > target 134.49 ps at typ |
| 0.35 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 2 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.75 2 3 1 2 | 17 | 143.32/211.56 | 69.95 | 1.0799 | schematic: CLK->Z 143.3 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.35 0.38 0.3 0.75 2 3 1 1 | 13 | 150.41/227.43 | 65.176 | 1.0799 | schematic: CLK->Z 150.4 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.58 0.3 0.75 2 3 1 1 | 14 | 140.97/211.69 | 62.436 | 1.0799 | schematic: CLK->Z 141.0 ps > target 134.49 ps at typ |
| 0.75 0.55 0.45 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 135.93/202.79 | 64.673 | 1.0799 | schematic: CLK->Z 135.9 ps > target 134.49 ps at typ |
| 0.75 0.55 0.55 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 136.56/203.91 | 65.146 | 1.0799 | schematic: CLK->Z 136.6 ps > target 134.49 ps at typ |
| 0.85 0.55 0.55 0.15 0.38 0.3 0.85 2 3 1 1 | 13 | 136.0/202.09 | 66.308 | 1.0799 | schematic: CLK->Z 136.0 ps > target 134.49 ps at typ |
| 0.75 0.55 0.4 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 133.71/199.28 | 64.828 | 1.0799 |  |
| 0.7 0.55 0.4 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 134.23/200.62 | 64.25 | 1.0799 | schematic: data->Z 135.9 ps > target 134.49 ps at typ |
| 0.75 0.55 0.45 0.15 0.38 0.3 0.9 2 3 1 1 | 13 | 134.04/199.86 | 65.071 | 1.0799 | schematic: data->Z 134.5 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.18 0.3 0.95 2 3 1 1 | 13 | 136.55/204.22 | 64.288 | 1.0799 | schematic: CLK->Z 136.5 ps > target 134.49 ps at typ |
| 0.65 0.55 0.55 0.15 0.18 0.3 0.95 2 3 1 1 | 13 | 137.95/206.68 | 65.25 | 1.08 | schematic: CLK->Z 137.9 ps > target 134.49 ps at typ |
| 0.85 0.55 0.55 0.15 0.18 0.3 0.95 2 3 1 1 | 13 | 134.84/199.76 | 67.584 | 1.08 | schematic: CLK->Z 134.8 ps > target 134.49 ps at typ |
| 0.75 0.55 0.45 0.15 0.28 0.3 0.95 2 3 1 1 | 13 | 133.03/198.22 | 65.508 | 1.0799 |  |
| 0.75 0.55 0.55 0.15 0.28 0.3 0.95 2 3 1 1 | 13 | 133.67/199.33 | 65.986 | 1.0799 |  |
| 0.85 0.55 0.55 0.15 0.28 0.3 0.95 2 3 1 1 | 13 | 132.87/197.14 | 67.149 | 1.0799 |  |
| 0.75 0.55 0.4 0.15 0.33 0.3 0.95 2 3 1 1 | 13 | 132.31/197.08 | 65.224 | 1.0799 |  |
| 0.7 0.55 0.4 0.15 0.33 0.3 0.95 2 3 1 1 | 13 | 132.89/198.52 | 64.645 | 1.0799 | schematic: data->Z 134.7 ps > target 134.49 ps at typ |
| 0.75 0.55 0.45 0.15 0.33 0.3 0.95 2 3 1 1 | 13 | 132.63/197.65 | 65.467 | 1.0799 |  |
| 0.45 0.55 0.35 0.15 0.38 0.3 0.95 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 133.05/199.33 | 63.823 | 1.0799 | schematic: data->Z 135.9 ps > target 134.49 ps at typ |
| 0.75 0.55 0.35 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 131.76/196.18 | 64.982 | 1.0799 | schematic: precharge 334.1 ps > target 307.77 ps at typ |
| 0.7 0.55 0.35 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 132.29/197.54 | 64.403 | 1.0799 | schematic: precharge 325.8 ps > target 307.77 ps at typ |
| 0.85 0.55 0.35 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 131.17/194.34 | 66.145 | 1.0799 | schematic: precharge 351.3 ps > target 307.77 ps at typ |
| 0.65 0.55 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 133.41/199.98 | 64.07 | 1.0799 | schematic: data->Z 136.1 ps > target 134.49 ps at typ |
| 0.75 0.55 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 132.09/196.76 | 65.227 | 1.0799 |  |
| 0.7 0.55 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 132.64/198.16 | 64.649 | 1.0799 |  |
| 0.8 0.55 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 131.71/195.69 | 65.807 | 1.0799 | schematic: precharge 314.0 ps > target 307.77 ps at typ |
| 0.65 0.55 0.45 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 133.78/200.61 | 64.317 | 1.0799 | schematic: data->Z 136.4 ps > target 134.49 ps at typ |
| 0.75 0.55 0.45 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 132.41/197.34 | 65.471 | 1.0799 |  |
| 0.7 0.55 0.45 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 132.97/198.77 | 64.893 | 1.0799 | schematic: data->Z 134.5 ps > target 134.49 ps at typ |
| 0.85 0.55 0.45 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 131.77/195.41 | 66.63 | 1.0799 |  |
| 0.8 0.55 0.45 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 132.02/196.24 | 66.049 | 1.0799 |  |
| 0.75 0.55 0.5 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 132.72/197.89 | 65.714 | 1.0799 |  |
| 0.45 0.55 0.55 0.15 0.38 0.3 0.95 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: clk_nf=3: a footer VSS column has no room for a contact under the foot bridge (widest NMOS >= 0.64 um) |
| 0.65 0.55 0.55 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 134.48/201.84 | 64.793 | 1.0799 | schematic: data->Z 136.8 ps > target 134.49 ps at typ |
| 0.75 0.55 0.55 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 133.03/198.45 | 65.95 | 1.0799 |  |
| 0.85 0.55 0.55 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 132.35/196.44 | 67.11 | 1.0799 |  |
| 0.95 0.55 0.55 0.15 0.38 0.3 0.95 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.95 um + widest PMOS 0.95 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.65 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 133.65/199.53 | 66.412 | 1.08 |  |
| 0.85 0.55 0.65 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 132.9/197.42 | 67.573 | 1.08 |  |
| 0.65 0.55 0.75 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 135.83/204.2 | 65.699 | 1.08 | schematic: CLK->Z 135.8 ps > target 134.49 ps at typ |
| 0.85 0.55 0.75 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 133.46/198.38 | 68.025 | 1.08 |  |
| 0.65 0.55 0.3 0.15 0.38 0.3 0.95 2 3 2 1 | 13 | 134.89/202.58 | 65.012 | 1.08 | schematic: CLK->Z 134.9 ps > target 134.49 ps at typ |
| 0.75 0.55 0.3 0.15 0.38 0.3 0.95 2 3 2 1 | 13 | 133.41/199.11 | 66.171 | 1.08 |  |
| 0.7 0.55 0.3 0.15 0.38 0.3 0.95 2 3 2 1 | 13 | 134.03/200.63 | 65.592 | 1.08 | schematic: data->Z 135.3 ps > target 134.49 ps at typ |
| 0.85 0.55 0.3 0.15 0.38 0.3 0.95 2 3 2 1 | 13 | 132.68/197.04 | 67.331 | 1.08 |  |
| 0.65 0.55 0.35 0.15 0.38 0.3 0.95 2 3 2 1 | 13 | 135.57/203.76 | 65.463 | 1.08 | schematic: CLK->Z 135.6 ps > target 134.49 ps at typ |
| 0.75 0.55 0.4 0.15 0.38 0.3 0.95 2 3 2 1 | 13 | 134.63/201.22 | 67.068 | 1.08 | schematic: CLK->Z 134.6 ps > target 134.49 ps at typ |
| 0.7 0.55 0.4 0.15 0.38 0.3 0.95 2 3 2 1 | 13 | 135.31/202.84 | 66.485 | 1.08 | schematic: CLK->Z 135.3 ps > target 134.49 ps at typ |
| 0.75 0.55 0.45 0.15 0.38 0.3 0.95 2 3 2 1 | 13 | 135.22/202.24 | 67.502 | 1.08 | schematic: CLK->Z 135.2 ps > target 134.49 ps at typ |
| 0.65 0.55 0.55 0.15 0.38 0.3 0.95 2 3 2 1 | 13 | 138.18/208.3 | 67.178 | 1.08 | schematic: CLK->Z 138.2 ps > target 134.49 ps at typ |
| 0.75 0.55 0.55 0.15 0.38 0.3 0.95 2 3 2 1 | 13 | 136.38/204.25 | 68.349 | 1.08 | schematic: CLK->Z 136.4 ps > target 134.49 ps at typ |
| 0.85 0.55 0.55 0.15 0.38 0.3 0.95 2 3 2 1 | 13 | 135.41/201.74 | 69.522 | 1.08 | schematic: CLK->Z 135.4 ps > target 134.49 ps at typ |
| 0.75 0.55 0.4 0.2 0.38 0.3 0.95 2 3 1 1 | 13 | 133.88/199.84 | 65.909 | 1.0799 | schematic: data->Z 134.7 ps > target 134.49 ps at typ |
| 0.7 0.55 0.4 0.2 0.38 0.3 0.95 2 3 1 1 | 13 | 134.53/201.42 | 65.33 | 1.0799 | schematic: CLK->Z 134.5 ps > target 134.49 ps at typ |
| 0.75 0.55 0.45 0.2 0.38 0.3 0.95 2 3 1 1 | 13 | 134.21/200.42 | 66.153 | 1.0799 | schematic: data->Z 134.9 ps > target 134.49 ps at typ |
| 0.75 0.55 0.45 0.25 0.38 0.3 0.95 2 3 1 1 | 13 | 136.13/203.58 | 66.863 | 1.0799 | schematic: CLK->Z 136.1 ps > target 134.49 ps at typ |
| 0.75 0.55 0.55 0.25 0.38 0.3 0.95 2 3 1 1 | 13 | 136.75/204.69 | 67.343 | 1.0799 | schematic: CLK->Z 136.8 ps > target 134.49 ps at typ |
| 0.85 0.55 0.55 0.25 0.38 0.3 0.95 2 3 1 1 | 13 | 135.77/202.12 | 68.506 | 1.0799 | schematic: CLK->Z 135.8 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.35 0.38 0.3 0.95 2 3 1 1 | 13 | 141.66/213.84 | 66.657 | 1.0799 | schematic: CLK->Z 141.7 ps > target 134.49 ps at typ |
| 0.65 0.55 0.55 0.35 0.38 0.3 0.95 2 3 1 1 | 13 | 143.08/216.36 | 67.631 | 1.08 | schematic: CLK->Z 143.1 ps > target 134.49 ps at typ |
| 0.85 0.55 0.55 0.35 0.38 0.3 0.95 2 3 1 1 | 13 | 139.43/208.06 | 69.959 | 1.08 | schematic: CLK->Z 139.4 ps > target 134.49 ps at typ |
| 0.75 0.55 0.4 0.15 0.43 0.3 0.95 2 3 1 1 | 13 | 131.97/196.61 | 65.259 | 1.0799 |  |
| 0.7 0.55 0.4 0.15 0.43 0.3 0.95 2 3 1 1 | 13 | 132.51/197.98 | 64.681 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.43 0.3 0.95 2 3 1 1 | 13 | 132.3/197.19 | 65.503 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.48 0.3 0.95 2 3 1 1 | 13 | 132.26/197.14 | 65.553 | 1.0799 |  |
| 0.75 0.55 0.55 0.15 0.48 0.3 0.95 2 3 1 1 | 13 | 132.88/198.26 | 66.033 | 1.0799 |  |
| 0.85 0.55 0.55 0.15 0.48 0.3 0.95 2 3 1 1 | 13 | 132.25/196.33 | 67.191 | 1.0799 |  |
| 0.65 0.55 0.35 0.15 0.58 0.3 0.95 2 3 1 1 | 14 | 132.85/199.06 | 64.044 | 1.0799 | schematic: data->Z 135.5 ps > target 134.49 ps at typ |
| 0.65 0.55 0.55 0.15 0.58 0.3 0.95 2 3 1 1 | 14 | 134.28/201.61 | 65.017 | 1.0799 | schematic: data->Z 136.5 ps > target 134.49 ps at typ |
| 0.85 0.55 0.55 0.15 0.58 0.3 0.95 2 3 1 1 | 14 | 132.35/196.5 | 67.327 | 1.0799 |  |
| 0.75 0.55 0.4 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 130.7/194.61 | 65.627 | 1.0799 | schematic: precharge 309.9 ps > target 307.77 ps at typ |
| 0.7 0.55 0.4 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 131.29/196.08 | 65.05 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.38 0.3 1.0 2 3 1 1 | 13 | 131.02/195.19 | 65.872 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.38 0.3 1.05 2 3 1 1 | 13 | 129.81/193.33 | 66.274 | 1.0799 |  |
| 0.75 0.55 0.55 0.15 0.38 0.3 1.05 2 3 1 1 | 13 | 130.44/194.45 | 66.758 | 1.0799 |  |
| 0.85 0.55 0.55 0.15 0.38 0.3 1.05 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.05 um do not fit the row: their sum must be at most 1.835 um |
| 0.65 0.55 0.35 0.15 0.38 0.3 1.15 2 3 1 1 | 13 | 128.83/192.89 | 65.429 | 1.0799 | schematic: precharge 331.0 ps > target 307.77 ps at typ |
| 0.65 0.55 0.55 0.15 0.38 0.3 1.15 2 3 1 1 | 13 | 130.25/195.41 | 66.415 | 1.0799 |  |
| 0.85 0.55 0.55 0.15 0.38 0.3 1.15 2 3 1 1 |  |  |  |  | layout: dom_or4_1: macro failed (exit 2): domino.rb: ERROR: widest NMOS 0.85 um + widest PMOS 1.15 um do not fit the row: their sum must be at most 1.835 um |
| 0.75 0.55 0.4 0.15 0.38 0.35 0.95 2 3 1 1 | 13 | 133.43/198.86 | 65.755 | 1.0799 |  |
| 0.7 0.55 0.4 0.15 0.38 0.35 0.95 2 3 1 1 | 13 | 134.05/200.36 | 65.177 | 1.0799 | schematic: data->Z 135.7 ps > target 134.49 ps at typ |
| 0.75 0.55 0.45 0.15 0.38 0.35 0.95 2 3 1 1 | 13 | 133.76/199.44 | 65.998 | 1.0799 |  |
| 0.75 0.55 0.45 0.15 0.38 0.4 0.95 2 3 1 1 | 13 | 135.1/201.53 | 66.522 | 1.0799 | schematic: CLK->Z 135.1 ps > target 134.49 ps at typ |
| 0.75 0.55 0.55 0.15 0.38 0.4 0.95 2 3 1 1 | 13 | 135.74/202.64 | 67.0 | 1.0799 | schematic: CLK->Z 135.7 ps > target 134.49 ps at typ |
| 0.85 0.55 0.55 0.15 0.38 0.4 0.95 2 3 1 1 | 13 | 134.86/200.32 | 68.16 | 1.0799 | schematic: CLK->Z 134.9 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.45 1.1 2 3 1 1 | 13 | 133.86/200.72 | 66.602 | 1.0799 | schematic: data->Z 136.7 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.5 0.75 2 3 1 1 | 13 | 147.32/221.59 | 64.354 | 1.0799 | schematic: CLK->Z 147.3 ps > target 134.49 ps at typ |
| 0.65 0.55 0.35 0.15 0.38 0.5 0.95 2 3 1 1 | 13 | 138.89/208.44 | 65.925 | 1.0799 | schematic: CLK->Z 138.9 ps > target 134.49 ps at typ |
| 0.65 0.55 0.55 0.15 0.38 0.5 0.95 2 3 1 1 | 13 | 140.32/211.0 | 66.881 | 1.0799 | schematic: CLK->Z 140.3 ps > target 134.49 ps at typ |
| 0.85 0.55 0.55 0.15 0.38 0.5 0.95 2 3 1 1 | 13 | 137.31/204.16 | 69.198 | 1.0799 | schematic: CLK->Z 137.3 ps > target 134.49 ps at typ |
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
| 0.75 0.6 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 129.72/193.53 | 65.857 | 1.0799 | schematic: precharge 309.0 ps > target 307.77 ps at typ |
| 0.7 0.6 0.4 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 130.33/195.02 | 65.277 | 1.0799 |  |
| 0.75 0.6 0.45 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 130.04/194.09 | 66.1 | 1.0799 |  |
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
| 0.75 0.65 0.45 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 127.93/191.29 | 66.729 | 1.0799 |  |
| 0.75 0.65 0.55 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 128.54/192.35 | 67.212 | 1.0799 |  |
| 0.85 0.65 0.55 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 127.67/190.04 | 68.371 | 1.0799 |  |
| 0.65 0.65 0.35 0.15 0.53 0.3 0.75 3 3 1 1 | 14 | 128.69/193.59 | 68.248 | 1.0799 | schematic: precharge 310.8 ps > target 307.77 ps at typ |
| 0.65 0.65 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 128.7/193.61 | 68.323 | 1.0799 | schematic: precharge 310.9 ps > target 307.77 ps at typ |
| 0.65 0.7 0.35 0.15 0.58 0.3 0.75 3 3 1 1 | 15 | 126.88/191.19 | 68.957 | 1.0799 | schematic: precharge 313.1 ps > target 307.77 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.75 2 3 1 1 | 13 | 133.64/201.98 | 64.734 | 1.0799 | schematic: data->Z 140.9 ps > target 134.49 ps at typ |
| 0.65 0.75 0.35 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 125.47/189.25 | 66.325 | 1.0799 | schematic: precharge 326.6 ps > target 307.77 ps at typ |
| 0.65 0.75 0.55 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 126.79/191.62 | 67.309 | 1.0799 |  |
| 0.85 0.75 0.55 0.15 0.38 0.3 0.95 2 3 1 1 | 13 | 124.0/185.17 | 69.633 | 1.0799 |  |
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
