# dom_and3_1

Footed domino AND3. Z = A*B*C during evaluate (CLK high, '*' AND, '+' OR); Z = 0 in precharge.

**Function:** Z = CLK & (A*B*C) (Z = 0 while CLK = 0, precharge; in evaluate Z rises once and holds until CLK falls).
**Size:** 10 sites of 0.48 um, 4.8 x 3.78 um, CoreSite rows of sg13g2_stdcell.
**Figures below:** Magic extraction, input slew 0.0966 ns (20-80 %), load 0.0234 pF on Z.

| layout | waveform (typ) |
|---|---|
| ![layout](dom_and3_1_layout.png) | ![waveform](dom_and3_1_wave.png) |

## Pins

| pin | direction | capacitance typ / slow fF |
|---|---|---|
| A | input | 2.30 / 2.15 |
| B | input | 2.29 / 2.15 |
| C | input | 2.27 / 2.14 |
| CLK | input (clock) | 2.63 / 2.47 |
| Z | output | |
| VDD, VSS | supply (rails, abutting) | |

## Transistors (from the spec's schematic; L = 0.13 um unless stated)

| name | drain | gate | source | model | W um | L um |
|---|---|---|---|---|---|---|
| MPpre | X | CLK | VDD | sg13_lv_pmos | 0.3 | 0.13 |
| MPkeep | X | Z | VDD | sg13_lv_pmos | 0.15 | 0.43 |
| MNfoot | foot | CLK | VSS | sg13_lv_nmos | 0.75 | 0.13 |
| MNA | X | A | n1 | sg13_lv_nmos | 0.85 | 0.13 |
| MNB | n1 | B | n2 | sg13_lv_nmos | 0.85 | 0.13 |
| MNC | n2 | C | foot | sg13_lv_nmos | 0.85 | 0.13 |
| MPinv0 | Z | X | VDD | sg13_lv_pmos | 0.85 | 0.13 |
| MNinv0 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |
| MPinv1 | Z | X | VDD | sg13_lv_pmos | 0.85 | 0.13 |
| MNinv1 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |

## Figures and the kit neighbour (sg13g2_and3_1)

**typ** (mos_tt, 1.2 V, 25.0 C):
CLK->Z 201.8 ps, latest data->Z 196.5 ps, precharge 315.7 ps, energy per evaluating cycle 61.1 fJ (non-evaluating 2.9 fJ), leakage 0.11 / 0.11 nW (precharge / evaluate).
Kit sg13g2_and3_1 (7 sites) at the same slew and load: slowest arc 219.9 ps (C cell_rise), 52.9 fJ per input cycle, largest input 3.77 fF.

**slow** (mos_ss, 1.08 V, 125.0 C):
CLK->Z 304.2 ps, latest data->Z 296.6 ps, precharge 488.9 ps, energy per evaluating cycle 48.6 fJ (non-evaluating 2.3 fJ), leakage 0.74 / 0.74 nW (precharge / evaluate).
Kit sg13g2_and3_1 (7 sites) at the same slew and load: slowest arc 339.0 ps (C cell_rise), 42.8 fJ per input cycle, largest input 3.59 fF.


## Droop

Limit (every corner): X never below 85 % of VDD; Z never above 10 % of VDD while it should be low; X back within 2 % of VDD at the end of every evaluate phase.
Measured (charge sharing, worst pattern; hold, 12 ns of evaluate): typ: X min 1.188 V (1.0 %), hold X min 1.200 V, Z max 0.000 V; slow: X min 1.069 V (1.0 %), hold X min 1.080 V, Z max 0.001 V.
