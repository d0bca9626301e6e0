# dom_ao21_1

Footed domino AO21. Z = (A*B)+C during evaluate (CLK high, '*' AND, '+' OR); Z = 0 in precharge.

**Function:** Z = CLK & ((A*B)+C) (Z = 0 while CLK = 0, precharge; in evaluate Z rises once and holds until CLK falls).
**Size:** 9 sites of 0.48 um, 4.32 x 3.78 um, CoreSite rows of sg13g2_stdcell.
**Figures below:** Magic extraction, input slew 0.0966 ns (20-80 %), load 0.0234 pF on Z.

| layout | waveform (typ) |
|---|---|
| ![layout](dom_ao21_1_layout.png) | ![waveform](dom_ao21_1_wave.png) |

## Pins

| pin | direction | capacitance typ / slow fF |
|---|---|---|
| A | input | 2.03 / 1.93 |
| B | input | 1.90 / 1.80 |
| C | input | 1.88 / 1.79 |
| CLK | input (clock) | 2.72 / 2.59 |
| Z | output | |
| VDD, VSS | supply (rails, abutting) | |

## Transistors (from the spec's schematic; L = 0.13 um unless stated)

| name | drain | gate | source | model | W um | L um |
|---|---|---|---|---|---|---|
| MPpre | X | CLK | VDD | sg13_lv_pmos | 0.3 | 0.13 |
| MPkeep | X | Z | VDD | sg13_lv_pmos | 0.15 | 0.28 |
| MNfoot | foot | CLK | VSS | sg13_lv_nmos | 0.75 | 0.13 |
| MNA | X | A | n1 | sg13_lv_nmos | 0.7 | 0.13 |
| MNB | n1 | B | foot | sg13_lv_nmos | 0.7 | 0.13 |
| MNC | X | C | foot | sg13_lv_nmos | 0.7 | 0.13 |
| MPinv0 | Z | X | VDD | sg13_lv_pmos | 0.75 | 0.13 |
| MNinv0 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |
| MPinv1 | Z | X | VDD | sg13_lv_pmos | 0.75 | 0.13 |
| MNinv1 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |

## Figures and the kit neighbour (sg13g2_a21o_1)

**typ** (mos_tt, 1.2 V, 25.0 C):
CLK->Z 193.4 ps, latest data->Z 187.6 ps, precharge 307.7 ps, energy per evaluating cycle 59.9 fJ (non-evaluating 3.0 fJ), leakage 0.11 / 0.12 nW (precharge / evaluate).
Kit sg13g2_a21o_1 (7 sites) at the same slew and load: slowest arc 203.6 ps (A2 cell_fall), 53.7 fJ per input cycle, largest input 4.01 fF.

**slow** (mos_ss, 1.08 V, 125.0 C):
CLK->Z 290.8 ps, latest data->Z 279.6 ps, precharge 484.7 ps, energy per evaluating cycle 47.7 fJ (non-evaluating 2.3 fJ), leakage 0.67 / 0.76 nW (precharge / evaluate).
Kit sg13g2_a21o_1 (7 sites) at the same slew and load: slowest arc 307.1 ps (A2 cell_fall), 43.4 fJ per input cycle, largest input 3.84 fF.


## Droop

Limit (every corner): X never below 85 % of VDD; Z never above 10 % of VDD while it should be low; X back within 2 % of VDD at the end of every evaluate phase.
Measured (charge sharing, worst pattern; hold, 12 ns of evaluate): typ: X min 1.194 V (0.5 %), hold X min 1.200 V, Z max 0.000 V; slow: X min 1.076 V (0.4 %), hold X min 1.080 V, Z max 0.000 V.
