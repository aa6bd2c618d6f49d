from pathlib import Path

import numpy as np
import pytest

from bad_files import spoil
from shale_lock.model_blocks import (BITS, CODES, SCALARS, ModelBlocksError, band_spread, format_parameters,
                                     main, mismatch_header, nominal_estimate, read_parameters,
                                     relative_spread, setting_from_environment, slot_frequencies,
                                     solve_filter, vco_table, write_parameters)

CASES = Path(__file__).resolve().parent / "cases"


# PARAMETER FILE

def test_read_good_file():
    parameters = read_parameters(CASES / "model_blocks_good.txt")
    assert parameters.corner == "slow"
    assert parameters.vdd == pytest.approx(1.08)
    assert parameters.vctrl_points == pytest.approx([0.0, 0.20, 0.35, 0.50, 0.65, 0.80, 0.95])
    assert len(parameters.bands) == CODES
    assert parameters.bands[0][0] == pytest.approx(60e6)
    assert parameters.bands[15][6] == pytest.approx(308e6)
    assert parameters.pump_up[4][2] == pytest.approx(15.6e-6)
    assert parameters.pump_dn[0][0] == pytest.approx(0.97e-6)
    assert parameters.scalars["filter_r_ohm"] == pytest.approx(65e3)
    assert parameters.scalars["sigma_dn"] == pytest.approx(1.1e-2)
    assert parameters.mismatch_samples == 8


def test_round_trip_keeps_every_value(tmp_path):
    parameters = read_parameters(CASES / "model_blocks_good.txt")
    parameters.bands[3][2] = 123.456789e6
    parameters.pump_dn[2][5] = 4.321e-6
    write_parameters(tmp_path / "params.txt", parameters)
    again = read_parameters(tmp_path / "params.txt")
    assert again.bands[3][2] == pytest.approx(123.456789e6, rel=1e-6)
    assert again.pump_dn[2][5] == pytest.approx(4.321e-6, rel=1e-6)
    assert again.scalars == pytest.approx(parameters.scalars)
    assert format_parameters(again) == format_parameters(parameters)


def test_written_file_follows_the_format():
    text = format_parameters(read_parameters(CASES / "model_blocks_good.txt"))
    records = [line.split(" ") for line in text.splitlines() if not line.startswith("#")]
    names = [words[0] for words in records]
    assert names[:4] == ["corner", "vdd", "vctrl_points", "band"]
    assert names.count("band") == CODES and names.count("pump_up") == BITS and names.count("pump_dn") == BITS
    assert names[-len(SCALARS) - 1:] == [*SCALARS, "mismatch_samples"]
    for words in records:
        assert all(words), "fields are separated by single spaces"
    assert "pfd_reset_s 2.100000e-10" in text.splitlines()


@pytest.mark.parametrize("name, message", [
    ("model_blocks_missing.txt", "no such file"),
    ("model_blocks_missing_band.txt", r"band rows missing \[9\]"),
    ("model_blocks_nan.txt", "not finite"),
    ("model_blocks_truncated.txt", "missing"),
    ("model_blocks_short_row.txt", "band 4: 6 values, expected 7"),
    ("model_blocks_double_space.txt", "single spaces"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(ModelBlocksError, match=message):
        read_parameters(CASES / name)


@pytest.mark.parametrize("line, message", [
    ("sigma_step 3.000000e-02", "sigma_step missing"),
    ("mismatch_samples 8", "mismatch_samples missing"),
    ("corner slow", "corner missing"),
])
def test_missing_record_fails(tmp_path, line, message):
    text = (CASES / "model_blocks_good.txt").read_text().replace(line + "\n", "")
    (tmp_path / "params.txt").write_text(text)
    with pytest.raises(ModelBlocksError, match=message):
        read_parameters(tmp_path / "params.txt")


@pytest.mark.parametrize("old, new, message", [
    ("hold_v 6.000000e-01", "hold_v 6.000000e-01\nhold_v 6.000000e-01", "hold_v repeated"),
    ("vctrl_points 7 ", "vctrl_points 6 ", "count does not match"),
    ("filter_c1_f 1.300000e-11", "filter_c1_f 1.3e-1l", "not a number"),
    ("pfd_reset_s", "pfd_reset_ps", "unknown record"),
])
def test_garbled_record_fails(tmp_path, old, new, message):
    text = (CASES / "model_blocks_good.txt").read_text().replace(old, new, 1)
    (tmp_path / "params.txt").write_text(text)
    with pytest.raises(ModelBlocksError, match=message):
        read_parameters(tmp_path / "params.txt")


def test_writer_refuses_a_missing_or_infinite_value(tmp_path):
    parameters = read_parameters(CASES / "model_blocks_good.txt")
    parameters.scalars["sigma_up"] = float("inf")
    with pytest.raises(ModelBlocksError, match="sigma_up"):
        write_parameters(tmp_path / "params.txt", parameters)
    del parameters.scalars["sigma_up"]
    with pytest.raises(ModelBlocksError, match="sigma_up: missing"):
        write_parameters(tmp_path / "params.txt", parameters)
    parameters = read_parameters(CASES / "model_blocks_good.txt")
    parameters.pump_up.pop()
    with pytest.raises(ModelBlocksError, match="pump_up: 4 rows"):
        write_parameters(tmp_path / "params.txt", parameters)
    assert not (tmp_path / "params.txt").exists()


# SPREAD

def test_relative_spread_is_about_the_reference():
    assert relative_spread([1.02, 0.98], 1.0) == pytest.approx(0.02)
    # an offset counts, because nothing is removed
    assert relative_spread([1.03, 1.03], 1.0) == pytest.approx(0.03)
    assert relative_spread([2.0, 2.0], 1.0) == pytest.approx(1.0)


def test_band_spread_pools_codes_and_steps():
    nominal = 100e6 + 10e6 * np.arange(16)
    ring = nominal * 1.01  # every band 1% high, steps 1% large
    ring_steps = nominal.copy()
    ring_steps[8:] += 0.5e6  # one step 5% large
    sigma_ring, sigma_step = band_spread([ring, nominal], nominal)
    assert sigma_ring == pytest.approx(0.01 / np.sqrt(2))
    assert sigma_step == pytest.approx(0.01 / np.sqrt(2))
    sigma_ring, sigma_step = band_spread([ring_steps], nominal)
    assert sigma_step == pytest.approx(0.05 / np.sqrt(15))
    assert sigma_ring == pytest.approx(np.sqrt(np.mean((ring_steps / nominal - 1) ** 2)))


def test_band_spread_rejects_a_wrong_shape():
    with pytest.raises(ModelBlocksError, match="shape"):
        band_spread([[1.0, 2.0, 3.0]], [1.0, 2.0])


# FILTER

def admittance(frequencies, resistance, c1, c2):
    omega = 2 * np.pi * np.asarray(frequencies)
    return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * resistance * c1)


@pytest.mark.parametrize("frequencies", [(20e3, 200e3, 2e6), (2e6, 20e3, 200e3)])
def test_solve_filter_recovers_the_values(frequencies):
    resistance, c1, c2 = solve_filter(frequencies, admittance(frequencies, 65e3, 13e-12, 0.45e-12))
    assert resistance == pytest.approx(65e3, rel=1e-6)
    assert c1 == pytest.approx(13e-12, rel=1e-6)
    assert c2 == pytest.approx(0.45e-12, rel=1e-6)


def test_solve_filter_tells_the_capacitors_apart():
    frequencies = (20e3, 200e3, 2e6)
    resistance, c1, c2 = solve_filter(frequencies, admittance(frequencies, 32.5e3, 0.45e-12, 13e-12))
    assert (resistance, c1, c2) == pytest.approx((32.5e3, 0.45e-12, 13e-12), rel=1e-6)


def test_solve_filter_rejects_a_sign_or_a_misfit():
    frequencies = (20e3, 200e3, 2e6)
    with pytest.raises(ModelBlocksError):
        solve_filter(frequencies, -admittance(frequencies, 65e3, 13e-12, 0.45e-12))
    spoiled = admittance(frequencies, 65e3, 13e-12, 0.45e-12) * np.array([1.0, 1.2, 1.0])
    with pytest.raises(ModelBlocksError):
        solve_filter(frequencies, spoiled)


# RUN SET-UP

HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.option seed=1 reltol=1e-4 method=gear
.param vdd=1.2
"""


def test_mismatch_header_swaps_mos_sections_and_seed():
    text = mismatch_header(HEADER, 7)
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /kit/cornerMOShv.lib mos_tt_mismatch" in text
    assert ".lib /kit/cornerRES.lib res_typ\n" in text
    assert ".option seed=7 reltol=1e-4 method=gear" in text
    with pytest.raises(ModelBlocksError, match="mos_xx"):
        mismatch_header(HEADER.replace("mos_tt", "mos_x"), 7)


def test_missing_environment_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ModelBlocksError, match="SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_CORNER"):
        setting_from_environment()
    assert main([str(tmp_path / "params.txt")]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
    assert not (tmp_path / "params.txt").exists()


# VCO BAND TABLE

class BandRunner:
    """Writes the band deck's records for a ring whose frequency is true(code, vctrl)."""

    def __init__(self, folder, true, vdd=1.2, spoil=None):
        self.folder = folder
        self.setting = type("Setting", (), {"vdd": vdd})()
        self.true = true
        self.spoil = spoil
        self.runs = []

    def run(self, name, deck, vectors=(), seed=None, tolerate=()):
        assert deck == "vco_bands.sp"
        self.runs.append((name, vectors))
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        now, starts, stops, points = 60e-9, [], [], [(0.0, 0.0)]
        for code, level, settle, fmin in zip(vectors["slot_code"], vectors["slot_vctrl"],
                                             vectors["slot_settle"], vectors["slot_fmin"]):
            start = now + (1e-9 + settle if starts else 0.0)
            stop = start + 1.6 / fmin
            period = 1 / self.true(code, level)
            rise = start + 0.3 * period
            while rise + period / 2 + 20e-12 < stop:
                points += [(rise - 10e-12, 0.0), (rise + 10e-12, 1.2), (rise + period / 2 - 10e-12, 1.2),
                           (rise + period / 2 + 10e-12, 0.0)]
                rise += period
            starts.append(start)
            stops.append(stop)
            now = stop
        times, values = zip(*points)
        grid = np.unique(np.round(np.concatenate([times, [now]]), 15))
        write_records(folder / "vco_bands_trace.dat", {"time": grid, "out": np.interp(grid, times, values)})
        table = {"slot": np.arange(len(starts)), "table_code": vectors["slot_code"],
                 "table_vctrl": vectors["slot_vctrl"], "table_start": starts, "table_stop": stops}
        if self.spoil:
            self.spoil(table)
        write_records(folder / "vco_bands_slots.dat", table)
        return ""


def write_records(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<18}" for name in names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value: .10e}" for value in row) + "\n")


def ring(code, level):
    return 50e6 + 11e6 * code + 40e6 * level


POINTS = (0.0, 0.35, 0.85)


def estimates():
    return [[nominal_estimate(code, level) for level in POINTS] for code in range(CODES)]


def test_vco_table_puts_every_frequency_in_its_place(tmp_path):
    runner = BandRunner(tmp_path, ring)
    bands = vco_table(runner, "bands", POINTS, estimates(), (12e-9, 12e-9))
    expected = [[ring(code, level) for level in POINTS] for code in range(CODES)]
    np.testing.assert_allclose(bands, expected, rtol=1e-6)
    assert [name for name, _ in runner.runs] == ["bands"]


def test_vco_table_runs_a_short_slot_again(tmp_path):
    def slow_slot(code, level):
        return 0.6 * nominal_estimate(code, level) if (code, level) == (5, 0.35) else ring(code, level)

    runner = BandRunner(tmp_path, slow_slot)
    bands = vco_table(runner, "bands", POINTS, estimates(), (12e-9, 12e-9))
    assert bands[5][1] == pytest.approx(slow_slot(5, 0.35), rel=1e-6)
    assert bands[4][1] == pytest.approx(ring(4, 0.35), rel=1e-6)
    assert [name for name, _ in runner.runs] == ["bands", "bands_again"]
    assert runner.runs[1][1]["slot_code"] == [5]


def test_vco_table_fails_when_a_slot_is_short_twice(tmp_path):
    def stuck(code, level):
        return 1e6 if (code, level) == (7, 0.85) else ring(code, level)

    with pytest.raises(ModelBlocksError, match=r"bands_again: no whole vco_out period in slots \[0\]"):
        vco_table(BandRunner(tmp_path, stuck), "bands", POINTS, estimates(), (12e-9, 12e-9))


def test_slot_frequencies_take_rise_or_fall_pair(tmp_path):
    slots = [(0, 0.35)]
    write_records(tmp_path / "vco_bands_slots.dat", {"slot": [0, 1], "table_code": [0, 0], "table_vctrl": [0.35, 0.35],
                                                    "table_start": [10e-9, 40e-9], "table_stop": [30e-9, 50e-9]})
    # Falls at 12 and 20 ns end a period before the rises at 16 and 26 ns do
    times = [0, 11.9e-9, 12.1e-9, 15.9e-9, 16.1e-9, 19.9e-9, 20.1e-9, 25.9e-9, 26.1e-9, 60e-9]
    values = [1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2]
    write_records(tmp_path / "vco_bands_trace.dat", {"time": times, "out": values})
    with pytest.raises(ModelBlocksError, match="2 slots written, expected 1"):
        slot_frequencies(tmp_path, slots, 1.2)
    frequencies = slot_frequencies(tmp_path, slots + [(0, 0.35)], 1.2)
    assert frequencies == pytest.approx([1 / 8e-9, 0.0])


def wrong_code(table):
    table["table_code"] = list(table["table_code"])
    table["table_code"][3] += 1


def wrong_level(table):
    table["table_vctrl"] = list(table["table_vctrl"])
    table["table_vctrl"][1] = 0.5


@pytest.mark.parametrize("spoil, message", [
    (wrong_code, "slot 3 holds the wrong code"),
    (wrong_level, "slot 1 holds the wrong code or vctrl"),
])
def test_vco_table_rejects_bad_records(tmp_path, spoil, message):
    with pytest.raises(ModelBlocksError, match=message):
        vco_table(BandRunner(tmp_path, ring, spoil=spoil), "bands", POINTS, estimates(), (12e-9, 12e-9))


@pytest.mark.parametrize("name", ["vco_bands_trace.dat", "vco_bands_slots.dat"])
@pytest.mark.parametrize("how", ["missing", "empty", "truncated", "garbled"])
def test_slot_frequencies_reject_bad_files(tmp_path, name, how):
    runner = BandRunner(tmp_path, ring)
    slots = [(code, 0.35) for code in range(CODES)]
    runner.run("bands", "vco_bands.sp", {"slot_code": [code for code, _ in slots], "slot_vctrl": [0.35] * CODES,
                                         "slot_settle": [12e-9] * CODES, "slot_fmin": [40e6] * CODES})
    path = tmp_path / "bands" / name
    if how == "garbled":
        lines = path.read_text().splitlines(keepends=True)
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "eO", 1)
        path.write_text("".join(lines))
    else:
        spoil(path, how)
    with pytest.raises(ModelBlocksError):
        slot_frequencies(tmp_path / "bands", slots, 1.2)
