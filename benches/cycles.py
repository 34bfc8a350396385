"""Ten reference cycles of the whole transistor loop, started in lock (signoff bench `cycles`)."""
import json
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tomvara import measure, operating, spice  # noqa: E402

REFERENCE = operating.REFERENCE
RATIO = operating.RATIO
PERIOD = 1 / REFERENCE
WARM_UP = 5 * PERIOD      # oscillator start-up and divider flush, frequency read over its second half
LEAD = 100e-12            # ref leads fb by this much at its first edge
CYCLES = 10
TRIM = 16                 # forwarded-clock trim at mid-code

# start-up kick, 100 fC differential
KICK_CURRENT = 2e-3
KICK_WIDTH = 50e-12

# vi correction after the warm-up
NOMINAL_CINT = 28e-12     # sizes the first charge alone
CHARGE_WIDTH = 1e-9
EDGE = 10e-12
READ = 2.2e-9             # second charge, from the end of the warm-up
READY = 3.5e-9            # both charges in, from the end of the warm-up
ENABLE_LEAD = 1.5 * PERIOD
COUNT_FROM = WARM_UP + READY + ENABLE_LEAD
PLACE = COUNT_FROM - 3 * PERIOD - 0.5e-9
STOP = COUNT_FROM + (CYCLES + 1.5) * PERIOD

# ngspice echoes six digits, so frequencies are echoed as their error from the target
ECHOED = ("counted_s", "placed_error_hz", "running_error_hz", "vi_step_v", "vi_moved_v", "vi_capacitance_f")
# the vectors every run writes, in the order analyse reads them
VECTORS = ("v(xtop.outp)", "v(xtop.outn)", "v(xtop.xpfd.clock_ref)", "v(xtop.xpfd.clock_fb)", "v(xtop.vi)",
           "v(xtop.vp)", "i(vsup)", "v(xtop.fb)", "v(xtop.vosc)")


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def circuit(setup, fit, vi):
    """The whole deck up to its control section, reference and pumps held off."""
    vdd = setup.vdd
    bank = bits(fit["code"], 4)
    trim = bits(TRIM, 5)
    controls = "\n".join(
        [f"vb{index} b{index} 0 {vdd * level}" for index, level in enumerate(bank)]
        + [f"vt{index} t{index} 0 {vdd * level}" for index, level in enumerate(trim)])
    pulse_width = PERIOD / 2 - 150e-12
    return f"""Tomvara whole transistor loop, ten reference cycles
.include {setup.header}
.include {setup.netlist}
.include {spice.TOP}
.option method=trap reltol=1e-4 klu
vsup vdd 0 {vdd}
vgnd vss 0 0

* REFERENCE
* Held low until the control section places its first edge ahead of fb's.
vref refsrc 0 pulse(0 {vdd} 1 150p 150p {pulse_width:.6e} {PERIOD:.6e})
rref refsrc ref 50

* CONTROL
ven en 0 {vdd}
vvco vco_en 0 {vdd}
vcpen cp_en 0 pulse(0 {vdd} 1 100p 100p 1 2)
vpreset preset 0 0
vchop chop 0 0
{controls}

xtop vdd vss ref en vco_en cp_en preset chop b0 b1 b2 b3 t0 t1 t2 t3 t4
+ fclk ref_half fb_half vi_hi vi_lo duty_hi tomvara
cload fclk vss 200f

* START-UP KICK
* A noiseless run never leaves the balanced point. The tank is kicked by a
* short current pulse, because an .ic on its nodes holds during the operating
* point and drives DC current through the coil.
ikick xtop.outn xtop.outp pulse(0 {KICK_CURRENT:g} 10p 10p 10p {KICK_WIDTH:.3e} 1)

* VI CORRECTION
icharge1 0 xtop.vi pulse(0 0 1 {EDGE:.3e} {EDGE:.3e} {CHARGE_WIDTH:.3e} 2)
icharge2 0 xtop.vi pulse(0 0 1 {EDGE:.3e} {EDGE:.3e} {CHARGE_WIDTH:.3e} 2)

* The CML latches are set off their metastable point, as noise would set them.
.ic v(xtop.vi)={vi:.6f}
.ic v(xtop.d1p)={vdd - 0.1:.3f} v(xtop.d1n)={vdd - 0.6:.3f} v(xtop.d1qp)={vdd - 0.1:.3f} v(xtop.d1qn)={vdd - 0.6:.3f}
.ic v(xtop.d2p)={vdd - 0.1:.3f} v(xtop.d2n)={vdd - 0.6:.3f} v(xtop.d2qp)={vdd - 0.1:.3f} v(xtop.d2qn)={vdd - 0.6:.3f}
"""


def tank_frequency(name, start):
    """Control lines setting NAME to the tank's mean frequency from START to the present time.

    As measure.frequency, rising crossings counted over the span between the first and the last.
    meas takes no difference of two nodes, so the tank's voltage is made a vector
    of its own, again at each pause.
    """
    return f"""let tank = v(xtop.outp) - v(xtop.outn)
meas tran {name}_first when tank=0 rise=1 from={start:.6e}
meas tran {name}_second when tank=0 rise=2 from={start:.6e}
meas tran {name}_last when tank=0 rise=last
let {name}_cycles = floor(({name}_last - {name}_first) / ({name}_second - {name}_first) + 0.5)
let {name} = {name}_cycles / ({name}_last - {name}_first)
"""


def control(setup, fit, data, extra=()):
    """One transient: warm-up, ref placed on fb's edges, vi moved by the warm-up's error, ten cycles.

    The run pauses three times. Before ref's first edge, fb's edges are projected
    past the vi correction at the target frequency and ref is placed LEAD ahead
    of one of them. At the end of the warm-up a first charge moves vi by its
    nominal capacitance. Once that step is read, a second charge finishes the move.
    EXTRA names vectors saved and written after VECTORS.
    """
    vdd = setup.vdd
    target = fit["target_hz"]
    width = 4 / target
    turn = WARM_UP + READ / 2
    vectors = " ".join(VECTORS + tuple(extra))
    return f""".control
set num_threads=1
save {vectors}
stop when time = {PLACE:.6e}
stop when time = {WARM_UP:.6e}
stop when time = {WARM_UP + READ:.6e}
tran 2p {STOP:.6e} 0 5p

* PLACE REF
{tank_frequency("placed_hz", WARM_UP / 2)}meas tran fb_last when v(xtop.fb)={vdd / 2:.4f} rise=last
let fb_turns = ({turn:.6e} - fb_last) * placed_hz / {RATIO}
let edge_count = ceil(fb_turns + ({COUNT_FROM:.6e} - {turn:.6e}) * {REFERENCE:.6e})
let counted_s = {turn:.6e} + (edge_count - fb_turns) / {REFERENCE:.6e} - {LEAD:.3e}
let placed_error_hz = placed_hz - {target:.6e}
let ref_at = counted_s - 3 * {PERIOD:.6e} - 75p
let enable_at = counted_s - {ENABLE_LEAD:.6e}
let finish = counted_s + {CYCLES + 0.5} * {PERIOD:.6e}
alter @vref[pulse] = [ 0 {vdd} $&ref_at 150p 150p {PERIOD / 2 - 150e-12:.6e} {PERIOD:.6e} ]
alter @vcpen[pulse] = [ 0 {vdd} $&enable_at 100p 100p 1 2 ]
stop when time = $&finish
resume

* FIRST CHARGE
{tank_frequency("running_hz", WARM_UP / 2)}meas tran vi_before avg v(xtop.vi) from={WARM_UP - width:.6e} to={WARM_UP:.6e}
let running_error_hz = running_hz - {target:.6e}
let vi_step_v = -running_error_hz / {fit["ki_hz_per_v"]:.6e}
let first_charge = vi_step_v * {NOMINAL_CINT:.3e}
let first_current = first_charge / {CHARGE_WIDTH + EDGE:.6e}
alter @icharge1[pulse] = [ 0 $&first_current {WARM_UP + EDGE:.6e} {EDGE:.3e} {EDGE:.3e} {CHARGE_WIDTH:.3e} 2 ]
resume

* SECOND CHARGE
meas tran vi_after avg v(xtop.vi) from={WARM_UP + READ - width:.6e} to={WARM_UP + READ:.6e}
let vi_moved_v = vi_after - vi_before
* A step too small to read leaves the nominal capacitance, for a second charge near zero.
let vi_capacitance_f = {NOMINAL_CINT:.3e}
if abs(vi_moved_v) > 1e-4
  let vi_capacitance_f = first_charge / vi_moved_v
end
let second_current = (vi_step_v - vi_moved_v) * vi_capacitance_f / {CHARGE_WIDTH + EDGE:.6e}
alter @icharge2[pulse] = [ 0 $&second_current {WARM_UP + READ + EDGE:.6e} {EDGE:.3e} {EDGE:.3e} {CHARGE_WIDTH:.3e} 2 ]
resume

{"".join(f'echo "{name} = $&{name}"{chr(10)}' for name in ECHOED)}wrdata {data} {vectors}
.endc
.end
"""


def deck(setup, fit, vi, data, extra=()):
    return circuit(setup, fit, vi) + "\n" + control(setup, fit, data, extra)


def echoed(log):
    """The control section's placement and correction figures from an ngspice log."""
    values = {}
    for name in ECHOED:
        found = re.findall(rf"^{name} = (\S+)\s*$", log, flags=re.M)
        if len(found) != 1:
            raise spice.SimulationError(f"{name} is echoed {len(found)} times in the log, expected once")
        values[name] = float(found[0])
        if not np.isfinite(values[name]):
            raise spice.SimulationError(f"{name} is not a number in the log")
    return values


def counted_edges(time, ref, vdd, counted):
    """The CYCLES + 1 buffered reference edges from the first counted one."""
    edges = measure.crossings(time, ref, vdd / 2, "rise")
    edges = edges[edges > counted - PERIOD / 2][:CYCLES + 1]
    if edges.size < CYCLES + 1:
        raise spice.SimulationError(f"only {edges.size} reference edges after the warm-up")
    return edges


def warm_frequency(time, outp, outn):
    warm = time <= WARM_UP
    return measure.frequency(time[warm], outp[warm] - outn[warm], level=0.0, start=WARM_UP / 2)


def simulate(setup, fit, vi, name="cycles", extra=()):
    """Run the deck as NAME from vi at VI; its echoed figures, time axis and vectors (VECTORS, then EXTRA)."""
    log = spice.run(setup, name, spice.seeded(setup, name, deck(setup, fit, vi, f"{name}.dat", extra)))
    placed = echoed(log)
    time, waves = spice.read_wrdata(setup.dir / f"{name}.dat", len(VECTORS) + len(extra))
    return placed, time, waves


def analyse(setup, fit, placed, time, waves):
    """The count and sign rows, power and phase errors of one run on FIT's code.

    Returns count_error, sign_errors, power_w, first_error_s, warm_error_hz,
    the counted reference edges, each cycle's phase error and each cycle's
    step of vi less vosc, whose sign the sign row judges.
    """
    # Phase is read at the PFD's buffered clocks, where it is compared.
    outp, outn, ref, fb, vi_wave, _, supply, _, vosc = waves[:len(VECTORS)]

    # The run moved vi by the error ngspice read, which must be this one.
    running = warm_frequency(time, outp, outn)
    error = running - fit["target_hz"]
    if abs(error - placed["running_error_hz"]) > 10e3:
        raise spice.SimulationError(f"the run corrected vi for {placed['running_error_hz'] / 1e6:.4f} MHz, "
                                    f"the warm-up ran {error / 1e6:.4f} MHz off")

    ref_edges = counted_edges(time, ref, setup.vdd, placed["counted_s"])
    fb_edges = measure.crossings(time, fb, setup.vdd / 2, "rise")
    errors = measure.phase_error(ref_edges, fb_edges)

    # count on the tank itself
    tank_edges = measure.crossings(time, outp - outn, 0.0, "rise")
    fb_counted = fb_edges[(fb_edges > ref_edges[0] - PERIOD / 2) & (fb_edges < ref_edges[-1] + PERIOD / 2)]
    counts = measure.centred_counts(tank_edges, fb_counted)
    if counts.size != CYCLES:
        raise spice.SimulationError(f"{counts.size} fb cycles counted on the tank, expected {CYCLES}")
    # Each cycle's miscount adds, so a 31 cannot hide behind a 33.
    count_error = int(np.sum(np.abs(counts - RATIO)))

    # Correction sign from each cycle's charge on the integral capacitor. vi carries
    # the tank's second harmonic through the integral varactor, about a millivolt
    # against a tenth of that for a cycle's charge, so each end is a mean over four
    # tank cycles, which holds eight periods of the ripple. Cint hangs from vosc,
    # whose own movement reaches vi through it, so the charge is read across Cint.
    width = 4 / running
    cint_wave = vi_wave - vosc
    sign_errors = 0
    steps = []
    for index in range(CYCLES):
        start, stop_cycle = ref_edges[index] - PERIOD / 4, ref_edges[index + 1] - PERIOD / 4
        before = measure.charge(time, cint_wave, start - width / 2, start + width / 2) / width
        after = measure.charge(time, cint_wave, stop_cycle - width / 2, stop_cycle + width / 2) / width
        steps.append(float(after - before))
        if np.sign(after - before) != np.sign(errors[index]):
            sign_errors += 1

    # ngspice gives vsup's branch current flowing into its positive node
    power = measure.mean_power(time, setup.vdd, -supply, ref_edges[0], ref_edges[-1])
    return {"count_error": count_error, "sign_errors": sign_errors, "power_w": power,
            "first_error_s": errors[0], "warm_error_hz": error, "ref_edges": ref_edges, "errors": errors,
            "cint_steps_v": steps}


def main():
    setup = spice.Setup("cycles")
    fit = operating.tuning_fit(setup)
    vi = operating.vi_for(fit, setup, fit["target_hz"])
    (setup.dir / "fit.json").write_text(json.dumps(fit, indent=1))

    placed, time, waves = simulate(setup, fit, vi)
    rows = analyse(setup, fit, placed, time, waves)
    ref_edges, errors = rows["ref_edges"], rows["errors"]
    np.savetxt(setup.dir / "cycles.csv", np.column_stack([ref_edges[:CYCLES], errors[:CYCLES]]),
               delimiter=",", header="ref_edge_s,phase_error_s", comments="")
    (setup.dir / "placement.json").write_text(json.dumps(placed, indent=1))

    spice.figure("count_error", rows["count_error"])
    spice.figure("sign_errors", rows["sign_errors"])
    spice.figure("power_mw", rows["power_w"] * 1e3)
    spice.figure("first_error_ps", rows["first_error_s"] * 1e12)
    spice.figure("warm_error_mhz", rows["warm_error_hz"] / 1e6)
    setup.done()


if __name__ == "__main__":
    main()
