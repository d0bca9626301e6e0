"""Committed reports are deterministic: reports/bench.md, reports/comparison.md and reports/comparison.json
written again from this session's own runs (the `benched` and `tabled` stages, the same runs as `make bench`
and `make table`) equal the committed files byte for byte, and the comparison sees one changed digit; every
cell's figures beside the kit (light load, capacitances, widths) are there and physical. Two
characterisation workers on one cell side by side give the committed Liberty's numbers. A test that writes a
tracked file fails the run (domino/project/treeguard.py)."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from domino.sim import benchrun, figures, table
from domino.views import libchar, libgen
from domino import spec
from domino.project import treeguard

ROOT = Path(__file__).resolve().parents[2]
from domino.corners import LIBRARY_CORNERS as CORNERS


def differences(committed: Path, rebuilt: Path) -> list[str]:
    """The lines where a rebuilt report differs from the committed one (empty when the bytes are equal)."""
    a, b = Path(committed).read_bytes(), Path(rebuilt).read_bytes()
    if a == b:
        return []
    al, bl = a.decode().splitlines(), b.decode().splitlines()
    out = [f"line {i + 1}: committed {x[:160]!r}, rebuilt {y[:160]!r}" for i, (x, y) in enumerate(zip(al, bl))
           if x != y]
    if len(al) != len(bl):
        out.append(f"{len(al)} lines committed, {len(bl)} rebuilt")
    return out or ["the bytes differ (line ends or the final newline)"]


def one_digit_changed(text: str, anchor: str) -> str:
    """The first digit after `anchor` changed (d -> d + 1 mod 10)."""
    m = re.compile(r"\d").search(text, text.index(anchor) + len(anchor))
    return text[:m.start()] + str((int(m.group(0)) + 1) % 10) + text[m.end():]


def _bench_rebuilt(benched, folder: Path) -> Path:
    return benchrun.write_report([benched[c] for c in CORNERS], folder / "bench.md")


def _table_rebuilt(tabled, folder: Path) -> tuple[Path, Path]:
    md = table.write(tabled, spec.all_specs(), folder / "comparison.md")
    return md, md.with_suffix(".json")


def test_bench_report_rebuilds_byte_for_byte(benched, tmp_path):
    bad = differences(benchrun.REPORT, _bench_rebuilt(benched, tmp_path))
    assert not bad, ["reports/bench.md is not what the benches give now: run `make bench`"] + bad[:10]


def test_comparison_rebuilds_byte_for_byte(tabled, tmp_path):
    md, js = _table_rebuilt(tabled, tmp_path)
    for committed, rebuilt in ((table.REPORT, md), (table.FIGURES, js)):
        bad = differences(committed, rebuilt)
        assert not bad, [f"reports/{committed.name} is not what the table gives now: run `make table`"] + bad[:10]


def test_a_damaged_bench_report_is_caught(benched, tmp_path):
    rebuilt = _bench_rebuilt(benched, tmp_path)
    damaged = tmp_path / "damaged.md"
    damaged.write_text(one_digit_changed(benchrun.REPORT.read_text(), "| dom_and2_1 | pex | "))
    bad = differences(damaged, rebuilt)
    assert len(bad) == 1 and "dom_and2_1 | pex" in bad[0], bad


@pytest.mark.parametrize("which,anchor", [("comparison.md", "| dom_or4_1 | "), ("comparison.json", '"d_clk_ps": ')])
def test_a_damaged_comparison_is_caught(tabled, tmp_path, which, anchor):
    md, js = _table_rebuilt(tabled, tmp_path)
    committed, rebuilt = (table.REPORT, md) if which.endswith(".md") else (table.FIGURES, js)
    damaged = tmp_path / f"damaged_{which}"
    damaged.write_text(one_digit_changed(committed.read_text(), anchor))
    bad = differences(damaged, rebuilt)
    assert len(bad) == 1 and ("dom_or4_1" in bad[0] if which.endswith(".md") else "d_clk_ps" in bad[0]), bad


def test_every_comparison_figure_has_a_stated_precision(tabled):
    for c in CORNERS:
        for f in [*tabled[c]["ours"].values(), *tabled[c]["kit"].values(), *tabled[c]["beside_kit"].values()]:
            table.rounded(f)                    # raises KeyError for a float field without a precision
    with pytest.raises(KeyError, match="no precision stated"):
        from dataclasses import make_dataclass
        table.rounded(make_dataclass("F", [("new_figure_ps", float)])(1.23456789))


def test_every_cell_has_its_light_load_capacitances_and_widths(tabled):
    """Every cell and its neighbour at the light load, both faster there than at the cell's own load (ours: the
    slower of CLK->Z and the latest data->Z, the clock buffer its A->Z); the capacitances are the bench-load
    figures; the widths the schematics'."""
    for c in CORNERS:
        assert set(tabled[c]["beside_kit"]) == {s.name for s in spec.all_specs()}
        for s in spec.all_specs():
            f, b = tabled[c]["ours"][s.name], tabled[c]["beside_kit"][s.name]
            k = tabled[c]["kit"][(s.neighbour, figures.load_pf(s))]
            bench_ps = max(f.d_rise_ps, f.d_fall_ps) if s.is_buffer else max(f.d_clk_ps, *f.d_data_ps.values())
            assert 20 < b.light_ps < bench_ps and 20 < b.kit_light_ps < k.delay_ps, (c, b)
            assert b.light_ratio == pytest.approx(b.light_ps / b.kit_light_ps, rel=1e-12)
            assert b.kit_cap_ff == k.cap_ff and b.cap_data_ff == (f.cap_ff if s.is_buffer else
                                                                   max(v for p, v in f.cap_ff.items() if p != "CLK"))
            assert b.width_um == table.schematic_width_um(s) > 0 and b.kit_width_um == table.kit_width_um(s.neighbour)


def _cell_block(lib_text: str, cell: str) -> str:
    m = re.search(rf"\n  cell \({re.escape(cell)}\) \{{.*?\n  \}}\n", lib_text, re.S)
    assert m, f"{cell} not in the Liberty"
    return m.group(0)


def test_two_workers_on_one_cell_side_by_side(built, tmp_path):
    """The typ and the slow characterisation of one cell at once (jobs=2), each in its own folder: the cell's
    Liberty at both corners is the committed one, byte for byte."""
    s = spec.by_name("dom_clkbuf_1")
    work = tmp_path / "char"
    chars = libchar.characterise_all([s], CORNERS, jobs=2, work=work, gds_by_cell={s.name: built[s.name].gds})
    assert (work / s.name / "typ" / "pex").is_dir() and (work / s.name / "slow" / "pex").is_dir()
    for c in CORNERS:
        lib = libgen.write(c, [s], chars[c], {s.name: built[s.name].sites}, tmp_path / "lib")
        assert _cell_block(lib.read_text(), s.name) == _cell_block(libgen.lib_path(c).read_text(), s.name), c


def _scratch_repo(root: Path, test_body: str) -> Path:
    (root / "tests").mkdir(parents=True)
    (root / "pyproject.toml").write_text("[tool.pytest.ini_options]\ntestpaths = [\"tests\"]\n")
    (root / "data.txt").write_text("committed\n")
    (root / "tests" / "conftest.py").write_text(
        "from domino.project.treeguard import pytest_sessionfinish, pytest_sessionstart, pytest_terminal_summary  # noqa\n")
    (root / "tests" / "test_it.py").write_text(f"from pathlib import Path\n\n\ndef test_it():\n    {test_body}\n")
    git = ["git", "-c", "user.name=t", "-c", "user.email=t@t", "-c", "commit.gpgsign=false"]
    subprocess.run(["git", "init", "-q"], cwd=root, check=True)
    subprocess.run(git + ["add", "-A"], cwd=root, check=True)
    subprocess.run(git + ["commit", "-q", "-m", "x"], cwd=root, check=True)
    return root


def _pytest(root: Path) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider"], cwd=root, env=env,
                          capture_output=True, text=True, timeout=300)


def test_a_test_that_writes_a_tracked_file_fails_the_run(tmp_path):
    clean = _pytest(_scratch_repo(tmp_path / "clean", "assert Path('data.txt').read_text() == 'committed\\n'"))
    assert clean.returncode == 0 and "1 passed" in clean.stdout and "tracked file" not in clean.stdout, clean.stdout
    for name, body in (("writes", "Path('data.txt').write_text('changed\\n')"),
                       ("rewrites", "import time; time.sleep(0.05); Path('data.txt').write_text('committed\\n')")):
        run = _pytest(_scratch_repo(tmp_path / name, body))
        assert run.returncode == 1 and "1 passed" in run.stdout, run.stdout + run.stderr
        assert "1 tracked file(s) changed or rewritten during the tests" in run.stdout, run.stdout
        assert "data.txt" in run.stdout


def test_the_guard_hashes_a_copy_without_git(tmp_path):
    """make blind's scratch copies have no .git: every file but build/ and the caches is watched."""
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "out.gds").write_text("x")
    (tmp_path / "a.txt").write_text("a")
    before = treeguard.tracked_files(tmp_path)
    assert list(before) == ["a.txt"]
    (tmp_path / "build" / "out.gds").write_text("y")
    assert treeguard.changed_files(before, treeguard.tracked_files(tmp_path)) == []
    (tmp_path / "a.txt").write_text("b")
    (tmp_path / "new.txt").write_text("n")
    assert treeguard.changed_files(before, treeguard.tracked_files(tmp_path)) == ["a.txt", "new.txt"]
