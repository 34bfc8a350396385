"""Oscillator transients: frequency, amplitude and device stress at one corner."""
import pathlib
import re

import numpy as np

from tomvara import spice
from tomvara.measure import crossings, frequency as mean_frequency

STOP = 4.25e-9
STEP = 4e-12
SETTLE = 2e-9
KICK_CHARGE = 0.83e-12     # lands the tank near its settled amplitude at tt
KICK_CURRENT = 3.45e-3     # the tank's rest current at tt
KICK_WIDTH = 20e-12
MIN_AMPLITUDE = 0.2
TAIL_RATIO = 33       # vco_tail's tail fingers over its reference finger

# Node groups of every thin-oxide device in vco_tank, for the stress figure
NODES = ["outp", "outn", "tail", "vi", "vp"] + [f"g{k}" for k in range(4)] \
    + [f"xtank.a{k}" for k in range(4)] + [f"xtank.c{k}" for k in range(4)] + ["xtank.mid"] \
    + ["xtank.accp", "xtank.accn"]
DEVICES = [("outp", "outn", "tail"), ("outn", "outp", "tail"),
           ("outp", "vi"), ("outn", "vi"), ("outp", "vp"), ("outn", "vp"),
           ("xtank.accp", "vi"), ("xtank.accn", "vi")]
for k in range(4):
    DEVICES += [(f"xtank.a{k}", f"g{k}", f"xtank.c{k}"),
                (f"xtank.a{k}", f"g{k}", "xtank.mid"), (f"xtank.c{k}", f"g{k}", "xtank.mid")]


class OscillatorError(spice.SimulationError):
    pass


def bits(code):
    return [(code >> k) & 1 for k in range(4)]


BIAS_PORTS = ["ib_tail", "ib_div1", "ib_div2", "ib_c2c1", "ib_c2c2", "ib_cpp", "ib_cpi",
              "ib_det", "ib_mon", "ib_ldo", "vref"]

# Diode loads on the bias outputs whose blocks the bench leaves out, sized like their inputs
BIAS_LOADS = {
    "ib_div2": "w=4.4 l=0.3 nf=2 ad=1.276 as=1.276 pd=9.38 ps=9.38",
    "ib_c2c1": "w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    "ib_c2c2": "w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    "ib_cpp": "w=5.3 l=1 nf=2 ad=1.537 as=1.537 pd=11.18 ps=11.18",
    "ib_cpi": "w=5.3 l=1 nf=2 ad=1.537 as=1.537 pd=11.18 ps=11.18",
    "ib_det": "w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    "ib_mon": "w=5.3 l=1 nf=2 ad=1.537 as=1.537 pd=11.18 ps=11.18",
}

# Wire estimates of the top level read on the oscillator's own nets
WIRES = ("vp", "vi")
TANK_WIRES = ("outp", "outn")   # only while vco_tank is a schematic


def wire_estimates(path=spice.TOP):
    """Capacitance in F of each net's cw_ line in the top level.

    vp and vi must have one. outp and outn have one each while the tank is a
    schematic and none once it is drawn, because its extraction holds its wiring.
    """
    text = pathlib.Path(path).read_text()
    found = {net: re.findall(rf"^cw_{net}\s+{net}\s+vss\s+(\S+)\s*$", text, flags=re.M | re.I)
             for net in WIRES + TANK_WIRES}
    for net, lines in found.items():
        if len(lines) > 1 or (net in WIRES and not lines):
            raise OscillatorError(f"{path}: expected one cw_{net} line on {net}, found {len(lines)}")
    if len({len(found[net]) for net in TANK_WIRES}) != 1:
        raise OscillatorError(f"{path}: outp and outn must both have a wire estimate or neither")
    return {net: top_number(lines[0]) for net, lines in found.items() if lines}


def spine_resistance(path=spice.TOP):
    """Series resistance in Ohm of the tank's spine on each side, from the top level."""
    text = pathlib.Path(path).read_text()
    values = {}
    for side in ("p", "n"):
        found = re.findall(rf"^rspine{side}\s+coil{side}\s+out{side}\s+(\S+)\s*$", text, flags=re.M | re.I)
        if len(found) != 1:
            raise OscillatorError(f"{path}: expected one rspine{side} from coil{side} to out{side}, "
                                  f"found {len(found)}")
        values[side] = top_number(found[0])
        if not values[side] > 0:
            raise OscillatorError(f"{path}: rspine{side} must be positive")
    return values


EXTRACTED = re.compile(r"^c\S*\s", re.M | re.I)


def tank_is_extracted(netlist):
    """Whether the netlist's vco_tank holds parasitic capacitors, as an extraction does."""
    tank = re.search(r"^\.subckt\s+vco_tank\b.*?^\.ends\b", netlist, flags=re.M | re.S | re.I)
    if not tank:
        raise OscillatorError("the netlist has no vco_tank")
    return bool(EXTRACTED.search(tank.group(0)))


def tank_wiring(setup, path=spice.TOP):
    """The wire estimates to add on the oscillator's nets, checked against the tank in use.

    A drawn tank carries its own wiring, so an estimate on outp or outn would
    count it twice, and a schematic tank without one would have none.
    """
    wires = wire_estimates(path)
    extracted = tank_is_extracted(pathlib.Path(setup.netlist).read_text())
    if extracted and "outp" in wires:
        raise OscillatorError(f"{path}: the tank is extracted, so outp and outn need no wire estimate")
    if not extracted and "outp" not in wires:
        raise OscillatorError(f"{path}: the schematic tank needs wire estimates on outp and outn")
    return wires


def spine(plus="outp", minus="outn", tag=""):
    """The spine's resistors from the coil's ports to the tank's, as in the top level."""
    values = spine_resistance()
    return (f"rspinep{tag} coilp{tag} {plus} {values['p']:.4g}\n"
            f"rspinen{tag} coiln{tag} {minus} {values['n']:.4g}\n")


def top_number(text):
    """A value on a line of the top level, whose errors are the oscillator's."""
    try:
        return spice.number(text)
    except spice.SimulationError as error:
        raise OscillatorError(f"top level: {error}") from error


def bias(tag="", enable="en"):
    """The bias cell, its tail and first-divider outputs used, the rest in loads like their blocks."""
    ports = " ".join(f"{port}{tag}" for port in BIAS_PORTS)
    lines = [f"xbias{tag} vdd 0 {enable} {ports} bias\n"]
    for port, size in BIAS_LOADS.items():
        lines.append(f"xload{port}{tag} {port}{tag} {port}{tag} 0 0 sky130_fd_pr__nfet_01v8 {size}\n")
    return "".join(lines)


def divider_load(plus="outp", minus="outn", tag=""):
    """The first CML divider on the tank, fed by the bias cell's ib_div1."""
    return f"xdiv{tag} vdd 0 {plus} {minus} ip{tag} in{tag} qp{tag} qn{tag} ib_div1{tag} cml_div2\n"


def driver(name, level, vdd):
    """A bench-side inverter drives each digital input to LEVEL (0 or 1)."""
    return (f"vin{name} in{name} 0 {0 if level else vdd}\n"
            f"xdrvp{name} {name} in{name} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1\n"
            "+ ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
            f"xdrvn{name} {name} in{name} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1\n"
            "+ ad=0.29 as=0.29 pd=2.58 ps=2.58\n")


def controls(vi, vp, vdd):
    """vi and vp on the loop filters' own cells on vosc, each moved from a bench source through 350 Ohm.

    The bench resistors are ideal and noiseless, and both controls start
    every operating point from their bench levels. Without them the point
    settled on a root of the kit's xhigh_po model with vp near -121 V or
    +79 V, once lf_prop hung from the regulator's vosc (failure note on the
    false operating point).
    """
    return (f"xlfp vosc 0 vp lf_prop\n"
            f"xlfi vosc 0 vi preset lf_int\n"
            + driver("preset", 0, vdd) +
            f"vvi vidrive 0 {vi:.4f}\n"
            "rri vidrive vi 350 noisy=0\n"
            f"vvp vpdrive 0 {vp:.4f}\n"
            "rrp vpdrive vp 350 noisy=0\n"
            f".nodeset v(vi)={vi:.4f} v(vp)={vp:.4f}\n")


# What feeds vosc: the regulator as in the top level, an ideal source at its
# set point, or vdd itself, the regulator bypassed. The coil's centre tap, the
# tank's bank references and switch drivers and the loop filters' references
# are on vosc in all three; the tail, the bias cell and the dividers on vdd.
SUPPLIES = ("vdd", "regulated", "ideal")
VOSC = spice.VOSC     # the regulator's set point, vref 1.1725 V times 23/19


def top_supply(path=spice.TOP):
    """The centre tap's feed in the top level: "vdd" or, on the regulator's vosc, "regulated"."""
    text = pathlib.Path(path).read_text()
    found = re.findall(r"^xcoil\s+vdd\s+vss\s+coilp\s+coiln\s+(\S+)\s+coil\s*$", text, flags=re.M | re.I)
    if len(found) != 1:
        raise OscillatorError(f"{path}: expected one xcoil line from vdd vss coilp coiln, found {len(found)}")
    feeds = {"vdd": "vdd", "vosc": "regulated"}
    if found[0].lower() not in feeds:
        raise OscillatorError(f"{path}: the coil's centre tap is on {found[0]}, expected vdd or vosc")
    return feeds[found[0].lower()]


# The characterisation runs hold vosc at the regulator's set point. With the
# regulator in them, plain Newton, gmin and source stepping each met roots of
# the kit's xhigh_po model hundreds of volts outside the rails at some corner
# (failure note on the false operating point). The regulator itself runs in the
# pushing figures, in its own bench and in the noise step, and the loop and
# cycles benches simulate the whole top level with it.
BENCH_SUPPLY = "ideal"


def centre_tap(setup, supply=None):
    """vosc's feed and the centre tap on it through vtank, whose current is the tail's; BENCH_SUPPLY without SUPPLY.

    A number for SUPPLY holds vosc at that level by an ideal source.

    vtank's positive node is the centre tap in every feed, so -i(vtank) is the
    current drawn by the tank whichever way it is fed.
    """
    supply = BENCH_SUPPLY if supply is None else supply
    if isinstance(supply, float):
        return f"vvosc vosc 0 {supply:.5f}\nvtank ct vosc 0\n"
    if supply == "vdd":
        return f"vvosc vosc 0 {setup.vdd}\nvtank ct vosc 0\n"
    if supply == "regulated":
        return "xldo vdd 0 en ib_ldo vref vosc ldo\nvtank ct vosc 0\n"
    if supply == "ideal":
        return f"vvosc vosc 0 {VOSC}\nvtank ct vosc 0\n"
    raise ValueError(f"unknown centre tap supply {supply!r}: expected one of {', '.join(SUPPLIES)}")


def circuit(setup, code, vi, vp, supply=None):
    wires = tank_wiring(setup)
    text = [f"vdd vdd 0 {setup.vdd}\n",
            "* centre tap\n",
            centre_tap(setup, supply),
            "xcoil vdd 0 coilp coiln ct coil\n",
            spine(),
            "xbank vosc 0 b0 b1 b2 b3 g0 g1 g2 g3 bank_drv\n",
            "xtank vosc 0 outp outn vp vi g0 g1 g2 g3 tail vco_tank\n",
            "xtail vdd 0 ib_tail tail en vco_tail\n",
            bias(), divider_load("coilp", "coiln"), controls(vi, vp, setup.vdd), driver("en", 1, setup.vdd),
            "* wire estimates of the top level\n"]
    text += [f"cwire{net} {net} 0 {value:.4g}\n" for net, value in wires.items()]
    text += [driver(f"b{k}", bit, setup.vdd) for k, bit in enumerate(bits(code))]
    return "".join(text)


CALIBRATION_STEP = 0.2


def calibration_deck(setup, code, temperature=None):
    """Operating points at two source settings, for the gain from each bench source to its control."""
    lines = [setup.preamble("Oscillator control calibration", temperature),
             circuit(setup, code, setup.vi_centre, setup.vp_rest), ".control\n", "set num_threads=1\n"]
    for index, offset in enumerate((0.0, CALIBRATION_STEP)):
        lines += [f"alter vvi dc = {setup.vi_centre + offset:.4f}\n",
                  f"alter vvp dc = {setup.vp_rest + offset:.4f}\n",
                  "op\n", "let vp_level = v(vp)\n", "let vi_level = v(vi)\n",
                  f'echo "calibration{index} $&vp_level $&vi_level"\n', "destroy all\n"]
    lines += [".endc\n", ".end\n"]
    return "".join(lines)


def calibration_levels(log, name):
    """Rest level and gain of vp and vi against their bench sources, from a log's calibration lines."""
    levels = {}
    for line in log.splitlines():
        match = re.match(r"^calibration([01])\s+(\S+)\s+(\S+)\s*$", line.strip())
        if match:
            levels[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    if sorted(levels) != [0, 1]:
        raise OscillatorError(f"{name}: calibration printed {len(levels)} of 2 operating points")
    settings = []
    for control in (0, 1):
        rest, moved = levels[0][control], levels[1][control]
        gain = (moved - rest) / CALIBRATION_STEP
        # vi's node draws nothing but leakage, so its gain sits at 1 and the
        # varactors' gate current moved it to 1.001 at 125 C.
        if not (np.isfinite(gain) and 0.5 < gain <= 1.01):
            raise OscillatorError(f"{name}: control {('vp', 'vi')[control]} gain {gain:.3f} from its source")
        settings.append((rest, gain))
    return settings


def source_settings(setup, points, name, temperature=None):
    """Bench source voltages that put vi and vp at each point's values.

    lf_prop holds vp at its rest point through 20 kOhm, so the source behind its
    kit resistor must go a little further than the target.
    """
    anchor = anchored(setup, points[0][0], f"{name}_anchor", temperature)
    log = spice.run(setup, f"{name}_calibration", anchor(calibration_deck(setup, points[0][0], temperature)))
    (vp_rest, vp_gain), (vi_rest, vi_gain) = calibration_levels(log, name)
    return [(code, setup.vi_centre + (vi - vi_rest) / vi_gain, setup.vp_rest + (vp - vp_rest) / vp_gain)
            for code, vi, vp in points]


def calibration_steps(setup):
    """Control lines that calibrate both controls in the deck itself and keep the result in variables."""
    lines = []
    for index, offset in enumerate((0.0, CALIBRATION_STEP)):
        lines += [f"alter vvi dc = {setup.vi_centre + offset:.4f}\n",
                  f"alter vvp dc = {setup.vp_rest + offset:.4f}\n", "op\n"]
        for control in ("vp", "vi"):
            lines += [f"let level = v({control})\n", f"set {control}_level{index} = $&level\n"]
        if index == 0:
            lines += ["let level = -i(vtank)\n", "set rest_current = $&level\n"]
        lines += [f'echo "calibration{index} $vp_level{index} $vi_level{index}"\n', "destroy all\n"]
    for control in ("vp", "vi"):
        lines += [f"let gain = (${control}_level1 - ${control}_level0) / {CALIBRATION_STEP}\n",
                  f"set {control}_gain = $&gain\n"]

    # The settled amplitude follows the tail current over the corners, so the kick does too.
    current = KICK_CHARGE / (KICK_WIDTH + 10e-12)
    lines += [f"let kick = {current:.5e} * $rest_current / {KICK_CURRENT:g}\n",
              f"alter @ikick[pulse] = [ 0 $&kick 0 10p 10p {KICK_WIDTH:g} 1 ]\n",
              'echo "kick_current $&kick"\n']
    return lines


def kick(current=None):
    """A differential charge across the tank at the start, with no DC current through the coil."""
    current = KICK_CHARGE / (KICK_WIDTH + 10e-12) if current is None else current
    return f"ikick outn outp pulse(0 {current:.5e} 0 10p 10p {KICK_WIDTH:g} 1)\n"


def deck(setup, points, temperature=None, sources=None, extra="", supply=None, kick_current=None):
    """One deck for every point: the first point's circuit, altered for the rest.

    TEMPERATURE (C) moves the junction temperature away from the corner's.
    SOURCES gives the bench sources' (code, vi, vp) settings. Without them the
    deck calibrates both controls first and sets each source from that.
    EXTRA is added to the circuit. SUPPLY feeds the centre tap (centre_tap).
    """
    base = {"vi": setup.vi_centre, "vp": setup.vp_rest}
    code = (points if sources is None else sources)[0][0]
    lines = [setup.preamble("Oscillator tuning points", temperature),
             circuit(setup, code, base["vi"], base["vp"], supply), extra,
             kick(kick_current), ".option method=trap\n", ".control\n", "set num_threads=1\n"]
    if sources is None:
        lines += calibration_steps(setup)
    for index, point in enumerate(points if sources is None else sources):
        code, vi, vp = point
        if sources is None:
            for control, target in (("vi", vi), ("vp", vp)):
                lines += [f"let source = {base[control]:.4f} + ({target:.5f} - ${control}_level0) / ${control}_gain\n",
                          f"alter v{control} dc = $&source\n"]
        else:
            lines.append(f"alter vvi dc = {vi:.5f}\nalter vvp dc = {vp:.5f}\n")
        for k, bit in enumerate(bits(code)):
            lines.append(f"alter vinb{k} dc = {0 if bit else setup.vdd}\n")
        lines.append(f"tran {STEP:g} {STOP:g} 0 {STEP:g}\n")
        lines.append(f"wrdata point{index}.dat " + " ".join(f"v({n})" for n in NODES) + " i(vtank)\n")
        lines.append("destroy all\n")
    lines += [".endc\n", ".end\n"]
    return "".join(lines)


def simulate(setup, points, name="oscillator", temperature=None, extra="", supply=None):
    """Run POINTS (code, vi, vp) and return a list of (time, {node: voltage}).

    Each dictionary also holds "tank_current", the centre tap's supply current.
    """
    points = list(points)
    if not points:
        raise ValueError("no points to simulate")
    anchor = anchored(setup, points[0][0], f"{name}_anchor", temperature, extra, supply)
    text = anchor(deck(setup, points, temperature, None, extra, supply)).replace("wrdata point", f"wrdata {name}_point")
    log = spice.run(setup, name, text)
    (vp_rest, vp_gain), (vi_rest, vi_gain) = calibration_levels(log, name)
    waves = [read_point(setup, f"{name}_point{index}.dat") for index in range(len(points))]

    # The runner checks a deck's first operating point only, and a later point
    # can start from a root of the kit's xhigh_po model (vp at 79 V with
    # lf_prop on vosc), so each such point is run again alone, where the
    # runner checks its point and steps to the physical one.
    for index, (time, nodes) in enumerate(waves):
        if inside_rails(nodes, setup.vdd):
            continue
        code, vi, vp = points[index]
        source = (code, setup.vi_centre + (vi - vi_rest) / vi_gain, setup.vp_rest + (vp - vp_rest) / vp_gain)
        again = f"{name}_again{index}"
        text = anchor(deck(setup, [points[index]], temperature, [source], extra, supply, kick_value(log, name)))
        spice.run(setup, again, text.replace("wrdata point", f"wrdata {again}_point"))
        waves[index] = read_point(setup, f"{again}_point0.dat")
        if not inside_rails(waves[index][1], setup.vdd):
            raise OscillatorError(f"{again}: the operating point lies outside the rails")
    return waves


def anchored(setup, code, name, temperature=None, extra="", supply=None):
    """A function that gives a deck .nodeset lines at every node of the circuit's checked rest point.

    Each point of a deck solves its own operating point after its sources are
    altered, and once the tank's bank divider and the filters hung from the
    regulator, plain Newton there met roots of the kit's xhigh_po model (the
    tank's mid node at -7.5 kV, vp at 79 V, the bias cell's Rset at -482 V)
    that gmin and source stepping met as well. The rest point, solved and
    checked once by the runner, holds every node near its physical branch
    (failure note on the false operating point).
    """
    rest = (setup.preamble("Oscillator rest point", temperature)
            + circuit(setup, code, setup.vi_centre, setup.vp_rest, supply) + extra
            + ".control\nset num_threads=1\n.endc\n.end\n")
    spice.run(setup, name, rest)
    nodes = spice.first_point(setup.dir / f"{name}_op.raw")
    sets = "".join(f".nodeset {node}={value:.6g}\n" for node, value in nodes.items() if "#" not in node)

    def anchor(text):
        before, after = text.split(".control", 1)
        return before + sets + ".control" + after
    return anchor


def read_point(setup, data):
    """(time, {node: voltage}) of one point's wrdata file, with "tank_current", the centre tap's supply current."""
    time, values = spice.read_wrdata(setup.dir / data, len(NODES) + 1)
    nodes = dict(zip(NODES, values[:-1]))
    # ngspice gives the source's branch current into its positive node
    nodes["tank_current"] = -values[-1]
    return time, nodes


def inside_rails(nodes, vdd):
    """Whether every node starts between the runner's limits about the rails."""
    return all(-spice.BELOW_GROUND <= nodes[node][0] <= vdd + spice.ABOVE_SUPPLY for node in NODES)


def kick_value(log, name):
    """The kick current (A) the calibration set, from a log's kick_current line."""
    found = re.findall(r"^kick_current\s+(\S+)\s*$", log, flags=re.M)
    if len(found) != 1:
        raise OscillatorError(f"{name}: expected one kick_current line, found {len(found)}")
    return float(found[0])


def tail_current(time, nodes):
    """Mean current drawn by the tank over whole cycles of the settled part, in A."""
    current = np.asarray(nodes["tank_current"], dtype=float)
    if current.shape != np.shape(time) or not np.all(np.isfinite(current)):
        raise OscillatorError("no settled tank current")
    difference = np.asarray(nodes["outp"], dtype=float) - np.asarray(nodes["outn"], dtype=float)
    edges = crossings(time, difference, 0.0, "rise")
    edges = edges[edges >= SETTLE]
    if edges.size < 2:
        raise OscillatorError("no whole cycle in the settled part")
    inside = (time > edges[0]) & (time < edges[-1])
    span = np.concatenate(([edges[0]], time[inside], [edges[-1]]))
    samples = np.interp(span, time, current)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(span)) / (edges[-1] - edges[0]))


def settled(time, wave):
    keep = time >= SETTLE
    return wave[keep]


def analyse(time, nodes, vdd):
    """Frequency, differential amplitude and stress of one transient."""
    nodes = dict(nodes, vdd=np.full_like(time, vdd))
    difference = nodes["outp"] - nodes["outn"]
    tail = settled(time, difference)
    amplitude = 0.5 * (tail.max() - tail.min())
    if amplitude < MIN_AMPLITUDE:
        raise OscillatorError(f"no oscillation: differential amplitude {amplitude:.3f} V")
    hertz = mean_frequency(time, difference, level=0.0, start=SETTLE)
    stress = 0.0
    for group in DEVICES:
        waves = [settled(time, nodes[n]) for n in group]
        for i in range(len(waves)):
            for j in range(i + 1, len(waves)):
                stress = max(stress, np.abs(waves[i] - waves[j]).max())
    return hertz, amplitude, stress


def characterise(setup, points, name="oscillator", temperature=None, extra=""):
    """Frequency (Hz), differential peak amplitude (V) and stress (V) of each point."""
    results = [analyse(time, nodes, setup.vdd)
               for time, nodes in simulate(setup, points, name, temperature, extra)]
    return np.array(results).reshape(-1, 3)


def startup_time(time, nodes, fraction=0.9, settle=SETTLE):
    """Time in s from which every half-cycle peak of the tank stays at FRACTION of its settled amplitude.

    The settled amplitude is taken from SETTLE onwards.
    """
    difference = np.asarray(nodes["outp"], dtype=float) - np.asarray(nodes["outn"], dtype=float)
    target = fraction * 0.5 * np.ptp(difference[time >= settle])
    edges = crossings(time, difference, 0.0, "both")
    peaks = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        peaks.append(np.abs(difference[inside]).max() if np.any(inside) else 0.0)
    low = np.nonzero(np.array(peaks) < target)[0]
    if len(peaks) < 2 or (low.size and low[-1] >= len(peaks) - 2):
        raise OscillatorError(f"the tank does not hold {fraction:.0%} of its settled amplitude")
    return float(edges[low[-1] + 1] if low.size else edges[0])


def survey(setup, points, name="survey", temperature=None, extra="", supply=None):
    """Frequency (Hz), amplitude (V), stress (V) and tail current (A) of each point."""
    results = [analyse(time, nodes, setup.vdd) + (tail_current(time, nodes),)
               for time, nodes in simulate(setup, points, name, temperature, extra, supply)]
    return np.array(results).reshape(-1, 4)


# BAND
# The vco bench reads each code at vi's two window edges. Code 15 holds every
# bank capacitor that any other code holds, so the band's bottom is code 15 at
# the low edge and its top code 0 at the high edge, at any temperature.
BOTTOM, TOP = (15, "low"), (0, "high")


def band(edges):
    """Bottom and top frequency (Hz) and least overlap (Hz) of one temperature's window edges.

    EDGES maps (code, "low" or "high") to the frequency at vi's low or high
    window edge, and must hold BOTTOM and TOP. The frequency falls as the code
    rises, so code k + 1's high edge must reach code k's low edge. The overlap
    is the least of high[k + 1] - low[k] over the neighbouring codes whose two
    edges are there, and None without such a pair.
    """
    sides = {side for _, side in edges}
    if not sides <= {"low", "high"}:
        raise ValueError(f"window edges are low or high, not {', '.join(sorted(sides - {'low', 'high'}))}")
    for code, side in (BOTTOM, TOP):
        if (code, side) not in edges:
            raise OscillatorError(f"the band needs code {code} at vi's {side} window edge")
    values = np.array(list(edges.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise OscillatorError("a window edge's frequency is not a number")
    low = {code: hertz for (code, side), hertz in edges.items() if side == "low"}
    high = {code: hertz for (code, side), hertz in edges.items() if side == "high"}
    falling = sorted(code for code in low.keys() & high.keys() if high[code] <= low[code])
    if falling:
        raise OscillatorError(f"frequency does not rise with vi on code {', '.join(map(str, falling))}")
    overlaps = [high[code + 1] - low[code] for code in sorted(low) if code + 1 in high]
    return float(min(low.values())), float(max(high.values())), (float(min(overlaps)) if overlaps else None)


def worst_band(bands):
    """The band every temperature of BANDS gives: the highest bottom, the lowest top and the least overlap.

    BANDS maps each temperature to band()'s (bottom, top, overlap). A
    temperature whose overlap is None adds none, and at least one must have one.
    """
    if not bands:
        raise ValueError("no temperature to judge the band at")
    overlaps = [overlap for _, _, overlap in bands.values() if overlap is not None]
    if not overlaps:
        raise OscillatorError("no temperature gives an overlap between neighbouring codes")
    return (max(bottom for bottom, _, _ in bands.values()), min(top for _, top, _ in bands.values()),
            min(overlaps))


TRIM = 0.1


def tail_sensitivity(setup, code, name="sensitivity", temperature=None):
    """Frequency change in Hz for a 10 % rise of the tail current, on CODE with both controls at rest.

    A bench source adds and then takes away a tenth of the bias cell's tail
    reference at ib_tail, and the slope is read between the two runs.
    """
    rest = (code, setup.vi_centre, setup.vp_rest)
    centre = survey(setup, [rest], f"{name}_centre", temperature)[0]
    reference = centre[3] / TAIL_RATIO
    runs = [survey(setup, [rest], f"{name}_{tag}", temperature,
                   f"itrim 0 ib_tail dc {sign * TRIM * reference:.4e}\n")[0]
            for tag, sign in (("up", 1), ("down", -1))]
    slope = (runs[0][0] - runs[1][0]) / (runs[0][3] - runs[1][3])
    return centre, slope * TRIM * centre[3]


KICK_AT = 1.5e-9
STARTUP_STOP = 25e-9
STARTUP_SETTLE = 17e-9


def startup_deck(setup, codes, temperature=None):
    """Tank from rest with its tail and bias already at their operating point.

    A noiseless run never leaves the balanced point, so a 0.4 fC kick on outp
    at KICK_AT stands in for the devices' noise.
    """
    lines = [setup.preamble("Oscillator start-up", temperature),
             circuit(setup, codes[0], setup.vi_centre, setup.vp_rest),
             f"ikick 0 outp pulse(0 20u {KICK_AT:.3e} 10p 10p 10p 1)\n",
             ".option method=trap\n", ".control\n", "set num_threads=1\n"]
    for index, code in enumerate(codes):
        for k, bit in enumerate(bits(code)):
            lines.append(f"alter vinb{k} dc = {0 if bit else setup.vdd}\n")
        lines.append(f"tran {STEP:g} {STARTUP_STOP:g} 0 {STEP:g}\n")
        lines.append(f"wrdata start{index}.dat v(outp) v(outn)\n")
        lines.append("destroy all\n")
    lines += [".endc\n", ".end\n"]
    return "".join(lines)


def startup(setup, codes, name="startup", temperature=None):
    """Time in s from the kick to a settled amplitude, for each bank code."""
    codes = list(codes)
    if not codes:
        raise ValueError("no codes to start")
    anchor = anchored(setup, codes[0], f"{name}_anchor", temperature)
    spice.run(setup, name, anchor(startup_deck(setup, codes, temperature)).replace("wrdata start", f"wrdata {name}_start"))
    times = []
    for index in range(len(codes)):
        time, (outp, outn) = spice.read_wrdata(setup.dir / f"{name}_start{index}.dat", 2)
        nodes = {"outp": outp, "outn": outn}
        if 0.5 * np.ptp(outp[time >= STARTUP_SETTLE] - outn[time >= STARTUP_SETTLE]) < MIN_AMPLITUDE:
            raise OscillatorError(f"{name}: code {codes[index]} does not start")
        times.append(startup_time(time, nodes, settle=STARTUP_SETTLE) - KICK_AT)
    return np.array(times)


def measure(setup, points, name="oscillator", temperature=None):
    """Oscillation frequency in Hz of each (code, vi, vp) point at the setup's corner."""
    return characterise(setup, points, name, temperature)[:, 0]


AC_START, AC_STOP, AC_POINTS = 3.5e9, 4.5e9, 21


def conductance_deck(setup):
    vdd = setup.vdd
    lines = [setup.preamble("Pair conductance against tank loss"), f"vdd vdd 0 {vdd}\n",
             f"vvosc vosc 0 {VOSC}\n", "xbank vosc 0 b0 b1 b2 b3 g0 g1 g2 g3 bank_drv\n"]

    # Tank and tail, with the tail on and off, each on its own bias cell
    # The sources drive the coil's side of the spine, so the tank's loss includes it.
    wires = tank_wiring(setup)
    for tag, enable in (("on", 1), ("off", 0)):
        lines += [f"vp{tag} coilp{tag} 0 dc {VOSC} ac 0.5\n",
                  f"vn{tag} coiln{tag} 0 dc {VOSC} ac 0.5 180\n",
                  spine(f"outp{tag}", f"outn{tag}", tag),
                  f"xtank{tag} vosc 0 outp{tag} outn{tag} vp vi g0 g1 g2 g3 tail{tag} vco_tank\n",
                  f"xtail{tag} vdd 0 ib_tail{tag} tail{tag} en{tag} vco_tail\n",
                  bias(tag), driver(f"en{tag}", enable, vdd),
                  divider_load(f"coilp{tag}", f"coiln{tag}", tag)]
        lines += [f"cwire{net}{tag} {net}{tag} 0 {wires[net]:.4g}\n" for net in TANK_WIRES if net in wires]

    # Coil alone, centre tap at vosc
    lines += [f"vpcoil outpcoil 0 dc {VOSC} ac 0.5\n",
              f"vncoil outncoil 0 dc {VOSC} ac 0.5 180\n",
              "xcoil vdd 0 outpcoil outncoil vosc coil\n",
              driver("en", 1, vdd), controls(setup.vi_centre, setup.vp_rest, vdd)]
    lines += [driver(f"b{k}", 0, vdd) for k in range(4)]
    lines += [".control\n", "set num_threads=1\n"]
    for code in range(16):
        for k, bit in enumerate(bits(code)):
            lines.append(f"alter vinb{k} dc = {0 if bit else vdd}\n")
        lines.append(f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}\n")
        lines.append(f"wrdata code{code}.dat " + " ".join(
            f"real(i(vn{tag})-i(vp{tag}))/2" for tag in ("on", "off", "coil")) + "\n")
        lines.append("destroy all\n")
    lines += [".endc\n", ".end\n"]
    return "".join(lines)


def conductances(setup, name="gm"):
    """The pair's -G and the tank's loss in S, rows by code, columns by frequency."""
    spice.run(setup, name, conductance_deck(setup))
    pair, loss = [], []
    for code in range(16):
        _, (tail_on, tail_off, coil) = spice.read_wrdata(setup.dir / f"code{code}.dat", 3)
        if tail_on.size != AC_POINTS:
            raise spice.SimulationError(f"code {code}: {tail_on.size} frequencies, expected {AC_POINTS}")
        if np.any(coil + tail_off <= 0):
            raise spice.SimulationError(f"code {code}: tank loss is not positive")
        pair.append(tail_off - tail_on)
        loss.append(coil + tail_off)
    return np.array(pair), np.array(loss)


def conductance_ratios(setup, name="gm"):
    """Pair -G over tank loss at each code and frequency."""
    pair, loss = conductances(setup, name)
    return pair / loss


NOISE_FREQUENCIES = (1e4, 1e5, 1e6, 1e7)
TAIL_DRAIN = 0.35     # the tail's drain at the pair's common source, about mid-swing


def tail_on_bias(enable):
    """The bias cell and vco_tail, the first divider's bias in a diode load."""
    return (bias() + f"xtail vdd 0 ib_tail tail {enable} vco_tail\n"
            "xdivload ib_div1 ib_div1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 "
            "ad=1.16 as=1.16 pd=8.58 ps=8.58\n")


def tail_noise_deck(setup, temperature=None):
    """.noise of the tail current: bias cell and vco_tail, the tail's drain on a fixed level."""
    lines = [setup.preamble("Tail current noise", temperature),
             f"vdd vdd 0 {setup.vdd}\n", f"ven en 0 dc {setup.vdd} ac 1\n", tail_on_bias("en"),
             f"vdrain tail 0 {TAIL_DRAIN}\n",
             "* noiseless sense of the tail current, 1 V per A\n",
             "hsense sense 0 vdrain 1\n",
             ".control\n", "set num_threads=1\n",
             f"noise v(sense) ven dec 20 {min(NOISE_FREQUENCIES) / 10:g} {max(NOISE_FREQUENCIES) * 10:g}\n",
             "setplot noise1\n", "wrdata tail_noise.dat onoise_spectrum\n", ".endc\n", ".end\n"]
    return "".join(lines)


def noise_at(path, frequencies):
    """Density at each frequency from a wrdata file of one noise spectrum, log-log interpolated."""
    time, (density,) = spice.read_wrdata(path, 1)
    if np.any(time <= 0) or np.any(density <= 0):
        raise OscillatorError(f"{path}: frequencies and densities must be positive")
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.min() < time[0] or frequencies.max() > time[-1]:
        raise OscillatorError(f"{path}: asked for {frequencies.min():g} to {frequencies.max():g} Hz, "
                              f"the run covers {time[0]:g} to {time[-1]:g} Hz")
    return np.exp(np.interp(np.log(frequencies), np.log(time), np.log(density)))


def tail_noise(setup, name="tail_noise", temperature=None, frequencies=NOISE_FREQUENCIES):
    """Tail current noise in A/sqrt(Hz) at each frequency."""
    spice.run(setup, name, tail_noise_deck(setup, temperature).replace("tail_noise.dat", f"{name}.dat"))
    return noise_at(setup.dir / f"{name}.dat", frequencies)


ENABLE_AT = 0.1e-6
SETTLING_STOP = 3e-6
SETTLING_TOLERANCE = 0.01


def settling_deck(setup, temperature=None):
    """vco_tail enabled at ENABLE_AT with the bias cell running, its drain on a fixed level."""
    lines = [setup.preamble("Tail enable", temperature),
             f"vdd vdd 0 {setup.vdd}\n", f"ven en 0 {setup.vdd}\n", tail_on_bias("vco_en"),
             f"vinvco_en invco_en 0 pwl(0 {setup.vdd} {ENABLE_AT:.3e} {setup.vdd} {ENABLE_AT + 1e-9:.3e} 0)\n",
             "xdrvpvco_en vco_en invco_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1\n"
             "+ ad=0.58 as=0.58 pd=4.58 ps=4.58\n",
             "xdrvnvco_en vco_en invco_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1\n"
             "+ ad=0.29 as=0.29 pd=2.58 ps=2.58\n",
             f"vdrain tail 0 {TAIL_DRAIN}\n",
             ".control\n", "set num_threads=1\n", f"tran 1n {SETTLING_STOP:g} 0 5n\n",
             "wrdata settling.dat -i(vdrain)\n", ".endc\n", ".end\n"]
    return "".join(lines)


def settled_after(time, current, start, tolerance=SETTLING_TOLERANCE):
    """Time in s after START from which CURRENT stays within TOLERANCE of its last value."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    final = current[-1]
    if not np.isfinite(final) or final <= 0:
        raise OscillatorError(f"no tail current at the end of the run ({final:g} A)")
    outside = np.nonzero(np.abs(current - final) > tolerance * final)[0]
    if outside.size == 0 or time[outside[-1]] < start:
        raise OscillatorError("the tail current was settled before it was enabled")
    settle = time[min(outside[-1] + 1, time.size - 1)]
    # A slow tail can look settled over the last few steps alone, so a quarter of the run must hold.
    if time[-1] - settle < 0.25 * (time[-1] - start):
        raise OscillatorError("the tail current does not settle within the run")
    return float(settle - start)


def tail_settling(setup, name="tail_settling", temperature=None):
    """Time in s from vco_tail's enable until its current holds within 1 %."""
    spice.run(setup, name, settling_deck(setup, temperature).replace("settling.dat", f"{name}.dat"))
    time, (current,) = spice.read_wrdata(setup.dir / f"{name}.dat", 1)
    return settled_after(time, current, ENABLE_AT)


def drift_table(setup, code=8, temperatures=(-40, 27, 125), startup_codes=(0, 15)):
    """Tail current, amplitude, frequency, its tail sensitivity and the slowest start-up at each temperature."""
    rows = []
    for temperature in temperatures:
        centre, sensitivity = tail_sensitivity(setup, code, f"drift{temperature:g}", temperature)
        slowest = startup(setup, startup_codes, f"drift{temperature:g}_startup", temperature).max()
        rows.append((temperature, centre[3], centre[1], centre[0], sensitivity, slowest))
    return rows


if __name__ == "__main__":
    run = spice.Setup("drift")
    print("corner temperature_c tail_ma amplitude_v frequency_mhz mhz_per_10pct_tail startup_ns")
    for temperature, tail, amplitude, hertz, sensitivity, slowest in drift_table(run):
        print(f"{run.corner} {temperature:g} {tail * 1e3:.3f} {amplitude:.3f} {hertz / 1e6:.1f} "
              f"{sensitivity / 1e6:.1f} {slowest * 1e9:.2f}", flush=True)
    print(f"tail settles within 1 % {tail_settling(run) * 1e6:.2f} us after its enable")
    print("tail noise nA/sqrt(Hz) at " + ", ".join(f"{f:g}" for f in NOISE_FREQUENCIES) + " Hz: "
          + ", ".join(f"{value * 1e9:.3f}" for value in tail_noise(run)))
