# dom_and4_1

Footed domino AND4. Z = A*B*C*D during evaluate (CLK high, '*' AND, '+' OR); Z = 0 in precharge.

**Function:** Z = CLK & (A*B*C*D) (Z = 0 while CLK = 0, precharge; in evaluate Z rises once and holds until CLK falls).
**Size:** 11 sites of 0.48 um, 5.28 x 3.78 um, CoreSite rows of sg13g2_stdcell.
**Figures below:** Magic extraction, input slew 0.0966 ns (20-80 %), load 0.0234 pF on Z.

| layout | waveform (typ) |
|---|---|
| ![layout](dom_and4_1_layout.png) | ![waveform](dom_and4_1_wave.png) |

## Pins

| pin | direction | capacitance typ / slow fF |
|---|---|---|
| A | input | 2.10 / 1.91 |
| B | input | 1.95 / 1.78 |
| C | input | 2.06 / 1.90 |
| D | input | 2.02 / 1.88 |
| CLK | input (clock) | 2.46 / 2.30 |
| Z | output | |
| VDD, VSS | supply (rails, abutting) | |

## Transistors (from the spec's schematic; L = 0.13 um unless stated)

| name | drain | gate | source | model | W um | L um |
|---|---|---|---|---|---|---|
| MPpre | X | CLK | VDD | sg13_lv_pmos | 0.3 | 0.13 |
| MPkeep | X | Z | VDD | sg13_lv_pmos | 0.15 | 0.53 |
| MNfoot | foot | CLK | VSS | sg13_lv_nmos | 0.7 | 0.13 |
| MNA | X | A | n1 | sg13_lv_nmos | 0.75 | 0.13 |
| MNB | n1 | B | n2 | sg13_lv_nmos | 0.75 | 0.13 |
| MNC | n2 | C | n3 | sg13_lv_nmos | 0.75 | 0.13 |
| MND | n3 | D | foot | sg13_lv_nmos | 0.75 | 0.13 |
| MPinv0 | Z | X | VDD | sg13_lv_pmos | 0.95 | 0.13 |
| MNinv0 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |
| MPinv1 | Z | X | VDD | sg13_lv_pmos | 0.95 | 0.13 |
| MNinv1 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |

## Figures and the kit neighbour (sg13g2_and4_1)

**typ** (mos_tt, 1.2 V, 25.0 C):
CLK->Z 242.5 ps, latest data->Z 237.9 ps, precharge 328.2 ps, energy per evaluating cycle 62.4 fJ (non-evaluating 2.8 fJ), leakage 0.12 / 0.12 nW (precharge / evaluate).
Kit sg13g2_and4_1 (8 sites) at the same slew and load: slowest arc 271.7 ps (D cell_rise), 55.4 fJ per input cycle, largest input 3.68 fF.

**slow** (mos_ss, 1.08 V, 125.0 C):
CLK->Z 370.3 ps, latest data->Z 364.4 ps, precharge 504.3 ps, energy per evaluating cycle 49.5 fJ (non-evaluating 2.1 fJ), leakage 0.82 / 0.82 nW (precharge / evaluate).
Kit sg13g2_and4_1 (8 sites) at the same slew and load: slowest arc 425.9 ps (D cell_rise), 44.8 fJ per input cycle, largest input 3.47 fF.


## Droop

Limit (every corner): X never below 85 % of VDD; Z never above 10 % of VDD while it should be low; X back within 2 % of VDD at the end of every evaluate phase.
Measured (charge sharing, worst pattern; hold, 12 ns of evaluate): typ: X min 1.186 V (1.2 %), hold X min 1.200 V, Z max 0.001 V; slow: X min 1.066 V (1.3 %), hold X min 1.080 V, Z max 0.001 V.
