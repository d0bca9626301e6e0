# dom_mux2_1

Footed domino 2:1 multiplexer with a dual-rail select. Pins: A, B data; S selects A, SN (the complement of S, from the other rail) selects B; exactly one of S and SN rises in an evaluate phase. Z = A*S + B*SN during evaluate (CLK high); Z = 0 in precharge.

**Function:** Z = CLK & ((A*S)+(B*SN)) (Z = 0 while CLK = 0, precharge; in evaluate Z rises once and holds until CLK falls).
**Size:** 10 sites of 0.48 um, 4.8 x 3.78 um, CoreSite rows of sg13g2_stdcell.
**Figures below:** Magic extraction, input slew 0.0966 ns (20-80 %), load 0.0234 pF on Z.

| layout | waveform (typ) |
|---|---|
| ![layout](dom_mux2_1_layout.png) | ![waveform](dom_mux2_1_wave.png) |

## Pins

| pin | direction | capacitance typ / slow fF |
|---|---|---|
| A | input | 2.07 / 1.96 |
| B | input | 1.94 / 1.84 |
| S | input | 2.01 / 1.91 |
| SN | input | 1.84 / 1.74 |
| CLK | input (clock) | 2.65 / 2.51 |
| Z | output | |
| VDD, VSS | supply (rails, abutting) | |

## Transistors (from the spec's schematic; L = 0.13 um unless stated)

| name | drain | gate | source | model | W um | L um |
|---|---|---|---|---|---|---|
| MPpre | X | CLK | VDD | sg13_lv_pmos | 0.3 | 0.13 |
| MPkeep | X | Z | VDD | sg13_lv_pmos | 0.15 | 0.38 |
| MNfoot | foot | CLK | VSS | sg13_lv_nmos | 0.75 | 0.13 |
| MNA | X | A | n1 | sg13_lv_nmos | 0.7 | 0.13 |
| MNS | n1 | S | foot | sg13_lv_nmos | 0.7 | 0.13 |
| MNB | X | B | n2 | sg13_lv_nmos | 0.7 | 0.13 |
| MNSN | n2 | SN | foot | sg13_lv_nmos | 0.7 | 0.13 |
| MPinv0 | Z | X | VDD | sg13_lv_pmos | 0.7 | 0.13 |
| MNinv0 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |
| MPinv1 | Z | X | VDD | sg13_lv_pmos | 0.7 | 0.13 |
| MNinv1 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |

## Figures and the kit neighbour (sg13g2_mux2_1)

**typ** (mos_tt, 1.2 V, 25.0 C):
CLK->Z 203.3 ps, latest data->Z 197.3 ps, precharge 314.2 ps, energy per evaluating cycle 60.5 fJ (non-evaluating 3.0 fJ), leakage 0.10 / 0.10 nW (precharge / evaluate).
Kit sg13g2_mux2_1 (10 sites) at the same slew and load: slowest arc 220.0 ps (A1 cell_fall), 54.4 fJ per input cycle, largest input 6.98 fF.

**slow** (mos_ss, 1.08 V, 125.0 C):
CLK->Z 306.2 ps, latest data->Z 295.4 ps, precharge 489.6 ps, energy per evaluating cycle 48.1 fJ (non-evaluating 2.3 fJ), leakage 0.62 / 0.62 nW (precharge / evaluate).
Kit sg13g2_mux2_1 (10 sites) at the same slew and load: slowest arc 333.6 ps (A1 cell_fall), 44.2 fJ per input cycle, largest input 6.63 fF.


## Droop

Limit (every corner): X never below 85 % of VDD; Z never above 10 % of VDD while it should be low; X back within 2 % of VDD at the end of every evaluate phase.
Measured (charge sharing, worst pattern; hold, 12 ns of evaluate): typ: X min 1.187 V (1.1 %), hold X min 1.200 V, Z max 0.000 V; slow: X min 1.069 V (1.0 %), hold X min 1.080 V, Z max 0.000 V.
