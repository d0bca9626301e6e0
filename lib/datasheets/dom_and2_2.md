# dom_and2_2

Footed domino 2-input AND. Z = A & B during evaluate (CLK high); Z = 0 in precharge. Drive 2: twice the bench load.

**Function:** Z = CLK & (A*B) (Z = 0 while CLK = 0, precharge; in evaluate Z rises once and holds until CLK falls).
**Size:** 10 sites of 0.48 um, 4.8 x 3.78 um, CoreSite rows of sg13g2_stdcell.
**Figures below:** Magic extraction, input slew 0.0966 ns (20-80 %), load 0.0468 pF on Z.

| layout | waveform (typ) |
|---|---|
| ![layout](dom_and2_2_layout.png) | ![waveform](dom_and2_2_wave.png) |

## Pins

| pin | direction | capacitance typ / slow fF |
|---|---|---|
| A | input | 2.41 / 2.27 |
| B | input | 2.17 / 2.04 |
| CLK | input (clock) | 2.77 / 2.61 |
| Z | output | |
| VDD, VSS | supply (rails, abutting) | |

## Transistors (from the spec's schematic; L = 0.13 um unless stated)

| name | drain | gate | source | model | W um | L um |
|---|---|---|---|---|---|---|
| MPpre | X | CLK | VDD | sg13_lv_pmos | 0.3 | 0.13 |
| MPkeep | X | Z | VDD | sg13_lv_pmos | 0.15 | 0.63 |
| MNfoot | foot | CLK | VSS | sg13_lv_nmos | 0.85 | 0.13 |
| MNA | X | A | n1 | sg13_lv_nmos | 0.85 | 0.13 |
| MNB | n1 | B | foot | sg13_lv_nmos | 0.85 | 0.13 |
| MPinv0 | Z | X | VDD | sg13_lv_pmos | 0.95 | 0.13 |
| MNinv0 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |
| MPinv1 | Z | X | VDD | sg13_lv_pmos | 0.95 | 0.13 |
| MNinv1 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |
| MPinv2 | Z | X | VDD | sg13_lv_pmos | 0.95 | 0.13 |
| MNinv2 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |

## Figures and the kit neighbour (sg13g2_and2_2)

**typ** (mos_tt, 1.2 V, 25.0 C):
CLK->Z 195.7 ps, latest data->Z 193.0 ps, precharge 373.9 ps, energy per evaluating cycle 101.8 fJ (non-evaluating 3.1 fJ), leakage 0.18 / 0.17 nW (precharge / evaluate).
Kit sg13g2_and2_2 (6 sites) at the same slew and load: slowest arc 201.1 ps (B cell_rise), 92.9 fJ per input cycle, largest input 3.70 fF.

**slow** (mos_ss, 1.08 V, 125.0 C):
CLK->Z 294.6 ps, latest data->Z 289.0 ps, precharge 580.1 ps, energy per evaluating cycle 81.4 fJ (non-evaluating 2.4 fJ), leakage 1.23 / 1.23 nW (precharge / evaluate).
Kit sg13g2_and2_2 (6 sites) at the same slew and load: slowest arc 303.2 ps (B cell_rise), 75.0 fJ per input cycle, largest input 3.52 fF.


## Droop

Limit (every corner): X never below 85 % of VDD; Z never above 10 % of VDD while it should be low; X back within 2 % of VDD at the end of every evaluate phase.
Measured (charge sharing, worst pattern; hold, 12 ns of evaluate): typ: X min 1.198 V (0.2 %), hold X min 1.200 V, Z max 0.000 V; slow: X min 1.078 V (0.2 %), hold X min 1.080 V, Z max 0.000 V.
