# dom_ao22_1

Footed domino AO22. Z = (A*B)+(C*D) during evaluate (CLK high, '*' AND, '+' OR); Z = 0 in precharge.

**Function:** Z = CLK & ((A*B)+(C*D)) (Z = 0 while CLK = 0, precharge; in evaluate Z rises once and holds until CLK falls).
**Size:** 9 sites of 0.48 um, 4.32 x 3.78 um, CoreSite rows of sg13g2_stdcell.
**Figures below:** Magic extraction, input slew 0.0966 ns (20-80 %), load 0.0234 pF on Z.

| layout | waveform (typ) |
|---|---|
| ![layout](dom_ao22_1_layout.png) | ![waveform](dom_ao22_1_wave.png) |

## Pins

| pin | direction | capacitance typ / slow fF |
|---|---|---|
| A | input | 1.83 / 1.74 |
| B | input | 1.81 / 1.73 |
| C | input | 1.71 / 1.63 |
| D | input | 1.63 / 1.54 |
| CLK | input (clock) | 2.47 / 2.35 |
| Z | output | |
| VDD, VSS | supply (rails, abutting) | |

## Transistors (from the spec's schematic; L = 0.13 um unless stated)

| name | drain | gate | source | model | W um | L um |
|---|---|---|---|---|---|---|
| MPpre | X | CLK | VDD | sg13_lv_pmos | 0.3 | 0.13 |
| MPkeep | X | Z | VDD | sg13_lv_pmos | 0.15 | 0.38 |
| MNfoot | foot | CLK | VSS | sg13_lv_nmos | 0.65 | 0.13 |
| MNA | X | A | n1 | sg13_lv_nmos | 0.6 | 0.13 |
| MNB | n1 | B | foot | sg13_lv_nmos | 0.6 | 0.13 |
| MNC | X | C | n2 | sg13_lv_nmos | 0.6 | 0.13 |
| MND | n2 | D | foot | sg13_lv_nmos | 0.6 | 0.13 |
| MPinv0 | Z | X | VDD | sg13_lv_pmos | 1.05 | 0.13 |
| MNinv0 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |

## Figures and the kit neighbour (sg13g2_a22oi_1)

**typ** (mos_tt, 1.2 V, 25.0 C):
CLK->Z 220.0 ps, latest data->Z 213.6 ps, precharge 362.9 ps, energy per evaluating cycle 56.6 fJ (non-evaluating 2.8 fJ), leakage 0.07 / 0.07 nW (precharge / evaluate).
Kit sg13g2_a22oi_1 (6 sites) at the same slew and load: slowest arc 185.2 ps (A2 cell_rise), 46.6 fJ per input cycle, largest input 5.22 fF.

**slow** (mos_ss, 1.08 V, 125.0 C):
CLK->Z 332.3 ps, latest data->Z 320.8 ps, precharge 570.5 ps, energy per evaluating cycle 45.0 fJ (non-evaluating 2.1 fJ), leakage 0.47 / 0.47 nW (precharge / evaluate).
Kit sg13g2_a22oi_1 (6 sites) at the same slew and load: slowest arc 273.1 ps (A2 cell_rise), 37.8 fJ per input cycle, largest input 4.72 fF.


## Droop

Limit (every corner): X never below 85 % of VDD; Z never above 10 % of VDD while it should be low; X back within 2 % of VDD at the end of every evaluate phase.
Measured (charge sharing, worst pattern; hold, 12 ns of evaluate): typ: X min 1.183 V (1.4 %), hold X min 1.200 V, Z max 0.000 V; slow: X min 1.067 V (1.2 %), hold X min 1.080 V, Z max 0.001 V.
