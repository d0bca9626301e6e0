"""`python -m domino.cli build|array|bench|size` -- the stages, with progress a line per cell and stage."""
from __future__ import annotations

import argparse
import sys

from . import build, cores, spec


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="domino")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="draw every cell, run kit DRC and LVS")
    b.add_argument("cells", nargs="*", help="cell names (default: every cells/dom_*.yaml)")
    b.add_argument("--jobs", type=int, default=cores())
    b.add_argument("--no-check", action="store_true", help="draw only")
    a = sub.add_parser("array", help="abutment array of every cell between kit cells, with kit DRC")
    a.add_argument("--jobs", type=int, default=cores())
    be = sub.add_parser("bench", help="ngspice benches, one session per corner; writes reports/bench.md")
    be.add_argument("--corners", default="typ,slow")
    z = sub.add_parser("size", help="the sizing loop: fewest sites meeting the spec's targets; writes "
                                    "cells/<cell>.sized.json and reports/sizing_<cell>.md")
    z.add_argument("cells", nargs="+")
    z.add_argument("--jobs", type=int, default=cores())
    z.add_argument("--start", default="spec", help="'spec' (the spec's sizes), 'oversized' or a JSON object")
    z.add_argument("--no-oversized", action="store_true",
                   help="leave the oversized start out of the multi-start (cheaper; said in the sized JSON)")
    z.add_argument("--out", default=None, help="folder for the sized JSON and the report (default: cells/, reports/)")
    sub.add_parser("truth", help="every cell's extraction against its Verilog model (lib/), every input combination, "
                                 "typ and slow")
    sub.add_parser("table", help="every cell beside its kit neighbour (same benches, extracted layouts, both "
                                 "corners); writes reports/comparison.md")
    sub.add_parser("acs-flow", help="the ACS slice and its static baseline through ORFS; kit DRC and LVS of the "
                                    "merged GDS, STA, the routed netlist in Icarus; writes reports/acs4.md")
    sub.add_parser("acs", help="the 4-bit ACS slice: model cases (tests/cases), structural netlist (flow/acs4), "
                               "the exhaustive Icarus check")
    v = sub.add_parser("views", help="every cell drawn; lib/: LEF (from the GDS), Liberty typ and slow (our "
                                     "characterisation), Verilog (delays from the Liberty), datasheets")
    v.add_argument("--jobs", type=int, default=cores())
    v.add_argument("--no-datasheets", action="store_true")
    bl = sub.add_parser("blind", help="each checker's detection removed on a scratch copy: its damage tests "
                                      "must fail there; writes reports/blind_checks.md")
    bl.add_argument("--parallel", type=int, default=3, help="scratch copies tested at a time")
    un = sub.add_parser("unmet", help="print every row of brief.yaml not yet built or met (exit 0: it reports)")
    rl = sub.add_parser("release", help="the release archive of lib/ and the reports; refused (exit 1, the unmet "
                                        "list printed) while the unmet list holds a row")
    for p in (un, rl):
        p.add_argument("--brief", default=None, help="the brief to read (default: brief.yaml of the checkout)")
        p.add_argument("--root", default=None, help="the checkout to read (default: this one)")
    rl.add_argument("--out", default=None, help="folder for the archive (default: build/release)")
    args = ap.parse_args(argv)

    if args.cmd == "build":
        specs = [spec.by_name(c) for c in args.cells] if args.cells else spec.all_specs()
        results = build.build_all(specs, jobs=args.jobs, check=not args.no_check)
        bad = [r.name for r in results if not args.no_check and not r.ok]
        if bad:
            print(f"FAILED: {' '.join(bad)}", file=sys.stderr)
            return 1
        print(f"built {len(results)} cells")
        return 0
    if args.cmd == "array":
        from . import array
        res = array.build_and_check(mp=args.jobs)
        print(f"abutment array: {res.errors} DRC errors {res.by_rule or ''} ({res.seconds:.1f} s)")
        return 0 if res.clean else 1
    if args.cmd == "bench":
        from . import benchrun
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
        from . import acs, kit, layout, verilog
        cases, net = acs.write_cases(), acs.write_netlist()
        print(f"wrote {cases} and {net}: {acs.instance_counts(net.read_text())}")
        n, errors, lines = acs.run_icarus(net, verilog.VERILOG, kit.stdcell_verilog(), cases,
                                          layout.BUILD / "acs4" / "icarus")
        print("\n".join(lines))
        print(f"acs4: {n} cases checked in Icarus, {errors} mismatches")
        return 1 if errors or n != 2 ** 14 else 0
    if args.cmd == "blind":
        from . import blindcheck
        problems = blindcheck.run_all(args.parallel)
        print(f"wrote {blindcheck.REPORT}")
        for p in problems:
            print(f"blind: {p}")
        return 1 if problems else 0
    if args.cmd == "acs-flow":
        from . import flow
        res = flow.run()
        print(f"wrote {flow.write_report(res)}")
        d = res[flow.DESIGN]
        ok = d.drc_errors == 0 and d.lvs_match and all(r.gate_sim == (2 ** 14, 0) for r in res.values())
        return 0 if ok else 1
    if args.cmd == "truth":
        from . import functional
        res = functional.check_cells(spec.all_specs())
        for c, bad in res.items():
            for line in bad:
                print(f"MISMATCH {line}", file=sys.stderr)
        return 1 if any(res.values()) else 0
    if args.cmd == "table":
        from . import table
        print(f"wrote {table.write(table.run())}")
        return 0
    if args.cmd == "views":
        from . import views
        for what, path in views.write_all(jobs=args.jobs, datasheets=not args.no_datasheets).items():
            print(f"wrote {what}: {path}")
        return 0
    if args.cmd == "unmet":
        from . import unmet
        print(unmet.render(unmet.rows(args.root or unmet.ROOT, args.brief)), end="")
        return 0
    if args.cmd == "release":
        from . import release, unmet
        path, rows = release.cut(args.root or unmet.ROOT, args.brief, args.out)
        if path is None:
            print(unmet.render(rows), end="")
            print(f"release refused: {sum(not r.met for r in rows)} rows of the unmet list are left", file=sys.stderr)
            return 1
        print(f"release: every row of the brief is met; wrote {path}")
        return 0
    if args.cmd == "size":
        from . import sizing
        rc = 0
        for name in args.cells:
            rc |= sizing.size_cell(name, jobs=args.jobs, start=args.start, out=args.out,
                                   oversized_path=not args.no_oversized)
        return rc
    return 2


if __name__ == "__main__":
    sys.exit(main())
