"""vi monitor trip points at a junction temperature, fed by the bias cell as in the top level."""
import numpy as np

from tomvara import measure, spice

RAMP_TIME = 20e-6      # each way, RAMP_LOW to RAMP_HIGH
RAMP_LOW, RAMP_HIGH = 0.05, 1.25   # past both trips on vosc with room for the hysteresis
STEP = 5e-9
# the divider's taps, which a false root of the kit's poly model throws far outside the rails
TAPS = ("xmon.tap_high", "xmon.tap_low")
UNUSED_BIAS = ("ib_tail", "ib_div1", "ib_div2", "ib_c2c1", "ib_c2c2", "ib_cpp", "ib_cpi", "ib_det")


class MonitorError(spice.SimulationError):
    pass


def deck(setup, temperature, data):
    vdd = setup.vdd
    loads = "\n".join(f"xload_{net} {net} {net} vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 "
                      "ad=1.16 as=1.16 pd=8.58 ps=8.58" for net in UNUSED_BIAS)
    return setup.preamble("vi monitor trip points on the bias cell", temperature) + f"""
vsupply vdd 0 {vdd}
vground vss 0 0
* the oscillator's supply at the regulator's set point
vvosc vosc 0 {setup.vosc}
xbias vdd vss vdd ib_tail ib_div1 ib_div2 ib_c2c1 ib_c2c2 ib_cpp ib_cpi ib_det ib_mon ib_ldo vref bias
* Each unused output goes into a diode like the input of the block it feeds.
{loads}

* INTEGRAL VOLTAGE RAMP
* {RAMP_LOW} V to {RAMP_HIGH} V and back, slow against the comparators' delay
vramp ramp 0 pwl(0 {RAMP_LOW} {RAMP_TIME:.3e} {RAMP_HIGH} {2 * RAMP_TIME:.3e} {RAMP_LOW})
xrramp ramp vi sky130_fd_pr__res_generic_po w=1 l=1
xcvi vi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* MONITOR AND SYNCHRONISER INPUTS
xmon vdd vss vosc vi ib_mon hi lo vi_mon
xhi_n hi_sync hi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhi_p hi_sync hi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo_n lo_sync lo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlo_p lo_sync lo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.option method=trap
.control
set num_threads=1
tran {STEP:.3g} {2 * RAMP_TIME:.3e} 0 {STEP:.3g}
wrdata {data} v(vi) v(hi) v(lo) {" ".join(f"v({node})" for node in TAPS)}
.endc
.end
"""


def trips(time, vi, high, low, vdd):
    """Trip and release levels (V) of both flags from one up-and-down ramp of vi.

    hi must rise once on the way up and fall once on the way down, and lo the
    reverse. Returns trip_high (hi set, vi rising), release_high, trip_low (lo
    set, vi falling) and release_low.
    """
    time, vi = measure.checked(time, vi)
    half = vdd / 2
    turn = time[np.argmax(vi)]
    found = {}
    for name, wave, edge in (("high_set", high, "rise"), ("high_clear", high, "fall"),
                             ("low_clear", low, "fall"), ("low_set", low, "rise")):
        edges = measure.crossings(time, wave, half, edge)
        if edges.size != 1:
            raise MonitorError(f"{name}: {edges.size} edges of its flag, expected one")
        found[name] = edges[0]
    if not (found["high_set"] < turn < found["high_clear"] and found["low_clear"] < turn < found["low_set"]):
        raise MonitorError("a flag changed on the wrong side of the ramp")
    level = {name: float(np.interp(at, time, vi)) for name, at in found.items()}
    return {"trip_high_v": level["high_set"], "release_high_v": level["high_clear"],
            "trip_low_v": level["low_set"], "release_low_v": level["low_clear"]}


def inside_rails(time, nodes, vdd):
    """Refuse a run in which a node of NODES (name to waveform) leaves -0.3 V to vdd + 1.2 V."""
    low, high = -spice.BELOW_GROUND, vdd + spice.ABOVE_SUPPLY
    for node, wave in nodes.items():
        outside = np.flatnonzero((wave < low) | (wave > high))
        if outside.size:
            at = outside[0]
            raise MonitorError(f"{node} at {wave[at]:.4g} V at {time[at] * 1e6:.4f} us, "
                               f"outside {low:g} to {high:g} V")


def characterise(setup, temperature=None, name="monitor"):
    """The monitor's trip and release levels at the setup's corner and TEMPERATURE (C)."""
    data = f"{name}.dat"
    spice.run(setup, name, deck(setup, temperature, data))
    time, (vi, high, low, *taps) = spice.read_wrdata(setup.dir / data, 3 + len(TAPS))
    inside_rails(time, dict(zip(TAPS, taps)), setup.vdd)
    return trips(time, vi, high, low, setup.vdd)
