# acs4: the add-compare-select slice, domino and static

Written by `make acs-flow` (`python -m domino.cli acs-flow`). Both designs: the same ACS step, the same ports and registers, through the same ORFS flow (platform ihp-sg13g2). Clock period: the shortest at which every setup check passes in OpenSTA with the routed parasitics (SPEF), bisected to 5 ps. Power: OpenSTA with the activity of the exhaustive gate-level simulation (VCD) at a 10.0 ns clock. Area: the placed cells (fill and decap left out).

| design | cells | cell area um2 | period typ / slow ns | power typ / slow mW | gate-level cases (errors) |
|---|---|---|---|---|---|
| acs4_domino | 115 | 3075.41 | 2.318 / 3.713 | 0.7006 / 0.547 | 16384 (0) |
| acs4_static | 90 | 921.72 | 1.546 / 2.445 | 0.4106 / 0.3315 | 16384 (0) |

Domino block, merged GDS: kit run_drc.py --no_density (deep): 0 errors ; kit run_lvs.py (deep) against the routed netlist's CDL plus the kit's and our CDL: match.

Instances: acs4_domino: dom_and2_1 5, dom_and2_2 1, dom_and3_1 1, dom_and3_2 1, dom_and4_1 1, dom_and4_2 1, dom_ao21_1 1, dom_ao21_2 1, dom_ao22_1 24, dom_ao22_2 1, dom_clkbuf_1 14, dom_cmp_1 8, dom_maj3_1 8, dom_mux2_1 5, dom_or2_1 5, dom_or2_2 1, dom_or4_1 1, dom_or4_2 1, sg13g2_dfrbp_1 31, sg13g2_inv_1 2, sg13g2_inv_4 2; acs4_static: sg13g2_a21o_1 3, sg13g2_a21o_2 1, sg13g2_a21oi_1 11, sg13g2_a221oi_1 1, sg13g2_a22oi_1 2, sg13g2_and2_1 2, sg13g2_and3_1 2, sg13g2_and4_1 2, sg13g2_buf_4 5, sg13g2_inv_1 1, sg13g2_mux2_2 1, sg13g2_nand2_1 16, sg13g2_nand2b_1 2, sg13g2_nand3_1 4, sg13g2_nor2_1 11, sg13g2_nor2b_1 3, sg13g2_nor3_1 2, sg13g2_nor4_2 1, sg13g2_o21ai_1 7, sg13g2_or2_1 1, sg13g2_or3_1 1, sg13g2_xnor2_1 7, sg13g2_xor2_1 4.
