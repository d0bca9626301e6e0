"""retune-domino: a sizing and layout loop for footed domino cells on IHP SG13G2.

What every stage shares, standard library only (`python3 -m domino.preflight` imports this package before the
venv exists): the checkout's folders, the cores this process may use, atomic writes and the progress line."""

import contextlib as _contextlib
import os as _os
import tempfile as _tempfile
import time as _time
from pathlib import Path as _Path

ROOT = _Path(__file__).resolve().parent.parent     # the checkout
BUILD = ROOT / "build"                              # everything a run writes that is not committed
REPORTS = ROOT / "reports"                          # committed reports
LIB = ROOT / "lib"                                  # committed views
LIBRARY = "retune_domino"                           # the library's name (its LEF, Liberty and Verilog files)


def cores() -> int:
    """The cores this process may run on (its affinity, as `nproc` counts them; os.cpu_count() counts the
    machine's even under taskset or a CI runner's limit)."""
    return len(_os.sched_getaffinity(0)) or 1


def log(msg: str) -> None:
    """One progress line, with the wall-clock time (long runs print a line per cell and stage)."""
    print(f"[{_time.strftime('%H:%M:%S')}] {msg}", flush=True)


@_contextlib.contextmanager
def replacing(path):
    """A temporary path beside `path` (same suffix, for writers that choose the format by it); when the block
    ends without an error it is renamed over `path` (a committed output is written whole or not at all), else
    removed."""
    path = _Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = _tempfile.mkstemp(prefix=f".{path.stem}.", suffix=f".tmp{path.suffix}", dir=path.parent)
    _os.close(fd)
    try:
        yield _Path(tmp)
        _os.chmod(tmp, 0o644)
        _os.replace(tmp, path)
    finally:
        if _os.path.exists(tmp):
            _os.unlink(tmp)


def write_atomic(path, data) -> _Path:
    """Path.write_text (or write_bytes) through a temporary file renamed over `path`."""
    with replacing(path) as tmp:
        tmp.write_bytes(data) if isinstance(data, bytes) else tmp.write_text(data)
    return _Path(path)
