import os
import re
import subprocess

FIGURE = re.compile(r"^(\w+) = (\S+)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class SimulationError(Exception):
    pass


def environment():
    """Run folder, header and netlist that signoff gives a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set: the loop model runs as a signoff command bench")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise SimulationError(f"{name} names a missing file: {os.environ[name]}")
    return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def assemble(deck, header, netlist, root, params=None):
    """A deck's text behind the corner's header and the cells' netlist, with its own includes made absolute."""
    with open(deck) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise SimulationError(f"{deck}: empty deck")
    body = []
    for line in lines[1:]:
        found = INCLUDE.match(line)
        if found and not os.path.isabs(found.group(1)):
            line = f".include {os.path.join(root, found.group(1))}"
        body.append(line)
    extra = [f".param {name}={value:.9g}" for name, value in (params or {}).items()]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *extra, *body]) + "\n"


def run(name, text, folder):
    """Run one deck with ngspice in the run folder and return its standard output; any error fails.

    ngspice writes its notes to standard error, which would otherwise land inside the deck's echo lines."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log, notes = os.path.join(folder, f"{name}.log"), os.path.join(folder, f"{name}.err")
    with open(log, "w") as out, open(notes, "w") as err:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=out, stderr=err)
    with open(log) as handle:
        output = handle.read()
    with open(notes) as handle:
        messages = handle.read()
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in (output + messages).splitlines():
        lowered = line.strip().lower()
        if (lowered.startswith("error") or "fatal" in lowered or "simulation(s) aborted" in lowered
                or ("not a valid" in lowered and "ignored" in lowered)):
            raise SimulationError(f"{name}: {line.strip()} (see {log})")
    return output


def number(text, where):
    if not NUMBER.match(text):
        raise SimulationError(f"{where}: {text!r} is not a number")
    return float(text)


def figures(output, name, wanted):
    """The deck's 'name = value' lines; every wanted figure must appear exactly once."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in wanted:
            if match.group(1) in found:
                raise SimulationError(f"{name}: {match.group(1)} printed twice")
            found[match.group(1)] = number(match.group(2), f"{name}: {match.group(1)}")
    missing = [key for key in wanted if key not in found]
    if missing:
        raise SimulationError(f"{name}: no {', '.join(missing)} in the output")
    return found


def table(output, name, label, columns):
    """Rows of 'table LABEL v1 v2 ...' lines, each with the given number of values."""
    rows = []
    for line in output.splitlines():
        parts = line.split()
        if len(parts) < 2 or parts[0] != "table" or parts[1] != label:
            continue
        if len(parts) != columns + 2:
            raise SimulationError(f"{name}: table {label} row has {len(parts) - 2} values, {columns} expected: "
                                  f"{line.strip()[:80]!r}")
        rows.append([number(part, f"{name}: table {label}") for part in parts[2:]])
    if not rows:
        raise SimulationError(f"{name}: no rows of table {label}")
    return rows
