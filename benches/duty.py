#!/usr/bin/env python3
import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tomvara import duty, measure, spice  # noqa: E402
from tomvara.measure import MeasureError  # noqa: E402

SOURCE_HZ = 4e9
# At ss, 1.71 V, -40 C the second divider's bias still moved 1.5 mV/ns at 12 ns,
# enough to fail the restart check by 0.005 %, so the first run is 16 ns.
WARM_RUN = 16e-9           # the middle code's run from the simulator start, s
CLOCK_RUN = 3.5e-9         # each other code's run from the warm state, s
WINDOW = 2.5e-9            # the clock is read over the run's last five cycles, s
DECISION_RUN = 3e-9
SETTLED_PCT = 0.02         # duty change allowed between the window's halves
SAME_SAMPLE_PCT = 0.02     # a restarted run must repeat its clock run's duty
POLARITY_MARGIN_PCT = 1.0  # clock level from 50 % that the comparator's offset can't cross
RAIL = 0.1                 # duty_hi within this fraction of a rail counts as decided

# Detector-side nodes are left to the operating point of each decision run, so
# the chop state and the comparator never inherit another run's state. The trim
# lines are left out of the warm state that every code's clock run starts from;
# "xdrv.u" covers both of the driver's buffered lines of each bit, un and u.
DETECTOR_NODES = ("xdet", "det_")
AVERAGE = "xdet.avg_clk"
REFERENCE = "xdet.avg_ref"
TRIM_NODES = ("p0", "p1", "p2", "p3", "p4", "t0", "t1", "t2", "t3", "t4", "xb0.", "xb1.", "xb2.", "xb3.",
              "xb4.", "xdrv.u")

CIRCUIT = """\
* SUPPLY AND BIAS
vdd vdd 0 {{vdd}}
vss vss 0 0
xbias vdd vss vdd ib_tail ib_div1 ib_div2 ib_c2c1 ib_c2c2 ib_cpp ib_cpi ib_det ib_mon ib_ldo vref bias

* OSCILLATOR OUTPUTS
* The tank's common mode is vdd, each side behind about 100 Ohm of kit poly.
vcm cm 0 {{vdd}}
vsp sp cm sin(0 0.6 {source_hz:g} 0 0 {phase:.6f})
vsn sn cm sin(0 -0.6 {source_hz:g} 0 0 {phase:.6f})
xrsp sp inp vss sky130_fd_pr__res_high_po w=5.73 l=0.5
xrsn sn inn vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* DIVIDERS
* The second divider is the first one's load, as on the top level.
xdiv1 vdd vss inp inn d1p d1n d1qp d1qn ib_div1 cml_div2
xdiv2 vdd vss d1p d1n d2p d2n d2qp d2qn ib_div2 cml_div2
cw_d1qp d1qp vss 20f
cw_d1qn d1qn vss 20f

* CONVERTER, DRIVER AND PAD
xc2c2 vdd vss d1qp d1qn c2g ib_c2c2 cml2cmos
cw_c2g c2g vss 15f
xdrv vdd vss c2g fclk t0 t1 t2 t3 t4 clk_drv
cw_fclk fclk vss 40f
xpad fclk vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* DETECTOR AND SYNCHRONISER INPUT
xdet vdd vss fclk det_chop ib_det det_out duty_det
xdet_syncp det_sync det_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdet_syncn det_sync det_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LOGIC OUTPUTS
vt0 p0 0 {levels[0]:g}
vt1 p1 0 {levels[1]:g}
vt2 p2 0 {levels[2]:g}
vt3 p3 0 {levels[3]:g}
vt4 p4 0 {levels[4]:g}
vdet_chop det_level 0 {chop_level:g}
xb0 vdd vss p0 t0 logic_buffer
xb1 vdd vss p1 t1 logic_buffer
xb2 vdd vss p2 t2 logic_buffer
xb3 vdd vss p3 t3 logic_buffer
xb4 vdd vss p4 t4 logic_buffer
xdet_buffer vdd vss det_level det_chop logic_buffer

.subckt logic_buffer vdd vss in out
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends logic_buffer
"""

# A simulator start sits both latches of each divider on their metastable
# point, which noise would break on silicon.
START = ".ic v(d1qp)=1.7 v(d1qn)=1.2 v(d1p)=1.7 v(d1n)=1.2 v(d2qp)=1.7 v(d2qn)=1.2 v(d2p)=1.7 v(d2n)=1.2\n"

SAVED = ("fclk", "det_out", "xdet.inp", "xdet.inn", "xdet.avg_clk", "xdet.avg_ref")


class Chain:
    """One sample of the forwarded-clock path at one corner, run code by code.

    Every run is its own ngspice process on the same netlist and header, so
    each draws the sample's mismatch again from the corner's seed. A decision
    run restarts from its clock run and must repeat that run's duty, which
    shows that the sample held.
    """

    def __init__(self, setup):
        self.setup = setup
        self.clocks = {}
        self.decisions = {}
        self.runs = 0
        self.warm = None
        self.starts = []

    # DETECTOR STARTING GUESS
    # Direct Newton fails on the detector's high-gain comparator from a cold
    # guess, and the point then comes from gmin stepping after 100 iterations,
    # up to 20 s a run at fast. Node sets from an earlier run in the same chop
    # state only start Newton there, and a guess that fails still falls back to
    # the stepping. The point agrees within the solver's tolerance: the
    # comparator's first stage can differ by 2 mV, which moves a decision's
    # input reading by up to 0.015 mV and no duty reading. A guess from the
    # other side of the reference fails, so that side is avoided.

    def guess(self, chop, average):
        """.nodeset lines for the detector from the earlier run in CHOP nearest in average level.

        Runs whose average sat on the same side of their reference as AVERAGE
        come first.
        """
        known = [start for start in self.starts if start[0] == chop]
        if not known:
            return ""

        def distance(start):
            reference = start[2][REFERENCE]
            return ((average > reference) != (start[1] > reference), abs(start[1] - average))

        _, _, nodes = min(reversed(known), key=distance)
        return "".join(f".nodeset v({node})={value:.9g}\n" for node, value in nodes.items())

    def keep_start(self, chop, names, data):
        """Keep the detector's point at the start of a run as a later run's guess."""
        nodes = duty.node_voltages(names, data, data[0, 0])
        detector = {node: value for node, value in nodes.items()
                    if node.startswith(DETECTOR_NODES) and node != AVERAGE}
        if REFERENCE not in detector:
            raise spice.SimulationError("the run holds no detector reference to start a later run from")
        self.starts.append((chop, nodes[AVERAGE], detector))

    def deck(self, title, code, chop, phase, initial, control):
        levels = [self.setup.vdd * ((code >> bit) & 1) for bit in range(duty.BITS)]
        circuit = CIRCUIT.format(source_hz=SOURCE_HZ, phase=phase, levels=levels,
                                 chop_level=self.setup.vdd * chop)
        return (self.setup.preamble(title) + "\n" + circuit + "\n" + initial
                + ".option method=trap\n\n.control\nset num_threads=1\n" + control + ".endc\n.end\n")

    def clock(self, code):
        """Duty, mean level and restart state of CODE.

        The middle code runs first, from the simulator start, long enough for
        the second divider's input bias to settle (about 2 ns a time constant
        at slow). Every other code starts from its last state with its own trim.
        """
        if code in self.clocks:
            return self.clocks[code]
        name = f"clock_{code:02d}"
        raw = f"{name}.raw"
        average = float(f"{self.expected_mean(code):.6g}")
        initial = f".ic v({AVERAGE})={average:.6g}\n" + self.guess(0, average)
        if self.warm is None:
            if code != duty.MIDDLE:
                raise ValueError(f"the first clock run must be the middle code, not {code}")
            stop = WARM_RUN
            initial = START + initial
        else:
            stop = CLOCK_RUN
            initial = "".join(f".ic v({node})={value:.9g}\n" for node, value in self.warm.items()) + initial
        control = f"tran 5p {stop:g}\nwrite {raw}\n"
        spice.run(self.setup, name, self.deck(f"Forwarded clock at trim code {code}", code, 0, 0.0,
                                              initial, control))
        self.runs += 1
        names, data = duty.read_raw(self.setup.dir / raw)
        time = data[:, 0]
        (self.setup.dir / raw).unlink()
        self.keep_start(0, names, data)
        fclk = data[:, names.index("v(fclk)")]
        duty_pct, level_pct = duty.clock(time, fclk, self.setup.vdd, stop - WINDOW,
                                         halves_within=SETTLED_PCT)
        mean = level_pct / 100 * self.setup.vdd
        at = duty.restart_time(time, fclk, mean, self.setup.vdd)
        nodes = duty.node_voltages(names, data, at, leave_out=DETECTOR_NODES)
        if "d1qp" not in nodes or "fclk" not in nodes:
            raise spice.SimulationError(f"{name}: the restart state misses the clock nodes")
        if self.warm is None:
            self.warm = duty.node_voltages(names, data, stop, leave_out=DETECTOR_NODES + TRIM_NODES)
        entry = {"duty_pct": duty_pct, "level_pct": level_pct, "mean_v": mean, "at": at, "nodes": nodes}
        self.clocks[code] = entry
        return entry

    def expected_mean(self, code):
        """The clock's mean level at CODE from the codes run so far.

        The detector's average loads the clock through its resistor, so the
        clock run starts it near its settled level to read the duty that the
        decision run will see.
        """
        known = sorted(self.clocks)
        if not known:
            return self.setup.vdd / 2
        if len(known) == 1:
            return self.clocks[known[0]]["mean_v"]
        nearest = sorted(known, key=lambda other: abs(other - code))[:2]
        low, high = sorted(nearest)
        slope = (self.clocks[high]["mean_v"] - self.clocks[low]["mean_v"]) / (high - low)
        return self.clocks[low]["mean_v"] + slope * (code - low)

    def decide(self, code, chop):
        """duty_hi for CODE and CHOP, with the detector's averages settled on the clock."""
        key = (code, chop)
        if key in self.decisions:
            return self.decisions[key]
        start = self.clock(code)
        name = f"decide_{code:02d}_{chop}"
        phase = 360.0 * ((start["at"] * SOURCE_HZ) % 1.0)
        initial = "".join(f".ic v({node})={value:.9g}\n" for node, value in start["nodes"].items())
        initial += f".ic v({AVERAGE})={start['mean_v']:.9g}\n" + self.guess(chop, start["mean_v"])
        saved = " ".join(f"v({node})" for node in SAVED)
        detector = [*self.starts[0][2], AVERAGE]
        extra = "".join(f" v({node})" for node in detector if node not in SAVED)
        control = (f"save {saved}{extra}\ntran 5p {DECISION_RUN:g}\nwrdata {name}.txt {saved}\n"
                   f"write {name}_start.raw {' '.join(f'v({node})' for node in detector)}\n")
        spice.run(self.setup, name, self.deck(f"Duty decision at trim code {code}, chop {chop}",
                                              code, chop, phase, initial, control))
        self.runs += 1
        time, (fclk, out, inp, inn, average, reference) = spice.read_wrdata(
            self.setup.dir / f"{name}.txt", len(SAVED))
        names, data = duty.read_raw(self.setup.dir / f"{name}_start.raw")
        (self.setup.dir / f"{name}_start.raw").unlink()
        self.keep_start(chop, names, data)
        duty_pct, level_pct = duty.clock(time, fclk, self.setup.vdd, 0.0)
        if abs(duty_pct - start["duty_pct"]) > SAME_SAMPLE_PCT:
            raise spice.SimulationError(f"{name}: duty {duty_pct:.4f} % after the restart, "
                                        f"{start['duty_pct']:.4f} % in its clock run")

        # settled input: comparator inputs over the last whole cycles
        rising = measure.crossings(time, fclk, self.setup.vdd / 2, "rise")
        first, last = rising[-5], rising[-1]
        difference = measure._integral(time, inp - inn, first, last) / (last - first)
        drift = measure._integral(time, average, first, last) / (last - first) - start["mean_v"]
        final = out[-1]
        decided = final < RAIL * self.setup.vdd or final > (1 - RAIL) * self.setup.vdd
        entry = {"code": code, "chop": chop, "duty_hi": bool(final > self.setup.vdd / 2),
                 "decided": bool(decided), "out_v": float(final), "input_mv": difference * 1e3,
                 "drift_mv": drift * 1e3, "duty_pct": duty_pct, "level_pct": level_pct}
        self.decisions[key] = entry
        return entry


def main():
    setup = spice.Setup("duty")
    chain = Chain(setup)

    untrimmed = chain.clock(duty.MIDDLE)
    low, high, final, trials = duty.search(lambda code, chop: chain.decide(code, chop)["duty_hi"])
    trimmed = chain.clock(final)

    # POLARITY
    # Every decision whose clock level lies a margin clear of 50 % must read that
    # side, in either chop state; nearer than that the comparator's own offset
    # may decide, which the two chop states cancel.
    for code in (0, 31):
        for chop in (0, 1):
            chain.decide(code, chop)
    errors = 0
    checks = {0: 0, 1: 0}
    for entry in chain.decisions.values():
        distance = entry["level_pct"] - 50
        if abs(distance) < POLARITY_MARGIN_PCT:
            continue
        checks[entry["chop"]] += 1
        if not entry["decided"] or entry["duty_hi"] != (distance > 0):
            errors += 1
    if min(checks.values()) == 0:
        raise spice.SimulationError(f"no decision lies {POLARITY_MARGIN_PCT} % clear of 50 % in one chop "
                                    f"state, so the polarity can't be read")
    polarity = [chain.decisions[(code, chop)] for code in (0, 31) for chop in (0, 1)]

    record = {"corner": setup.corner, "seed": setup.seed, "code_low": low, "code_high": high,
              "code": final, "untrimmed_pct": untrimmed["duty_pct"], "trimmed_pct": trimmed["duty_pct"],
              "clocks": {code: {key: value for key, value in entry.items() if key != "nodes"}
                         for code, entry in sorted(chain.clocks.items())},
              "decisions": [chain.decisions[(code, chop)] for chop, code, _ in trials],
              "polarity": polarity, "runs": chain.runs}
    (setup.dir / "duty.json").write_text(json.dumps(record, indent=1))

    for step, (chop, code, _) in enumerate(trials):
        entry = chain.decisions[(code, chop)]
        print(f"step {step} chop {chop} code {code:2d}: duty {entry['duty_pct']:.3f} %, level "
              f"{entry['level_pct']:.3f} %, input {entry['input_mv']:+.3f} mV, drift "
              f"{entry['drift_mv']:+.3f} mV, duty_hi {int(entry['duty_hi'])}"
              f"{'' if entry['decided'] else ' (undecided, ' + format(entry['out_v'], '.2f') + ' V)'}",
              file=sys.stderr)
    for step, (chop, code, _) in enumerate(trials):
        spice.figure(f"input_step{step}_mv", chain.decisions[(code, chop)]["input_mv"])
    spice.figure("untrimmed_pct", untrimmed["duty_pct"])
    spice.figure("trimmed_pct", trimmed["duty_pct"])
    spice.figure("code_chop_low", low)
    spice.figure("code_chop_high", high)
    spice.figure("code", final)
    spice.figure("polarity_errors", errors)
    spice.figure("polarity_checks", checks[0] + checks[1])
    spice.figure("runs", chain.runs)
    setup.done()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, OSError, ValueError) as error:
        sys.exit(f"duty: {error}")
