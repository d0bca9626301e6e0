# dom_ao22_2

Footed domino AO22. Z = (A*B)+(C*D) during evaluate (CLK high, '*' AND, '+' OR); Z = 0 in precharge. Drive 2: twice the bench load.

**Function:** Z = CLK & ((A*B)+(C*D)) (Z = 0 while CLK = 0, precharge; in evaluate Z rises once and holds until CLK falls).
**Size:** 9 sites of 0.48 um, 4.32 x 3.78 um, CoreSite rows of sg13g2_stdcell.
**Figures below:** Magic extraction, input slew 0.0966 ns (20-80 %), load 0.0468 pF on Z.

| layout | waveform (typ) |
|---|---|
| ![layout](dom_ao22_2_layout.png) | ![waveform](dom_ao22_2_wave.png) |

## Pins

| pin | direction | capacitance typ / slow fF |
|---|---|---|
| A | input | 1.81 / 1.72 |
| B | input | 1.79 / 1.70 |
| C | input | 1.70 / 1.61 |
| D | input | 1.61 / 1.52 |
| CLK | input (clock) | 1.98 / 1.89 |
| Z | output | |
| VDD, VSS | supply (rails, abutting) | |

## Transistors (from the spec's schematic; L = 0.13 um unless stated)

| name | drain | gate | source | model | W um | L um |
|---|---|---|---|---|---|---|
| MPpre | X | CLK | VDD | sg13_lv_pmos | 0.3 | 0.13 |
| MPkeep | X | Z | VDD | sg13_lv_pmos | 0.15 | 0.38 |
| MNfoot | foot | CLK | VSS | sg13_lv_nmos | 0.4 | 0.13 |
| MNA | X | A | n1 | sg13_lv_nmos | 0.6 | 0.13 |
| MNB | n1 | B | foot | sg13_lv_nmos | 0.6 | 0.13 |
| MNC | X | C | n2 | sg13_lv_nmos | 0.6 | 0.13 |
| MND | n2 | D | foot | sg13_lv_nmos | 0.6 | 0.13 |
| MPinv0 | Z | X | VDD | sg13_lv_pmos | 0.85 | 0.13 |
| MNinv0 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |

## Figures and the kit neighbour (sg13g2_a22oi_1)

**typ** (mos_tt, 1.2 V, 25.0 C):
CLK->Z 355.8 ps, latest data->Z 342.1 ps, precharge 484.1 ps, energy per evaluating cycle 89.5 fJ (non-evaluating 2.2 fJ), leakage 0.06 / 0.06 nW (precharge / evaluate).
Kit sg13g2_a22oi_1 (6 sites) at the same slew and load: slowest arc 289.3 ps (A2 cell_rise), 80.4 fJ per input cycle, largest input 4.88 fF.

**slow** (mos_ss, 1.08 V, 125.0 C):
CLK->Z 542.3 ps, latest data->Z 523.3 ps, precharge 773.6 ps, energy per evaluating cycle 71.5 fJ (non-evaluating 1.7 fJ), leakage 0.38 / 0.38 nW (precharge / evaluate).
Kit sg13g2_a22oi_1 (6 sites) at the same slew and load: slowest arc 436.9 ps (A2 cell_rise), 65.1 fJ per input cycle, largest input 4.37 fF.


## Droop

Limit (every corner): X never below 85 % of VDD; Z never above 10 % of VDD while it should be low; X back within 2 % of VDD at the end of every evaluate phase.
Measured (charge sharing, worst pattern; hold, 12 ns of evaluate): typ: X min 1.181 V (1.6 %), hold X min 1.200 V, Z max 0.000 V; slow: X min 1.065 V (1.3 %), hold X min 1.080 V, Z max 0.002 V.
