"""Feedback divider chain on transistors: division ratio, latency and power."""
import numpy as np

from tomvara import spice
from tomvara.measure import crossings

RATIO = 32

# The coupled clock gates of the CML dividers take about 4 ns to find their
# level once the input starts, and the latency drifts by 15 ps until they do.
SETTLE_CYCLES = 64
MEASURED_PERIODS = 2

# Bench-side bias currents into each block's ib, and the supply each is drawn from.
# The forwarded-clock converter loads the first divider but is left out of the power.
BIAS = {"div1": (100e-6, "vchain"), "div2": (75e-6, "vchain"), "fwd": (50e-6, "vdd"), "fb": (50e-6, "vchain")}

# Saved nodes, in the order of the latency trace from the input to fb
NODES = ["inp", "inn", "ip1", "in1", "qp2", "qn2", "clk", "xdiv8.qa", "xdiv8.qb", "fb"]


class DividerError(spice.SimulationError):
    pass


def mirror(name, out, current, supply):
    return (f"iref{name} ref{name} 0 {current:g}\n"
            f"xdiode{name} ref{name} ref{name} vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5\n"
            "+ ad=5.8 as=5.8 pd=40.58 ps=40.58\n"
            f"xout{name} {out} ref{name} {supply} {supply} sky130_fd_pr__pfet_01v8 w=20 l=0.5\n"
            "+ ad=5.8 as=5.8 pd=40.58 ps=40.58\n")


def deck(setup, frequency, amplitude, stop):
    step = 1 / (50 * frequency)
    vectors = " ".join(f"v({node})" for node in NODES) + " i(vchain)"
    return setup.preamble("Divider chain from the oscillator outputs to fb") + f"""
vdd vdd 0 {{supply}}
vchain vchain 0 {{supply}}
vcm cm 0 {setup.vosc}

* OSCILLATOR OUTPUTS
vsp sp cm sin(0 {amplitude:g} {frequency:g})
vsn sn cm sin(0 {-amplitude:g} {frequency:g})
xrsp sp inp 0 sky130_fd_pr__res_high_po w=5.73 l=0.5
xrsn sn inn 0 sky130_fd_pr__res_high_po w=5.73 l=0.5

* BIAS
{"".join(mirror(name, f"ib{name}", *bias) for name, bias in BIAS.items())}
* CHAIN
xdiv1 vchain 0 inp inn ip1 in1 qp1 qn1 ibdiv1 cml_div2
xdiv2 vchain 0 ip1 in1 ip2 in2 qp2 qn2 ibdiv2 cml_div2
xfwd vdd 0 qp1 qn1 fwd ibfwd cml2cmos
xfb vchain 0 qp2 qn2 clk ibfb cml2cmos
xdiv8 vchain 0 clk fb tspc_div8

* LOADS
xdrvp drv fwd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvn drv fwd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhalf vdd 0 fb fbhalf tspc_half
xpfdp pfd fb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpfdn pfd fb 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Latches start off their metastable point, as noise would start them.
.ic v(qp1)=1.7 v(qn1)=1.2 v(ip1)=1.7 v(in1)=1.2 v(qp2)=1.7 v(qn2)=1.2 v(ip2)=1.7 v(in2)=1.2
.option method=trap
.control
set num_threads=1
save {vectors}
tran {step:g} {stop:g}
wrdata chain.dat {vectors}
.endc
.end
"""


def latest(edges, before):
    """The last edge of EDGES at or before each time of BEFORE."""
    index = np.searchsorted(edges, before, side="right") - 1
    if np.any(index < 0):
        raise DividerError("an output edge has no earlier edge to cause it")
    return edges[index]


def chain(setup, frequency=4e9, amplitude=0.6):
    """Run the divider chain on a differential sine at vosc common mode, the tank's.

    Returns ratio (input cycles per fb cycle), delay (s, input rising crossing
    to the fb rising edge it causes) and power (W, the feedback path and its bias
    currents).
    """
    stop = (SETTLE_CYCLES + (MEASURED_PERIODS + 1.5) * RATIO) / frequency
    spice.run(setup, "chain", deck(setup, frequency, amplitude, stop))
    time, columns = spice.read_wrdata(setup.dir / "chain.dat", len(NODES) + 1)
    wave = dict(zip(NODES + ["supply"], columns))
    half = setup.vdd / 2

    fb = crossings(time, wave["fb"], half, "rise")
    if fb.size < MEASURED_PERIODS + 1:
        raise DividerError(f"fb has {fb.size} rising edges in {stop * 1e9:.1f} ns")
    fb = fb[-(MEASURED_PERIODS + 1):]

    # Cycles are counted as fb period over input period, because the fb edge can
    # land within a picosecond of an input crossing and make an edge count flicker.
    source = crossings(time, wave["inp"] - wave["inn"], 0.0, "rise")
    source_period = np.mean(np.diff(source[source > fb[0] - RATIO / frequency]))
    cycles = np.diff(fb) / source_period
    if np.any(np.abs(cycles - RATIO) > 0.1):
        raise DividerError(f"input cycles per fb cycle {cycles.round(2)}, expected {RATIO}")

    # LATENCY TRACE
    # Each stage's output edge is caused by the last edge of the polarity that
    # clocks it. The first divider's master opens on a rising input crossing,
    # the second divider's slave on a falling crossing of the first's ip - in.
    cause = latest(crossings(time, wave["xdiv8.qb"], half, "rise"), fb)
    cause = latest(crossings(time, wave["xdiv8.qa"], half, "rise"), cause)
    cause = latest(crossings(time, wave["clk"], half, "rise"), cause)
    cause = latest(crossings(time, wave["qp2"] - wave["qn2"], 0.0, "rise"), cause)
    cause = latest(crossings(time, wave["ip1"] - wave["in1"], 0.0, "fall"), cause)
    cause = latest(source, cause)
    delays = fb - cause
    if np.ptp(delays) > 0.05 / frequency:
        raise DividerError(f"latency varies from edge to edge: {delays * 1e12} ps")

    window = (time >= fb[0]) & (time <= fb[-1])
    current = -np.trapezoid(wave["supply"][window], time[window]) / (fb[-1] - fb[0])
    return {
        "ratio": int(round(cycles[-1])),
        "delay": float(np.mean(delays)),
        "power": float(current * setup.vdd),
        "frequency": frequency,
        "amplitude": amplitude,
        "corner": setup.corner,
    }
