# dom_ao21_2

Footed domino AO21. Z = (A*B)+C during evaluate (CLK high, '*' AND, '+' OR); Z = 0 in precharge. Drive 2: twice the bench load.

**Function:** Z = CLK & ((A*B)+C) (Z = 0 while CLK = 0, precharge; in evaluate Z rises once and holds until CLK falls).
**Size:** 10 sites of 0.48 um, 4.8 x 3.78 um, CoreSite rows of sg13g2_stdcell.
**Figures below:** Magic extraction, input slew 0.0966 ns (20-80 %), load 0.0468 pF on Z.

| layout | waveform (typ) |
|---|---|
| ![layout](dom_ao21_2_layout.png) | ![waveform](dom_ao21_2_wave.png) |

## Pins

| pin | direction | capacitance typ / slow fF |
|---|---|---|
| A | input | 2.07 / 1.97 |
| B | input | 1.98 / 1.88 |
| C | input | 1.93 / 1.84 |
| CLK | input (clock) | 2.63 / 2.49 |
| Z | output | |
| VDD, VSS | supply (rails, abutting) | |

## Transistors (from the spec's schematic; L = 0.13 um unless stated)

| name | drain | gate | source | model | W um | L um |
|---|---|---|---|---|---|---|
| MPpre | X | CLK | VDD | sg13_lv_pmos | 0.3 | 0.13 |
| MPkeep | X | Z | VDD | sg13_lv_pmos | 0.15 | 0.48 |
| MNfoot | foot | CLK | VSS | sg13_lv_nmos | 0.75 | 0.13 |
| MNA | X | A | n1 | sg13_lv_nmos | 0.7 | 0.13 |
| MNB | n1 | B | foot | sg13_lv_nmos | 0.7 | 0.13 |
| MNC | X | C | foot | sg13_lv_nmos | 0.7 | 0.13 |
| MPinv0 | Z | X | VDD | sg13_lv_pmos | 0.9 | 0.13 |
| MNinv0 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |
| MPinv1 | Z | X | VDD | sg13_lv_pmos | 0.9 | 0.13 |
| MNinv1 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |

## Figures and the kit neighbour (sg13g2_a21o_2)

**typ** (mos_tt, 1.2 V, 25.0 C):
CLK->Z 228.1 ps, latest data->Z 222.3 ps, precharge 394.2 ps, energy per evaluating cycle 95.4 fJ (non-evaluating 2.9 fJ), leakage 0.12 / 0.13 nW (precharge / evaluate).
Kit sg13g2_a21o_2 (8 sites) at the same slew and load: slowest arc 241.6 ps (A2 cell_fall), 96.4 fJ per input cycle, largest input 4.25 fF.

**slow** (mos_ss, 1.08 V, 125.0 C):
CLK->Z 345.0 ps, latest data->Z 334.5 ps, precharge 617.4 ps, energy per evaluating cycle 76.3 fJ (non-evaluating 2.3 fJ), leakage 0.80 / 0.89 nW (precharge / evaluate).
Kit sg13g2_a21o_2 (8 sites) at the same slew and load: slowest arc 364.3 ps (A2 cell_fall), 77.7 fJ per input cycle, largest input 4.07 fF.


## Droop

Limit (every corner): X never below 85 % of VDD; Z never above 10 % of VDD while it should be low; X back within 2 % of VDD at the end of every evaluate phase.
Measured (charge sharing, worst pattern; hold, 12 ns of evaluate): typ: X min 1.197 V (0.2 %), hold X min 1.200 V, Z max 0.000 V; slow: X min 1.078 V (0.2 %), hold X min 1.080 V, Z max 0.001 V.
