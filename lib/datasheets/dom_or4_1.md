# dom_or4_1

Footed domino OR4. Z = A+B+C+D during evaluate (CLK high, '*' AND, '+' OR); Z = 0 in precharge.

**Function:** Z = CLK & (A+B+C+D) (Z = 0 while CLK = 0, precharge; in evaluate Z rises once and holds until CLK falls).
**Size:** 13 sites of 0.48 um, 6.24 x 3.78 um, CoreSite rows of sg13g2_stdcell.
**Figures below:** Magic extraction, input slew 0.0966 ns (20-80 %), load 0.0234 pF on Z.

| layout | waveform (typ) |
|---|---|
| ![layout](dom_or4_1_layout.png) | ![waveform](dom_or4_1_wave.png) |

## Pins

| pin | direction | capacitance typ / slow fF |
|---|---|---|
| A | input | 2.25 / 2.16 |
| B | input | 2.30 / 2.20 |
| C | input | 2.20 / 2.11 |
| D | input | 2.23 / 2.14 |
| CLK | input (clock) | 5.44 / 5.15 |
| Z | output | |
| VDD, VSS | supply (rails, abutting) | |

## Transistors (from the spec's schematic; L = 0.13 um unless stated)

| name | drain | gate | source | model | W um | L um |
|---|---|---|---|---|---|---|
| MPpre | X | CLK | VDD | sg13_lv_pmos | 0.45 | 0.13 |
| MPkeep | X | Z | VDD | sg13_lv_pmos | 0.15 | 0.33 |
| MNfoot | foot | CLK | VSS | sg13_lv_nmos | 0.6 | 0.13 |
| MNfoot1 | foot | CLK | VSS | sg13_lv_nmos | 0.6 | 0.13 |
| MNfoot2 | foot | CLK | VSS | sg13_lv_nmos | 0.6 | 0.13 |
| MNA | X | A | foot | sg13_lv_nmos | 0.8 | 0.13 |
| MNB | X | B | foot | sg13_lv_nmos | 0.8 | 0.13 |
| MNC | X | C | foot | sg13_lv_nmos | 0.8 | 0.13 |
| MND | X | D | foot | sg13_lv_nmos | 0.8 | 0.13 |
| MPinv0 | Z | X | VDD | sg13_lv_pmos | 0.85 | 0.13 |
| MNinv0 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |
| MPinv1 | Z | X | VDD | sg13_lv_pmos | 0.85 | 0.13 |
| MNinv1 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |

## Figures and the kit neighbour (sg13g2_or4_1)

**typ** (mos_tt, 1.2 V, 25.0 C):
CLK->Z 141.2 ps, latest data->Z 142.7 ps, precharge 307.6 ps, energy per evaluating cycle 69.7 fJ (non-evaluating 6.1 fJ), leakage 0.13 / 0.19 nW (precharge / evaluate).
Kit sg13g2_or4_1 (8 sites) at the same slew and load: slowest arc 320.9 ps (A cell_fall), 56.6 fJ per input cycle, largest input 3.68 fF.

**slow** (mos_ss, 1.08 V, 125.0 C):
CLK->Z 210.6 ps, latest data->Z 204.0 ps, precharge 491.9 ps, energy per evaluating cycle 55.5 fJ (non-evaluating 4.7 fJ), leakage 0.81 / 1.28 nW (precharge / evaluate).
Kit sg13g2_or4_1 (8 sites) at the same slew and load: slowest arc 497.6 ps (A cell_fall), 45.7 fJ per input cycle, largest input 3.49 fF.


## Droop

Limit (every corner): X never below 85 % of VDD; Z never above 10 % of VDD while it should be low; X back within 2 % of VDD at the end of every evaluate phase.
Measured (charge sharing, worst pattern; hold, 12 ns of evaluate): typ: X min 1.200 V (0.0 %), hold X min 1.200 V, Z max 0.000 V; slow: X min 1.080 V (0.0 %), hold X min 1.080 V, Z max 0.000 V.
