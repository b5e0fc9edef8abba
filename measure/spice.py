# ============================================================================
# spice.py    block decks run by a command bench
# ============================================================================

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

from measure.runlog import MeasureError, read_values

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)

# ngspice prints these for a deck it could not run as written
FAILURES = re.compile(r"^(error|fatal)|\berror:|\berror on line|no such vector|is not available|"
                      r"cannot open|singular matrix|timestep too small|simulation\(s\) aborted",
                      re.IGNORECASE | re.MULTILINE)


def subcircuits(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def compose(deck, header, netlist, root=ROOT):
    """The deck with the corner's header and the cells' netlist in place of its own cells.

    An .include of a file that defines a cell of the netlist is dropped, as
    signoff does for a plain deck. The project's other files are written in
    place, with $ROOT put in, since ngspice reads no variable in a .model.
    """
    with open(netlist) as handle:
        cells = subcircuits(handle.read())
    lines = deck.splitlines()
    if not lines:
        raise MeasureError("empty deck")
    body = inline(lines[1:], cells, root, set())
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def inline(lines, cells, root, seen):
    body = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            body.append(line.replace("$ROOT", root))
            continue
        path = os.path.join(root, match.group(1))
        if not os.path.exists(path):
            raise MeasureError(f"the deck includes a missing file {match.group(1)}")
        if path in seen:
            raise MeasureError(f"{match.group(1)} includes itself")
        with open(path) as handle:
            text = handle.read()
        if subcircuits(text) & cells:
            continue
        body += [f"* {match.group(1)}"] + inline(text.splitlines(), cells, root, seen | {path})
    return body


def expected_failures(output, may_fail):
    """The log without the failed measures that the deck expects and handles itself."""
    names = {name.lower() for name in may_fail}
    kept = []
    for line in output.splitlines():
        words = line.lower().split()
        if len(words) > 2 and words[:2] == ["error:", "measure"] and words[2] in names:
            continue
        kept.append(line)
    return "\n".join(kept)


def run(name, deck_path, folder=None, header=None, netlist=None, timeout=900, may_fail=()):
    """Run one block deck in its own folder under SIGNOFF_DIR; return what it printed."""
    folder = folder or os.environ.get("SIGNOFF_DIR")
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    for what, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not value:
            raise MeasureError(f"{what} is not set")
    for path in (header, netlist):
        if not os.path.exists(path):
            raise MeasureError(f"no file at {path}")

    with open(os.path.join(ROOT, deck_path)) as handle:
        text = compose(handle.read(), header, netlist)
    where = os.path.join(folder, name)
    os.makedirs(where, exist_ok=True)
    with open(os.path.join(where, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(where, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    log = os.path.join(where, "run.log")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, capture_output=True,
                                text=True, timeout=timeout, env=dict(os.environ, HOME=where))
    except FileNotFoundError:
        raise MeasureError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name} ran past {timeout} s") from None
    output = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(output)

    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    failure = FAILURES.search(expected_failures(output, may_fail))
    if failure:
        raise MeasureError(f"{name}: ngspice reported '{failure.group(0).strip()}', see {log}")
    return read_values(output)


def run_side_by_side(runs):
    """Run independent block decks at once, one ngspice process each.

    runs maps a name to (deck_path, keyword arguments of run). Returns the
    values of each run under its name; the first failure, in the order
    given, is raised once every run has ended.
    """
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {name: pool.submit(run, name, deck, **options) for name, (deck, options) in runs.items()}
    return {name: future.result() for name, future in futures.items()}
