"""Ten reference cycles of the whole transistor loop, started in lock (signoff bench `cycles`)."""
import json
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tomvara import measure, operating, spice  # noqa: E402

REFERENCE = operating.REFERENCE
RATIO = operating.RATIO
PERIOD = 1 / REFERENCE
WARM_UP = 5 * PERIOD      # oscillator start-up and divider flush
ENABLE = WARM_UP - 1.5 * PERIOD   # pumps on, after the reference's first edge
LEAD = 100e-12            # ref leads fb by this much at its first edge
CYCLES = 10
TRIM = 16                 # forwarded-clock trim at mid-code


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def deck(setup, fit, vi, stop, data, reference_edge=None):
    vdd = setup.vdd
    bank = bits(fit["code"], 4)
    trim = bits(TRIM, 5)
    if reference_edge is None:
        reference = "vref refsrc 0 0"
        enable = "vcpen cp_en 0 0"
    else:
        reference = (f"vref refsrc 0 pulse(0 {vdd} {reference_edge - 75e-12:.6e} 150p 150p "
                     f"{PERIOD / 2 - 150e-12:.6e} {PERIOD:.6e})")
        # The pumps come on a cycle and a half before the counted window, so the
        # charge their enable injects on vi has settled before the first counted cycle.
        enable = (f"vcpen cp_en 0 pwl(0 0 {ENABLE:.6e} 0 {ENABLE + 100e-12:.6e} {vdd})")
    controls = "\n".join(
        [f"vb{index} b{index} 0 {vdd * level}" for index, level in enumerate(bank)]
        + [f"vt{index} t{index} 0 {vdd * level}" for index, level in enumerate(trim)])
    return f"""Tomvara whole transistor loop, ten reference cycles
.include {setup.header}
.include {setup.netlist}
.include {spice.TOP}
.option method=trap reltol=1e-4 klu
vsup vdd 0 {vdd}
vgnd vss 0 0

* REFERENCE
{reference}
rref refsrc ref 50

* CONTROL
ven en 0 {vdd}
vvco vco_en 0 {vdd}
{enable}
vpreset preset 0 0
vchop chop 0 0
{controls}

xtop vdd vss ref en vco_en cp_en preset chop b0 b1 b2 b3 t0 t1 t2 t3 t4
+ fclk ref_half fb_half vi_hi vi_lo duty_hi tomvara
cload fclk vss 200f

* A small imbalance starts the oscillator in a noiseless run, and the CML
* latches are set off their metastable point for the same reason.
.ic v(xtop.vi)={vi:.6f} v(xtop.outp)={vdd + 0.05:.4f} v(xtop.outn)={vdd - 0.05:.4f}
.ic v(xtop.d1p)={vdd - 0.1:.3f} v(xtop.d1n)={vdd - 0.6:.3f} v(xtop.d1qp)={vdd - 0.1:.3f} v(xtop.d1qn)={vdd - 0.6:.3f}
.ic v(xtop.d2p)={vdd - 0.1:.3f} v(xtop.d2n)={vdd - 0.6:.3f} v(xtop.d2qp)={vdd - 0.1:.3f} v(xtop.d2qn)={vdd - 0.6:.3f}

.control
set num_threads=1
save v(xtop.outp) v(xtop.outn) v(xtop.xpfd.clock_ref) v(xtop.xpfd.clock_fb) v(xtop.vi) v(xtop.vp) i(vsup) v(xtop.fb)
tran 2p {stop:.6e} 0 5p
wrdata {data} v(xtop.outp) v(xtop.outn) v(xtop.xpfd.clock_ref) v(xtop.xpfd.clock_fb) v(xtop.vi) v(xtop.vp) i(vsup) v(xtop.fb)
.endc
.end
"""


def main():
    setup = spice.Setup("cycles")
    fit = operating.tuning_fit(setup)
    vi = operating.vi_for(fit, setup, fit["target_hz"])
    (setup.dir / "fit.json").write_text(json.dumps(fit, indent=1))

    # warm-up alone, to find where fb's edges fall
    spice.run(setup, "warm", spice.seeded(setup, "warm", deck(setup, fit, vi, WARM_UP, "warm.dat")))
    time, (outp, outn, _, _, _, _, _, fb) = spice.read_wrdata(setup.dir / "warm.dat", 8)
    running = measure.frequency(time, outp - outn, level=0.0, start=WARM_UP / 2)
    fb_edges = measure.crossings(time, fb, setup.vdd / 2, "rise")
    settled = fb_edges[fb_edges > WARM_UP / 2]
    if settled.size < 3:
        raise spice.SimulationError(f"only {settled.size} fb edges after start-up")

    # The whole deck runs a few MHz away from the fit, so vi is moved by the
    # measured error and fb's edges are scaled to the corrected frequency.
    vi -= (running - fit["target_hz"]) / fit["ki_hz_per_v"]
    settled = settled * running / fit["target_hz"]
    first = settled[-1]
    while first > WARM_UP - 2 * PERIOD:
        first -= PERIOD
    reference_edge = first - LEAD

    stop = WARM_UP + (CYCLES + 1.5) * PERIOD
    spice.run(setup, "cycles", spice.seeded(setup, "cycles", deck(setup, fit, vi, stop, "cycles.dat", reference_edge)))
    # Phase is read at the PFD's buffered clocks, where it is compared.
    time, (outp, outn, ref, fb, vi_wave, _, supply, _) = spice.read_wrdata(setup.dir / "cycles.dat", 8)

    ref_edges = measure.crossings(time, ref, setup.vdd / 2, "rise")
    fb_edges = measure.crossings(time, fb, setup.vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > WARM_UP][:CYCLES + 1]
    if ref_edges.size < CYCLES + 1:
        raise spice.SimulationError(f"only {ref_edges.size} reference edges after the warm-up")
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
    # tank cycles, which holds eight periods of the ripple.
    width = 4 / running
    sign_errors = 0
    for index in range(CYCLES):
        start, stop_cycle = ref_edges[index] - PERIOD / 4, ref_edges[index + 1] - PERIOD / 4
        before = measure.charge(time, vi_wave, start - width / 2, start + width / 2) / width
        after = measure.charge(time, vi_wave, stop_cycle - width / 2, stop_cycle + width / 2) / width
        if np.sign(after - before) != np.sign(errors[index]):
            sign_errors += 1

    # ngspice gives vsup's branch current flowing into its positive node
    power = measure.mean_power(time, setup.vdd, -supply, ref_edges[0], ref_edges[-1])
    np.savetxt(setup.dir / "cycles.csv", np.column_stack([ref_edges[:CYCLES], errors[:CYCLES]]),
               delimiter=",", header="ref_edge_s,phase_error_s", comments="")

    spice.figure("count_error", count_error)
    spice.figure("sign_errors", sign_errors)
    spice.figure("power_mw", power * 1e3)
    spice.figure("first_error_ps", errors[0] * 1e12)
    spice.figure("warm_error_mhz", (running - fit["target_hz"]) / 1e6)
    setup.done()


if __name__ == "__main__":
    main()
