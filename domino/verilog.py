"""The Verilog view (lib/retune_domino.v): a behavioural model per cell with a specify block whose delays
come from our Liberty files, written with the jinja2 template templates/verilog.j2."""
from __future__ import annotations

import re
from pathlib import Path

import jinja2

from . import bench, figures, libgen, preflight, write_atomic
from .spec import CellSpec

VERILOG = libgen.LIB_DIR / f"{libgen.LIBRARY}.v"


def _expr(network: str) -> str:
    """'(A*B)+C' -> '(A & B) | C' (the spec's AND/OR expression in Verilog)."""
    return re.sub(r"\s+", " ", network.replace("*", " & ").replace("+", " | ")).strip()


def _mtm(typ: float, slow: float) -> str:
    return f"{typ:.4f}:{typ:.4f}:{slow:.4f}"


def cell_view(s: CellSpec, libs: dict[str, str]) -> dict:
    load, slew = figures.load_pf(s), bench.BENCH_SLEW_NS
    at = lambda corner, rel, key: libgen.lookup(libs[corner], s.name, rel, key, slew, load)
    paths = []
    for pin in (s.inputs if s.is_buffer else ["CLK"] + list(s.inputs)):
        rise = _mtm(at("typ", pin, "cell_rise"), at("slow", pin, "cell_rise"))
        has_fall = s.is_buffer or pin == "CLK"
        fall = _mtm(at("typ", pin, "cell_fall"), at("slow", pin, "cell_fall")) if has_fall else rise
        paths.append({"pin": pin, "rise": rise, "fall": fall})
    inputs = list(s.inputs) + ([] if s.is_buffer else ["CLK"])
    return {"name": s.name, "ports": inputs + ["Z"], "inputs": inputs, "buffer": s.is_buffer,
            "expr": _expr(s.network), "paths": paths}


def render(specs: list[CellSpec], libs: dict[str, str]) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(libgen.TEMPLATES), keep_trailing_newline=True,
                             undefined=jinja2.StrictUndefined)
    return env.get_template("verilog.j2").render(
        library=libgen.LIBRARY, slew=bench.BENCH_SLEW_NS,
        cells=[cell_view(s, libs) for s in sorted(specs, key=lambda s: s.name)])


def write(specs: list[CellSpec], libs: dict[str, str], path: Path = VERILOG) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_atomic(path, render(specs, libs))


ICARUS_GUARD_S = 600     # hang guard (s) of iverilog and of vvp: every cell's samples take 0.2 s (measured)


def _icarus(testbench: str, library: Path, work: Path, delays: str = "typ") -> str:
    """Compile a testbench with the library (specify delays on, the min:typ:max column `delays`) and run it:
    its standard output, which must end with DONE."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    tb = work / "tb.v"
    tb.write_text(testbench)
    exe = work / "tb.vvp"
    comp = preflight.run(["iverilog", "-gspecify", f"-T{delays}", "-o", str(exe), str(tb), str(library)],
                         guard=ICARUS_GUARD_S)
    if comp.returncode:
        raise RuntimeError(f"iverilog failed: {comp.stderr.strip()}")
    run = preflight.run(["vvp", "-n", str(exe)], guard=ICARUS_GUARD_S)
    if "DONE" not in run.stdout:
        raise RuntimeError(f"vvp did not finish: {run.stdout[-500:]} {run.stderr[-500:]}")
    return run.stdout


# ---------------------------------------------------------------- the model's answers for the extraction check
# The specify column each corner's samples use: min:typ:max holds typ:typ:slow (there is no fast column; min
# holds the typ figures).
DELAYS = {"typ": "typ", "slow": "max", "fast": "min"}


def _steps(events: list[tuple[float, int]], half_ramp: float) -> list[tuple[float, int]]:
    """The bench's ramps (bench.pwl) as steps at their 50 % points."""
    return [(t + half_ramp, v) for t, v in sorted(events)]


def samples_testbench(specs: list[CellSpec]) -> str:
    """Every cell at every input combination, each its own instance, driven on the ngspice truth check's own
    schedule (bench.TRUTH_*: steps at the ramps' 50 % points); prints `SAMPLE <cell> <bits> <key> <Z>` at each
    of the bench's sample times."""
    half = bench.ramp_for_slew() / 2
    lines = ["`timescale 1ns/1ps", "module tb;", "  reg clk = 0, din = 0, sin = 0;"]
    samples = []
    for s in specs:
        ins = list(s.inputs)
        for v in bench.every_combination(ins):
            b = bench.bits(ins, v)
            drive = "sin" if s.is_buffer else "din"
            conn = [f".{p}({drive})" if v[p] else f".{p}(1'b0)" for p in ins]
            if not s.is_buffer:
                conn.append(".CLK(clk)")
            lines.append(f"  wire z_{s.name}_{b};")
            lines.append(f"  {s.name} u_{s.name}_{b} ({', '.join(conn)}, .Z(z_{s.name}_{b}));")
            samples.append((s.name, b))

    def wave(reg, events):
        body, now = [], 0.0
        for t, lv in _steps(events, half):
            body.append(f"#{t - now:.4f} {reg} = 1'b{lv};")
            now = t
        return f"  initial begin {' '.join(body)} end"
    lines += [wave("clk", bench.TRUTH_CLK), wave("din", bench.TRUTH_INPUT), wave("sin", bench.TRUTH_STATIC_INPUT)]
    lines.append("  initial begin")
    now = 0.0
    for key, t in sorted(bench.TRUTH_SAMPLES.items(), key=lambda kv: kv[1]):
        lines.append(f"    #{t - now:.4f};")
        now = t
        lines += [f"    $display(\"SAMPLE {c} {b} {key} %b\", z_{c}_{b});" for c, b in samples]
    lines += ["    $display(\"DONE\");", "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def model_samples(specs: list[CellSpec], library: Path, corner: str, work: Path) -> dict[tuple[str, str], dict]:
    """What the Verilog models say Z is at each sample of the truth check: {(cell, input bits): {key: 0 or 1}},
    simulated in Icarus with the corner's specify delays. An unknown or missing value is an error."""
    out: dict[tuple[str, str], dict] = {}
    for line in _icarus(samples_testbench(specs), library, work, DELAYS[corner]).splitlines():
        if line.startswith("SAMPLE "):
            _, cell, b, key, z = line.split()
            if z not in ("0", "1"):
                raise RuntimeError(f"the Verilog model of {cell} gives Z={z} for inputs {b} at {key}")
            out.setdefault((cell, b), {})[key] = int(z)
    want = {(s.name, bench.bits(s.inputs, v)) for s in specs for v in bench.every_combination(s.inputs)}
    if set(out) != want or any(set(v) != set(bench.TRUTH_SAMPLES) for v in out.values()):
        raise RuntimeError(f"the Verilog models' samples are incomplete: {sorted(want - set(out))[:5]}")
    return out


# ---------------------------------------------------------------- the model check
def clock_high(t_ns: float) -> bool:
    """CLK's level at a time of the truth schedule (its steps at their 50 % points)."""
    level = 0
    for t, v in _steps(bench.TRUTH_CLK, bench.ramp_for_slew() / 2):
        if t <= t_ns:
            level = v
    return level == 1


def spec_samples(s: CellSpec, v: dict) -> dict[str, int]:
    """What the cell must give at each sample of the truth schedule for inputs v: a domino cell 0 while CLK is
    low and f(v) while it is high (held when the inputs fall during evaluate: it falls only in the next
    precharge); the buffer f(v) throughout."""
    f = s.function(v)
    return {k: f if s.is_buffer or clock_high(t) else 0 for k, t in bench.TRUTH_SAMPLES.items()}


def check_models(specs: list[CellSpec], library: Path, work: Path) -> tuple[list[str], int]:
    """The models against the specs' truth tables, every cell and input combination, at every sample of the
    truth schedule (Icarus, typ delays): (MISMATCH lines, combinations checked)."""
    got = model_samples(specs, library, "typ", work)
    bad, n = [], 0
    for s in specs:
        for v in bench.every_combination(s.inputs):
            b = bench.bits(s.inputs, v)
            n += 1
            bad += [f"MISMATCH {s.name} {' '.join(s.inputs)}={b} at {k}: Z={got[(s.name, b)][k]} expected {w}"
                    for k, w in spec_samples(s, v).items() if got[(s.name, b)][k] != w]
    return bad, n
