import math

import numpy as np
import pytest

from klondike import loop_gain

FREQ = np.logspace(0, 9, 9 * 200 + 1)


def two_pole(freq, a0, p1, p2):
    s = 1j * np.asarray(freq) / 1.0
    return a0 / ((1 + s / p1) * (1 + s / p2))


def three_equal_poles(freq, a0, p):
    return a0 / (1 + 1j * np.asarray(freq) / p) ** 3


# A0 = 1e4 with poles at 100 Hz and at p2 = p1 sqrt(A0^2 / 2 - 1): |T| is 1 exactly at p2, where the
# phase is -atan(p2 / p1) - 45 deg.
A0, P1 = 1e4, 100.0
P2 = P1 * math.sqrt(A0 ** 2 / 2 - 1)
PM_TWO_POLE = 135 - math.degrees(math.atan(P2 / P1))


def test_two_pole_loop_known_answer():
    ugf, pm, gm = loop_gain.margins(FREQ, two_pole(FREQ, A0, P1, P2))
    assert ugf == pytest.approx(P2, rel=2e-3)
    assert pm == pytest.approx(PM_TWO_POLE, abs=0.05)
    assert gm is None


def test_from_the_closed_loop():
    loop = two_pole(FREQ, A0, P1, P2)
    closed = loop / (1 + loop)
    ugf, pm, _ = loop_gain.margins(FREQ, loop_gain.loop_from_closed(closed))
    assert ugf == pytest.approx(P2, rel=2e-3)
    assert pm == pytest.approx(PM_TWO_POLE, abs=0.05)


def test_twice_the_gain_moves_the_crossover():
    ugf, pm, _ = loop_gain.margins(FREQ, two_pole(FREQ, 2 * A0, P1, P2))
    assert ugf > 1.4 * P2
    assert pm < PM_TWO_POLE - 10


def test_three_equal_poles_phase_and_gain_margin():
    # |T| = 1 where (1 + x^2)^1.5 = 2; the phase is -180 deg at x = sqrt(3), where |T| = 2 / 8
    p = 1e6
    ugf, pm, gm = loop_gain.margins(FREQ, three_equal_poles(FREQ, 2.0, p))
    x = math.sqrt(2 ** (2 / 3) - 1)
    assert ugf == pytest.approx(x * p, rel=2e-3)
    assert pm == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.05)
    assert gm == pytest.approx(20 * math.log10(4), abs=0.02)


def test_a_sign_slip_is_refused():
    loop = two_pole(FREQ, A0, P1, P2)
    closed = loop / (1 + loop)
    with pytest.raises(loop_gain.LoopInputError, match="not near 0"):
        loop_gain.margins(FREQ, loop_gain.loop_from_closed(-closed))
    with pytest.raises(loop_gain.LoopInputError, match="not near 0"):
        loop_gain.margins(FREQ, -loop)


def test_no_crossover_and_bad_grids_are_refused():
    with pytest.raises(loop_gain.LoopInputError, match="never falls"):
        loop_gain.margins(FREQ, two_pole(FREQ, 0.5, P1, P2))
    loop = two_pole(FREQ, A0, P1, P2)
    with pytest.raises(loop_gain.LoopInputError, match="rising"):
        loop_gain.margins(FREQ[::-1], loop[::-1])
    bad = loop.copy()
    bad[10] = np.nan
    with pytest.raises(loop_gain.LoopInputError, match="finite"):
        loop_gain.margins(FREQ, bad)
    with pytest.raises(loop_gain.LoopInputError, match="two points"):
        loop_gain.margins(FREQ[:1], loop[:1])


def write_response(path, freq, resp):
    lines = [" frequency       g               g"]
    lines += [f" {f:.8e} {z.real:.8e} {z.imag:.8e}" for f, z in zip(freq, resp)]
    path.write_text("\n".join(lines) + "\n")


def test_report_from_a_run_folder(tmp_path):
    loop = two_pole(FREQ, A0, P1, P2)
    write_response(tmp_path / loop_gain.DATA_FILE, FREQ, loop / (1 + loop))
    lines = loop_gain.report(tmp_path)
    values = dict(line.split(" = ") for line in lines)
    assert float(values["ugf_az_mhz"]) == pytest.approx(P2 / 1e6, rel=2e-3)
    assert float(values["pm_az_deg"]) == pytest.approx(PM_TWO_POLE, abs=0.05)
    assert "gm_az_db" not in values
    assert loop_gain.main([str(tmp_path)]) == 0


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    assert loop_gain.main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
    path = tmp_path / loop_gain.DATA_FILE
    write_response(path, FREQ[:3], [0.5, 0.4, 0.3])
    path.write_text(path.read_text() + " 1e9 0.1 oops\n")
    with pytest.raises(loop_gain.LoopInputError, match="not three numbers"):
        loop_gain.read_response(path)
    path.write_text(" 1 2 3\n")
    with pytest.raises(loop_gain.LoopInputError, match="header"):
        loop_gain.read_response(path)
