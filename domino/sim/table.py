"""The comparison table: every cell of ours beside its nearest kit cell, both measured by the same benches on
extracted layouts (ours: Magic on the generated GDS; the kit's: Magic on the kit's own GDS, read in place), at
the same input slew, the same load and the same corner. Figures are reported, not pass marks.

For a kit cell: its slowest arc (every input, both edges, sensitized by the fewest other inputs high), the
energy of one input cycle (rise and fall) of that slowest input, and its largest input capacitance.

Beside the kit (issue 16), for every cell: both sides' delay at a light load (LIGHT_LOAD_PF) in the same session
(copies of the same extractions, run for their delays alone, in circuits of their own), our largest data-input
and CLK capacitance beside the neighbour's largest input, and both sides' total transistor width from their
schematic netlists (ours written from the spec, the kit's its own).
"""
from __future__ import annotations

import json
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path

from .. import BUILD, REPORTS, corners, kit, liberty, log, write_atomic
from ..spec import CellSpec, all_specs
from ..cell import layout, netlist
from . import bench, extract, figures
from .bench import Dut

REPORT = REPORTS / "comparison.md"
FIGURES = REPORTS / "comparison.json"     # the same figures for the datasheets
# The precision (decimal places) of every figure in reports/comparison.json and reports/comparison.md: about
# the resolution ngspice's `meas` gives them (7 significant digits: 1.681322e-10 s is 168.1322 ps, 1.194712 V),
# so rounding removes the float noise of the unit conversions (168.13219999999998) and keeps what the
# measurement resolves. Coarser is not safe: this table and the datasheets print ps, fJ to 0.1, fF, nW to 0.01,
# V to 1 mV (the buffer's levels 0.1 mV) and derive droop % and ours/kit from the figures; rounded first to ps
# 0.01, fJ 0.001, fF 0.001, V 1e-4, nW 1e-3, 8 printed figures of the committed table and 13 of the datasheets
# moved by one in their last digit (a value rounded twice), with these none did. Both files are written from
# the same rounded figures; a figure not named here is refused (`rounded`).
PRECISION = {
    # ps
    "d_clk_ps": 4, "d_data_ps": 4, "d_pre_ps": 4, "tr_z_ps": 4, "tf_z_ps": 4, "d_rise_ps": 4, "d_fall_ps": 4,
    "delay_ps": 4,
    # fJ
    "e_eval_fj": 4, "e_noneval_fj": 4, "e_cycle_fj": 4,
    # fF
    "cap_ff": 5,
    # nW
    "leak_pre_nw": 6, "leak_eval_nw": 6, "leak_nw": 6,
    # V
    "vdd": 6, "cs_x_min": 6, "cs_x_end": 6, "cs_z_max": 6, "hold_x_min": 6, "hold_x_end": 6, "hold_z_max": 6,
    "vth": 6, "vol": 6, "voh": 6,
    # pF (a stated load, as the specs give it)
    "load_pf": 6, "light_load_pf": 6,
    # beside the kit (BesideKit): ps, fF as above; um of transistor width to 1e-5 (0.01 nm, the finest the
    # kit's netlist writes: w=640.00n; ours are written to 1 nm); the ratios to 1e-4 (printed to 0.01)
    "light_clk_ps": 4, "light_data_ps": 4, "light_ps": 4, "kit_light_ps": 4,
    "cap_data_ff": 5, "cap_clk_ff": 5, "kit_cap_ff": 5,
    "width_um": 5, "kit_width_um": 5,
    "light_ratio": 4, "cap_ratio": 4, "width_ratio": 4,
}

# Issue 16's light load on Z (pF), for every cell and its neighbour at the bench slew and each corner. Not a point
# of the kit's Liberty tables (their loads are 0.001, 0.0234, 0.039, ... pF): measured, never interpolated.
LIGHT_LOAD_PF = 0.004
# The session's circuits (name, stop ns) that hold the light-load copies: apart from the bench-load circuits
# (bench.CIRCUITS), whose instances share a time step, so adding them moves none of the bench-load figures.
# The domino delays and the buffer's edge end by 9 ns; the kit's static arcs need 19 ns (bench.add_static).
LIGHT_CIRCUIT = ("light", bench.T_SHORT_NS)
LIGHT_STATIC_CIRCUIT = ("light_static", bench.T_STOP_NS)


def neighbour_dut(cell: str, load_pf: float, corner: str, work: Path) -> Dut:
    """The kit cell's Magic extraction with every input's arc at the bench slew and `load_pf`."""
    lib = liberty.kit_lib(corner)
    out, func = liberty.output_pin(lib, cell)
    f = liberty.function_to_python(func)
    ex = extract.extract(kit.stdcell_gds(), cell, Path(work) / f"{cell}_pex")
    sub = f"{cell}_pex_{round(load_pf * 1e4)}"
    text = bench.rename_subckt(ex.spice.read_text(), cell, sub)
    return Dut(cell=cell, subckt=sub, netlist=text, ports=bench.subckt_ports(text, sub), inputs=f.inputs,
               output=out, function=f, view="pex", arcs=[(p, [(0, 0)]) for p in f.inputs],
               slews=[bench.BENCH_SLEW_NS], loads=[load_pf])


@dataclass
class KitFigures:
    cell: str
    corner: str
    load_pf: float
    delay_ps: float          # slowest arc
    arc: str
    e_cycle_fj: float        # one rise-fall cycle of the slowest input
    cap_ff: float            # largest input capacitance
    sites: int


def kit_figures(s: bench.Session, d: Dut) -> KitFigures:
    vdd = s.corner.vdd
    probes = [p for p in s.probes if p.dut.subckt == d.subckt]
    # the slowest arc over every pin, table point and edge (the first of equals)
    worst, arc, wp = max(((s.get(p, k) * 1e12, f"{p.scenario.split('@')[0]} {k}", p)
                          for p in probes for k in ("cell_rise", "cell_fall")), key=lambda a: a[0])
    cap = max(-s.get(p, "q_pin") / vdd * 1e15 for p in probes)
    macro = kit.kit_macros()[d.cell]
    return KitFigures(d.cell, s.corner.name, d.loads[0], worst, arc, -s.get(wp, "q_vdd") * vdd * 1e15, cap,
                      round(macro.size[0] / kit.row_facts().site_w))


def _light_scenarios(deck: bench.Deck, d: Dut, ramp: float, load: float) -> list:
    """The scenario writer of a light-load copy: its delays alone (a domino cell: the clk_ and data_ scenarios;
    the buffer: its edge, not its DC ramp; a kit cell: its arcs), in the light circuits."""
    if d.clock:
        deck.circuit(*LIGHT_CIRCUIT)
        return bench.add_domino_delays(deck, d, ramp, load)
    if d.buffer:
        deck.circuit(*LIGHT_CIRCUIT)
        return bench.add_buffer(deck, d, ramp, load, circuit=LIGHT_CIRCUIT[0], dc=False)
    deck.circuit(*LIGHT_STATIC_CIRCUIT)
    return bench.add_static(deck, d, circuit=LIGHT_STATIC_CIRCUIT[0])


def at_light_load(d: Dut, load_pf: float = LIGHT_LOAD_PF) -> Dut:
    """A copy of a table DUT (ours or a kit neighbour; the same extraction) at `load_pf`, run for its delays
    alone, under a subcircuit name of its own (the figures are read by subcircuit)."""
    sub = f"{d.cell}_{d.view}_{round(load_pf * 1e4)}"
    text = bench.rename_subckt(d.netlist, d.subckt, sub)
    return replace(d, subckt=sub, netlist=text, ports=bench.subckt_ports(text, sub), load_pf=load_pf,
                   loads=[load_pf] if d.loads else [], scenarios=_light_scenarios)


def light_figures(s: bench.Session, d: Dut) -> dict:
    """A light-load copy of ours: light_clk_ps (the slowest evaluating pattern), light_data_ps (the latest input
    over its switching patterns), light_ps, the slower of the two, and light_what, which one (CLK->Z or <pin>->Z); the clock
    buffer has no clock: its slower A->Z edge."""
    probes = [p for p in s.probes if p.dut.subckt == d.subckt]
    if d.buffer:
        e = next(p for p in probes if p.scenario == "edge")
        return {"light_clk_ps": None, "light_data_ps": None, "light_what": "A->Z",
                "light_ps": max(s.get(e, "d_rise"), s.get(e, "d_fall")) * 1e12}
    clk = max(s.get(p, "d_clk") for p in probes if p.scenario.startswith("clk_")) * 1e12
    pin, data = max(((bench.scenario_pin(p.scenario), s.get(p, "d_data") * 1e12) for p in probes
                     if p.scenario.startswith("data_")),
                    key=lambda x: x[1])
    return {"light_clk_ps": clk, "light_data_ps": data, "light_ps": max(clk, data),
            "light_what": "CLK->Z" if clk >= data else f"{pin}->Z"}


# ---------------------------------------------------------------- transistor width
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
_VALUE = re.compile(rf"({bench.NUM})(meg|mil|[tgkmunpfa])?", re.I)


def spice_value(text: str) -> float:
    """A SPICE number in SI units: '640.00n' is 6.4e-7, '1.12u' 1.12e-6, a bare '6.4e-07' is taken as it is,
    'm' is milli (not metres) and 'meg' mega. Anything else after the number (a unit, a typo) is refused rather
    than ignored as SPICE would: a width read in the wrong unit must not pass silently."""
    m = _VALUE.fullmatch(text.strip())
    if not m:
        raise ValueError(f"{text!r} is not a SPICE number with a scale factor")
    return float(m.group(1)) * (SCALE[m.group(2).lower()] if m.group(2) else 1.0)


def netlist_width_um(text: str) -> float:
    """The total transistor width (um) of a netlist's MOS devices (X or M lines `name d g s b <model with mos in
    its name> params`; other devices, such as the kit's antenna diodes, are not transistors): the sum of w x m.
    The kit's w is a device's width over all its ng fingers (sg13g2_buf_2's output NMOS, w=1.48u ng=2, is two
    0.74 um fingers in the kit's GDS as Magic extracts it), so ng is not a factor."""
    total, n = 0.0, 0
    for line in re.sub(r"\n\+", " ", text).splitlines():        # continuation lines joined
        f = line.split()
        if len(f) < 6 or f[0][0] not in "XxMm" or "mos" not in f[5].lower():
            continue
        params = dict(p.split("=", 1) for p in f if "=" in p)
        params = {k.lower(): v for k, v in params.items()}
        if "w" not in params:
            raise ValueError(f"no w= on the device line {line.strip()!r}")
        total += spice_value(params["w"]) * spice_value(params.get("m", "1"))
        n += 1
    if not n:
        raise ValueError("no MOS device lines in the netlist")
    return total * 1e6


def schematic_width_um(spec: CellSpec) -> float:
    """Our total transistor width (um): W summed over the schematic's devices, every finger counted."""
    return sum(m.w for m in netlist.devices(spec))


def kit_width_um(cell: str) -> float:
    """The kit cell's total transistor width (um), from the kit's own schematic netlist."""
    return netlist_width_um(figures.kit_spice_text(cell))


@dataclass
class BesideKit:
    """One cell's figures of issue 16 beside its kit neighbour at one corner: the delays at the light load (ours:
    the slower of CLK->Z and the latest data->Z, the buffer its A->Z; the kit's: its slowest arc), our largest
    data-input and CLK capacitance and the neighbour's largest input at the cell's own load (the clock buffer's
    A in cap_data_ff, no CLK), the total transistor widths, and the three ratios ours/kit. The kit fields are
    None for a cell without a neighbour."""
    cell: str
    corner: str
    kit_cell: str | None
    light_load_pf: float
    light_clk_ps: float | None
    light_data_ps: float | None
    light_ps: float
    light_what: str
    kit_light_ps: float | None
    kit_light_arc: str | None
    light_ratio: float | None
    cap_data_ff: float
    cap_clk_ff: float | None
    kit_cap_ff: float | None
    cap_ratio: float | None
    width_um: float
    kit_width_um: float | None
    width_ratio: float | None


def latest_data_ps(f) -> float:
    """The latest data input's delay (ps) of a cell's figures (the table's data->Z column)."""
    return max(f.d_data_ps.values())


def largest_data_cap_ff(f) -> float:
    """The largest data-input capacitance (fF) of a cell's figures, CLK left out (the table's C in column)."""
    return max(v for p, v in f.cap_ff.items() if p != "CLK")


def buffer_delay_ps(f) -> float:
    """The clock buffer's slower A->Z edge (ps)."""
    return max(f.d_rise_ps, f.d_fall_ps)


def beside_kit(spec: CellSpec, corner: str, ours, light: dict, kit_bench: KitFigures | None,
               kit_light: KitFigures | None) -> BesideKit:
    """The BesideKit record from our figures at the cell's load (DominoFigures or BufferFigures), our light-load
    figures (light_figures) and the neighbour's KitFigures at the cell's load and at the light load."""
    if spec.is_buffer:
        cap_data, cap_clk = ours.cap_ff, None
    else:
        cap_data, cap_clk = largest_data_cap_ff(ours), ours.cap_ff["CLK"]
    width = schematic_width_um(spec)
    kit_w = kit_width_um(spec.neighbour) if spec.neighbour else None
    ratio = lambda a, b: a / b if b else None
    return BesideKit(
        cell=spec.name, corner=corner, kit_cell=spec.neighbour, light_load_pf=LIGHT_LOAD_PF, **light,
        kit_light_ps=kit_light.delay_ps if kit_light else None, kit_light_arc=kit_light.arc if kit_light else None,
        light_ratio=ratio(light["light_ps"], kit_light.delay_ps if kit_light else None),
        cap_data_ff=cap_data, cap_clk_ff=cap_clk, kit_cap_ff=kit_bench.cap_ff if kit_bench else None,
        cap_ratio=ratio(cap_data, kit_bench.cap_ff if kit_bench else None),
        width_um=width, kit_width_um=kit_w, width_ratio=ratio(width, kit_w))


def _sites(gds: Path, cell: str) -> int:
    """The site count the macro recorded beside the GDS it drew."""
    return json.loads((Path(gds).parent / f"{cell}.place.json").read_text())["sites"]


def run(specs: list[CellSpec] | None = None, work: Path | None = None, built: dict | None = None) -> dict:
    """{corner: {'ours': {cell: figures}, 'kit': {(kit cell, load): KitFigures}, 'beside_kit': {cell: BesideKit},
    'sites': {cell: sites}}}, one session per corner: the bench-load DUTs and their light-load copies (one per
    cell of ours, one per neighbour). built: the cells already drawn (name -> build.CellBuild, e.g. a test
    session's own); default the build stage's cells (drawn if missing). Sites come from the same cells as the
    figures."""
    specs = specs if specs is not None else all_specs()
    work = Path(work or BUILD / "table")
    ours, sites = [], {}
    for s in specs:
        gds = built[s.name].gds if built else layout.built_or_drawn(s)
        sites[s.name] = built[s.name].sites if built else _sites(gds, s.name)
        ours += figures.domino_duts(s, gds, work / "pex", views_wanted=("pex",))
    pairs = sorted({(s.neighbour, figures.load_pf(s)) for s in specs if s.neighbour})
    light_ours = [at_light_load(d) for d in ours]

    def corner_run(c):
        kit_duts = [neighbour_dut(n, load, c, work / "kit" / c) for n, load in pairs]
        first = {}                      # one light-load copy per neighbour (a neighbour may stand at two loads)
        for d in kit_duts:
            first.setdefault(d.cell, d)
        light_kit = [at_light_load(d) for d in first.values()]
        log(f"table {c}: {len(ours)} cells, {len(kit_duts)} kit neighbours, and {len(light_ours)} + "
            f"{len(light_kit)} at {LIGHT_LOAD_PF} pF, one ngspice session")
        ses = bench.run_session(ours + kit_duts + light_ours + light_kit, c, work / c)
        log(f"table {c}: done in {ses.seconds:.1f} s")
        mine = {d.cell: (figures.buffer_figures(ses, d.subckt) if d.buffer else figures.domino_figures(ses, d.subckt))
                for d in ours}
        kit = {(d.cell, d.loads[0]): kit_figures(ses, d) for d in kit_duts}
        kit_light = {d.cell: kit_figures(ses, d) for d in light_kit}
        light = {d.cell: light_figures(ses, d) for d in light_ours}
        beside = {s.name: beside_kit(s, c, mine[s.name], light[s.name], kit.get((s.neighbour, figures.load_pf(s))),
                                     kit_light.get(s.neighbour)) for s in specs}
        return {"ours": mine, "kit": kit, "beside_kit": beside, "sites": dict(sites), "seconds": ses.seconds}

    with ThreadPoolExecutor(len(corners.LIBRARY_CORNERS)) as pool:
        return dict(zip(corners.LIBRARY_CORNERS, pool.map(corner_run, corners.LIBRARY_CORNERS)))


def rounded(fig):
    """A copy of a figures dataclass with every float (and every float of a per-pin dict) rounded to its
    field's PRECISION; a float field PRECISION does not name is an error, so no new figure goes out unrounded."""
    changes = {}
    for f in fields(fig):
        v = getattr(fig, f.name)
        floats = isinstance(v, float) or (isinstance(v, dict) and any(isinstance(x, float) for x in v.values()))
        if not floats:
            continue
        if f.name not in PRECISION:
            raise KeyError(f"{type(fig).__name__}.{f.name}: no precision stated in table.PRECISION")
        n = PRECISION[f.name]
        changes[f.name] = round(v, n) if isinstance(v, float) else {k: round(x, n) for k, x in v.items()}
    return replace(fig, **changes)


def write(results: dict, specs: list[CellSpec] | None = None, path: Path = REPORT) -> Path:
    """reports/comparison.md and .json, both from the figures rounded to PRECISION (the same bytes from a
    rebuild of the same cells)."""
    specs = specs if specs is not None else all_specs()
    results = {c: {**results[c], "ours": {n: rounded(f) for n, f in results[c]["ours"].items()},
                   "kit": {k: rounded(v) for k, v in results[c]["kit"].items()},
                   "beside_kit": {n: rounded(v) for n, v in results[c]["beside_kit"].items()}}
               for c in corners.LIBRARY_CORNERS}
    L = bench.DROOP_LIMIT
    out = ["# Domino cells beside their kit neighbours", "",
           "Written by `make table` (`python -m domino.cli table`). Both sides measured by the same ngspice benches "
           "on Magic extractions (ours from the generated GDS, the kit's from its own GDS), at input slew "
           f"{bench.BENCH_SLEW_NS} ns (20-80 %) and the load stated per row (drive 1: {bench.BENCH_LOAD_PF} pF, "
           "drive 2: twice that; the clock buffer: its stated CLK load). Reported figures, not pass marks.", "",
           "Ours: CLK->Z = evaluate delay (slowest minimal evaluating pattern), data->Z = the latest input arriving in "
           "evaluate, precharge = CLK falling -> Z falling, E = energy of an evaluating precharge-evaluate cycle "
           "(supply plus clock charge), C in = largest data-input capacitance (CLK in brackets), droop = worst "
           f"charge-sharing dip of X (limit {100 * L.x_peak:.0f} % of VDD). Kit: its slowest arc (every input, both "
           "edges), the energy of one rise-fall cycle of that input, its largest input capacitance.", "",
           f"Second table of each corner: both sides again at a light load of {LIGHT_LOAD_PF} pF on Z (same slew, "
           "corner and extractions, the same ngspice session): our CLK->Z and latest data->Z, the kit's slowest arc, "
           "and delay ours/kit = the slower of ours over the kit's (which of ours in brackets); the clock buffer its "
           "A->Z over its neighbour's slowest arc. C data and C CLK = our largest data-input and CLK capacitance "
           "(the buffer: its A), kit C in = the neighbour's largest input, all at the row's load as above. W = total "
           "transistor width, the sum of W over the schematic's devices (ours written from the spec, every finger "
           "counted; the kit's from its own netlist, w x m).", ""]
    for c in corners.LIBRARY_CORNERS:
        r = results[c]
        corner = corners.CORNERS[c]
        out += [f"## {c}: {corner.section}, {corner.vdd} V, {corner.temp:g} C", "",
                "| cell | load pF | sites | CLK->Z ps | data->Z ps | precharge ps | E fJ | C in fF | droop % "
                "| kit cell | kit sites | kit delay ps (arc) | kit E fJ | kit C in fF | delay ours/kit |",
                "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for s in specs:
            f = r["ours"][s.name]
            load = figures.load_pf(s)
            k = r["kit"].get((s.neighbour, load))
            kit_cols = (f"| {k.cell} | {k.sites} | {k.delay_ps:.1f} ({k.arc}) | {k.e_cycle_fj:.1f} | {k.cap_ff:.2f} "
                        if k else "| - | - | - | - | - ")
            if s.is_buffer:
                d = buffer_delay_ps(f)
                ratio = f"{d / k.delay_ps:.2f}" if k else "-"
                out.append(f"| {s.name} | {load:.4g} | {r['sites'][s.name]} | - | A->Z {d:.1f} (Z rise/fall "
                           f"{f.tr_z_ps:.0f}/{f.tf_z_ps:.0f}) | - | {f.e_cycle_fj:.1f} | {f.cap_ff:.2f} | - "
                           f"{kit_cols}| {ratio} |")
                continue
            ratio = f"{f.d_clk_ps / k.delay_ps:.2f}" if k else "-"
            cin = largest_data_cap_ff(f)
            out.append(f"| {s.name} | {load:.4g} | {r['sites'][s.name]} | {f.d_clk_ps:.1f} | {latest_data_ps(f):.1f} "
                       f"| {f.d_pre_ps:.1f} | {f.e_eval_fj:.1f} | {cin:.2f} ({f.cap_ff['CLK']:.2f}) "
                       f"| {f.cs_droop_pct:.1f} {kit_cols}| {ratio} |")
        out += [""] + _beside_kit_table(specs, r["beside_kit"], c) + [""]
    out += ["No sg13g2_fa_1 exists in this kit: the carry (dom_maj3_1) and the comparator bit (dom_cmp_1) are set "
            "beside sg13g2_a21o_1, the kit's nearest AND-OR cell; dom_ao22 beside sg13g2_a22oi_1 (the kit has no "
            "a22o); dom_clkbuf_1 beside sg13g2_buf_2.", ""]
    write_atomic(path, "\n".join(out))
    data = {c: {"ours": {n: asdict(f) for n, f in sorted(results[c]["ours"].items())},
                "kit": {f"{k[0]}@{k[1]:.6g}": asdict(v) for k, v in sorted(results[c]["kit"].items())},
                "beside_kit": {n: asdict(v) for n, v in sorted(results[c]["beside_kit"].items())}}
            for c in corners.LIBRARY_CORNERS}
    write_atomic(path.with_suffix(".json"), json.dumps(data, indent=1, sort_keys=True) + "\n")
    return path


def _beside_kit_table(specs: list[CellSpec], beside: dict, corner: str) -> list[str]:
    """A corner's second table: the light load, the input capacitances and the transistor widths (rounded)."""
    num = lambda v, fmt: "-" if v is None else format(v, fmt)
    out = [f"{corner}, at {LIGHT_LOAD_PF} pF on Z; input capacitance at the row's load; transistor width:", "",
           f"| cell | kit cell | CLK->Z ps, {LIGHT_LOAD_PF} pF | data->Z ps, {LIGHT_LOAD_PF} pF "
           f"| kit delay ps (arc), {LIGHT_LOAD_PF} pF | delay ours/kit, {LIGHT_LOAD_PF} pF | C data fF | C CLK fF "
           "| kit C in fF | C data ours/kit | W um | kit W um | W ours/kit |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for s in specs:
        b = beside[s.name]
        data = f"A->Z {b.light_ps:.1f}" if s.is_buffer else num(b.light_data_ps, ".1f")
        kit_d = f"{b.kit_light_ps:.1f} ({b.kit_light_arc})" if b.kit_cell else "-"
        ratio = f"{b.light_ratio:.2f} ({b.light_what})" if b.light_ratio is not None else "-"
        out.append(f"| {s.name} | {b.kit_cell or '-'} | {num(b.light_clk_ps, '.1f')} | {data} | {kit_d} | {ratio} "
                   f"| {b.cap_data_ff:.2f}{' (A)' if s.is_buffer else ''} | {num(b.cap_clk_ff, '.2f')} "
                   f"| {num(b.kit_cap_ff, '.2f')} | {num(b.cap_ratio, '.2f')} | {b.width_um:.2f} "
                   f"| {num(b.kit_width_um, '.2f')} | {num(b.width_ratio, '.2f')} |")
    return out


def read_figures(path: Path = FIGURES) -> dict:
    if not Path(path).exists():
        raise FileNotFoundError(f"{path}: run `make table` first (the datasheets quote its figures)")
    return json.loads(Path(path).read_text())
