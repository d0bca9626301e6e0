"""Schematic netlists written from a cell's spec (its logic), never from its layout.

CDL with M device lines for the kit's KLayout LVS; the same topology as X lines for ngspice / netgen.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..spec import CellSpec

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


@dataclass(frozen=True)
class Mos:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float
    l: float


def pull_down(tree, top: str, bot: str, spec: CellSpec, out: list[Mos], counter: list[int]):
    """The NMOS network between `top` and `bot`: series stacks and parallel groups of the expression."""
    kind = tree[0]
    if kind == "in":
        pin = tree[1]
        out.append(Mos(f"MN{pin}{sum(1 for m in out if m.g == pin) or ''}", top, pin, bot, "VSS", NMOS,
                       spec.stack_w(pin), spec.size("l")))
    elif kind == "par":
        for child in tree[1]:
            pull_down(child, top, bot, spec, out, counter)
    else:
        nets = [top]
        for _ in tree[1][:-1]:
            counter[0] += 1
            nets.append(f"n{counter[0]}")
        nets.append(bot)
        for child, a, b in zip(tree[1], nets, nets[1:]):
            pull_down(child, a, b, spec, out, counter)


def finger_leaves(tree, nf: int):
    """Every transistor of the network in nf parallel fingers between the same nets (macros/domino/network.rb
    finger_leaves)."""
    if tree[0] == "in":
        return ("par", [tree] * nf) if nf > 1 else tree
    return (tree[0], [finger_leaves(c, nf) for c in tree[1]])


def _nth(k: int) -> str:
    """The k-th finger's name suffix: none for the first (so one-finger cells keep their device names)."""
    return str(k) if k else ""


def devices(spec: CellSpec) -> list[Mos]:
    """Every transistor of the footed domino cell (inverter fingers as separate devices), or of the clock
    buffer (A -> Y one finger, Y -> Z inv_nf fingers)."""
    l = spec.size("l")
    if spec.is_buffer:
        devs = [Mos("MPbuf", "Y", "A", "VDD", "VDD", PMOS, spec.size("bufp_w"), l),
                Mos("MNbuf", "Y", "A", "VSS", "VSS", NMOS, spec.size("bufn_w"), l)]
        for k in range(int(spec.size("inv_nf"))):
            devs.append(Mos(f"MPinv{k}", "Z", "Y", "VDD", "VDD", PMOS, spec.size("invp_w"), l))
            devs.append(Mos(f"MNinv{k}", "Z", "Y", "VSS", "VSS", NMOS, spec.size("invn_w"), l))
        return devs
    # clock and network fingers as separate devices: the footer clk_nf, the precharge pre_nf, each network
    # transistor net_nf times between the same two nets (a stack's fingers share its inner nets)
    devs = [Mos(f"MPpre{_nth(k)}", "X", "CLK", "VDD", "VDD", PMOS, spec.size("pre_w"), l)
            for k in range(int(spec.size("pre_nf")))]
    devs.append(Mos("MPkeep", "X", "Z", "VDD", "VDD", PMOS, spec.size("keep_w"), spec.size("keep_l")))
    devs += [Mos(f"MNfoot{_nth(k)}", "foot", "CLK", "VSS", "VSS", NMOS, spec.size("foot_w"), l)
             for k in range(int(spec.size("clk_nf")))]
    pull_down(finger_leaves(spec.tree, int(spec.size("net_nf"))), "X", "foot", spec, devs, [0])
    for k in range(int(spec.size("inv_nf"))):
        devs.append(Mos(f"MPinv{k}", "Z", "X", "VDD", "VDD", PMOS, spec.size("invp_w"), l))
        devs.append(Mos(f"MNinv{k}", "Z", "X", "VSS", "VSS", NMOS, spec.size("invn_w"), l))
    return devs


def ports(spec: CellSpec) -> list[str]:
    """The subcircuit's ports: the spec's ports, in its order, the order every view states (the Verilog module's
    ports are these without the rails; the Liberty and LEF pins are these)."""
    return spec.port_names


def _fmt(v: float) -> str:
    return f"{v:.3f}".rstrip("0").rstrip(".") + "u"


def cdl(spec: CellSpec, devs: list[Mos] | None = None) -> str:
    devs = devices(spec) if devs is None else devs
    what = "clock buffer, Z = A" if spec.is_buffer else f"footed domino, Z = {spec.network} while CLK is high"
    lines = [f"* {spec.name}: {what}; written from the spec",
             f".SUBCKT {spec.name} {' '.join(ports(spec))}"]
    for m in devs:
        lines.append(f"{m.name} {m.d} {m.g} {m.s} {m.b} {m.model} w={_fmt(m.w)} l={_fmt(m.l)} ng=1 m=1")
    lines += [f".ENDS {spec.name}", ""]
    return "\n".join(lines)


# The suffix of a library subcircuit's name inside an LVS schematic (lvs_schematic)
LIBRARY_SUFFIX = "__cdl"
SUBCKT = re.compile(r"^(\.SUBCKT\s+)(\S+)(.*)$", re.I | re.M)
ENDS = re.compile(r"^(\.ENDS)(?:[ \t]+(\S+))?[ \t]*$", re.I | re.M)


def lvs_schematic(library: str, cells: dict[str, list[str]]) -> str:
    """The schematic LVS compares against: the library CDL with each cell named in `cells` renamed
    <cell>__cdl and, in its place, a subcircuit <cell> with the ports the views state (`cells[cell]`, in order)
    holding one instance of it, connected by position. The kit's LVS flattens <cell>__cdl into <cell> (no layout
    cell bears its name), so the header's order is part of what it compares: two ports swapped in the header
    wire the devices to each other's pins. The header alone would not show it: its port names, not their order,
    tie it to the body."""
    headers = {m.group(2): m for m in SUBCKT.finditer(library)}
    for cell, want in cells.items():
        m = headers.get(cell)
        if m is None:
            raise ValueError(f"{cell}: no .SUBCKT {cell} in the library CDL")
        have = m.group(3).split()
        if len(have) != len(want):
            raise ValueError(f"{cell}: the library's .SUBCKT line has {len(have)} ports ({' '.join(have)}), "
                             f"the views state {len(want)} ({' '.join(want)})")
    rename = lambda name: name + LIBRARY_SUFFIX if name in cells else name
    body = SUBCKT.sub(lambda m: m.group(1) + rename(m.group(2)) + m.group(3), library)
    body = ENDS.sub(lambda m: m.group(1) + (" " + rename(m.group(2)) if m.group(2) else ""), body)
    wrappers = []
    for cell, want in cells.items():
        pins = " ".join(want)
        wrappers += [f"* {cell}: its ports in the views' order, the library's subcircuit by position",
                     f".SUBCKT {cell} {pins}", f"X{cell} {pins} {cell}{LIBRARY_SUFFIX}", f".ENDS {cell}"]
    return "\n".join(wrappers) + "\n" + body


def write_cdl(spec: CellSpec, folder: Path) -> tuple[Path, Path]:
    """The cell's library CDL (<cell>.cdl) and the schematic its LVS compares against (<cell>.lvs.cdl)."""
    folder = Path(folder)
    text = cdl(spec)
    lib, lvs = folder / f"{spec.name}.cdl", folder / f"{spec.name}.lvs.cdl"
    lib.write_text(text)
    lvs.write_text(lvs_schematic(text, {spec.name: ports(spec)}))
    return lib, lvs


def spice(spec: CellSpec, devs: list[Mos] | None = None) -> str:
    """The same circuit with X lines (the kit's ngspice models are subcircuits)."""
    devs = devices(spec) if devs is None else devs
    lines = [f".subckt {spec.name} {' '.join(ports(spec))}"]
    for m in devs:
        lines.append(f"X{m.name} {m.d} {m.g} {m.s} {m.b} {m.model} w={_fmt(m.w)} l={_fmt(m.l)} ng=1 m=1")
    lines += [f".ends {spec.name}", ""]
    return "\n".join(lines)
