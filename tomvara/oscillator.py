"""Oscillator transients: frequency, amplitude and device stress at one corner."""
import numpy as np

from tomvara import spice
from tomvara.measure import frequency as mean_frequency

STOP = 15e-9
STEP = 4e-12
SETTLE = 7e-9
MIN_AMPLITUDE = 0.2

# Node groups of every thin-oxide device in vco_tank, for the stress figure
NODES = ["outp", "outn", "tail", "vi", "vp"] + [f"b{k}" for k in range(4)] \
    + [f"xtank.a{k}" for k in range(4)] + [f"xtank.c{k}" for k in range(4)] + ["xtank.mid"]
DEVICES = [("outp", "outn", "tail"), ("outn", "outp", "tail"),
           ("outp", "vi"), ("outn", "vi"), ("outp", "vp"), ("outn", "vp")]
for k in range(4):
    DEVICES += [(f"xtank.a{k}", f"b{k}", f"xtank.c{k}"),
                (f"xtank.a{k}", f"b{k}", "xtank.mid"), (f"xtank.c{k}", f"b{k}", "xtank.mid")]


class OscillatorError(spice.SimulationError):
    pass


def bits(code):
    return [(code >> k) & 1 for k in range(4)]


def divider_load(setup, plus="outp", minus="outn", tag=""):
    """The first CML divider on the tank, or its input gates until that cell exists."""
    if ".subckt cml_div2" in setup.netlist.read_text().lower():
        return (f"xdiv{tag} vdd 0 {plus} {minus} ip{tag} in{tag} qp{tag} qn{tag} ibdiv{tag} cml_div2\n"
                + mirror(f"div{tag}", f"ibdiv{tag}", 100e-6))
    return (f"xloadp{tag} mid{tag} {plus} mid{tag} 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4\n"
            "+ ad=5.8 as=5.8 pd=42.32 ps=42.32\n"
            f"xloadn{tag} mid{tag} {minus} mid{tag} 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4\n"
            "+ ad=5.8 as=5.8 pd=42.32 ps=42.32\n"
            f"xmidhi{tag} vdd mid{tag} 0 sky130_fd_pr__res_xhigh_po w=0.69 l=20\n"
            f"xmidlo{tag} mid{tag} 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=20\n")


def mirror(name, out, current):
    """Bench-side PMOS mirror sourcing CURRENT into OUT from an ideal reference."""
    return (f"iref{name} ref{name} 0 {current:g}\n"
            f"xdiode{name} ref{name} ref{name} vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2\n"
            "+ ad=2.9 as=2.9 pd=21.16 ps=21.16\n"
            f"xout{name} {out} ref{name} vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2\n"
            "+ ad=2.9 as=2.9 pd=21.16 ps=21.16\n")


def driver(name, level, vdd):
    """A bench-side inverter drives each digital input to LEVEL (0 or 1)."""
    return (f"vin{name} in{name} 0 {0 if level else vdd}\n"
            f"xdrvp{name} {name} in{name} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1\n"
            "+ ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
            f"xdrvn{name} {name} in{name} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1\n"
            "+ ad=0.29 as=0.29 pd=2.58 ps=2.58\n")


def controls(vi, vp):
    """vi and vp behind the loop filter's own impedances (Cint, and R with Cp)."""
    return (f"vvi vidrive 0 {vi:.4f}\n"
            "xri vidrive vi 0 sky130_fd_pr__res_xhigh_po w=5.73 l=1\n"
            "xcint vi 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30\n"
            f"vvp vpdrive 0 {vp:.4f}\n"
            "xrp vpdrive vp 0 sky130_fd_pr__res_xhigh_po w=5.73 l=1\n"
            "xcp vp 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12\n")


def circuit(setup, code, vi, vp):
    text = [f"vdd vdd 0 {setup.vdd}\n",
            "xcoil vdd 0 outp outn vdd coil\n",
            "xtank vdd 0 outp outn vp vi b0 b1 b2 b3 tail vco_tank\n",
            "xtail vdd 0 ib tail en vco_tail\n",
            "* wire estimate of the top level\n",
            "cwirep outp 0 8f\n", "cwiren outn 0 8f\n",
            mirror("tail", "ib", 100e-6), divider_load(setup), controls(vi, vp),
            driver("en", 1, setup.vdd)]
    text += [driver(f"b{k}", bit, setup.vdd) for k, bit in enumerate(bits(code))]
    return "".join(text)


def deck(setup, points, temperature=None):
    """One deck for every point: the first point's circuit, altered for the rest.

    TEMPERATURE (C) moves the junction temperature away from the corner's.
    """
    code, vi, vp = points[0]
    lines = [setup.preamble("Oscillator tuning points", temperature), circuit(setup, code, vi, vp),
             f".ic v(outp)={setup.vdd + 0.05} v(outn)={setup.vdd - 0.05}\n",
             ".option method=trap\n", ".control\n", "set num_threads=1\n"]
    for index, (code, vi, vp) in enumerate(points):
        lines.append(f"alter vvi dc = {vi:.4f}\nalter vvp dc = {vp:.4f}\n")
        for k, bit in enumerate(bits(code)):
            lines.append(f"alter vinb{k} dc = {0 if bit else setup.vdd}\n")
        lines.append(f"tran {STEP:g} {STOP:g} 0 {STEP:g}\n")
        lines.append(f"wrdata point{index}.dat " + " ".join(f"v({n})" for n in NODES) + "\n")
        lines.append("destroy all\n")
    lines += [".endc\n", ".end\n"]
    return "".join(lines)


def simulate(setup, points, name="oscillator", temperature=None):
    """Run POINTS (code, vi, vp) and return a list of (time, {node: voltage})."""
    points = list(points)
    if not points:
        raise ValueError("no points to simulate")
    spice.run(setup, name, deck(setup, points, temperature).replace("wrdata point", f"wrdata {name}_point"))
    waves = []
    for index in range(len(points)):
        time, values = spice.read_wrdata(setup.dir / f"{name}_point{index}.dat", len(NODES))
        waves.append((time, dict(zip(NODES, values))))
    return waves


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


def characterise(setup, points, name="oscillator", temperature=None):
    """Frequency (Hz), differential peak amplitude (V) and stress (V) of each point."""
    results = [analyse(time, nodes, setup.vdd)
               for time, nodes in simulate(setup, points, name, temperature)]
    return np.array(results).reshape(-1, 3)


def measure(setup, points, name="oscillator", temperature=None):
    """Oscillation frequency in Hz of each (code, vi, vp) point at the setup's corner."""
    return characterise(setup, points, name, temperature)[:, 0]


AC_START, AC_STOP, AC_POINTS = 3.5e9, 4.5e9, 21


def conductance_deck(setup):
    vdd = setup.vdd
    half = vdd / 2
    lines = [setup.preamble("Pair conductance against tank loss"), f"vdd vdd 0 {vdd}\n"]

    # Tank and tail, with the tail on and off
    for tag, enable in (("on", 1), ("off", 0)):
        lines += [f"vp{tag} outp{tag} 0 dc {vdd} ac 0.5\n",
                  f"vn{tag} outn{tag} 0 dc {vdd} ac 0.5 180\n",
                  f"xtank{tag} vdd 0 outp{tag} outn{tag} vp vi b0 b1 b2 b3 tail{tag} vco_tank\n",
                  f"xtail{tag} vdd 0 ib{tag} tail{tag} en{tag} vco_tail\n",
                  mirror(tag, f"ib{tag}", 100e-6),
                  driver(f"en{tag}", enable, vdd),
                  divider_load(setup, f"outp{tag}", f"outn{tag}", tag)]

    # Coil alone, centre tap at vdd
    lines += [f"vpcoil outpcoil 0 dc {vdd} ac 0.5\n",
              f"vncoil outncoil 0 dc {vdd} ac 0.5 180\n",
              "xcoil vdd 0 outpcoil outncoil vdd coil\n",
              controls(half, half)]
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
