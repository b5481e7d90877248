"""Known answers for benches/inl_fit.py: the INL fit of the CDS amplifier's ramp."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import inl_fit  # noqa: E402


def ramp(n=1001, gain=4.0, bow=0.0):
    """Column falling 1.7 -> 1.4 V, OUT = 0.9 + gain (1.7 - x) + bow * parabola (peak 1 at mid)."""
    xs = [1.7 - 0.3 * k / (n - 1) for k in range(n)]
    ys = [0.9 + gain * (1.7 - x) + bow * (1 - ((x - 1.55) / 0.15) ** 2) for x in xs]
    return xs, ys


def write(path, xs, ys, header="time xs time ys"):
    rows = [header] + [f"{k * 1e-8:.6e} {x:.9e} {k * 1e-8:.6e} {y:.9e}" for k, (x, y) in enumerate(zip(xs, ys))]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_straight_line_has_no_inl_and_its_gain():
    inl_pct, gain = inl_fit.fit(*ramp(gain=4.0))
    assert inl_pct == pytest.approx(0, abs=1e-9)
    assert gain == pytest.approx(4.0, rel=1e-9)


def test_gain_sign_follows_the_inverting_cds():
    xs, ys = ramp(gain=4.0)
    _, gain = inl_fit.fit(xs, [1.8 - (y - 0.9) for y in ys])   # OUT falling with the column
    assert gain == pytest.approx(-4.0, rel=1e-9)


def test_known_bow():
    # A parabola of peak 1.2 mV over the span: the best line sits 2/3 of the way up it, so the
    # largest deviation is 2/3 of 1.2 mV at mid span and at the ends: 0.8 mV / 1.2 V = 0.0667 %.
    inl_pct, _ = inl_fit.fit(*ramp(bow=1.2e-3))
    assert inl_pct == pytest.approx(100 * 0.8e-3 / 1.2, rel=2e-3)


def test_bow_twice_as_large_reads_twice_the_inl():
    small, _ = inl_fit.fit(*ramp(bow=1e-3))
    large, _ = inl_fit.fit(*ramp(bow=2e-3))
    assert large == pytest.approx(2 * small, rel=1e-6)


def test_worst_of_unequal_deviations_in_both_orders():
    xs, ys = ramp()
    ys_a = list(ys)
    ys_a[300] += 2e-3     # larger, early
    ys_a[700] -= 1e-3     # smaller, late
    ys_b = list(ys)
    ys_b[300] -= 1e-3     # smaller, early
    ys_b[700] += 2e-3     # larger, late
    inl_a, _ = inl_fit.fit(xs, ys_a)
    inl_b, _ = inl_fit.fit(xs, ys_b)
    assert inl_a == pytest.approx(inl_b, rel=1e-3)
    assert inl_a > 100 * 1.9e-3 / 1.2


def test_file_round_trip_and_command(tmp_path):
    path = write(tmp_path / "inl_data.txt", *ramp(bow=1.2e-3))
    done = subprocess.run([sys.executable, str(ROOT / "benches/inl_fit.py"), str(path)],
                          capture_output=True, text=True, check=True)
    values = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(values["inl_pct"]) == pytest.approx(100 * 0.8e-3 / 1.2, rel=2e-3)
    assert float(values["gain"]) == pytest.approx(4.0, rel=1e-3)


@pytest.mark.parametrize("text", [
    "",                                                  # empty
    "time a time b\n0 1 0 2\n",                          # no xs / ys in the header
    "xs ys\n" + "1.7 0.9\n" * 200,                       # no scale before the vectors
    "time xs time ys\n" + "0 1.7 0 0.9\n" * 5,           # too few samples
    "time xs time ys\n" + "0 1.7 0 nan\n" * 200,         # not finite
    "time xs time ys\n" + "0 1.7 0 2.6e296\n" * 200,     # garbage past the end of a vector
    "time xs time ys\n" + "0 1.7 0\n" * 200,             # a field missing
    "time xs time ys\n" + "0 abc 0 0.9\n" * 200,         # not a number
    "time xs time ys\n" + "0 1.7 1e-9 0.9\n" * 200,      # two time scales
    "time xs time ys\n" + "0 1.7 0 0.9\n" * 200,         # the input does not move
])
def test_garbled_input_fails(tmp_path, text):
    path = tmp_path / "inl_data.txt"
    path.write_text(text)
    done = subprocess.run([sys.executable, str(ROOT / "benches/inl_fit.py"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "inl_pct" not in done.stdout


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/inl_fit.py"), str(tmp_path / "none.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_window_keeps_only_its_samples(tmp_path):
    xs, ys = ramp(n=1001)
    ys = list(ys)
    ys[50] += 0.1          # a glitch at 0.5 us, outside the window below
    path = write(tmp_path / "inl_data.txt", xs, ys)
    inside, _ = inl_fit.fit(*inl_fit.read_samples(path, 1e-6, 9e-6))
    whole, _ = inl_fit.fit(*inl_fit.read_samples(path))
    assert inside == pytest.approx(0, abs=1e-6)
    assert whole > 1


def test_empty_window_fails(tmp_path):
    path = write(tmp_path / "inl_data.txt", *ramp())
    with pytest.raises(ValueError):
        inl_fit.read_samples(path, 1.0, 2.0)
