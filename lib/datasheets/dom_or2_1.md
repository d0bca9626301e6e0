# dom_or2_1

Footed domino OR2. Z = A+B during evaluate (CLK high, '*' AND, '+' OR); Z = 0 in precharge.

**Function:** Z = CLK & (A+B) (Z = 0 while CLK = 0, precharge; in evaluate Z rises once and holds until CLK falls).
**Size:** 8 sites of 0.48 um, 3.84 x 3.78 um, CoreSite rows of sg13g2_stdcell.
**Figures below:** Magic extraction, input slew 0.0966 ns (20-80 %), load 0.0234 pF on Z.

| layout | waveform (typ) |
|---|---|
| ![layout](dom_or2_1_layout.png) | ![waveform](dom_or2_1_wave.png) |

## Pins

| pin | direction | capacitance typ / slow fF |
|---|---|---|
| A | input | 1.82 / 1.75 |
| B | input | 1.78 / 1.70 |
| CLK | input (clock) | 2.26 / 2.15 |
| Z | output | |
| VDD, VSS | supply (rails, abutting) | |

## Transistors (from the spec's schematic; L = 0.13 um unless stated)

| name | drain | gate | source | model | W um | L um |
|---|---|---|---|---|---|---|
| MPpre | X | CLK | VDD | sg13_lv_pmos | 0.3 | 0.13 |
| MPkeep | X | Z | VDD | sg13_lv_pmos | 0.15 | 0.43 |
| MNfoot | foot | CLK | VSS | sg13_lv_nmos | 0.55 | 0.13 |
| MNA | X | A | foot | sg13_lv_nmos | 0.6 | 0.13 |
| MNB | X | B | foot | sg13_lv_nmos | 0.6 | 0.13 |
| MPinv0 | Z | X | VDD | sg13_lv_pmos | 1.05 | 0.13 |
| MNinv0 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |

## Figures and the kit neighbour (sg13g2_or2_1)

**typ** (mos_tt, 1.2 V, 25.0 C):
CLK->Z 185.2 ps, latest data->Z 176.6 ps, precharge 329.0 ps, energy per evaluating cycle 53.7 fJ (non-evaluating 2.5 fJ), leakage 0.07 / 0.09 nW (precharge / evaluate).
Kit sg13g2_or2_1 (5 sites) at the same slew and load: slowest arc 196.0 ps (A cell_fall), 50.2 fJ per input cycle, largest input 3.44 fF.

**slow** (mos_ss, 1.08 V, 125.0 C):
CLK->Z 274.4 ps, latest data->Z 258.6 ps, precharge 525.7 ps, energy per evaluating cycle 42.9 fJ (non-evaluating 1.9 fJ), leakage 0.47 / 0.63 nW (precharge / evaluate).
Kit sg13g2_or2_1 (5 sites) at the same slew and load: slowest arc 296.9 ps (A cell_fall), 40.6 fJ per input cycle, largest input 3.30 fF.


## Droop

Limit (every corner): X never below 85 % of VDD; Z never above 10 % of VDD while it should be low; X back within 2 % of VDD at the end of every evaluate phase.
Measured (charge sharing, worst pattern; hold, 12 ns of evaluate): typ: X min 1.200 V (0.0 %), hold X min 1.200 V, Z max 0.000 V; slow: X min 1.080 V (0.0 %), hold X min 1.080 V, Z max 0.000 V.
