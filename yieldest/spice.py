"""ngspice sessions that measure the write and read margins of one bitcell."""

import itertools
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import butterfly, cell as cells, kit

ROOT = Path(__file__).resolve().parent.parent
SNM_DECK = ROOT / "benches" / "snm.sp"
# Bench drivers. The low bitline carries the write current, so it gets the strong
# inverter. The word line draws no current, and the high bitline costs under 3 mV.
LOW_DRIVER = "sky130_fd_sc_hd__inv_8"
HIGH_DRIVER = "sky130_fd_sc_hd__inv_4"
LINE_DRIVER = "sky130_fd_sc_hd__inv_1"
REGIONS = {"write": ("write0", "write1"), "snm": ("eye_q0", "eye_q1")}

# Sweep of the word-line supply: coarse to past the flip, then fine around it.
COARSE_STEP = 0.02
FINE_RATIO = 0.025
SWEEP_TOP = 2.5

# A stepping method that fails and hands over to the next is only a note, so "failed"
# alone is no failure. What ends an analysis says error, aborted or limit.
_FAILURE = re.compile(r"\berror\b|interrupted|no such|not available|aborted|too small|iteration limit|singular"
                      r"|could not|not converge", re.I)


_ROUTINE = re.compile(r"^\s*$|Eta0 = .* is negative|Checking parameters for BSIM|Reference value|No\. of Data Rows"
                      r"|Using SPARSE|Doing analysis at|^ngspice \d+ -> $")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setup:
    """Where and how a margin is simulated: corner, supply, and the model lines."""
    corner: str
    vdd: float
    temp: float
    models: tuple
    netlist: Path = cells.DEFAULT_NETLIST

    @classmethod
    def kit_corner(cls, process, vdd, temp, netlist=cells.DEFAULT_NETLIST, name=None):
        lines = (f".lib {kit.library()} {process}", f".temp {temp:g}", f".param vdd={vdd:g}")
        return cls(name or process, float(vdd), float(temp), lines, Path(netlist))

    @classmethod
    def from_signoff(cls, environment=os.environ):
        try:
            header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
            vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
            corner = environment.get("SIGNOFF_CORNER") or environment["SIGNOFF_PROCESS"]
        except KeyError as error:
            raise SimulationError(f"{error.args[0]} is not set; run this through signoff") from None
        return cls(corner, vdd, temp, (f".include {header}",), Path(netlist))


class Session:
    """One ngspice process fed through its command pipe, so the kit loads once."""

    def __init__(self, deck, folder):
        self.folder = Path(folder)
        self.log = open(self.folder / "ngspice.log", "a")
        self.count = itertools.count(1)
        self.process = subprocess.Popen(["ngspice", "-p", "-n"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                        env=dict(os.environ, OMP_NUM_THREADS="1"))
        # The session skips every start-up file, so it sets what signoff's own decks get.
        self.command("set num_threads=1")
        self.command("set ngbehavior=hsa")
        self.command("set ng_nomodcheck")
        self.command("set numdgt=12")
        self.command("set wr_singlescale")
        self.command("set wr_vecnames")
        self.command(f"source {deck}")

    def command(self, text):
        token = f"@@done{next(self.count)}@@"
        self.log.write(f"> {text}\n")
        try:
            self.process.stdin.write(f"{text}\necho {token}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice has stopped; see {self.log.name}") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"ngspice stopped during '{text}'; see {self.log.name}")
            if re.search(rf"(^|-> ){token}\s*$", line):
                break
            lines.append(line)
            if not _ROUTINE.search(line):
                self.log.write(line)
        bad = [line.strip() for line in lines if _FAILURE.search(line) and "echo" not in line]
        if bad:
            raise SimulationError(f"ngspice, on '{text}': {bad[0]}")
        return lines

    def value(self, expression):
        for line in self.command(f"print {expression}"):
            found = re.search(r"=\s*(\S+)\s*$", line)
            if found:
                return float(found.group(1))
        raise SimulationError(f"ngspice printed no value for {expression}")

    def table(self, analysis, vectors, rows=None):
        path = self.folder / "sweep.txt"
        if path.exists():
            path.unlink()
        self.command(analysis)
        self.command(f"wrdata {path.name} {' '.join(vectors)}")
        # Every analysis leaves a plot behind, and thousands of them slow ngspice down.
        self.command("destroy all")
        try:
            found = butterfly.read_table(path)
        except butterfly.ButterflyError as error:
            raise SimulationError(str(error)) from None
        scale = next(iter(found.values()))
        if rows is not None and abs(len(scale) - rows) > 1:
            raise SimulationError(f"'{analysis}' gave {len(scale)} points, {rows} were expected")
        return found

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=20)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


def _driver_text(names):
    return "".join("\n".join(kit.subcircuit(kit.logic_cells(), name)) + "\n" for name in sorted(set(names)))


def _write_circuit(region, vdd):
    """The cell holding the value to be overwritten, one bitline pulled low and the
    other held high by kit inverters, and the word line driven by a kit inverter whose
    own supply is swept."""
    tag, low_on_bl = region[-1], region == "write0"
    high, low = ("q", "qb") if low_on_bl else ("qb", "q")
    return [
        f"vbench bench 0 {vdd:g}",
        f"vcell vdd 0 {vdd:g}",
        "vsweep sweep 0 0",
        "",
        "* word-line supply, fine above the knee",
        f"vknee{tag} knee{tag} 0 100",
        f"bwl{tag} wlsup{tag} 0 v = min(v(sweep), v(knee{tag})) + max(v(sweep) - v(knee{tag}), 0) * {FINE_RATIO}",
        "",
        f"xbl{tag} {'bench' if low_on_bl else '0'} 0 0 bench bench bl{tag} {LOW_DRIVER if low_on_bl else HIGH_DRIVER}",
        f"xblb{tag} {'0' if low_on_bl else 'bench'} 0 0 bench bench blb{tag} {HIGH_DRIVER if low_on_bl else LOW_DRIVER}",
        f"xwl{tag} 0 0 0 wlsup{tag} wlsup{tag} wl{tag} {LINE_DRIVER}",
        f"xc{tag} bl{tag} blb{tag} wl{tag} vdd 0 bitcell",
        f".nodeset v(xc{tag}.{high})={vdd:g} v(xc{tag}.{low})=0",
    ]


def _snm_circuit(vdd):
    """The circuit of the snm bench deck, without its control block."""
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n?", "", SNM_DECK.read_text())
    lines = text.splitlines()[1:]
    return [line.replace("{vdd}", f"{vdd:g}") for line in lines if line.strip().lower() != ".end"]


def _fold(levels, states):
    """Word-line level of the fold from the last three points before the flip.

    Near a fold the level is a parabola in the state, so its peak is the flip. The
    last fine step is the fallback when the three points do not bend that way."""
    if len(levels) >= 3:
        try:
            curve = np.polyfit(states[-3:], levels[-3:], 2)
        except (np.linalg.LinAlgError, ValueError):
            curve = (0.0,)
        if curve[0] < 0:
            peak = curve[2] - curve[1] ** 2 / (4 * curve[0])
            if levels[-1] <= peak <= levels[-1] + 2 * COARSE_STEP * FINE_RATIO:
                return float(peak)
    return float(levels[-1] + COARSE_STEP * FINE_RATIO / 2)


@dataclass
class Worker:
    """Margins of one bitcell under threshold shifts, in one ngspice session.

    Each sample sets every transistor's delvto to the value that the corner gave it
    plus the sample's shift, because the kit keeps its corner shift in the same delvto."""
    mode: str
    setup: Setup
    folder: Path
    regions: tuple = ()
    cell: cells.Cell = None
    corner_delvto: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.mode not in REGIONS:
            raise ValueError(f"mode is write or snm, not {self.mode}")
        self.regions = tuple(self.regions) or REGIONS[self.mode]
        if self.mode == "write" and len(self.regions) != 1:
            # Two bistable cells in one Newton solve can knock each other over at a flip.
            raise ValueError("a write worker measures exactly one region")
        self.folder = Path(self.folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cell = self.cell or cells.read(self.setup.netlist)
        vdd = self.setup.vdd
        body = _write_circuit(self.regions[0], vdd) if self.mode == "write" else _snm_circuit(vdd)
        used = re.findall(r"\bsky130_fd_sc_hd__\w+", "\n".join(body))
        (self.folder / "driver.spice").write_text(_driver_text(used))
        deck = self.folder / f"{self.mode}.sp"
        deck.write_text("\n".join([f"* bitcell {self.mode} margin at {self.setup.corner}", *self.setup.models,
                                   f".include {self.setup.netlist}", ".include driver.spice", *body, ".end", ""]))
        self.session = Session(deck.name, self.folder)
        self.instances = [f"xc{self.regions[0][-1]}"] if self.mode == "write" else ["xa", "xb"]
        for instance in self.instances:
            for device in self.cell.devices:
                path = device.path(instance)
                self.corner_delvto[path] = self.session.value(f"@{path}[delvto]")

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def apply(self, shifts):
        """Set the threshold shifts (volts, in the cell's device order); None leaves the
        deck as the kit set it."""
        if shifts is None:
            return
        shifts = np.asarray(shifts, float)
        if shifts.shape != (len(self.cell.devices),) or not np.all(np.isfinite(shifts)):
            raise ValueError(f"a sample needs {len(self.cell.devices)} finite shifts")
        for instance in self.instances:
            for device, shift in zip(self.cell.devices, shifts):
                path = device.path(instance)
                self.session.command(f"alter @{path}[delvto] = {self.corner_delvto[path] + shift:.12g}")

    def margins(self, shifts):
        """Margin of each region in volts, negative where the cell fails."""
        self.apply(shifts)
        if self.mode == "snm":
            return dict(zip(("eye_q0", "eye_q1"), self._eyes()))
        return {region: self._write_margin(region) for region in self.regions}

    def _eyes(self):
        table = self.session.table("run", ["v(force)", "v(xa.qb)", "v(xb.q)"])
        forced = table["v(force)"]
        if abs(forced[0]) > 1e-6 or abs(forced[-1] - self.setup.vdd) > 1e-3:
            raise SimulationError("the butterfly sweep does not run from 0 to vdd")
        try:
            return butterfly.from_table(table, "v(force)", "v(xa.qb)", "v(xb.q)")
        except butterfly.ButterflyError as error:
            raise SimulationError(str(error)) from None

    def _sweep(self, region, knee, top):
        tag = region[-1]
        self.session.command(f"alter vknee{tag} dc = {knee:.12g}")
        rows = int(round(top / COARSE_STEP)) + 1
        table = self.session.table(f"dc vsweep 0 {(rows - 1) * COARSE_STEP:.12g} {COARSE_STEP:g}",
                                   [f"v(wlsup{tag})", f"v(xc{tag}.q)", f"v(xc{tag}.qb)"], rows)
        level = table[f"v(wlsup{tag})"]
        state = table[f"v(xc{tag}.q)"] - table[f"v(xc{tag}.qb)"]
        if region == "write1":
            state = -state
        return level, state

    def _write_margin(self, region):
        """vdd less the word-line level at which the cell flips. A cell that has not
        flipped at the top of the sweep is given the top level, so its margin is a bound."""
        vdd = self.setup.vdd
        top = SWEEP_TOP * vdd
        level, state = self._sweep(region, 100.0, top)
        if state[0] <= 0:
            # The old value does not even hold with the word line off, so any level writes.
            return vdd
        flipped = np.nonzero(state <= 0)[0]
        if not len(flipped):
            return vdd - top
        after = flipped[0]
        knee = max(level[after - 1] - COARSE_STEP, 0.0)
        span = (level[after] + COARSE_STEP / 2 - knee) / FINE_RATIO
        fine_level, fine_state = self._sweep(region, knee, knee + span)
        if fine_state[0] <= 0:
            raise SimulationError(f"{region}: the cell did not start in the state to be overwritten")
        fine = np.nonzero(fine_state <= 0)[0]
        if not len(fine) or not level[after - 1] - 1e-6 <= fine_level[fine[0] - 1] <= level[after] + 1e-6:
            raise SimulationError(f"{region}: the fine sweep does not find the flip that the coarse sweep saw")
        end = fine[0]
        fold = _fold(fine_level[max(end - 3, 0):end], fine_state[max(end - 3, 0):end])
        return vdd - fold


def zero_shift(mode, setup, folder):
    """Margins with every shift zero, once as the kit set the deck and once through the loop."""
    plain, looped = {}, {}
    groups = [(region,) for region in REGIONS[mode]] if mode == "write" else [REGIONS[mode]]
    for index, regions in enumerate(groups):
        with Worker(mode, setup, Path(folder) / f"worker{index}", regions) as worker:
            plain |= worker.margins(None)
            looped |= worker.margins(np.zeros(len(worker.cell.devices)))
    return plain, looped


def sigma_per_device(cell, root=None):
    return np.array(kit.sigmas(cell.devices, root))

