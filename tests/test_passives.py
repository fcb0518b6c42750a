import re
import shutil

import pytest

from ctdsm import kit, passives

GOOD_OUTPUT = ("-1/i(vrin) = 5e4\n-1/i(vr2) = 2e5\n"
               "-imag(i(vc1))/(2*pi*1000000.0) = 1.25e-12\n-imag(i(vc2))/(2*pi*1000000.0) = 9.6e-13\n")


def copy_cells(folder, cell=None, pattern=None, replacement=None):
    for name in ("integ1", "integ2"):
        shutil.copy(passives.CELLS / f"{name}.spice", folder / f"{name}.spice")
    if cell:
        path = folder / f"{cell}.spice"
        text, count = re.subn(pattern, replacement, path.read_text(), flags=re.M)
        assert count, f"{pattern} not found in {cell}"
        path.write_text(text)
    return folder


def test_sizes_as_drawn():
    parts = passives.sizes()
    assert parts["rin"] == {"model": "sky130_fd_pr__res_high_po", "w": 1.41, "l": 215.87, "count": 1}
    assert parts["r2"] == {"model": "sky130_fd_pr__res_high_po", "w": 0.69, "l": 423.5, "count": 1}
    assert parts["c1"] == {"model": "sky130_fd_pr__cap_mim_m3_1", "w": 24.85, "l": 24.85, "count": 8}
    assert parts["c2"] == {"model": "sky130_fd_pr__cap_mim_m3_1", "w": 21.77, "l": 21.77, "count": 4}


def test_nominal_values_at_tt():
    values = passives.measure("tt")
    for name, nominal in passives.NOMINAL.items():
        assert values[name] == pytest.approx(nominal, rel=0.01), name


def test_rc_grows_from_fast_to_slow():
    products = passives.rc_products(("fast", "slow"))
    assert 0.7 < products["fast"]["int1"] < 0.9 < 1.1 < products["slow"]["int1"] < 1.35
    assert 0.7 < products["fast"]["int2"] < 0.9 < 1.1 < products["slow"]["int2"] < 1.35


def test_fewer_plates_halve_c1(tmp_path):
    cells = copy_cells(tmp_path, "integ1", r"^XC1P[5-8] .*\n", "")
    print("measuring C1 with four plates a side")
    values = passives.measure("tt", cells)
    nominal = passives.measure("tt")
    assert passives.sizes(cells)["c1"]["count"] == 4
    assert values["c1"] / nominal["c1"] == pytest.approx(0.5, rel=1e-6)
    assert values["rin"] == nominal["rin"]
    assert passives.rc_products(("tt",), cells)["tt"]["int1"] == pytest.approx(0.5, rel=0.02)


def test_longer_r2_raises_its_value(tmp_path):
    cells = copy_cells(tmp_path, "integ2", r"^(XR2P .* L=)423\.5", r"\g<1>847")
    print("measuring R2 at twice its length")
    values = passives.measure("tt", cells)
    nominal = passives.measure("tt")
    assert values["r2"] / nominal["r2"] == pytest.approx(2.0, rel=0.02)
    assert values["c2"] == nominal["c2"]


@pytest.mark.parametrize("cell, pattern, replacement", [
    ("integ1", r"^XRINP .*\n", ""),
    ("integ2", r"^XC2P\d .*\n", ""),
    ("integ1", r"^(XRINP .* W=)1\.41", r"\g<1>1..41"),
    ("integ2", r"^(XC2P3 .* L=)21\.77", r"\g<1>{plate}"),
    ("integ2", r"^(XR2P .*) L=423\.5", r"\1"),
    ("integ1", r"^(XC1P2 .* W=)24\.85", r"\g<1>20"),
    ("integ1", r"^(XC1P2 .*)   \$", r"\1 m=2 $"),
    ("integ2", r"^(XR2P .* W=)0\.69", r"\g<1>-0.69"),
])
def test_missing_or_garbled_size_fails(tmp_path, monkeypatch, cell, pattern, replacement):
    cells = copy_cells(tmp_path, cell, pattern, replacement)
    monkeypatch.setattr(kit, "run", lambda deck: GOOD_OUTPUT)
    with pytest.raises(RuntimeError):
        passives.measure("tt", cells)


def test_plates_multiply_one_plate(monkeypatch):
    monkeypatch.setattr(kit, "run", lambda deck: GOOD_OUTPUT)
    values = passives.measure("tt")
    assert values == pytest.approx({"rin": 5e4, "r2": 2e5, "c1": 10e-12, "c2": 3.84e-12})


def test_missing_cell_fails(tmp_path, monkeypatch):
    copy_cells(tmp_path)
    (tmp_path / "integ2.spice").unlink()
    monkeypatch.setattr(kit, "run", lambda deck: GOOD_OUTPUT)
    with pytest.raises(RuntimeError):
        passives.measure("tt", tmp_path)


def test_garbled_output_fails(monkeypatch):
    monkeypatch.setattr(kit, "run", lambda deck: "-1/i(vrin) = 5e4\nno other line\n")
    with pytest.raises(RuntimeError):
        passives.measure("tt")
