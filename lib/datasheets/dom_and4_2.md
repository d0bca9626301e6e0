# dom_and4_2

Footed domino AND4. Z = A*B*C*D during evaluate (CLK high, '*' AND, '+' OR); Z = 0 in precharge. Drive 2: twice the bench load.

**Function:** Z = CLK & (A*B*C*D) (Z = 0 while CLK = 0, precharge; in evaluate Z rises once and holds until CLK falls).
**Size:** 10 sites of 0.48 um, 4.8 x 3.78 um, CoreSite rows of sg13g2_stdcell.
**Figures below:** Magic extraction, input slew 0.0966 ns (20-80 %), load 0.0468 pF on Z.

| layout | waveform (typ) |
|---|---|
| ![layout](dom_and4_2_layout.png) | ![waveform](dom_and4_2_wave.png) |

## Pins

| pin | direction | capacitance typ / slow fF |
|---|---|---|
| A | input | 2.08 / 1.94 |
| B | input | 1.93 / 1.79 |
| C | input | 2.03 / 1.90 |
| D | input | 2.03 / 1.91 |
| CLK | input (clock) | 2.58 / 2.42 |
| Z | output | |
| VDD, VSS | supply (rails, abutting) | |

## Transistors (from the spec's schematic; L = 0.13 um unless stated)

| name | drain | gate | source | model | W um | L um |
|---|---|---|---|---|---|---|
| MPpre | X | CLK | VDD | sg13_lv_pmos | 0.3 | 0.13 |
| MPkeep | X | Z | VDD | sg13_lv_pmos | 0.15 | 0.48 |
| MNfoot | foot | CLK | VSS | sg13_lv_nmos | 0.75 | 0.13 |
| MNA | X | A | n1 | sg13_lv_nmos | 0.75 | 0.13 |
| MNB | n1 | B | n2 | sg13_lv_nmos | 0.75 | 0.13 |
| MNC | n2 | C | n3 | sg13_lv_nmos | 0.75 | 0.13 |
| MND | n3 | D | foot | sg13_lv_nmos | 0.75 | 0.13 |
| MPinv0 | Z | X | VDD | sg13_lv_pmos | 0.9 | 0.13 |
| MNinv0 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |
| MPinv1 | Z | X | VDD | sg13_lv_pmos | 0.9 | 0.13 |
| MNinv1 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |

## Figures and the kit neighbour (sg13g2_and4_2)

**typ** (mos_tt, 1.2 V, 25.0 C):
CLK->Z 290.2 ps, latest data->Z 286.5 ps, precharge 396.8 ps, energy per evaluating cycle 96.7 fJ (non-evaluating 2.9 fJ), leakage 0.12 / 0.11 nW (precharge / evaluate).
Kit sg13g2_and4_2 (9 sites) at the same slew and load: slowest arc 315.9 ps (D cell_rise), 97.9 fJ per input cycle, largest input 3.59 fF.

**slow** (mos_ss, 1.08 V, 125.0 C):
CLK->Z 444.3 ps, latest data->Z 439.2 ps, precharge 614.3 ps, energy per evaluating cycle 77.2 fJ (non-evaluating 2.2 fJ), leakage 0.77 / 0.77 nW (precharge / evaluate).
Kit sg13g2_and4_2 (9 sites) at the same slew and load: slowest arc 496.7 ps (D cell_rise), 79.0 fJ per input cycle, largest input 3.35 fF.


## Droop

Limit (every corner): X never below 85 % of VDD; Z never above 10 % of VDD while it should be low; X back within 2 % of VDD at the end of every evaluate phase.
Measured (charge sharing, worst pattern; hold, 12 ns of evaluate): typ: X min 1.185 V (1.2 %), hold X min 1.200 V, Z max 0.001 V; slow: X min 1.065 V (1.4 %), hold X min 1.080 V, Z max 0.001 V.
