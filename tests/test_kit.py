import math
import re
import subprocess

import numpy as np
import pytest

from yieldest import cell, kit

DRAWS = 400


@pytest.mark.kit
def test_closed_form_at_the_drawn_sizes():
    """The nfet carries the kit's three geometry factors on its mismatch, the pfet does not."""
    devices = {device.name: device for device in cell.read().devices}
    nfet = kit.mismatch("sky130_fd_pr__nfet_01v8")
    pfet = kit.mismatch("sky130_fd_pr__pfet_01v8")
    plain = 3.356e-3 / math.sqrt(0.42 * 0.15)
    factors = (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 0.42 + 0.965) * (0.001 * 56 / (0.42 * 0.15) + 0.999)
    assert nfet.sigma(0.42, 0.15) == pytest.approx(plain * factors, rel=1e-9)
    assert nfet.sigma(0.42, 0.15) == pytest.approx(0.0554, abs=0.0005)
    assert nfet.sigma(0.84, 0.15) == pytest.approx(0.0243, abs=0.0005)
    assert pfet.sigma(0.42, 0.15) == pytest.approx(5.856e-3 / math.sqrt(0.42 * 0.15), rel=1e-9)
    sigmas = dict(zip(devices, kit.sigmas(devices.values())))
    assert sigmas["pg0"] == sigmas["pg1"] == nfet.sigma(devices["pg0"].width, devices["pg0"].length)
    assert sigmas["pu0"] == pfet.sigma(devices["pu0"].width, devices["pu0"].length)


def test_unknown_name_in_an_expression_fails():
    with pytest.raises(kit.KitError, match="uses nothing_here"):
        kit.evaluate("1 + nothing_here", {}, 0.0)


@pytest.mark.kit
def test_closed_form_against_seeded_kit_draws(tmp_path):
    """Draws of the kit's tt_mm section scatter each size by its closed-form sigma."""
    sizes = sorted({(device.model, device.width, device.length) for device in cell.read().devices})
    lines = ["* threshold draws of the mismatch section", f".lib {kit.library()} tt_mm", ".option seed=20231",
             "vdrain drain 0 0.1"]
    names = {}
    for index, (model, width, length) in enumerate(sizes):
        for draw in range(DRAWS):
            instance = f"xd{index}n{draw}"
            lines.append(f"{instance} drain drain 0 0 {model} w={width} l={length}")
            names.setdefault(index, []).append(f"@m.{instance}.m{model}[delvto]")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print {name}" for group in names.values() for name in group]
    lines += [".endc", ".end"]
    (tmp_path / "draws.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "draws.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr[-2000:]
    values = {match[0].lower(): float(match[1]) for match in re.findall(r"^(@\S+)\s*=\s*(\S+)", run.stdout, re.M)}

    tolerance = 3 / math.sqrt(2 * DRAWS)
    for index, (model, width, length) in enumerate(sizes):
        drawn = np.array([values[name.lower()] for name in names[index]])
        closed = kit.mismatch(model).sigma(width, length)
        print(f"{model} {width}/{length}: drawn {drawn.std(ddof=1) * 1e3:.2f} mV, closed form {closed * 1e3:.2f} mV")
        assert abs(drawn.std(ddof=1) / closed - 1) < tolerance
