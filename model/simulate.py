import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
ERROR = re.compile(r"^\s*error\b", re.I)
PARAM = re.compile(r"^\.param\s+(.*)$", re.I)
ASSIGNED = re.compile(r"(\w+)\s*=(?!=)")


class SimulationError(Exception):
    pass


def assigned(line):
    """Names that a .param line sets, in lower case; none for any other line."""
    match = PARAM.match(line.strip())
    return {name.lower() for name in ASSIGNED.findall(match.group(1))} if match else set()


def deck_text(deck, header, netlists, params=None, extra=()):
    """A deck of the project with the corner's header and cells in place of its own .lib and .include lines."""
    lines = Path(deck).read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith((".lib", ".include"))]

    # ngspice keeps the last .param of a name, so the deck's own defaults (vdd=1.8) would undo the corner's
    if not Path(header).is_file():
        raise SimulationError(f"no corner header {header}")
    given = {name.lower() for name in params or {}}
    for line in Path(header).read_text().splitlines():
        given |= assigned(line)
    kept = []
    for line in body:
        names = assigned(line)
        if names and names <= given:
            continue
        if names & given:
            raise SimulationError(f"{Path(deck).name}: split this .param line, some of it is set by the corner: {line.strip()}")
        kept.append(line)
    body = kept
    top = [lines[0], f".include {header}"]
    # inlined, since a d_cosim model names its library under $ROOT
    for netlist in netlists:
        top += Path(netlist).read_text().replace("$ROOT", str(ROOT)).splitlines()
    for name, value in (params or {}).items():
        top.append(f".param {name}={value}")
    top += list(extra)
    return "\n".join(top + body) + "\n"


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"unparsed figure: {line.strip()}")
    return found


def run(deck, folder, header, netlists, params=None, expect=(), extra=()):
    """Run one deck in its own folder and return its figures; any error or missing figure raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = Path(deck).stem
    (folder / f"{name}.sp").write_text(deck_text(deck, header, netlists, params, extra))
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/ngspice/spinit", folder / ".spiceinit")
    env = dict(os.environ, ROOT=str(ROOT))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, env=env)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    return verdict(name, log, done.returncode, expect)


def verdict(name, log, returncode=0, expect=()):
    """The figures of a finished run; an error line, a non-zero exit or a missing figure raises."""
    errors = [line.strip() for line in log.splitlines() if ERROR.match(line)]
    if returncode or errors:
        raise SimulationError(f"{name}: ngspice exit {returncode}; {'; '.join(errors[:3]) or 'no error line'}")
    found = figures(log)
    missing = [figure for figure in expect if figure not in found]
    if missing:
        raise SimulationError(f"{name}: no {', '.join(missing)} in its output")
    return found


def environment():
    """Header, netlist and run folder of a signoff command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {' '.join(missing)}")
    return [os.environ[name] for name in names]


if __name__ == "__main__":
    # one deck as a command bench: python3 model/simulate.py DECK [NAME=VALUE ...]
    try:
        header, netlist, folder = environment()
        params = dict(arg.split("=", 1) for arg in sys.argv[2:])
        for key, value in run(sys.argv[1], folder, header, [netlist], params).items():
            print(f"{key} = {value:.6g}")
    except SimulationError as error:
        sys.exit(f"Error: {error}")
