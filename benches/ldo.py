#!/usr/bin/env python3
import concurrent.futures
import csv
import re
import sys
import pathlib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tomvara import ldo, oscillator, spice  # noqa: E402

TEMPERATURES = (-40, 125)    # run beside the corner's own
FULL_LOAD = 4e-3             # A, the dropout's load
EXTRA = 1.5e-3               # A beside the oscillator's tail, 4 mA or more with the least tail (2.7 mA)
CODE = 8
SWEEP = "dec 20 100 100meg"
NOISE_SWEEP = "dec 20 100k 10meg"
ZOUT_AT = (1e6, 3e6, 10e6)
NOISE_AT = 1e6
SCALAR = re.compile(r"^(\w+) = (\S+)$", re.M)


def circuit(setup, running=True):
    """The regulator with the oscillator on transistors as its load.

    The coil's centre tap, the tank's bank references and switch drivers and
    the loop filters' references are on vosc, as in the top level. vref and ib
    come from the bias cell.
    """
    wires = oscillator.tank_wiring(setup)
    ports = " ".join(oscillator.BIAS_PORTS)
    text = [f"vdd vdd 0 {setup.vdd}\n",
            "* the regulator's own supply and bias current, sensed\n",
            "vsense_ldo vdd vdd_ldo 0\n",
            "vsense_ib ib_ldo ib_sense 0\n",
            "xldo vdd_ldo 0 en ib_sense vref vosc ldo\n",
            "iprobe 0 vosc dc 0 ac 0\n",
            "iextra vosc 0 dc 0\n",
            "xcoil vdd 0 coilp coiln vosc coil\n",
            oscillator.spine(),
            "xbank vosc 0 b0 b1 b2 b3 g0 g1 g2 g3 bank_drv\n",
            "xtank vosc 0 outp outn vp vi g0 g1 g2 g3 tail vco_tank\n",
            "xtail vdd 0 ib_tail tail vco_en vco_tail\n",
            f"xbias vdd 0 en {ports} bias\n"]
    text += [f"xload{port} {port} {port} 0 0 sky130_fd_pr__nfet_01v8 {size}\n"
             for port, size in oscillator.BIAS_LOADS.items()]
    text += [oscillator.divider_load("coilp", "coiln"), oscillator.controls(setup.vi_centre, setup.vp_rest, setup.vdd),
             oscillator.driver("en", 1, setup.vdd), oscillator.driver("vco_en", 1 if running else 0, setup.vdd)]
    text += [f"cwire{net} {net} 0 {value:.4g}\n" for net, value in wires.items()]
    text += [oscillator.driver(f"b{k}", bit, setup.vdd) for k, bit in enumerate(oscillator.bits(CODE))]
    return "".join(text)


def loop_runs(name, tag):
    """Middlebrook's voltage and current runs at the cell's vloop, written to files."""
    return f"""alter @v.xldo.vloop[acmag] = 1
ac {SWEEP}
wrdata {name}_voltage_{tag}.dat v(vosc) v(xldo.divider)
alter @v.xldo.vloop[acmag] = 0
alter @iprobe[acmag] = 1
ac {SWEEP}
wrdata {name}_current_{tag}.dat i(v.xldo.vloop) v(vosc)
alter @iprobe[acmag] = 0
"""


def operating(name, extra=""):
    return f"""op
{extra}echo "{name}_vosc = $&v(vosc)"
echo "{name}_supply = $&i(vsense_ldo)"
echo "{name}_ib = $&i(vsense_ib)"
"""


def deck(setup, temperature, name):
    """The oscillator running: full load, rejection, loop, impedance and noise.

    The oscillator-off case has a deck of its own (off_deck), because an
    operating point after an alter is not checked by the runner, and with the
    tank's bank divider on vosc the one after vco_en fell put the tank's mid
    node at -7.2 kV at 125 C.
    """
    return (setup.preamble(f"Regulator on the oscillator at {temperature:g} C", temperature)
            + circuit(setup) + f"""
.control
set num_threads=1
* The noise analysis solves its own operating point without gmin stepping.
option itl1=1000

* FULL LOAD
* The tail and the extra load make up the full load for the dropout.
alter @iextra[dc] = {EXTRA}
{operating("full")}alter @iextra[dc] = 0
{operating("on")}
* REJECTION, IMPEDANCE AND NOISE
alter @vdd[acmag] = 1
ac {SWEEP}
wrdata {name}_psrr.dat v(vosc)
alter @vdd[acmag] = 0
{loop_runs(name, "on")}alter @vdd[acmag] = 1
noise v(vosc) vdd {NOISE_SWEEP}
setplot previous
wrdata {name}_noise.dat onoise_spectrum
alter @vdd[acmag] = 0
.endc
.end
""")


def off_deck(setup, temperature, name):
    """The regulator's own current and loop with the oscillator's tail off."""
    return (setup.preamble(f"Regulator with the oscillator off at {temperature:g} C", temperature)
            + circuit(setup, running=False) + f"""
.control
set num_threads=1
{operating("off")}{loop_runs(name, "off")}.endc
.end
""")


def scalars(log):
    values = {name: float(value) for name, value in SCALAR.findall(log)}
    wanted = [f"{run}_{part}" for run in ("full", "on", "off") for part in ("vosc", "supply", "ib")]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise spice.SimulationError(f"the log holds no {', '.join(missing)}")
    return values


def loop_gain(folder, name, tag):
    frequency, (forward, returned) = ldo.read_complex(folder / f"{name}_voltage_{tag}.dat", 2)
    other, (into_return, vosc) = ldo.read_complex(folder / f"{name}_current_{tag}.dat", 2)
    if not np.array_equal(frequency, other):
        raise ldo.LoopError(f"the {tag} runs do not share one sweep")
    loop = ldo.middlebrook(ldo.voltage_ratio(forward, returned), ldo.current_ratio(into_return))
    return frequency, loop, vosc


def noise_density(folder, name):
    path = folder / f"{name}_noise.dat"
    if not path.exists():
        raise spice.SimulationError(f"missing simulation output {path}")
    data = np.loadtxt(path, ndmin=2)
    return ldo.log_interpolate(data[:, 0], data[:, 1], NOISE_AT)


def run(setup, temperature):
    folder, name = setup.dir, f"ldo_{temperature:g}C"
    log = spice.run(setup, name, deck(setup, temperature, name))
    log += spice.run(setup, f"{name}_off", off_deck(setup, temperature, name))
    values = scalars(log)
    frequency, transfer = ldo.read_complex(folder / f"{name}_psrr.dat", 1)
    transfer = transfer[0]
    least, where = ldo.least_rejection(frequency, transfer)
    row = {"temperature": temperature, "psrr_min_db": least, "psrr_min_hz": where,
           "psrr_dc_db": float(ldo.rejection_db(transfer[0]))}
    on_frequency, on_loop, zout = loop_gain(folder, name, "on")
    off_frequency, off_loop, _ = loop_gain(folder, name, "off")
    row["crossover_on_hz"], row["margin_on_deg"] = ldo.margin(on_frequency, on_loop)
    row["crossover_off_hz"], row["margin_off_deg"] = ldo.margin(off_frequency, off_loop)
    for at in ZOUT_AT:
        row[f"zout_{at / 1e6:g}mhz_ohm"] = ldo.magnitude_at(on_frequency, zout, at)
    row["noise_nv"] = noise_density(folder, name) * 1e9
    row["vosc_low_v"] = min(values["on_vosc"], values["off_vosc"])
    row["vosc_high_v"] = max(values["on_vosc"], values["off_vosc"])
    row["dropout_mv"] = (setup.vdd - values["full_vosc"]) * 1e3
    row["quiescent_ua"] = (values["off_supply"] + values["off_ib"]) * 1e6
    row["tail_ma"] = (values["on_supply"] - values["off_supply"]) * 1e3
    return row


def main():
    setup = spice.Setup("ldo")
    temperatures = sorted({setup.temp, *TEMPERATURES})
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(spice.workers(), len(temperatures))) as pool:
        rows = list(pool.map(lambda temperature: run(setup, temperature), temperatures))

    with open(setup.dir / "ldo.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" for key, value in row.items()})
    for row in rows:
        if row["tail_ma"] * 1e-3 + EXTRA < FULL_LOAD:
            raise spice.SimulationError(f"at {row['temperature']:g} C the dropout's load was "
                                        f"{row['tail_ma'] + EXTRA * 1e3:.2f} mA, under {FULL_LOAD * 1e3:g} mA")

    worst = {key: [row[key] for row in rows] for key in rows[0]}
    spice.figure("psrr_min_db", min(worst["psrr_min_db"]))
    spice.figure("psrr_dc_db", min(worst["psrr_dc_db"]))
    for at in ZOUT_AT:
        spice.figure(f"zout_{at / 1e6:g}mhz_ohm", max(worst[f"zout_{at / 1e6:g}mhz_ohm"]))
    spice.figure("noise_nv", max(worst["noise_nv"]))
    spice.figure("phase_margin_deg", min(worst["margin_on_deg"] + worst["margin_off_deg"]))
    spice.figure("crossover_on_mhz", min(worst["crossover_on_hz"]) / 1e6)
    spice.figure("crossover_off_mhz", min(worst["crossover_off_hz"]) / 1e6)
    spice.figure("vosc_min_v", min(worst["vosc_low_v"]))
    spice.figure("vosc_max_v", max(worst["vosc_high_v"]))
    spice.figure("dropout_min_mv", min(worst["dropout_mv"]))
    spice.figure("quiescent_ua", max(worst["quiescent_ua"]))
    spice.figure("tail_ma", min(worst["tail_ma"]))
    setup.done()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ldo.LoopError, OSError) as error:
        sys.exit(f"ldo: {error}")
