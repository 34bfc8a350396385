#!/usr/bin/env python3
"""Tank drift at a fixed vi over temperature with vosc flat and with vosc falling, at the corner's process."""
import concurrent.futures
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tomvara import oscillator, spice  # noqa: E402

CODE = 8
SLOPES = (0.0, -1.5)           # mV/K of vosc about its set point at 27 C
ENDS = (-40, 125)


def run(setup, slope, temperature):
    """Frequency, amplitude and tail current with vosc at its sloped level and both controls on it."""
    vosc = setup.vosc + slope * 1e-3 * (temperature - 27)
    vi = vosc - (setup.vosc - setup.vi_centre)
    vp = vosc * setup.vp_rest / setup.vosc
    name = f"slope{slope:g}_{temperature}"
    return oscillator.survey(setup, [(CODE, vi, vp)], name, temperature, supply=vosc)[0]


def main():
    setup = spice.Setup("slope_study")
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(spice.workers()) as pool:
        for slope in SLOPES:
            for temperature in ENDS:
                jobs[slope, temperature] = pool.submit(run, setup, slope, temperature)
    print("| Corner | vosc slope (mV/K) | f at -40 / 125 C (GHz) | Drift (MHz) | Amplitude at -40 / 125 C (V) |")
    print("|---|---|---|---|---|")
    for slope in SLOPES:
        cold, hot = (jobs[slope, t].result() for t in ENDS)
        print(f"| {setup.corner} | {slope:g} | {cold[0] / 1e9:.4f} / {hot[0] / 1e9:.4f} | "
              f"{(hot[0] - cold[0]) / 1e6:.1f} | {cold[1]:.3f} / {hot[1]:.3f} |")
    setup.done()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError) as error:
        sys.exit(f"slope_study: {error}")
