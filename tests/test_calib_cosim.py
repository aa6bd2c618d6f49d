import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBRARY = ROOT / "build" / "cosim" / "calib_cosim.so"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

EN_RISE_US = 0.2
REF_PERIOD_US = 0.1
SIGNALS = ["ref", "hold", "pfd_en", "div_rst_n", "band0", "band1", "band2", "band3",
           "nd0", "nd1", "nd2", "nd3", "nd4", "lock"]
FAILURE_WORDS = re.compile(r"error|failed|cannot|can't|not found", re.IGNORECASE)


# HELPERS

@pytest.fixture(scope="module")
def library():
    result = subprocess.run(["make"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert LIBRARY.is_file()
    return LIBRARY


def run_deck(folder, deck_name, output_name, stop_us):
    log = folder / "ngspice.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=dict(os.environ, PDK_ROOT=str(PDK_ROOT)))
    text = log.read_text()
    assert result.returncode == 0, text
    bad = [line for line in text.splitlines() if FAILURE_WORDS.search(line)]
    assert not bad, "\n".join(bad)
    return read_waveforms(folder / output_name, stop_us)


def read_waveforms(path, stop_us):
    assert path.is_file(), f"{path} was not written"
    with open(path) as handle:
        header = handle.readline().split()
    assert header == ["time"] + [f"v({name})" for name in SIGNALS], header
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    assert data.shape[1] == len(header)
    assert data[-1, 0] * 1e6 > 0.99 * stop_us, "the run stopped early"
    waves = {name: data[:, index + 1] for index, name in enumerate(SIGNALS)}
    waves["time_us"] = data[:, 0] * 1e6
    return waves


def run_search(tmp_path, stop_us=8.5, **params):
    values = {"vdd": 1.2, "n_value": 16, "n_high": None, "vco_base": 64e6,
              "ref_stop": 1, "ref_resume": 2, "en_fall": 1, "shift_time": 1, "shift_code": 0}
    values.update(params)
    if values["n_high"] is None:
        values["n_high"] = values["vdd"]
    deck = (CASES / "calib_search.cir").read_text()
    deck = deck.replace("$ROOT", str(ROOT))
    param_line = ".param " + " ".join(f"{key}={value}" for key, value in values.items())
    deck, count = re.subn(r"^\.param .*$", param_line, deck, count=1, flags=re.MULTILINE)
    assert count == 1
    deck, count = re.subn(r"^tran 1n .*$", f"tran 1n {stop_us}u", deck, count=1, flags=re.MULTILINE)
    assert count == 1
    (tmp_path / "calib_search.cir").write_text(deck)
    waves = run_deck(tmp_path, "calib_search.cir", "calib_search.txt", stop_us)
    waves["vdd"] = values["vdd"]
    return waves


def edges(waves, name):
    """Times (us) and new levels of every crossing of vdd/2."""
    level = waves[name] > waves["vdd"] / 2
    index = np.nonzero(np.diff(level.astype(int)))[0] + 1
    return [(waves["time_us"][i], int(level[i])) for i in index]


def rising(waves, name):
    return [time for time, level in edges(waves, name) if level == 1]


def falling(waves, name):
    return [time for time, level in edges(waves, name) if level == 0]


def level_at(waves, name, time_us):
    index = np.searchsorted(waves["time_us"], time_us)
    return int(waves[name][index] > waves["vdd"] / 2)


def band_at(waves, time_us):
    return sum(level_at(waves, f"band{bit}", time_us) << bit for bit in range(4))


def n_div_at(waves, time_us):
    return sum(level_at(waves, f"nd{bit}", time_us) << bit for bit in range(5))


def loop_close_time(waves):
    hold_falls = [time for time in falling(waves, "hold") if time > EN_RISE_US]
    assert len(hold_falls) >= 1, "hold never fell"
    return hold_falls[0]


# SEARCH

@pytest.mark.parametrize("n_value, vco_base, expected_band", [
    (16, 64e6, 8),    # band 8 is exactly 8N
    (16, 57e6, 9),    # band k+1 is nearer 8N than band k
    (8, 82e6, 0),     # every bit cleared, band 0 is nearer
    (20, 20e6, 15),   # every bit kept
    (19, 57e6, 11),
])
def test_search_ends_in_nearest_band(library, tmp_path, n_value, vco_base, expected_band):
    waves = run_search(tmp_path, stop_us=6.6, n_value=n_value, vco_base=vco_base)
    closed = loop_close_time(waves)
    assert band_at(waves, closed + 0.1) == expected_band
    assert band_at(waves, waves["time_us"][-1]) == expected_band


def test_loop_closes_on_one_reference_edge(library, tmp_path):
    waves = run_search(tmp_path, stop_us=6.6)
    closed = loop_close_time(waves)
    pfd_rise = rising(waves, "pfd_en")
    reset_release = rising(waves, "div_rst_n")
    assert len(pfd_rise) == 1 and len(reset_release) == 1
    assert abs(pfd_rise[0] - closed) < 1e-4
    assert abs(reset_release[0] - closed) < 1e-4

    # about 0.5 ns after a reference edge, well before the next one
    last_ref = max(time for time in rising(waves, "ref") if time <= closed)
    assert 0 < closed - last_ref < 0.002


def test_step_timing(library, tmp_path):
    waves = run_search(tmp_path, stop_us=6.6)

    # synchroniser and n sampling, then 8 periods of precharge
    band3_rise = rising(waves, "band3")[0] - EN_RISE_US
    assert 1.05 < band3_rise < 1.25

    # one bit every 10 periods
    for bit, steps in ((2, 1), (1, 2), (0, 3)):
        assert rising(waves, f"band{bit}")[0] - EN_RISE_US == pytest.approx(band3_rise + steps, abs=1e-3)

    # 0.3 + 0.8 + 5.0 us in the lock time budget
    closed = loop_close_time(waves) - EN_RISE_US
    assert closed == pytest.approx(band3_rise + 5.0, abs=1e-3)
    assert 6.0 < closed < 6.3
    assert level_at(waves, "hold", 1.0) == 1
    assert level_at(waves, "pfd_en", 1.0) == 0
    assert level_at(waves, "div_rst_n", 1.0) == 0


def test_lock_after_two_windows(library, tmp_path):
    waves = run_search(tmp_path, stop_us=8.5)
    closed = loop_close_time(waves)
    lock_rise = rising(waves, "lock")
    assert len(lock_rise) == 1
    assert lock_rise[0] - closed == pytest.approx(2 * 9 * REF_PERIOD_US, abs=1e-3)
    assert level_at(waves, "lock", closed - 0.05) == 0


def test_no_lock_restarts_precharge(library, tmp_path):
    # band 8 gives 125 counts against 128, so lock never rises
    waves = run_search(tmp_path, stop_us=15.6, vco_base=60e6)
    closed = loop_close_time(waves)
    assert not rising(waves, "lock")
    hold_rise = [time for time in rising(waves, "hold") if time > closed]
    assert hold_rise and hold_rise[0] - closed == pytest.approx(8 * 9 * REF_PERIOD_US, abs=1e-3)

    # 8 periods of precharge, then the bit 3 step sets bit 2
    restart = [time for time in rising(waves, "band2") if time > hold_rise[0]]
    assert restart and restart[0] - hold_rise[0] == pytest.approx(18 * REF_PERIOD_US, abs=1e-3)


def test_lock_lost_after_rising_restarts_precharge(library, tmp_path):
    # lock rises at band 8, then the VCO moves up by 6 MHz, so every count misses 8N
    waves = run_search(tmp_path, stop_us=19.3, shift_time=9e-6, shift_code=0.5)
    closed = loop_close_time(waves)
    lock_rise = rising(waves, "lock")
    lock_fall = falling(waves, "lock")
    assert lock_rise and lock_rise[0] < 9.0
    assert lock_fall and lock_fall[0] > 9.0

    # eight missed windows at most, plus the window in which the shift falls
    hold_rise = [time for time in rising(waves, "hold") if time > closed]
    assert hold_rise, "calibration never restarted after lock was lost"
    assert lock_fall[0] < hold_rise[0] < 9.0 + 10 * 9 * REF_PERIOD_US
    # 8 periods of precharge, then the bit 3 step sets bit 2
    restart = [time for time in rising(waves, "band2") if time > hold_rise[0]]
    assert restart and restart[0] - hold_rise[0] == pytest.approx(18 * REF_PERIOD_US, abs=1e-3)


# N AND THRESHOLDS

@pytest.mark.parametrize("n_value, expected", [(3, 8), (8, 8), (19, 19), (20, 20), (31, 20)])
def test_n_is_limited(library, tmp_path, n_value, expected):
    waves = run_search(tmp_path, stop_us=1.0, n_value=n_value)
    assert n_div_at(waves, 0.9) == expected


def test_bridge_thresholds_follow_vdd(library, tmp_path):
    # 0.55 V is a one at vdd = 1.0 V and a zero at vdd = 1.2 V
    for vdd, expected in ((1.0, 16), (1.2, 8)):
        folder = tmp_path / f"vdd_{vdd}"
        folder.mkdir()
        waves = run_search(folder, stop_us=1.0, vdd=vdd, n_high=0.55)
        assert n_div_at(waves, 0.9) == expected, f"vdd = {vdd} V"


# ENABLE AND WATCHDOG

def test_enable_low_resets_at_once(library, tmp_path):
    waves = run_search(tmp_path, stop_us=8.7, en_fall=8.52e-6)
    assert level_at(waves, "lock", 8.5) == 1
    for name in ("lock", "pfd_en", "div_rst_n"):
        assert falling(waves, name)[-1] == pytest.approx(8.52, abs=0.002), name
    assert rising(waves, "hold")[-1] == pytest.approx(8.52, abs=0.002)
    assert band_at(waves, 8.53) == 0
    assert n_div_at(waves, 8.53) == 8


def test_stopped_reference_restarts_at_precharge(library, tmp_path):
    waves = run_search(tmp_path, stop_us=12.5, ref_stop=9.02e-6, ref_resume=11.02e-6)
    lock_fall = falling(waves, "lock")
    assert len(lock_fall) == 1
    assert 9.0 < lock_fall[0] < 9.0 + 1.3
    hold_rise = [time for time in rising(waves, "hold") if time > 9.0]
    assert hold_rise and hold_rise[0] == pytest.approx(lock_fall[0], abs=1e-3)

    # no second n sampling: reset release, then 8 periods of precharge
    restart = [time for time in rising(waves, "band3") if time > 11.0]
    assert restart and 11.0 + 0.9 < restart[0] < 11.0 + 1.3


# SUBCIRCUIT WITH KIT BUFFERS

def test_subcircuit_pins(library, tmp_path):
    # signoff replaces $ROOT in the same way when it inlines the include
    netlist = (ROOT / "spice" / "calib.spice").read_text().replace("$ROOT", str(ROOT))
    (tmp_path / "calib.spice").write_text(netlist)
    (tmp_path / "calib_subckt.cir").write_text((CASES / "calib_subckt.cir").read_text())
    (tmp_path / ".spiceinit").write_text(
        f"osdi '{OSDI / 'psp103.osdi'}'\nosdi '{OSDI / 'psp103_nqs.osdi'}'\n")
    waves = run_deck(tmp_path, "calib_subckt.cir", "calib_subckt.txt", 1.45)
    waves["vdd"] = 1.2
    assert n_div_at(waves, 1.0) == 19
    assert band_at(waves, 1.3) == 0
    assert band_at(waves, 1.44) == 8
    assert 1.05 < rising(waves, "band3")[0] - EN_RISE_US < 1.25
    assert level_at(waves, "hold", 1.44) == 1
    assert level_at(waves, "pfd_en", 1.44) == 0
    assert level_at(waves, "div_rst_n", 1.44) == 0
    assert level_at(waves, "lock", 1.44) == 0
    assert waves["nd4"][-1] == pytest.approx(1.2, abs=0.01)
