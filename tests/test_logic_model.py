"""Known-answer tests of the real-number model (model/col_model.sv) through its ramp harness."""
import math
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# a flat column from 0 to 5 us, then a 100 mV step at 5 us (held to 10 us)
BASE = ["+noise_v=0", "+gain=4", "+res_v=2e-3", "+step_v=1e-3", "+half_v=0.5e-3",
        "+tau_s=0.1e-6", "+slew_vps=1e9", "+vout0_v=0.9", "+vx_v=1.5", "+t_end_s=10e-6",
        "+dt_out_s=10e-9"]


@pytest.fixture(scope="module")
def ramp_vvp(tmp_path_factory):
    d = tmp_path_factory.mktemp("model")
    vvp = str(d / "ramp.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "ramp_tb", "-o", vvp,
                    os.path.join(ROOT, "model/col_model.sv"), os.path.join(ROOT, "model/ramp_tb.sv")],
                   check=True)
    pwl = d / "step.txt"
    pwl.write_text("0 1.7\n5e-6 1.7\n5.001e-6 1.6\n10e-6 1.6\n")
    return vvp, str(pwl), d


def run(ramp_vvp, *extra):
    vvp, pwl, d = ramp_vvp
    out = d / "out.txt"
    # the first of two equal plusargs wins: the test's own go first
    r = subprocess.run(["vvp", "-n", vvp, "+pwl=" + pwl, "+out=" + str(out)] + list(extra) + BASE,
                       capture_output=True, text=True, check=True)
    rows = [tuple(map(float, l.split())) for l in out.read_text().splitlines()]
    return {round(t * 1e9): vout for t, _, vout in rows}, r.stdout


def test_parameters_printed(ramp_vvp):
    _, log = run(ramp_vvp)
    assert "model: gain = 4" in log and "model: noise_v = 0" in log


def test_phase_r_level(ramp_vvp):
    v, _ = run(ramp_vvp)
    assert v[900] == pytest.approx(1.5, abs=1e-9)         # OUT at vx_v before S1 opens


def test_dark_level_code_32_half_cell(ramp_vvp):
    v, _ = run(ramp_vvp)
    # 0.9 + 4 (2 mV - 0.5 mV) = 0.906 V, settled 38 tau after S3 closes
    assert v[5000] == pytest.approx(0.906, abs=1e-6)


def test_trim_sign_and_step(ramp_vvp):
    v, _ = run(ramp_vvp, "+code=34")                      # two codes up lower OUT by 2 x 4 mV
    assert v[5000] == pytest.approx(0.906 - 0.008, abs=1e-6)


def test_gain_and_sign_of_column_step(ramp_vvp):
    v, _ = run(ramp_vvp)
    # the column falls 100 mV: OUT rises by gain x 0.1 V
    assert v[10000] - v[5000] == pytest.approx(0.4, abs=1e-5)


def test_time_constant(ramp_vvp):
    v, _ = run(ramp_vvp)
    # one tau (100 ns) after the step OUT has gone 1 - 1/e of the way (less 1 ns: the step is at 5.001 us)
    frac = (v[5100] - v[5000]) / (v[10000] - v[5000])
    assert frac == pytest.approx(1 - math.exp(-1), abs=0.02)


def test_slew_limit(ramp_vvp):
    v, _ = run(ramp_vvp, "+slew_vps=1e6")                 # 0.4 V at 1 V/us: 100 ns moves 0.1 V
    assert v[5100] - v[5000] == pytest.approx(0.099, abs=0.003)


def test_noise_off_repeats(ramp_vvp):
    a, _ = run(ramp_vvp, "+seed=1")
    b, _ = run(ramp_vvp, "+seed=2")
    assert a == b


@pytest.fixture(scope="module")
def noise_vvp(tmp_path_factory):
    vvp = str(tmp_path_factory.mktemp("model") / "noise.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "noise_tb", "-o", vvp,
                    os.path.join(ROOT, "model/col_model.sv"), os.path.join(ROOT, "model/noise_tb.sv")],
                   check=True)
    return vvp


def noise_uv(vvp, *args):
    r = subprocess.run(["vvp", "-n", vvp, "+cycles=300", "+gain=4"] + list(args),
                       capture_output=True, text=True, check=True)
    line = [l for l in r.stdout.splitlines() if l.startswith("model.noise_out_uv = ")]
    assert len(line) == 1
    return float(line[0].split("=")[1])


def test_noise_at_out(noise_vvp):
    # 1 mV rms input-referred at gain 4: 4 mV rms at OUT (300 cycles: within ~4 %, 1 sigma)
    assert noise_uv(noise_vvp, "+noise_v=1e-3") == pytest.approx(4000, rel=0.15)


def test_noise_seeded(noise_vvp):
    a = noise_uv(noise_vvp, "+noise_v=1e-3", "+seed=5")
    assert a == noise_uv(noise_vvp, "+noise_v=1e-3", "+seed=5")
    assert a != noise_uv(noise_vvp, "+noise_v=1e-3", "+seed=6")


def test_noise_off(noise_vvp):
    assert noise_uv(noise_vvp, "+noise_v=0") < 1e-3
