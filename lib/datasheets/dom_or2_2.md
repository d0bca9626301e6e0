# dom_or2_2

Footed domino OR2. Z = A+B during evaluate (CLK high, '*' AND, '+' OR); Z = 0 in precharge. Drive 2: twice the bench load.

**Function:** Z = CLK & (A+B) (Z = 0 while CLK = 0, precharge; in evaluate Z rises once and holds until CLK falls).
**Size:** 9 sites of 0.48 um, 4.32 x 3.78 um, CoreSite rows of sg13g2_stdcell.
**Figures below:** Magic extraction, input slew 0.0966 ns (20-80 %), load 0.0468 pF on Z.

| layout | waveform (typ) |
|---|---|
| ![layout](dom_or2_2_layout.png) | ![waveform](dom_or2_2_wave.png) |

## Pins

| pin | direction | capacitance typ / slow fF |
|---|---|---|
| A | input | 1.82 / 1.75 |
| B | input | 1.81 / 1.74 |
| CLK | input (clock) | 2.53 / 2.41 |
| Z | output | |
| VDD, VSS | supply (rails, abutting) | |

## Transistors (from the spec's schematic; L = 0.13 um unless stated)

| name | drain | gate | source | model | W um | L um |
|---|---|---|---|---|---|---|
| MPpre | X | CLK | VDD | sg13_lv_pmos | 0.3 | 0.13 |
| MPkeep | X | Z | VDD | sg13_lv_pmos | 0.15 | 0.48 |
| MNfoot | foot | CLK | VSS | sg13_lv_nmos | 0.7 | 0.13 |
| MNA | X | A | foot | sg13_lv_nmos | 0.6 | 0.13 |
| MNB | X | B | foot | sg13_lv_nmos | 0.6 | 0.13 |
| MPinv0 | Z | X | VDD | sg13_lv_pmos | 0.65 | 0.13 |
| MNinv0 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |
| MPinv1 | Z | X | VDD | sg13_lv_pmos | 0.65 | 0.13 |
| MNinv1 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |

## Figures and the kit neighbour (sg13g2_or2_2)

**typ** (mos_tt, 1.2 V, 25.0 C):
CLK->Z 227.8 ps, latest data->Z 223.4 ps, precharge 345.1 ps, energy per evaluating cycle 91.1 fJ (non-evaluating 2.8 fJ), leakage 0.10 / 0.12 nW (precharge / evaluate).
Kit sg13g2_or2_2 (6 sites) at the same slew and load: slowest arc 239.1 ps (A cell_fall), 92.9 fJ per input cycle, largest input 3.56 fF.

**slow** (mos_ss, 1.08 V, 125.0 C):
CLK->Z 342.3 ps, latest data->Z 331.2 ps, precharge 548.6 ps, energy per evaluating cycle 73.1 fJ (non-evaluating 2.2 fJ), leakage 0.58 / 0.74 nW (precharge / evaluate).
Kit sg13g2_or2_2 (6 sites) at the same slew and load: slowest arc 362.3 ps (A cell_fall), 75.0 fJ per input cycle, largest input 3.41 fF.


## Droop

Limit (every corner): X never below 85 % of VDD; Z never above 10 % of VDD while it should be low; X back within 2 % of VDD at the end of every evaluate phase.
Measured (charge sharing, worst pattern; hold, 12 ns of evaluate): typ: X min 1.200 V (0.0 %), hold X min 1.200 V, Z max 0.000 V; slow: X min 1.080 V (0.0 %), hold X min 1.080 V, Z max 0.000 V.
