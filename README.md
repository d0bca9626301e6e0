# retune-domino

Footed domino cells for IHP SG13G2, drawn by our own KLayout Ruby macro, checked with the kit's own DRC and
LVS decks, in 3.78 um rows that abut `sg13g2_stdcell`. They are for the add-compare-select path of a Viterbi
equaliser. This first release covers the cell generator (build order step 1 of the statement of work).

## Set-up: two commands

    make          # builds the library from source: venv + packages, every cell drawn, kit DRC + LVS, abutment array
    make test     # runs the tests (pytest); CI calls exactly this through .ci/run

Both commands create `.venv` from `requirements.txt` (klayout, numpy, scipy, pytest, jinja2, pyyaml from PyPI)
the first time. They need the tools this machine kind already has: `klayout` (0.30.8, for the Ruby macro),
the kit in `$PDK_ROOT/ihp-sg13g2` and `$PYTHON_EXE` (the interpreter that runs the kit's `run_drc.py` and
`run_lvs.py`). The Makefile exports `PDK=ihp-sg13g2` (the shell's default is `sky130A`).
Everything is written under `build/`, which git ignores (GDS, DRC and LVS databases, logs).

## Stages

| target | what it does | output |
|---|---|---|
| `make cells` | `python -m domino.cli build`: for every `cells/dom_*.yaml`, run `macros/domino.rb`, write the schematic CDL from the spec, run kit DRC and LVS. One progress line per cell and stage. | `build/<cell>/<cell>.gds`, `.cdl`, `drc/`, `lvs/`, `build/build_summary.json` |
| `make array` | every cell between `sg13g2_inv_1` and `sg13g2_fill_1`, next to its own mirror image and to the other cells, in two rows sharing the VDD rail (second row flipped); kit DRC (deep mode) | `build/array/dom_abut_array.gds`, `build/array/drc/` |
| `make test` | pytest (see "Tests") | |

`python -m domino.cli build dom_and2_1` builds one cell; `--no-check` draws only.

## How the code is laid out

    macros/domino.rb   KLayout Ruby: parses the network, orders it into diffusion strips, places, draws
    domino/kit.py      kit paths, layer names (from the kit's sg13g2.lyp), rules (the DRC deck's own
                       sg13g2_tech_default.json), and the ROW FACTS MEASURED from sg13g2_stdcell.lef/.gds
    domino/spec.py     cell specs (cells/<name>.yaml): function as a series/parallel network, sizes
    domino/netlist.py  schematic CDL (M lines) and ngspice X-line netlists, written from the spec's logic
    domino/layout.py   runs the macro (passes it the measured row facts), returns the GDS
    domino/verify.py   kit run_drc.py (--no_density, extra rules on) and run_lvs.py (deep); verdicts read
                       from the lyrdb (items per category) and the lvsdb (every circuit/device/net/pin pair)
    domino/rowcheck.py checks a generated cell against the row facts; checks pin access from Metal2 tracks
    domino/array.py    the abutment array
    domino/faults.py   planted faults made by code on fresh copies (footer removed, spacing cut)
    domino/render.py   PNG of a layout with the kit's colours
    domino/build.py, cli.py   the build stage with progress lines

## Row facts (measured, not typed in)

`domino.kit.row_facts()` measures on sg13g2_inv_1, nand2_1, and2_1, a21o_1, nor2_1, or4_1 and mux2_1 and
refuses to answer if they disagree. The site comes from the `SITE` block of `sg13g2_stdcell.lef`; the rails
from the LEF power/ground pins' full-width rectangles; pin and label layers from which `Metal1.*` layers carry
the pin shapes and all the pin names; NWell, pSD, ptap/ntap and tie contacts from the GDS. What it measures today:
site `CoreSite` 0.48 x 3.78, boundary `prBoundary.boundary` (189/4), rails Metal1 y -0.22..0.22 (VSS) and
3.56..4.00 (VDD), pins on `Metal1.pin`, labels on `Metal1.text`, NWell y 1.75..4.17 with 0.24 overhang, pSD
y 1.76..3.60 with 0.07 overhang, ptap Activ y -0.15..0.15 under pSD -0.18..0.18, ntap Activ y 3.63..3.93 (no
pSD), tie contacts 0.16 at x = 0.16 + 0.48k. One kit cell disagrees: `sg13g2_buf_1` has a 0.065 pSD overhang
instead of 0.07; it is left out of the reference set and a test uses it to show the agreement check can fail.
Metal2 tracks (pitch 0.48, offset 0) and the Metal1 size of the default Via1 (0.29 x 0.21) come from
`sg13g2_tech.lef`.

## The cell template (what `domino.rb` draws)

    PMOS:  Z|X|VDD|X|Z ... VDD [keeper, gate Z] X [precharge, CLK] VDD
    NMOS:  Z|X|VSS|X|Z ... VSS  (no gate)      VSS [footer,  CLK] foot [pull-down network ...] X

Left to right: the static output inverter (`inv_nf` fingers, gates joined by a poly bar), the keeper (PMOS
only), the precharge PMOS over the footer NMOS on one CLK poly, then the pull-down network on the NMOS side
only. The network is ordered into diffusion strips by a deterministic search (fewest breaks, then fewest
contacted columns); inner nets that appear once share an uncontacted diffusion. Routing is Metal1 only:

- a foot track under the NMOS (only when `foot` appears more than once, e.g. OR networks);
- channel row R1 carries X from the inverter's poly contact to the PMOS X diffusion and every network X;
- channel row R2 carries Z (output pin) to the keeper gate on the left, and the CLK pin on the right;
- input pins sit above the network (no PMOS there) in two staggered zones, each bar reaching a Metal2 track.

NMOS devices are bottom-aligned, PMOS devices are bottom-aligned above R2; the vertical plan is computed from
the rules and the measured row facts (`build/<cell>/<cell>.place.json` records it). Wells, implants, rails and
ties are drawn full width exactly as measured, so cells abut kit cells and each other, mirrored or not.

### Drawing one cell by hand

    make venv && PYTHONPATH=. .venv/bin/python -c "from domino import layout; layout.write_tech_inputs()"
    klayout -b -r macros/domino.rb \
        -rd facts=build/rowfacts.json -rd layers=build/layers.json \
        -rd rules=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json \
        -rd cell=dom_ao21_1 -rd network='(A*B)+C' -rd out=build/dom_ao21_1/dom_ao21_1.gds \
        -rd stack_w=0.74 -rd inv_nf=2

The first line writes the measured row facts and the kit's layer table as JSON for the macro.

### Macro parameters

Lengths in um, on the 0.005 um grid. A parameter out of its limit makes the macro exit 2 with a message
naming the parameter and the limit; no GDS is written.

| parameter | default | meaning | limit |
|---|---|---|---|
| `facts`, `layers`, `rules` | required | measured row facts, kit layer table, kit DRC rule file (JSON) | |
| `cell`, `out` | required | cell name, GDS path | name: letters, digits, `_` |
| `network` | required | pull-down network: input names, `*` series, `+` parallel, parentheses, e.g. `(A*B)+(C*D)` | well formed; each input once; an order that fits one row (inner nets adjacent) |
| `inputs` | from `network` | pin order, comma separated | names `A`, `B`, ... not `CLK Z X VDD VSS`; all used; 1..8 |
| `stack_w` | 0.74 | width of every network NMOS | >= 0.30 (Cont + 2 x Cnt.c); see the height limits below |
| `w_<pin>` | `stack_w` | width of the NMOS on input `<pin>` | as `stack_w` |
| `foot_w` | 0.74 | footer NMOS width | >= 0.30 |
| `pre_w` | 0.64 | precharge PMOS width | >= 0.30 |
| `keep_w` | 0.15 | keeper PMOS width (drawn as a dogbone) | >= 0.15 (model minimum), <= `pre_w` and `invp_w` |
| `keep_l` | 0.26 | keeper PMOS length | >= 0.13 (Gat.a), multiple of 0.01 |
| `invn_w`, `invp_w` | 0.42, 0.56 | output inverter NMOS / PMOS width per finger | >= 0.30 |
| `inv_nf` | 2 | output inverter fingers | 1..8 |
| `l` | 0.13 | length of every other device | >= 0.13, multiple of 0.01 |
| `max_sites` | 40 | refuse cells wider than this | |

Height limits (the row is 3.78 um): widest NMOS <= 0.96 (NMOS top 0.31 below the NWell edge, NW.d); widest NMOS
plus widest PMOS <= 1.835 (the PMOS gate stays 0.30 inside pSD, pSD.i). Where `foot` repeats (OR-type
networks), a network NMOS next to an X diffusion must be at least 0.58 wide to keep its contact clear of the foot
track. One clock finger (footer and precharge) per cell in this release.

## Schematics not derived from layout

`domino/netlist.py` writes the CDL from the spec's expression: precharge, keeper, footer, the series/parallel
stack, and `inv_nf` inverter fingers. `tests/cases/dom_and2_1.cdl` was written by hand; a test compares the two
with KLayout's `NetlistComparer`, and shows that the comparison fails when the footer is dropped or a width changes.

## Tests (`make test`)

- row facts agree across the reference kit cells; adding `sg13g2_buf_1` makes the agreement check fail;
- every bad parameter above is refused with its message and no GDS;
- the CDL writer equals the hand-written AND2 (and the comparison can fail);
- controls: kit `sg13g2_and2_1` passes our DRC and LVS wrappers; kit and2_1 against kit or2_1's schematic
  is read as a mismatch (run_lvs.py itself exits 0);
- every cell: 0 DRC errors, LVS match, row facts obeyed, every signal pin holds a Via1 on a Metal2 track;
  a clipped NWell and an off-track pin are caught by those checks;
- planted faults, generated by code on fresh builds of dom_and2_1 and dom_or4_1: the footer removed fails LVS,
  a Metal1 spacing of 0.10 um fails DRC (M1.b);
- the abutment array has 0 DRC errors, and the same array with one faulty cell does not.

## Figures

Measured on this machine (8 cores) with `make` on 2026-12-16. Sites are 0.48 um; transistor counts include
both inverter fingers. DRC is the kit's run_drc.py `--no_density` with the extra rules on, flat mode; LVS is
run_lvs.py deep mode. "alone" is one cell at a time (`domino.cli build --jobs 1`); "7 in parallel" is `make`.

| cell | function (evaluate) | sites | width um | transistors | DRC s alone | LVS s alone | DRC errors | LVS |
|---|---|---|---|---|---|---|---|---|
| dom_and2_1 | A*B | 8 | 3.84 | 9 | 14.1 | 4.0 | 0 | match |
| dom_and3_1 | A*B*C | 9 | 4.32 | 10 | 10.4 | 4.4 | 0 | match |
| dom_and4_1 | A*B*C*D | 10 | 4.80 | 11 | 14.3 | 4.9 | 0 | match |
| dom_or2_1 | A+B | 9 | 4.32 | 9 | 14.7 | 4.9 | 0 | match |
| dom_or4_1 | A+B+C+D | 11 | 5.28 | 11 | 14.2 | 4.7 | 0 | match |
| dom_ao21_1 | (A*B)+C | 9 | 4.32 | 10 | 15.3 | 5.3 | 0 | match |
| dom_ao22_1 | (A*B)+(C*D) | 10 | 4.80 | 11 | 15.4 | 5.0 | 0 | match |

With all seven in parallel: DRC 18.7 s and LVS 6.5 s wall per cell, drawing 3.1 s (KLayout starts in about
2.4 s), the whole `make` 63 s including the abutment array (its DRC, deep mode, 26 s).
The sizes are the defaults (stack 0.74, footer 0.74, precharge 0.64, keeper 0.15/0.26, inverter 2 x
0.56 / 2 x 0.42); the sizing loop (issue 4) will change them.

## Limits of this release, and what comes next

- Each input drives one transistor: majority and mux cells that need an input twice (issue 5) need the pin
  zones to join two gates of one net; the macro refuses them today with a message.
- One clock finger; wider footers and precharge devices need clock fingers.
- Benches, extraction, the sizing loop, views and the ACS slice are the next issues.
