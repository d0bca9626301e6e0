# dom_maj3_1

Footed domino majority (the carry of a full adder). Z = A*B + B*C + C*A during evaluate (CLK high); Z = 0 in precharge.

**Function:** Z = CLK & ((A*B)+(B*C)+(C*A)) (Z = 0 while CLK = 0, precharge; in evaluate Z rises once and holds until CLK falls).
**Size:** 14 sites of 0.48 um, 6.72 x 3.78 um, CoreSite rows of sg13g2_stdcell.
**Figures below:** Magic extraction, input slew 0.0966 ns (20-80 %), load 0.0234 pF on Z.

| layout | waveform (typ) |
|---|---|
| ![layout](dom_maj3_1_layout.png) | ![waveform](dom_maj3_1_wave.png) |

## Pins

| pin | direction | capacitance typ / slow fF |
|---|---|---|
| A | input | 5.16 / 4.77 |
| B | input | 4.69 / 4.30 |
| C | input | 4.62 / 4.22 |
| CLK | input (clock) | 2.77 / 2.62 |
| Z | output | |
| VDD, VSS | supply (rails, abutting) | |

## Transistors (from the spec's schematic; L = 0.13 um unless stated)

| name | drain | gate | source | model | W um | L um |
|---|---|---|---|---|---|---|
| MPpre | X | CLK | VDD | sg13_lv_pmos | 0.3 | 0.13 |
| MPkeep | X | Z | VDD | sg13_lv_pmos | 0.15 | 0.63 |
| MNfoot | foot | CLK | VSS | sg13_lv_nmos | 0.85 | 0.13 |
| MNA | X | A | n1 | sg13_lv_nmos | 0.85 | 0.13 |
| MNB | n1 | B | foot | sg13_lv_nmos | 0.85 | 0.13 |
| MNB1 | X | B | n2 | sg13_lv_nmos | 0.85 | 0.13 |
| MNC | n2 | C | foot | sg13_lv_nmos | 0.85 | 0.13 |
| MNC1 | X | C | n3 | sg13_lv_nmos | 0.85 | 0.13 |
| MNA1 | n3 | A | foot | sg13_lv_nmos | 0.85 | 0.13 |
| MPinv0 | Z | X | VDD | sg13_lv_pmos | 0.95 | 0.13 |
| MNinv0 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |
| MPinv1 | Z | X | VDD | sg13_lv_pmos | 0.95 | 0.13 |
| MNinv1 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |
| MPinv2 | Z | X | VDD | sg13_lv_pmos | 0.95 | 0.13 |
| MNinv2 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |

## Figures and the kit neighbour (sg13g2_a21o_1)

**typ** (mos_tt, 1.2 V, 25.0 C):
CLK->Z 195.2 ps, latest data->Z 185.8 ps, precharge 447.2 ps, energy per evaluating cycle 75.6 fJ (non-evaluating 3.1 fJ), leakage 0.18 / 0.18 nW (precharge / evaluate).
Kit sg13g2_a21o_1 (7 sites) at the same slew and load: slowest arc 203.6 ps (A2 cell_fall), 53.7 fJ per input cycle, largest input 4.01 fF.

**slow** (mos_ss, 1.08 V, 125.0 C):
CLK->Z 292.5 ps, latest data->Z 278.4 ps, precharge 668.1 ps, energy per evaluating cycle 59.9 fJ (non-evaluating 2.4 fJ), leakage 1.24 / 1.25 nW (precharge / evaluate).
Kit sg13g2_a21o_1 (7 sites) at the same slew and load: slowest arc 307.1 ps (A2 cell_fall), 43.4 fJ per input cycle, largest input 3.84 fF.


## Droop

Limit (every corner): X never below 85 % of VDD; Z never above 10 % of VDD while it should be low; X back within 2 % of VDD at the end of every evaluate phase.
Measured (charge sharing, worst pattern; hold, 12 ns of evaluate): typ: X min 1.198 V (0.2 %), hold X min 1.200 V, Z max 0.000 V; slow: X min 1.077 V (0.3 %), hold X min 1.080 V, Z max 0.000 V.
