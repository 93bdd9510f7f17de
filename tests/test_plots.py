import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plots  # noqa: E402
from yieldest import importance, samplefile  # noqa: E402

CASES = ROOT / "tests" / "cases" / "plots"
VDD = 1.62
DEVICES = ("pd0", "pd1", "pu0", "pu1", "pg0", "pg1")


def ramp(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0.0, 1.0)


def read_waves(dout_rises=True):
    """A read whose clk crosses 50% at 10 ns, word line at 12.0 (off at 13.3), sae at 13.0 (off at
    15.5) and dout at 13.7 ns, with blb falling at 1 V/ns from 12.0 ns, so the split at sae is 1.0 V."""
    time = np.arange(0.0, 20e-9, 5e-12)
    low, high = (0.0, VDD) if dout_rises else (VDD, 0.0)
    waves = {
        "time": time,
        "v(clk)": ramp(time, 9.95e-9, 0.1e-9, 0.0, VDD),
        "v(phase_clk)": ramp(time, 9.95e-9, 0.1e-9, 0.0, VDD),
        "v(xdut.wl15)": ramp(time, 11.95e-9, 0.1e-9, 0.0, VDD) - ramp(time, 13.2e-9, 0.2e-9, 0.0, VDD),
        "v(xdut.sae)": ramp(time, 12.95e-9, 0.1e-9, 0.0, VDD) - ramp(time, 15.4e-9, 0.2e-9, 0.0, VDD),
        "v(xdut.xarray.bl15)": np.full_like(time, VDD),
        "v(xdut.xarray.blb15)": np.clip(VDD - np.clip(time - 12e-9, 0, None) * 1e9, 0, VDD),
        "v(dout7)": ramp(time, 13.65e-9, 0.1e-9, low, high),
    }
    return waves


def write_columns(path, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")
    return path


# crossings and read events

def test_crossing_of_a_ramp():
    time = np.linspace(0, 1e-9, 11)
    assert plots.crossing(time, time * 1e9, 0.25, True) == pytest.approx(0.25e-9, abs=1e-15)


def test_crossing_takes_the_edge_asked_for():
    time = np.linspace(0, 4e-9, 401)
    pulse = ramp(time, 1e-9, 0.2e-9, 0, 1) - ramp(time, 3e-9, 0.2e-9, 0, 1)
    assert plots.crossing(time, pulse, 0.5, True) == pytest.approx(1.1e-9, abs=1e-13)
    assert plots.crossing(time, pulse, 0.5, False) == pytest.approx(3.1e-9, abs=1e-13)
    with pytest.raises(plots.PlotError):
        plots.crossing(time, pulse, 0.5, True, after=2e-9)


@pytest.mark.parametrize("dout_rises", [True, False])
def test_read_events_known_answer(dout_rises):
    events = plots.read_events(read_waves(dout_rises), 10e-9, VDD)
    assert events["clk"] == pytest.approx(10e-9, abs=1e-13)
    assert events["word_line"] == pytest.approx(2.0e-9, abs=1e-12)
    assert events["word_line_off"] == pytest.approx(3.3e-9, abs=1e-12)
    assert events["sense"] == pytest.approx(3.0e-9, abs=1e-12)
    assert events["sense_off"] == pytest.approx(5.5e-9, abs=1e-12)
    assert events["access"] == pytest.approx(3.7e-9, abs=1e-12)
    assert events["split"] == pytest.approx(1.0, abs=0.01)
    assert events["dout_rises"] is dout_rises


def test_read_events_sign_of_the_split():
    waves = read_waves()
    waves["v(xdut.xarray.bl15)"], waves["v(xdut.xarray.blb15)"] = waves["v(xdut.xarray.blb15)"], waves["v(xdut.xarray.bl15)"]
    assert plots.read_events(waves, 10e-9, VDD)["split"] == pytest.approx(-1.0, abs=0.01)


def test_read_events_missing_net_fails():
    waves = read_waves()
    del waves["v(xdut.sae)"]
    with pytest.raises(plots.PlotError, match="sae"):
        plots.read_events(waves, 10e-9, VDD)


def test_read_events_wrong_supply_fails():
    with pytest.raises(plots.PlotError, match="not at the 1.8 V"):
        plots.read_events(read_waves(), 10e-9, 1.8)


def test_read_plot_from_a_file(tmp_path):
    path = write_columns(tmp_path / "waves.txt", read_waves())
    events = plots.read_plot(path, tmp_path / "read.png", "test waves", VDD, 10e-9)
    assert events["access"] == pytest.approx(3.7e-9, abs=1e-12)
    assert 0 < (tmp_path / "read.png").stat().st_size < 100_000


@pytest.mark.parametrize("text", ["time v(clk)\n0 0\n1e-9 bad\n2e-9 1\n", "time v(clk)\n0 0\n1e-9\n2e-9 1\n", ""])
def test_garbled_waves_fail(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_columns(path)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot be read"):
        plots.read_columns(tmp_path / "none.txt")


# waveform deck

def test_waves_deck_saves_and_writes_every_net(tmp_path):
    deck = plots.waves_deck(ROOT / "benches" / "read.sp", tmp_path / "read_waves.sp").read_text()
    lines = deck.splitlines()
    save = next(line for line in lines if line.startswith("save "))
    for net in [*plots.WAVE_NETS.values(), "v(vdd)", "v(dout0)"]:
        assert net in save.split()
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert lines[tran + 3].split()[:2] == ["wrdata", plots.WAVES_FILE]
    assert all(Path(line.split()[1]).is_absolute() for line in lines if line.startswith(".include "))


def test_waves_deck_without_a_transient_fails(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("* a deck\n.control\nsave v(a)\nop\n.endc\n.end\n")
    with pytest.raises(plots.PlotError):
        plots.waves_deck(source, tmp_path / "out.sp")


# running importance-sampled estimate

def samples_of(direction, beta, count, seed, region="write0"):
    direction = np.asarray(direction, float) / np.linalg.norm(direction)
    centre = beta * direction
    points = importance.draw(centre, count, np.random.default_rng(seed))
    margins = beta - points @ direction
    return samplefile.Samples("write", region, "test", seed, DEVICES, np.full(6, 0.025), centre, points, margins)


@pytest.mark.parametrize("direction", [np.eye(6)[4], np.ones(6)], ids=["axis", "diagonal"])
def test_running_estimate_known_tail(direction):
    count, mean, error = plots.running_estimate(samples_of(direction, 6.4, 2000, 3))
    exact = norm.sf(6.4)
    assert count[-1] == 2000
    assert abs(mean[-1] - exact) < 3 * error[-1]
    assert error[-1] / mean[-1] < 0.1


def test_running_estimate_ends_on_the_estimator():
    samples = samples_of(np.eye(6)[0], 5.0, 500, 4)
    count, mean, error = plots.running_estimate(samples)
    final = importance.estimate(samples.points, samples.margins, samples.centre)
    assert mean[-1] == pytest.approx(final.p_fail, rel=1e-12)
    assert error[-1] == pytest.approx(np.sqrt(final.variance), rel=1e-9)


def test_mirrored_regions_add(tmp_path):
    files = [samplefile.write(tmp_path / f"samples_{name}.txt", samples_of(direction, 6.4, 1500, seed, name))
             for name, direction, seed in (("write0", np.eye(6)[4], 5), ("write1", np.eye(6)[5], 6))]
    count, mean, error = plots.combined_running(files)
    assert abs(mean[-1] - 2 * norm.sf(6.4)) < 3 * error[-1]


def test_regions_of_unequal_length_fail(tmp_path):
    files = [samplefile.write(tmp_path / f"samples_{name}.txt", samples_of(np.eye(6)[4], 6.4, count, 7, name))
             for name, count in (("write0", 100), ("write1", 120))]
    with pytest.raises(plots.PlotError):
        plots.combined_running(files)


# yield record and model table

def test_gaussian_row_of_the_yield_record():
    row = plots.gaussian_extrapolation(CASES / "yield_record.rst")
    assert row["corner"] == "ff" and row["cells"] == 2000
    assert row["mean"] == pytest.approx(0.3581) and row["sigma"] == pytest.approx(0.0179)
    assert row["smaller_eye"] == pytest.approx(2.935e-89) and row["each_eye"] == pytest.approx(1.197e-51)
    assert row["sampled"] == pytest.approx(2.658e-47)


@pytest.mark.parametrize("edit", [("358.1", "358,1"), ("2.935e-89", ""), ("corner  cells", "corner  count")])
def test_garbled_yield_record_fails(tmp_path, edit):
    path = tmp_path / "record.rst"
    path.write_text((CASES / "yield_record.rst").read_text().replace(*edit))
    with pytest.raises(plots.PlotError):
        plots.gaussian_extrapolation(path)


def test_model_range_table():
    rows = plots.read_range(CASES / "model_range.csv")
    assert len(rows) == 9
    assert ("ss", 1.62, -40.0, 3.70) in rows


@pytest.mark.parametrize("text", [
    "process,vdd,access_ns\ntt,1.8,3.2\n",
    "process,vdd,temp,access_ns\ntt,1.8,27,3.2ns\n",
    "process,vdd,temp,access_ns\ntt,1.8,27\n",
    "process,vdd,temp,access_ns\ntt,1.8,27,3.2,1\n",
    "process,vdd,temp,access_ns\ntt,1.8,27,3.2e-9\n",
    "process,vdd,temp,access_ns\nnokit,1.8,27,3.2\n",
    "process,vdd,temp,access_ns\n",
])
def test_garbled_model_range_fails(tmp_path, text):
    path = tmp_path / "range.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_range(path)


def test_missing_model_range_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot be read"):
        plots.read_range(tmp_path / "model_range.csv")


def test_range_plot(tmp_path):
    out = plots.range_plot(CASES / "model_range.csv", tmp_path / "range.png", "test table")
    assert 0 < out.stat().st_size < 100_000


def test_butterfly_plot_needs_every_corner(tmp_path):
    with pytest.raises(Exception, match="cannot be read"):
        plots.butterfly_plot(tmp_path, tmp_path / "butterfly.png", "no runs")


def test_command_fails_on_a_garbled_input(tmp_path, capsys):
    path = tmp_path / "range.csv"
    path.write_text("process,vdd,temp,access_ns\ntt,1.8,27,x\n")
    assert plots.main(["range", str(path), "--out", str(tmp_path / "range.png"), "--source", "test"]) == 1
    assert "error:" in capsys.readouterr().err
    assert not (tmp_path / "range.png").exists()


def test_yield_plot_from_sample_files(tmp_path):
    for mode, corner, names, beta in (("write", "ss", ("write0", "write1"), 6.0), ("snm", "ff", ("eye_q0", "eye_q1"), 6.4)):
        folder = tmp_path / mode / corner
        folder.mkdir(parents=True)
        for index, name in enumerate(names):
            samples = samples_of(np.eye(6)[4 + index], beta, 400, 10 + index, name)
            samples.corner = corner
            samplefile.write(folder / f"samples_{name}.txt", samples)
    finals = plots.yield_plot(tmp_path, CASES / "yield_record.rst", tmp_path / "yield.png", "test samples")
    corner, value, error = finals["read-SNM failure"]
    assert corner == "ff" and abs(value - 2 * norm.sf(6.4)) < 3 * error
    assert 0 < (tmp_path / "yield.png").stat().st_size < 100_000


def test_yield_plot_needs_both_modes(tmp_path):
    with pytest.raises(plots.PlotError, match="sample files"):
        plots.yield_plot(tmp_path, CASES / "yield_record.rst", tmp_path / "yield.png", "no samples")
