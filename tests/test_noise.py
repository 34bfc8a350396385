import pathlib

import numpy as np
import pytest

from tomvara import levels, linear, noise

CASES = pathlib.Path(__file__).parent / "cases"


# ISF

def test_a_unit_sine_isf_has_rms_one_over_root_two():
    phases = np.sort(np.random.default_rng(3).uniform(0, 2 * np.pi, 16))
    coefficients = noise.fourier_fit(phases, np.sin(phases))
    assert noise.isf_rms(coefficients) == pytest.approx(2**-0.5, rel=1e-9)
    assert noise.isf_dc(coefficients) == pytest.approx(0, abs=1e-12)


def test_fourier_fit_returns_the_dc_term_and_the_shape():
    phases = 2 * np.pi * np.arange(14) / 14
    values = 0.3 + np.cos(phases) - 0.2 * np.sin(2 * phases)
    coefficients = noise.fourier_fit(phases, values)
    assert noise.isf_dc(coefficients) == pytest.approx(0.3)
    assert noise.isf_rms(coefficients) == pytest.approx(np.sqrt(0.09 + 0.5 + 0.02))
    assert noise.fourier_value(coefficients, [0.7]) == pytest.approx(
        0.3 + np.cos(0.7) - 0.2 * np.sin(1.4))


def test_too_few_samples_for_the_harmonics_raise():
    with pytest.raises(noise.NoiseError):
        noise.fourier_fit(np.arange(6.0), np.ones(6), harmonics=3)


def synthetic_crossings(kicks, shifts, period=250e-12, stop=40e-9, drift=2e-6, tails=(0.3, 0.1)):
    """Zero crossings of a drifting oscillator whose kicks move them by SHIFTS, partly at once."""
    times = np.arange(0, stop, period / 2)
    times = times + drift * times**2 / stop + 3e-15 * (np.arange(times.size) % 2)
    moved = times.copy()
    for kick, shift in zip(kicks, shifts):
        after = np.clip(times - kick, 0, None)
        late = sum(share * (1 - np.exp(-after / tau)) for share, tau in zip(tails, noise.RECOVERY))
        moved += np.where(times > kick, shift * (1 - sum(tails) + late), 0.0)
    labels = np.where(np.arange(times.size) % 2 == 0, 1.0, -1.0)
    return moved, labels


def test_kick_shifts_recovers_each_kick_under_drift_and_recovery_tails():
    period = 250e-12
    kicks = 3e-9 + np.arange(14) * 8 * period + np.arange(14) / 14 * period
    shifts = 4e-13 * np.cos(2 * np.pi * np.arange(14) / 14) * (-1) ** np.arange(14)
    times, labels = synthetic_crossings(kicks, shifts, period)
    found, residual = noise.kick_shifts(times, labels, kicks)
    assert found == pytest.approx(shifts, abs=2e-16)
    assert residual < 1e-16


def test_kick_phases_follow_the_last_rising_crossing():
    period = 250e-12
    times = np.arange(0, 5e-9, period / 2)
    labels = np.where(np.arange(times.size) % 2 == 0, 1.0, -1.0)
    phases = noise.kick_phases(times, labels, np.array([1e-9 + period / 4, 2e-9 + 0.9 * period]))
    assert phases == pytest.approx([np.pi / 2, 1.8 * np.pi])


def test_kicks_take_the_nodes_in_turn_with_alternating_signs():
    kicks = noise.kick_schedule(4e9, {"outp": 2, "tail": 1})
    assert [node for _, node, _ in kicks] == ["outp", "tail", "outp"]
    assert [np.sign(charge) for _, _, charge in kicks] == [1, -1, 1]
    assert kicks[2][0] - kicks[0][0] == pytest.approx(2 * noise.Windows.kick_spacing / 4e9 + 0.5 / 4e9)


# PHASE NOISE FROM THE ISF

class Flat:
    """A held node's spectrum with chosen generators of flat density."""

    def __init__(self, densities):
        self.generators = densities
        self.groups = {}

    def density(self, name, frequency):
        return self.generators[name] * np.ones_like(np.asarray(frequency, dtype=float))


def held_points(phases, outp, outn=0.0, tail=0.0, name="m.xtank.xpairp.id"):
    return [{"outp": Flat({name: outp}), "outn": Flat({name: outn}), "tail": Flat({name: tail})}
            for _ in phases]


def test_white_noise_on_one_node_gives_the_hajimiri_lee_density():
    phases = 2 * np.pi * np.arange(12) / 12
    gain = 5e11
    isf = {"outp": np.array([0, gain, 0]), "outn": np.zeros(3), "tail": np.zeros(3)}
    offsets = np.array([1e5, 1e6])
    spectra = noise.oscillator_phase_noise(isf, phases, held_points(phases, 1e-11), 4e9, offsets, 0.0)
    expected = 0.5 * gain**2 * 1e-22 / (2 * np.pi * offsets)**2
    assert spectra["pair"] == pytest.approx(expected, rel=1e-9)


def test_a_device_between_two_held_nodes_sees_their_difference():
    phases = 2 * np.pi * np.arange(12) / 12
    isf = {"outp": np.array([0, 1e12, 0]), "outn": np.zeros(3), "tail": np.array([0, 1e12, 0])}
    held = held_points(phases, 1e-11, tail=1e-11)
    spectra = noise.oscillator_phase_noise(isf, phases, held, 4e9, np.array([1e6]), 0.0)
    assert spectra["pair"] == pytest.approx([0.0], abs=1e-30)


def test_flicker_acts_through_the_dc_term_only():
    phases = 2 * np.pi * np.arange(12) / 12
    isf = {"outp": np.array([2e11, 5e11, 0]), "outn": np.zeros(3), "tail": np.zeros(3)}
    held = held_points(phases, 1e-10, name="m.xtank.xpairp.1overf")
    spectra = noise.oscillator_phase_noise(isf, phases, held, 4e9, np.array([1e6]), 0.0)
    assert spectra["pair"] == pytest.approx((2e11 * 1e-10 / (2 * np.pi * 1e6))**2, rel=1e-9)


def test_tail_noise_at_baseband_goes_through_the_frequency_slope():
    phases = 2 * np.pi * np.arange(12) / 12
    isf = {"outp": np.zeros(3), "outn": np.zeros(3), "tail": np.array([3e11, 0, 0])}
    held = held_points(phases, 0.0, tail=1e-10, name="m.xtail.xtail.msky130_fd_pr__nfet_01v8.id")
    spectra = noise.oscillator_phase_noise(isf, phases, held, 4e9, np.array([1e6]), 8e10)
    # the DC part at the carrier is left to the slope
    assert spectra["tail_thermal"] == pytest.approx((8e10 * 1e-10 / 1e6)**2, rel=1e-9)


def test_tail_sources_are_split_by_device_and_kind():
    names = {"m.xtail.xtail.msky130_fd_pr__nfet_01v8.1overf": "tail_flicker",
             "m.xtail.xtail.msky130_fd_pr__nfet_01v8.id": "tail_thermal",
             "m.xtail.xtail.msky130_fd_pr__nfet_01v8.rbsb": "tail_thermal",
             "m.xtail.xref.msky130_fd_pr__nfet_01v8.1overf": "tail_reference",
             "r.xtail.xfilter.rend1_thermal": "tail_filter",
             "r.xtail.xfilter.body_thermal": "tail_filter",
             "m.xtail.xpass.msky130_fd_pr__nfet_01v8_lvt.id": "tail_switches",
             "m.xtail.xbypassp2.msky130_fd_pr__pfet_01v8_lvt.1overf": "tail_switches",
             "r.xtail.xdelay.body_thermal": "tail_switches",
             "m.xbias.xmamp_diode.msky130_fd_pr__pfet_01v8.1overf": "tail_bias",
             "m.xloadib_div2.msky130_fd_pr__nfet_01v8.id": "tail_bias"}
    assert {name: noise.tail_source(name) for name in names} == names
    with pytest.raises(noise.NoiseError):
        noise.tail_source("m.xtank.xpairp.id")


def test_every_tail_source_goes_through_the_frequency_slope_on_its_own_row():
    phases = 2 * np.pi * np.arange(12) / 12
    isf = {"outp": np.zeros(3), "outn": np.zeros(3), "tail": np.zeros(3)}
    names = ("m.xtail.xtail.msky130_fd_pr__nfet_01v8.1overf", "m.xtail.xref.msky130_fd_pr__nfet_01v8.id",
             "r.xtail.xfilter.body_thermal", "m.xbias.xmamp_diode.msky130_fd_pr__pfet_01v8.1overf")
    held = [{node: Flat({name: 1e-10 if node == "tail" else 0.0 for name in names}) for node in noise.HELD}
            for _ in phases]
    spectra = noise.oscillator_phase_noise(isf, phases, held, 4e9, np.array([1e6]), 8e10)
    expected = (8e10 * 1e-10 / 1e6)**2
    for row in ("tail_flicker", "tail_reference", "tail_filter", "tail_bias"):
        assert spectra[row] == pytest.approx(expected, rel=1e-9)
    assert "tail" not in spectra and "bias" not in spectra


# PUMPS AND SHAPING

def test_pump_noise_is_scaled_by_its_duty():
    spectrum = Flat({"m.xcpp.xmsink1.id": 1e-11, "m.xcpp.xmsink1.1overf": 2e-11,
                     "r.xlfp.xrtop.rbody_thermal": 3e-12})
    currents = noise.pump_currents({"vp": spectrum}, 0.02, np.array([1e6]))
    assert currents[("vp", "pump_p")] == pytest.approx(0.02 * 1e-22 + 0.02**2 * 4e-22)
    assert currents[("vp", "filter_r")] == pytest.approx(9e-24)


def test_shapes_pass_the_reference_in_band_and_the_oscillator_above():
    loop = linear.FIRST_CUT
    shapes = noise.loop_shapes(loop, np.array([1e3, 6e7]), 4e9)
    assert shapes["input"][0] == pytest.approx(1, rel=1e-3)
    assert shapes["oscillator"][1] * (2 * np.pi * 4e9)**2 == pytest.approx(1, rel=0.1)
    assert shapes["oscillator"][0] * (2 * np.pi * 4e9)**2 < 1e-6


def test_reference_floor_in_timing():
    assert noise.reference_timing(125e6, -150) == pytest.approx(2e-15 / (2 * np.pi * 125e6)**2)


def test_edge_errors_once_a_cycle_are_white_up_to_half_the_rate():
    density = noise.edge_timing(1e-13, 125e6)
    assert noise.integrated([1, 62.5e6], density) == pytest.approx(1e-13)


def test_kt_over_c_jitter_of_one_cmos_stage():
    slews = [("fb", "cmos", 2e10)]
    thermal = noise.BOLTZMANN * (27 + noise.KELVIN) * noise.EXCESS
    expected = np.sqrt((1 + noise.PFD_EDGES) * thermal / noise.CMOS_NODE) / 2e10
    assert noise.chain_jitter(slews, 27) == pytest.approx(expected)


# INTEGRATION

def test_a_flat_spectrum_integrates_to_its_density_times_the_band():
    grid = noise.frequency_grid()
    assert noise.integrated(grid, 1e-30) == pytest.approx(np.sqrt(1e-30 * (1e8 - 1e4)), rel=1e-12)


def test_integration_refuses_a_negative_or_missing_density():
    with pytest.raises(noise.NoiseError):
        noise.integrated([1, 2, 3], [1e-30, -1e-30, 1e-30])
    with pytest.raises(noise.NoiseError):
        noise.integrated([1, 2, 3], [1e-30, np.nan, 1e-30])


def test_phase_noise_of_a_known_timing_density():
    assert noise.phase_noise_dbc(2e-15 / (2 * np.pi * 4e9)**2, 4e9) == pytest.approx(-150)


# NOISE FILES

def test_a_noise_file_gives_its_generators_without_the_device_total():
    spectra = noise.Spectra(CASES / "noise_small.txt")
    assert sorted(spectra.generators) == ["m.x1.mfet.1overf", "m.x1.mfet.id"]
    assert spectra.density("m.x1.mfet.id", 1e7) == pytest.approx(3e-11)
    assert spectra.density("m.x1.mfet.1overf", 1e4) == pytest.approx(4e-11 / np.sqrt(10), rel=1e-6)


def test_a_garbled_noise_file_raises():
    with pytest.raises(noise.NoiseError):
        noise.Spectra(CASES / "noise_garbled.txt")


def test_a_missing_noise_file_raises(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.Spectra(tmp_path / "none.raw")


def test_a_density_outside_the_analysis_raises():
    spectra = noise.Spectra(CASES / "noise_small.txt")
    with pytest.raises(noise.NoiseError):
        spectra.density("m.x1.mfet.id", 1e8)


def test_generators_that_do_not_add_up_raise(tmp_path):
    text = (CASES / "noise_small.txt").read_text().replace("3.000000000000000e-11\n\t3.000266",
                                                           "3.000000000000000e-11\n\t4.000266")
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.Spectra(tmp_path / "bad.raw")


def test_the_filter_resistor_takes_its_thermal_noise_in_place_of_its_generators():
    spectrum = Flat({"r.xlfp.xrtop.rend1_thermal": 3e-14})
    currents = noise.pump_currents({"vp": spectrum}, 0.02, np.array([1e6]), (20e3, 27))
    expected = 4 * noise.BOLTZMANN * 300.15 / 20e3
    assert currents[("vp", "filter_r")] == pytest.approx([expected])


NETLIST = """.subckt inner a b
xbody a b 0 sky130_fd_pr__res_xhigh_po w=0.69 l=20 $ 58 kOhm
xother a b 0 0 sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
.ends inner
"""


def test_poly_geometry_follows_the_instance_path():
    deck = "xtop n1 n2 inner\nxlone n1 0 0 sky130_fd_pr__res_xhigh_po w=1\n+ l=2\n"
    assert noise.poly_geometry("xtop.xbody", deck, NETLIST) == (0.69, 20.0)
    assert noise.poly_geometry("xlone", deck, NETLIST) == (1.0, 2.0)
    assert noise.poly_geometry("xtop.xother", deck, NETLIST) is None
    fixed = "xwide n1 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=17.5\n"
    assert noise.poly_geometry("xwide.x0", fixed, NETLIST) == (0.35, 17.5)
    with pytest.raises(noise.NoiseError):
        noise.poly_geometry("xtop.xmissing", deck, NETLIST)


def test_a_device_between_two_held_nodes_keeps_one_direction():
    phases = 2 * np.pi * np.arange(12) / 12
    isf = {"outp": np.array([3e11, 5e11, 0]), "outn": np.zeros(3), "tail": np.array([1e11, 0, 2e11])}
    held = held_points(phases, 1e-10, tail=1e-10 * (1 + 1e-12), name="m.xtank.xpairp.1overf")
    held[3]["outp"].generators["m.xtank.xpairp.1overf"] *= 1 + 2e-12
    spectra = noise.oscillator_phase_noise(isf, phases, held, 4e9, np.array([1e6]), 0.0)
    assert spectra["pair"] == pytest.approx(((3e11 - 1e11) * 1e-10 / (2 * np.pi * 1e6))**2, rel=1e-6)


def test_extracted_tank_devices_are_grouped_by_their_nets():
    netlist = """.subckt vco_tank vdd vss outp outn vp vi b0 tail
X0 tail outn outp vss sky130_fd_pr__nfet_01v8 w=4.9 l=0.22
X1 outp vi outp outp sky130_fd_pr__pfet_01v8 w=4.5 l=0.5
X2 a0 b0 c0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
X3 vdd mid vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
.ends
"""
    deck = "xtank vdd 0 outp outn vp vi b0 tail vco_tank\n"
    names = ["m.xtank.x0.msky130_fd_pr__nfet_01v8.id", "m.xtank.x1.msky130_fd_pr__pfet_01v8.rs",
             "m.xtank.x2.msky130_fd_pr__nfet_01v8.id", "r.xtank.x3.x0.rend1_thermal", "r.xcoil.rp_thermal"]
    groups = noise.tank_groups(names, deck, netlist)
    assert [groups.get(name) for name in names] == ["pair", "varactors", "bank", "bank", None]


def test_a_generator_without_a_number_raises_unless_it_is_set_aside(tmp_path):
    text = (CASES / "noise_small.txt").read_text().splitlines()
    text[16] = "\t-nan"                      # the id generator at the first frequency
    text[17] = "\t-nan"                      # and so the total
    (tmp_path / "nan.raw").write_text("\n".join(text) + "\n")
    with pytest.raises(noise.NoiseError):
        noise.Spectra(tmp_path / "nan.raw")
    spectra = noise.Spectra(tmp_path / "nan.raw", allow_failed=True)
    assert spectra.failed == ["m.x1.mfet.id"]
    assert sorted(spectra.generators) == ["m.x1.mfet.1overf"]


# RUN WINDOWS

def test_start_pulse_pushes_half_a_picocoulomb_from_outn_into_outp():
    words = noise.start_pulse().split()
    assert words[:3] == ["istart", "outn", "outp"]
    assert noise.START_CURRENT * noise.START_WIDTH == pytest.approx(0.5e-12)
    assert ".ic" not in noise.start_pulse()


def test_each_term_doubles_only_its_own_window():
    base = noise.Windows()
    isf = base.doubled("isf")
    assert (isf.kick_start, isf.kick_spacing) == (2 * base.kick_start, 2 * base.kick_spacing)
    assert isf.tail_read == base.tail_read and isf.sweep_decade == base.sweep_decade
    tail = base.doubled("tail")
    assert (tail.tail_settle, tail.tail_read) == (12e-9, 8e-9) and tail.kick_spacing == base.kick_spacing
    assert base.doubled("sweep").sweep_decade == 4 and base.doubled("grid").grid_points == 800
    assert base.doubled("sweep").pump_decade == 16 and isf.pump_decade == base.pump_decade
    step = base.doubled("step")
    assert (step.kick_step, step.tail_step) == pytest.approx((1e-12, 2e-12)) and step.kick_start == base.kick_start
    with pytest.raises(ValueError):
        base.doubled("pair")


def test_a_kick_on_its_corners_is_taken_whole():
    kicks = [(10e-12, "outp", 20e-15), (30e-12, "outn", -20e-15)]
    time = np.arange(0, 50e-12, 2e-12)
    assert noise.delivered_charge(time, kicks) == pytest.approx([1.0, 1.0])


def test_a_kick_whose_peak_is_stepped_over_is_lost():
    kicks = [(10e-12, "outp", 20e-15)]
    assert noise.delivered_charge(np.array([0, 8e-12, 12e-12, 20e-12]), kicks) == pytest.approx([0.0])
    assert noise.delivered_charge(np.array([0, 9e-12, 13e-12, 20e-12]), kicks) == pytest.approx([1.625])


def test_a_transient_that_misses_a_kick_fails():
    with pytest.raises(noise.NoiseError):
        noise.delivered_charge(np.array([0, 9e-12]), [(10e-12, "outp", 20e-15)])


class Bench:
    vdd = 1.8
    vosc = levels.VOSC
    vi_centre = levels.VI_CENTRE
    vp_rest = levels.VP_REST

    @staticmethod
    def preamble(title, temperature=None):
        return f"{title}\n"


def test_transients_take_the_step_of_their_windows(monkeypatch):
    monkeypatch.setattr(noise.oscillator, "circuit", lambda setup, code, vi, vp, supply=None: "* oscillator\n")
    finer = noise.Windows().doubled("step")
    kicks = noise.kick_schedule(4e9)
    deck = noise.isf_deck(Bench, 5, (None, 0.6, 0.7), kicks, 4e9, windows=finer)
    assert [line for line in deck.splitlines() if line.startswith("tran ")][0].split()[1::3] == ["1e-12", "1e-12"]
    deck = noise.tail_step_deck(Bench, 5, (None, 0.6, 0.7))
    assert [line for line in deck.splitlines() if line.startswith("tran ")][0].split()[1::3] == ["4e-12", "4e-12"]


def test_transients_solve_with_klu_and_noise_analyses_do_not(monkeypatch):
    # ngspice stops a noise analysis under option klu
    monkeypatch.setattr(noise.oscillator, "circuit", lambda setup, code, vi, vp, supply=None: "* oscillator\n")
    kicks = noise.kick_schedule(4e9)
    for deck in (noise.isf_deck(Bench, 5, (None, 0.6, 0.7), kicks, 4e9),
                 noise.tail_step_deck(Bench, 5, (None, 0.6, 0.7))):
        assert ".option method=trap klu" in deck
    points = {"vi": Bench.vi_centre, "vp": Bench.vp_rest, "outp": [1.0], "outn": [1.0], "tail": [0.3]}
    for deck in (noise.held_deck(Bench, 5, (None, 0.6, 0.7), points),
                 noise.pump_deck(Bench, Bench.vp_rest, Bench.vi_centre), noise.regulator_deck(Bench, 4e-3)):
        assert "klu" not in deck.lower()


def test_held_runs_and_the_tail_step_hold_vosc_by_a_source(monkeypatch):
    monkeypatch.setattr(noise.oscillator, "circuit",
                        lambda setup, code, vi, vp, supply=None: f"* oscillator on {supply}\n")
    points = {"vi": Bench.vi_centre, "vp": Bench.vp_rest, "outp": [1.0], "outn": [1.0], "tail": [0.3]}
    assert noise.HELD_SUPPLY == "ideal"
    assert "* oscillator on ideal\n" in noise.tail_step_deck(Bench, 5, (None, 0.6, 0.7))
    assert "* oscillator on ideal\n" in noise.held_deck(Bench, 5, (None, 0.6, 0.7), points)
    assert "* oscillator on None\n" in noise.isf_deck(Bench, 5, (None, 0.6, 0.7), noise.kick_schedule(4e9), 4e9)


def test_pump_filters_hang_from_vosc():
    lines = noise.pump_deck(Bench, Bench.vp_rest, Bench.vi_centre).splitlines()
    assert f"vvosc vosc 0 {levels.VOSC}" in lines
    assert "xlfp vosc 0 vp lf_prop" in lines and "xlfi vosc 0 vi preset lf_int" in lines


def test_regulator_deck_loads_vosc_and_reads_it():
    lines = noise.regulator_deck(Bench, 4.2e-3).splitlines()
    assert "xldo vdd 0 en ib_ldo vref vosc ldo" in lines
    assert "iload vosc 0 dc 4.20000e-03" in lines
    assert "iprobe 0 vosc dc 0 ac 1" in lines
    assert "wrdata regulator_zout.dat v(vosc)" in lines
    # the probe is silenced before the noise analysis
    assert lines.index("alter @iprobe[acmag] = 0") < next(
        index for index, line in enumerate(lines) if line.startswith("noise v(vosc) vnoisein"))
    assert not any(line.startswith(("vtank", "xtank", "xcoil")) for line in lines)


def test_vosc_sensitivity_moves_both_controls_with_vosc(monkeypatch):
    runs = []

    def survey(setup, points, name, temperature=None, extra="", supply=None):
        (code, vi, vp), = points
        runs.append((name, supply))
        frequency = (4.0e9 + 30e6 * (supply - levels.VOSC) + 200e6 * (vi - levels.VI_CENTRE)
                     + 50e6 * (vp - levels.VP_REST))
        return np.array([[frequency, 1.0, 1.0, 3e-3]])

    monkeypatch.setattr(noise.oscillator, "survey", survey)
    slope = noise.vosc_sensitivity(Bench, 8, levels.VI_CENTRE, levels.VP_REST)
    assert slope == pytest.approx(30e6 + 200e6 + 50e6 * levels.VP_REST / levels.VOSC, rel=1e-9)
    step = noise.VOSC_STEP
    assert runs == [("vosc_step_down", pytest.approx(levels.VOSC - step)),
                    ("vosc_step_up", pytest.approx(levels.VOSC + step))]


def test_tail_windows_follow_the_swing():
    added, taken = noise.tail_windows(noise.Windows())
    assert added == pytest.approx((6e-9, 10e-9))
    assert taken == pytest.approx((13.01e-9, 17.01e-9))


def test_window_frequency_of_a_known_edge_train():
    rising = np.arange(0, 20e-9, 1 / 4.1e9)
    assert noise.window_frequency(rising, 6e-9, 10e-9) == pytest.approx(4.1e9, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.window_frequency(rising, 6e-9, 7e-9)
    with pytest.raises(noise.NoiseError):
        noise.window_frequency(np.array([]), 6e-9, 10e-9)
