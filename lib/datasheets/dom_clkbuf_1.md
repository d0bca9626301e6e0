# dom_clkbuf_1

Precharge clock buffer: a static non-inverting buffer (Z = A) that drives the CLK pins of a group of domino cells. Stated load: the CLK pins of 8 domino cells of this library (the largest measured CLK pin capacitance, times 8) plus 10 fF of wire. Target: a Z transition (20-80 %) no slower than the 0.0966 ns input slew every domino bench assumes, at typ and slow. No dynamic node: its DC test is the switching threshold (within 15 % of VDD/2) and full output levels (within 1 % of the rails).

**Function:** Z = A.
**Size:** 8 sites of 0.48 um, 3.84 x 3.78 um, CoreSite rows of sg13g2_stdcell.
**Figures below:** Magic extraction, input slew 0.0966 ns (20-80 %), load 0.040613 pF on Z.

| layout | waveform (typ) |
|---|---|
| ![layout](dom_clkbuf_1_layout.png) | ![waveform](dom_clkbuf_1_wave.png) |

## Pins

| pin | direction | capacitance typ / slow fF |
|---|---|---|
| A | input | 4.08 / 3.89 |
| Z | output | |
| VDD, VSS | supply (rails, abutting) | |

## Transistors (from the spec's schematic; L = 0.13 um unless stated)

| name | drain | gate | source | model | W um | L um |
|---|---|---|---|---|---|---|
| MPbuf | Y | A | VDD | sg13_lv_pmos | 1.1 | 0.13 |
| MNbuf | Y | A | VSS | sg13_lv_nmos | 0.7 | 0.13 |
| MPinv0 | Z | Y | VDD | sg13_lv_pmos | 1.0 | 0.13 |
| MNinv0 | Z | Y | VSS | sg13_lv_nmos | 0.6 | 0.13 |
| MPinv1 | Z | Y | VDD | sg13_lv_pmos | 1.0 | 0.13 |
| MNinv1 | Z | Y | VSS | sg13_lv_nmos | 0.6 | 0.13 |
| MPinv2 | Z | Y | VDD | sg13_lv_pmos | 1.0 | 0.13 |
| MNinv2 | Z | Y | VSS | sg13_lv_nmos | 0.6 | 0.13 |
| MPinv3 | Z | Y | VDD | sg13_lv_pmos | 1.0 | 0.13 |
| MNinv3 | Z | Y | VSS | sg13_lv_nmos | 0.6 | 0.13 |

## Figures and the kit neighbour (sg13g2_buf_2)

**typ** (mos_tt, 1.2 V, 25.0 C):
A->Z 142.6 / 155.1 ps (rise / fall), Z transition 60.2 / 58.6 ps, energy per cycle 94.6 fJ, switching threshold 0.707 V, Z low / high 0.0000 / 1.2000 V.
Kit sg13g2_buf_2 (5 sites) at the same slew and load: slowest arc 157.7 ps (A cell_fall), 83.4 fJ per input cycle, largest input 3.99 fF.

**slow** (mos_ss, 1.08 V, 125.0 C):
A->Z 203.4 / 222.3 ps (rise / fall), Z transition 93.2 / 94.3 ps, energy per cycle 76.2 fJ, switching threshold 0.676 V, Z low / high 0.0000 / 1.0800 V.
Kit sg13g2_buf_2 (5 sites) at the same slew and load: slowest arc 228.7 ps (A cell_fall), 67.5 fJ per input cycle, largest input 3.81 fF.


## DC test

Switching threshold within 15 % of VDD of VDD/2 and output levels within 1 % of the rails, at typ and slow (figures above).
