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
| A | input | 1.87 / 1.80 |
| B | input | 1.93 / 1.85 |
| C | input | 1.84 / 1.76 |
| D | input | 1.85 / 1.77 |
| CLK | input (clock) | 4.68 / 4.44 |
| Z | output | |
| VDD, VSS | supply (rails, abutting) | |

## Transistors (from the spec's schematic; L = 0.13 um unless stated)

| name | drain | gate | source | model | W um | L um |
|---|---|---|---|---|---|---|
| MPpre | X | CLK | VDD | sg13_lv_pmos | 0.4 | 0.13 |
| MPkeep | X | Z | VDD | sg13_lv_pmos | 0.15 | 0.38 |
| MNfoot | foot | CLK | VSS | sg13_lv_nmos | 0.5 | 0.13 |
| MNfoot1 | foot | CLK | VSS | sg13_lv_nmos | 0.5 | 0.13 |
| MNfoot2 | foot | CLK | VSS | sg13_lv_nmos | 0.5 | 0.13 |
| MNA | X | A | foot | sg13_lv_nmos | 0.65 | 0.13 |
| MNB | X | B | foot | sg13_lv_nmos | 0.65 | 0.13 |
| MNC | X | C | foot | sg13_lv_nmos | 0.65 | 0.13 |
| MND | X | D | foot | sg13_lv_nmos | 0.65 | 0.13 |
| MPinv0 | Z | X | VDD | sg13_lv_pmos | 1.05 | 0.13 |
| MNinv0 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |
| MPinv1 | Z | X | VDD | sg13_lv_pmos | 1.05 | 0.13 |
| MNinv1 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |

## Figures and the kit neighbour (sg13g2_or4_1)

**typ** (mos_tt, 1.2 V, 25.0 C):
CLK->Z 142.9 ps, latest data->Z 144.3 ps, precharge 319.5 ps, energy per evaluating cycle 68.1 fJ (non-evaluating 5.2 fJ), leakage 0.14 / 0.19 nW (precharge / evaluate).
Kit sg13g2_or4_1 (8 sites) at the same slew and load: slowest arc 320.9 ps (A cell_fall), 56.6 fJ per input cycle, largest input 3.68 fF.

**slow** (mos_ss, 1.08 V, 125.0 C):
CLK->Z 214.2 ps, latest data->Z 207.2 ps, precharge 507.6 ps, energy per evaluating cycle 54.3 fJ (non-evaluating 4.0 fJ), leakage 0.96 / 1.31 nW (precharge / evaluate).
Kit sg13g2_or4_1 (8 sites) at the same slew and load: slowest arc 497.6 ps (A cell_fall), 45.7 fJ per input cycle, largest input 3.49 fF.


## Droop

Limit (every corner): X never below 85 % of VDD; Z never above 10 % of VDD while it should be low; X back within 2 % of VDD at the end of every evaluate phase.
Measured (charge sharing, worst pattern; hold, 12 ns of evaluate): typ: X min 1.200 V (0.0 %), hold X min 1.200 V, Z max 0.000 V; slow: X min 1.080 V (0.0 %), hold X min 1.080 V, Z max 0.000 V.
