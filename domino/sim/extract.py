"""Magic extraction (devices and parasitic capacitance) of a cell, with ports mapped by name."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT, kit, preflight

# Hang guards (s), far above the measured time: Magic extracts a cell in about 0.5 s, klayout-pex in 6-13 s.
MAGIC_GUARD_S = 300
KPEX_GUARD_S = 600

TCL = """gds read {gds}
load {cell}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o {out}
quit -noprompt
"""


class ExtractError(RuntimeError):
    pass


@dataclass
class Extracted:
    cell: str
    spice: Path
    ports: list[str]          # in the order Magic wrote them
    devices: int
    capacitors: int

    def instance_line(self, name: str, conn: dict[str, str]) -> str:
        """An X line for this subcircuit with nets given by port name (Magic's port order differs)."""
        missing = [p for p in self.ports if p not in conn]
        if missing:
            raise ExtractError(f"{self.cell}: no net given for port(s) {missing}")
        return f"{name} {' '.join(conn[p] for p in self.ports)} {self.cell}"


def magicrc() -> Path:
    return kit.pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def extract(gds: Path, cell: str, out_dir: Path) -> Extracted:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{cell}.pex.spice"
    script = out_dir / "extract.tcl"
    script.write_text(TCL.format(gds=Path(gds).resolve(), cell=cell, out=out.resolve()))
    if out.exists():
        out.unlink()
    proc = preflight.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script.resolve())],
                         guard=MAGIC_GUARD_S, cwd=out_dir, env=kit.kit_env())
    (out_dir / "extract.log").write_text(proc.stdout + proc.stderr)
    if not out.exists():
        raise ExtractError(f"{cell}: Magic wrote no netlist (exit {proc.returncode}); see {out_dir}/extract.log")
    out.write_text(canonical_capacitors(out.read_text()))
    ex = parse(out, cell)
    if ex.devices == 0:
        raise ExtractError(f"{cell}: Magic extracted no transistors from {gds} (is the cell in the GDS?)")
    return ex


def canonical_capacitors(text: str) -> str:
    """Magic lists the parasitic capacitors in another order from run to run, and sometimes with a capacitor's
    two nodes swapped (the same GDS gave four different files in four runs): ngspice then builds its matrix in
    another order and the figures move in their last digits. Rewritten in one order: in every subcircuit the
    other lines keep their place, its C lines come last before its `.ends`, each with its node pair sorted,
    the lines sorted (by nodes, then value) and renumbered C0..Cn. Two extractions of the same GDS are then
    byte-identical."""
    out: list[str] = []
    caps: list[tuple[str, str, str, str]] = []

    def flush():
        for k, (a, b, value, rest) in enumerate(sorted(caps)):
            out.append(f"C{k} {a} {b} {value}{rest}")
        caps.clear()

    for line in text.splitlines():
        m = re.match(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", line)
        if m:
            a, b = sorted(m.group(1, 2))
            caps.append((a, b, m.group(3), m.group(4).rstrip()))
            continue
        if re.match(r"^\.ends\b", line, re.I):
            flush()
        out.append(line)
    flush()                                   # capacitors outside a subcircuit (none in Magic's output)
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")


def parse(path: Path, cell: str) -> Extracted:
    text = Path(path).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ExtractError(f"{path}: no .subckt {cell}")
    body = text[m.end():]
    devices = len(re.findall(r"^X\S*\s.*\bsg13_lv_(?:n|p)mos\b", body, re.M))
    caps = len(re.findall(r"^C\S*\s", body, re.M))
    return Extracted(cell, Path(path), m.group(1).split(), devices, caps)


# ---------------------------------------------------------------- klayout-pex (second engine)
KPEX = ROOT / ".venv-kpex" / "bin" / "kpex"


def kpex_available() -> bool:
    return KPEX.exists()


def extract_kpex(gds: Path, cdl: Path, cell: str, out_dir: Path) -> Extracted:
    """klayout-pex 2.5D extraction (devices plus capacitances), rewritten into names ngspice reads."""
    if not kpex_available():
        raise ExtractError(f"klayout-pex is not installed at {KPEX} (run `make kpex`)")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    proc = preflight.run([str(KPEX), "extract", "--pdk", "ihp_sg13g2", "--gds", str(Path(gds).resolve()),
                          "--schematic", str(Path(cdl).resolve()), "--cell", cell, "--2.5D",
                          "--out-dir", str((out_dir / "kpex").resolve())],
                         guard=KPEX_GUARD_S, cwd=out_dir, env=kit.kit_env())
    (out_dir / "kpex.log").write_text(proc.stdout + proc.stderr)
    found = sorted((out_dir / "kpex").glob(f"*/{cell}_k25d_pex_netlist.spice"))
    if proc.returncode != 0 or not found:
        raise ExtractError(f"{cell}: klayout-pex failed (exit {proc.returncode}); see {out_dir}/kpex.log")
    text = found[0].read_text().replace("\n+", " ")            # join continuation lines
    text = re.sub(r"\\\$(\w+)", r"kn\1", text)                 # \$4 -> kn4 (internal nets)
    text = re.sub(r"^([XC])\$(\S+)", r"\1k\2", text, flags=re.M)  # X$1 -> Xk1
    text = re.sub(r"^\.SUBCKT", ".subckt", text, flags=re.M)
    text = re.sub(r"^\.ENDS", ".ends", text, flags=re.M)
    out = out_dir / f"{cell}.kpex.spice"
    out.write_text(text)
    ex = parse(out, cell)
    if ex.devices == 0:
        raise ExtractError(f"{cell}: klayout-pex extracted no transistors")
    return ex
