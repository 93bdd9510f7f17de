#!/usr/bin/env python3
"""Command bench model: characterise the blocks, run the real-number model, compare a transistor read."""

import importlib.util
import os
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import model_measure as measure  # noqa: E402

_spec = importlib.util.spec_from_file_location("gen_benches", HERE / "gen_benches.py")
gen_benches = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen_benches)

SEQUENCER = ROOT / "build" / "sequencer.spice"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"

FAR_ROW = 15
WIDE_ROWS = (3, 7, 11, 12, 13, 14, 15)     # the drivers on the far row's two predecode lines
COLUMNS = 16
AMPLIFIERS = 8
# wire estimates of the macro netlist (cells/array.spice, cells/macro.spice)
WORD_FEED_FF = 0.75
PREDECODE_FF = 5.28
SEQUENCER_LINE_FF = 9.0
SENSE_LINE_FF = 16.02
DATA_LINE_FF = 2.22
DOUT_WIRE_FF = 3.0
DOUT_LOAD_FF = 10.0
# lines off the access path, loads of the sequencer bench
PRECHARGE_FF = 100.0
SELECT_FF = 45.0
WRITE_DATA_FF = 8.0

BITLINE_RAMP_V = 0.3
SPLIT_LOW_MV = 20.0         # second split of the decision fit, near the latch's offset
RESOLVE_TOP_MV = 40.0
RESOLVE_STEPS = 5


class BenchError(RuntimeError):
    pass


# Decks

def preamble(title, header, netlist, bench_supply=True):
    """Models, cells and supplies. The macro's stimulus brings its own bench supply."""
    return (f"* {title}\n.include {header}\n.include {netlist}\n\n"
            "Vdd vdd 0 {vdd}\nVss vss 0 0\n" + ("Vbench vbench 0 {vdd}\n" if bench_supply else "") +
            "Xlow vbench vss vss vbench vbench low sky130_fd_sc_hd__inv_4\n"
            "Xhigh vss vss vss vbench vbench high sky130_fd_sc_hd__inv_4\n")


def column(name, wl, pre_n, sel, sel_n, wen, d, d_n, dl, dlb, bl=None, blb=None):
    lines = ["low"] * FAR_ROW + [wl]
    bl, blb = bl or f"{name}_bl", blb or f"{name}_blb"
    return f"X{name} {bl} {blb} {' '.join(lines)} {pre_n} {sel} {sel_n} {wen} {d} {d_n} {dl} {dlb} vdd vss column\n"


def column_state(name, far_value, others=None):
    """The far cell holds far_value, the 15 others of the column the opposite unless others is given."""
    text = ""
    for row in range(COLUMNS):
        value = far_value if row == FAR_ROW else (1 - far_value if others is None else others)
        text += f".ic v(x{name}.xr{row}_q)={{{value}*vdd}} v(x{name}.xr{row}_qb)={{{1 - value}*vdd}}\n"
    return text


def control(lines):
    return ".control\nset num_threads=1\n" + "\n".join(lines) + "\n.endc\n.end\n"


def echo(name, expression):
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}"']


def loads_deck(header, netlist):
    """Bit pair read with the word line on and off while the bitline is ramped, and one column's
    word line and one amplifier's sense enable charged through current meters."""
    text = preamble("Nunvex model, cell current, bitline and line loads", header, netlist)
    text += f"Vramp ramp 0 PWL(0 {{vdd}} 0.4n {{vdd}} 1.4n {{vdd-{BITLINE_RAMP_V}}})\n"
    for copy, wl in (("on", "high"), ("off", "low")):
        text += f"\n* bit pair, word line {copy}\n"
        text += f"Vbl{copy} ramp bl{copy} 0\nVblb{copy} vdd blb{copy} 0\n"
        text += column(f"p{copy}", wl, "high", "low", "high", "low", "low", "low", f"dl{copy}", f"dlb{copy}")
        text += column(f"f{copy}", wl, "high", "high", "low", "low", "low", "low", f"dl{copy}", f"dlb{copy}",
                       bl=f"bl{copy}", blb=f"blb{copy}")
        text += f"Cdl{copy} dl{copy} vss {DATA_LINE_FF}f\nCdlb{copy} dlb{copy} vss {DATA_LINE_FF}f\n"
        text += f"Xsa{copy} dl{copy} dlb{copy} low out{copy} outn{copy} vdd vss sense_amp\n"
        text += f"Xol{copy} out{copy} outn{copy} low dout{copy} vdd vss output_latch\n"
        text += column_state(f"f{copy}", 0) + column_state(f"p{copy}", 1)

    # The leak is taken from a column of its own with both bitlines held, every word line off and
    # every cell holding 1, less the other bitline's current, which carries the same write-driver
    # and junction leak. In the ramped pair the latch and wiring couple about 2.5 fF into the held
    # bitline and would swamp it.
    text += "\n* leak of 16 cells onto blb\n"
    text += "Vkbl vdd kbl 0\nVkblb vdd kblb 0\n"
    text += column("k", "low", "high", "low", "high", "low", "low", "low", "dlk", "dlbk", bl="kbl", blb="kblb")
    text += f"Cdlk dlk vss {DATA_LINE_FF}f\nCdlbk dlbk vss {DATA_LINE_FF}f\n"
    text += column_state("k", 1, others=1)

    text += "\n* word line of one column and sense enable of one amplifier and latch\n"
    text += "Vedge edge_s 0 PWL(0 {vdd} 0.3n {vdd} 0.4n 0)\n"
    text += "Xdwl edge_s vss vss vdd vdd wl_drive sky130_fd_sc_hd__inv_4\nVwlm wl_drive wl_meter 0\n"
    text += column("w", "wl_meter", "low", "low", "high", "low", "low", "low", "dlw", "dlbw")
    text += column_state("w", 0)
    text += "Xdsae edge_s vss vss vdd vdd sae_drive sky130_fd_sc_hd__inv_8\nVsaem sae_drive sae_meter 0\n"
    text += "Vdlh dlh 0 {vdd}\nVdll dll 0 {vdd-0.2}\n"
    text += "Xsam dlh dll sae_meter sout sout_n vdd vss sense_amp\n"
    text += "Xolm sout sout_n sae_meter sdout vdd vss output_latch\n"
    text += f"Csdout sdout vss {DOUT_LOAD_FF + DOUT_WIRE_FF}f\n"

    lines = ["save i(Vblon) i(Vbloff) i(Vkbl) i(Vkblb) i(Vwlm) i(Vsaem) v(vdd)",
             "tran 5p 1.6n",
             "meas tran supply find v(vdd) at=0.2n",
             "meas tran current_on avg i(Vblon) from=0.6n to=1.4n",
             "meas tran current_off avg i(Vbloff) from=0.6n to=1.4n",
             "meas tran current_held avg i(Vkbl) from=0.4n to=1.6n",
             "meas tran current_leak avg i(Vkblb) from=0.4n to=1.6n",
             "meas tran charge_wl integ i(Vwlm) from=0.2n to=1.6n",
             "meas tran charge_sae integ i(Vsaem) from=0.2n to=1.6n"]
    slope = BITLINE_RAMP_V / 1e-9
    lines += echo("i_read_ua", "(current_on - current_off) * 1e6")
    lines += echo("c_bl_ff", f"-current_off / {slope:g} * 1e15")
    lines += echo("i_leak_ua", f"(current_leak - current_held) / {COLUMNS} * 1e6")
    lines += echo("c_wl_ff", "charge_wl / supply * 1e15")
    lines += echo("c_sae_ff", "charge_sae / supply * 1e15")
    lines += echo("vdd_v", "supply")
    return text + control(lines)


def path_text(cycles, wl_far_ff, wl_other_ff, sae_ff):
    """Sequencer, predecoders and the far row's word-line drivers with their line loads."""
    din = " ".join(f"din{b}" for b in range(8))
    wd = " ".join(f"wd{b}" for b in range(8))
    wd_n = " ".join(f"wd{b}_n" for b in range(8))
    text = "\n* sequencer and row decoder\n"
    text += (f"Xseq clk phase_clk rst_n ce we a0 a1 a2 a3 a4 {din} pre_n sel0 sel0_n sel1 sel1_n wen0 wen1 "
             f"wl_en row_en sae ra1 ra2 ra3 ra4 {wd} {wd_n} vdd vss sequencer\n")
    text += "Xpda ra1 ra2 wl_en pa0_n pa1_n pa2_n pa3_n vdd vss predecoder\n"
    text += "Xpdb ra3 ra4 row_en pb0_n pb1_n pb2_n pb3_n vdd vss predecoder\n"
    for row in WIDE_ROWS:
        text += f"Xwl{row} pa{row % 4}_n pb{row // 4}_n wl{row} vdd vss wordline_driver\n"
        load = wl_far_ff if row == FAR_ROW else wl_other_ff
        text += f"Cwl{row} wl{row} vss {load:.4g}f\n"

    text += "\n* line loads\n"
    for index in range(4):
        text += f"Cpa{index} pa{index}_n vss {PREDECODE_FF}f\nCpb{index} pb{index}_n vss {PREDECODE_FF}f\n"
    for net in ("ra1", "ra2", "ra3", "ra4", "wl_en", "row_en"):
        text += f"C{net} {net} vss {SEQUENCER_LINE_FF}f\n"
    text += f"Csae sae vss {sae_ff:.4g}f\nCpre pre_n vss {PRECHARGE_FF}f\n"
    for net in ("sel0", "sel0_n", "sel1", "sel1_n", "wen0", "wen1"):
        text += f"C{net} {net} vss {SELECT_FF}f\n"
    for bit in range(8):
        text += f"Cwd{bit} wd{bit} vss {WRITE_DATA_FF}f\nCwdn{bit} wd{bit}_n vss {WRITE_DATA_FF}f\n"
    return text + gen_benches.stimulus(cycles)


def control_deck(header, netlist, loads):
    """t_wl and t_sae: the control path alone, every column and amplifier as its measured load."""
    wl = COLUMNS * loads["c_wl_ff"] + WORD_FEED_FF
    sae = AMPLIFIERS * loads["c_sae_ff"] + SENSE_LINE_FF
    cycles = [("R", 2 * FAR_ROW + 1, 0xFF)]
    text = preamble("Nunvex model, word line and sense enable from clk", header, netlist, False)
    text += f".include {SEQUENCER}\n" + path_text(cycles, wl, wl, sae)
    start = gen_benches.edge(0)
    lines = ["save v(vdd) v(clk) v(wl15) v(sae)", f"tran 100p {start + 4.5:.1f}n",
             "meas tran supply find v(vdd) at=1n", "let half = supply / 2",
             "meas tran clock when v(clk)=half rise=2",
             f"meas tran word when v(wl15)=half rise=1 td={start:.3f}n",
             f"meas tran sense when v(sae)=half rise=1 td={start:.3f}n"]
    lines += echo("t_wl_ns", "(word - clock) * 1e9") + echo("t_sae_ns", "(sense - clock) * 1e9")
    return text + control(lines)


def write_deck(header, netlist, loads):
    """Far cell written 1 then 0 through its own write driver, word line from the real driver."""
    wl = (COLUMNS - 1) * loads["c_wl_ff"] + WORD_FEED_FF
    text = preamble("Nunvex model, far cell write time", header, netlist)
    text += "\n* precharge released, word-line slot of 2.5 ns, data changed while precharged\n"
    text += "Vpre pre_s 0 PWL(0 {vdd} 0.3n {vdd} 0.4n 0 4.0n 0 4.1n {vdd} 5.3n {vdd} 5.4n 0)\n"
    text += "Vslot slot_s 0 PWL(0 {vdd} 1.0n {vdd} 1.1n 0 3.5n 0 3.6n {vdd} 6.0n {vdd} 6.1n 0 8.5n 0 8.6n {vdd})\n"
    text += "Vdata data_s 0 PWL(0 0 4.5n 0 4.6n {vdd})\n"
    text += "Xdpre pre_s vss vss vbench vbench pre_n sky130_fd_sc_hd__inv_4\n"
    text += "Xdslot slot_s vss vss vbench vbench wl_en sky130_fd_sc_hd__inv_4\n"
    text += "Xddata data_s vss vss vbench vbench d sky130_fd_sc_hd__inv_1\n"
    text += "Xddatan d vss vss vbench vbench d_n sky130_fd_sc_hd__inv_1\n"
    text += f"Cwl_en wl_en vss {SEQUENCER_LINE_FF}f\n"
    text += "\n* write-enable gate and driver of the sequencer\n"
    text += "Xwgate wl_en high vss vss vdd vdd wen_n sky130_fd_sc_hd__nand2_2\n"
    text += "Xwdrive wen_n vss vss vdd vdd wen sky130_fd_sc_hd__inv_4\n"
    text += f"Cwen wen vss {SELECT_FF}f\n"
    text += "\n* far row decode and word line\n"
    text += "Xpda high high wl_en pa0_n pa1_n pa2_n pa3_n vdd vss predecoder\n"
    text += "Xpdb high high high pb0_n pb1_n pb2_n pb3_n vdd vss predecoder\n"
    for index in range(4):
        text += f"Cpa{index} pa{index}_n vss {PREDECODE_FF}f\nCpb{index} pb{index}_n vss {PREDECODE_FF}f\n"
    text += "Xwl pa3_n pb3_n wl vdd vss wordline_driver\n"
    text += f"Cwl wl vss {wl:.4g}f\n"
    text += "\n* far column\n"
    text += column("w", "wl", "pre_n", "low", "high", "wen", "d", "d_n", "dl", "dlb")
    text += f"Cdl dl vss {DATA_LINE_FF}f\nCdlb dlb vss {DATA_LINE_FF}f\n"
    text += column_state("w", 0)
    q, qb = f"xw.xr{FAR_ROW}_q", f"xw.xr{FAR_ROW}_qb"
    lines = [f"save v(vdd) v(wl) v({q}) v({qb})", "tran 20p 9.5n",
             "meas tran supply find v(vdd) at=0.2n", "let half = supply / 2",
             f"meas tran level1 find v({q}) at=5.0n", f"meas tran level0 find v({q}) at=9.4n",
             "let write1_ok = level1 gt half", "let write0_ok = level0 lt half",
             "let both_ok = write1_ok * write0_ok"]
    lines += echo("far_writes_ok", "write1_ok + write0_ok")

    # A write that did not land has no crossing, and the second write crosses only after the first.
    lines += ["if write1_ok > 0", "meas tran open1 when v(wl)=half rise=1",
              f"meas tran cross1 when v({q})=v({qb}) cross=1 td=0.5n"]
    lines += echo("write1_ns", "(cross1 - open1) * 1e9") + ["end"]
    lines += ["if both_ok > 0", "meas tran open2 when v(wl)=half rise=2",
              f"meas tran cross2 when v({q})=v({qb}) cross=1 td=5.5n"]
    lines += echo("write0_ns", "(cross2 - open2) * 1e9") + ["end"]
    return text + control(lines)


def sense_deck(header, netlist, loads, split_mv):
    """Latch and output latch reading 1 then 0 from data lines that split by split_mv before sense
    enable, each data line the measured bitline behind 1 kOhm."""
    sae = (AMPLIFIERS - 1) * loads["c_sae_ff"] + SENSE_LINE_FF
    split = split_mv / 1000.0
    text = preamble("Nunvex model, sense decision and output delay", header, netlist)
    text += "\n* data lines: read 1 pulls dlb, read 0 pulls dl, each over the 0.85 ns before sense enable\n"
    text += (f"Vdl dl_s 0 PWL(0 {{vdd}} 4.15n {{vdd}} 5.0n {{vdd-{split:.6g}}} 7.5n {{vdd-{split:.6g}}} "
             "7.6n {vdd})\n")
    text += (f"Vdlb dlb_s 0 PWL(0 {{vdd}} 0.15n {{vdd}} 1.0n {{vdd-{split:.6g}}} 3.5n {{vdd-{split:.6g}}} "
             "3.6n {vdd})\n")
    text += "Rdl dl_s dl 1k\nRdlb dlb_s dlb 1k\n"
    text += f"Cdl dl vss {loads['c_bl_ff']:.4g}f\nCdlb dlb vss {loads['c_bl_ff']:.4g}f\n"
    text += "\n* sense enable for 2.5 ns from 1.0 ns and 5.0 ns, through the sequencer's driver size\n"
    text += "Vsae sae_s 0 PWL(0 {vdd} 0.95n {vdd} 1.05n 0 3.45n 0 3.55n {vdd} 4.95n {vdd} 5.05n 0 7.45n 0 7.55n {vdd})\n"
    text += "Xdsae sae_s vss vss vdd vdd sae sky130_fd_sc_hd__inv_8\n"
    text += f"Csae sae vss {sae:.4g}f\n"
    text += "Xsa dl dlb sae out out_n vdd vss sense_amp\nXol out out_n sae dout vdd vss output_latch\n"
    text += "Xff low dout vss vss vbench vbench q_ff sky130_fd_sc_hd__dfxtp_1\n"
    text += f"Cdout dout vss {DOUT_LOAD_FF + DOUT_WIRE_FF}f\n"
    text += ".ic v(xol.q)=0 v(xol.qb)={vdd} v(dout)=0\n"
    lines = ["save v(vdd) v(sae) v(out) v(out_n) v(dout)", "tran 10p 8.0n",
             "meas tran supply find v(vdd) at=0.5n", "let half = supply / 2",
             "meas tran level1 find v(dout) at=3.4n", "meas tran level0 find v(dout) at=7.4n"]
    lines += echo("read_ok", "(level1 gt half) * (level0 lt half)")
    return text, lines


def sense_timing_lines():
    lines = ["if read_ok > 0",
             "meas tran sense1 when v(sae)=half rise=1",
             "meas tran decide1 when v(out)=half rise=1 td=1n",
             "meas tran valid1 when v(dout)=half rise=1 td=1n",
             "meas tran sense0 when v(sae)=half rise=2",
             "meas tran decide0 when v(out_n)=half rise=1 td=5n",
             "meas tran valid0 when v(dout)=half fall=1 td=5n"]
    lines += echo("decide1_ns", "(decide1 - sense1) * 1e9") + echo("decide0_ns", "(decide0 - sense0) * 1e9")
    lines += echo("out1_ns", "(valid1 - decide1) * 1e9") + echo("out0_ns", "(valid0 - decide0) * 1e9")
    return lines + ["end"]


def read_deck(header, netlist, loads):
    """Transistor reference: the far cell (1) and its pair partner (0) read through the sequencer,
    decoder, far word line, extracted bit pair, extracted amplifier and output latch of bit 7."""
    wl_far = (COLUMNS - 2) * loads["c_wl_ff"] + WORD_FEED_FF
    wl_other = COLUMNS * loads["c_wl_ff"] + WORD_FEED_FF
    sae = (AMPLIFIERS - 1) * loads["c_sae_ff"] + SENSE_LINE_FF
    far, partner = 2 * FAR_ROW + 1, 2 * FAR_ROW
    cycles = [("R", far, 0xFF), ("R", partner, 0x00)]
    text = preamble("Nunvex model, transistor read of bit 7 at the far row", header, netlist, False)
    text += f".include {SEQUENCER}\n" + path_text(cycles, wl_far, wl_other, sae)
    text += "\n* bit 7: columns 14 and 15, amplifier, output latch and dout load\n"
    text += column("c14", "wl15", "pre_n", "sel0", "sel0_n", "wen0", "wd7", "wd7_n", "dl", "dlb")
    text += column("c15", "wl15", "pre_n", "sel1", "sel1_n", "wen1", "wd7", "wd7_n", "dl", "dlb")
    text += f"Cdl dl vss {DATA_LINE_FF}f\nCdlb dlb vss {DATA_LINE_FF}f\n"
    text += "Xsa dl dlb sae out out_n vdd vss sense_amp\nXol out out_n sae dout7 vdd vss output_latch\n"
    text += "Xff clk dout7 vss vss vbench vbench q7 sky130_fd_sc_hd__dfxtp_1\n"
    text += f"Cdout dout7 vss {DOUT_LOAD_FF + DOUT_WIRE_FF}f\n"
    text += column_state("c15", 1) + column_state("c14", 0)
    # The data lines and latch nodes start where the last read left them, restored to vdd through
    # the mux while precharge returned. Left to the operating point they float low and share
    # about 300 mV off both bitlines when the mux opens.
    text += ".ic v(xol.q)=0 v(xol.qb)={vdd} v(dl)={vdd} v(dlb)={vdd} v(xsa.s)={vdd} v(xsa.sb)={vdd}\n"
    first, second = gen_benches.edge(0), gen_benches.edge(1)
    sample1, sample0 = first + gen_benches.PERIOD_NS - 0.5, second + gen_benches.PERIOD_NS - 0.5
    lines = ["save v(vdd) v(clk) v(wl15) v(sae) v(dl) v(dlb) v(dout7)",
             f"tran 100p {second + gen_benches.PERIOD_NS:.1f}n",
             "meas tran supply find v(vdd) at=1n", "let half = supply / 2",
             "meas tran clock1 when v(clk)=half rise=2", "meas tran clock0 when v(clk)=half rise=3",
             f"meas tran wl_peak max v(wl15) from={first:.3f}n to={second:.3f}n",
             f"meas tran sae_peak max v(sae) from={first:.3f}n to={second:.3f}n",
             f"meas tran level1 find v(dout7) at={sample1:.3f}n",
             f"meas tran level0 find v(dout7) at={sample0:.3f}n",
             "let read1_ok = level1 gt half", "let read0_ok = level0 lt half",
             "let both_ok = read1_ok * read0_ok"]
    lines += echo("transistor_reads_ok", "read1_ok + read0_ok")

    # Each edge is measured only where it took place, so that a read that failed leaves no failed
    # measure in the log. dout falls in the second read only after the first has raised it.
    lines += ["if wl_peak > half", f"meas tran word1 when v(wl15)=half rise=1 td={first:.3f}n"]
    lines += echo("transistor_t_wl_ns", "(word1 - clock1) * 1e9") + ["end"]
    lines += ["if sae_peak > half", f"meas tran sense1 when v(sae)=half rise=1 td={first:.3f}n",
              "meas tran dl1 find v(dl) at=sense1", "meas tran dlb1 find v(dlb) at=sense1"]
    lines += echo("transistor_t_sae_ns", "(sense1 - clock1) * 1e9")
    lines += echo("transistor_split_mv", "(dl1 - dlb1) * 1000") + ["end"]
    lines += ["if read1_ok > 0", f"meas tran valid1 when v(dout7)=half rise=1 td={first:.3f}n"]
    lines += echo("transistor_access_rise_ns", "(valid1 - clock1) * 1e9") + ["end"]
    lines += ["if both_ok > 0", f"meas tran valid0 when v(dout7)=half fall=1 td={second:.3f}n"]
    lines += echo("transistor_access_fall_ns", "(valid0 - clock0) * 1e9") + ["end"]
    return text + control(lines)


# Runs

class Runner:
    """ngspice and Icarus in the run folder. A tool that fails, or output that can't be read, is a BenchError."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.cpu_s = 0.0
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")

    def _timed(self, command, **options):
        before = os.times()
        run = subprocess.run(command, capture_output=True, text=True, **options)
        after = os.times()
        self.cpu_s += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        return run

    def ngspice(self, deck):
        run = self._timed(["ngspice", "-b", deck.name], cwd=self.folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                          timeout=900)
        return run.returncode, run.stdout + run.stderr

    def icarus(self, params):
        binary = self.folder / "model.vvp"
        sources = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v", ROOT / "rtl" / "sequencer.sv",
                   ROOT / "model" / "nunvex_model.sv", ROOT / "model" / "model_tb.sv"]
        for source in sources:
            if not source.is_file():
                raise BenchError(f"{source} is missing")
        compiled = self._timed(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(binary)]
                               + [str(s) for s in sources], timeout=300)
        if compiled.returncode != 0:
            raise BenchError("iverilog failed: " + (compiled.stderr.strip().splitlines() or ["?"])[0])
        run = self._timed(["vvp", "-n", str(binary), f"+params={params}"], cwd=self.folder, timeout=300)
        return run.returncode, run.stdout, run.stderr

    def spice(self, name, text, required, optional=()):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        code, log = self.ngspice(deck)
        (self.folder / f"{name}.log").write_text(log)
        if code != 0:
            raise BenchError(f"ngspice exited with {code} on {deck.name}; see {name}.log")
        try:
            return measure.figures(log, required, optional)
        except measure.MeasureError as error:
            raise BenchError(f"{deck.name}: {error}") from None

    def model(self, params):
        code, output, errors = self.icarus(params)
        (self.folder / "model.log").write_text(output + errors)
        if code != 0 or "$finish" not in output:
            raise BenchError(f"the model run stopped (exit {code}); see model.log")
        try:
            return measure.figures(output, ("failures", "split_mv"), ("access_rise_ns", "access_fall_ns", "access_ns"))
        except measure.MeasureError as error:
            raise BenchError(f"model run: {error}") from None


def characterise(runner, header, netlist):
    """Parameters of the model, the loads behind them and the outcomes of the block runs. A block
    that misread or did not write leaves its parameters out, and the outcome says so."""
    loads = runner.spice("loads", loads_deck(header, netlist),
                         ("i_read_ua", "c_bl_ff", "i_leak_ua", "c_wl_ff", "c_sae_ff", "vdd_v"))
    for name in ("c_bl_ff", "c_wl_ff", "c_sae_ff"):
        if loads[name] <= 0:
            raise BenchError(f"{name} came out {loads[name]:g}, not positive")
    try:
        loads["i_leak_ua"] = measure.cell_leak_ua(loads["i_leak_ua"])
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    path = runner.spice("control", control_deck(header, netlist, loads), ("t_wl_ns", "t_sae_ns"))
    write = runner.spice("write", write_deck(header, netlist, loads), ("far_writes_ok",),
                         ("write1_ns", "write0_ns"))

    values = {"vdd_v": loads["vdd_v"], "t_wl_ns": path["t_wl_ns"], "t_sae_ns": path["t_sae_ns"],
              "i_read_ua": loads["i_read_ua"], "i_leak_ua": loads["i_leak_ua"], "c_bl_ff": loads["c_bl_ff"],
              "split_low_mv": SPLIT_LOW_MV}
    outcomes = {"far_writes_ok": write["far_writes_ok"], "latch_misreads": 0}
    if write["far_writes_ok"] == 2:
        present(write, ("write1_ns", "write0_ns"), "write.sp")
        values["t_write_ns"] = max(write["write1_ns"], write["write0_ns"])

    # The working split is the model's own at these parameters, with the 15 opposite cells leaking
    # from precharge release at the clock edge.
    window = path["t_sae_ns"] - path["t_wl_ns"]
    working = measure.split_mv(loads["i_read_ua"], loads["c_bl_ff"], window, 15 * loads["i_leak_ua"],
                               path["t_sae_ns"], loads["vdd_v"])
    values["split_ref_mv"] = min(working, 0.9 * 1000.0 * loads["vdd_v"])

    def decisions(split):
        text, lines = sense_deck(header, netlist, loads, split)
        result = runner.spice(f"sense_{split:.0f}mV", text + control(lines + sense_timing_lines()), ("read_ok",),
                              ("decide1_ns", "decide0_ns", "out1_ns", "out0_ns"))
        if result["read_ok"] != 1:
            outcomes["latch_misreads"] += 1
            return None
        return present(result, ("decide1_ns", "decide0_ns", "out1_ns", "out0_ns"), f"sense at {split:.1f} mV")

    # The decision time grows steeply only near the offset, so the slope is fitted down to a
    # small split, and the model refuses to read below it rather than extrapolate. A working
    # split within twice that leaves no fit, which the model_split row reports.
    if values["split_ref_mv"] > 2 * SPLIT_LOW_MV:
        high = decisions(values["split_ref_mv"])
        low = decisions(SPLIT_LOW_MV)
        if high and low:
            t_high = max(high["decide1_ns"], high["decide0_ns"])
            t_low = max(low["decide1_ns"], low["decide0_ns"])
            values["t_sense_ns"] = t_high
            values["tau_sense_ns"] = measure.decision_slope(values["split_ref_mv"], t_high, SPLIT_LOW_MV, t_low)
            values["t_out_ns"] = max(high["out1_ns"], high["out0_ns"])

    def correct(split):
        text, lines = sense_deck(header, netlist, loads, split)
        return runner.spice(f"resolve_{split:.2f}mV", text + control(lines), ("read_ok",))["read_ok"] == 1

    # The search raises only when its top split misreads as well.
    try:
        values["v_resolve_mv"] = measure.resolve_bisection(correct, 0.0, RESOLVE_TOP_MV, RESOLVE_STEPS)
    except measure.MeasureError:
        outcomes["latch_misreads"] += 1

    return values, loads, outcomes


def present(result, names, deck):
    """Figures that a deck must have printed once its outcome says the edges took place."""
    missing = [name for name in names if name not in result]
    if missing:
        raise BenchError(f"{deck} printed no " + ", ".join(missing))
    return result


def report(runner, header, netlist, corner):
    """Run every step and print what the design did. Returns the exit code, 1 only when a tool failed."""
    started = time.monotonic()
    try:
        values, loads, outcomes = characterise(runner, header, netlist)
        model = {}
        if all(name in values for name in measure.PARAMETERS):
            params = runner.folder / "model.params"
            measure.write_parameters(params, values,
                                     f"Nunvex model parameters at {corner}, from benches/model_bench.py")
            model = runner.model(params)
        reference = runner.spice("read", read_deck(header, netlist, loads), ("transistor_reads_ok",),
                                 ("transistor_t_wl_ns", "transistor_t_sae_ns", "transistor_split_mv",
                                  "transistor_access_rise_ns", "transistor_access_fall_ns"))
        if reference["transistor_reads_ok"] == 2:
            present(reference, ("transistor_access_rise_ns", "transistor_access_fall_ns"), "read.sp")

        figures = {name: values[name] for name in measure.PARAMETERS if name in values}
        figures.update(c_wl_ff=loads["c_wl_ff"], c_sae_ff=loads["c_sae_ff"], **outcomes)
        if model:
            figures.update(model_failures=model["failures"], split_mv=model["split_mv"])
        figures.update(reference)
        if "access_ns" in model:
            figures["access_ns"] = model["access_ns"]
        if "transistor_access_fall_ns" in reference:
            figures["transistor_access_ns"] = max(reference["transistor_access_rise_ns"],
                                                  reference["transistor_access_fall_ns"])
            if "access_ns" in model:
                figures["access_error_pct"] = measure.access_error_pct(model["access_ns"],
                                                                       figures["transistor_access_ns"])
    except (BenchError, measure.MeasureError, subprocess.TimeoutExpired, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if name == "access_error_pct" else f"{name} = {value:.6g}")
    print(f"cpu_s = {runner.cpu_s:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return 0


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "?")
    except KeyError as error:
        print(f"error: {error.args[0]} is not set; run this bench through signoff", file=sys.stderr)
        return 1
    for needed in (SEQUENCER, Path(header), Path(netlist)):
        if not needed.is_file():
            print(f"error: {needed} is missing", file=sys.stderr)
            return 1
    return report(Runner(folder), header, netlist, corner)


if __name__ == "__main__":
    sys.exit(main())
