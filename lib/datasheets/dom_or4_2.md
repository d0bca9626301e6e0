# dom_or4_2

Footed domino OR4. Z = A+B+C+D during evaluate (CLK high, '*' AND, '+' OR); Z = 0 in precharge. Drive 2: twice the bench load.

**Function:** Z = CLK & (A+B+C+D) (Z = 0 while CLK = 0, precharge; in evaluate Z rises once and holds until CLK falls).
**Size:** 10 sites of 0.48 um, 4.8 x 3.78 um, CoreSite rows of sg13g2_stdcell.
**Figures below:** Magic extraction, input slew 0.0966 ns (20-80 %), load 0.0468 pF on Z.

| layout | waveform (typ) |
|---|---|
| ![layout](dom_or4_2_layout.png) | ![waveform](dom_or4_2_wave.png) |

## Pins

| pin | direction | capacitance typ / slow fF |
|---|---|---|
| A | input | 1.75 / 1.67 |
| B | input | 1.76 / 1.69 |
| C | input | 1.69 / 1.61 |
| D | input | 1.71 / 1.63 |
| CLK | input (clock) | 1.89 / 1.81 |
| Z | output | |
| VDD, VSS | supply (rails, abutting) | |

## Transistors (from the spec's schematic; L = 0.13 um unless stated)

| name | drain | gate | source | model | W um | L um |
|---|---|---|---|---|---|---|
| MPpre | X | CLK | VDD | sg13_lv_pmos | 0.3 | 0.13 |
| MPkeep | X | Z | VDD | sg13_lv_pmos | 0.15 | 0.63 |
| MNfoot | foot | CLK | VSS | sg13_lv_nmos | 0.4 | 0.13 |
| MNA | X | A | foot | sg13_lv_nmos | 0.6 | 0.13 |
| MNB | X | B | foot | sg13_lv_nmos | 0.6 | 0.13 |
| MNC | X | C | foot | sg13_lv_nmos | 0.6 | 0.13 |
| MND | X | D | foot | sg13_lv_nmos | 0.6 | 0.13 |
| MPinv0 | Z | X | VDD | sg13_lv_pmos | 0.7 | 0.13 |
| MNinv0 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |

## Figures and the kit neighbour (sg13g2_or4_2)

**typ** (mos_tt, 1.2 V, 25.0 C):
CLK->Z 359.2 ps, latest data->Z 339.6 ps, precharge 507.3 ps, energy per evaluating cycle 89.7 fJ (non-evaluating 2.1 fJ), leakage 0.06 / 0.11 nW (precharge / evaluate).
Kit sg13g2_or4_2 (9 sites) at the same slew and load: slowest arc 387.9 ps (A cell_fall), 99.2 fJ per input cycle, largest input 3.72 fF.

**slow** (mos_ss, 1.08 V, 125.0 C):
CLK->Z 547.4 ps, latest data->Z 517.5 ps, precharge 817.3 ps, energy per evaluating cycle 71.8 fJ (non-evaluating 1.6 fJ), leakage 0.32 / 0.68 nW (precharge / evaluate).
Kit sg13g2_or4_2 (9 sites) at the same slew and load: slowest arc 600.0 ps (A cell_fall), 79.9 fJ per input cycle, largest input 3.53 fF.


## Droop

Limit (every corner): X never below 85 % of VDD; Z never above 10 % of VDD while it should be low; X back within 2 % of VDD at the end of every evaluate phase.
Measured (charge sharing, worst pattern; hold, 12 ns of evaluate): typ: X min 1.200 V (0.0 %), hold X min 1.200 V, Z max 0.000 V; slow: X min 1.080 V (0.0 %), hold X min 1.080 V, Z max 0.002 V.
