"""Run ngspice decks for the command benches, inside signoff or alone."""
import importlib.util
import os
import pathlib
import re
import resource
import subprocess
import sys
import threading
import time
import tomllib

import numpy as np

from tomvara import corners, levels

ROOT = corners.ROOT


class SimulationError(RuntimeError):
    pass


TOP = ROOT / "cells" / "tomvara.spice"
CONFIGURATION = ROOT / "signoff" / "tomvara.toml"
EXTRACTED = ROOT / "build" / "extracted"

VOSC, VI_CENTRE, VP_REST = levels.VOSC, levels.VI_CENTRE, levels.VP_REST


def leaf_cells():
    """Every block file but the top level, which decks include themselves."""
    return [path for path in sorted((ROOT / "cells").glob("*.spice")) if path != TOP]


def drawn_cells(configuration=CONFIGURATION):
    """Layout of each cell that the sign-off configuration simulates as drawn, by name."""
    with open(configuration, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: ROOT / entry["layout"] for entry in table.get("cell", []) if entry.get("layout")}


def cell_netlists(configuration=CONFIGURATION, extracted=EXTRACTED):
    """The netlist of every leaf cell as signoff simulates it: a drawn cell's extraction, else its schematic.

    An extraction older than its layout is refused, because it no longer
    describes what is drawn.
    """
    drawn = drawn_cells(configuration)
    paths = []
    for path in leaf_cells():
        if path.stem in drawn:
            layout, path = drawn[path.stem], pathlib.Path(extracted) / f"{path.stem}.spice"
            if not path.exists() or not layout.exists() or path.stat().st_mtime < layout.stat().st_mtime:
                raise SimulationError(f"{path.stem} is drawn but {path} is missing or older than {layout}: "
                                      f"run signoff extract on it first")
        paths.append(path)
    return paths


def cells_text(configuration=CONFIGURATION, extracted=EXTRACTED):
    """Every leaf cell's netlist in one text, as a bench run alone writes it to its cells.spice."""
    return "".join(path.read_text() + "\n" for path in cell_netlists(configuration, extracted))


class Setup:
    """Corner, models and cells of one bench run.

    Inside signoff every value comes from the SIGNOFF_* variables. Alone, the
    corner comes from TOMVARA_CORNER (default tt), the models from a header
    written under build/run and the cells from cells/, with the extraction in
    build/extracted standing in for each cell drawn in the sign-off configuration.
    """

    vosc = VOSC
    vi_centre = VI_CENTRE
    vp_rest = VP_REST

    def __init__(self, bench):
        self.bench = bench
        self.started = time.monotonic()
        if "SIGNOFF_HEADER" in os.environ:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
            self.dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.process = os.environ["SIGNOFF_PROCESS"]
            self.seed = os.environ.get("SIGNOFF_SEED", "")
        else:
            self.corner = os.environ.get("TOMVARA_CORNER", "tt")
            self.dir = ROOT / "build" / "run" / bench / self.corner
            self.dir.mkdir(parents=True, exist_ok=True)
            self.header = self.dir / "header.spice"
            table = corners.write_header(self.header, self.corner)
            self.netlist = self.dir / "cells.spice"
            self.netlist.write_text(cells_text())
            self.vdd = float(table["vdd"])
            self.temp = float(table["temp"])
            self.process = table["process"]
            self.seed = ""
            (self.dir / ".spiceinit").write_text(corners.SPICEINIT)
        self.dir.mkdir(parents=True, exist_ok=True)
        self.netlist = merged_netlist(self.netlist, self.dir)

    def done(self):
        """Log the bench's wall and CPU time on standard error, where no figure is read.

        The CPU time is user plus system of the bench and every process it
        waited for, ngspice runs included.
        """
        seconds = time.monotonic() - self.started
        sample = f" sample {self.seed}" if self.seed else ""
        print(f"bench {self.bench} at {self.corner}{sample}: wall time {seconds:.0f} s, "
              f"cpu time {cpu_seconds():.0f} s", file=sys.stderr)

    def preamble(self, title, temperature=None):
        header = self.header if temperature is None else self.header_at(temperature)
        return (f"{title}\n.include {header}\n.include {self.netlist}\n"
                f".param supply={self.vdd}\n")

    def header_at(self, temperature):
        """The corner's header with its .temp line set to TEMPERATURE (C).

        Process, supply and passives stay at the corner; only the junction
        temperature moves, for the fits at -40, 27 and 125 C.
        """
        text = self.header.read_text()
        lines = re.findall(r"^\.temp\b.*$", text, flags=re.M)
        if len(lines) != 1:
            raise SimulationError(f"{self.header}: expected one .temp line, found {len(lines)}")
        path = self.dir / f"header_{temperature:g}C.spice"
        wanted = re.sub(r"^\.temp\b.*$", f".temp {temperature:g}", text, flags=re.M)
        # Workers of one bench ask for the same temperature while ngspice runs
        # read it, so the file is replaced whole and never rewritten in place.
        if not path.exists() or path.read_text() != wanted:
            partial = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
            partial.write_text(wanted)
            os.replace(partial, path)
        return path


# PARALLEL DEVICES
# ngspice evaluates every MOSFET instance at every Newton step, and with the
# kit's body resistor network (rbodymod 1) each instance adds five nodes to
# the matrix. The drawn tank's extraction keeps each finger as its own
# instance: 286 of them, 38 distinct. Identical fingers on the same nets are
# one instance with m = N, which ngspice multiplies through every current,
# charge and noise source of the device, and mult = N, with which the kit
# draws the group's threshold offset with the spread of its whole area, as
# for any device of N fingers.
KIT_MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)
# d and s swap with the geometry of their sides
SIDES = (("ad", "as"), ("pd", "ps"), ("nrd", "nrs"))
MERGEABLE = {"w", "l", "nf", "ad", "as", "pd", "ps", "nrd", "nrs"}


def parallel_key(words):
    """(model, nets, parameters) of a kit MOSFET instance line, drain and source in name order, or None."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) != 5 or not KIT_MOSFET.match(plain[-1]) or words[1:6] != plain:
        return None
    drain, gate, source, body, model = (word.lower() for word in plain)
    parameters = {}
    for word in words[6:]:
        name, _, value = word.lower().partition("=")
        if name not in MERGEABLE or not value or name in parameters:
            return None
        parameters[name] = value
    if source < drain:
        drain, source = source, drain
        for first, second in SIDES:
            first_value, second_value = parameters.pop(first, None), parameters.pop(second, None)
            if second_value is not None:
                parameters[first] = second_value
            if first_value is not None:
                parameters[second] = first_value
    return model, (drain, gate, source, body), tuple(sorted(parameters.items()))


def parallel_merged(netlist):
    """NETLIST with identical kit MOSFETs in parallel inside a subcircuit as one instance with m and mult.

    Only instances whose nets, model and every parameter agree, drain and
    source taken either way round with their own side's geometry, are joined;
    the first keeps its name and place.
    """
    lines = re.sub(r"\n\+", " ", netlist).splitlines()
    out, inside, groups, first = [], None, {}, {}
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and inside is None:
            inside = words[1] if len(words) > 1 else ""
            groups, first = {}, {}
        elif head == ".ends" and inside is not None:
            inside = None
            for key, index in first.items():
                if groups[key] > 1:
                    out[index] += f" m={groups[key]} mult={groups[key]}"
        elif inside is not None and head.startswith("x"):
            key = parallel_key(words)
            if key is not None:
                if key in groups:
                    groups[key] += 1
                    continue
                groups[key] = 1
                first[key] = len(out)
        out.append(line)
    return "\n".join(out) + "\n"


def merged_netlist(netlist, folder):
    """The run's netlist with parallel fingers merged, written to FOLDER.

    In a run without mismatch the figures stay as they were. A mismatch
    sample draws each group's offset once, where its fingers drew one each,
    and the kit draws its offsets in netlist order, so every device of the
    sample gets another draw of the same spread.
    """
    path = pathlib.Path(folder) / "cells_parallel.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(parallel_merged(pathlib.Path(netlist).read_text()))
    return path


def cpu_seconds():
    """User plus system time of this process and its waited-for children, in s."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def workers():
    """ngspice runs a bench may start at once.

    The CPUs this process may use, or fewer where the runner that started it
    granted it fewer: signoff hands each command bench one core, says so in
    OMP_NUM_THREADS, and fills the other cores with other runs. A bench pool
    of every CPU beside them put three runs or more on each CPU, and each
    run then cost about three times its CPU time alone.
    """
    usable = len(os.sched_getaffinity(0))
    granted = os.environ.get("OMP_NUM_THREADS", "").strip()
    if granted.isdigit() and int(granted) > 0:
        return min(usable, int(granted))
    return usable


# SPICE NUMBERS
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*")


def number(text):
    """A SPICE number with its scale letters, such as 20f, 8n or 2meg."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise SimulationError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


# OPERATING POINT CHECK
POWER_BUDGET = 23.5e-3    # whole IP at 1.8 V, W
SUPPLY_BUDGET = POWER_BUDGET / 1.8    # A
BELOW_GROUND = 0.3    # V
ABOVE_SUPPLY = 1.2    # V
SUPPLY_NODES = ("vdd",)
SUPPLY_SOURCES = ("vtank",)    # the tank's centre tap
CONTROL = re.compile(r"^\s*\.control\s*$", re.I | re.M)


class OperatingPointError(SimulationError):
    pass


def with_operating_point(deck, raw, gate=None):
    """DECK with an op, written to RAW as ASCII, ahead of its own analyses.

    GATE, if given, is an awk program from gate_program, and ngspice quits
    before the deck's analyses when it fails the point. The op's plot is
    destroyed, so the deck's own first op is still op1.
    """
    match = CONTROL.search(deck)
    if not match:
        raise SimulationError("the deck has no .control line to check its operating point from")
    # A plain op leaves a node held only by its .ic (a behavioural integrator)
    # singular, so a deck with .ic is checked at its transient's first point.
    analysis = "tran 1p 1p 0 1p" if initial_conditions(deck) else "op"
    check = (f"\nset num_threads=1\n{analysis}\nset filetype=ascii\nwrite {raw} all\n"
             "unset filetype\ndestroy all\n")
    if gate:
        verdict = f"{raw}.verdict"
        check += (f"shell awk -v verdict={verdict} -f {gate} {raw}\nload {verdict}\n"
                  "if passed < 0.5\n  quit 1\nend\ndestroy all\n")
    return deck[:match.end()] + check + deck[match.end():].lstrip("\n")


def gate_program(vdd, sources, budget=SUPPLY_BUDGET, pinned=None):
    """An awk program that writes a one-vector rawfile, passed 1 or 0, to the
    file named by its verdict variable, for an op rawfile, with the limits of
    check_operating_point.

    It only stops a failing deck early. check_operating_point still decides
    and names the nodes. ngspice's shell command takes a > for itself, so
    awk writes the file.
    """
    supplies = " ".join(f'supply["i({source})"] = 1;' for source in sources)
    supplies += "".join(f' pinned["{node}"] = {value!r};' for node, value in (pinned or {}).items())
    return f"""BEGIN {{ passed = 1; drawn = 0; seen = 0; voltages = 0; {supplies} }}
/^No\\. Variables:/ {{ count = $3 }}
/^Variables:/ {{ names = 1; next }}
/^Values:/ {{ names = 0; values = 1; next }}
names {{ name[$1] = $2; kind[$1] = $3; next }}
values && NF && seen < count {{
    value = $NF
    if (value !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) passed = 0
    value += 0
    if (name[seen] in pinned) value = pinned[name[seen]]
    if (kind[seen] == "voltage") voltages++
    if (kind[seen] == "voltage" && (value < {-BELOW_GROUND!r} || value > {vdd + ABOVE_SUPPLY!r})) passed = 0
    if (name[seen] in supply) drawn -= value
    seen++
}}
END {{
    if (!count || seen != count || !voltages || drawn > {2 * budget!r}) passed = 0
    printf "Title: gate\\nDate: none\\nPlotname: gate\\nFlags: real\\nNo. Variables: 1\\n" > verdict
    printf "No. Points: 1\\nVariables:\\n\\t0\\tpassed\\tnotype\\nValues:\\n 0\\t%d\\n", passed > verdict
}}
"""


def stepped(deck, source=False):
    """DECK with its operating points solved by gmin stepping from the start,
    or with SOURCE by source stepping from the start (no gmin steps)."""
    match = CONTROL.search(deck)
    if not match:
        raise SimulationError("the deck has no .control line")
    option = ".option noopiter gminsteps=0\n" if source else ".option noopiter\n"
    return deck[:match.start()] + option + deck[match.start():]


def supply_sources(deck):
    """Top-level voltage sources from a vdd node or the tank's centre tap to ground."""
    names = []
    depth = 0
    for line in deck.lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif words[0] == ".control":
            break
        elif depth == 0 and words[0].startswith("v") and len(words) >= 3:
            if words[0] in SUPPLY_SOURCES or (words[1] in SUPPLY_NODES and words[2] in ("0", "gnd")):
                names.append(words[0])
    return names


def operating_point(path):
    """Node voltages and branch currents of an ASCII rawfile's single point."""
    path = pathlib.Path(path)
    if not path.exists():
        raise OperatingPointError(f"no operating point was written ({path.name} is missing)")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
        rows = [lines[names_at + index].split() for index in range(count)]
        values = [float(lines[values_at + index].split()[-1]) for index in range(count)]
        voltages = {row[1]: value for row, value in zip(rows, values) if row[2] == "voltage"}
        currents = {row[1]: value for row, value in zip(rows, values) if row[2] == "current"}
    except (StopIteration, ValueError, IndexError) as exc:
        raise OperatingPointError(f"{path.name}: not the ASCII rawfile of an operating point") from exc
    if not voltages:
        raise OperatingPointError(f"{path.name}: holds no node voltage")
    return voltages, currents


def initial_conditions(deck):
    """Node voltages the deck's .ic lines set, as v(node): volts."""
    values = {}
    lines = re.sub(r"\n\+", " ", deck.lower()).splitlines()
    for line in lines:
        if not line.startswith(".ic"):
            continue
        for node, value in re.findall(r"v\(([^)]+)\)\s*=\s*(\S+)", line):
            try:
                values[f"v({node.strip()})"] = float(value)
            except ValueError as exc:
                raise SimulationError(f"can't read the .ic value {value!r} of {node}") from exc
    return values


def check_operating_point(path, vdd, sources, budget=SUPPLY_BUDGET, pinned=None):
    """Refuse an operating point with a node outside -0.3 V to vdd + 1.2 V or
    a supply current over twice BUDGET (A), summed over SOURCES.

    A node in PINNED, the deck's .ic, starts its transients at that value
    rather than at the op's, so the value is checked instead.
    """
    voltages, currents = operating_point(path)
    voltages.update((node, value) for node, value in (pinned or {}).items() if node in voltages)
    low, high = -BELOW_GROUND, vdd + ABOVE_SUPPLY
    outside = sorted((name for name, value in voltages.items() if not low <= value <= high),
                     key=lambda name: -abs(voltages[name]) if np.isfinite(voltages[name]) else -np.inf)
    if outside:
        listed = ", ".join(f"{name} at {voltages[name]:.4g} V" for name in outside[:4])
        more = f" and {len(outside) - 4} more" if len(outside) > 4 else ""
        raise OperatingPointError(f"operating point outside {low:g} to {high:g} V: {listed}{more}")
    drawn = 0.0
    for source in sources:
        key = f"i({source})"
        if key not in currents:
            raise OperatingPointError(f"{path.name}: no current for supply source {source}")
        # a source's branch current flows into its positive node
        drawn -= currents[key]
    if not np.isfinite(drawn) or drawn > 2 * budget:
        raise OperatingPointError(f"supply current {drawn * 1e3:.4g} mA through {', '.join(sources)} "
                                  f"is over twice the {budget * 1e3:.4g} mA budget")
    return voltages, drawn


ERROR = re.compile(r"^(Error|ERROR)\b|\berror\b.*(unknown|not found|could not)|"
                   r"doAnalyses: TRAN|Timestep too small|singular matrix|ignored!", re.I)


def run(setup, name, deck, timeout=3600, allow=(), budget=SUPPLY_BUDGET):
    """Write DECK as NAME.sp in the run folder, run it and return its log.

    The deck's operating point is solved and checked first (see
    check_operating_point), against BUDGET (A) for the supply current.
    Raises SimulationError on a point outside the rails or the budget, a
    non-zero exit, a time-out or an error line, unless the line holds one of
    the strings in ALLOW.
    """
    try:
        return attempt(setup, name, deck, timeout, allow, budget)
    except OperatingPointError as error:
        # Direct Newton can settle on a root of the kit's poly resistor model
        # hundreds of volts outside the rails, so the deck is run once more
        # with gmin stepping from the start, which follows the physical root.
        print(f"{name}: {error}; run again with gmin stepping from the start", file=sys.stderr)
    try:
        return attempt(setup, name, stepped(deck), timeout, allow, budget)
    except OperatingPointError as error:
        # gmin stepping too can end on such a root (lf_prop's upper resistor at
        # half length, tt and 125 C: its body at -32.8 and +21.5 V), while
        # source stepping brings every supply up from zero on the physical branch.
        print(f"{name}: {error}; run again with source stepping from the start", file=sys.stderr)
    return attempt(setup, name, stepped(deck, source=True), timeout, allow, budget)


def attempt(setup, name, deck, timeout, allow, budget):
    raw = setup.dir / f"{name}_op.raw"
    raw.unlink(missing_ok=True)
    sources = supply_sources(deck)
    pinned = initial_conditions(deck)

    def check():
        if raw.exists():
            check_operating_point(raw, setup.vdd, sources, budget, pinned)

    gate = setup.dir / f"{name}_op.awk"
    gate.write_text(gate_program(setup.vdd, sources, budget, pinned))
    text = run_unchecked(setup, name, with_operating_point(deck, raw.name, gate.name), timeout, allow, check)
    check_operating_point(raw, setup.vdd, sources, budget, pinned)
    return text


def run_unchecked(setup, name, deck, timeout=3600, allow=(), check=None):
    """Run DECK as NAME.sp and return its log, without an operating point check.

    CHECK, if given, is called once the log is written and before it is read.
    """
    path = setup.dir / f"{name}.sp"
    path.write_text(deck)
    log = setup.dir / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=setup.dir,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from exc
    text = result.stdout + result.stderr
    log.write_text(text)
    if check:
        check()
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {log}")
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if not ERROR.search(line) or any(word in line for word in allow):
            continue
        if RECOVERABLE.search(line) and stepping_recovered(lines[index + 1:]):
            continue
        raise SimulationError(f"{name}: {line.strip()} (see {log})")
    return text


# Lines that ngspice prints while it searches for an operating point and that
# a completed stepping makes good: a singular matrix, and an overflow in the
# kit's poly resistor body (2.7e183 to the power 2 at tt, 1.89 V).
RECOVERABLE = re.compile(r"singular matrix|out of range for \^")


def stepping_recovered(rest):
    """Whether a gmin or source stepping after a recoverable line then completed.

    ngspice retries the operating point by dynamic gmin, true gmin and source
    stepping in turn, and the point is good once one of them completes. A
    stepping that fails passes on to the next. Any error line first, or a log
    that ends with no stepping completed, leaves the line an error.
    """
    for line in rest:
        if "stepping completed" in line:
            return True
        if RECOVERABLE.search(line) or "stepping failed" in line:
            continue
        if ERROR.search(line):
            return False
    return False


SEED_TEMPERATURE = 27


def seeded(setup, name, deck):
    """DECK with .nodeset lines from its own starting point at 27 C.

    The whole transistor deck's operating point does not converge at the slow
    and fast corners, so it is first solved at room temperature on the same
    models, with the deck's own .ic, and that solution is given as node sets.
    The deck itself still runs at the corner.
    """
    header = setup.header_at(SEED_TEMPERATURE)
    circuit = deck.split(".control", 1)[0].replace(str(setup.header), str(header))
    raw = setup.dir / f"{name}_seed.raw"
    # The kit's resistor model can blow up during gmin stepping, which ngspice
    # reports as a singular matrix and then recovers from. The seed only guides
    # the deck's own operating point, which run checks, so it is not checked twice.
    run_unchecked(setup, f"{name}_seed", circuit + ".control\nset num_threads=1\nset filetype=ascii\ntran 1p 1p\n"
        f"write {raw.name}\n.endc\n.end\n", allow=("singular matrix",))
    sets = [f".nodeset {node}={value:.6g}" for node, value in first_point(raw).items()
            if "#" not in node]
    if len(sets) < 10:
        raise SimulationError(f"{name}: the seed run gave {len(sets)} node voltages")
    before, after = deck.split(".control", 1)
    return before + "\n".join(sets) + "\n\n.control" + after


def first_point(path):
    """Node voltages at the first time point of an ASCII rawfile."""
    if not path.exists():
        raise SimulationError(f"missing simulation output {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as exc:
        raise SimulationError(f"{path}: not an ASCII rawfile") from exc
    names = [lines[names_at + index].split()[1] for index in range(count)]
    kinds = [lines[names_at + index].split()[2] for index in range(count)]
    values = [float(lines[values_at + index].split()[-1]) for index in range(count)]
    return {name: value for name, kind, value in zip(names, kinds, values)
            if kind == "voltage" and name.startswith("v(")}


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of COLUMNS vectors: time and one array each."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"missing simulation output {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise SimulationError(f"{path}: unreadable ({exc})") from exc
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: expected {2 * columns} columns, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: holds a value that is not a number")
    if np.any(data[:, 0::2] != data[:, :1]):
        raise SimulationError(f"{path}: the vectors do not share one time axis")

    # ngspice writes a breakpoint's time point twice, so the first copy is dropped
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise SimulationError(f"{path}: time runs backwards")
    data = data[np.append(step > 0, True)]
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def figure(name, value):
    """Print one figure for signoff."""
    if not np.isfinite(value):
        raise SimulationError(f"figure {name} is not a number ({value})")
    print(f"{name} = {value:.6g}", flush=True)


def bench_module(name):
    """benches/NAME.py as a module, for tools that reuse a bench's steps."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench
