#!/usr/bin/env python3
"""Loop gain of the core's two self-biased loops, as a signoff command bench.

Each loop is broken at the gate of its mirror's output device, found by connectivity in the
netlist that signoff supplies, so the bench follows resizing and a later extracted core.
The testbench and its measurement are in core_loop.sp beside this script.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "core_loop.sp"
CORE = ROOT / "spice" / "core.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
MOS = re.compile(r"sky130_fd_pr__[np]fet", re.I)

# loop: the mirror gate that returns the signal, the diode net it drives
LOOPS = {"a": ("pa", "na"), "b": ("pb", "nbd")}
PORTS = ["loop_return", "loop_drive"]
FIGURES = ["loop_a_dc_db", "loop_b_dc_db", "loop_gain_db"]


class NetlistError(Exception):
    pass


def lines(text):
    """Logical lines, with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def subckts(text):
    found = {}
    current = None
    for line in lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            found[current] = {"ports": ports, "params": words[2 + len(ports):], "body": []}
        elif key == ".ends":
            current = None
        elif current:
            found[current]["body"].append(line)
    return found


def nodes(words):
    """Nodes and model of an instance line, without its parameters."""
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1], plain[-1]


def transistors(body):
    found = []
    for index, line in enumerate(body):
        words = line.split()
        if words[0][0].lower() not in "xm" or len(words) < 6:
            continue
        terminals, model = nodes(words)
        if MOS.match(model) and len(terminals) == 4:
            found.append((index, terminals))
    return found


def break_devices(body, gate, diode):
    """Devices gated by the mirror net whose drain reaches the diode net, directly or by a cascode.

    Each is returned with the word position of that drain, since an extracted netlist may list
    source and drain either way round.
    """
    devices = transistors(body)
    found = []
    for index, (first, device_gate, second, _) in devices:
        if device_gate != gate:
            continue
        for position, drain in ((1, first), (3, second)):
            if drain == diode or any({terminals[0], terminals[2]} == {drain, diode}
                                     for other, terminals in devices if other != index):
                found.append((index, position))
                break
    return found


def path_to_loop(cells, top, gate, diode):
    """Subcircuit names from the top down to the one that holds the loop's break devices."""
    if break_devices(cells[top]["body"], gate, diode):
        return [top]
    for line in cells[top]["body"]:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        _, model = nodes(words)
        if model in cells and model != top:
            below = path_to_loop(cells, model, gate, diode)
            if below:
                return [top] + below
    return []


def broken(cells, loop):
    """The subcircuits from core down, renamed for the loop, with the loop broken and replicated."""
    gate, diode = LOOPS[loop]
    path = path_to_loop(cells, "core", gate, diode)
    if not path:
        raise NetlistError(f"no device gated by {gate} drives {diode} under core")
    renamed = {name: f"{name}_loop_{loop}" for name in path}
    text = []
    for depth, name in enumerate(path):
        cell = cells[name]
        body = list(cell["body"])
        if depth + 1 < len(path):
            child = path[depth + 1]
            for index, line in enumerate(body):
                words = line.split()
                if words[0][0].lower() == "x" and nodes(words)[1] == child:
                    position = words.index(child)
                    body[index] = " ".join(words[:position] + PORTS + [renamed[child]] + words[position + 1:])
        else:
            extra = [f"vloop_return loop_return {gate} 0"]
            for index, position in break_devices(body, gate, diode):
                words = body[index].split()
                drain = words[position]
                replica = [words[0] + "_replica"] + words[1:]
                replica[position] = drain + "_replica"
                words[2] = "loop_drive"
                body[index] = " ".join(words)
                # the replica keeps the broken device's gate load on the return net
                extra += [" ".join(replica), f"e{words[0]}_replica {drain}_replica 0 {drain} 0 1"]
            body += extra
        text.append(f".subckt {renamed[name]} {' '.join(cell['ports'] + PORTS + cell['params'])}")
        text += body
        text.append(f".ends {renamed[name]}")
    return "\n".join(text) + "\n"


def deck(header, netlist):
    cells_text = netlist.read_text()
    cells = subckts(cells_text)
    extra = ""
    if "core" not in cells:
        extra = CORE.read_text()
        cells.update(subckts(extra))
    template = TEMPLATE.read_text().splitlines(keepends=True)
    return "".join([template[0], f".include {header}\n", cells_text, "\n", extra, "\n",
                    broken(cells, "a"), broken(cells, "b")] + template[1:])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir):
        sys.exit("Error: no header, netlist or run folder (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR)")

    folder = Path(args.dir)
    try:
        text = deck(args.header, Path(args.netlist))
    except NetlistError as error:
        sys.exit(f"Error: {error}")
    (folder / "core_loop.sp").write_text(text)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/ngspice/spinit", folder / ".spiceinit")

    run = subprocess.run(["ngspice", "-b", "core_loop.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "core_loop.log").write_text(log)
    printed = set()
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            print(line.strip())
            printed.add(match.group(1))
        elif line.strip().lower().startswith("error"):
            print(line.strip())
    missing = [name for name in FIGURES if name not in printed]
    if run.returncode or missing:
        sys.exit(f"Error: ngspice exit {run.returncode}, missing {' '.join(missing) or 'nothing'}")


if __name__ == "__main__":
    main()
