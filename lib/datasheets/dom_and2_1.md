# dom_and2_1

Footed domino 2-input AND. Z = A & B during evaluate (CLK high); Z = 0 in precharge.

**Function:** Z = CLK & (A*B) (Z = 0 while CLK = 0, precharge; in evaluate Z rises once and holds until CLK falls).
**Size:** 8 sites of 0.48 um, 3.84 x 3.78 um, CoreSite rows of sg13g2_stdcell.
**Figures below:** Magic extraction, input slew 0.0966 ns (20-80 %), load 0.0234 pF on Z.

| layout | waveform (typ) |
|---|---|
| ![layout](dom_and2_1_layout.png) | ![waveform](dom_and2_1_wave.png) |

## Pins

| pin | direction | capacitance typ / slow fF |
|---|---|---|
| A | input | 2.41 / 2.30 |
| B | input | 2.30 / 2.19 |
| CLK | input (clock) | 2.89 / 2.74 |
| Z | output | |
| VDD, VSS | supply (rails, abutting) | |

## Transistors (from the spec's schematic; L = 0.13 um unless stated)

| name | drain | gate | source | model | W um | L um |
|---|---|---|---|---|---|---|
| MPpre | X | CLK | VDD | sg13_lv_pmos | 0.3 | 0.13 |
| MPkeep | X | Z | VDD | sg13_lv_pmos | 0.15 | 0.33 |
| MNfoot | foot | CLK | VSS | sg13_lv_nmos | 0.85 | 0.13 |
| MNA | X | A | n1 | sg13_lv_nmos | 0.85 | 0.13 |
| MNB | n1 | B | foot | sg13_lv_nmos | 0.85 | 0.13 |
| MPinv0 | Z | X | VDD | sg13_lv_pmos | 0.8 | 0.13 |
| MNinv0 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |
| MPinv1 | Z | X | VDD | sg13_lv_pmos | 0.8 | 0.13 |
| MNinv1 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |

## Figures and the kit neighbour (sg13g2_and2_1)

**typ** (mos_tt, 1.2 V, 25.0 C):
CLK->Z 169.7 ps, latest data->Z 166.9 ps, precharge 293.7 ps, energy per evaluating cycle 59.5 fJ (non-evaluating 3.2 fJ), leakage 0.11 / 0.10 nW (precharge / evaluate).
Kit sg13g2_and2_1 (5 sites) at the same slew and load: slowest arc 175.3 ps (B cell_rise), 49.9 fJ per input cycle, largest input 3.70 fF.

**slow** (mos_ss, 1.08 V, 125.0 C):
CLK->Z 252.8 ps, latest data->Z 246.3 ps, precharge 459.3 ps, energy per evaluating cycle 47.4 fJ (non-evaluating 2.5 fJ), leakage 0.70 / 0.70 nW (precharge / evaluate).
Kit sg13g2_and2_1 (5 sites) at the same slew and load: slowest arc 261.9 ps (B cell_rise), 40.4 fJ per input cycle, largest input 3.54 fF.


## Droop

Limit (every corner): X never below 85 % of VDD; Z never above 10 % of VDD while it should be low; X back within 2 % of VDD at the end of every evaluate phase.
Measured (charge sharing, worst pattern; hold, 12 ns of evaluate): typ: X min 1.194 V (0.5 %), hold X min 1.200 V, Z max 0.000 V; slow: X min 1.075 V (0.4 %), hold X min 1.080 V, Z max 0.000 V.
