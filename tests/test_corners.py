import re

import pytest

from tomvara import corners


def includes(text):
    return [line.split()[1].rsplit("/", 1)[1] for line in text.splitlines()
            if line.startswith(".include")]


def setting(text, key):
    found = re.findall(rf"^\.{key}\s+(\S+)", text, flags=re.M)
    assert len(found) == 1
    return found[0]


# CROSSINGS

@pytest.mark.parametrize("name, process, level, rescap, vdd, temp", [
    ("slow_cold", "ss", "high", "res_high__cap_high", "vdd=1.71", "-40"),
    ("fast_hot", "ff", "low", "res_low__cap_low", "vdd=1.71", "125"),
    ("slow_rc_low", "ss", "low", "res_low__cap_low", "vdd=1.71", "125"),
    ("fast_rc_high", "ff", "high", "res_high__cap_high", "vdd=1.89", "-40"),
])
def test_crossing_header_names_its_sections(name, process, level, rescap, vdd, temp):
    text, corner = corners.header_text(name)
    files = includes(text)
    assert f"parameters_fet_{process}.spice" in files
    assert f"{process}.spice" in files
    assert f"parameters_res_{level}.spice" in files
    assert f"parameters_cap_{level}.spice" in files
    assert f"{rescap}.spice" in files and f"{rescap}__lin.spice" in files
    assert setting(text, "temp") == temp
    assert f".param {vdd}" in text.splitlines()
    assert corner["name"] == name


def test_crossings_leave_the_signoff_corners_alone():
    assert set(corners.corners()) == {"tt", "slow", "fast"}
    assert not set(corners.CROSSINGS) & set(corners.corners())
    text, _ = corners.header_text("slow")
    assert "res_high__cap_high.spice" in includes(text)
    assert setting(text, "temp") == "125"


@pytest.mark.parametrize("name", ["nokit", "", "Slow_Cold"])
def test_unknown_corner_fails(name):
    with pytest.raises(KeyError):
        corners.header_text(name)


# OVERRIDES

def test_passives_override_each_part():
    text, corner = corners.header_text("slow", res="low")
    files = includes(text)
    assert "parameters_res_low.spice" in files and "parameters_cap_high.spice" in files
    assert "res_low__cap_high.spice" in files
    text, _ = corners.header_text("fast", cap="high")
    assert "res_low__cap_high.spice" in includes(text)


@pytest.mark.parametrize("res, cap", [("typ", "high"), ("low", "typ"), ("nominal", None)])
def test_passives_override_the_kit_lacks_fails(res, cap):
    with pytest.raises(ValueError):
        corners.header_text("slow", res=res, cap=cap)


def test_typical_passives_stay_typical():
    text, _ = corners.header_text("tt")
    files = includes(text)
    assert "res_typical__cap_typical.spice" in files
    assert "parameters_res_nom.spice" in files and "parameters_cap_nom.spice" in files
