# dom_mux2_1

Footed domino 2:1 multiplexer with a dual-rail select. Pins: A, B data; S selects A, SN (the complement of S, from the other rail) selects B; exactly one of S and SN rises in an evaluate phase. Z = A*S + B*SN during evaluate (CLK high); Z = 0 in precharge.

**Function:** Z = CLK & ((A*S)+(B*SN)) (Z = 0 while CLK = 0, precharge; in evaluate Z rises once and holds until CLK falls).
**Size:** 12 sites of 0.48 um, 5.76 x 3.78 um, CoreSite rows of sg13g2_stdcell.
**Figures below:** Magic extraction, input slew 0.0966 ns (20-80 %), load 0.0234 pF on Z.

| layout | waveform (typ) |
|---|---|
| ![layout](dom_mux2_1_layout.png) | ![waveform](dom_mux2_1_wave.png) |

## Pins

| pin | direction | capacitance typ / slow fF |
|---|---|---|
| A | input | 1.82 / 1.73 |
| B | input | 1.71 / 1.63 |
| S | input | 1.73 / 1.65 |
| SN | input | 1.63 / 1.55 |
| CLK | input (clock) | 5.31 / 4.99 |
| Z | output | |
| VDD, VSS | supply (rails, abutting) | |

## Transistors (from the spec's schematic; L = 0.13 um unless stated)

| name | drain | gate | source | model | W um | L um |
|---|---|---|---|---|---|---|
| MPpre | X | CLK | VDD | sg13_lv_pmos | 0.3 | 0.13 |
| MPkeep | X | Z | VDD | sg13_lv_pmos | 0.15 | 0.28 |
| MNfoot | foot | CLK | VSS | sg13_lv_nmos | 0.65 | 0.13 |
| MNfoot1 | foot | CLK | VSS | sg13_lv_nmos | 0.65 | 0.13 |
| MNfoot2 | foot | CLK | VSS | sg13_lv_nmos | 0.65 | 0.13 |
| MNA | X | A | n1 | sg13_lv_nmos | 0.6 | 0.13 |
| MNS | n1 | S | foot | sg13_lv_nmos | 0.6 | 0.13 |
| MNB | X | B | n2 | sg13_lv_nmos | 0.6 | 0.13 |
| MNSN | n2 | SN | foot | sg13_lv_nmos | 0.6 | 0.13 |
| MPinv0 | Z | X | VDD | sg13_lv_pmos | 0.6 | 0.13 |
| MNinv0 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |
| MPinv1 | Z | X | VDD | sg13_lv_pmos | 0.6 | 0.13 |
| MNinv1 | Z | X | VSS | sg13_lv_nmos | 0.3 | 0.13 |

## Figures and the kit neighbour (sg13g2_mux2_1)

**typ** (mos_tt, 1.2 V, 25.0 C):
CLK->Z 194.3 ps, latest data->Z 200.8 ps, precharge 313.4 ps, energy per evaluating cycle 64.3 fJ (non-evaluating 6.0 fJ), leakage 0.09 / 0.09 nW (precharge / evaluate).
Kit sg13g2_mux2_1 (10 sites) at the same slew and load: slowest arc 220.0 ps (A1 cell_fall), 54.4 fJ per input cycle, largest input 6.98 fF.

**slow** (mos_ss, 1.08 V, 125.0 C):
CLK->Z 299.3 ps, latest data->Z 300.5 ps, precharge 485.8 ps, energy per evaluating cycle 51.0 fJ (non-evaluating 4.6 fJ), leakage 0.54 / 0.54 nW (precharge / evaluate).
Kit sg13g2_mux2_1 (10 sites) at the same slew and load: slowest arc 333.6 ps (A1 cell_fall), 44.2 fJ per input cycle, largest input 6.63 fF.


## Droop

Limit (every corner): X never below 85 % of VDD; Z never above 10 % of VDD while it should be low; X back within 2 % of VDD at the end of every evaluate phase.
Measured (charge sharing, worst pattern; hold, 12 ns of evaluate): typ: X min 1.185 V (1.3 %), hold X min 1.200 V, Z max 0.000 V; slow: X min 1.068 V (1.1 %), hold X min 1.080 V, Z max 0.000 V.
