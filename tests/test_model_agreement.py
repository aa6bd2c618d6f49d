from pathlib import Path

import pytest

from shale_lock import measure, model_agreement, model_bench, model_blocks


def setting(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    folder = tmp_path / "run"
    folder.mkdir()
    return model_blocks.Setting(tmp_path, header, netlist, 1.2, "tt"), folder


def test_deck_sets_root_in_its_includes(tmp_path):
    config, folder = setting(tmp_path)
    model_agreement.transistor_deck(config, folder)
    for path in folder.iterdir():
        assert "$ROOT" not in path.read_text(), path.name
    calib = (folder / "calib.spice").read_text()
    assert str(model_agreement.ROOT / "build/cosim/calib_cosim.so") in calib
    assert f".include {folder / 'calib.spice'}" in (folder / "body.sp").read_text()


def test_deck_ends_soon_after_lock(tmp_path):
    config, folder = setting(tmp_path)
    model_agreement.transistor_deck(config, folder)
    body = (folder / "body.sp").read_text()
    assert ".csparam lock_tail = 0.2u" in body
    assert "3.2u" not in body.split("lock_tail")[1].splitlines()[0]


def test_missing_include_fails(tmp_path):
    with pytest.raises(model_bench.ModelError):
        model_agreement.with_root(".include $ROOT/spice/nokit.spice\n", tmp_path)


@pytest.mark.parametrize("line", [
    "Cannot open shared library $ROOT/build/cosim/calib_cosim.so: No such file",
    "Instance: a.xdut.xcal.acalib   Message: d_cosim failed to load simulation binary x.so.",
])
def test_a_logic_library_that_fails_to_load_voids_the_run(line):
    assert model_blocks.ERROR.search(line)


def write_trace(folder, lock_rise, band, end=15.41e-6):
    times = [0.0, 0.2e-6, 0.2005e-6, 0.201e-6, 5e-6]
    rows = [(t, 0.0 if t < 0.2005e-6 else 1.2, 0.0, band) for t in times]
    if lock_rise is not None:
        rows += [(lock_rise, 1.2, 0.0, band), (lock_rise + 1e-9, 1.2, 1.2, band),
                 (lock_rise + 0.2e-6, 1.2, 1.2, band)]
    else:
        rows.append((end, 1.2, 0.0, band))
    lines = [" time en lock band"] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path = folder / "pll_lock_slow.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_lock_read_from_the_trace(tmp_path):
    write_trace(tmp_path, 9.9e-6, 5.0)
    lock_us, band = model_agreement.read_lock(tmp_path, 1.2)
    assert lock_us == pytest.approx(9.9 - 0.2005, abs=2e-3)
    assert band == 5


def test_no_lock_gives_no_time(tmp_path):
    write_trace(tmp_path, None, 5.0)
    assert model_agreement.read_lock(tmp_path, 1.2) == (None, None)


def test_band_between_codes_fails(tmp_path):
    write_trace(tmp_path, 9.9e-6, 4.5)
    with pytest.raises(model_bench.ModelError):
        model_agreement.read_lock(tmp_path, 1.2)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_agreement.read_lock(tmp_path, 1.2)


def test_trace_cut_in_a_line_fails(tmp_path):
    path = write_trace(tmp_path, 9.9e-6, 5.0)
    path.write_text(path.read_text()[:-20])
    with pytest.raises(measure.MeasureError):
        model_agreement.read_lock(tmp_path, 1.2)


@pytest.mark.parametrize("lock_rise, end", [(None, 9e-6), (9.9e-6, None)])
def test_trace_ending_before_the_run_fails(tmp_path, lock_rise, end):
    path = write_trace(tmp_path, lock_rise, 5.0, end=end)
    if lock_rise is not None:
        path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(model_bench.ModelError):
        model_agreement.read_lock(tmp_path, 1.2)


def test_garbled_trace_fails(tmp_path):
    path = write_trace(tmp_path, 9.9e-6, 5.0)
    path.write_text(path.read_text().replace("1.2000000000e+00", "1.2OO0000000e+00", 1))
    with pytest.raises(measure.MeasureError):
        model_agreement.read_lock(tmp_path, 1.2)


# LOCK TIME ERROR

def test_error_is_relative_to_the_transistor_run():
    assert model_agreement.lock_time_error_pct(8.81, 9.71) == pytest.approx(9.2688, abs=1e-4)
    assert model_agreement.lock_time_error_pct(9.71, 8.81) == pytest.approx(10.2157, abs=1e-4)
    assert model_agreement.lock_time_error_pct(9.71, 9.71) == 0


@pytest.mark.parametrize("model_us, transistor_us", [(8.81, 0.0), (0.0, 9.71), (8.81, -9.71)])
def test_error_of_a_time_that_is_not_positive_fails(model_us, transistor_us):
    with pytest.raises(model_bench.ModelError):
        model_agreement.lock_time_error_pct(model_us, transistor_us)


# MODEL RUN

def model_output(lines):
    return "\n".join(lines) + "\n"


def test_model_record_at_n_16():
    text = model_output(["run draw=0 n=16 locked=1 lock_us=8.8100 vctrl_v=0.61230 band=5 closing_pct=-2.500",
                         "done"])
    runs = model_bench.parse_runs(text)
    record = model_bench.check_draws(runs, 0, model_agreement.N, model_agreement.N)[0][0]
    assert record["lock_us"] == 8.81 and record["band"] == 5


@pytest.mark.parametrize("lines", [
    [],
    ["done"],
    ["run draw=0 n=16 locked=1 lock_us=8.8100 vctrl_v=0.61230 band=5 closing_pct=-2.500"],
    ["run draw=0 n=16 locked=1 lock_us=8.81OO vctrl_v=0.61230 band=5 closing_pct=-2.500", "done"],
    ["run draw=0 n=15 locked=1 lock_us=8.8100 vctrl_v=0.61230 band=5 closing_pct=-2.500", "done"],
])
def test_missing_truncated_or_garbled_model_output_fails(lines):
    with pytest.raises(model_bench.ModelError):
        runs = model_bench.parse_runs(model_output(lines))
        model_bench.check_draws(runs, 0, model_agreement.N, model_agreement.N)
