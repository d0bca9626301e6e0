# dom_and3_2

Footed domino AND3. Z = A*B*C during evaluate (CLK high, '*' AND, '+' OR); Z = 0 in precharge. Drive 2: twice the bench load.

**Function:** Z = CLK & (A*B*C) (Z = 0 while CLK = 0, precharge; in evaluate Z rises once and holds until CLK falls).
**Size:** 11 sites of 0.48 um, 5.28 x 3.78 um, CoreSite rows of sg13g2_stdcell.
**Figures below:** Magic extraction, input slew 0.0966 ns (20-80 %), load 0.0468 pF on Z.

| layout | waveform (typ) |
|---|---|
| ![layout](dom_and3_2_layout.png) | ![waveform](dom_and3_2_wave.png) |

## Pins

| pin | direction | capacitance typ / slow fF |
|---|---|---|
| A | input | 2.18 / 2.02 |
| B | input | 2.19 / 2.04 |
| C | input | 2.12 / 1.99 |
| CLK | input (clock) | 2.56 / 2.41 |
| Z | output | |
| VDD, VSS | supply (rails, abutting) | |

## Transistors (from the spec's schematic; L = 0.13 um unless stated)

| name | drain | gate | source | model | W um | L um |
|---|---|---|---|---|---|---|
| MPpre | X | CLK | VDD | sg13_lv_pmos | 0.3 | 0.13 |
| MPkeep | X | Z | VDD | sg13_lv_pmos | 0.15 | 0.53 |
| MNfoot | foot | CLK | VSS | sg13_lv_nmos | 0.75 | 0.13 |
| MNA | X | A | n1 | sg13_lv_nmos | 0.8 | 0.13 |
| MNB | n1 | B | n2 | sg13_lv_nmos | 0.8 | 0.13 |
| MNC | n2 | C | foot | sg13_lv_nmos | 0.8 | 0.13 |
| MPinv0 | Z | X | VDD | sg13_lv_pmos | 0.9 | 0.13 |
| MNinv0 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |
| MPinv1 | Z | X | VDD | sg13_lv_pmos | 0.9 | 0.13 |
| MNinv1 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |
| MPinv2 | Z | X | VDD | sg13_lv_pmos | 0.9 | 0.13 |
| MNinv2 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |

## Figures and the kit neighbour (sg13g2_and3_2)

**typ** (mos_tt, 1.2 V, 25.0 C):
CLK->Z 243.5 ps, latest data->Z 238.9 ps, precharge 381.5 ps, energy per evaluating cycle 101.9 fJ (non-evaluating 2.9 fJ), leakage 0.17 / 0.17 nW (precharge / evaluate).
Kit sg13g2_and3_2 (7 sites) at the same slew and load: slowest arc 252.6 ps (C cell_rise), 95.0 fJ per input cycle, largest input 3.76 fF.

**slow** (mos_ss, 1.08 V, 125.0 C):
CLK->Z 371.3 ps, latest data->Z 364.8 ps, precharge 587.7 ps, energy per evaluating cycle 81.4 fJ (non-evaluating 2.2 fJ), leakage 1.16 / 1.16 nW (precharge / evaluate).
Kit sg13g2_and3_2 (7 sites) at the same slew and load: slowest arc 391.3 ps (C cell_rise), 76.6 fJ per input cycle, largest input 3.55 fF.


## Droop

Limit (every corner): X never below 85 % of VDD; Z never above 10 % of VDD while it should be low; X back within 2 % of VDD at the end of every evaluate phase.
Measured (charge sharing, worst pattern; hold, 12 ns of evaluate): typ: X min 1.194 V (0.5 %), hold X min 1.200 V, Z max 0.000 V; slow: X min 1.073 V (0.6 %), hold X min 1.080 V, Z max 0.001 V.
