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
