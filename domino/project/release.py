"""A release of the library: refused while the unmet list holds a row; otherwise one archive of the committed
views (lib/), the reports, the cell specs, brief.yaml and the README, byte-identical for the same inputs."""
from __future__ import annotations

import gzip
import io
import re
import tarfile
from pathlib import Path

from . import unmet

ROOT = unmet.ROOT
CONTENT = ("README.md", "brief.yaml", "lib", "reports", "cells")


def version(root: Path = ROOT) -> str:
    m = re.search(r'^version\s*=\s*"([^"]+)"', (Path(root) / "pyproject.toml").read_text(), re.M)
    if not m:
        raise unmet.BriefError(f"{root}/pyproject.toml states no version")
    return m.group(1)


def archive(root: Path, out: Path) -> Path:
    """retune_domino-<version>.tar.gz: files in sorted order, owner, mode and time fixed (no wall time inside)."""
    root = Path(root)
    name = f"retune_domino-{version(root)}"
    files = sorted(p for c in CONTENT for p in ([root / c] if (root / c).is_file() else (root / c).rglob("*"))
                   if p.is_file())
    buf = io.BytesIO()
    with tarfile.open(fileobj=buf, mode="w", format=tarfile.PAX_FORMAT) as tar:
        for p in files:
            info = tarfile.TarInfo(f"{name}/{p.relative_to(root).as_posix()}")
            data = p.read_bytes()
            info.size, info.mode, info.mtime, info.uid, info.gid = len(data), 0o644, 0, 0, 0
            tar.addfile(info, io.BytesIO(data))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{name}.tar.gz"
    tmp = path.with_name(path.name + ".part")
    with open(tmp, "wb") as f, gzip.GzipFile(filename="", mode="wb", fileobj=f, mtime=0) as gz:
        gz.write(buf.getvalue())
    tmp.replace(path)
    return path


def cut(root: Path = ROOT, brief: Path | None = None, out: Path | None = None) -> tuple[Path | None, list[unmet.Row]]:
    """(the archive, []) when every row is met; (None, the rows left) otherwise -- nothing is written then."""
    rows = unmet.rows(root, brief)
    left = [r for r in rows if not r.met]
    if left:
        return None, rows
    return archive(root, out or Path(root) / "build" / "release"), rows
