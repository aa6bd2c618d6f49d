import shutil
from pathlib import Path

import pytest

from shale_lock import datasheet

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet_signoff"
LABEL = "test run of the datasheet cases"


def generate(tmp_path, signoff=CASE):
    out = tmp_path / "datasheet.md"
    code = datasheet.main(["--run", LABEL, "--signoff", str(signoff), "--out", str(out)])
    return code, (out.read_text() if out.is_file() else "")


def table_lines(text, row, corner):
    return [line for line in text.splitlines()
            if line.startswith(f"| {row} |") and f"| {corner} |" in line]


def test_header_names_the_run(tmp_path):
    code, text = generate(tmp_path)
    assert code == 0
    lines = text.splitlines()
    assert lines[0] == "# Shale-lock datasheet"
    assert "shale_lock/datasheet.py" in lines[2] and LABEL in lines[2]
    assert "must not be edited by hand" in lines[2]


def test_every_row_is_shown(tmp_path):
    _, text = generate(tmp_path)
    for name in datasheet.CONFIGS:
        configuration = datasheet.read_configuration(ROOT, name)
        for row in configuration["rows"]:
            assert any(line.startswith(f"| {row.name} |") for line in text.splitlines()), row.name


def test_figures_are_judged_against_their_limits(tmp_path):
    _, text = generate(tmp_path)
    assert "| 33.90 ps | at most 200 ps | met |" in table_lines(text, "phase_offset", "tt")[0]
    assert "| 251.5 ps | at most 200 ps | missed |" in table_lines(text, "phase_offset", "fast")[0]
    assert "| at least 0 ns | missed" in table_lines(text, "logic_setup_slack", "tt")[0]
    assert "missed (stretch)" in table_lines(text, "vctrl_ripple", "tt")[0]
    mismatch = table_lines(text, "band_overlap_mismatch", "tt, 8 samples")[0]
    assert "0.4286 to 0.4864" in mismatch and "2 of 8 measured" in mismatch


def test_missing_values_are_not_measured(tmp_path):
    _, text = generate(tmp_path)
    assert "not measured" in table_lines(text, "lock", "slow")[0]
    assert "not measured" in table_lines(text, "band_high", "fast")[-1]


def test_sources(tmp_path):
    _, text = generate(tmp_path)
    assert "| extracted |" in table_lines(text, "band_high", "tt")[-1]
    assert "| schematic, core extracted |" in table_lines(text, "band_high", "tt")[0]
    assert "| schematic |" in table_lines(text, "pump_amplifier_stability", "tt")[0]
    assert "| model |" in table_lines(text, "vctrl_every_n_high", "tt")[0]
    assert "| routed logic |" in table_lines(text, "logic_route", "tt")[0]
    assert "| RTL |" in table_lines(text, "logic_reset", "tt")[0]


def test_bench_logs(tmp_path):
    _, text = generate(tmp_path)
    assert "| PFD reset pulse width | ps | 210 |" in text
    assert "98.40 uA at 160 MHz" in text
    assert "| Period jitter, rms | ps | 13.29 | not measured | not measured |" in text
    assert "Calibration picked band 5 at tt." in text


@pytest.mark.parametrize("missing", ["shale_lock/spec/values.csv", "vco_core/spec/values.csv",
                                     "shale_lock/spec/model/tt/command.log"])
def test_missing_file_fails(tmp_path, missing):
    signoff = tmp_path / "signoff"
    shutil.copytree(CASE, signoff)
    (signoff / missing).unlink()
    code, _ = generate(tmp_path, signoff)
    assert code != 0


def test_garbled_value_fails(tmp_path):
    signoff = tmp_path / "signoff"
    shutil.copytree(CASE, signoff)
    path = signoff / "vco_core" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("331.19616637", "33l.2"))
    code, _ = generate(tmp_path, signoff)
    assert code != 0


def test_limits_both_ways():
    low = datasheet.Row("c", "r", "", "b", "f", 0.35, None, "V", [], 0, False)
    high = datasheet.Row("c", "r", "", "b", "f", None, 0.85, "V", [], 0, False)
    assert datasheet.meets(low, 0.36) and not datasheet.meets(low, 0.34)
    assert datasheet.meets(high, 0.84) and not datasheet.meets(high, 0.86)
    assert datasheet.limit_text(low) == "at least 0.35 V"
    assert datasheet.limit_text(high) == "at most 0.85 V"


def test_band_table_reads_every_band(tmp_path):
    from shale_lock import plots
    points, bands = plots.read_band_table(ROOT / "tests" / "cases" / "datasheet_params_tt.txt")
    assert list(points) == [0.35, 0.85]
    assert bands.shape == (16, 2)
    assert bands[0][0] < bands[15][0] and bands[5][0] < bands[5][1]
    short = tmp_path / "short.txt"
    short.write_text("\n".join(line for line in
                               (ROOT / "tests" / "cases" / "datasheet_params_tt.txt").read_text().splitlines()
                               if not line.startswith("band 15")))
    with pytest.raises(plots.PlotError):
        plots.read_band_table(short)
    with pytest.raises(plots.PlotError):
        plots.read_band_table(tmp_path / "missing.txt")
