"""One-page datasheets (lib/datasheets/<cell>.md, jinja2 template templates/datasheet.j2): function, pins,
the transistor list with sizes, a picture of the layout and a waveform plot from the bench (small PNGs,
rendered here), sites, the delay, energy and capacitance figures at both corners, the kit neighbour beside
it (reports/comparison.json, written by `make table`), and the droop limit with the measured droop."""
from __future__ import annotations

from pathlib import Path


from .. import corners, kit, preflight, replacing, write_atomic
from ..spec import CellSpec
from ..cell import netlist, render
from ..sim import bench, extract, figures, table
from . import jinja, libgen

WAVE_NS = 8.6


def _wave_deck(s: CellSpec, ex_text: str, sub: str, xnode: str | None, corner: bench.Corner, out: Path) -> str:
    """Two cycles at the bench's slew and load: the first evaluates (the first minimal evaluating pattern),
    the second does not (inputs low). The buffer: A rises and falls."""
    vdd = corner.vdd
    ramp = bench.ramp_for_slew()
    ports = bench.subckt_ports(ex_text, sub)
    lines = [f"* datasheet waveform {s.name}", f".lib cornerMOSlv.lib {corner.section}", f".temp {corner.temp}",
             ".option method=gear", ex_text, f"Vdd vdd 0 {vdd}"]
    nets = {p: p.lower() for p in ports}
    nets.update(VDD="vdd", VSS="0")
    if s.is_buffer:
        lines.append(f"Va a 0 {bench.pwl([(1.0, 1), (5.0, 0)], vdd, ramp)}")
        probes = ["v(a)", "v(z)"]
    else:
        v = bench.minimal_true(s.inputs, s.function)[0]
        lines.append(f"Vclk clk 0 {bench.pwl([(2.0, 1), (4.0, 0), (6.0, 1), (8.0, 0)], vdd, ramp)}")
        for p in s.inputs:
            lines.append(f"V{p.lower()} {p.lower()} 0 {bench.pwl([(1.5, 1), (4.3, 0)] if v[p] else [], vdd, ramp)}")
        probes = ["v(clk)"] + [f"v({p.lower()})" for p in s.inputs] + [f"v(Xdut.{xnode})", "v(z)"]
    lines += [f"Xdut {' '.join(nets[p] for p in ports)} {sub}", f"Cl z 0 {figures.load_pf(s)}p", ".control",
              f"tran 5p {WAVE_NS}n 0 5p", f"wrdata {out.name} {' '.join(probes)}", ".endc", ".end", ""]
    return "\n".join(lines)


WAVE_GUARD_S = 600      # hang guard (s) of the waveform's ngspice run: one cell's 8 ns transient, about a second


def waveform_png(s: CellSpec, gds: Path, work: Path, png: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    ex = extract.extract(gds, s.name, work / "pex")
    sub = f"{s.name}_pex"
    text = bench.rename_subckt(ex.spice.read_text(), s.name, sub)
    xnode = None if s.is_buffer else bench.find_dynamic_node(text)
    c = corners.CORNERS["typ"]
    data = work / "wave.txt"
    bench.spiceinit(work)
    (work / "wave.sp").write_text(_wave_deck(s, text, sub, xnode, c, data))
    preflight.run(["ngspice", "-b", "wave.sp"], guard=WAVE_GUARD_S, cwd=work, env=kit.kit_env())
    raw = np.loadtxt(data)
    names = (["A", "Z"] if s.is_buffer else ["CLK"] + list(s.inputs) + ["X", "Z"])
    fig, axes = plt.subplots(len(names), 1, figsize=(6, 0.55 * len(names) + 0.6), sharex=True)
    for k, (ax, n) in enumerate(zip(axes, names)):
        ax.plot(raw[:, 2 * k] * 1e9, raw[:, 2 * k + 1], lw=1)
        ax.set_ylabel(n, rotation=0, ha="right", va="center", fontsize=8)
        ax.set_ylim(-0.15, c.vdd + 0.15)
        ax.set_yticks([])
    axes[-1].set_xlabel("ns (typ, Magic extraction)", fontsize=8)
    fig.tight_layout(h_pad=0.1)
    png.parent.mkdir(parents=True, exist_ok=True)
    with replacing(png) as tmp:
        fig.savefig(tmp, dpi=80, metadata={"Software": None})
    plt.close(fig)
    return png


def cell_page(s: CellSpec, libs: dict[str, str], sites: int, figs: dict, folder: Path) -> dict:
    f = kit.row_facts()
    pages = []
    for c in corners.LIBRARY_CORNERS:
        ours = figs[c]["ours"][s.name]
        kit_key = f"{s.neighbour}@{figures.load_pf(s):.6g}"
        kitf = figs[c]["kit"].get(kit_key)
        caps = {p.name: libgen.cap(libs[c], s.name, p.name) for p in s.pins("input")}
        pages.append({"name": c, "corner": corners.CORNERS[c], "ours": ours, "kit": kitf, "caps": caps})
    return {"s": s, "sites": sites, "width": round(sites * f.site_w, 3), "height": f.row_h,
            "pins": {"inputs": s.pins("input"), "outputs": s.pins("output"), "rails": s.pins("inout")},
            "devices": netlist.devices(s), "corners": pages, "droop": bench.DROOP_LIMIT,
            "load": figures.load_pf(s), "slew": bench.BENCH_SLEW_NS,
            "function": f"{s.clock} & ({s.network})" if s.clock else s.network}


def write_all(specs: list[CellSpec], libs: dict[str, str], gds: dict[str, Path], sites: dict[str, int],
              folder: Path, work: Path, figures_json: Path = table.FIGURES) -> Path:
    figs = table.read_figures(figures_json)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tpl = jinja.get("datasheet.j2")
    for s in specs:
        with replacing(folder / f"{s.name}_layout.png") as tmp:
            render.render_png(gds[s.name], tmp, 480, 360)
        waveform_png(s, gds[s.name], Path(work) / s.name, folder / f"{s.name}_wave.png")
        write_atomic(folder / f"{s.name}.md", tpl.render(**cell_page(s, libs, sites[s.name], figs, folder)))
    return folder
