"""The every-combination check (`make truth`): each cell's extracted netlist (Magic) against its Verilog model at
every input combination, at every corner the library is built at. Both run one schedule (TRUTH_*): two
precharge-evaluate cycles, the inputs falling in precharge after the first and during evaluate in the second;
Z is compared at the end of every phase. The expected values are the model's in Icarus (with that corner's
specify delays), never the layout's; the models themselves are checked on the same schedule against the specs'
truth tables (`check_models`). One ngspice session per corner holds every cell."""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from .. import BUILD, LIB, LIBRARY, log, preflight
from ..corners import LIBRARY_CORNERS
from ..spec import CellSpec
from . import bench, figures
from .bench import Deck, Dut, Probe, Session, bits, every_combination, instance, pwl

MODEL = LIB / f"{LIBRARY}.v"        # the committed Verilog models (views/verilog.py writes them)

# ---------------------------------------------------------------- the schedule and its deck
# The every-combination check's schedule (ns), one for the ngspice deck (add_truth) and the Verilog model's
# testbench (model_samples): two precharge-evaluate cycles. A combination's inputs rise before CLK; in
# the first cycle they fall in precharge, in the second during evaluate (Z must hold until the next precharge,
# as the model says). Z is read at the end of each phase. A cell without a clock (the buffer) holds its
# combination from 0.5 ns on. Each step is a ramp starting at its time (pwl).
TRUTH_CLK = [(2.0, 1), (4.0, 0), (6.0, 1), (8.0, 0)]
TRUTH_INPUT = [(1.5, 1), (4.3, 0), (5.5, 1), (7.0, 0)]
TRUTH_STATIC_INPUT = [(0.5, 1)]
TRUTH_SAMPLES = {"pre0": 1.9, "eval1": 3.9, "pre": 5.9, "eval2": 7.9}
# The check's step bound (ps): Z is read as a level at the end of each phase, which ngspice's own error control keeps
# within TRUTH_PRECISION_V of a 1 ps run whatever the bound (0.40 mV at most at 50 ps on 6 cells at typ and slow;
# 0.47 mV at 200 and 400 ps on dom_or4_1, where the bound no longer sets the step); a level counts 20 % of VDD off
# its rail (truth_mismatches).
TRUTH_STEP_PS = 50
TRUTH_PRECISION_V = 0.001


def add_truth(deck: Deck, d: Dut, ramp: float, load: float) -> list[Probe]:
    """Every input combination, each its own copy, on the TRUTH_* schedule, in a circuit of its own: Z is read as
    a level at the end of each phase, so the circuit runs at its own step bound (TRUTH_STEP_PS)."""
    deck.circuit("truth", bench.T_SHORT_NS, TRUTH_STEP_PS)
    probes = []
    for v in every_combination(d.inputs):
        sc = f"truth_{bits(d.inputs, v)}"
        waves = {"CLK": pwl(TRUTH_CLK, deck.c.vdd, ramp)} if d.clock else {}
        for pin in d.inputs:
            ev = (TRUTH_INPUT if d.clock else TRUTH_STATIC_INPUT) if v[pin] else []
            waves[pin] = pwl(ev, deck.c.vdd, ramp)
        t, nets = instance(deck, d, waves, load)
        z = f"v({nets[d.output]})"
        own = lambda q: (f"{d.cell}/{d.view}", sc, q)
        probes.append(Probe(d, sc, {k: deck.m(own(f"Z at {k}"), f"find {z} at={tt}n")
                                    for k, tt in TRUTH_SAMPLES.items()}))
    deck.circ = bench.EDGES
    return probes


def samples(s: Session) -> dict[tuple[str, str, str], float]:
    """Every level the check read: (subcircuit, scenario, sample) -> Z in V."""
    return {(p.dut.subckt, p.scenario, k): s.get(p, k) for p in s.probes if p.scenario.startswith("truth_")
            for k in p.names}


def precision_problems(ref: dict, got: dict) -> list[str]:
    """Where the levels `got` (samples()) are off `ref` (the same cells at a finer step) by more than
    TRUTH_PRECISION_V; a level `ref` holds and `got` lacks is a problem."""
    out = []
    for key, r in ref.items():
        g = got.get(key)
        if g is None:
            out.append(f"{' '.join(key)}: not read")
        elif abs(g - r) > TRUTH_PRECISION_V:
            out.append(f"{' '.join(key)}: {g:.6g} V against {r:.6g} V at the finer step, off by more than "
                       f"{TRUTH_PRECISION_V} V")
    return out


def truth_mismatches(s: Session, subckt: str, model: dict[tuple[str, str], dict]) -> list[str]:
    """Z against the cell's Verilog model for every input combination, at every sample of the truth schedule
    (TRUTH_SAMPLES): model = {(cell, input bits): {sample: 0 or 1}} (model_samples); a level counts when
    within 20 % of its rail."""
    vdd = s.corner.vdd
    out = []
    for p in (p for p in s.probes if p.dut.subckt == subckt and p.scenario.startswith("truth_")):
        d = p.dut
        for k, w in model[(d.cell, p.scenario[6:])].items():
            z = s.get(p, k)
            ok = z > 0.8 * vdd if w else z < 0.2 * vdd
            if not ok:
                out.append(f"{d.cell}/{d.view} at {s.corner.name}: inputs {d.inputs}={p.scenario[6:]}, Z at {k} "
                           f"is {z:.3f} V, the Verilog model says {w}")
    return out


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


# ---------------------------------------------------------------- the model's answers on the schedule
# The specify column each corner's samples use: min:typ:max holds typ:typ:slow (there is no fast column; min
# holds the typ figures).
DELAYS = {"typ": "typ", "slow": "max", "fast": "min"}


def _steps(events: list[tuple[float, int]], half_ramp: float) -> list[tuple[float, int]]:
    """The bench's ramps (bench.pwl) as steps at their 50 % points."""
    return [(t + half_ramp, v) for t, v in sorted(events)]


def samples_testbench(specs: list[CellSpec]) -> str:
    """Every cell at every input combination, each its own instance, driven on the ngspice truth check's own
    schedule (TRUTH_*: steps at the ramps' 50 % points); prints `SAMPLE <cell> <bits> <key> <Z>` at each
    of the bench's sample times."""
    half = bench.ramp_for_slew() / 2
    lines = ["`timescale 1ns/1ps", "module tb;", "  reg clk = 0, din = 0, sin = 0;"]
    samples = []
    for s in specs:
        ins = list(s.inputs)
        for v in every_combination(ins):
            b = bits(ins, v)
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
    lines += [wave("clk", TRUTH_CLK), wave("din", TRUTH_INPUT), wave("sin", TRUTH_STATIC_INPUT)]
    lines.append("  initial begin")
    now = 0.0
    for key, t in sorted(TRUTH_SAMPLES.items(), key=lambda kv: kv[1]):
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
    want = {(s.name, bits(s.inputs, v)) for s in specs for v in every_combination(s.inputs)}
    if set(out) != want or any(set(v) != set(TRUTH_SAMPLES) for v in out.values()):
        raise RuntimeError(f"the Verilog models' samples are incomplete: {sorted(want - set(out))[:5]}")
    return out


# ---------------------------------------------------------------- the model check
def clock_high(t_ns: float) -> bool:
    """CLK's level at a time of the truth schedule (its steps at their 50 % points)."""
    level = 0
    for t, v in _steps(TRUTH_CLK, bench.ramp_for_slew() / 2):
        if t <= t_ns:
            level = v
    return level == 1


def spec_samples(s: CellSpec, v: dict) -> dict[str, int]:
    """What the cell must give at each sample of the truth schedule for inputs v: a domino cell 0 while CLK is
    low and f(v) while it is high (held when the inputs fall during evaluate: it falls only in the next
    precharge); the buffer f(v) throughout."""
    f = s.function(v)
    return {k: f if s.is_buffer or clock_high(t) else 0 for k, t in TRUTH_SAMPLES.items()}


def check_models(specs: list[CellSpec], library: Path, work: Path) -> tuple[list[str], int]:
    """The models against the specs' truth tables, every cell and input combination, at every sample of the
    truth schedule (Icarus, typ delays): (MISMATCH lines, combinations checked)."""
    got = model_samples(specs, library, "typ", work)
    bad, n = [], 0
    for s in specs:
        for v in every_combination(s.inputs):
            b = bits(s.inputs, v)
            n += 1
            bad += [f"MISMATCH {s.name} {' '.join(s.inputs)}={b} at {k}: Z={got[(s.name, b)][k]} expected {w}"
                    for k, w in spec_samples(s, v).items() if got[(s.name, b)][k] != w]
    return bad, n


# ---------------------------------------------------------------- the check of every cell
def truth_duts(specs: list[CellSpec], gds_by_cell: dict, work: Path) -> list[bench.Dut]:
    duts = []
    for s in specs:
        duts += [replace(d, scenarios=add_truth) for d in
                 figures.domino_duts(s, Path(gds_by_cell[s.name]), Path(work) / "pex", mode="truth",
                                     views_wanted=("pex",))]
    return duts


def check(duts: list[bench.Dut], specs: list[CellSpec], model: Path, work: Path,
          corners=LIBRARY_CORNERS) -> dict[str, list[str]]:
    """{corner: mismatches} -- an empty list at every corner means every cell agrees with its model."""
    def one(c):
        want = model_samples(specs, model, c, Path(work) / f"model_{c}")
        ses = bench.run_session(duts, c, Path(work) / c)
        bad = [m for d in duts for m in truth_mismatches(ses, d.subckt, want)]
        n = sum(1 for p in ses.probes if p.scenario.startswith("truth_"))
        log(f"truth {c}: {len(duts)} cells, {n} input combinations, {len(bad)} mismatches, {ses.seconds:.1f} s")
        return bad
    with ThreadPoolExecutor(len(corners)) as pool:
        return dict(zip(corners, pool.map(one, corners)))


def check_cells(specs: list[CellSpec], work: Path | None = None, gds_by_cell: dict | None = None,
                corners=LIBRARY_CORNERS, model: Path = MODEL) -> dict[str, list[str]]:
    """The check on the cells' GDS (the built ones by default) against the committed Verilog models (or
    `model`, a library of them)."""
    work = Path(work or BUILD / "truth")
    gds_by_cell = gds_by_cell or {s.name: BUILD / s.name / f"{s.name}.gds" for s in specs}
    return check(truth_duts(specs, gds_by_cell, work), specs, model, work, corners)
