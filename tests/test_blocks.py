"""Block-run measurements of the loop model's parameters."""

import shutil

import numpy as np
import pytest

from ctdsm import blocks, kit
from ctdsm.measure import RecordError

FREQUENCY = np.logspace(-1, 9, 201)


def test_fit_recovers_an_integrator():
    response = blocks.integrator_response(FREQUENCY, 0.5e-6, 3000, 40e6)
    found = blocks.fit_integrator(FREQUENCY, response)
    assert found["tau"] == pytest.approx(0.5e-6, rel=1e-3)
    assert found["gain"] == pytest.approx(3000, rel=1e-2)
    assert found["gbw"] == pytest.approx(40e6, rel=1e-2)
    assert found["fit_rms_db"] < 0.01


def test_fit_recovers_the_zero():
    response = blocks.integrator_response(FREQUENCY, 0.77e-6, 7000, 10e6, tauz=0.29e-6)
    found = blocks.fit_integrator(FREQUENCY, response, zero=True)
    assert found["tau"] == pytest.approx(0.77e-6, rel=1e-3)
    assert found["tauz"] == pytest.approx(0.29e-6, rel=1e-2)

    # a zero a decade low is read as such
    low = blocks.fit_integrator(FREQUENCY, blocks.integrator_response(FREQUENCY, 0.77e-6, 7000, 10e6, tauz=0.029e-6),
                                zero=True)
    assert low["tauz"] == pytest.approx(0.029e-6, rel=0.05)


def test_fit_of_a_non_inverting_response_is_poor():
    response = -blocks.integrator_response(FREQUENCY, 0.5e-6, 3000, 40e6)
    assert blocks.fit_integrator(FREQUENCY, response)["fit_rms_db"] > 1


def test_fit_needs_points_in_its_range():
    with pytest.raises(RecordError):
        blocks.fit_integrator(np.array([1e8, 2e8]), np.array([1 + 1j, 1 + 1j]))
    response = blocks.integrator_response(FREQUENCY, 0.5e-6, 3000, 40e6)
    response[50] = np.nan
    with pytest.raises(RecordError):
        blocks.fit_integrator(FREQUENCY, response)


def test_swing_takes_the_smaller_side_in_either_order():
    assert blocks.swing({"swing_positive": 1.7, "swing_negative": -1.6}) == pytest.approx(1.6)
    assert blocks.swing({"swing_positive": 1.5, "swing_negative": -1.8}) == pytest.approx(1.5)
    with pytest.raises(RecordError):
        blocks.swing({"swing_positive": -1.7, "swing_negative": 1.6})


def test_trip_points_of_a_ramp_up_and_down():
    inputs = np.concatenate([np.linspace(-3e-3, 3e-3, 31), np.linspace(3e-3, -3e-3, 31)[1:]])
    decisions = np.concatenate([np.linspace(-3e-3, 3e-3, 31) > 0.5e-3, np.linspace(3e-3, -3e-3, 31)[1:] > 0.3e-3])
    rising, falling = blocks.trip_points(np.arange(inputs.size), inputs, decisions)
    assert rising == pytest.approx(0.5e-3, abs=0.1e-3)
    assert falling == pytest.approx(0.3e-3, abs=0.1e-3)


def test_trip_points_fail_on_a_chattering_or_inverted_quantizer():
    inputs = np.concatenate([np.linspace(-3e-3, 3e-3, 31), np.linspace(3e-3, -3e-3, 31)[1:]])
    with pytest.raises(RecordError):
        blocks.trip_points(np.arange(inputs.size), inputs, inputs < 0)
    chatter = inputs > 0
    chatter[3] = True
    with pytest.raises(RecordError):
        blocks.trip_points(np.arange(inputs.size), inputs, chatter)


def test_crossing_of_two_ramps():
    time = np.linspace(0, 100e-9, 2001)
    rising = 1.8 * (1 - np.exp(-time / 110e-9))
    falling = 1.8 - rising
    when, voltage, slope = blocks.crossing(time, rising, falling, 1e-9, 99e-9)
    expected = 110e-9 * np.log(2)
    assert when == pytest.approx(expected, rel=1e-3)
    assert voltage == pytest.approx(0.9, rel=1e-3)
    assert slope == pytest.approx(2 * 1.8 / 110e-9 * 0.5, rel=1e-2)

    # the pair the wrong way round never rises through zero
    with pytest.raises(RecordError):
        blocks.crossing(time, falling, rising, 1e-9, 99e-9)


def test_nested_trip_takes_the_finest_sweep():
    found = {"trip_coarse": 0.8977, "trip_middle": 0.89891, "trip": 0.898906}
    assert blocks.nested_trip(found, 0.8995) == pytest.approx(0.898906)


@pytest.mark.parametrize("name, value", [("trip_coarse", 0.96), ("trip_middle", 0.9050), ("trip", 0.8980)])
def test_nested_trip_outside_its_coarser_step_fails(name, value):
    found = {"trip_coarse": 0.8977, "trip_middle": 0.89891, "trip": 0.898906} | {name: value}
    with pytest.raises(RecordError):
        blocks.nested_trip(found, 0.8995)


def control(text):
    """Lines of a deck's control block."""
    lines = text.splitlines()
    return [line.split() for line in lines[lines.index(".control") + 1:lines.index(".endc")] if line.strip()]


def printed(text):
    """Names that a control block prints, by print or as a measurement's result."""
    names = set()
    for words in control(text):
        if words[0] == "print":
            names.update(words[1:])
        elif words[0] == "meas":
            names.add(words[2])
    return names


def written(text):
    """Files that a control block writes, each with its vectors."""
    return {words[1]: words[2:] for words in control(text) if words[0] == "wrdata"}


READS = [(blocks.INTEG1_DECK, blocks.SWINGS, {"voltage.txt": ["response"], "current.txt": ["response"]}),
         (blocks.INTEG2_DECK, blocks.SWINGS, {"voltage.txt": ["response"]}),
         (blocks.QUANTIZER_DECK, (), {"quantizer.txt": list(blocks.QUANTIZER_VECTORS)}),
         (blocks.CROSSING_DECK, blocks.CROSSING_VALUES, {})]


def reads(text, names, files):
    return set(names) <= printed(text) and written(text) == files


@pytest.mark.parametrize("deck, names, files", READS, ids=lambda item: getattr(item, "stem", None))
def test_each_deck_prints_and_writes_what_the_python_reads(deck, names, files):
    text = deck.read_text()
    assert reads(text, names, files)

    # rename each name, file and vector in turn
    vectors = [vector for columns in files.values() for vector in columns]
    for name in [*names, *files, *vectors]:
        assert not reads(text.replace(name, "renamed"), names, files), name


def test_the_quantizer_deck_saves_what_it_writes():
    saved = next(line.split()[1:] for line in blocks.QUANTIZER_DECK.read_text().splitlines() if line.startswith(".save"))
    assert saved == list(blocks.QUANTIZER_VECTORS)


@pytest.mark.parametrize("deck", [blocks.INTEG1_DECK, blocks.INTEG2_DECK])
def test_integrator_sweeps_span_the_fit(deck):
    scale = {"g": 1e9, "meg": 1e6, "k": 1e3}
    sweeps = [words for words in control(deck.read_text()) if words[0] == "ac"]
    assert sweeps
    for _, kind, points, start, stop in sweeps:
        start, stop = (float(value.rstrip("gmek")) * scale.get(value.lstrip("0123456789.").lower(), 1)
                       for value in (start, stop))
        assert kind == "dec" and int(points) >= 20
        assert start <= blocks.FIT_LOW and stop >= blocks.FIT_HIGH


def test_deck_functions_fill_their_own_templates(tmp_path):
    header, netlist = schematic_files(tmp_path)
    for deck in (blocks.integ1_deck(header, netlist), blocks.integ2_deck(header, netlist)):
        assert deck.splitlines()[1:3] == [f".include {header}", f".include {netlist}"]
        assert f".include {blocks.ROOT}/benches/integrator_fixture.spice" in deck
        assert ".param" not in deck.split(".endc")[1]

    quantizer = blocks.quantizer_deck(header, netlist, 1.62).split(".endc")[1].split()
    assert quantizer[:6] == [".param", "vdd=1.62", ".param", "period=1.953125e-07", ".param", "ramp_cycles=30"]


def test_crossing_deck_sweeps_three_times_about_the_crossing(tmp_path):
    header, netlist = schematic_files(tmp_path)
    settings = blocks.crossing_deck(header, netlist, 1.8, 12, 0.8995).split(".endc")[1].splitlines()
    assert {".param vdd=1.8", ".param crossing=0.8995", ".param trip_span=0.05", ".param trip_coarse_step=0.005",
            ".param trip_middle_step=0.0005", ".param trip_fine_step=0.0001"} <= set(settings)
    assert [line for line in settings if line.startswith(".param code")] == [
        ".param code0=0", ".param code1=0", ".param code2=1", ".param code3=1", ".param code4=0"]
    sweeps = [words for words in control(blocks.CROSSING_DECK.read_text()) if words[0] == "dc"]
    assert [words[-1] for words in sweeps] == ["$&coarse_step", "$&middle_step", "$&fine_step"]


@pytest.mark.parametrize("make", [
    lambda header, netlist, template: blocks.integ1_deck(header, netlist, template=template),
    lambda header, netlist, template: blocks.integ2_deck(header, netlist, template=template),
    lambda header, netlist, template: blocks.quantizer_deck(header, netlist, 1.8, template=template),
    lambda header, netlist, template: blocks.crossing_deck(header, netlist, 1.8, 12, 0.9, template=template),
    lambda header, netlist, template: blocks.noise_deck(header, netlist, 27, template=template)])
def test_a_missing_deck_fails(tmp_path, make):
    header, netlist = schematic_files(tmp_path)
    with pytest.raises(SystemExit, match="missing.sp is missing"):
        make(header, netlist, tmp_path / "benches" / "missing.sp")


def schematic_files(folder, corner="tt"):
    """A corner's header and a netlist of the schematic cells that signoff would supply."""
    header = folder / "header.spice"
    header.write_text(f"* {corner}\n" + kit.corner_header(corner) + f".param vdd={kit.CORNERS[corner]['vdd']}\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((blocks.ROOT / "cells" / f"{cell}.spice").read_text()
                                  for cell in ("ota1", "ota2", "quantizer", "bias", "dac_cell")))
    return header, netlist


def test_noise_deck_takes_the_cells_that_the_netlist_defines(tmp_path):
    header, netlist = schematic_files(tmp_path)
    deck = blocks.noise_deck(header, netlist, -20)
    assert "dac_cell.spice" not in deck
    assert f".include {blocks.ROOT}/cells/integ1.spice" in deck
    assert f".include {blocks.ROOT}/benches/bias_reference.spice" in deck
    assert deck.splitlines()[1:4] == [f".include {header}", f".include {netlist}", ".temp -20"]


def test_noise_run_holds_its_outputs_when_cold_and_fails_with_its_dc_reversed(tmp_path):
    assert shutil.which("ngspice"), "ngspice is missing"
    # ss at -20 C leaves the servo the most to trim, about 22 mV
    header, netlist = schematic_files(tmp_path, "slow")
    found = blocks.noise_density(header, netlist, tmp_path / "cold", -20)
    print(f"noise at ss and -20 C on the schematic: {found['noise_uvrms']:.3f} uVrms")
    assert 8 < found["noise_uvrms"] < 16

    # the input DC the wrong way round asks the servo for 5 V
    template = blocks.NOISE_DECK.read_text()
    reversed_dc = template.replace("0.9 + 1.25", "@").replace("0.9 - 1.25", "0.9 + 1.25").replace("@", "0.9 - 1.25")
    assert reversed_dc.count("0.9 + 1.25") == 1 and reversed_dc != template
    (tmp_path / "benches").mkdir()
    path = tmp_path / "benches" / "noise.sp"
    path.write_text(reversed_dc.replace("../cells/", f"{blocks.ROOT}/cells/").replace(
        ".include bias_reference.spice", f".include {blocks.ROOT}/benches/bias_reference.spice"))
    with pytest.raises(RecordError, match="from VCM"):
        blocks.noise_density(header, netlist, tmp_path / "reversed", -20, template=path)
