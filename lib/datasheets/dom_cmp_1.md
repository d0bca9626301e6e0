# dom_cmp_1

Footed domino comparator bit for the linear (ripple) comparator of the equaliser thesis ("Digitaler elektronischer Entzerrer für die optische Datenübertragung mit bis zu 43 Gbit/s"), section 4.2.6.1 "Linearer Komparator", Tabelle 4.10 and Gl. 4.17. Pins: A = bit i of the first path metric (S0,i), BN = the complement of bit i of the second (S1,i, dual rail: a domino input must rise only, so the complement comes from the other rail, e.g. the Q_N of the launching flip-flop), C = the comparison carry from bit i-1 (C_in,i). Z = C_out,i = A*BN + C*(A + BN) during evaluate (CLK high): 1 when S0 > S1 on bits i..0, or equal there with C = 1; Z = 0 in precharge. The carry C arrives last in a ripple, so its transistors sit next to X.

**Function:** Z = CLK & ((C*A)+(C*BN)+(A*BN)) (Z = 0 while CLK = 0, precharge; in evaluate Z rises once and holds until CLK falls).
**Size:** 12 sites of 0.48 um, 5.76 x 3.78 um, CoreSite rows of sg13g2_stdcell.
**Figures below:** Magic extraction, input slew 0.0966 ns (20-80 %), load 0.0234 pF on Z.

| layout | waveform (typ) |
|---|---|
| ![layout](dom_cmp_1_layout.png) | ![waveform](dom_cmp_1_wave.png) |

## Pins

| pin | direction | capacitance typ / slow fF |
|---|---|---|
| A | input | 4.73 / 4.45 |
| BN | input | 3.52 / 3.30 |
| C | input | 4.15 / 3.89 |
| CLK | input (clock) | 3.21 / 3.04 |
| Z | output | |
| VDD, VSS | supply (rails, abutting) | |

## Transistors (from the spec's schematic; L = 0.13 um unless stated)

| name | drain | gate | source | model | W um | L um |
|---|---|---|---|---|---|---|
| MPpre | X | CLK | VDD | sg13_lv_pmos | 0.64 | 0.13 |
| MPkeep | X | Z | VDD | sg13_lv_pmos | 0.15 | 0.26 |
| MNfoot | foot | CLK | VSS | sg13_lv_nmos | 0.74 | 0.13 |
| MNC | X | C | n1 | sg13_lv_nmos | 0.74 | 0.13 |
| MNA | n1 | A | foot | sg13_lv_nmos | 0.74 | 0.13 |
| MNC1 | X | C | n2 | sg13_lv_nmos | 0.74 | 0.13 |
| MNBN | n2 | BN | foot | sg13_lv_nmos | 0.74 | 0.13 |
| MNA1 | X | A | n3 | sg13_lv_nmos | 0.74 | 0.13 |
| MNBN1 | n3 | BN | foot | sg13_lv_nmos | 0.74 | 0.13 |
| MPinv0 | Z | X | VDD | sg13_lv_pmos | 0.56 | 0.13 |
| MNinv0 | Z | X | VSS | sg13_lv_nmos | 0.42 | 0.13 |
| MPinv1 | Z | X | VDD | sg13_lv_pmos | 0.56 | 0.13 |
| MNinv1 | Z | X | VSS | sg13_lv_nmos | 0.42 | 0.13 |

## Figures and the kit neighbour (sg13g2_a21o_1)

**typ** (mos_tt, 1.2 V, 25.0 C):
CLK->Z 251.0 ps, latest data->Z 245.2 ps, precharge 221.6 ps, energy per evaluating cycle 66.7 fJ (non-evaluating 3.6 fJ), leakage 0.10 / 0.09 nW (precharge / evaluate).
Kit sg13g2_a21o_1 (7 sites) at the same slew and load: slowest arc 203.6 ps (A2 cell_fall), 53.7 fJ per input cycle, largest input 4.01 fF.

**slow** (mos_ss, 1.08 V, 125.0 C):
CLK->Z 382.9 ps, latest data->Z 372.5 ps, precharge 337.8 ps, energy per evaluating cycle 52.9 fJ (non-evaluating 2.7 fJ), leakage 0.50 / 0.50 nW (precharge / evaluate).
Kit sg13g2_a21o_1 (7 sites) at the same slew and load: slowest arc 307.1 ps (A2 cell_fall), 43.4 fJ per input cycle, largest input 3.84 fF.


## Droop

Limit (every corner): X never below 85 % of VDD; Z never above 10 % of VDD while it should be low; X back within 2 % of VDD at the end of every evaluate phase.
Measured (charge sharing, worst pattern; hold, 12 ns of evaluate): typ: X min 1.189 V (0.9 %), hold X min 1.200 V, Z max 0.000 V; slow: X min 1.071 V (0.8 %), hold X min 1.080 V, Z max 0.000 V.
