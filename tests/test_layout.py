import pathlib
import re
import sys

import klayout.db as db
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import spine_resistance  # noqa: E402
import vco_tank  # noqa: E402


def test_end_fed_strap_is_a_third_of_its_resistance():
    assert spine_resistance.strap([[(30.0, 0.01)]]) == pytest.approx(0.1)


def test_centre_fed_strap_is_a_twelfth():
    arm = [(10.0, 0.03)]
    assert spine_resistance.strap([arm, arm]) == pytest.approx(0.03 * 20 / 12)


def test_strap_pieces_of_one_sheet_add_up_to_the_whole():
    whole = spine_resistance.strap([[(4.0, 0.02)], [(12.0, 0.02)]])
    pieces = spine_resistance.strap([[(1.0, 0.02), (3.0, 0.02)], [(5.0, 0.02), (7.0, 0.02)]])
    assert pieces == pytest.approx(whole)


def test_one_tap_at_the_port_is_its_branch():
    assert spine_resistance.equivalent([(10.0, 0.5, [(0.3, 1e-12)])], 10.0) == pytest.approx(0.3)


def test_two_equal_loads_along_a_spine():
    # 2 Ohm from the port to the upper tap carries all the current, 1 Ohm
    # between the taps carries half, and each 4 Ohm branch carries half
    taps = [(0.0, 0.1, [(4.0, 1e-12)]), (10.0, 0.1, [(4.0, 1e-12)])]
    assert spine_resistance.equivalent(taps, 30.0) == pytest.approx(2.0 + 1.0 / 4 + 2 * 4.0 / 4)


def test_parallel_sheets():
    assert spine_resistance.parallel(47, 29) == pytest.approx(47 * 29 / 76)


def test_cut_array_fills_a_box_with_its_margins():
    before = vco_tank.top.shapes(vco_tank.index["via4"]).size()
    vco_tank.cuts("via4", 0.0, 0.0, 8.0, 4.0)
    # (8 - 2 * 0.31 - 0.8) / 1.6 + 1 = 5 across, (4 - 1.42) / 1.6 + 1 = 2 up
    assert vco_tank.top.shapes(vco_tank.index["via4"]).size() - before == 10


def test_cuts_refuse_a_box_too_small():
    with pytest.raises(ValueError):
        vco_tank.cuts("via2", 0.0, 0.0, 0.3, 0.3)


def test_units_sit_on_their_pitch():
    near, bottom, far, top = vco_tank.unit_box(2, 0)
    assert (near, bottom) == pytest.approx((vco_tank.CAP_INNER + 2 * vco_tank.CAP_PITCH,
                                            vco_tank.BANK_Y + 2 * vco_tank.CAP_PITCH))
    assert (far - near, top - bottom) == pytest.approx((vco_tank.CAP, vco_tank.CAP))


def test_every_side_has_fifteen_units_in_binary_groups():
    sizes = {bit: len(units) for bit, units in vco_tank.GROUPS.items()}
    assert sizes == {0: 1, 1: 2, 2: 4, 3: 8}
    units = [unit for group in vco_tank.GROUPS.values() for unit in group]
    assert len(set(units)) == 15


def test_cut_counts_read_back_from_a_layout(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for name in ("via1", "via2", "via3", "via4", "capm"):
        layer = layout.layer(*vco_tank.LAYERS[name])
        if name == "via3":
            for i in range(4):
                cell.shapes(layer).insert(db.DBox(i * 0.4, 0, i * 0.4 + 0.2, 0.2))
        else:
            cell.shapes(layer).insert(db.DBox(50, 50, 51, 51))
    path = tmp_path / "probe.gds"
    layout.write(str(path))
    cuts = spine_resistance.Cuts(path)
    assert cuts.count("via3", -1, -1, 1.0, 1) == 3
    assert cuts.resistance("via3", 3.41, (-1, -1, 2, 1)) == pytest.approx(3.41 / 4)


def test_unit_capacitance_is_the_kit_model_of_the_drawn_side():
    side = vco_tank.CAP
    assert spine_resistance.UNIT == pytest.approx(2e-15 * (side + 0.15) ** 2)


def test_switch_width_per_unit_is_the_same_on_every_bit():
    widths = {bit: width * fingers / len(vco_tank.GROUPS[bit])
              for bit, (width, fingers, _) in vco_tank.SWITCHES.items()}
    assert len(set(widths.values())) == 1


SCHEMATIC = (pathlib.Path(__file__).resolve().parent.parent / "cells" / "vco_tank.spice").read_text()


def test_schematic_sizes_match_the_drawing():
    for bit, (width, fingers, _) in vco_tank.SWITCHES.items():
        match = re.search(rf"^xswitch{bit} a{bit} b{bit} c{bit} vss \S+ w=(\S+) l=(\S+)", SCHEMATIC, flags=re.M)
        assert float(match.group(1)) == pytest.approx(width * fingers)
        assert float(match.group(2)) == pytest.approx(vco_tank.SWITCH_L)
    plates = re.findall(r"^xcap\S+ \S+ \S+ \S+cap_mim_m3_1 w=(\S+) l=(\S+)", SCHEMATIC, flags=re.M)
    assert len(plates) == 30
    assert {(float(w), float(l)) for w, l in plates} == {(vco_tank.CAP, vco_tank.CAP)}


def test_accumulation_parts_match_the_drawing():
    side = vco_tank.COUPLING_SIDE
    coupling = re.findall(r"^xcoup([pn])\d+ (\S+) (\S+) \S+ w=(\S+) l=(\S+)", SCHEMATIC, flags=re.M)
    assert sorted((tank, node) for _, tank, node, _, _ in coupling) == sorted(
        [("outp", "accp"), ("outn", "accn")] * vco_tank.COUPLING_COUNT)
    assert {(float(w), float(l)) for *_, w, l in coupling} == {(side, side)}
    decap = re.findall(r"^xdecap vss abias \S+ w=(\S+) l=(\S+)", SCHEMATIC, flags=re.M)
    assert [(float(w), float(l)) for w, l in decap] == [(vco_tank.DECAP_SIDE, vco_tank.DECAP_SIDE)]
    for prefix, count in (("xchainp", vco_tank.BIAS_UNITS), ("xchainn", vco_tank.BIAS_UNITS),
                          ("xdivhi", vco_tank.DIVIDER_UNITS[0]), ("xdivlo", vco_tank.DIVIDER_UNITS[1])):
        units = re.findall(rf"^{prefix}\d+ .* w=0.35 l=(\S+)", SCHEMATIC, flags=re.M)
        assert len(units) == count and {float(l) for l in units} == {vco_tank.RES_BODY}


@pytest.mark.parametrize("name, width, length, fingers", [
    ("xvarip", vco_tank.VAR_W, vco_tank.VAR_L, vco_tank.INV_FINGERS),
    ("xvarap", vco_tank.ACC_W, vco_tank.ACC_L, vco_tank.ACC_FINGERS)])
def test_varactor_sizes_match_the_drawing(name, width, length, fingers):
    match = re.search(rf"^{name} .* w=(\S+) l=(\S+) nf=(\d+)", SCHEMATIC, flags=re.M)
    assert float(match.group(1)) == pytest.approx(width * fingers)
    assert float(match.group(2)) == pytest.approx(length)
    assert int(match.group(3)) == fingers


def test_accumulation_wells_keep_their_spacing_to_the_tank_wells():
    _, outer = vco_tank.varactor_span()
    assert (vco_tank.ACC_NEAR - 0.18) - (outer + 0.18) >= vco_tank.WELL_SPACE - 1e-9
    assert vco_tank.ACC_FAR + 0.4 < vco_tank.RING[0] - 0.6


def test_coupling_mims_fit_between_the_chain_and_the_top_edge():
    boxes = vco_tank.coupling_boxes()
    assert len(boxes) == vco_tank.COUPLING_COUNT
    assert boxes[-1][3] + 0.14 <= vco_tank.RING[2] - 0.9
    assert boxes[0][1] - vco_tank.CHAIN_Y > vco_tank.RES_HALF + 0.2


@pytest.mark.parametrize("units, last", [(10, 1), (5, -1), (1, -1)])
def test_chain_ends(units, last):
    positions = [100.0 + 2.11 * index for index in range(units)]
    first, end = vco_tank.chain(positions, centre=200.0)
    assert first == (positions[0], 1) and end == (positions[-1], last)


def test_pair_strip_metal_keeps_the_outputs_apart():
    metal = vco_tank.STRIP_METAL
    assert metal["outp"][1] <= metal["outn"][0]
    for net, (low, high) in vco_tank.BANDS.items():
        # via1 sits where the band and the strip's own met1 overlap
        assert metal[net][0] <= max(low, 0.0) and min(high, vco_tank.PAIR_W) <= metal[net][1]
