"""`python -m domino.cli build|array|bench|size|...` -- the stages, with progress a line per cell and stage.

Every verb checks its input first (each named cell known, every spec and sized result readable and well
formed, its options) and then that the kit and the tools it starts are there, before it writes anything. A
known error ends the run with one line `domino: error: <message>` on stderr: exit 2 for bad input or a missing
kit or tool, 1 for a stage that failed. The project always uses the kit ihp-sg13g2: another PDK in the
environment is overridden (said once, on stderr).
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

from . import cores, corners, preflight, spec
from .cell import build

EXIT_FAILED, EXIT_BAD_INPUT = 1, 2
# What each verb starts (preflight names: the kit, tools on PATH, "python" = $PYTHON_EXE with klayout.db,
# "flow" = $FLOW_HOME). The build drops "python" with --no-check.
NEEDS = {
    "build": ("kit", "klayout", "python"),
    "array": ("kit", "klayout", "python"),
    "bench": ("kit", "klayout", "magic", "ngspice"),
    "truth": ("kit", "klayout", "magic", "ngspice", "iverilog", "vvp"),
    "table": ("kit", "klayout", "magic", "ngspice"),
    "size": ("kit", "klayout", "python", "magic", "ngspice"),
    "views": ("kit", "klayout", "magic", "ngspice"),
    "acs": ("kit", "iverilog", "vvp"),
    "acs-flow": ("kit", "klayout", "python", "magic", "ngspice", "make", "yosys", "openroad", "sta", "iverilog",
                 "vvp", "flow"),
    "blind": ("kit", "klayout", "python", "magic", "ngspice", "iverilog", "vvp", "sta", "openroad", "git"),
    "extremes": ("kit", "git"),
}
TAKE_SPECS = ("build", "array", "bench", "truth", "table", "size", "views", "acs", "acs-flow", "blind")


class _Parser(argparse.ArgumentParser):
    def error(self, message):       # one line, not argparse's usage block
        print(f"domino: error: {message} (see `{self.prog} --help`)", file=sys.stderr)
        sys.exit(EXIT_BAD_INPUT)


def _count(text: str) -> int:
    try:
        n = int(text)
    except ValueError:
        n = 0
    if n < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number >= 1")
    return n


def _use_project_kit() -> None:
    """PDK=ihp-sg13g2 for this process and every tool it starts; another PDK in the environment is said once."""
    pdk = os.environ.get("PDK")
    if pdk and pdk != preflight.PDK_NAME:
        print(f"domino: PDK={pdk} in the environment is overridden: this project always uses {preflight.PDK_NAME} "
              f"(PDK={preflight.PDK_NAME} for every tool it starts)", file=sys.stderr)
    os.environ["PDK"] = preflight.PDK_NAME


def _check_inputs(args) -> list:
    """Every named cell and every spec (with its sized result) loaded, and the verb's options, before anything
    is written; a SpecError names the first problem. Returns the specs the verb works on."""
    if args.cmd not in TAKE_SPECS:
        return []
    every = spec.all_specs()
    named = [spec.by_name(c) for c in dict.fromkeys(getattr(args, "cells", None) or [])]
    if args.cmd == "bench":
        from .sim import bench
        asked = args.corners.split(",")
        bad = [c for c in asked if c not in corners.CORNERS]
        if bad or not asked:
            raise spec.SpecError(f"--corners {args.corners!r}: unknown corner(s) {', '.join(bad) or '(none given)'} "
                                 f"(known: {', '.join(corners.CORNERS)})")
    if args.cmd == "size" and args.start not in ("spec", "oversized"):
        try:
            start = json.loads(args.start)
        except ValueError as e:
            raise spec.SpecError(f"--start {args.start!r}: 'spec', 'oversized' or a JSON object of sizes ({e})") from None
        for s in named:
            if not s.is_buffer:
                spec.check_sizes(start, s.kind, s.inputs, where="--start")
    if args.cmd == "size" and args.out and Path(args.out).exists() and not Path(args.out).is_dir():
        raise spec.SpecError(f"--out {args.out}: not a folder")
    if args.cmd == "size" and args.paths is not None:
        from .size import search
        asked = args.paths.split(",")
        if not asked or set(asked) - set(search.PATHS) or len(set(asked)) != len(asked):
            raise spec.SpecError(f"--paths {args.paths!r}: a comma-separated choice of {', '.join(search.PATHS)}, "
                                 "each once")
        if args.no_oversized and "oversized" in asked:
            raise spec.SpecError("--paths names oversized and --no-oversized leaves it out")
    if args.cmd == "size" and args.cache and Path(args.cache).exists() and not Path(args.cache).is_dir():
        raise spec.SpecError(f"--cache {args.cache}: not a folder")
    return named or every


def _check_setup(args) -> None:
    needs = NEEDS.get(args.cmd, ())
    if args.cmd == "build" and args.no_check:
        needs = tuple(n for n in needs if n != "python")
    preflight.require(*needs)


def _one_line(e: BaseException) -> str:
    lines = [line.strip() for line in str(e).splitlines() if line.strip()]
    return lines[0] if lines else type(e).__name__


def _ours(e: BaseException) -> bool:
    """Raised by a line of this package (a stage's own error with its message), not deep in a library."""
    tb = e.__traceback__
    while tb is not None and tb.tb_next is not None:
        tb = tb.tb_next
    return tb is not None and Path(tb.tb_frame.f_code.co_filename).resolve().parent == Path(__file__).resolve().parent


def main(argv=None) -> int:
    """The verbs, with every known error as one line on stderr (exit 2 bad input, 1 a failed stage)."""
    from .sim import bench, extract
    from .cell import layout
    from .project import unmet
    from .check import verify
    try:
        return _main(argv)
    except KeyboardInterrupt:
        print("domino: error: interrupted", file=sys.stderr)
        return 130
    except (spec.SpecError, unmet.BriefError, preflight.SetupError, layout.MacroRefusal) as e:
        print(f"domino: error: {_one_line(e)}", file=sys.stderr)
        return EXIT_BAD_INPUT
    except (layout.LayoutError, bench.BenchError, extract.ExtractError, verify.CheckError, preflight.GuardFired,
            subprocess.TimeoutExpired, OSError) as e:
        print(f"domino: error: {_one_line(e)}", file=sys.stderr)
        return EXIT_FAILED
    except RuntimeError as e:
        if not _ours(e) or isinstance(e, (RecursionError, NotImplementedError)):
            raise                   # not a stage's own error: a bug, with its traceback
        print(f"domino: error: {_one_line(e)}", file=sys.stderr)
        return EXIT_FAILED


def _main(argv=None) -> int:
    ap = _Parser(prog="domino")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="draw every cell, run kit DRC and LVS")
    b.add_argument("cells", nargs="*", help="cell names (default: every cells/dom_*.yaml)")
    b.add_argument("--jobs", type=_count, default=cores())
    b.add_argument("--no-check", action="store_true", help="draw only")
    a = sub.add_parser("array", help="abutment array of every cell between kit cells, with kit DRC")
    a.add_argument("--jobs", type=_count, default=cores())
    be = sub.add_parser("bench", help="ngspice benches, one session per corner; writes reports/bench.md")
    be.add_argument("--corners", default="typ,slow")
    z = sub.add_parser("size", help="the sizing loop: fewest sites meeting the spec's targets; writes "
                                    "cells/<cell>.sized.json and reports/sizing_<cell>.md")
    z.add_argument("cells", nargs="+")
    z.add_argument("--jobs", type=_count, default=cores())
    z.add_argument("--start", default="spec", help="'spec' (the spec's sizes), 'oversized' or a JSON object")
    z.add_argument("--max-points", type=_count, default=None,
                   help="the most points the loop may screen (a count); past it the run stops with an error naming "
                        "it (exit 2, nothing written)")
    z.add_argument("--no-oversized", action="store_true",
                   help="leave the oversized start out of the multi-start (cheaper; said in the sized JSON)")
    z.add_argument("--out", default=None, help="folder for the sized JSON and the report (default: cells/, reports/)")
    z.add_argument("--paths", default=None,
                   help="which starts the multi-start searches, comma-separated from given, spec, oversized "
                        "(default: all three, or given and spec with --no-oversized); one alone follows that start")
    z.add_argument("--cache", default=None,
                   help="the verdict cache (default build/cache/); a new folder runs from an empty cache")
    sub.add_parser("truth", help="every cell's extraction against its Verilog model (lib/), every input combination, "
                                 "typ and slow")
    sub.add_parser("table", help="every cell beside its kit neighbour (same benches, extracted layouts, both "
                                 "corners); writes reports/comparison.md")
    af = sub.add_parser("acs-flow", help="the ACS slice and its static baseline through ORFS; kit DRC and LVS of "
                                         "the merged GDS, STA, the routed netlist in Icarus; writes reports/acs4.md")
    af.add_argument("--jobs", type=_count, default=cores())
    sub.add_parser("acs", help="the 4-bit ACS slice: model cases (tests/cases), structural netlist (flow/acs4), "
                               "the exhaustive Icarus check")
    v = sub.add_parser("views", help="every cell drawn; lib/: LEF (from the GDS), Liberty typ and slow (our "
                                     "characterisation), Verilog (delays from the Liberty), datasheets")
    v.add_argument("--jobs", type=_count, default=cores())
    v.add_argument("--no-datasheets", action="store_true")
    bl = sub.add_parser("blind", help="each checker's detection removed on a scratch copy: its damage tests "
                                      "must fail there; writes reports/blind_checks.md")
    bl.add_argument("--parallel", type=_count, default=3, help="scratch copies tested at a time")
    ex = sub.add_parser("extremes", help="each worst, least and greatest value flipped on a scratch copy: its "
                                         "tests must fail there; writes reports/extremes.md")
    ex.add_argument("--parallel", type=_count, default=cores(), help="scratch copies tested at a time")
    un = sub.add_parser("unmet", help="print every row of brief.yaml not yet built or met (exit 0: it reports)")
    rl = sub.add_parser("release", help="the release archive of lib/ and the reports; refused (exit 1, the unmet "
                                        "list printed) while the unmet list holds a row")
    for p in (un, rl):
        p.add_argument("--brief", default=None, help="the brief to read (default: brief.yaml of the checkout)")
        p.add_argument("--root", default=None, help="the checkout to read (default: this one)")
    rl.add_argument("--out", default=None, help="folder for the archive (default: build/release)")
    args = ap.parse_args(argv)
    _use_project_kit()
    specs = _check_inputs(args)     # bad input fails here, before anything is written
    _check_setup(args)              # the kit and the tools this verb starts

    if args.cmd == "build":
        results = build.build_all(specs, jobs=args.jobs, check=not args.no_check)
        bad = [r.name for r in results if not args.no_check and not r.ok]
        if bad:
            print(f"FAILED: {' '.join(bad)}", file=sys.stderr)
            return 1
        print(f"built {len(results)} cells")
        return 0
    if args.cmd == "array":
        from .cell import array
        res = array.build_and_check(mp=args.jobs)
        print(f"abutment array: {res.errors} DRC errors {res.by_rule or ''} ({res.seconds:.1f} s)")
        return 0 if res.clean else 1
    if args.cmd == "bench":
        from .sim import benchrun
        results = benchrun.run_all(tuple(args.corners.split(",")))
        path = benchrun.write_report(results)
        bad = [f"{f.cell}/{f.view}@{r.corner}" for r in results for f in r.domino if not f.droop_ok]
        off = [f"{p.cell}/{p.view}@{r.corner} {p.point} {p.edge} {100 * p.error:+.1f} %"
               for r in results for p in r.controls if abs(p.error) > 0.10]
        print(f"bench report: {path}")
        for line in bad:
            print(f"droop FAIL: {line}", file=sys.stderr)
        for line in off:
            print(f"kit control off by more than 10 %: {line}", file=sys.stderr)
        return 1 if bad or off else 0
    if args.cmd == "acs":
        from . import BUILD, kit
        from .blocks import acs
        from .views import verilog
        cases, net = acs.write_cases(), acs.write_netlist()
        print(f"wrote {cases} and {net}: {acs.instance_counts(net.read_text())}")
        n, errors, lines = acs.run_icarus(net, verilog.VERILOG, kit.stdcell_verilog(), cases,
                                          BUILD / "acs4" / "icarus")
        print("\n".join(lines))
        print(f"acs4: {n} cases checked in Icarus, {errors} mismatches")
        return 1 if errors or n != 2 ** 14 else 0
    if args.cmd in ("blind", "extremes"):       # both flip one line per scratch copy and write their report
        from .project import blindcheck, extremes
        mod = blindcheck if args.cmd == "blind" else extremes
        problems = mod.run_all(args.parallel)
        print(f"wrote {mod.REPORT}")
        for p in problems:
            print(f"{args.cmd}: {p}")
        return 1 if problems else 0
    if args.cmd == "acs-flow":
        from .blocks import flow
        res = flow.run(jobs=args.jobs)
        print(f"wrote {flow.write_report(res)}")
        d = res[flow.DESIGN]
        ok = d.drc_errors == 0 and d.lvs_match and all(r.gate_sim == (2 ** 14, 0) for r in res.values())
        return 0 if ok else 1
    if args.cmd == "truth":
        from .sim import truth
        res = truth.check_cells(spec.all_specs())
        for c, bad in res.items():
            for line in bad:
                print(f"MISMATCH {line}", file=sys.stderr)
        return 1 if any(res.values()) else 0
    if args.cmd == "table":
        from .sim import table
        print(f"wrote {table.write(table.run())}")
        return 0
    if args.cmd == "views":
        from .views import stage as views
        for what, path in views.write_all(jobs=args.jobs, datasheets=not args.no_datasheets).items():
            print(f"wrote {what}: {path}")
        return 0
    if args.cmd == "unmet":
        from .project import unmet
        print(unmet.render(unmet.rows(args.root or unmet.ROOT, args.brief)), end="")
        return 0
    if args.cmd == "release":
        from .project import release, unmet
        path, rows = release.cut(args.root or unmet.ROOT, args.brief, args.out)
        if path is None:
            print(unmet.render(rows), end="")
            print(f"release refused: {sum(not r.met for r in rows)} rows of the unmet list are left", file=sys.stderr)
            return 1
        print(f"release: every row of the brief is met; wrote {path}")
        return 0
    if args.cmd == "size":
        from .size import evaluate, search, sizing
        rc = 0
        paths = tuple(args.paths.split(",")) if args.paths else search.PATHS
        cache = Path(args.cache) if args.cache else evaluate.CACHE
        for name in args.cells:
            rc |= sizing.size_cell(name, jobs=args.jobs, start=args.start, out=args.out, cache=cache, paths=paths,
                                   oversized_path=not args.no_oversized, max_points=args.max_points)
        return rc
    return 2


if __name__ == "__main__":
    sys.exit(main())
