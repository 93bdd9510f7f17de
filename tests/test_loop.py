import subprocess

import numpy as np
import pytest

from yieldest import butterfly, cell, kit, spice

SS = dict(process="ss", vdd=1.62, temp=-40)


def plain_snm_deck(folder, netlist=cell.DEFAULT_NETLIST):
    """The snm bench deck as it stands, with the kit's models, the cell and the kit inverters."""
    body = spice.SNM_DECK.read_text().splitlines()
    deck = [body[0], f".lib {kit.library()} {SS['process']}", f".temp {SS['temp']}", f".param vdd={SS['vdd']}",
            f".include {netlist}", f".include {kit.logic_cells()}", "", *body[1:]]
    (folder / "snm.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    run = subprocess.run(["ngspice", "-b", "snm.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return butterfly.from_table(butterfly.read_table(folder / "butterfly.txt"), "v(force)", "v(xa.qb)", "v(xb.q)")


@pytest.mark.kit
def test_write_margin_at_zero_shift_matches_the_plain_deck(tmp_path):
    setup = spice.Setup.kit_corner(**SS)
    plain, looped = spice.zero_shift("write", setup, tmp_path)
    for region in spice.REGIONS["write"]:
        assert abs(looped[region] - plain[region]) < 1e-3, (region, plain[region], looped[region])
        assert 0.3 < plain[region] < setup.vdd


@pytest.mark.kit
def test_read_margin_at_zero_shift_matches_the_snm_deck(tmp_path):
    setup = spice.Setup.kit_corner(**SS)
    (tmp_path / "deck").mkdir()
    plain = plain_snm_deck(tmp_path / "deck")
    with spice.Worker("snm", setup, tmp_path / "loop") as worker:
        looped = worker.margins(np.zeros(len(worker.cell.devices)))
        corner = {path.split(".")[2]: value for path, value in worker.corner_delvto.items() if ".xa." in path}
    for eye, value in zip(("eye_q0", "eye_q1"), plain):
        assert abs(looped[eye] - value) < 1e-3, (eye, value, looped[eye])

    # The ss section keeps its shift in delvto, scaled by size like the mismatch.
    assert corner["xpg0"] == pytest.approx(0.062, abs=0.002)
    assert corner["xpu0"] == pytest.approx(-0.046, abs=0.002)


def gate_offset_cell(path, device, offset):
    """The bitcell with one nfet's gate fed through a DC source, which lowers its gate drive by offset
    volts: the same shift as raising its delvto by offset, with no leakage through the gate to tell them apart."""
    lines = []
    for line in cell.DEFAULT_NETLIST.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == f"x{device}":
            gate = words[2]
            words[2] = f"{gate}_{device}"
            lines += [" ".join(words), f"Voffset_{device} {gate} {gate}_{device} {offset:g}"]
        else:
            lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.kit
def test_threshold_shift_moves_the_margin_as_a_gate_offset_does(tmp_path):
    offset = 0.05
    for folder in ("zero", "offset"):
        (tmp_path / folder).mkdir()
    zero = plain_snm_deck(tmp_path / "zero")
    netlist = gate_offset_cell(tmp_path / "offset" / "bitcell.spice", "pd0", offset)
    expected = plain_snm_deck(tmp_path / "offset", netlist)

    setup = spice.Setup.kit_corner(**SS)
    with spice.Worker("snm", setup, tmp_path / "loop") as worker:
        shifts = np.zeros(len(worker.cell.devices))
        shifts[worker.cell.index("pd0")] = offset
        looped = worker.margins(shifts)

    # A weaker pd0 narrows the eye where q holds 0 and widens the other, each by about 20 mV, and
    # the loop must move both the same way. delvto also enters the mobility's vertical field, which
    # a gate offset leaves alone, so the two agree to about a millivolt, not exactly.
    assert expected[0] < zero[0] - 0.01 and expected[1] > zero[1] + 0.01, (zero, expected)
    for eye, value in zip(("eye_q0", "eye_q1"), expected):
        assert abs(looped[eye] - value) < 2.5e-3, (eye, value, looped[eye])
