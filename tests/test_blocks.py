import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import simulate  # noqa: E402
from model import blocks  # noqa: E402
from model.search import ParameterError  # noqa: E402

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
TOOL_HEADER = f"""* slow_cold
.lib {MODELS}/cornerMOSlv.lib mos_ss
.lib {MODELS}/cornerMOShv.lib mos_ss
.lib {MODELS}/cornerRES.lib res_wcs
.lib {MODELS}/cornerCAP.lib cap_wcs
.lib {MODELS}/cornerHBT.lib hbt_wcs
.lib {MODELS}/cornerDIO.lib dio_ss
.include {MODELS}/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 0
.param vdd=1.08
"""
HAND_HEADER = f""".lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.option method=gear reltol=1e-4"""


def setting(header=HAND_HEADER):
    return types.SimpleNamespace(header=header, netlist='.include "cells.spice"', from_tool=False, corner="tt",
                                 temp=27, vdd=1.2)


# SIGMA

def test_sigma_is_the_sample_deviation():
    assert blocks.sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944487)
    assert blocks.sample_sigma([-0.5, 0.5]) == pytest.approx(0.7071067812)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")]])
def test_sigma_needs_two_finite_values(values):
    with pytest.raises(ParameterError):
        blocks.sample_sigma(values)


# MISMATCH HEADER

def test_tool_header_takes_mismatch_sections_and_seed():
    lines = blocks.mismatch_header(TOOL_HEADER, 21).splitlines()
    assert f".lib {MODELS}/cornerMOSlv.lib mos_ss_mismatch" in lines
    assert f".lib {MODELS}/cornerMOShv.lib mos_ss_mismatch" in lines
    assert f".lib {MODELS}/cornerRES.lib res_wcs_mismatch" in lines
    assert f".lib {MODELS}/cornerCAP.lib cap_wcs_mismatch" in lines
    assert f".lib {MODELS}/cornerHBT.lib hbt_wcs_mismatch" in lines
    assert f".lib {MODELS}/cornerDIO.lib dio_ss" in lines
    assert ".option seed=21 method=gear reltol=1e-4" in lines
    assert len(lines) == len(TOOL_HEADER.splitlines())


def test_hand_header_gets_a_seed_line():
    text = blocks.mismatch_header(HAND_HEADER, 7)
    assert text.splitlines()[-1] == ".option seed=7"
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "cap_typ_mismatch" in text


def test_seed_is_changed_on_option_lines_only():
    header = "* seed=1 is the tool's nominal draw\n" + TOOL_HEADER.replace(".option seed=1", ".options reltol=1e-4 seed=1")
    lines = blocks.mismatch_header(header, 4).splitlines()
    assert lines[0] == "* seed=1 is the tool's nominal draw"
    assert ".options reltol=1e-4 seed=4 method=gear reltol=1e-4" in lines


# HEADER PARAMETERS

def test_battery_is_read_from_either_header():
    assert blocks.header_parameter(TOOL_HEADER + ".param vbat=4.2\n.param vref=1.0\n", "vbat") == 4.2
    assert blocks.header_parameter(HAND_HEADER.replace(".temp 27", ".param vbat=3.0 vref=1.0\n.temp 27"), "vbat") == 3.0


@pytest.mark.parametrize("lines", ["", ".param vbatt=3.6", "* .param vbat=3.6", ".param vbat={3.6*x}",
                                   ".param vbat=3.6\n.param vbat=4.2"])
def test_missing_or_garbled_battery_fails(lines):
    with pytest.raises(ParameterError):
        blocks.header_parameter(TOOL_HEADER + lines, "vbat")


def test_quoted_library_path_is_understood():
    text = blocks.mismatch_header(HAND_HEADER.replace(f"{MODELS}/cornerRES.lib", f'"{MODELS}/cornerRES.lib"'), 2)
    assert f'.lib "{MODELS}/cornerRES.lib" res_typ_mismatch' in text.splitlines()


@pytest.mark.parametrize("header", [
    ".temp 27\n.param vdd=1.2",
    f".lib {MODELS}/cornerMOSlv.lib mos_tt\n.lib {MODELS}/cornerCAP.lib cap_typ",
    HAND_HEADER.replace("mos_tt", "mos_tt_mismatch"),
    HAND_HEADER.replace("res_typ", "res_typ_stat"),
    HAND_HEADER.replace("cap_typ", "res_typ"),
    TOOL_HEADER + ".option seed=3\n",
])
def test_header_without_plain_sections_fails(header):
    with pytest.raises(ParameterError):
        blocks.mismatch_header(header, 1)


# LOG READING

def test_results_are_read_by_name():
    log = "Circuit: x\nresult_held_4 = 0.799736\nheld_4 = 7.99e-01\nresult_tx_4 = 30\n"
    assert blocks.read_results(log, ["held_4", "tx_4"], "bank") == {"held_4": 0.799736, "tx_4": 30.0}


@pytest.mark.parametrize("log", [
    "result_held_4 = -1E+30\n",
    "result_tx_4 = 30\n",
    "result_held_4 = 0.79.9\n",
    "result_held_4 = nan\n",
    "result_held_4 =\n",
    "result_held_4 = 0.8\nresult_held_4 = 0.8\n",
    "Warning from checkvalid: vector held_4 is not available or has zero length.\n",
])
def test_garbled_or_failed_results_fail(log):
    with pytest.raises(simulate.SimulationError):
        blocks.read_results(log, ["held_4"], "bank")


def test_printed_figure_must_appear_once():
    assert blocks.read_printed("noise_uv = 1.316483e+02\ntint_ns = 7.9\n", ["noise_uv"], "noise") == {"noise_uv": 131.6483}
    with pytest.raises(simulate.SimulationError):
        blocks.read_printed("noise_uv failed: the latch did not fire at 1 mV\n", ["noise_uv"], "noise")
    with pytest.raises(simulate.SimulationError):
        blocks.read_printed("tap0_ns = 5.9\ntap0_ns = 6.1\n", ["tap0_ns"], "delay_taps")


def offset_log(broken=0, ends=2, low=-2.0e-5, high=-1.0e-5):
    return (f"result_broken = {broken}\nresult_ends = {ends}\nresult_low_diff = {low}\n"
            f"result_high_diff = {high}\nresult_supply = 1.08\n")


def test_offset_is_the_middle_of_the_last_bracket():
    trip, supply = blocks.offset_from_log(offset_log(), "offset")
    assert trip == pytest.approx(-1.5e-5)
    assert supply == 1.08


@pytest.mark.parametrize("log", [offset_log(broken=1), offset_log(ends=1), offset_log(low=1e-5, high=-1e-5),
                                 offset_log(low=-1e-3, high=1e-3), offset_log()[:40]])
def test_offset_log_that_did_not_converge_fails(log):
    with pytest.raises(simulate.SimulationError):
        blocks.offset_from_log(log, "offset")


def test_analysis_temperature_is_checked():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    blocks.check_temperature(log, 27, "bank_trim")
    with pytest.raises(simulate.SimulationError):
        blocks.check_temperature(log + "Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n", 27, "bank_trim")
    with pytest.raises(simulate.SimulationError):
        blocks.check_temperature("Circuit: x\n", 27, "bank_trim")


# DECKS

def test_bench_deck_drops_cells_and_supply_value():
    text = blocks.bench_deck(setting(), "offset.sp")
    assert "../cells/" not in text
    assert ".param vdd=1.2\n" not in text.split(HAND_HEADER)[1]
    assert text.startswith("* Comparator input-referred offset") and text.rstrip().endswith(".end")
    assert text.count(".end\n") == 1


def test_each_bank_copy_selects_its_level_groups():
    body = blocks.bank_body()
    for level in range(len(blocks.LEVEL_VOLTS)):
        for group, pin in enumerate(blocks.GROUPS):
            source = "select" if group < level else "deselect"
            assert f"x{pin}_{level} {pin}_{level} {source} vdd 0 sg13g2_buf_1" in body
    assert "vtx_4 source_4 0 pwl(0 0 200n 0 300n 30)" in body


def test_tap_pins_carry_the_code():
    lines = blocks.trim_pins(52, "k52", "vdrive")
    levels = [line.split()[-1] for line in lines if line.startswith("v")]
    assert levels == ["0", "0", "{vdd}", "0", "{vdd}", "{vdd}", "0"]


# FILES

def complete():
    return {"corner": "tt", "vdd": 1.2, "temp": 27, "bank_ratio": [0.08, 0.05, 0.04, 0.03, 0.027],
            "bank_ratio_trim": [0.08, 0.05, 0.04, 0.03, 0.027], "bank_reset_offset_v": [0.0] * 5,
            "bank_reset_offset_v_trim": [0.0] * 5, "tap_v": {"3": 0.6, "52": 0.8, "91": 0.95},
            "tap_v_trim": {"3": 0.6, "52": 0.8, "91": 0.95}, "offset_trim_mv": 0.0, "noise_uv": 130.0,
            "delay_trim": 7, "tap_delay_ns": [5.9, 11.1, 16.4, 21.8], "run_delay_ns": 0.12, "offset_mv": 0.0,
            "offset_sigma_mv": 1.2}


def test_parameters_survive_a_round_trip(tmp_path):
    blocks.write_json(complete(), tmp_path / "blocks.json")
    assert blocks.read_json(tmp_path / "blocks.json") == complete()


@pytest.mark.parametrize("change", [
    lambda parameters: parameters.pop("offset_sigma_mv"),
    lambda parameters: parameters["bank_ratio"].pop(),
    lambda parameters: parameters["tap_v"].pop("91"),
    lambda parameters: parameters.update(tap_delay_ns=[5.9]),
])
def test_incomplete_parameters_fail(change, tmp_path):
    parameters = complete()
    change(parameters)
    with pytest.raises(ParameterError):
        blocks.write_json(parameters, tmp_path / "blocks.json")


def test_static_parameters_can_be_kept_alone(tmp_path):
    parameters = complete()
    del parameters["offset_mv"], parameters["offset_sigma_mv"]
    blocks.write_json(parameters, tmp_path / "static.json", required=blocks.STATIC_KEYS)
    assert blocks.read_json(tmp_path / "static.json", required=blocks.STATIC_KEYS) == parameters
    with pytest.raises(ParameterError):
        blocks.read_json(tmp_path / "static.json")


def test_unreadable_file_fails(tmp_path):
    (tmp_path / "blocks.json").write_text("{\"corner\": ")
    with pytest.raises(ParameterError):
        blocks.read_json(tmp_path / "blocks.json")
    with pytest.raises(ParameterError):
        blocks.read_json(tmp_path / "missing.json")


# OFFSET RUNS

def good_offset_run(name):
    return "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + offset_log().replace("1.08", "1.2")


def test_timestep_failure_is_run_again_at_the_finer_step(monkeypatch):
    decks = []

    def run(setting, name, deck):
        decks.append(deck)
        if len(decks) == 1:
            raise simulate.SimulationError(f"{name}: Timestep too small; time = 1.9e-08")
        return good_offset_run(name)

    monkeypatch.setattr(simulate, "run", run)
    repeated = []
    assert blocks.offset(setting(), 0.8, name="offset_seed25", repeated=repeated) == pytest.approx(-0.015)
    assert repeated == ["offset_seed25"]
    assert " 0 0.1n" in decks[0] and " 0 0.05n" in decks[1]


@pytest.mark.parametrize("message", ["Timestep too small; time = 1.9e-08", "Error: measure dec_now failed"])
def test_offset_run_that_keeps_failing_fails(monkeypatch, message):
    def run(setting, name, deck):
        raise simulate.SimulationError(f"{name}: {message}")

    monkeypatch.setattr(simulate, "run", run)
    with pytest.raises(simulate.SimulationError):
        blocks.offset(setting(), 0.8, repeated=[])


def test_sample_bisects_about_the_centre_without_end_trials():
    control = blocks.offset_control(0.8, 0.1, 0.8 - 0.5e-3, blocks.SAMPLE_SPAN_V, blocks.SAMPLE_STEPS, blocks.SAMPLE_TIMING)
    assert "let low = 0.7915" in control and "let high = 0.8075" in control
    assert "let step = 2" in control and f"while step < {blocks.SAMPLE_STEPS + 2}" in control
    assert "find v(dec) at=28n" in control and "tran 0.1n 30n 0 0.1n" in control and "at=2.5n" in control
    assert "pulse(0 {vdd} 2.9n 200p 200p 45n 200n)" in blocks.offset_body(0.8, blocks.SAMPLE_TIMING)
    full = blocks.offset_control(0.8)
    assert "let step = 0" in full and "find v(dec) at=70n" in full and "let low = 0.736" in full
    assert "tran 0.1n 75n 0 0.1n" in full and "at=9.5n" in full


@pytest.mark.parametrize("deck", ["offset.sp", "decide.sp", "noise.sp"])
def test_offset_runs_drive_inn_as_the_comparator_benches_do(deck):
    names = [line.split()[0] for line in blocks.REFERENCE_OUTPUT]
    lines = (ROOT / "bench" / deck).read_text().splitlines()
    found = [line.split("$")[0].strip().replace(" ref ", " cm ") for line in lines if line.split()[:1] and line.split()[0] in names]
    assert found == list(blocks.REFERENCE_OUTPUT)
    on_inn = [line.split()[0] for line in blocks.offset_body(0.8).splitlines() if "inn" in line.split()[1:3]]
    assert on_inn == ["Xdut", "Xrmux", "Xhold", "Xnear"]


def test_offset_network_follows_the_comparator_so_seeds_draw_alike():
    names = [line.split()[0] for line in blocks.offset_body(0.8).splitlines()]
    assert names[-len(blocks.REFERENCE_OUTPUT):] == [line.split()[0] for line in blocks.REFERENCE_OUTPUT]
    lines = [line.split()[0] for line in (ROOT / "bench" / "offset.sp").read_text().splitlines() if line.startswith("X")]
    assert lines.index("Xrstring") > lines.index("Xvalidload") > lines.index("Xdut")


def test_sample_outside_its_span_is_run_over_the_full_span(monkeypatch):
    decks = []

    def run(setting, name, deck):
        decks.append((name, deck))
        if len(decks) == 1:
            return good_offset_run(name).replace("result_ends = 2", "result_ends = 1")
        return good_offset_run(name)

    monkeypatch.setattr(simulate, "run", run)
    repeated = []
    assert blocks.offset(setting(), 0.8, name="offset_seed7", repeated=repeated, centre_mv=0.2) == pytest.approx(-0.015)
    assert repeated == ["offset_seed7"]
    assert [name for name, _ in decks] == ["offset_seed7", "offset_seed7_full"]
    assert "let step = 2" in decks[0][1] and "let step = 0" in decks[1][1]


def test_full_span_outside_fails(monkeypatch):
    monkeypatch.setattr(simulate, "run", lambda setting, name, deck: good_offset_run(name).replace("result_ends = 2", "result_ends = 0"))
    with pytest.raises(simulate.SimulationError, match="outside"):
        blocks.offset(setting(), 0.8, repeated=[])
