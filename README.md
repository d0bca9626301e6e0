# retune-domino

Footed domino cells for IHP SG13G2, drawn by our own KLayout Ruby macro, checked with the kit's own DRC and
LVS decks, in 3.78 um rows that abut `sg13g2_stdcell`. They are for the add-compare-select path of a Viterbi
equaliser. This release covers the cell generator, the benches, the sizing loop, the first cell set of 18
cells (AND2/3/4, OR2/4, AO21, AO22 in drives 1 and 2, a majority/carry cell, the reference's comparator bit, a
2:1 mux with a dual-rail select and the precharge clock buffer; all sized by the loop but the comparator bit,
whose target is reported infeasible: see "Cell set"), the comparison table against the kit's cells, the
views (LEF, Liberty typ/slow, Verilog with specify blocks, datasheets), and the 4-bit add-compare-select
slice with its static baseline through OpenROAD.

## Set-up: two commands

    make          # builds the library from source: venv + packages, every cell drawn, kit DRC + LVS,
                  # abutment array, benches, truth check, comparison table, views (lib/), ACS Icarus check
    make test     # runs the tests (pytest); CI calls exactly this through .ci/run

    make unmet    # what is not yet built or met (brief.yaml), the measured value beside each target
    make release  # the release archive; refused while `make unmet` lists a row

Both commands create `.venv` from `requirements.txt` (klayout, numpy, scipy, pytest, jinja2, pyyaml, and
matplotlib for the datasheets' waveform plots, from PyPI) the first time, from pyenv's Python 3.11 (found
through `$PYENV_ROOT` or `/root/.pyenv`, so an empty HOME does not hide it; else `python3`); `make test` also
creates `.venv-kpex` (klayout-pex 0.6.12, which wants Python 3.12: pyenv's 3.12, else `python3.12` on PATH; when
there is none it stops with one line saying where it looked and that `PY312=` names one). They need the tools
this machine kind already has: `klayout` (0.30.8, for the Ruby macro), `magic`, `ngspice`, `netgen`, `openroad`,
`sta`, `yosys`, `iverilog`, ORFS in `$FLOW_HOME`, the kit in `$PDK_ROOT/ihp-sg13g2` and `$PYTHON_EXE` (the
interpreter that runs the kit's `run_drc.py` and `run_lvs.py`, with its klayout module). The Makefile exports
`PDK=ihp-sg13g2` (the shell's default is `sky130A`). Everything is written under `build/`, which git ignores
(GDS, DRC and LVS databases, logs).

`.ci/run` (CI: `make test` on a clean checkout with `../shared` beside it) sets itself up: it gives the run a
fresh empty HOME (`mktemp -d`), installs with `apt-get` any Debian package it uses that is missing (make, git,
time for ORFS, python3-venv), runs `python3 -m domino.preflight` (below), which stops the run with one line
naming whatever is missing, then `make test`; it records the run's wall time, cores and exit status in
`build/ci/last_run.json`, and prints the unmet list as its last block whether the tests passed or failed. Its exit
status is the tests'. `tests/project/test_ci_setup.py` runs it on a scratch copy with `make`, `dpkg-query` and
`apt-get` stubbed.

`python3 -m domino.preflight` (standard library only; `.ci/run` calls it first) checks the kit, the tools
(klayout, magic, ngspice, netgen, openroad, sta, iverilog, vvp, yosys), `$FLOW_HOME` and `$PYTHON_EXE` with its
klayout module, and prints one line naming everything missing (exit 1) or one "set-up ok" line (exit 0). Every
`domino.cli` verb checks its input (each named cell, every spec and sized result, its options) and the kit and
tools it starts before it writes anything; bad input, a missing kit or tool ends in one line
`domino: error: <message>` (exit 2; a failed stage exits 1), never a traceback. The project always uses
ihp-sg13g2: another `PDK` in the environment is overridden, said once on stderr. Every tool runs through
`preflight.run` with a hang guard far above its measured time; a guard that fires is an error, never a verdict.

## What is not met yet (`make unmet`, `brief.yaml`)

`brief.yaml` holds one row for every item the library owes: each build step, each first-release cell, each
next-release item (dual-rail XOR and sum cells, carry-lookahead and tree-carry adders, minimum-select cell, C2MOS
latch, hot and slow corners, keeper Monte Carlo), each acceptance line, each CI check and planted fault of the
statement of work, every figure the library sets itself as a target (its value, unit and the file the measured value is read
from), and the project's own checks. Each row has a machine check (`domino/project/unmet.py`): files that must exist,
tests that must be defined (they run in CI, and none may be skipped), text a file must hold or lack, a cell through
the whole pipeline (spec, sized result, LEF macro, Liberty at every corner, Verilog module, datasheet, comparison
row), or a measured figure against its target. The figures are read from committed reports, never typed in:
`reports/comparison.json` (Magic extraction, 0.0966 ns input slew, each cell's load, typ and slow) for the cells'
delay targets, droop, ratios to their kit neighbours, input capacitance and precharge delay; `reports/acs4.md`
for the ACS periods; `build/ci/last_run.json` for the CI time (60 min on 8 cores, 100 min on fewer).

`make unmet` (`python -m domino.cli unmet`) prints every row that is not built or not met, with the measured
value beside its target, and exits 0: the list reports, the tests decide CI. An empty list is one line.
`make release` writes `build/release/retune_domino-<version>.tar.gz` (lib/, reports/, cells/, brief.yaml, README;
byte-identical for the same inputs) only when the list is empty; otherwise it prints the list and exits 1.
A new item of the specification adds its rows to `brief.yaml`; a row leaves the list only when its check holds.

At this commit the list holds these rows (`make unmet`, 54 in a checkout without a CI record): dom_cmp_1 (not
sized: its parity target is infeasible, 1.31 x its target at slow), the next release (XOR, sum, carry-lookahead,
tree carry, minimum select, C2MOS latch, hot corner, keeper Monte Carlo), the speed
targets for dom_and2_1 and dom_maj3_1 (0.80 x, reported infeasible: those two cells keep their parity sizes,
so their spec targets are unmet too) and the kept 0.36 / 0.70 / 0.70 x, dom_maj3_1's input capacitance (1.29 x
a21o_1's) and its precharge (every input high: 447 / 668 ps against the 409.4 / 610.8 ps it took on the minimal
pattern before), every drive-2 cell slower than its drive-1 cell somewhere in the Liberty tables, a deeper
stack's fingers and the five-transistor majority (not drawable in this template), the fast,
hot and contention corners and the fast kit controls, the typ Liberty standing in for the fast one in
the ACS flow and the missing RC corners, the static block's area without its flip-flops,
the clock pulse widths, the ACS period ratios (0.7 x and 0.6 x) and hold, never checked on the routed
slice, the Monte Carlo sample count, the 8-bit ACS period, and a kit finding (run_drc.py passes a contact that is
not square). dom_or4_1's speed-target rows (0.45 x at typ and slow, its input capacitance and its precharge, every
input pattern simulated) are met. The CI time rows are judged on the checkout's own CI record.

## Stages

| target | what it does | output |
|---|---|---|
| `make cells` | `python -m domino.cli build`: for every `cells/dom_*.yaml`, run `macros/domino.rb`, write the schematic CDL from the spec, run kit DRC and LVS. One progress line per cell and stage. | `build/<cell>/<cell>.gds`, `.cdl`, `drc/`, `lvs/`, `build/build_summary.json` |
| `make array` | every cell between `sg13g2_inv_1` and `sg13g2_fill_1`, next to its own mirror image and to the other cells, in two rows sharing the VDD rail (second row flipped); kit DRC (deep mode) | `build/array/dom_abut_array.gds`, `build/array/drc/` |
| `make bench` | `python -m domino.cli bench`: ngspice benches of every cell (schematic and Magic extraction) and of the kit controls, one ngspice session per corner (typ and slow, in parallel) | `reports/bench.md` (committed), `build/bench/` |
| `make truth` | `python -m domino.cli truth`: every cell's Magic extraction at every input combination, both phases, typ and slow, against its Verilog model in `lib/retune_domino.v` (Icarus, same schedule) | exit 1 and a MISMATCH line each on failure |
| `make table` | `python -m domino.cli table`: every cell beside its nearest kit cell, both measured by the same benches on extracted layouts, same slew, load and corner; both again at a light load (0.004 pF), the input capacitances and the total transistor widths | `reports/comparison.md`, `reports/comparison.json` (committed) |
| `make size` | `python -m domino.cli size $(SIZE)` (default `dom_and2_1 dom_or4_1`): the sizing loop, a progress line per point (`--no-oversized`: without the oversized start; `PATHS=oversized` (`--paths`, comma-separated from given, spec, oversized): those starts only, one alone following that start by itself; `SIZE_CACHE=DIR` (`--cache`): the verdict cache, a new folder for a run from an empty cache; `SIZE_OUT=DIR` (`--out`): write there instead; the clock buffer has its own small search, `domino/size/clockbuf.py`) | `cells/<cell>.sized.json`, `reports/sizing_<cell>.md` (both committed) |
| `make size-fixtures` | `python -m tests.size.runs`: the sizing runs the tests replay, each for real from an empty cache (`RUNS=` names some; default all; `CACHE=DIR`: read the verdicts already judged at the same inputs from DIR), a progress line per point | `tests/size/fixtures/<run>.json` (committed), `build/size-fixtures/` |
| `make views` | every cell drawn with its committed sizes; LEF from the GDS, Liberty per corner from our characterisation, Verilog (delays from the Liberty), one datasheet per cell (quotes `reports/comparison.json`, so it runs `make table` first) | `lib/retune_domino.lef`, `lib/retune_domino_typ.lib`, `lib/retune_domino_slow.lib`, `lib/retune_domino.v`, `lib/datasheets/` (committed) |
| `make extremes` | `python -m domino.cli extremes`: each worst, least and greatest value flipped on a scratch copy, its tests run there (see "Extremes") | `reports/extremes.md` (committed), `build/extremes/` |
| `make blind` | `python -m domino.cli blind`: the proof that the damage tests can fail (see "Blind checks") | `reports/blind_checks.md` (committed), `build/blind/` |
| `make kpex` | a Python 3.12 venv `.venv-kpex` with klayout-pex 0.6.12 (second extraction engine) | |
| `make unmet` | `python -m domino.cli unmet`: every row of `brief.yaml` not yet built or met, measured beside target | printed (exit 0) |
| `make release` | `python -m domino.cli release`: refused (exit 1, the list printed) while the unmet list holds a row | `build/release/retune_domino-<version>.tar.gz` |
| `make test` | pytest (see "Tests") | |
| `make test-quick` | `pytest -m quick`: the tests that need none of the long session fixtures (see "How the code is laid out"), 203 tests in 5:08 min | |

`python -m domino.cli build dom_and2_1` builds one cell; `--no-check` draws only.

## How the code is laid out

The package has the shape of the flow: a foundation that every stage may use, then one subpackage per stage in
the order of the flow, then the command line. Imports run one way: a stage imports the foundation and the
stages before it, never one after it, and no chain of imports comes back to where it started, inside a stage
either (`domino/project/layering.py`; `tests/project/test_layering.py` checks the package and sees a planted
upward import, a planted circle and a module with no layer caught). So a change in a stage can reach only the
stages after it, and the checks never import the generator they check.

    domino/                the foundation, under every stage
      __init__.py          ROOT, BUILD, REPORTS, LIB, LIBRARY; cores(), log() (the progress line), write_atomic()
      preflight.py         the set-up check and `run`, which starts every tool with PDK=ihp-sg13g2 and a hang
                           guard (standard library only: .ci/run calls it before the venv exists)
      kit.py               kit paths, the layer table (sg13g2.lyp), the rules (the DRC deck's own
                           sg13g2_tech_default.json), LEF reading, GDS by the kit's layer names (open_cell,
                           region, texts, edit_layer), and the ROW FACTS MEASURED from sg13g2_stdcell.lef/.gds
      liberty.py           reads the kit's Liberty: NLDM tables and output functions (controls, neighbours, targets)
      corners.py           the process corners (model section, VDD, temperature) and the corners the library is
                           built at (LIBRARY_CORNERS: typ, slow)
      spec.py              cell specs (cells/<name>.yaml): ports, the network grammar, sizes, targets; their checks
      cli.py               the command line, on top of every stage (one-line errors)
    domino/check/          physical checks of a drawn cell; they read only the kit and the GDS
      verify.py            kit run_drc.py (--no_density, extra rules on) and run_lvs.py (deep); verdicts read
                           from the lyrdb (items per category), the lvsdb (every circuit/device/net/pin pair
                           and its log) and run_lvs.py's own summary (see "LVS: what it compares")
      rowfacts.py          a generated cell against the row facts (boundary, rails, wells, implants, ties, contact size, labels)
      pins.py              the pin shapes under the labels; every signal pin takes a Via1 on a Metal2 track
      kitxor.py            no cell of ours is a kit cell under another name (XOR of Activ, GatPoly, Metal1)
      faults.py            planted faults made by code on fresh copies (footer removed, spacing cut, the only
                           X contact removed, an inner stack node cut, two input labels swapped)
    domino/cell/           a cell from its spec
      netlist.py           schematic CDL (M lines) and ngspice X-line netlists, written from the spec's logic
      layout.py            runs the macro (passes it the measured row facts), returns the GDS; batch drawing
      build.py             the build stage: draw, CDL, kit DRC and LVS, a progress line per cell and stage
      array.py             the abutment array (every cell between kit cells, mirrored, two rows)
      render.py            a PNG of a layout with the kit's colours
    domino/sim/            simulation of drawn cells
      extract.py           Magic extraction (ports by name; capacitors in one canonical order, so two extractions
                           of one GDS are byte-identical); klayout-pex 2.5D as a second engine
      bench.py             ngspice decks and sessions (one per corner), `meas`, the droop limit, clear errors; a
                           device under test may bring its own scenario writer (the truth check, the
                           characterisation, the table's light load), so this module imports none of them
      figures.py           devices under test (our cells, kit controls) and the figures read from a session
      truth.py             the every-combination check: the schedule, its deck, the Verilog models' answers in
                           Icarus, the extraction against them, and the models against the specs' truth tables
      benchrun.py          the bench stage and reports/bench.md
      table.py             the comparison with the kit neighbours (reports/comparison.md and .json, every figure
                           rounded to its stated precision, table.PRECISION): at each cell's load, at the light
                           load (copies run for their delays alone), capacitances, transistor widths
    domino/size/           the sizing loop
      targets.py           a spec's delay targets (Targets), from its kit neighbour's Liberty (rule in the spec)
      evaluate.py          one point judged for real (schematic screen, layout, DRC, LVS, extraction, extracted
                           delay and droop), the rejecting check named, verdicts cached
      search.py            the loop (shrink, grow, descend, floor-plan pass, confirm, polish; multi-start)
                           and its report
      sizing.py            one cell's sizing run: start point, targets, outputs, exit status
      replay.py            recorded runs: a run's verdicts as a fixture, its gate, the replay, the decisive
                           points judged again for real
      clockbuf.py          the clock buffer's load (measured CLK pins) and its own small search
    domino/views/          the library's views
      lef.py               the LEF view and the LEF-on-GDS check
      libchar.py           the Liberty characterisation (NLDM delay/transition, energy, caps, leakage)
      libgen.py            the Liberty writer, the table lookup, the one-arc re-simulation check
      verilog.py           the Verilog models with specify delays from the Liberty
      datasheet.py         one page per cell, with layout and waveform PNGs
      jinja.py             the jinja2 templates loaded one way (strict) for every writer
      templates/           lef.j2, lib.j2, verilog.j2, datasheet.j2
      stage.py             the views stage: LEF, Liberty per corner, Verilog, datasheets into lib/
    domino/blocks/         blocks of our cells
      acs.py               the 4-bit ACS slice: model, cases, structural netlist, the Icarus check
      flow.py              the slice and its static baseline through ORFS; kit DRC/LVS, STA, gate-level run
    domino/project/        what the project proves of itself
      unmet.py             the unmet list: brief.yaml's rows checked against the checkout
      release.py           the release archive, refused while the unmet list holds a row
      blindcheck.py        the blind checks: each damage test fails once its checker's detection is removed
      layering.py          the import layers above, and that every import of the package resolves
      noskip.py            the pytest hook that turns any skip or xfail into a failure
      treeguard.py         the pytest hooks that fail a test session which changed a tracked file
      quick.py             the `quick` marker and its guard (a quick test may not use a long fixture)
    macros/                the KLayout Ruby macro, by stage (one `cell` hash passed from each to the next)
      domino.rb            the entry: the -rd parameters, batch mode, the stages in order, exit 2 on a refusal
      domino/params.rb     parameters, kit rules and row facts in nm, every size checked against its limit
      domino/network.rb    the network grammar (NetParser) and the pull-down's order into diffusion strips
      domino/vertical.rb   the vertical plan: NMOS and PMOS bands, channel rows R1 and R2, pin zones
      domino/columns.rb    the column list, left to right
      domino/placement.rb  x of every column, and the width in sites
      domino/pins.rb       the CLK bar and the input pin zones, or the buffer's A, Y and Z
      domino/draw.rb       every shape, the GDS and <cell>.place.json
      domino/lengths.rb    nm and grid snapping;  domino/refusal.rb  the refusal (ParamError)
    tests/                 mirror the packages: tests/<stage>/test_*.py; the foundation's at the top
      conftest.py          the session's long fixtures: the cells built, then the benches, the truth check,
                           the views and the comparison table side by side in the background
      cases/               inputs the project writes itself (the ACS cases, a CDL from the circuit diagram, the network
                           expressions both parsers are tested against)
      size/runs.py         the sizing runs the tests replay, and their recorder (`make size-fixtures`)
      size/fixtures/       their recorded verdicts, one JSON file a run (`domino/size/replay.py` reads them)

The quick tests (`make test-quick`, `pytest -m quick`: the parsers and the network table, netlists, macro
refusals, bad input, row facts, the unmet list and release, the import layers, the test-session guards) run
alone (203 tests, 5:08 min on 8 cores on 2026-12-18 at b9d05da, nothing else running),
without the session's long fixtures; a test marked quick that asks for
one of them is an error at collection (`tests/project/test_quick.py` shows it).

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

## The cell template (what `macros/domino.rb` draws)

    PMOS:  Z|X|VDD|X|Z ... VDD [keeper, gate Z] X [precharge, CLK] VDD
    NMOS:  Z|X|VSS|X|Z ... VSS  (no gate)      VSS [footer,  CLK] foot [pull-down network ...] X

    with clock fingers (clk_nf = 3, pre_nf = 2):
    PMOS:  ... VDD [keeper] X [pre] VDD [pre] X [  ]  .
    NMOS:  ... VSS (no gate) VSS [foot] foot [foot] VSS [foot] foot [pull-down network ...]
                                     |____ foot bridge ____|

Left to right: the static output inverter (`inv_nf` fingers, gates joined by a poly bar), the keeper (PMOS
only), the precharge PMOS over the footer NMOS on one CLK poly, then the pull-down network on the NMOS side
only. The footer may have `clk_nf` fingers (odd, so the last clock column is the foot the network starts
from) and the precharge sits on the first `pre_nf` of them; the clock gates are joined by a poly bar in R2, and
the footer's foot columns by the foot bridge, a Metal1 bar along the top of the NMOS band (level with the
tallest NMOS strap) over the VSS columns between them, whose contacts stay below it. Every network transistor
may have `net_nf` fingers between the same two nets: an OR's fingers sit side by side sharing their X and foot
(`foot A X A foot B X B foot ...`); a two-high stack folds around its foot, `foot | X A n1 B foot B n1 A X`, its
inner net's two columns joined by a bridge like the footer's (over the foot column, whose contacts stay below
it). The network is ordered into diffusion strips by a deterministic search (fewest bridges, then fewest
breaks, then fewest contacted columns: a network that needs no bridge draws as before); inner nets that appear
once share an uncontacted diffusion; an inner net may appear twice, side by side across a break, or bridged
when nothing between its columns straps up to X and no two bridges overlap. Routing is Metal1 only:

- a foot track under the NMOS (only when `foot` appears more than once in the network, e.g. OR networks);
- channel row R1 carries X from the inverter's poly contact to the PMOS X diffusion and every network X;
- channel row R2 carries Z (output pin) to the keeper gate on the left, and the CLK pin on the right;
- input pins sit above the network (no PMOS there) in two staggered zones, each bar reaching a Metal2 track.
  An input that drives several gates (the majority and comparator cells) gets one bar over all its gates;
  the zones are then chosen (every assignment of inputs to the two zones is tried) so that no two inputs'
  spans interleave in a zone, and where two pads of different inputs sit side by side in one zone the gates
  are moved apart to 2 x pad + Gat.b. One-gate-per-input cells keep the alternating zones (their layouts are
  unchanged, checked by XOR).

The clock buffer (`kind=buffer`) uses the same rows and rules: `VSS/VDD | A | Y  break  VSS/VDD | Y | Z | Y | ...`;
A's contact sits in R2 left of the Y strap with its bar reaching the first Metal2 track, Y's contact sits in
R1 on a poly bar over every output-stage gate, and Z's bar in R2 joins every Z strap.

NMOS devices are bottom-aligned, PMOS devices are bottom-aligned above R2; the vertical plan is computed from
the rules and the measured row facts (`build/<cell>/<cell>.place.json` records it). Wells, implants, rails and
ties are drawn full width exactly as measured, so cells abut kit cells and each other, mirrored or not.

### Drawing one cell from the command line

    make venv && PYTHONPATH=. .venv/bin/python -c "from domino.cell import layout; layout.write_tech_inputs()"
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
| `kind` | `domino` | `domino`, or `buffer`: the static clock buffer (input A, a one-finger stage to Y, an `inv_nf`-finger stage to Z; sizes `bufn_w`, `bufp_w` (0.42, 0.56) and `invn_w`, `invp_w`) | |
| `batch` | | a JSON list of parameter sets drawn by one KLayout start (`layout.draw_batch`); each writes its own GDS, and a `<batch>.verdicts.json` says per set whether it was drawn or the macro's refusal message | |
| `network` | required | pull-down network: input names, `*` series, `+` parallel, parentheses, e.g. `(A*B)+(C*D)` | well formed; an input may drive several gates (majority: `(A*B)+(B*C)+(C*A)`); an order that fits one row (inner nets adjacent) |
| `inputs` | from `network` | pin order, comma separated (the spec's data input ports) | names `A`, `B`, ... not `CLK Z X VDD VSS`; all used; 1..8 |
| `stack_w` | 0.74 | width of every network NMOS | >= 0.30 (Cont + 2 x Cnt.c); see the height limits below |
| `w_<pin>` | `stack_w` | width of the NMOS on input `<pin>` | as `stack_w`; the same as every other input of its series stack (an Activ step between two stacked gates breaks Act.c); a parallel branch may differ |
| `foot_w` | 0.74 | footer NMOS width | >= 0.30 |
| `pre_w` | 0.64 | precharge PMOS width | >= 0.30 |
| `keep_w` | 0.15 | keeper PMOS width (drawn as a dogbone) | >= 0.15 (model minimum), <= `pre_w` and `invp_w` |
| `keep_l` | 0.26 | keeper PMOS length | >= 0.13 (Gat.a), multiple of 0.01 |
| `invn_w`, `invp_w` | 0.42, 0.56 | output inverter NMOS / PMOS width per finger | >= 0.30 |
| `inv_nf` | 2 | output inverter fingers | 1..8 |
| `clk_nf` | 1 | footer fingers (`foot_w` each) | 1, 3, 5 or 7; with more than one, the widest NMOS >= 0.64 (a VSS contact below the foot bridge) |
| `pre_nf` | 1 | precharge fingers (`pre_w` each), on the first clock fingers | 1..`clk_nf` |
| `net_nf` | 1 | fingers of every network transistor (`w_<pin>` each), sharing its two nets | 1..3; a row order must exist: an OR network takes 1-3, a two-high stack 2 (folded, one bridge), a deeper stack or the majority none (their bridges would nest or cross an X column). Two separate copies of a stack are not drawn: they are twins whose inner nets the kit's LVS pairs only by guessing (MatchWithWarning) |
| `l` | 0.13 | length of every other device | >= 0.13, multiple of 0.01 |
| `max_sites` | 40 | refuse cells wider than this | |

Height limits (the row is 3.78 um): widest NMOS <= 0.96 (NMOS top 0.31 below the NWell edge, NW.d); widest NMOS
plus widest PMOS <= 1.835 (the PMOS gate stays 0.30 inside pSD, pSD.i). Where `foot` repeats (OR-type
networks), a network NMOS next to an X diffusion must be at least 0.58 wide to keep its contact clear of the foot
track. The pin zones above the network must fit below the VDD rail: the widest NMOS at most 0.855 in a cell
with input pins in both zones. The y-plan is one for the whole cell (a wide footer lifts the channel rows over
the network too); clock fingers are the way to a stronger footer.

## Benches (`domino/sim/bench.py`, `domino/sim/figures.py`, `domino/sim/benchrun.py`)

One ngspice process per corner is the session (`ngspice -b`, the kit's `.spiceinit` beside the deck; no
libngspice wrapper is needed because every scenario is part of one circuit): the kit models load once (0.15 s measured for `.lib cornerMOSlv.lib mos_tt` plus an `op`), and every cell and every scenario is its
own small circuit with its own supply in that one deck; ngspice's own `meas` gives every figure. The session
holds four circuits (`bench.CIRCUITS`), run one after the other (each further one `source`d in the control block
after the previous one's measurements); all instances of one circuit share its time steps (gear), so each
circuit has the stop time and the step bound its measurements need:

| circuit | stop | step bound | scenarios | what is measured there |
|---|---|---|---|---|
| `edges` | 9.5 ns | 5 ps (`MAX_STEP_PS`) | clk_*, data_*, the buffer's edge | delays, transitions, the evaluating cycle's energy, pin capacitances |
| `levels` | 9.5 ns | 20 ps (`LEVEL_STEP_PS`) | noneval, cs_* | the non-evaluating cycle's energy, X and Z extremes and levels, precharge leakage (an `op`) |
| `hold` | 19 ns | 20 ps | hold, the buffer's DC ramp | X and Z in a 12 ns evaluate, evaluate leakage, the buffer's threshold and levels |
| `static` | 19 ns | 5 ps | the kit controls' arcs | delays |

A measured edge needs the fine bound (a measurement interpolates between points, and ngspice's own error control
lets coarser points misplace it: on dom_ao22_1 at typ a 20 ps bound moved CLK->Z by 1 % and the pin capacitances
by 1.9 %, against a 1 ps run); levels, extremes and a whole cycle's charge do not. The stated precision of the
figures against the same session at 1 ps (`run_session(step_ps=1)`), in `figures.precision_problems`: delays,
transitions, the evaluating energy, pin capacitances and evaluate leakage within 1 % (worst measured 0.53 %, a
transition of dom_maj3_1's schematic at typ); X and Z levels within 3 mV (worst 2.0 mV, dom_ao22_1's
charge-sharing dip; the droop limits lie 120-180 mV from the rails); the non-evaluating energy within 2 % (worst
1.3 %, dom_and4_1 pex); the patterns and the precharge leakage equal. Measured on dom_and2_1, dom_and2_2,
dom_and4_1, dom_or4_2, dom_maj3_1, dom_mux2_1, dom_ao22_1 and dom_clkbuf_1, typ and slow, both views (the buffer's
threshold within 5 uV); `tests/sim/test_bench.py` holds dom_and2_1's extraction at typ within it and shows every
circuit at 20 ps (four times the edges' bound) outside it. Each circuit is as long as its scenarios need: the
hold scenario's 19 ns no longer stretches the others (dom_maj3_1's schematic 20.4 s to 13.1 s when the long
circuit was split off). `Deck.circuit` makes further circuits (the Liberty runs use one per edge, the
comparison table's light load its own, the truth check its own).

*Cost* (2026-12-18, this 8-core machine, 8 one-cell sessions side by side, every cell at typ and slow, scripts
outside the repository; ngspice's CPU-seconds, the release before the circuits were split against this one): the
bench (schematic and extraction, every scenario) 12.21 against 8.84 CPU-seconds a cell-corner (1.38 x; 0.91-2.69 x
by cell), the loop's screen (the schematic's bench) 6.74 against 3.81 (1.77 x), the truth check (every combination
of the extraction, `truth.TRUTH_STEP_PS`) 6.98 against 1.40 (4.97 x). The comparison table runs the same circuits
(its light-load copies in an edges circuit of their own), so its cost follows the bench's. What still bounds the
bench is the edges circuit: its instances run both cycles at 5 ps, though only the second is measured (ngspice
fixes a transient's step bound when it starts, and breakpoints every 5-10 ps in the measured windows took more
points, not fewer: 3471 and 1857 against 1968 on dom_ao22_1). The kit models load in 0.24 s of a 4-15 s session,
so screening a round's points in one session would save little; it is not done. Regenerated with these bounds
(`make bench`, `python -m domino.cli table`, `views`; 2026-12-18), `reports/comparison.json` against the release
before: every delay, transition, evaluating energy and capacitance within 0.09 % (d_pre of dom_or4_2 at typ
+0.37 ps), the non-evaluating energies within 1.2 % (dom_and4_2 -0.034 fJ), X levels within 1.5 mV (dom_ao22_2's
charge-sharing dip), Z glitches (below 0.1 mV) within 15 uV, the evaluate leakage within 0.04 %, every one inside
the stated precision; the Liberty tables unchanged, its pin capacitances and leakages (from the same bench) within
0.1 %; the sizing loop's recorded runs (`make size-fixtures`) reach the same answers with the same counts
(dom_or4_1: 643 screened, 3 confirmed). Corners: typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C (the
kit's Liberty corners), fast = mos_ff 1.32 V -40 C available (`--corners typ,slow,fast`).

Conditions: input slew 0.0966 ns (20-80 %, linear ramps) and 0.0234 pF on Z, a point of the kit's Liberty
tables. CLK: precharge 2 ns, evaluate 2 ns (12 ns in the hold scenario). Views: `sch` (schematic from the
spec), `pex` (Magic extraction, devices plus capacitance, ports by name), `kpex` (klayout-pex 2.5D).

What is measured (figures per cell, view and corner in `reports/bench.md`):
- CLK->Z evaluate delay with the inputs ready before CLK rises; precharge delay CLK falling -> Z falling; Z
  rise and fall transitions (20-80 %): every evaluating pattern that can occur is run and each figure is its own
  worst over them (the report names the pattern of the slowest evaluate and of the slowest precharge);
- data->Z delay of each input arriving 0.5 ns into evaluate, run under every pattern of the other inputs under
  which it alone switches Z, the latest reported (and the largest charge for its capacitance);
- energy per cycle (precharge + evaluate, 4 ns) for an evaluating and a non-evaluating cycle: supply charge
  plus the charge the CLK source delivers on its rising edge, times VDD (input pins' charge belongs to
  their drivers);
- input capacitance: charge drawn by a pin's source over its rising edge / VDD;
- leakage: precharge from the DC operating point (CLK and inputs low), evaluate at the end of a 12 ns evaluate
  phase with the network off;
- droop (a) charge sharing: cycle 1 evaluates with every input high (inner nodes discharged), the inputs fall
  during precharge (coupling inner nodes below 0 V), then every maximal non-evaluating pattern rises 0.1 ns
  after CLK; (b) hold: 12 ns of evaluate with the network off; (c) the Z glitch in both.

**Droop limit** (`bench.DroopLimit`, every corner): X never below 85 % of VDD; Z never above 10 % of VDD
while it should be low (Z drives the next stage's NMOS; 0.12 V at typ is a third of its threshold); X back
within 2 % of VDD at the end of every evaluate phase, in either direction (a keeper makes X pseudo-static: a
disturbance must be restored, not kept; without a keeper, CLK feed-through lifts X 4-7 % above VDD and
charge sharing pulls it down, and nothing brings it back).

Controls: the same bench code runs the kit's sg13g2_and2_1 (A), or4_1 (A), a21o_1 (A1) and mux2_1 (A0), their
schematic netlists and Magic extractions of the kit's own GDS read in place, at three table points
((slew, load) indices (1,1), (3,3), (0,5)), both edges, against the kit's typ and slow Liberty. The kit has
no sg13g2_fa_1, so there is no full-adder control. The controls found a bench error: the falling input edge
came before the output had settled at the largest loads; it now comes 8 ns after the rising one.

Errors: a measurement that does not trigger or is NaN, a missing model or library section, and a transient
that does not converge each raise `BenchError` naming the cell, the corner and the measurement or scenario.

Measured on this machine (8 cores), 2026-12-16, defaults sizes:

| cell | typ CLK->Z sch / pex ps | slow CLK->Z sch / pex ps | worst charge-sharing X min, typ / slow (pex) | one-cell session s, typ / slow |
|---|---|---|---|---|
| dom_and2_1 | 193.7 / 209.2 | 290.6 / 316.2 | 1.195 / 1.077 V | 6.0 / 6.1 |
| dom_and3_1 | 228.1 / 247.7 | 346.3 / 378.7 | 1.189 / 1.071 V | 8.5 / 8.7 |
| dom_and4_1 | 267.2 / 291.1 | 408.3 / 447.8 | 1.186 / 1.067 V | 11.5 / 12.0 |
| dom_or2_1 | 173.0 / 183.6 | 255.8 / 272.5 | 1.200 / 1.080 V | 5.9 / 6.0 |
| dom_or4_1 | 188.1 / 197.7 | 281.0 / 295.6 | 1.200 / 1.080 V | 11.3 / 11.4 |
| dom_ao21_1 | 204.0 / 217.8 | 307.9 / 329.5 | 1.196 / 1.077 V | 8.5 / 8.5 |
| dom_ao22_1 | 204.0 / 218.1 | 307.9 / 329.8 | 1.187 / 1.070 V | 12.5 / 12.8 |

"One-cell session" is one ngspice run holding that cell's schematic and Magic views with all scenarios. The
full stage runs every cell and the kit controls in one session per corner: 103 s (typ) and 108 s (slow), the
two corners in parallel, 2.5 min for `make bench` including the cell rebuild. Every cell passes the droop
limit at both corners in both views. The kit controls land within 10 % at every point (largest: or4_1 Magic
extraction, typ, cell_fall at (0.0966 ns, 0.0234 pF): +9.2 %); see `reports/bench.md`.

Extraction engines on dom_and2_1 (typ, CLK->Z / A->Z / precharge, ps): schematic 193.7 / 183.0 / 166.1,
Magic 209.2 / 199.7 / 177.6, klayout-pex 2.5D 204.8 / 195.6 / 174.3; slow: 290.6, 316.2, 308.8 (CLK->Z).
Magic is about 2 % slower than klayout-pex, as the kit recipes saw on the kit's and2_1. Magic extracts a cell
in about 0.5 s, klayout-pex in about 7 s.

## Schematics not derived from layout

`domino/cell/netlist.py` writes the CDL from the spec's expression: precharge, keeper, footer, the series/parallel
stack, and `inv_nf` inverter fingers. `tests/cases/dom_and2_1.cdl` was written from the circuit diagram, not by the netlist writer; a test compares the two
with KLayout's `NetlistComparer`, and shows that the comparison fails when the footer is dropped or a width changes.

## LVS: what it compares, and what it cannot

Every LVS here is the kit's `run_lvs.py` in deep mode (`domino/check/verify.py` `run_lvs`), on a cell (the build,
the sizing loop, the clock buffer's search) or on the routed ACS block. The kit deck compares in strict port
mode (`compare && flag_missing_ports`): a top-level pin whose label is on another net, on no device or on a
swapped pin fails. The script exits 0 on a mismatch, so the verdict is read from what the run writes, and any one
of these is a mismatch:
- the lvsdb's cross-reference: every circuit, device, net and pin pair must be a plain `Match`
  (`MatchWithWarning`, `NoMatch`, `Mismatch`, `Skipped` are problems);
- the lvsdb's log entries (its `log(entry(...))`, short form `L(M(...))`; no Python API reads them in KLayout
  0.30, so `lvsdb_log` parses the text): an error or a warning is a problem (e.g. "Port mismatch 'A' vs. 'C'");
- the summary table run_lvs.py writes to `lvs_run_*.log`: Status must be PASS, its error and warning counts 0.
A summary that is missing, says neither PASS nor FAIL, or ran in another mode than COMPARE, a missing or
unreadable lvsdb, or a run folder with two, is an error, never a pass (`read_lvs_run`).

**The schematic LVS reads.** A subcircuit's header order is invisible to LVS on its own: the port names, not
their order, tie the header to the body, so a copy of `dom_ao21_1`'s `.SUBCKT` line with A and C swapped matches
the layout (`test_the_header_read_alone_cannot_see_the_swap`), while a user whose tools connect our cells by the
Verilog or Liberty order would get a miswired block. So LVS never reads the library's header alone:
`netlist.lvs_schematic` renames the library's subcircuit `<cell>__cdl` and puts in its place a subcircuit `<cell>`
whose ports are in the views' order (the spec's ports: the Verilog module's, in order, plus the rails; the LEF's
and the Liberty's pins; a quick test compares them with the committed views), holding one instance of
`<cell>__cdl` connected by position. The kit deck's `align` flattens `<cell>__cdl` into `<cell>` (no layout cell
bears its name), so a header in another order wires the devices to other pins and fails. The build writes both
files (`build/<cell>/<cell>.cdl`, the library's; `<cell>.lvs.cdl`, the one LVS compares). The routed block gets
the same protection: the CDL ORFS writes the routed netlist against, and the block's LVS reads, holds our cells
in the same wrapped form, so the routed netlist's instances follow the views' order, not the header under test.

**Tolerance.** The kit deck gives its MOS device classes no parameter compare (it sets tolerances only for its
inductors, 5 %, and diodes, 1 %), so KLayout's default applies: W and L must agree within 1e-6 of the two values'
mean (KLayout's default device parameter compare, `EqualDeviceParameters`, for every primary parameter).
Measured on dom_and2_1's keeper and A transistor: W or L times 1 + 1e-6 matches, times 1 + 1.2e-6 does not. The
drawn layout is on a 1 nm grid, so any drawn W or L that differs from the schematic's fails.

**What the tests hold** (`tests/check/test_lvs.py`, the damages in `tests/check/lvs_damages.py`, each on a copy):
- the verdict's terms one at a time on copies of a real run's files: the summary's Status FAIL, one error, one
  warning, each alone, fail it; a log entry (error or warning) written into an otherwise clean lvsdb fails it, an
  info entry does not; one device pair's status set to mismatch fails it; `make blind` removes each term's
  reading in turn (and the port-order wrapper) and expects that term's test to fail; an undecided, garbled or missing summary, a missing, truncated or doubled lvsdb is an error;
- two labels swapped on every one of the 18 cells (the first pair of its inputs, then its output, that is not
  interchangeable) fail; the inputs of an OR (the same devices in parallel) are interchangeable: `same_circuit`
  shows the swap maps the schematic onto itself (KLayout's `NetlistComparer`, each pin forced onto its
  namesake), and LVS matches, as it should; a series stack's two inputs are not interchangeable (their order in
  the stack differs);
- an input's pin shape and label moved onto a new Metal1 island (kit DRC clean on dom_and2_1) fail on
  dom_and2_1, dom_ao21_1, dom_mux2_1 and dom_clkbuf_1; moved onto the output's or the clock's metal, on
  dom_and2_1 and dom_ao21_1;
- W and L of the keeper and a network transistor of dom_and2_1 and dom_ao21_1, times 1 +- 2e-6, fail; times
  1 +- 5e-7, match (32 copies);
- two ports swapped in the library's `.SUBCKT` line: an input and the output, two inputs that are not
  interchangeable (dom_and2_1, dom_ao21_1, dom_maj3_1) fail; A and C of dom_or4_1 match (the same circuit);
  in the routed block, dom_maj3_1's header with A and B swapped fails the block's LVS
  (`tests/blocks/test_acs_flow.py`).
What LVS cannot see: anything not in the netlist (a pin shape's size or access, a contact's exact size: the row
facts; wire resistance and coupling: the extraction), and a swap of two pins that are interchangeable.

## Tests (`make test`)

- the package's shape (`tests/project/test_layering.py`): imports run one way and in no circle, every
  `from domino... import` resolves (a verb's lazy import too); a planted upward import (check -> views,
  sim -> views as the old bench/libchar circle, the foundation -> cell, size -> blocks), a planted circle inside
  a stage, a module with no layer and an import that names nothing are each caught;
- the network grammar (`tests/cell/test_network_grammar.py`): one table of 71 expressions
  (`tests/cases/network_expressions.yaml`: every cell's network, precedence, nesting, whitespace, long chains,
  malformed and non-ASCII ones) against both parsers, Python's `spec.parse_network` and the macro's `NetParser`
  (one KLayout run), and each comparison shown to report a wrong expectation;
- the ports (`tests/test_bad_input.py`, `tests/cell/test_netlist.py`, `tests/views/`): each kind of bad port
  list refused in one line; a spec listing B before A gives that order in the CDL, the LEF, the Liberty, the
  Verilog module and the datasheet;
- row facts agree across the reference kit cells; adding `sg13g2_buf_1` makes the agreement check fail;
- every bad parameter above is refused with its message and no GDS;
- bad input at the command line (`test_bad_input.py`, the CLI in a subprocess on a scratch copy): an unknown
  cell, a malformed network, an unknown, negative, off-grid or non-numeric size, bad keys, names, inputs, kind
  or drive, a size the macro refuses (its own message), a bad sized result, bad options, a missing kit or tool:
  each one line, no traceback, nothing written; `PDK=nokit` is overridden once and the command works; the
  set-up check names what is missing; a hang guard that fires is an error naming the command;
- the CDL writer equals the AND2 written from the circuit diagram (and the comparison can fail);
- controls: kit `sg13g2_and2_1` passes our DRC and LVS wrappers; kit and2_1 against kit or2_1's schematic
  is read as a mismatch (run_lvs.py itself exits 0);
- every cell: 0 DRC errors, LVS match, row facts obeyed, every signal pin holds a Via1 on a Metal2 track;
  a clipped NWell and an off-track pin are caught by those checks;
- planted faults, generated by code on fresh builds of dom_and2_1 and dom_or4_1: the footer removed fails LVS,
  a Metal1 spacing of 0.10 um fails DRC (M1.b);
- the abutment array has 0 DRC errors, and the same array with one faulty cell does not;
- extraction: Magic's transistors equal the schematic's (W and L compared; a changed width is caught);
  klayout-pex and Magic agree within 5 % on dom_and2_1's CLK->Z delay; two extractions of one GDS are
  byte-identical (Magic writes its capacitors in another order from run to run, sometimes with the two nodes
  swapped: four raw runs on dom_or4_1 gave four files; `extract.canonical_capacitors` sorts each node pair and
  the lines and renumbers them), and the canonical order comes out of shuffled and swapped input;
- sizing loop and LEF: see "The sizing loop" and "LEF" below;
- benches: the kit controls land within 10 % of the kit's Liberty at every point (typ, slow; schematic and
  extraction), every cell meets the droop limit at both corners, the figures are physical (slow slower than
  typ, extraction slower than schematic, evaluating energy above non-evaluating), the fast corner runs;
- planted fault: the keeper's gate tied to VDD on dom_and2_1 and dom_or4_1 fails the droop check at typ and
  slow, the same cells with their keeper pass;
- bad input: a measurement that never triggers (footer disconnected), a missing model section, a transient
  that cannot converge (two sources fighting) and a NaN each raise an error naming cell, corner and measurement;
- the comparison table beside the kit (`tests/sim/test_table.py`): our width equals the circuit-diagram
  dom_and2_1 CDL's as KLayout reads it (nine devices, the inverter fingers counted each) and what Magic extracts
  from every built cell; the kit's equals its own CDL as KLayout reads it, for every kit cell, and Magic's
  extraction of its GDS for the neighbours with fingered devices; `spice_value` reads the scale factors and
  refuses anything else, and a parser that drops them (640.00n read as 640 um) is caught by the CDL comparison;
  dom_and2_1 and sg13g2_and2_1 in the table's own run are faster at the light load than at the bench load at typ
  and slow, the ratio is the two delays' and the bench-load figures equal a session's without the light copies;
  with the whole table (`tests/project/test_reports.py`), every cell and neighbour is faster at the light load
  and every new figure has its precision;
- every cell's Magic extraction against its Verilog model, every input combination, both phases, typ and
  slow; dom_ao21_1 with the labels of A and C swapped and dom_ao22_1 with B and C swapped fail it, and so does
  dom_and2_1's layout against a model computing A | B or a model letting Z fall when the inputs fall in
  evaluate; a model whose Z is unknown is refused (`tests/sim/test_truth.py`);
- planted faults on fresh builds (`tests/check/test_checkers.py`): the footer removed (LVS), a Metal1 spacing of 0.10 um
  (DRC M1.b), the only contact from X to the output stage's gates removed (LVS) on dom_and2_1, dom_or4_1 and
  dom_maj3_1; an inner stack node cut (LVS) on dom_and2_1 and dom_maj3_1; dom_ao21_1 with the labels of A and C
  swapped fails LVS (the kit's port check, read from the lvsdb's log and its summary); the LVS damages of
  "LVS: what it compares" above;
- the clock buffer (`tests/size/test_clockbuf.py`): its committed load equals the measured one (8 CLK pins + 10 fF), its
  extraction meets the stated transition and its DC test at typ and slow, and a 10 kOhm leak from Z to VDD
  fails the DC test;
- views (`tests/views/test_views.py`): the committed Liberty (typ, slow) and Verilog equal the ones regenerated from
  source; OpenSTA reads our Liberty files with the kit's without an error or a warning (and warns on a broken
  copy); one arc per cell (CLK->Z rise; the buffer A->Z rise) re-simulated by the bench within 10 % of its
  Liberty value at both corners, and the regenerated Liberty with one arc halved (dom_and2_1 and dom_or4_1
  CLK->Z, dom_clkbuf_1 A->Z; typ and slow) is caught for that cell and no other; the Verilog models
  match every cell's truth table in Icarus (both phases, and Z held when the inputs fall in evaluate), and a
  model computing A | B or letting Z fall in evaluate is caught; every cell has its datasheet;
- the sizing loop: every committed sized cell, rebuilt from source, passes every check again within 1 % of its
  committed delays (all judged side by side); the recorded runs replayed (dom_or4_1 on the full grid to its
  committed cell, dom_and2_1 on 1 and 4 jobs to the same bytes, an infeasible target writing its report and no
  sizes), their decisive points judged again for real, and a stale, garbled, short or wrong fixture failing
  (see "The sizing loop");
- the ACS slice (`tests/blocks/test_acs.py`): the model and its tie rule, the committed cases and netlist equal the
  generated ones, the block uses every cell, every case passes in Icarus, and a mux with its select rails
  swapped or a cell around the slice fed the wrong input is caught;
- the flow (`tests/blocks/test_acs_flow.py`): the routed domino block's merged GDS has 0 kit DRC errors and matches in the
  kit's LVS, both routed netlists pass every case in Icarus, STA gives a period at typ and slow, and a LEF that
  does not match the merged cells is refused, and so is a netlist that is not the one `make acs` writes;
- committed reports and run folders (`tests/project/test_reports.py`): `reports/bench.md`, `reports/comparison.md` and
  `reports/comparison.json` written again from the session's own bench and table runs (the table is a fourth
  background stage beside the benches, the truth check and the views, all on the session's own cells) equal the
  committed files byte for byte, and a copy with one digit changed is caught on that line alone; every figure of
  the table has a stated precision; the typ and slow characterisation of dom_clkbuf_1 side by side (two workers
  on one cell, each in its own folder) give the committed Liberty's cell byte for byte; a test that writes or
  rewrites a tracked file fails the run. That last guard is on every session (`domino/project/treeguard.py`, wired in
  `tests/conftest.py`): the hash and modification time of every git-tracked file at the start and the end of
  the session, any difference named and the exit status set to 1;
- the blind-check harness (`tests/project/test_blindcheck.py`): every line it blinds is still in its source exactly once, a
  line that moved is refused, and its verdict flags a damage still caught, a failing control and a test that
  did not run.

### Extremes (`make extremes`, `domino/project/extremes.py`)

A worst, least or greatest value the library judges, reports or writes to a view gets a test that gives it
unequal inputs in both orders (the extreme placed at each position in turn, one figure past its limit while the
rest stay inside), and `make extremes` shows each such test fails when its choice is flipped: on a scratch copy of
the committed tree (`build/extremes/`, every cell kept) one `min` is written for a `max` (or a pair taken the other
way), that choice's tests run there and at least one case of each must fail; an unchanged copy runs them all and
must pass. `reports/extremes.md` (committed) lists every flip, the test that saw it and its first failure;
`tests/project/test_extremes.py` holds each flip's text in its source and the committed report against the list.
The extremes covered so far, and their tests:

| extremes | tests |
|---|---|
| the sizing loop: the violation's worst excess, the binding constraint, the grow step's move, the descent's move (a move that does not lower the objective is refused, so the descent always ends), the drawable shrink, the best path's answer, the closest infeasible path, the extraction ratio and the margins learnt from it, snapping into the grid, the report's lowest X; the droop excess furthest past its limit; the clock buffer's widest clock | `tests/size/test_search_choices.py` (a made-up landscape of two free widths whose answer is known by listing every point, given with the two widths' roles swapped), `tests/size/test_evaluate.py`, `tests/size/test_clockbuf.py` |
| the comparison table: the neighbour's slowest arc (every pin and edge) with its energy, its largest input; at the light load our slowest evaluating pattern, latest data input, the slower of the two, the buffer's slower edge | `tests/sim/test_table_choices.py` (made-up sessions, `tests/sim/made_up.py`) |
| the unmet list: the worst delay over its target, the slower of CLK->Z and the latest data input against the neighbour, the largest data input, the clock buffer's slower transition, the droop's nearest limit, a drive-2 cell's slowest point against drive 1, the CI time target of the most cores not above the run's | `tests/project/test_unmet_choices.py` |
| the Verilog specify triplets (named corners, their order); the Liberty precision's floor or share; a bench circuit's longest stop and finest step; the import layering's lowest links | `tests/views/test_views.py`, `tests/views/test_libchar.py`, `tests/sim/test_bench.py`, `tests/project/test_layering.py` |
| the bench's figures over the input patterns: the slowest evaluate and the slowest precharge (each with its pattern), the slowest Z edges, the largest evaluating energy and CLK charge over every evaluating pattern; each data input's latest arrival and largest charge over its switching patterns; the deepest charge-sharing dip and the highest glitch; the bench report's higher Z glitch | `tests/sim/test_figures_choices.py` (made-up sessions, three unequal values in every order) |
| every Liberty entry at every table point: the slowest delay and transition, the largest energy over the arc's patterns | `tests/views/test_libchar.py` (made-up sessions; and dom_or4_1 and dom_maj3_1 characterised, whose slowest precharge is every input high at each point tried) |
| the comparison table's columns: the latest data input, the largest data-input capacitance (CLK left out), the buffer's slower edge | `tests/sim/test_table_choices.py` |
| what a sizing verdict keeps and judges: the latest input, the largest data-input capacitance, the lowest X; the neighbour's slowest arc from the kit Liberty (every pin and edge) | `tests/size/test_evaluate.py`, `tests/size/test_targets.py` |
| the row facts: the ptap the lower and the ntap the upper full-width diffusion, the tie pitch the smallest gap (a copy of the kit's sg13g2_or4_1 with one tie removed) | `tests/test_rowfacts.py` |

Every `min(` and `max(` of `domino/` is one of these flips or is named in `extremes.NOT_FIGURES` (worker counts
and the progress lines' figures), which `tests/project/test_extremes.py` holds against `git grep`.

Which patterns are simulated. An evaluating pattern is one that makes Z rise; one "can occur" unless it holds two
inputs of a group the spec names `exclusive` (dom_mux2_1's S and SN, the two rails of the select). The bench and
the Liberty run every evaluating pattern that can occur for CLK->Z and for the precharge (dom_or4_1: 15 patterns,
where the minimal ones are 4), and every pattern of the other inputs under which a data input alone switches Z
for that input's arc. Charge sharing is run on the maximal non-evaluating patterns only (bench.maximal_false): a
pattern with an input taken away joins fewer inner nodes to X; `tests/sim/test_bench.py` simulates every
non-evaluating pattern of dom_ao22_1 and dom_maj3_1 at typ and slow and finds no deeper dip and no higher glitch
than the maximal ones give. A drive-2 cell slower than its drive-1 cell at any point of a Liberty table is a row of
the unmet list (`drive2.<cell>`): at the lightest load every drive-2 cell is, dom_or4_2 and dom_ao22_2 at most
points.

### Blind checks (`make blind`, `domino/project/blindcheck.py`)

A planted-damage test proves a check catches its damage; `make blind` proves each such test can fail. For each
checker (kit DRC verdict, kit LVS verdict, the extraction against the Verilog model, LEF pins on the GDS pins, the
Liberty re-simulation, the droop limit, the Verilog model check, the ACS case check, the kit-cell XOR, the import
layers, the quick marker's guard) it makes a scratch copy of the committed tree under `build/blind/` (only the six
cells the damage tests use: dom_and2_1, dom_or4_1, dom_maj3_1, dom_ao21_1, dom_ao22_1, dom_clkbuf_1), replaces
that checker's one detecting line with one that detects nothing, and runs its damage tests there: every one must
fail. An unchanged copy runs all 36 of them and must pass. Three copies run at a time (`--parallel`), each with
`DOMINO_JOBS` = cores / 3. It is not part of `make test` (it re-runs the damage tests eleven times). The report
holds no times (they are printed). Result, `reports/blind_checks.md`, 2026-12-17 at 5418817 (this machine, 8
cores, nothing else running): the control passed 36 of 36 (1440 s); with its detection removed, every damage test
of every checker failed (34 tests, each on an AssertionError of the test's own check, quoted in the report);
24 min from start to report.

How long CI takes. The run uses the cores the process may run on (its affinity, as `nproc` counts them, so a
CI runner's limit or `taskset` is honoured): the cells are built that many at a time, then the benches, the
every-combination check, the views' characterisation and the comparison table start side by side in the
background while the other tests run; ngspice runs one session per core. It prints each stage's wall time and
the 12 slowest tests at the end, then the unmet list. Nothing is skipped on any number of cores. Every test's
time is written to `build/test-times.xml`.

- **8 cores**: clean clone of 54e34cf (every input pattern in the bench and the Liberty), ../shared beside it, an
  empty HOME, both venvs created by the run, `CI=true /usr/bin/time -v bash .ci/run`, nothing else running,
  2026-12-18: **green, 814 passed, none skipped, `.ci/run` 1396 s (23.3 min)**, 5,234 CPU-seconds; stage walls:
  cells 58 s, truth 51 s, benches 339 s, characterisation 349 s, table 377 s; the unmet list (53 rows) printed
  last.
- **2 cores**: clean clone of 54e34cf, `CI=true taskset -c 0,1 /usr/bin/time -v bash .ci/run`, the same day, right
  after that commit's 8-core run (sizing trials pinned to the other six cores beside it): **green, 814 passed, none
  skipped, `.ci/run` 2579 s (43.0 min)**, 4,735 CPU-seconds; stage walls: cells 180 s, truth 90 s, benches 517 s,
  table 950 s, characterisation 1678 s; slowest: the ACS flow fixture 703 s, dom_or4_1's infeasible replay 192 s.

## Figures

Measured on this machine (8 cores) by `make` on 2026-12-16, every cell at its committed sizes (sized or, for
dom_cmp_1, its spec's); the rows of dom_mux2_1, dom_or4_1 and dom_clkbuf_1 re-measured on 2026-12-18 after their
sizing over every input pattern (`make cells`, 8 jobs: all 18 cells 0 DRC errors and LVS match), and those of
dom_and2_1, dom_mux2_1 and dom_or4_1 on 2026-12-20 after their re-sizing (`make cells JOBS=4` beside a sizing
run on 7 jobs, working tree of 28ba896: all 18 cells 0 DRC errors and LVS match). Sites are 0.48 um; transistor counts include every inverter finger. DRC is the kit's
run_drc.py `--no_density` with the extra rules on, flat mode; LVS is run_lvs.py deep mode. The DRC and LVS
seconds are per cell with the 18 cells checked 8 at a time while a sizing run used the other cores.

| cell | function (evaluate) | sites | transistors | DRC errors | LVS | DRC s | LVS s |
|---|---|---|---|---|---|---|---|
| dom_and2_1 | A*B | 8 | 9 | 0 | match | 20.1 | 7.2 |
| dom_and2_2 | A*B | 10 | 11 | 0 | match | 20.3 | 6.8 |
| dom_and3_1 | A*B*C | 10 | 10 | 0 | match | 21.1 | 6.6 |
| dom_and3_2 | A*B*C | 11 | 12 | 0 | match | 20.7 | 6.6 |
| dom_and4_1 | A*B*C*D | 11 | 11 | 0 | match | 20.3 | 6.9 |
| dom_and4_2 | A*B*C*D | 10 | 11 | 0 | match | 21.3 | 6.4 |
| dom_ao21_1 | (A*B)+C | 9 | 10 | 0 | match | 20.5 | 6.6 |
| dom_ao21_2 | (A*B)+C | 10 | 10 | 0 | match | 21.4 | 6.2 |
| dom_ao22_1 | (A*B)+(C*D) | 9 | 9 | 0 | match | 19.1 | 6.6 |
| dom_ao22_2 | (A*B)+(C*D) | 9 | 9 | 0 | match | 19.7 | 6.7 |
| dom_clkbuf_1 | Z = A (buffer) | 8 | 10 | 0 | match | 23.2 | 7.0 |
| dom_cmp_1 | (C*A)+(C*BN)+(A*BN) | 12 | 13 | 0 | match | 19.1 | 6.4 |
| dom_maj3_1 | (A*B)+(B*C)+(C*A) | 14 | 15 | 0 | match | 19.4 | 6.5 |
| dom_mux2_1 | (A*S)+(B*SN) | 10 | 11 | 0 | match | 20.7 | 6.1 |
| dom_or2_1 | A+B | 8 | 7 | 0 | match | 18.5 | 6.6 |
| dom_or2_2 | A+B | 9 | 9 | 0 | match | 18.7 | 6.4 |
| dom_or4_1 | A+B+C+D (footer in 3 fingers) | 13 | 13 | 0 | match | 22.9 | 6.9 |
| dom_or4_2 | A+B+C+D | 10 | 9 | 0 | match | 17.8 | 5.6 |

The abutment array (every cell between sg13g2_inv_1 and sg13g2_fill_1, mirrored, two rows sharing VDD): 0 DRC
errors (deep mode, 40 s). The stages, run here partly side by side: cells, array, benches and truth check 11.5 min in one
`make` (most of it the two single-threaded bench sessions, 290 s typ and 304 s slow as `make bench` printed them), the
table 3.5 min, the views 14 min (the characterisation 818 s of wall time for both corners, 6 sessions at a
time while the table ran; the sessions summed to 2398 s at typ and 2060 s at slow, the longest dom_maj3_1 at typ,
234 s), the ACS Icarus check 15 s. Not timed as one uninterrupted `make`.
Every cell meets the droop limit at both corners in both views (72 rows, none failing); the kit controls land
within 9.2 % of the kit's Liberty at every point. The truth check: 178 input combinations of 18 cells, 0
mismatches at typ and at slow (again 0 with the check against the Verilog models, inputs also falling during
evaluate, in the clean-clone CI run of aa9dac3). The re-simulation check, computed from the committed Liberty files and
`reports/bench.md`: largest error +4.6 % (dom_and4_1, slow, CLK->Z rise: Liberty 387.3 ps, bench 370.3 ps; the
Liberty's run evaluates from a first precharge, the bench's from a second cycle).

Beside the kit (`reports/comparison.md`, typ, same slew and load, both extracted): our cells are 8-14 sites
against the kit's 5-10; CLK->Z over the kit's slowest arc is 0.45 (dom_or4_1) to 0.97 for the sized cells,
and above 1 where the neighbour is an inverting single stage (dom_ao22_1/2 beside sg13g2_a22oi_1: 1.19/1.23)
or the cell is infeasible (dom_cmp_1: 1.23); energy per evaluating cycle is 0-20 % above the kit's energy per
input cycle, input capacitance (data pins) lower, because the data inputs drive one NMOS each.

The ACS slice (`reports/acs4.md`): the domino block (115 cells: 66 domino gates, 14 dom_clkbuf_1 -- 9 of
ours, 5 that the resizer inserted, since its Liberty function is a buffer and it is not on the don't-use
list --, 31 flip-flops and 4 kit inverters; 3075 um2) routes with 0 kit DRC errors and an LVS match; STA periods
2.318 ns typ / 3.713 ns slow against 1.546 / 2.445 ns for the static RTL with kit cells (90 cells, 922 um2); power
at a 10 ns clock with the exhaustive simulation's activity 0.701 / 0.547 mW against 0.411 / 0.332 mW. These are
from `python -m domino.cli acs-flow --jobs 8` on 2026-12-20 (the working tree of 495651e, nothing else running),
with dom_and2_1, dom_mux2_1, dom_or4_1 and the clock buffer re-sized by today's loop; with the cells before that
re-sizing the same flow gave 2.294 / 3.674 ns and 0.713 / 0.558 mW, and with the previous release's Liberty
(minimal patterns only) 2.226 / 3.562 ns and 0.720 / 0.562 mW (the flow is timing-driven, so the placement
follows the Liberty). The domino block is slower than the static one: 1.50 x its period at typ.
The domino gates get half of the cycle (they evaluate in clk's low phase) and their clock reaches them through
an inverter and a clock buffer; the static block spends the whole cycle. Both routed netlists pass all 16384
cases. Flow wall time (printed by `make acs-flow`; the report holds no times): ORFS 83 s, DRC 65 s, LVS 15 s
for the domino block (the first, cold run took 155 s of flow); the run that regenerated the report with
`OR_SEED = 42` (a clean clone of acc7e82, other work on the machine): ORFS 109 s, DRC 44 s, LVS 8 s, and every
figure of `reports/acs4.md` as before.

## The sizing loop (`make size`, `domino/size/search.py`)

For one cell spec it finds the point with the **fewest 0.48 um sites** that meets the spec's delay targets and
the droop limit at typ and slow; ties are broken by the energy of an evaluating cycle at typ, then CLK->Z at
typ, then the parameter tuple, so the answer is unique. Parameters and grid (um): stack, footer 0.30-0.95;
precharge 0.30-1.20; keeper W 0.15-0.60, L 0.13-0.63; inverter N 0.30-0.95, P 0.30-1.20 per finger,
1-6 fingers; 0.05 grid; footer fingers 1, 3, 5; precharge fingers 1-3 (at most the footer's); network fingers
1-2 (an OR network or a two-high stack; the macro refuses the networks it cannot fold, a cheap rejection at the
screen).

- **Targets** come from the spec (`targets: {neighbour_fraction: 1.0}`): CLK->Z and the latest data->Z at most
  the slowest arc of the spec's kit neighbour, read from the kit Liberty at the bench's slew (0.0966 ns) and
  load (0.0234 pF) at the same corner (`domino/size/targets.py`). dom_and2_2 ... dom_mux2_1 (the cells not
  re-sized to beat their neighbours) keep these parity targets. A spec may instead take the neighbour's slowest arc as the
  comparison table measures it (`neighbour_measured: true`: our bench on the kit's own GDS, read from
  `reports/comparison.json`), and add two limits checked at the screen and after extraction like the delays:
  `input_cap_vs_neighbour` (every data input's capacitance at most that fraction of the neighbour's largest
  input capacitance, as the table measures it) and `precharge_ps` (CLK falling -> Z falling, per corner). The
  three cells sized to beat their kit neighbours state them (see "The cell set").
- **Screen** (cheap, prunes): the macro run (sites, or the macro's refusal: the row height limits) then the
  schematic at typ and slow (each point and corner its own ngspice run). **Accept** only after
  `evaluate.evaluate`: kit DRC 0 errors, kit LVS match, Magic extraction, extracted delay and droop at both
  corners. The report names the check that rejected each point.
- **Search**: a start the macro cannot draw is first shrunk until it can be; grow (most violation-reducing
  one-step move) until the screen passes; descend (best screen-passing move by the objective) at steps 0.20,
  0.10, 0.05 um (a finger count by its step, either keeping the finger's width or the total width: the
  inverter's widths, the footer's, the precharge's, the network's); then the **floor-plan pass**
  (`Loop.floor_plan_pass`): every other floor plan (inverter, clock and network finger counts, `search.FLOOR`;
  36 on the grid) whose start needs no more sites than the point reached, the start being that point refitted
  to the plan (the total width kept, or the widths per finger where the macro cannot draw that), grown and
  descended with the plan fixed (a plan that has not met the screen in `PLAN_ROUNDS` = 10 rounds of moves is
  given up, and stays given up at tighter margins); the best point by the objective is descended once more
  and confirmed. If the
  extraction misses a target that the schematic met, the screen's targets are tightened to the measured
  extracted/schematic ratio of the stated figures (the margin; the real targets never change) and the loop grows and descends
  again. The path's margin is the largest ratio any rejection measured, and each floor plan keeps its own; a
  path that would end infeasible first searches again, alone and with the plan fixed, each floor plan whose
  own margins are below the path's (`Loop.plan_retry`, the least margin first, from its last rejected point;
  at most `CONFIRMS` = 6 confirmations): a layout that extracts faster is not shut out by a margin learnt on
  another floor plan. This runs only where a path would otherwise end infeasible; a path that ends on an
  accepted point is not searched again this way. An accepted point is **polished** (`Loop.polish`): its
  one-step neighbours at the finest step and every trade (one width up 0.05 um, another down) are screened at the point's own extracted/schematic ratio
  less 1 % (`NEIGHBOUR_SLACK`: a neighbour's ratio differs from the point's; never below 1), and those better by
  the objective are confirmed in its order; the first accepted becomes the point, until none is (at most
  `POLISH_CONFIRMS` = 30 confirmations; with 12, dom_or4_1's oversized path stopped two steps short of the
  cell its spec's path reached). If grow cannot improve at the finest step, the path ends; if no path reached
  an accepted point, the loop exits 1 and prints the best point, its violation, the binding constraint and the targets; nothing is
  written.
- **Multi-start**: one path from each of the given start, the spec's own start and the oversized start (every
  width 3x the spec's, 6 inverter fingers, the spec's clock and network finger counts); the best accepted point
  by the objective wins. Each start alone (`make size PATHS=spec` or `PATHS=oversized`; the recorded runs
  below, on the full grid, from caches holding the verdicts of the same inputs, 2026-12-19/20, this machine):
  dom_and2_1 at the parity targets its committed cell met, from its spec's start 1145 points screened and 6
  confirmed, from the oversized start 1365 and 5, both ending on the committed 8-site cell; dom_or4_1 at its
  0.45 x targets, from its spec's start 1343 and 16 (the path ends infeasible at the margin its third rejection
  learnt, and the floor-plan retry finds the cell), from the oversized start 1754 and 23, both ending
  on the committed 13-site cell; dom_mux2_1 from its spec's start 846 and 7 (10 sites). The loop before the
  floor-plan pass, the polish and the retry ended elsewhere: dom_and2_1 at 10 sites from its spec's start
  (576 points) and 13 from the oversized start (549), dom_or4_1 infeasible from its spec's start (494) and at
  the 13-site cell committed before from the oversized one (733), dom_mux2_1 at 12 sites (337). The new
  passes cost 2 to 2.7 times the points.
- **Deterministic**: every choice is ordered by a key and every point is simulated alone, so 1 job and N jobs
  write the same bytes (tested). Verdicts are cached in `build/cache/` by their digest (`evaluate.point_key`:
  the cell, the point, the targets, the corners, the tools, our deciding sources, the macro and the kit's files,
  see the tests below); a rerun with nothing changed
  simulates, draws and checks nothing (tested by counting: zero drawings, ngspice sessions, DRC, LVS and
  extractions).
- **Point budget, paths**: `Loop`/`size_cell` take `max_points` (`--max-points N`), a budget by count of screened
  points; a round of moves that would pass it is not screened, and the run stops with an error naming the budget
  (exit 2, nothing written; not an infeasible verdict). `paths` chooses which of the given, the spec's and the
  oversized start are searched (default all three). No loop decision depends on wall time.
- **ngspice** runs single-threaded (`set num_threads=1` added to the kit's .spiceinit copy), one process per
  core: with ngspice's default OpenMP threads 8 sessions side by side took 20-90 s each against 1.6 s alone.

Results of the first two cells, from the release that introduced the loop and (the last two rows) from today's loop (committed;
`reports/sizing_<cell>.md` lists the path and every point screened with the check that rejected it; every
cell's result is in "The cell set" below). Delays on the Magic extraction at 0.0966 ns input slew and 0.0234 pF
load:

| cell | sites (at the spec's sizes) | sizes | CLK->Z typ / slow ps | data->Z typ / slow ps | target ps | X min typ / slow V (limit 1.02 / 0.918) | E eval typ fJ |
|---|---|---|---|---|---|---|---|
| dom_and2_1 | 8 (8) | stack 0.80, foot 0.85, pre 0.30, keeper 0.15/0.33, inverter 2 x (0.90 P, 0.30 N) | 168.1 / 251.1 | 166.0 / 245.0 | 171.4 / 254.5 | 1.195 / 1.076 | 60.1 |
| dom_or4_1 (at parity, before) | 9 (11) | stack 0.60, foot 0.55, pre 0.30, keeper 0.20/0.13, inverter 1 x (0.70 P, 0.30 N) | 261.3 / 393.1 | 250.6 / 372.1 | 299.5 / 455.7 | 1.200 / 1.080 | 58.6 |
| dom_or4_1 (at 0.45 x its neighbour, every input pattern) | 13 | stack 0.80, foot 3 x 0.60, pre 0.45, keeper 0.15/0.33, inverter 2 x (0.85 P, 0.30 N) | 141.2 / 210.6 | 142.7 / 204.0 | 144.4 / 223.9 | 1.200 / 1.080 | 69.7 |
| dom_and2_1 (re-sized: floor-plan pass and polish) | 8 | stack 0.85, foot 0.85, pre 0.30, keeper 0.15/0.33, inverter 2 x (0.80 P, 0.30 N) | 169.7 / 252.9 | 166.9 / 246.3 | 171.4 / 254.5 | 1.194 / 1.075 | 59.5 |
| dom_or4_1 (re-sized: floor-plan pass, retry and polish) | 13 | stack 0.65, foot 3 x 0.50, pre 0.40, keeper 0.15/0.38, inverter 2 x (1.05 P, 0.30 N) | 142.9 / 214.3 | 144.3 / 207.2 | 144.4 / 223.9 | 1.200 / 1.080 | 68.1 |

Benchmark (this machine, 8 cores, empty cache), per path: dom_and2_1's spec path 5.9 min, 297 points
(50 points/min; layout 661 s, schematic simulation 1232 s, DRC 18.2, LVS 6.6, extraction 0.5, extracted
simulation 5.9 s, summed over the parallel workers); its oversized path about 8.5 min. dom_or4_1 (more
scenarios per point): spec path 7.1 min, 232 points (32 points/min; layout 498, schematic 1618, DRC 19.5,
LVS 7.5, extraction 0.6, extracted simulation 10.4 s); oversized path 6.2 min, 250 points (40 points/min).
The macro runs (KLayout start-up, about 2.2 s each) and the schematic screen are nearly all the time; DRC, LVS
and extraction run only on the few confirmed points (2-4 per cell).
A whole sizing run (both reference paths, empty cache, inside the test suite with nothing else running):
dom_and2_1 13.5 min, dom_or4_1 11.6 min.

Tests: grid moves; the point budget (a real run stopped after its first point); the committed sizes of every
sized cell rebuilt from source pass every check again within 1 % of their committed delays (side by side; a
result sized for other targets than its spec's states stands only beside an INFEASIBLE report of the spec's, and
is judged against the targets it met). Their drawing and kit DRC and LVS verdicts are the test session's build of
each cell from its spec (`evaluate(checked=...)` takes a build only when its macro parameters and schematic are
the point's, and refuses it otherwise, tested); the schematic screen, Magic extraction and extracted delay and
droop run in the test. The runs of the loop are **replayed from recorded verdicts**:

- **The recorded runs** (`tests/size/runs.py`), each one path alone on the full grid `search.GRID` (checked
  against the committed grid) with a point budget about 1.3 x the points it screened when recorded:
  `dom_and2_1_spec_path` and `dom_and2_1_oversized_path` (dom_and2_1 at the parity targets its committed cell
  met, from its spec's start and from the oversized start), `dom_or4_1_spec_path` and
  `dom_or4_1_oversized_path` (dom_or4_1 at its 0.45 x targets, the same two starts), `dom_mux2_1_spec_path`
  (from its spec's start), each ending on its cell's committed point; `dom_and2_1_narrow` (dom_and2_1 on a grid
  narrowed around its committed point, at the targets it met) and `dom_and2_1_infeasible` (60 % of
  dom_and2_1's spec targets on a narrowed grid: reported infeasible, exit 1). The tests
  `test_spec_start_converges_to_the_committed_cell` and `test_oversized_start_converges_to_the_committed_cell`
  replay the one-path runs and assert the committed sizes, sites, targets and figures, the start the log names,
  and every recorded verdict read. `make size-fixtures` (`RUNS=` names some) runs each
  for real from an empty cache (`build/size-fixtures/<run>/`) and writes every verdict the loop read to
  `tests/size/fixtures/<run>.json` (committed): the point, the targets it was judged against (the screen
  margin of the moment), screen or confirmation, the verdict without its seconds, each under its digest.
- **The digest** (`evaluate.point_key`, also the key of `build/cache/`): the cell (name, network, ports, drive),
  the point, the targets, the corners and `evaluate.inputs()`: the versions of klayout, ngspice, Magic and the
  klayout module; our deciding sources (`evaluate.DECIDING_MODULES`, every module `evaluate.py` imports at any
  depth, as a test checks; a Python module by its syntax tree, so a comment or a docstring changes nothing);
  every `macros/**/*.rb`; the kit's ngspice folder, DRC and LVS decks, layer table, Magic technology and the
  standard cells' LEF and GDS.
- **The gate** (`domino/size/replay.py`): a fixture that is missing, not JSON or of another shape, one whose
  recorded inputs differ from today's (the changed ones named), one holding an entry not under its own digest,
  a replay that asks for a point the fixture does not hold (never evaluated instead) and a fixture holding a
  verdict the replay never read each fail in one line naming `make size-fixtures RUNS=<run>`.
- **The decisive points**, judged again for real after each replay and compared field by field with their
  recorded verdicts (`replay.decisive`, `replay.reevaluate`, `replay.differences`): the accepted point (layout,
  kit DRC, kit LVS, Magic extraction, both corners) and, for each parameter, its one-step-cheaper neighbour
  (0.05 um, or one finger fewer with the widths kept) as the loop judged it at the accepted path's screen
  margin, screened again by the loop's own batch drawing and ngspice; for the infeasible run, the best point
  reached and every one-step neighbour. The accepted point and its neighbours where the grid holds one below
  it (each with the verdict that decided it: a confirmation where the polish confirmed it): dom_mux2_1 and
  dom_and2_1 from either start, 5 (pre_w, keep_w, invn_w, clk_nf, pre_nf and net_nf sit at their minimum;
  on dom_and2_1 one of them a confirmation); dom_or4_1 from either start, 7 (two of them confirmations);
  dom_and2_1's narrowed run: the accepted point and 2 neighbours, screened on 1 and on 4 jobs, and the two
  replays write the same bytes.
- **Planted in copies of the fixtures** (`tests/size/test_replay.py`): a changed source, an entry moved off its
  digest, a missing file and five garbled ones, a screen removed, an extra valid verdict, and three wrong
  verdicts, one at a time among right ones (dom_mux2_1's accepted typ CLK->Z halved, its slow data->Z off by
  its last digit, 0.01 ps, and a rejected neighbour's schematic CLK->Z swapped between typ and slow): each
  fails, a wrong verdict on exactly the point planted. The comparison is exact: the recorded and the real
  verdicts agreed to the last digit on every decisive point.

What the replay does not show: that the loop, run for real, still takes the recorded path. A fixture is current
only while every input of its digest is; any change to them fails the tests until `make size-fixtures` records
the runs again (`CACHE=DIR` reads the verdicts already judged at the same inputs from a cache). The runs were
recorded on this machine (8 cores) on 2026-12-19/20 with `python -m tests.size.runs --cache DIR RUN` beside
other runs, each from a cache seeded with the previous recording's verdicts where the inputs were the same:
dom_and2_1_spec_path 1361 s and dom_and2_1_oversized_path 1598 s on 1 job, dom_mux2_1_spec_path 1709 s on 1
job, dom_or4_1_spec_path 3522 s then 2744 s on 3 jobs (recorded again once the retry was added),
dom_or4_1_oversized_path in three runs on one cache (about 110 min on 3 jobs, stopped to give it more
jobs, 3423 s on 6 jobs, then 1206 s on 7 jobs once the polish's cap was raised from 12 to 30 confirmations); dom_and2_1_narrow and dom_and2_1_infeasible recorded again on 2026-12-19 (the search
changed; their verdicts did not). The full searches (the multi-start from every start) stay in `make size`.

What the convergence tests show, and what they do not. They show that at these targets, with today's
sources, kit and tools, the loop started from the spec's start alone and from the oversized start alone ends on
the same committed cell for dom_and2_1 and dom_or4_1 (the statement of work's acceptance), and from its spec's
start on dom_mux2_1's. They do not show that a committed cell is the cheapest point of the grid: the loop is a
local search (grow, descend, a floor-plan pass that gives a floor plan up after `PLAN_ROUNDS` rounds of moves,
a retry of the floor plans a path's margin shut out, a polish of one-step moves and trades), its screen is a
schematic estimate corrected by a learnt margin, and the grid (11 parameters, about 1.2 x 10^10 points) is
never listed. Only the made-up landscapes of `tests/size/test_search_choices.py`, where every point is listed,
compare the loop's answer with the cheapest point. Which cells were sized with this loop: dom_and2_1 and
dom_or4_1 from each start alone and from both (2026-12-19/20), dom_mux2_1 from its spec's start (2026-12-19);
the other cells keep the sizes an earlier loop gave them (their sizing reports name it), and dom_and2_1's
spec-target INFEASIBLE report was not run again. Since the release that introduced the loop the screen draws
each round's points with one KLayout start per batch (`layout.draw_batch`), and a point whose bench fails is a
rejection.

## The cell set (`cells/*.yaml`)

| cell | function in evaluate (Z = 0 in precharge) | pins | kit neighbour (table, targets) |
|---|---|---|---|
| dom_and2/3/4_1, _2 | A*B, A*B*C, A*B*C*D | A B (C D) CLK Z | sg13g2_and2/3/4_1, _2 |
| dom_or2_1, _2; dom_or4_1, _2 | A+B, A+B+C+D | | sg13g2_or2/or4_1, _2 |
| dom_ao21_1, _2 | (A*B)+C | | sg13g2_a21o_1, _2 |
| dom_ao22_1, _2 | (A*B)+(C*D) | | sg13g2_a22oi_1 (the kit has no a22o) |
| dom_maj3_1 | majority, the full adder's carry: (A*B)+(B*C)+(C*A) | A B C | sg13g2_a21o_1 (no sg13g2_fa_1 in this kit) |
| dom_cmp_1 | the comparator bit of the equaliser thesis ("Digitaler elektronischer Entzerrer für die optische Datenübertragung mit bis zu 43 Gbit/s", section 4.2.6.1 "Linearer Komparator", Tabelle 4.10 and Gl. 4.17): C_out = A*BN + C*(A+BN), network (C*A)+(C*BN)+(A*BN) | A = S0,i; BN = not S1,i (dual rail); C = C_in,i | sg13g2_a21o_1 |
| dom_mux2_1 | (A*S)+(B*SN), dual-rail select | A B S SN | sg13g2_mux2_1 |
| dom_clkbuf_1 | static buffer Z = A, drives the CLK pins of 8 domino cells | A Z | sg13g2_buf_2 |

Each spec lists its ports in the cell's port order, one `{name, direction, use}` line per pin (direction input,
output or inout; use data, clock, power or ground): the data inputs, `CLK` (input, clock), `Z` (output, data), `VDD` (inout, power), `VSS` (inout, ground);
the clock buffer has no clock. The spec check refuses a bad port list in one line (an unknown direction or use,
a use that does not go with its direction, a name twice, data inputs other than the network's, no or a second
clock, output or rail). The schematic netlists, the LEF (DIRECTION, USE), the Liberty pin groups (`clock :
true`; the function `CLK*(network)` when the cell has a clock), the Verilog module and its specify paths and the
datasheet's pin table all read the ports; nothing else makes up a pin list.

`exclusive: [[S, SN]]` (dom_mux2_1) names groups of data inputs of which at most one is high in an evaluate
phase: the two rails of one dual-rail signal. A pattern with two of a group high never occurs, so the benches and
the Liberty do not run it (the truth check still runs every combination against the Verilog model). The spec
check refuses a group that names anything but two or more different data inputs, or an input in two groups.

Drive 2 (`drive: 2` in the spec) means the benches, the targets and the table use twice the bench load
(0.0468 pF) and the neighbour's `_2` cell at that load. Delay targets are stated in each spec before sizing:
`neighbour_fraction: 1.0`, CLK->Z and the latest data->Z no slower than the kit neighbour's slowest arc at the
same slew, load and corner (its Liberty). The statement of work suggests 60 %. Not measured on the full grid here: the
full-grid sizing of dom_and2_1 reached 0.98 of its neighbour (168.1 vs 171.4 ps typ) with the row's height
limit binding, and 60 % (102.8 ps) is reported infeasible on the loop's narrowed test grid.

**Three cells sized to beat their neighbours.** With clock and network fingers in the template (and
in the loop's grid), three specs state faster targets before sizing, on the Magic extraction at the bench point,
typ and slow: dom_or4_1 at most 0.45 x sg13g2_or4_1, dom_and2_1 at most 0.80 x sg13g2_and2_1, dom_maj3_1 at most
0.80 x sg13g2_a21o_1 (each neighbour's slowest arc as the comparison table measures it), every data input's
capacitance no larger than the neighbour's largest input, and a precharge delay no slower than the cell before
(the values of reports/comparison.json before the issue, rounded up). Results (2026-12-17, the loop on the full
grid, logs in `reports/sizing_<cell>.md`):

- **dom_or4_1: met**, re-sized with the floor-plan pass, the retry and the polish (2026-12-20): 13 sites,
  footer 3 x 0.50, stack 0.65, precharge 0.40, keeper 0.15/0.38, inverter 2 x (1.05 P / 0.30 N); CLK->Z
  142.9 / 214.3 ps and data->Z 144.3 / 207.2 ps (typ / slow) against 144.4 / 223.9; precharge 319.5 / 507.6 ps
  (limits 333.5 / 528.2); largest data input 1.93 fF; 68.1 fJ (the cell before: 69.7). Each start alone ends
  on it (see "Multi-start"); the committed result and report are the multi-start from both starts on the two
  runs' merged caches (2952 points screened, 30 confirmed, nothing evaluated again, so the report's stage
  seconds are empty). Before that, sized again with every input pattern simulated
  (2026-12-18): 13 sites (was 9): footer
  3 x 0.60, stack 0.80, precharge 0.45, keeper 0.15/0.33, inverter 2 x (0.85 P / 0.30 N); CLK->Z 141.2 / 210.6 ps
  and data->Z 142.7 / 204.0 ps (typ / slow) against 144.4 / 223.9; precharge (every input high, the slowest)
  307.6 / 491.9 ps (limits 333.5 / 528.2); largest data input 2.30 fF (or4_1: 3.68). 1227 points screened, 5
  confirmed; the oversized start found it, the spec's path ended infeasible (its all-high precharge and data->Z
  at typ past their limits). The cell sized before the patterns (footer 3 x 0.50, precharge 0.35) met its
  precharge limit only on the minimal pattern: every input high, it took 361.0 / 565.5 ps. The run that wrote
  the committed report (`python -m domino.cli size dom_or4_1 --jobs 6`) read every verdict from the verdict
  cache: the oversized path's from its own run just before (733 points, 27 min on 6 jobs beside other runs), the
  spec path's from the committed fixture `dom_or4_1_spec_path` (the same digests), so its report's stage
  seconds are empty.
- **dom_and2_1: infeasible** from both starts. Binding: the data-input capacitance (3.70 fF at typ: a folded
  stack doubles the input's gate, and the extraction adds 37 % of wiring to the schematic's), then data->Z; the
  closest confirmed extraction was 145.8 ps at typ against 140.2 (0.83 x) with stack 0.85, footer 5 x 0.75,
  inverter 3 fingers (14 sites). The cell keeps the sizes it was sized with for parity (8 sites, 0.96 x); its
  sized JSON names those targets.
- **dom_maj3_1: infeasible** from the spec's start (`--no-oversized`). Binding: the data-input capacitance (each
  input drives two gates joined by one pin bar: 4.57 fF extracted against a21o_1's 4.015), then delay (175.6 ps
  typ, 0.86 x, at 15 sites with a 3-finger footer). It keeps its parity sizes. The five-transistor form
  A*(B+C)+B*C has no row order in this template (an inner net of three transistors with two pin zones); the
  unmet list keeps it.

The unmet list keeps the three targets' rows, the two cells' input capacitance and the further targets
(0.36 / 0.70 / 0.70 x) until they are met.

Sizing results (`cells/<cell>.sized.json`, `reports/sizing_<cell>.md`; delays on the Magic extraction at
0.0966 ns input slew and each cell's load; "spec start only" = run with `--no-oversized`, one path):

| cell | sites | CLK->Z typ / slow ps | latest data->Z typ / slow ps | target typ / slow ps | starts searched |
|---|---|---|---|---|---|
| dom_and2_1 | 8 | 169.74 / 252.85 | 166.93 / 246.31 | 171.4 / 254.5 (parity; the spec's 140.2 / 209.5 with its input limit INFEASIBLE) | spec + oversized, each alone converging to this cell (re-sized with the floor-plan pass and polish: footer 0.85, inverter 0.80 P instead of 0.90, 59.5 fJ instead of 60.1) |
| dom_and2_2 | 10 | 195.69 / 294.58 | 193.02 / 288.96 | 198.5 / 295.3 | spec start only |
| dom_and3_1 | 10 | 201.84 / 304.2 | 196.53 / 296.58 | 208.0 / 316.6 | spec start only |
| dom_and3_2 | 11 | 243.5 / 371.29 | 238.87 / 364.8 | 244.2 / 373.9 | spec + oversized (the spec's start ended infeasible by 0.45 %; the oversized start was accepted) |
| dom_and4_1 | 11 | 242.56 / 370.31 | 237.92 / 364.41 | 250.8 / 388.7 | spec start only |
| dom_and4_2 | 10 | 290.26 / 444.33 | 286.52 / 439.22 | 295.9 / 460.8 | spec start only |
| dom_ao21_1 | 9 | 193.42 / 290.86 | 187.56 / 279.59 | 196.9 / 292.8 | spec start only |
| dom_ao21_2 | 10 | 228.08 / 345.01 | 222.27 / 334.51 | 235.2 / 350.3 | spec start only |
| dom_ao22_1 | 9 | 219.95 / 332.35 | 213.65 / 320.8 | 226.0 / 334.4 | spec start only (sized again over every input pattern) |
| dom_ao22_2 | 9 | 355.82 / 542.28 | 342.07 / 523.26 | 360.9 / 546.6 | spec start only (sized again over every input pattern) |
| dom_maj3_1 | 14 | 195.15 / 292.47 | 185.82 / 278.42 | 196.9 / 292.8 (parity; the spec's 162.9 / 245.7 with its input limit INFEASIBLE) | spec start only |
| dom_mux2_1 | 10 | 203.27 / 306.18 | 197.32 / 295.41 | 204.8 / 306.4 | spec start only (re-sized with the floor-plan pass and polish: 12 sites before, with a 3-finger footer) |
| dom_or2_1 | 8 | 185.15 / 274.38 | 176.62 / 258.58 | 187.6 / 280.0 | spec start only |
| dom_or2_2 | 9 | 227.78 / 342.27 | 223.43 / 331.21 | 230.2 / 343.3 | spec start only |
| dom_or4_1 | 13 | 142.91 / 214.25 | 144.33 / 207.24 | 144.4 / 223.9 (0.45 x or4_1, measured; input and precharge limits met) | spec + oversized, each alone converging to this cell (re-sized with the floor-plan pass, retry and polish: stack 0.65, footer 3 x 0.50, precharge 0.40, keeper 0.15/0.38, inverter 2 x (1.05 P, 0.30 N), 68.1 fJ instead of 69.7; before: stack 0.80, footer 3 x 0.60, precharge 0.45, keeper 0.15/0.33, inverter 2 x (0.85 P, 0.30 N)) |
| dom_or4_2 | 10 | 359.23 / 547.41 | 339.59 / 517.54 | 363.0 / 552.5 | spec start only |
| dom_cmp_1 | 12 (spec sizes) | INFEASIBLE | | 196.9 / 292.8 | spec start only |
| dom_clkbuf_1 | 8 | Z transition 58.62 / 94.27 ps (fall; rise 60.21 / 93.21) at 40.61 fF | | 96.6 / 96.6 | its own grid (clockbuf.py); re-sized (2026-12-20, `python -m domino.cli size dom_clkbuf_1 --jobs 8`, 96 candidates, 17 passing the screen) for the library it drives: 8 CLK pins of dom_or4_1 re-sized (3.827 fF each, its 3-finger footer of 0.50 um and 0.40 um precharge, the widest clock devices of the library) instead of 4.54 fF; 4 output fingers of 0.60 N / 1.00 P instead of 5, the first stage 0.70 N / 1.10 P as before |

**dom_cmp_1 is infeasible at parity with sg13g2_a21o_1** from the spec's start: the best point (stack 0.85,
footer 0.85, precharge 0.30, keeper 0.15/0.63, 3 x (0.95 P / 0.30 N)) is 279.7 ps on the schematic at slow
against the 270.2 ps the tightened screen needed (the extraction was 8.4 % slower than the schematic); its
report keeps the target, and the cell ships with its spec's sizes (DRC, LVS and the truth check pass). The same
function in dom_maj3_1's transistor order, (A*B)+(B*C)+(C*A), met the same target at that very point (14 sites):
the comparator's order, carry next to X, (C*A)+(C*BN)+(A*BN), draws with more X wiring. Not run: the
comparator with the oversized start or in the majority's order (a design change to state in its spec).

The precharge clock buffer (`kind: buffer`, `domino/size/clockbuf.py`): its stated load is `fanout` (8) CLK pins of
the library's domino cell with the largest clock devices (footer and precharge width, every finger counted), measured by the schematic bench at typ, plus 10 fF
of wire; its target is a Z transition (20-80 %) no slower than the 0.0966 ns slew every domino bench assumes,
at typ and slow, with its DC test passed (switching threshold within 15 % of VDD of VDD/2, output levels within
1 % of the rails). The search draws a small grid (output fingers 1-6, four output-stage and two first-stage
sizes), screens all of it in one schematic session per corner, and takes the first by (sites, energy) that
passes kit DRC, kit LVS and the extracted benches; the measured load and the result are in
`cells/dom_clkbuf_1.sized.json`.

Every cell, at every input combination and in both phases, is simulated from its Magic extraction at typ and
slow and compared with its Verilog model (`make truth`, `domino/sim/truth.py`). Both run one schedule
(`truth.TRUTH_*`): two precharge-evaluate cycles, the inputs rising before CLK, falling in precharge after the
first evaluate and during the second (where Z must hold); Z is read at the end of every phase. The expected
values are the committed models' in Icarus, with the corner's specify delays (typ: typ, slow: max) and the
ngspice ramps as steps at their 50 % points; the extraction's Z must be within 20 % of that rail. The models
themselves are checked against the specs' truth tables (`tests/sim/test_truth.py`). The check's circuit runs at
a 50 ps step bound (`truth.TRUTH_STEP_PS`): Z is read as a level, which ngspice's own error control keeps within
1 mV of a 1 ps run (`truth.TRUTH_PRECISION_V`; measured at most 0.40 mV on 6 cells at typ and slow, 0.47 mV on
dom_or4_1 at 200 and 400 ps, where the bound no longer sets the step, so no coarser bound fails it; the test
holds dom_or4_1's 16 combinations at typ within it).

## The comparison table (`make table`, `reports/comparison.md`)

Every cell beside its nearest kit cell, both measured by the same benches on Magic extractions (ours from the
generated GDS, the kit's from its own GDS), at the bench slew, the cell's load and each corner: sites, CLK->Z,
data->Z, precharge delay, energy per evaluating cycle, input capacitance and droop for ours; sites, slowest arc,
energy of one rise-fall cycle of that input and largest input capacitance for the kit's. The same figures go to
`reports/comparison.json` for the datasheets. Reported, not pass marks. Both files are written from the figures
rounded to one stated precision per field (`table.PRECISION`: ps and fJ to 1e-4, fF to 1e-5, nW and V to 1e-6,
about the 7 digits ngspice's `meas` gives), so a rebuild of the same cells gives the same bytes (tested) and the
datasheets print what the table prints. Coarser rounding (ps 0.01, fJ 0.001, fF 0.001, V 1e-4, nW 1e-3) moved 8
printed figures of the table and 13 of the datasheets by one in their last digit (a value rounded twice).

Beside the kit, each corner has a second table, and `reports/comparison.json` a `beside_kit` entry per
corner and cell (`table.BesideKit`; the `ours` and `kit` entries are unchanged):
- **at the light load, 0.004 pF on Z** (`table.LIGHT_LOAD_PF`; not a point of the kit's Liberty tables: measured,
  never interpolated), at the bench slew (0.0966 ns) and each corner (typ, slow): our CLK->Z (slowest minimal
  evaluating pattern) and latest data->Z, the neighbour's slowest arc (every input, both edges), and delay
  ours/kit (`light_ratio`) = the slower of ours over the kit's, with which of ours it is (`light_what`). The clock
  buffer has no domino delay: its row gives its slower A->Z edge over sg13g2_buf_2's slowest arc, both at
  0.004 pF. Measured in the table's own ngspice session per corner, on the same Magic extractions: each cell and
  each neighbour gets a copy at 0.004 pF (`table.at_light_load`) that brings its own scenario writer with the
  delay scenarios alone (our `clk_` and `data_` scenarios, `bench.add_domino_delays`; the buffer's edge without
  its DC ramp; the kit cell's arcs), in two circuits of their own (9.5 ns; 19 ns for the static arcs). The
  bench-load circuits, whose instances share a time step, are untouched: the bench-load figures are the same to
  the digit with and without the copies (tested). Table stage on dom_and2_1 + dom_clkbuf_1 and their neighbours
  (`table.run`, 2 ngspice at a time, on a machine loaded by other jobs): median 11.8 s before (9 runs, 9.3-13.4 s;
  sessions 5.0-8.7 s), 15.6 s with the light load (9 runs, 13.4-18.3 s; sessions 8.2-13.2 s); copies with every
  scenario instead of the delays alone took 19.5 s (5 runs, 18.3-21.8 s; sessions 13.3-17.4 s).
- **input capacitance**, at the row's own load: our largest data input (`cap_data_ff`; the buffer: its A) and our
  CLK (`cap_clk_ff`) as separate numbers beside the neighbour's largest input (`kit_cap_ff`, the kit C in of the
  first table), and C data ours/kit (`cap_ratio`);
- **total transistor width** (um; the same at every corner): ours the sum of W over the schematic's devices
  written from the spec (`netlist.devices`, every finger a device), the neighbour's the sum of w x m over the
  kit's own SPICE netlist of that cell (`figures.kit_spice_text`; w read with its SPICE scale factor, 640.00n =
  0.64 um, anything else after the number refused; the kit's w spans its ng fingers, as Magic's extraction of the
  kit's GDS shows), and W ours/kit (`width_ratio`).

Precisions of the new figures (`table.PRECISION`): ps 1e-4, fF 1e-5, widths 1e-5 um (the kit's netlist writes
w to 0.01 nm), ratios 1e-4.

## Liberty, Verilog, datasheets (`make views`)

**Liberty** (`lib/retune_domino_typ.lib`, `lib/retune_domino_slow.lib`; `domino/views/libchar.py`, `domino/views/libgen.py`,
template `domino/views/templates/lib.j2`): NLDM tables over 5 input transitions x 5 loads spanning the kit's own
index range (0.0186, 0.0966, 0.3294, 1.263, 2.5074 ns x 0.001, 0.0234, 0.0648, 0.18, 0.3 pF; the bench point is
on the grid). Arcs: CLK -> Z rise (evaluate) and fall (precharge), each
run under every evaluating pattern that can occur, each data input -> Z rise (the pin rising while CLK is high,
run under every pattern of the others under which it alone switches Z; Z never falls on a data input); every
entry (delay, transition, energy) is its own worst over the arc's patterns at its point, all `positive_unate`; the buffer A -> Z rise and fall. Internal
energy tables (pJ: supply charge x VDD over the phase, less C_load x VDD^2 on the phase that charges Z), pin
capacitances and leakage (`when "!CLK"` precharge, `"CLK"` evaluate) from the bench, `clock : true` on CLK,
the area from the sites, the function `CLK*(network)`. Each (cell, corner) is one ngspice session on its Magic
extraction; the sessions run one per core.

*How it is simulated, and how precisely* (`libchar.add_char`). One edge per run, in three circuits: evaluate (an
instance per evaluating pattern, CLK rising from the precharged state), precharge (the same patterns, CLK
falling from the evaluated state, which the operating point at t = 0 holds settled) and the data pins (an
instance per pin and switching pattern, rising while CLK is high); the buffer's A rising and falling in one. Each circuit runs once per
table point: between the transients ngspice's `alter` gives every load the point's value and every ramp the
point's slew; each transient has its own stop time (`settle_ns`: after a rise 1.2 ns + 12 ns/pF, after a fall
1.5 ns + 15 ns/pF, against the slowest Z crossing of the previous release, 80 % at 4.11 ns, 20 % at 5.37 ns, both
slow and 0.3 pF) and its own step bound (`STEP_PS`: the smaller of a bound per slew that keeps the cell's inner
edges, and so the energies, and a tenth of the fastest Z edge measured at that point at a 1 ps step on dom_ao21_1
(typ, slow), dom_and2_2 and dom_clkbuf_1 (typ), coarser only where a coarser step held the precision on those four).
A circuit is parsed and its models loaded once. Each load hangs behind an ammeter: a rise's internal energy is
the supply's charge less the load's, integrated together, times VDD; a fall's is the supply's charge (the load
discharges to ground). Before this release every point ran at 5 ps, in one circuit per slew holding every load
and both clock edges, for as long as the heaviest load needed, and the rise's internal energy was the supply's
charge less C_load x VDD. A bound coarser everywhere is wrong: at 20 ps the 20-35 ps edges at the lightest load
moved by 15-30 % (ngspice's error control does not refine them; the measurement interpolates between points).

Stated precision (`libchar.PRECISION_PS`, `PRECISION_PJ`, `PRECISION_REL`): every delay and transition within
1.5 ps or 1.5 %, whichever is larger, and every energy within 0.1 fJ or 1.5 %, whichever is larger, of the same
run at a 1 ps step. Measured on the four cell-corners above, every entry of the full tables (scripts outside the
repository, 2026-12-18): the worst delay or transition below 100 ps 1.30 ps off (dom_ao21_1 typ, CLK -> Z rise
transition at 1.263 ns, 0.001 pF), above it 1.07 % (C -> Z rise transition, 2.507 ns, 0.0234 pF), the worst energy
1.09 %. The old 5 ps bound was itself 0.79 ps (3.8 %) off a 1 ps step on dom_ao21_1's fastest edge.
`tests/views/test_libchar.py` holds dom_and2_1 at typ on five table points (its corners and centre) at 1 ps against
the production steps within the precision, shows four times the step bounds outside it, and tries the
comparison on each side of each limit.

*Cost* (2026-12-18, this 8-core machine, otherwise idle): every cell at both corners, 8 sessions side by side,
414 CPU-seconds (11.5 a cell-corner, about 0.37 a table point less the bench's 2.3) against 2073 (57.6 a
cell-corner, about 2.2 a table point) for the previous release's characterisation: 5.0 x. dom_ao21_1 at typ alone,
pinned to one core, `farm-bench -n 3`: median 9.98 CPU-seconds against 49.7, 0.195 x (5.1 x).

*What moved in the committed Liberty* (regenerated, `python -m domino.cli views --jobs 8`, against the previous
release's; per corner 6750 values). Within the stated precision: every delay and transition but one kind below,
every fall energy at typ but 8. Beyond it, each for a reason of the old runs, not of the step:
- evaluate and data rise energies (`rise_power`): 70 values at typ (up to 15 %, dom_or4_2), 207 at slow (the old
  values of dom_or4_2 and dom_ao22_2 at the heaviest loads were near zero or negative). The old energy took the
  full C_load x VDD^2 off a window in which Z had not finished charging at heavy loads; the new one takes off the
  charge the load actually took;
- precharge energies (`fall_power`, CLK): 8 values at typ (up to 4.3 %), 36 at slow (up to 41 %, dom_ao22_2), all
  at heavy loads: the old precharge began while Z was still rising from the evaluation, and the supply's last
  charge into the load counted as internal precharge energy;
- precharge delays (`cell_fall`, CLK) at slow: 10 values, up to 7.5 % slower (dom_ao22_2, 2.853 -> 3.066 ns at
  the heaviest load): the old precharge began from a Z not yet at VDD (the settled state is what a timing arc
  assumes); at typ none moved beyond the precision.
The Verilog's specify delays, read from the Liberty, moved with it; LEF and datasheets are unchanged. The ACS
slice's report (`reports/acs4.md`) was written again with this Liberty (`make acs-flow`).

**Verilog** (`lib/retune_domino.v`, `domino/views/verilog.py`): a behavioural model per cell: Z = 0 while CLK is 0;
while CLK is 1, Z rises when the function becomes 1 and stays 1 until the next precharge, as the real gate.
The specify block's delays are the Liberty's tables at the bench slew and the cell's load, as
min:typ:max = typ:typ:slow (compile with `iverilog -gspecify`), each value read from the corner its place names
(`verilog.TRIPLET_CORNERS`: min from the fastest corner characterised, typ from typ, max from the slowest); a
triplet out of order (min > typ or typ > max, e.g. two corners swapped) is refused (`verilog.TripletError`). `truth.check_models` drives every cell through
every input combination on the extraction check's schedule (`truth.model_samples`: two cycles, the inputs
falling in precharge after the first and during evaluate in the second, where Z must hold) and compares Z at the
end of every phase with the spec's truth table: 0 while CLK is low, f(inputs) while it is high.

**Datasheets** (`lib/datasheets/<cell>.md` with `_layout.png` and `_wave.png`; `domino/views/datasheet.py`): function,
pins with their capacitance, the transistor list with sizes (from the schematic), a picture of the layout, a
waveform plot of the extraction over an evaluating and a non-evaluating cycle at typ, sites, the delay,
energy and capacitance figures at both corners beside the kit neighbour, and the droop limit with the
measured droop (the buffer: its DC test).

## The 4-bit ACS slice (`make acs`, `make acs-flow`; `domino/blocks/acs.py`, `domino/blocks/flow.py`, `flow/`)

One add-compare-select step on path metrics, the reference's ACSU scaled to 4-bit path metrics and 3-bit
branch metrics: S0 = PM0 + BM0, S1 = PM1 + BM1 (5-bit sums, the carry kept: no overflow), D = 1 when
S1 <= S0 (the equaliser thesis's tie rule, section 4.2.6.1 "Linearer Komparator"), PM = the smaller sum.
`acs.acs_step` is the Python model; it writes every one of the 2^14 input combinations with its result to
`tests/cases/acs4_cases.txt`. `acs.structural_verilog` writes `flow/acs4/acs4_domino.v`: two ripple-carry
adders (dual-rail XOR from two dom_ao22_1, carry dom_maj3_1 on each rail), the linear comparator (LSB first,
dom_or2_1/dom_and2_1 then dom_cmp_1 on each rail), a dom_mux2_1 per bit, kit sg13g2_dfrbp_1 flip-flops (Q and
Q_N give the input rails) and one dom_clkbuf_1 per 8 domino gates. The 11 cells the slice does not use sit
around it (inputs from the input flip-flops, each captured onto an `aux` port and checked against its spec's
function for every case), so the block uses every cell of the library. The clocking (flip-flops on clk's rising edge,
the domino gates precharging in clk's high phase and evaluating in its low phase, every inter-gate signal dual
rail, the capture before the precharge reaches the outputs) is written down in `flow/acs4/README.md`.

`make acs` checks the netlist with our Verilog models and the kit's in Icarus against every case (specify
delays on, a 10 ns clock, results two edges after the ports). `make acs-flow` runs OpenROAD-flow-scripts on it
(`flow/acs4/config.mk`: our LEF, GDS and Liberty through `ADDITIONAL_*`; our instances `dont_touch` after
their supplies are connected; the domino clock on its own port `clkd`, tied to `clk` outside the block and timed
as data launched by clk's falling edge, so clock tree synthesis leaves our clock buffers alone) and on the same
step written as plain RTL with kit cells only (`flow/acs4_static`), side by side; then the kit's run_drc.py
(--no_density, deep) and run_lvs.py (deep, against the routed netlist's CDL plus the kit's and our CDL) on the
domino block's merged GDS, OpenSTA with both Liberty sets and the routed SPEF (the period bisected to 5 ps at
typ and slow), the routed gate-level netlists in Icarus against every case, and power from that simulation's
VCD. It refuses to run when the LEF does not match the cells it merges, and when `flow/acs4/acs4_domino.v` is not
the netlist `make acs` writes: it routes the committed file and writes no tracked file (our merged GDS and the CDL
go to the run's own folder, given to `config.mk` as `RETUNE_CELLS`). Both configs set `OR_SEED = 42`: ORFS reads
it in one place, `scripts/detail_route.tcl`, as `detailed_route -or_seed` (unset, the router takes -1; no other
ORFS script reads a seed, so placement is not seeded by it); with it every figure of the report stayed the same,
and the domino block's routed `6_final.def` and `6_final.v` came out byte-identical with `OR_SEED` unset and with
NUM_CORES 4 or 8 (measured on acc7e82's cells).
`make acs-flow` runs ORFS and the kit DRC on all the process's cores (`JOBS` does not reach it).
Results: `reports/acs4.md`.

## LEF (`make views`, `domino/views/lef.py`)

`lib/retune_domino.lef` is written from each generated GDS with the jinja2 template
`domino/views/templates/lef.j2`: CLASS CORE, SITE CoreSite, SYMMETRY X Y, SIZE from the prBoundary in sites, every
pin's Metal1 pin shapes (decomposed into rectangles), USE CLOCK on CLK, USE POWER / GROUND and SHAPE ABUTMENT
on the rails, OBS for the other Metal1, ANTENNAGATEAREA (W x L of the gates on each input, from the schematic)
and ANTENNADIFFAREA on Z (source/drain area under Z's contacts, from the GDS). Tests: the committed LEF equals
the regenerated one; OpenROAD reads it after the kit's tech and cell LEFs with no warning or error; every LEF
pin rectangle lies on the GDS pin shapes of its net, and a pin moved 0.5 um (on dom_and2_1 and dom_or4_1) is
caught.

`domino/check/kitxor.py`: a KLayout XOR of Activ, GatPoly and Metal1 of each of our cells against every kit cell of
the same width (flattened) never comes out empty on all three layers (tested on every cell); a kit
sg13g2_and2_1 copied under the name dom_and2_1 is caught.

## Limits of this release, and what comes next

- Clock fingers (footer and precharge), an OR network's fingers and a two-high stack's are drawn; a deeper
  stack does not fold (its bridges would nest: one bridge row), and an inner net of three transistors (the
  majority's five-transistor form A*(B+C)+B*C) has no single-row order with two pin zones: both stay in the
  unmet list.
- The y-plan is one for the whole cell: the widest NMOS (network included) plus the widest PMOS must fit the
  row (1.835 um here), and a wide footer lifts the channel rows over the network too. Footer fingers relieve
  the footer; the stack and the inverter PMOS still share the one height budget.
- The sizing loop's descent is local (see multi-start above); cells sized with `--no-oversized` searched the
  given and the spec's start only (said in their sized JSON and report).
- The comparison table's energy for the kit cells is one input rise-fall cycle; for ours an evaluating
  precharge-evaluate cycle including the clock pin's charge: the same work (Z rises and falls once), but the
  clock network's energy beyond our CLK pin is not counted.
- The ACS block's domino clock enters at its own port (`clkd`), to be tied to `clk` outside the block; clock
  tree synthesis does not balance it against the flip-flops' tree. The launch edge's race (a flip-flop's
  clock-to-Q against the inverter and buffer delay before precharge starts) is left to STA's hold checks.
- The ACS slice itself uses 7 of the 18 cells; the other 11 are placed around it with their own inputs and
  outputs, not as part of the ACS function.
