"""`python -m domino.cli build|array` -- the stages, with progress a line per cell and stage."""
from __future__ import annotations

import argparse
import os
import sys

from . import build, spec


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="domino")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="draw every cell, run kit DRC and LVS")
    b.add_argument("cells", nargs="*", help="cell names (default: every cells/dom_*.yaml)")
    b.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    b.add_argument("--no-check", action="store_true", help="draw only")
    a = sub.add_parser("array", help="abutment array of every cell between kit cells, with kit DRC")
    a.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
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
    return 2


if __name__ == "__main__":
    sys.exit(main())
