from pathlib import Path

import pytest

from shale_lock import model_agreement, model_bench, model_blocks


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


def write_trace(folder, lock_rise, band):
    times = [0.0, 0.2e-6, 0.2005e-6, 0.201e-6, 5e-6]
    rows = [(t, 0.0 if t < 0.2005e-6 else 1.2, 0.0, band) for t in times]
    if lock_rise is not None:
        rows += [(lock_rise, 1.2, 0.0, band), (lock_rise + 1e-9, 1.2, 1.2, band),
                 (lock_rise + 0.2e-6, 1.2, 1.2, band)]
    lines = [" time en lock band"] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / "pll_lock_slow.txt").write_text("\n".join(lines) + "\n")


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
