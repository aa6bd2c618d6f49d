import pytest

from shale_lock import model_bench
from shale_lock.model_bench import ModelError

N_FIRST, N_LAST = 8, 11


def line(draw, n, locked=1, lock_us=9.0, vctrl_v=0.6, band=5, closing_pct=-1.0):
    return (f"run draw={draw} n={n} locked={locked} lock_us={lock_us:.4f} vctrl_v={vctrl_v:.5f} "
            f"band={band} closing_pct={closing_pct:.3f}")


def output(lines):
    return "\n".join(lines + ["done"]) + "\n"


def passing_draw(draw):
    return [line(draw, n) for n in range(N_FIRST, N_LAST + 1)]


def nominal(values):
    """Draw 0 with (locked, lock_us, vctrl_v) at each N."""
    return [line(0, n, locked, lock_us, vctrl_v) for n, (locked, lock_us, vctrl_v) in
            zip(range(N_FIRST, N_LAST + 1), values)]


def figures(lines, draws):
    return model_bench.figures(model_bench.parse_runs(output(lines)), draws, N_FIRST, N_LAST)


# ROWS OF THE CORNER

def test_known_answer():
    lines = nominal([(1, 9.1, 0.52), (1, 9.7, 0.61), (1, 8.2, 0.70), (1, 9.3, 0.48)])
    result, failed = figures(lines + passing_draw(1), 1)
    assert result["vctrl_min_v"] == 0.48
    assert result["vctrl_max_v"] == 0.70
    assert result["lock_time_max_us"] == 9.7
    assert result["calibration_failures"] == 0 and failed == []
    assert result["unlocked_runs_nominal"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_either_order(order):
    values = [(1, 9.1, 0.41), (1, 12.5, 0.55), (1, 8.0, 0.62), (1, 10.0, 0.79)][::order]
    result, _ = figures(nominal(values), 0)
    assert result["vctrl_min_v"] == 0.41
    assert result["vctrl_max_v"] == 0.79
    assert result["lock_time_max_us"] == 12.5


def test_nominal_run_that_never_locks_fails_the_lock_time_row():
    values = [(1, 9.0, 0.5), (0, 15.0, 0.9), (1, 9.2, 0.6), (1, 9.1, 0.55)]
    result, _ = figures(nominal(values), 0)
    assert result["lock_time_max_us"] > model_bench.LOCK_LIMIT_US
    assert result["unlocked_runs_nominal"] == 1
    # an unlocked run's vctrl is not a lock voltage
    assert result["vctrl_max_v"] == 0.6


def test_nominal_runs_every_n_despite_failures():
    values = [(1, 9.0, 0.2), (1, 9.1, 0.5), (1, 9.2, 0.6), (1, 9.3, 0.55)]
    result, _ = figures(nominal(values), 0)
    assert result["vctrl_min_v"] == 0.2
    with pytest.raises(ModelError):
        figures(nominal(values)[:1], 0)


# PROCESS DRAWS

def test_draw_stopped_at_its_first_failure_counts_once():
    lines = (passing_draw(0)
             + [line(1, 8), line(1, 9, vctrl_v=0.9)]
             + passing_draw(2)
             + [line(3, 8, locked=0, lock_us=16.0)]
             + [line(4, 8), line(4, 9), line(4, 10), line(4, 11, lock_us=15.2)])
    result, failed = figures(lines, 4)
    assert failed == [1, 3, 4]
    assert result["calibration_failures"] == 3


def test_run_fails_on_each_limit():
    run = {"locked": True, "lock_us": 15.0, "vctrl_v": 0.35}
    assert not model_bench.run_fails(run)
    assert not model_bench.run_fails(dict(run, vctrl_v=0.85))
    assert model_bench.run_fails(dict(run, locked=False))
    assert model_bench.run_fails(dict(run, lock_us=15.0001))
    assert model_bench.run_fails(dict(run, vctrl_v=0.3499))
    assert model_bench.run_fails(dict(run, vctrl_v=0.8501))


def test_failures_count_process_draws_alone():
    # draw 0 runs every N and fails at two here, but only process draws are counted
    lines = (nominal([(1, 9.0, 0.2), (1, 9.0, 0.9), (1, 9.0, 0.5), (1, 9.0, 0.5)])
             + [line(1, 8, vctrl_v=0.2)])
    result, failed = figures(lines, 1)
    assert failed == [1] and result["calibration_failures"] == 1


@pytest.mark.parametrize("draw_lines", [
    [line(1, 8), line(1, 9)],                                   # passed, stopped early
    [line(1, 8, vctrl_v=0.9), line(1, 9)],                      # runs on past a failure
    [line(1, 8, vctrl_v=0.9), line(1, 9, vctrl_v=0.9)],         # fails at two N
    [line(1, 8), line(1, 10), line(1, 11), line(1, 9)],         # N out of order
    [line(1, 9), line(1, 10), line(1, 11)],                     # first N missing
    [line(1, 8), line(1, 8), line(1, 9), line(1, 10), line(1, 11)],
])
def test_records_missing_or_misplaced_fail(draw_lines):
    with pytest.raises(ModelError):
        figures(passing_draw(0) + draw_lines, 1)


def test_missing_or_extra_draw_fails():
    with pytest.raises(ModelError):
        figures(passing_draw(0) + passing_draw(2), 2)
    with pytest.raises(ModelError):
        figures(passing_draw(0) + passing_draw(1) + passing_draw(2), 1)


# OUTPUT READING

def test_records_are_read():
    runs = model_bench.parse_runs("VCD info\n" + output([line(0, 16, 1, 8.81, 0.6123, 5, -2.5)])
                                  + "benches/model_sweep.sv:132: $finish called at 4521000000 (1fs)\n")
    assert runs == [{"draw": 0, "n": 16, "locked": True, "lock_us": 8.81, "vctrl_v": 0.6123,
                     "band": 5, "closing_pct": -2.5}]


@pytest.mark.parametrize("text", [
    "",
    "\n".join(passing_draw(0)) + "\n",
    "\n".join(passing_draw(0)) + "\nrun draw=1 n=8 locked=1 lock_us=9.0",
    output(passing_draw(0) + ["run draw=1 n=8 locked=1 lock_us=9.0 vctrl_v=0.6 band=5"]),
    output(passing_draw(0) + [line(1, 8).replace("vctrl_v=0.60000", "vctrl_v=O.6")]),
    output(passing_draw(0) + [line(1, 8).replace("vctrl_v=0.60000", "vctrl_v=nan")]),
    output(passing_draw(0)) + line(1, 8) + "\n",
])
def test_truncated_or_garbled_output_fails(text):
    with pytest.raises(ModelError):
        model_bench.parse_runs(text)
