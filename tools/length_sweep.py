"""The phase-noise column is a Leeson-type estimate from simulated amplitude, tank loss and
device noise, not a simulation of phase noise."""
import math
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tomvara import oscillator, spice  # noqa: E402

LENGTHS = (0.15, 0.18, 0.22, 0.25, 0.3, 0.4)
ASPECT = 200 / 0.15  # W/L of the pair as drawn
FINGER = 5.0
INDUCTANCE = 2.0e-9
OFFSET = 1e6
BOLTZMANN = 1.380649e-23
FIXED = re.compile(r"^(xfixed outp outn sky130_fd_pr__cap_mim_m3_1) w=(\S+) l=(\S+)$", re.M)
MIM_DENSITY = 2e-15  # F/um2 at tt
MIM_GROWTH = 0.15  # um added to each side by the model
PAIR = re.compile(r"^(xpair[pn] \S+ \S+ \S+ \S+ sky130_fd_pr__nfet_01v8) .*\n\+ .*$", re.M)


def setup_for(corner):
    os.environ["TOMVARA_CORNER"] = corner
    return spice.Setup("lsweep")


def fixed_capacitance(cells):
    side = float(FIXED.search(cells).group(2)) + MIM_GROWTH
    return MIM_DENSITY * side ** 2


def resize(setup, cells, length, fixed):
    """Write the cells with the pair at LENGTH and the fixed MIM at FIXED farads."""
    if fixed <= 0:
        raise ValueError("the pair alone exceeds the tank's capacitance at code 0")
    side = round(math.sqrt(fixed / MIM_DENSITY) - MIM_GROWTH, 2)
    cells = FIXED.sub(rf"\1 w={side:g} l={side:g}", cells)
    width = round(ASPECT * length / FINGER) * FINGER
    fingers = int(width / FINGER)
    area = 0.29 * width
    perimeter = 2 * (width + 0.29 * fingers)
    line = (rf"\1 w={width:g} l={length:g} nf={fingers}\n"
            f"+ ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    text, count = PAIR.subn(line, cells)
    if count != 2:
        raise SystemExit(f"expected two pair devices in vco_tank, found {count}")
    setup.netlist.write_text(text)
    return width


def pair_noise(setup, width, length, current):
    """gm and drain noise density of one pair device at its DC point."""
    fingers = int(width / FINGER)
    area = 0.29 * width
    perimeter = 2 * (width + 0.29 * fingers)
    deck = f"""Pair device noise
.include {setup.header}
vdd vdd 0 {setup.vdd}
vg gate 0 dc {setup.vdd} ac 1
vsense vdd drain 0
hsense sense 0 vsense 1
itail source 0 {current:g}
cground source 0 1

xm drain gate source 0 sky130_fd_pr__nfet_01v8 w={width:g} l={length:g} nf={fingers}
+ ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}
.control
set num_threads=1
op
let gm = @m.xm.msky130_fd_pr__nfet_01v8[gm]
echo "pair_gm $&gm"
noise v(sense) vg dec 5 1e3 1e10
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
"""
    log = spice.run(setup, "noise", deck)
    gm = float(re.search(r"^pair_gm (\S+)", log, re.M).group(1))
    frequency, (density,) = spice.read_wrdata(setup.dir / "noise.dat", 1)
    current_noise = density ** 2
    thermal = np.interp(1e9, frequency, current_noise)
    corner = (np.interp(1e4, frequency, current_noise) / thermal - 1) * 1e4
    gamma = thermal / (4 * BOLTZMANN * (setup.temp + 273.15) * gm)
    return gm, gamma, corner


def estimate(f0, loss, amplitude, gamma, corner, current, temp):
    """Rael and Abidi's form of Leeson's equation with the pair's flicker corner."""
    resistance = 1 / loss
    capacitance = 1 / ((2 * math.pi * f0) ** 2 * INDUCTANCE)
    q = resistance * 2 * math.pi * f0 * capacitance
    factor = 1 + 4 * gamma * current * resistance / (math.pi * amplitude)
    kt = BOLTZMANN * (temp + 273.15)
    density = (4 * factor * kt * resistance / amplitude ** 2
               * (f0 / (2 * q * OFFSET)) ** 2 * (1 + corner / OFFSET))
    return 10 * math.log10(density), q


def main():
    typical, slow = setup_for("tt"), setup_for("slow")
    cells = typical.netlist.read_text()
    half = typical.vdd / 2
    target = oscillator.measure(typical, [(0, half + 0.2, half)])[0]
    rows = []
    for length in LENGTHS:
        row = {"length": length, "notes": []}
        try:
            # Trim the fixed MIM so that code 0 keeps the drawn design's top frequency
            fixed = fixed_capacitance(cells)
            row["width"] = width = resize(typical, cells, length, fixed)
            top = oscillator.measure(typical, [(0, half + 0.2, half)])[0]
            fixed -= 1 / (INDUCTANCE * (2 * math.pi) ** 2) * (top ** -2 - target ** -2)
            resize(typical, cells, length, fixed)
            resize(slow, cells, length, fixed)
            row["fixed"] = fixed
            ratio_tt = oscillator.conductance_ratios(typical).min()
            ratio_slow = oscillator.conductance_ratios(slow).min()
            pair, loss = oscillator.conductances(typical)
            points = [(0, half + 0.2, half), (8, half, half), (15, half - 0.2, half)]
            result = oscillator.characterise(typical, points, "tran")
            f0, amplitude = result[1, 0], result[1, 1]
            tank_loss = np.interp(f0, np.linspace(oscillator.AC_START, oscillator.AC_STOP,
                                                  oscillator.AC_POINTS), loss[8])
            gm, gamma, corner = pair_noise(typical, width, length, 1.6e-3)
            noise, q = estimate(f0, tank_loss, amplitude, gamma, corner, 3.2e-3, typical.temp)
            row.update(ratio_tt=ratio_tt, ratio_slow=ratio_slow, fmax=result[0, 0],
                       fmin=result[2, 0], f0=f0, amplitude=amplitude, q=q, gm=gm, gamma=gamma,
                       corner=corner, noise=noise)
            if ratio_slow < 3:
                row["notes"].append("margin under 3 at slow")
            if row["fmax"] < 4.1e9 or row["fmin"] > 3.9e9:
                row["notes"].append("misses 3.9 to 4.1 GHz")
        except (spice.SimulationError, ValueError) as error:
            row["notes"].append(f"failed: {error}")
        rows.append(row)

    print("| L (um) | W (um) | ratio tt | ratio slow | code 0 top (GHz) | code 15 bottom (GHz) "
          "| fixed MIM (fF) | amplitude (V) | Q | gm (mS) | gamma | flicker corner (MHz) "
          "| estimate at 1 MHz (dBc/Hz) | notes |")
    print("|" + "---|" * 14)
    for row in rows:
        if "noise" not in row:
            print(f"| {row['length']:g} | {row.get('width', 0):g} |" + " |" * 11 + f" {'; '.join(row['notes'])} |")
            continue
        print(f"| {row['length']:g} | {row['width']:g} | {row['ratio_tt']:.2f} | {row['ratio_slow']:.2f} "
              f"| {row['fmax'] / 1e9:.3f} | {row['fmin'] / 1e9:.3f} | {row['fixed'] * 1e15:.0f} "
              f"| {row['amplitude']:.2f} "
              f"| {row['q']:.1f} | {row['gm'] * 1e3:.1f} | {row['gamma']:.2f} "
              f"| {row['corner'] / 1e6:.2f} | {row['noise']:.1f} | {'; '.join(row['notes']) or 'ok'} |")


if __name__ == "__main__":
    main()
