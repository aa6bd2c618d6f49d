import json
import shutil
from pathlib import Path

import pytest

from shale_lock import datasheet

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet_signoff"
NOISE = ROOT / "tests" / "cases" / "datasheet_noise"
LABEL = "test run of the datasheet cases"
NOISE_LABEL = "test run of vco_noise"


def generate(tmp_path, signoff=CASE, noise=NOISE):
    out = tmp_path / "datasheet.md"
    extra = ["--noise", str(noise), "--noise-run", NOISE_LABEL] if noise else []
    code = datasheet.main(["--run", LABEL, "--signoff", str(signoff), "--out", str(out)] + extra)
    return code, (out.read_text() if out.is_file() else "")


def row_line(text, row):
    lines = [line for line in text.splitlines() if line.startswith(f"| {row} |")]
    assert len(lines) == 1, row
    return lines[0]


def copy_case(tmp_path):
    signoff = tmp_path / "signoff"
    shutil.copytree(CASE, signoff)
    return signoff


def edit_report(signoff, config, change):
    path = signoff / config / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def item(report, name):
    return next(entry for entry in report["checks"]["spec"]["items"] if entry["name"] == name)


def test_header_names_the_run(tmp_path):
    code, text = generate(tmp_path)
    assert code == 0
    lines = text.splitlines()
    assert lines[0] == "# Shale-lock datasheet"
    assert "shale_lock/datasheet.py" in lines[2] and LABEL in lines[2]
    assert "must not be edited by hand" in lines[2]
    assert "FAIL for shale_lock and PASS for vco_core" in text


def test_every_row_of_the_run_is_shown(tmp_path):
    _, text = generate(tmp_path)
    for config in datasheet.CONFIGS:
        for line in datasheet.read_table(CASE / config / "spec" / "table.md"):
            assert f"| {line['Row']} |" in text, line["Row"]


def test_verdicts_are_signoff_own(tmp_path):
    _, text = generate(tmp_path)
    assert "| 9.711 us | slow | 8.8103 to 9.7106 us | at most 15 us | pass |" in row_line(text, "lock_time")
    assert "| 251.5 ps | fast | 19.127 to 251.5 ps | at most 200 ps | fail |" in row_line(text, "phase_offset")
    assert "| -0.2500 ns | tt |  | at least 0 ns | fail |" in row_line(text, "logic_setup_slack")
    assert "| missed (stretch, gates nothing) |" in row_line(text, "vctrl_ripple")
    assert "| not measured |" in row_line(text, "band_overlap_mismatch")
    assert "| fail |" in row_line(text, "band_overlap_mismatch")
    # met within its limit, but signoff fails it for its single corner
    assert "| 72.68 deg | tt |  | at least 45 deg | fail |" in row_line(text, "pump_amplifier_stability")
    assert "- pump_amplifier_stability: measured only at tt" in text
    assert "| open (pending) |" in row_line(text, "model_agreement")
    assert "- model_agreement: the model_agreement bench had no transistor lock" in text
    assert "| 236.2 MHz | slow | 236.2 to 358.84 MHz | at least 200 MHz | pass |" in row_line(text, "band_high")


def test_a_verdict_is_taken_as_signoff_gives_it(tmp_path):
    signoff = copy_case(tmp_path)
    edit_report(signoff, "shale_lock", lambda report: item(report, "lock_time").update(status="fail"))
    edit_report(signoff, "shale_lock", lambda report: item(report, "phase_offset").update(status="pass"))
    _, text = generate(tmp_path, signoff)
    assert "| at most 15 us | fail |" in row_line(text, "lock_time")
    assert "| at most 200 ps | pass |" in row_line(text, "phase_offset")


def test_worst_figure_is_the_report_own(tmp_path):
    signoff = copy_case(tmp_path)
    edit_report(signoff, "vco_core", lambda report: report["figures"].update({"spec.band_high": 358.84300543}))
    code, _ = generate(tmp_path, signoff)
    assert code != 0


def test_sources(tmp_path):
    _, text = generate(tmp_path)
    assert row_line(text, "band_high").endswith("| extracted |")
    assert row_line(text, "lock_time").endswith("| schematic with the core extracted |")
    assert row_line(text, "pump_amplifier_stability").endswith("| schematic |")
    assert row_line(text, "vctrl_every_n_high").endswith("| model |")
    assert row_line(text, "model_agreement").endswith("| model and schematic with the core extracted |")
    assert row_line(text, "logic_setup_slack").endswith("| extracted (the routed logic with its wiring) |")
    assert row_line(text, "logic_reset").endswith("| model (the RTL alone) |")


def test_bench_logs(tmp_path):
    _, text = generate(tmp_path)
    assert ("| PFD reset pulse width | ps | 210 | not measured | not measured "
            "| schematic, the model bench's block runs |") in text
    assert "| Kvco at mid-rail | MHz/V | not measured | not measured | not measured | schematic with the core" in text
    assert "98.40 uA at 160 MHz" in text
    assert "9.710 us at tt, not measured at slow" in text
    assert "Calibration picked band 5 at tt." in text


def test_noise_comes_from_the_run_named(tmp_path):
    _, text = generate(tmp_path)
    assert f"so these figures come from the {NOISE_LABEL}." in text
    assert "| Period jitter, rms | ps | 13.29 | 17.14 | not measured |" in text


def test_noise_without_its_run_is_not_measured(tmp_path):
    _, text = generate(tmp_path, noise=None)
    assert f"vco_noise did not run in the {LABEL}, so the estimate is not measured." in text
    assert "Period jitter, rms" not in text


def test_noise_folder_needs_its_run_name(tmp_path):
    with pytest.raises(SystemExit):
        datasheet.main(["--run", LABEL, "--signoff", str(CASE), "--out", str(tmp_path / "x.md"),
                        "--noise", str(NOISE)])


@pytest.mark.parametrize("missing", ["shale_lock/report.json", "vco_core/report.json",
                                     "shale_lock/spec/table.md", "shale_lock/spec/model/tt/command.log"])
def test_missing_file_fails(tmp_path, missing):
    signoff = copy_case(tmp_path)
    (signoff / missing).unlink()
    code, _ = generate(tmp_path, signoff)
    assert code != 0


def test_truncated_report_fails(tmp_path):
    signoff = copy_case(tmp_path)
    path = signoff / "shale_lock" / "report.json"
    path.write_text(path.read_text()[:-200])
    code, _ = generate(tmp_path, signoff)
    assert code != 0


@pytest.mark.parametrize("old, new", [
    ("| 9.7106 | us | slow |", "| 9.7l06 | us | slow |"),
    ("| at most 200 | 251.5 |", "| at most 2OO | 251.5 |"),
    ("| 0.7472 | V | fast | 0.5998 | 0.7472 | met |", "| 0.7472 | V | fast | 0.5998 | met |"),
])
def test_garbled_table_fails(tmp_path, old, new):
    signoff = copy_case(tmp_path)
    path = signoff / "shale_lock" / "spec" / "table.md"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    code, _ = generate(tmp_path, signoff)
    assert code != 0


def test_table_cut_short_fails(tmp_path):
    signoff = copy_case(tmp_path)
    path = signoff / "shale_lock" / "spec" / "table.md"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    code, _ = generate(tmp_path, signoff)
    assert code != 0


def test_row_missing_from_the_report_fails(tmp_path):
    signoff = copy_case(tmp_path)
    edit_report(signoff, "shale_lock", lambda report: report["checks"]["spec"]["items"].pop(1))
    code, _ = generate(tmp_path, signoff)
    assert code != 0


def test_row_unknown_to_the_configuration_fails(tmp_path):
    signoff = copy_case(tmp_path)
    edit_report(signoff, "shale_lock", lambda report: item(report, "logic_reset").update(name="logic_nokit"))
    code, _ = generate(tmp_path, signoff)
    assert code != 0


def test_table_reads_escaped_bars(tmp_path):
    path = tmp_path / "table.md"
    header = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n" + "|---" * 8 + "|\n"
    path.write_text(header + r"| a \| b | at most 1 | 0.5 | V | tt | 0.5 | 0.5 | met |" + "\n")
    assert datasheet.read_table(path)[0]["Row"] == "a | b"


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


def test_drift_figures_come_from_vco_bands(tmp_path):
    _, text = generate(tmp_path)
    assert "| Drift room | C | not measured | 37.50 | not measured |" in text
    assert "| Clock change with supply | MHz/V | not measured | -41.20 | not measured |" in text
    assert "| Band picked for 160 MHz |  | not measured | 9 | not measured |" in text


def test_drift_without_vco_bands_is_not_measured(tmp_path):
    signoff = copy_case(tmp_path)
    shutil.rmtree(signoff / "shale_lock" / "spec" / "vco_bands")
    _, text = generate(tmp_path, signoff=signoff)
    assert f"vco_bands printed no drift figures in the {LABEL}" in text


CROSSINGS = ROOT / "tests" / "cases" / "datasheet_crossings"
STEP = ROOT / "tests" / "cases" / "datasheet_supply_step"


def generate_with(tmp_path, extra):
    out = tmp_path / "datasheet.md"
    code = datasheet.main(["--run", LABEL, "--signoff", str(CASE), "--out", str(out)] + extra)
    return code, (out.read_text() if out.is_file() else "")


def test_crossings_come_from_every_folder_given(tmp_path):
    code, text = generate_with(tmp_path, ["--crossings", str(CROSSINGS / "a"), str(CROSSINGS / "b"),
                                          "--crossings-run", "test crossings"])
    assert code == 0
    assert "from vco_bands in the test crossings" in text
    header = next(line for line in text.splitlines() if line.startswith("| Figure | Unit | ss_hot |"))
    assert header.split(" | ")[2:4] == ["ss_hot", "ss_cold_high"]
    assert "| Drift room | C | 75 | not measured | 125 | not measured | not measured | not measured |" in text
    assert "| Clock change with supply | MHz/V | 68.40 | not measured | -85.60 |" in text


def test_crossing_in_two_folders_fails(tmp_path):
    code, _ = generate_with(tmp_path, ["--crossings", str(CROSSINGS / "a"), str(CROSSINGS / "a"),
                                       "--crossings-run", "test crossings"])
    assert code == 1


def test_no_crossings_are_said_so(tmp_path):
    _, text = generate_with(tmp_path, [])
    assert "No crossing runs were given to this datasheet" in text
    assert "No supply_step run was given to this datasheet" in text


def test_supply_step_figures_per_corner(tmp_path):
    code, text = generate_with(tmp_path, ["--supply-step", str(STEP), "--supply-step-run", "test step"])
    assert code == 0
    assert "(supply_step in the test step, schematic with the core extracted)" in text
    assert "| Lock high throughout |  | yes | no | not measured |" in text
    assert "| its error against 6.25 ns | % | 0.8000 | -4 | not measured |" in text
    assert "| Worst window count error from the down edge | cycles | 0.4200 | 2.500 | not measured |" in text


def test_supply_step_without_figures_is_not_measured(tmp_path):
    code, text = generate_with(tmp_path, ["--supply-step", str(tmp_path / "none"),
                                          "--supply-step-run", "test step"])
    assert code == 0
    assert "supply_step printed no figures in the test step, so the step is not measured." in text


@pytest.mark.parametrize("extra", [["--crossings", str(CROSSINGS / "a")], ["--supply-step", str(STEP)]])
def test_folders_need_their_run_names(tmp_path, extra):
    with pytest.raises(SystemExit):
        generate_with(tmp_path, extra)
