import importlib.util
import re

from sarbench.spice import ROOT

spec = importlib.util.spec_from_file_location("gen_guard", ROOT / "scripts" / "gen_guard.py")
gen_guard = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_guard)


def pwl_times(text):
    return [float(time) for time in re.findall(r"([0-9.]+)n [01]", text)]


def test_convert_guard_is_monotonic_and_ends_at_the_period():
    times = pwl_times(gen_guard.guard(16, 5, 8, 0.5, 16))
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times[-1] == 16000


def test_decision_windows_follow_cmpclk():
    times = gen_guard.corners(5, 8)
    assert times[0] == 5000.5
    assert times[-1] == 12012.5
    assert 5012.5 in times and 5012.7 not in times
    spacing = [later - earlier for earlier, later in zip(times, times[1:]) if 5000 < earlier < 5012.5]
    assert max(spacing) < 0.201
    assert not any(4000 < time < 5000 for time in times)


def test_clock_windows_follow_the_rising_edges():
    times = gen_guard.corners(5, 8, 0.5, 16)
    assert 500.6 in times and 502.6 in times
    assert 15500.6 in times and 16500.6 not in times
    spacing = [later - earlier for earlier, later in zip(times, times[1:]) if 500 < earlier < 502.6]
    assert max(spacing) < 0.101


def test_only_the_corners_alternate():
    text = gen_guard.guard(2, 1, 1)
    levels = re.findall(r"[0-9.]+n ([01])", text)
    assert levels[:4] == ["0", "1", "0", "1"]
    assert text.rstrip().endswith("RSTEPGUARD STEPGUARD 0 1meg")
