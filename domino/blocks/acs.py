"""The 4-bit add-compare-select slice: its Python reference model, the exhaustive test cases, the structural
netlist made of our domino cells and kit flip-flops, and the Icarus check of the netlist against the cases.

One ACS step on path metrics (the ACSU of the equaliser thesis, "Digitaler elektronischer Entzerrer für die
optische Datenübertragung mit bis zu 43 Gbit/s", section 4.2.8, scaled from 8-bit path metrics and 6-bit
branch metrics to 4 and 3 bits):
    S0 = PM0 + BM0,  S1 = PM1 + BM1      (4-bit + 3-bit: 5-bit sums, the carry kept, so no overflow)
    D  = 1 when S1 <= S0                 (tie rule of the thesis, section 4.2.6.1: on equality S1 counts as
                                          the smaller; its linear comparator starts with C_in = 1, Gl. 4.19)
    PM = S1 if D else S0                 (the smaller sum, 5 bits)
Metric normalisation (keeping the metrics inside 4 bits over many steps) is outside this slice.

Clocking (written down in flow/acs4/README.md): the flip-flops (sg13g2_dfrbp_1) launch on the rising edge of
`clk`; the domino clock is `clkd` (the same clock, its own port) inverted (sg13g2_inv_4) and buffered by
dom_clkbuf_1 cells, so the domino
gates precharge in the first half of the cycle, while the launched inputs change, and evaluate in the second;
the results are captured by the next rising edge of `clk`, before the precharge that follows it has reached
the outputs. Every signal between domino gates is dual rail (true, complement), so each only rises during
evaluate: the flip-flops give both rails (Q, Q_N); XOR is two AO22 per rail pair; the carry's complement is
the majority of the complements (majority is self-dual); the comparator's complement is the comparator bit on
the swapped rails (not maj(a, not b, c) = maj(not a, b, not c)).
"""
from __future__ import annotations

import itertools
from functools import lru_cache
from dataclasses import dataclass, field
from pathlib import Path

from .. import ROOT, preflight, write_atomic

PM_BITS, BM_BITS, SUM_BITS = 4, 3, 5
FLOW = ROOT / "flow" / "acs4"
CASES = ROOT / "tests" / "cases" / "acs4_cases.txt"
FANOUT = 8                      # CLK pins per dom_clkbuf_1 (its stated load)


def acs_step(pm0: int, pm1: int, bm0: int, bm1: int) -> tuple[int, int]:
    """(new path metric, decision) of one add-compare-select step."""
    s0, s1 = pm0 + bm0, pm1 + bm1
    d = int(s1 <= s0)
    return (s1 if d else s0), d


def all_cases():
    """Every input combination: (pm0, pm1, bm0, bm1, pm, d)."""
    for pm0, pm1, bm0, bm1 in itertools.product(range(2 ** PM_BITS), range(2 ** PM_BITS),
                                                range(2 ** BM_BITS), range(2 ** BM_BITS)):
        yield (pm0, pm1, bm0, bm1, *acs_step(pm0, pm1, bm0, bm1))


def case_word(c) -> str:
    """One case as a hex word for $readmemh: pm0 pm1 bm0 bm1 | pm d (inputs in the top 14 bits)."""
    pm0, pm1, bm0, bm1, pm, d = c
    inp = (pm0 << 10) | (pm1 << 6) | (bm0 << 3) | bm1
    return f"{(inp << 6) | (pm << 1) | d:05x}"


AUX_CASES = ROOT / "tests" / "cases" / "acs4_aux_cases.txt"


def write_aux_cases(path: Path = AUX_CASES) -> Path:
    """The expected aux word of every case, in the same order as acs4_cases.txt."""
    lines = ["// acs4: expected aux outputs (the library's other cells) of every case, written by domino/blocks/acs.py"]
    lines += [f"{aux_word(*c[:4]):04x}" for c in all_cases()]
    return write_atomic(path, "\n".join(lines) + "\n")


def write_cases(path: Path = CASES) -> Path:
    lines = ["// acs4: every input combination of one ACS step, written by domino/blocks/acs.py (acs_step).",
             "// word = pm0[19:16] pm1[15:12] bm0[11:9] bm1[8:6] pm[5:1] d[0]"]
    lines += [case_word(c) for c in all_cases()]
    return write_atomic(path, "\n".join(lines) + "\n")


# ---------------------------------------------------------------- the structural netlist
@dataclass
class Netlist:
    cells: list[str] = field(default_factory=list)      # instance lines
    n: int = 0
    domino: list[str] = field(default_factory=list)     # names of domino instances (their CLK comes later)

    def new(self, stem: str) -> str:
        self.n += 1
        return f"{stem}{self.n}"

    def dom(self, cell: str, pins: dict[str, str], z: str) -> str:
        name = self.new("u")
        self.domino.append(name)
        conn = ", ".join(f".{p}({n})" for p, n in pins.items())
        self.cells.append(f"  {cell} {name} ({conn}, .CLK(@CLK@), .Z({z}));")
        return z


Rail = tuple[str, str]          # (true, complement) net names


def _xor(nl: Netlist, a: Rail, b: Rail, out: str) -> Rail:
    """Dual-rail XOR from two AO22: x = a*bn + an*b, xn = a*b + an*bn."""
    nl.dom("dom_ao22_1", {"A": a[0], "B": b[1], "C": a[1], "D": b[0]}, out)
    nl.dom("dom_ao22_1", {"A": a[0], "B": b[0], "C": a[1], "D": b[1]}, out + "_n")
    return out, out + "_n"


def _and(nl: Netlist, a: Rail, b: Rail, out: str) -> Rail:
    nl.dom("dom_and2_1", {"A": a[0], "B": b[0]}, out)
    nl.dom("dom_or2_1", {"A": a[1], "B": b[1]}, out + "_n")
    return out, out + "_n"


def _maj(nl: Netlist, a: Rail, b: Rail, c: Rail, out: str) -> Rail:
    nl.dom("dom_maj3_1", {"A": a[0], "B": b[0], "C": c[0]}, out)
    nl.dom("dom_maj3_1", {"A": a[1], "B": b[1], "C": c[1]}, out + "_n")
    return out, out + "_n"


def _adder(nl: Netlist, a: list[Rail], b: list[Rail], tag: str) -> list[Rail]:
    """Ripple-carry a (4 bits) + b (3 bits), dual rail: 5 sum bits, LSB first."""
    s, carry = [], None
    for i in range(len(a)):
        if i < len(b):
            x = _xor(nl, a[i], b[i], f"{tag}_x{i}")
            if carry is None:                                  # half adder
                s.append(x)
                carry = _and(nl, a[i], b[i], f"{tag}_c{i + 1}")
            else:
                s.append(_xor(nl, x, carry, f"{tag}_s{i}"))
                carry = _maj(nl, a[i], b[i], carry, f"{tag}_c{i + 1}")
        else:                                                  # a alone with the carry: half adder
            s.append(_xor(nl, a[i], carry, f"{tag}_s{i}"))
            carry = _and(nl, a[i], carry, f"{tag}_c{i + 1}")
    s.append(carry)
    return s


def _compare(nl: Netlist, s0: list[Rail], s1: list[Rail]) -> Rail:
    """The reference's linear comparator, LSB first with C_in = 1: D = 1 when S1 <= S0."""
    # bit 0 with C_in = 1: maj(s0, not s1, 1) = s0 + not s1; its complement not s0 * s1
    c = (nl.dom("dom_or2_1", {"A": s0[0][0], "B": s1[0][1]}, "cmp_c1"),
         nl.dom("dom_and2_1", {"A": s0[0][1], "B": s1[0][0]}, "cmp_c1_n"))
    for i in range(1, len(s0)):
        out = "cmp_d" if i == len(s0) - 1 else f"cmp_c{i + 1}"
        c = (nl.dom("dom_cmp_1", {"A": s0[i][0], "BN": s1[i][1], "C": c[0]}, out),
             nl.dom("dom_cmp_1", {"A": s1[i][0], "BN": s0[i][1], "C": c[1]}, out + "_n"))
    return c


def _select(nl: Netlist, s0: list[Rail], s1: list[Rail], d: Rail) -> list[str]:
    """PM = S1 when D, else S0 (true rail only: the flip-flops capture it)."""
    return [nl.dom("dom_mux2_1", {"A": s1[i][0], "B": s0[i][0], "S": d[0], "SN": d[1]}, f"pm_{i}")
            for i in range(len(s0))]


# the slice's own cells; every other cell of the library is placed around it (the block uses every cell)
SLICE_CELLS = {"dom_and2_1", "dom_or2_1", "dom_ao22_1", "dom_maj3_1", "dom_cmp_1", "dom_mux2_1", "dom_clkbuf_1"}
# the input flip-flops' true rails, in the order the extra cells take them (name, bit): a different start
# for each cell so the cells see different inputs
_TAPS = [("pm0", 0), ("pm1", 0), ("bm0", 0), ("bm1", 0), ("pm0", 1), ("pm1", 1), ("bm0", 1), ("bm1", 1),
         ("pm0", 2), ("pm1", 2), ("bm0", 2), ("bm1", 2), ("pm0", 3), ("pm1", 3)]


@lru_cache(maxsize=None)
def extra_cells():
    """[(spec, [(net, (input, bit)) per pin])] for every cell the slice itself does not use."""
    from ..spec import all_specs
    out = []
    for k, s in enumerate(x for x in all_specs() if x.name not in SLICE_CELLS):
        taps = [_TAPS[(k + j) % len(_TAPS)] for j in range(len(s.inputs))]
        out.append((s, [(f"{name}_q{bit}", (name, bit)) for name, bit in taps]))
    return out


def aux_word(pm0: int, pm1: int, bm0: int, bm1: int) -> int:
    """The expected aux outputs of one case: each extra cell's function of its inputs."""
    val = {"pm0": pm0, "pm1": pm1, "bm0": bm0, "bm1": bm1}
    word = 0
    for k, (s, pins) in enumerate(extra_cells()):
        v = {p: (val[name] >> bit) & 1 for p, (_, (name, bit)) in zip(s.inputs, pins)}
        word |= _function(s.name)(v) << k
    return word


@lru_cache(maxsize=None)
def _function(name: str):
    from ..spec import by_name
    return by_name(name).function


def structural_verilog() -> str:
    nl = Netlist()
    flops, ports = [], []
    rails: dict[str, list[Rail]] = {}
    for name, bits in (("pm0", PM_BITS), ("pm1", PM_BITS), ("bm0", BM_BITS), ("bm1", BM_BITS)):
        ports.append(f"  input [{bits - 1}:0] {name};")
        rails[name] = []
        for i in range(bits):
            q = (f"{name}_q{i}", f"{name}_q{i}_n")
            flops.append(f"  sg13g2_dfrbp_1 f_{name}{i} (.CLK(clk), .D({name}[{i}]), .RESET_B(rst_n), "
                         f".Q({q[0]}), .Q_N({q[1]}));")
            rails[name].append(q)
    s0 = _adder(nl, rails["pm0"], rails["bm0"], "a0")
    s1 = _adder(nl, rails["pm1"], rails["bm1"], "a1")
    d = _compare(nl, s0, s1)
    pm = _select(nl, s0, s1, d)
    outs = [(f"pm_out[{i}]", pm[i]) for i in range(SUM_BITS)] + [("d_out", d[0])]
    # every other cell of the library, around the slice: fed by input flip-flops' true rails, captured at aux
    for k, (s, pins) in enumerate(extra_cells()):
        nl.dom(s.name, {p: n for p, (n, _) in zip(s.inputs, pins)}, f"aux_{k}")
        outs.append((f"aux[{k}]", f"aux_{k}"))
    for k, (port, net) in enumerate(outs):
        flops.append(f"  sg13g2_dfrbp_1 f_out{k} (.CLK(clk), .D({net}), .RESET_B(rst_n), .Q({port}), .Q_N());")
    # the domino clock: clk inverted, then one dom_clkbuf_1 per FANOUT domino gates
    groups = [nl.domino[k:k + FANOUT] for k in range(0, len(nl.domino), FANOUT)]
    clock = ["  sg13g2_inv_4 u_clkinv (.A(clkd), .Y(clk_dom));"]      # drives one dom_clkbuf_1 per 8 gates
    cells = list(nl.cells)
    for g, members in enumerate(groups):
        clock.append(f"  dom_clkbuf_1 u_clkbuf{g} (.A(clk_dom), .Z(clk_dom{g}));")
        for k, line in enumerate(cells):
            if any(f" {m} (" in line for m in members):
                cells[k] = line.replace("@CLK@", f"clk_dom{g}")
    wires = sorted({w for line in cells + flops + clock for w in _nets(line)} - {"clk", "clkd", "rst_n"})
    return "\n".join([
        "// acs4_domino: one 4-bit add-compare-select step of domino cells (retune_domino) and kit flip-flops.",
        "// Written by domino/blocks/acs.py (structural_verilog); do not edit. Clocking: see flow/acs4/README.md.",
        "module acs4_domino (clk, clkd, rst_n, pm0, pm1, bm0, bm1, pm_out, d_out, aux);",
        "  input clk, clkd, rst_n;     // clkd: the domino clock's source, tied to clk outside the block", *ports,
        f"  output [{SUM_BITS - 1}:0] pm_out;", "  output d_out;",
        f"  output [{len(extra_cells()) - 1}:0] aux;     // the library's other cells, around the slice",
        *(f"  wire {w};" for w in wires), *flops, *clock, *cells, "endmodule", ""])


def _nets(line: str) -> list[str]:
    import re
    return [n for n in re.findall(r"\.\w+\(([A-Za-z_][\w]*)\)", line)
            if not re.fullmatch(r"(pm0|pm1|bm0|bm1|pm_out|aux)", n) and n != "d_out"]


def write_netlist(path: Path | None = None) -> Path:
    path = Path(path or FLOW / "acs4_domino.v")
    return write_atomic(path, structural_verilog())


def instance_counts(text: str) -> dict[str, int]:
    import re
    out: dict[str, int] = {}
    for m in re.finditer(r"^\s+(sg13g2_\w+|dom_\w+)\s+\w+\s*\(", text, re.M):
        out[m.group(1)] = out.get(m.group(1), 0) + 1
    return dict(sorted(out.items()))


# ---------------------------------------------------------------- the Icarus check
def testbench(cases: Path, n: int, period_ns: float = 10.0, top: str = "acs4_domino",
              vcd: Path | None = None, aux_cases: Path | None = None) -> str:
    """Applies case k to the ports after rising edge k; the input flip-flops take it at edge k+1, the domino
    gates evaluate in the second half of that cycle and the output flip-flops hold the result after edge k+2:
    it is checked there (a latency of two edges from the ports). With aux_cases the block's aux outputs (the
    library's other cells) are checked too."""
    half = period_ns / 2
    na = len(extra_cells()) if aux_cases else 0
    aux_decl = [f"  reg [{na - 1}:0] auxm [0:{n - 1}];", f"  wire [{na - 1}:0] aux;"] if na else []
    aux_read = [f"    $readmemh(\"{aux_cases}\", auxm);"] if na else []
    aux_check = ["        if (aux !== auxm[k - 2]) begin",
                 "          errors = errors + 1;",
                 "          if (errors <= 20) $display(\"MISMATCH pm0=%0d pm1=%0d bm0=%0d bm1=%0d: got aux=%b, expected "
                 "aux=%b\", mem[k-2][19:16], mem[k-2][15:12], mem[k-2][11:9], mem[k-2][8:6], aux, auxm[k-2]);",
                 "        end"] if na else []
    return "\n".join([
        "`timescale 1ns/1ps",
        "module tb_acs4;",
        "  reg clk = 0, rst_n = 0;",
        f"  reg [19:0] mem [0:{n - 1}];",
        "  reg [3:0] pm0, pm1; reg [2:0] bm0, bm1;",
        "  wire [4:0] pm_out; wire d_out;",
        "  integer k, errors = 0, checked = 0;",
        *aux_decl,
        f"  {top} dut (.clk(clk), {'.clkd(clk), ' if top == 'acs4_domino' else ''}.rst_n(rst_n), .pm0(pm0), "
        ".pm1(pm1), .bm0(bm0), .bm1(bm1),",
        f"                   .pm_out(pm_out), .d_out(d_out){', .aux(aux)' if na else ''});",
        f"  always #{half} clk = ~clk;",
        "  initial begin",
        f"    $readmemh(\"{cases}\", mem);",
        *aux_read,
        *([f"    $dumpfile(\"{vcd}\");", "    $dumpvars(0, tb_acs4.dut);"] if vcd else []),
        "    {pm0, pm1, bm0, bm1} = mem[0][19:6];",
        f"    #{period_ns * 1.5} rst_n = 1;",
        f"    for (k = 0; k <= {n + 1}; k = k + 1) begin",
        "      @(posedge clk);",
        "      #0.01;",
        "      if (k > 1) begin",
        "        checked = checked + 1;",
        "        if ({pm_out, d_out} !== mem[k - 2][5:0]) begin",
        "          errors = errors + 1;",
        "          if (errors <= 20) $display(\"MISMATCH pm0=%0d pm1=%0d bm0=%0d bm1=%0d: got pm=%0d d=%b, "
        "expected pm=%0d d=%b\", mem[k-2][19:16], mem[k-2][15:12], mem[k-2][11:9], mem[k-2][8:6], pm_out, "
        "d_out, mem[k-2][5:1], mem[k-2][0]);",
        "        end",
        *aux_check,
        "      end",
        f"      if (k < {n}) {{pm0, pm1, bm0, bm1}} = mem[k][19:6];",
        "    end",
        "    $display(\"ACS4 DONE checked=%0d errors=%0d\", checked, errors);",
        "    $finish;",
        "  end",
        "endmodule", ""])


ICARUS_GUARD_S = 1800     # hang guard (s) of iverilog and of vvp: the 2**14 cases take about 15 s (measured)


def run_icarus(netlist: Path, library: Path | None, kit_verilog: list[Path], cases: Path, work: Path,
               period_ns: float = 10.0, top: str = "acs4_domino", vcd: Path | None = None,
               aux_cases: Path | None = AUX_CASES) -> tuple[int, int, list[str]]:
    """(cases checked, errors, mismatch lines) of the netlist in Icarus (specify delays on)."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    n = sum(1 for line in Path(cases).read_text().splitlines() if line and not line.startswith("//"))
    tb = work / "tb_acs4.v"
    aux = Path(aux_cases).resolve() if aux_cases and top == "acs4_domino" else None
    tb.write_text(testbench(Path(cases).resolve(), n, period_ns, top, vcd, aux))
    exe = work / "tb_acs4.vvp"
    comp = preflight.run(["iverilog", "-gspecify", "-Ttyp", "-o", str(exe), str(tb), str(netlist),
                          *([str(library)] if library else []), *map(str, kit_verilog)], guard=ICARUS_GUARD_S)
    if comp.returncode:
        raise RuntimeError(f"iverilog failed: {comp.stderr.strip()[-2000:]}")
    run = preflight.run(["vvp", "-n", str(exe)], guard=ICARUS_GUARD_S)
    import re
    m = re.search(r"ACS4 DONE checked=(\d+) errors=(\d+)", run.stdout)
    if not m:
        raise RuntimeError(f"the simulation did not finish: {run.stdout[-1000:]} {run.stderr[-1000:]}")
    return int(m.group(1)), int(m.group(2)), [l for l in run.stdout.splitlines() if l.startswith("MISMATCH")]
