import numpy as np
import pytest

from yieldest import butterfly

VDD = 1.8


def step(forced, threshold, high=VDD, low=0.0, width=0.002):
    """An inverter that switches within a few millivolts of its threshold."""
    share = np.clip((forced - threshold) / width + 0.5, 0.0, 1.0)
    return high - (high - low) * share


def curves(first_threshold, second_threshold, second_low=0.0):
    forced = np.linspace(0.0, VDD, 3601)
    # qb = f(q) from the second inverter, q = g(qb) from the first
    return forced, step(forced, second_threshold, low=second_low), forced, step(forced, first_threshold)


def test_rectangular_eyes():
    """Ideal inverters give rectangular eyes: [0, 0.8] x [0.7, 1.8] and [0.8, 1.8] x [0, 0.7]."""
    eye_q0, eye_q1 = butterfly.eyes(*curves(0.7, 0.8))
    assert eye_q0 == pytest.approx(0.8, abs=0.002)
    assert eye_q1 == pytest.approx(0.7, abs=0.002)


def test_closed_eye_is_negative():
    """A second inverter that pulls only to 1.0 V leaves a 0.3 V gap where the q = 1 eye was."""
    eye_q0, eye_q1 = butterfly.eyes(*curves(0.7, 0.8, second_low=1.0))
    assert eye_q0 == pytest.approx(0.8, abs=0.002)
    assert eye_q1 == pytest.approx(-0.3, abs=0.002)


def test_mirrored_cell_swaps_the_eyes():
    q_forced, qb, qb_forced, q = curves(0.7, 0.8)
    assert butterfly.eyes(qb_forced, q, q_forced, qb) == pytest.approx(butterfly.eyes(q_forced, qb, qb_forced, q)[::-1], abs=0.002)


def test_table_and_post_output(tmp_path, capsys):
    q_forced, qb, _, q = curves(0.7, 0.8)
    path = tmp_path / "butterfly.txt"
    rows = "\n".join(f"{a:.6e} {a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(q_forced, qb, q))
    path.write_text(" v-sweep v(force) v(xa.qb) v(xb.q)\n" + rows + "\n")
    assert butterfly.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["read_snm_mv"]) == pytest.approx(700, abs=2)
    assert float(printed["eye_q0_mv"]) == pytest.approx(800, abs=2)


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    (" v(force) v(xa.qb)\n0 1.8\n", "lacks the vector v\\(xb.q\\)"),
    (" v(force) v(xa.qb) v(xb.q)\n0 1.8 x\n", "not a number"),
    (" v(force) v(xa.qb) v(xb.q)\n0 1.8\n", "differ in length"),
])
def test_garbled_table_fails(tmp_path, capsys, text, message):
    path = tmp_path / "butterfly.txt"
    path.write_text(text)
    assert butterfly.main([str(path)]) == 1
    assert "read_snm_mv" not in capsys.readouterr().out
    with pytest.raises(butterfly.ButterflyError, match=message):
        butterfly.from_table(butterfly.read_table(path), "v(force)", "v(xa.qb)", "v(xb.q)")


def test_missing_table_fails(tmp_path):
    assert butterfly.main([str(tmp_path / "absent.txt")]) == 1
