from pathlib import Path

import numpy as np
import pytest

from yieldest import samplefile

CASES = Path(__file__).parent / "cases" / "samples"


def test_round_trip(tmp_path):
    rng = np.random.default_rng(5)
    written = samplefile.Samples("snm", "eye_q1", "ff", 3, ("pd0", "pd1", "pu0", "pu1", "pg0", "pg1"),
                                 np.array([0.024, 0.024, 0.023, 0.023, 0.055, 0.055]), rng.standard_normal(6),
                                 rng.standard_normal((40, 6)), rng.standard_normal(40) * 0.05)
    read = samplefile.read(samplefile.write(tmp_path / "samples.txt", written))
    assert (read.mode, read.region, read.corner, read.seed, read.devices) == \
        (written.mode, written.region, written.corner, written.seed, written.devices)
    for name in ("sigma", "centre", "points", "margins"):
        assert np.allclose(getattr(read, name), getattr(written, name), rtol=1e-9, atol=0)


def test_good_case_reads():
    samples = samplefile.read(CASES / "good.txt")
    assert samples.points.shape == (3, 6)
    assert samples.margins.tolist() == [-0.01875, 0.02154, -0.04962]
    assert samples.centre[4] == 9.435


@pytest.mark.parametrize("name, message", [
    ("wrong_version", r"the first line must be '# yieldest samples 1'"),
    ("missing_sigma", r"the header lacks sigma_v"),
    ("short_row", r":12: 6 values where 7 are expected"),
    ("not_a_number", r":13: a value is not a number"),
    ("truncated", r"promises 4 samples and the file holds 3"),
    ("nan_margin", r":13: a value is not finite"),
    ("swapped_columns", r"columns must be the devices and then margin_v"),
    ("short_centre", r"centre needs 6 finite numbers"),
    ("negative_sigma", r"sigma_v must be positive"),
])
def test_malformed_file_is_rejected(name, message):
    with pytest.raises(samplefile.SampleFileError, match=message) as caught:
        samplefile.read(CASES / f"{name}.txt")
    assert f"{name}.txt" in str(caught.value)


def test_missing_file_is_rejected(tmp_path):
    with pytest.raises(samplefile.SampleFileError, match="cannot be read"):
        samplefile.read(tmp_path / "absent.txt")


def test_empty_file_is_rejected(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(samplefile.SampleFileError, match="the first line must be"):
        samplefile.read(tmp_path / "empty.txt")
