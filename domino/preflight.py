"""The set-up check and the one way the project starts a tool. Standard library only: `.ci/run` runs
`python3 -m domino.preflight` with any python3, before the venv exists.

    python3 -m domino.preflight     one line naming everything missing (exit 1), or one "set-up ok" line (exit 0)

What is checked: the kit ($PDK_ROOT/ihp-sg13g2), the tools on PATH (TOOLS), $FLOW_HOME with its Makefile, and
$PYTHON_EXE (the interpreter that runs the kit's DRC and LVS decks) with its klayout module. The CLI checks,
per verb, only what that verb needs (`require`).

`run` starts every tool: a missing executable is a MissingTool naming it, and every call has a hang guard (in
seconds, far above the measured time on a loaded 2-core machine) whose firing is an error (GuardFired), never a
verdict. Children always get PDK=ihp-sg13g2, whatever the shell says (its default here is sky130A).
"""
from __future__ import annotations

import os
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

PDK_NAME = "ihp-sg13g2"
TOOLS = ("klayout", "magic", "ngspice", "netgen", "openroad", "sta", "iverilog", "vvp", "yosys")
EVERYTHING = ("kit", *TOOLS, "flow", "python")
PDK_ROOT_DEFAULT = "/opt/pdk"
PYTHON_EXE_DEFAULT = "/opt/eda/bin/python3"
FLOW_HOME_DEFAULT = "/opt/orfs/flow"
IMPORT_GUARD_S = 60.0        # `$PYTHON_EXE -c "import klayout.db"`: 0.2 s measured


class SetupError(RuntimeError):
    """Something the project needs is not on this machine (the kit, a tool, the flow): nothing was run."""


class MissingKit(SetupError):
    pass


class MissingTool(SetupError):
    pass


class GuardFired(RuntimeError):
    """A tool ran past its hang guard: the stage failed (the guard is far above the tool's measured time)."""


def kit_dir() -> Path:
    return Path(os.environ.get("PDK_ROOT") or PDK_ROOT_DEFAULT) / PDK_NAME


def kit_problem() -> str | None:
    root = kit_dir()
    if not root.is_dir():
        return f"the process kit {PDK_NAME} (no folder {root}; set PDK_ROOT to the folder that holds {PDK_NAME})"
    missing = [d for d in ("libs.tech", "libs.ref") if not (root / d).is_dir()]
    if missing:
        return f"the process kit {PDK_NAME} ({root} has no {' or '.join(missing)}; set PDK_ROOT)"
    return None


def python_exe() -> str:
    return os.environ.get("PYTHON_EXE") or PYTHON_EXE_DEFAULT


def flow_home() -> Path:
    return Path(os.environ.get("FLOW_HOME") or FLOW_HOME_DEFAULT)


def problem(name: str) -> str | None:
    """What is wrong with one needed thing ('kit', 'flow', 'python' or a program on PATH), or None when it is
    there."""
    if name == "kit":
        return kit_problem()
    if name == "flow":
        home = flow_home()
        return None if (home / "Makefile").is_file() else f"$FLOW_HOME (no {home / 'Makefile'}; set FLOW_HOME)"
    if name == "python":
        exe = python_exe()
        if not shutil.which(exe):
            return f"$PYTHON_EXE (no interpreter {exe}; set PYTHON_EXE)"
        try:
            proc = subprocess.run([exe, "-c", "import klayout.db"], capture_output=True, text=True,
                                  timeout=IMPORT_GUARD_S)
        except (OSError, subprocess.TimeoutExpired) as e:
            return f"$PYTHON_EXE ({exe} -c 'import klayout.db' did not run: {e})"
        if proc.returncode:
            return f"$PYTHON_EXE ({exe} cannot import klayout.db)"
        return None
    return None if shutil.which(name) else f"{name} (not on PATH)"      # a tool: TOOLS, make, git


def found(name: str) -> str:
    """Where a present thing was found (for the set-up ok line)."""
    if name == "kit":
        return f"kit {kit_dir()}"
    if name == "flow":
        return f"$FLOW_HOME {flow_home()}"
    if name == "python":
        return f"$PYTHON_EXE {python_exe()} (klayout.db)"
    return f"{name} {shutil.which(name)}"


def missing(names=EVERYTHING) -> list[str]:
    return [p for p in (problem(n) for n in dict.fromkeys(names)) if p]


def require(*names: str) -> None:
    """Raise MissingKit or MissingTool naming everything in `names` that is missing (the kit first)."""
    probs = missing(names)
    if probs:
        cls = MissingKit if probs[0].startswith("the process kit") else MissingTool
        raise cls(f"missing: {'; '.join(probs)}")


def kit_root() -> Path:
    """$PDK_ROOT/ihp-sg13g2, or MissingKit."""
    p = kit_problem()
    if p:
        raise MissingKit(f"missing: {p}")
    return kit_dir()


def child_env(env: dict | None = None) -> dict:
    """The environment a tool runs in: the given one (or ours) with PDK=ihp-sg13g2."""
    env = dict(os.environ if env is None else env)
    env["PDK"] = PDK_NAME
    return env


def run(cmd: list, guard: float, project_pdk: bool = True, **kw) -> subprocess.CompletedProcess:
    """subprocess.run(cmd) with output captured as text (unless given), PDK=ihp-sg13g2 in its environment (unless
    project_pdk=False: a test of the CLI's own override) and a hang guard of `guard` seconds. A missing executable
    raises MissingTool; the guard firing raises GuardFired naming the command and the guard."""
    cmd = [str(c) for c in cmd]
    kw.setdefault("capture_output", True)
    kw.setdefault("text", True)
    kw["env"] = child_env(kw.get("env")) if project_pdk else dict(os.environ if kw.get("env") is None else kw["env"])
    try:
        return subprocess.run(cmd, timeout=guard, **kw)
    except FileNotFoundError:
        there = Path(cmd[0]).exists() if os.sep in cmd[0] else shutil.which(cmd[0], path=kw["env"].get("PATH"))
        if there:       # the program is there: what is missing is something else (its working folder)
            raise
        raise MissingTool(f"missing: {cmd[0]} ({'no such program' if os.sep in cmd[0] else 'not on PATH'})") from None
    except subprocess.TimeoutExpired:
        line = shlex.join(cmd)
        raise GuardFired(f"{Path(cmd[0]).name} ran past its {guard:g} s hang guard and was stopped "
                         f"(a hang, not a slow run: the guard is far above its measured time): "
                         f"{line if len(line) <= 200 else line[:200] + ' ...'}") from None


def main(argv=None) -> int:
    probs = missing()
    if probs:
        print(f"domino preflight: missing: {'; '.join(probs)}", file=sys.stderr)
        return 1
    print(f"domino preflight: set-up ok: {'; '.join(found(n) for n in EVERYTHING)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
