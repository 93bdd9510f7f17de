"""Sample files: the shifted samples of one failure region with their margins.

A file is plain text. The first line is the format name and version, then come
`# key = value` lines, then one row a sample:

    # yieldest samples 1
    # mode = write
    # region = write0
    # corner = ss
    # seed = 1
    # devices = pd0 pd1 pu0 pu1 pg0 pg1
    # sigma_v = 0.02433 0.02433 0.02333 0.02333 0.05545 0.05545
    # centre = 0.1 -0.2 0.3 -0.4 5.9 0.1
    # count = 800
    # columns = pd0 pd1 pu0 pu1 pg0 pg1 margin_v
    0.215 -1.02 0.43 0.11 6.31 -0.52 -0.0121
    ...

Shifts are in sigma of each device, the margin in volts. Every key is required and
every value must be a finite number where a number is meant.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MAGIC = "# yieldest samples 1"
KEYS = ("mode", "region", "corner", "seed", "devices", "sigma_v", "centre", "count", "columns")


class SampleFileError(ValueError):
    pass


@dataclass
class Samples:
    mode: str
    region: str
    corner: str
    seed: int
    devices: tuple
    sigma: np.ndarray
    centre: np.ndarray
    points: np.ndarray
    margins: np.ndarray


def _numbers(text):
    return " ".join(f"{value:.10g}" for value in text)


def write(path, samples):
    path = Path(path)
    lines = [MAGIC, f"# mode = {samples.mode}", f"# region = {samples.region}", f"# corner = {samples.corner}",
             f"# seed = {samples.seed}", f"# devices = {' '.join(samples.devices)}",
             f"# sigma_v = {_numbers(samples.sigma)}", f"# centre = {_numbers(samples.centre)}",
             f"# count = {len(samples.points)}", f"# columns = {' '.join(samples.devices)} margin_v"]
    lines += [f"{_numbers(point)} {margin:.10g}" for point, margin in zip(samples.points, samples.margins)]
    path.write_text("\n".join(lines) + "\n")
    return path


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SampleFileError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise SampleFileError(f"{path}: is not a text file") from None
    lines = text.splitlines()

    def fail(number, reason):
        raise SampleFileError(f"{path}:{number}: {reason}")

    if not lines or lines[0].strip() != MAGIC:
        fail(1, f"the first line must be '{MAGIC}'")
    header, where, number = {}, {}, 1
    for number, line in enumerate(lines[1:], start=2):
        if not line.startswith("#"):
            number -= 1
            break
        key, equals, value = line[1:].partition("=")
        key = key.strip()
        if not equals or key not in KEYS:
            fail(number, f"'{line.strip()}' is not one of the header lines {', '.join(KEYS)}")
        if key in header:
            fail(number, f"{key} is given twice")
        header[key], where[key] = value.strip(), number
    missing = [key for key in KEYS if key not in header]
    if missing:
        fail(number, f"the header lacks {', '.join(missing)}")

    devices = tuple(header["devices"].split())
    if not devices or len(set(devices)) != len(devices):
        fail(where["devices"], "devices must be distinct names")

    def vector(key):
        try:
            values = np.array([float(word) for word in header[key].split()])
        except ValueError:
            fail(where[key], f"{key} holds a value that is not a number")
        if len(values) != len(devices) or not np.all(np.isfinite(values)):
            fail(where[key], f"{key} needs {len(devices)} finite numbers, one for each device")
        return values

    sigma, centre = vector("sigma_v"), vector("centre")
    if np.any(sigma <= 0):
        fail(where["sigma_v"], "sigma_v must be positive")
    if header["columns"].split() != [*devices, "margin_v"]:
        fail(where["columns"], f"columns must be the devices and then margin_v, not '{header['columns']}'")
    try:
        seed, count = int(header["seed"]), int(header["count"])
    except ValueError:
        fail(where["count"], "seed and count must be whole numbers")

    rows = []
    for number, line in enumerate(lines[1 + len(header):], start=2 + len(header)):
        words = line.split()
        if not words:
            fail(number, "blank line among the samples")
        if len(words) != len(devices) + 1:
            fail(number, f"{len(words)} values where {len(devices) + 1} are expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            fail(number, "a value is not a number")
        if not all(math.isfinite(value) for value in values):
            fail(number, "a value is not finite")
        rows.append(values)
    if len(rows) != count:
        fail(len(lines), f"the header promises {count} samples and the file holds {len(rows)}")
    if count < 1:
        fail(len(lines), "the file holds no samples")
    table = np.array(rows)
    return Samples(header["mode"], header["region"], header["corner"], seed, devices, sigma, centre,
                   table[:, :-1], table[:, -1])
