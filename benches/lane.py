"""Transistor lane: codes from short runs, then PRBS7 through pads and channel."""

import argparse
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hawserclock import prbs  # noqa: E402
from hawserclock.energy import energy_per_bit_pj, supply_power  # noqa: E402
from hawserclock.eye import eye_opening, find_delay  # noqa: E402
from hawserclock.timing import phase_trace, settle_time, setup_hold  # noqa: E402
from hawserclock.wave import WaveError, crossings, read_wrdata  # noqa: E402

UI = 1250e-12
PERIOD = 2 * UI
WORD = 4 * UI
LINE_SEED = 0x7F
NEIGHBOUR_SEEDS = {"left": 0x25, "right": 0x5A}
NEIGHBOUR_OFFSETS = {"left": 0.4 * UI, "right": 0.7 * UI}
DEEMPH = 6
EDGE = 40e-12
LEAVES = [
    "tx_div2", "tx_ser42", "tx_mux21", "tx_predriver", "tx_segment", "tx_replica", "clk_driver",
    "term50", "pad_esd", "channel", "bias", "rx_preamp", "rx_slicer", "rx_demux24", "cml2cmos",
    "clk_receiver", "pll_xorpd", "pll_chargepump", "pll_loopfilter", "pll_ring",
]
PARENTS = ["tx_driver", "pll", "lane"]
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = ["tx", "rx", "clock", "pll", "other", "bench"]


class BenchError(RuntimeError):
    pass


def figure(name, value):
    if not np.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def defined_subckts(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


class Netlist:
    """Subcircuit files of one corner, checked for completeness."""

    def __init__(self, standins=None):
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.cells = Path(os.environ["SIGNOFF_NETLIST"])
        for path in (self.header, self.cells):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        text = self.cells.read_text()
        present = defined_subckts(text)
        self.extra = []
        self.standins = []
        for leaf in LEAVES:
            if leaf not in present:
                self._stand_in(leaf, standins)
        self.parents = []
        for parent in PARENTS:
            path = ROOT / "circuits" / f"{parent}.spice"
            if path.is_file():
                self.parents.append(path)
            else:
                self._stand_in(parent, standins)
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
        if not kit.is_file():
            raise BenchError(f"{kit} is missing")
        self.kit = kit

    def _stand_in(self, name, standins):
        if standins is None:
            raise BenchError(f"{name} is neither in the netlist nor in circuits/")
        path = (ROOT / standins).resolve() / f"{name}.spice"
        if not path.is_file():
            raise BenchError(f"{name} has no stand-in at {path}")
        self.extra.append(path)
        self.standins.append(name)

    def includes(self):
        lines = [f".include {self.header}", f".include {self.cells}"]
        lines += [f".include {path}" for path in self.extra]
        lines += [f".include {self.kit}"]
        lines += [f".include {ROOT / 'benches' / name}" for name in ("reference.spice", "tx_clock.spice")]
        lines += [f".include {path}" for path in self.parents]
        return lines


def pwl(times_values):
    return " ".join(f"{t:.6g} {v}" for t, v in times_values)


def logic_pwl(bits, start, span, high="{vdd}", edge=EDGE):
    points = [(0.0, high if bits[0] else 0)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            at = start + k * span
            points += [(at, high if bits[k - 1] else 0), (at + edge, high if bits[k] else 0)]
    return pwl(points)


def wrap(text, width=100):
    words = text.split()
    lines, line = [], ""
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def supply_lines():
    lines = [f"v{name} vdd_{name} 0 {{vdd}}" for name in SUPPLIES]
    return lines


def bench_sources(words, line_bits):
    """Transmit clock, data flops on the 200 MHz clock, bias references, code lines, neighbours."""
    lines = ["xclk ck ckb vdd_bench 0 bench_tx_clock"]
    streams = prbs.split4(line_bits)
    for k, stream in enumerate(streams):
        lines.append(wrap(f"vsrc{k} src{k} 0 pwl({logic_pwl(stream, 0.2e-9, WORD)})"))
        lines.append(f"xflop{k} d{k} d{k}b clk200 src{k} vdd_bench vdd_bench 0 sg13g2_dfrbp_1")
    lines.append("xiref ibias 0 bench_iref")
    for i in range(16):
        level = "{vdd}" if i < DEEMPH else "0"
        lines.append(f"vsel{i} sel{i} 0 {level}")
    for side, seed in NEIGHBOUR_SEEDS.items():
        bits = prbs.prbs7(4 * words + 8, seed=seed)
        start = NEIGHBOUR_OFFSETS[side]
        lines.append(wrap(f"v{side}p {side}_sp 0 pwl({logic_pwl(bits, start, UI, high=0.4)})"))
        lines.append(wrap(f"v{side}n {side}_sn 0 pwl({logic_pwl(1 - bits, start, UI, high=0.4)})"))
        lines.append(f"r{side}p {side}_sp {side}_p 50")
        lines.append(f"r{side}n {side}_sn {side}_n 50")
    return lines


def lane_instance():
    sels = " ".join(f"sel{i}" for i in range(16))
    return [
        f"xlane ck ckb d0 d1 d2 d3 clk200 ibias {sels} left_p left_n right_p right_n",
        "+ q0 q1 q2 q3 e0 e1 e2 e3 vdd_tx vdd_rx vdd_clock vdd_pll vdd_other 0 lane",
    ]


def run_ngspice(folder, name, deck, expect, stop):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    started = clock.process_time()
    wall = clock.time()
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    cpu = os.times()
    text = log.read_text(errors="replace")
    spent = cpu.children_user + cpu.children_system
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}, see {log}")
    for pattern in (r"^\s*error", r"timestep too small", r"singular matrix", r"aborted",
                    r"could not find", r"unknown subckt", r"no such vector"):
        hit = re.search(pattern, text, re.I | re.M)
        if hit:
            line = text[text.rfind("\n", 0, hit.start()) + 1:text.find("\n", hit.end())]
            raise BenchError(f"{name}: {line.strip()} (see {log})")
    traces = read_wrdata(folder / expect[0], expect[1])
    if traces.time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: transient ended at {traces.time[-1]:.4g} s, not {stop:.4g} s")
    return traces, spent, clock.time() - wall


class Lane:
    def __init__(self, folder, netlist, bits_wanted):
        self.folder = folder
        self.netlist = netlist
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        self.bits_wanted = bits_wanted
        self.cpu = {}
        self.cpu_mark = 0.0

    def spent(self, step):
        times = os.times()
        total = times.children_user + times.children_system
        self.cpu[step] = total - self.cpu_mark
        self.cpu_mark = total

    def full_lane(self, start_ns):
        words = int(np.ceil((self.bits_wanted + start_ns * 1e-9 / UI + 40) / 4))
        line_bits = prbs.prbs7(4 * words, seed=LINE_SEED)
        stop = words * WORD + 6e-9
        probes = [
            ("rxp", "v(xlane.rxp)"), ("rxn", "v(xlane.rxn)"),
            ("q0", "v(q0)"), ("q1", "v(q1)"), ("q2", "v(q2)"), ("q3", "v(q3)"),
            ("rclk", "v(xlane.rclk)"), ("s0", "v(xlane.s0)"), ("s4", "v(xlane.s4)"),
            ("clkr", "v(xlane.xdata.clkr)"), ("clkf", "v(xlane.xdata.clkf)"),
            ("ck", "v(ck)"), ("ph0", "v(xlane.ph0)"), ("ph4", "v(xlane.ph4)"),
        ] + [(f"i_{name}", f"i(v{name})") for name in SUPPLIES]
        deck = [f"hawserclock lane at {self.corner}"]
        deck += self.netlist.includes()
        deck += supply_lines()
        deck += bench_sources(words, line_bits)
        deck += lane_instance()
        deck += [".ic v(xlane.xtxdiv.sn)={vdd} v(xlane.xtxdiv.s)=0 v(xlane.xtxdiv.mn)=0 v(xlane.xtxdiv.m)={vdd}"]
        deck += [
            ".control",
            "set num_threads=1",
            f"tran 5p {stop:.6g} 0 5p",
            "set wr_vecnames",
            "set wr_singlescale",
            wrap("wrdata lane.txt " + " ".join(vector for _, vector in probes)),
            ".endc",
            ".end",
        ]
        traces, _, wall = run_ngspice(self.folder, "lane", "\n".join(deck) + "\n",
                                      ("lane.txt", [name for name, _ in probes]), stop)
        self.spent("lane")
        return traces, line_bits, stop

    def analyse(self, traces, line_bits, start):
        time = traces.time
        half = self.vdd / 2

        # lock phase of ring phase 0 against the transmit clock
        reference = crossings(time, traces["ck"], half, "rise")
        ring = crossings(time, traces["ph0"] - traces["ph4"], 0.0, "rise")
        edge_times, phase = phase_trace(reference, ring, PERIOD)
        use = edge_times >= start
        settled = settle_time(edge_times[use], phase[use])
        settle_ns = (settled - start) * 1e9

        # received words, sampled on the falling edge of the demux clock
        rising = crossings(time, traces["rclk"], half, "rise")
        falling = crossings(time, traces["rclk"], half, "fall")
        falling = falling[(falling > settled + 10e-9) & (falling < time[-1])]
        if falling.size < 16:
            raise BenchError("too few demux words after lock")
        words = np.stack([np.interp(falling, time, traces[f"q{k}"]) > half for k in range(4)], axis=1)
        received = words.reshape(-1).astype(np.int8)
        lag, errors = prbs.find_lag(received, line_bits)
        if errors > received.size // 4:
            raise BenchError(f"received bits do not match the sent sequence ({errors} of {received.size})")

        # eye at the receiver pins over the same bits
        differential = traces["rxp"] - traces["rxn"]
        search = 24 * UI
        usable = int((time[-1] - search) / UI) - 2
        delay = find_delay(time, differential, UI, line_bits[:min(200, usable)], 0.0, search)
        origin = delay
        first = lag
        last = lag + received.size
        height, width, _ = eye_opening(time, differential, UI, line_bits[first:last], origin + first * UI)

        # demux setup and hold against the flop clocks that take the slicer outputs
        window = (time >= falling[0] - WORD) & (time <= falling[-1])
        edges = np.sort(np.concatenate((crossings(time[window], traces["clkr"][window], half, "rise"),
                                        crossings(time[window], traces["clkf"][window], half, "rise"))))
        setups, holds = [], []
        for name in ("s0", "s4"):
            changes = crossings(time[window], traces[name][window], half)
            setup, hold = setup_hold(changes, edges)
            setups.append(setup)
            holds.append(hold)

        # energy over the compared span
        begin, end = falling[0] - WORD, falling[-1]
        power = {name: supply_power(time, self.vdd, traces[f"i_{name}"], begin, end)
                 for name in ("tx", "rx", "clock", "pll")}
        energy = energy_per_bit_pj(UI, [power["tx"], power["rx"]], [power["clock"], power["pll"]])

        figure("errors", errors)
        figure("bits", received.size)
        figure("eye_height_mv", height)
        figure("eye_width_ui", width)
        figure("energy_pj_per_bit", energy)
        figure("settle_ns", settle_ns)
        figure("demux_setup_ps", min(setups) * 1e12)
        figure("demux_hold_ps", min(holds) * 1e12)
        for name, value in power.items():
            figure(f"power_{name}_mw", value * 1e3)
        return differential, origin


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--standins", help="folder of development stand-ins for missing blocks")
    parser.add_argument("--bits", type=int, default=450)
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Netlist(arguments.standins)
    if netlist.standins:
        print("stand-ins: " + " ".join(netlist.standins), file=sys.stderr)
    lane = Lane(folder, netlist, arguments.bits)
    traces, line_bits, _ = lane.full_lane(0)
    lane.analyse(traces, line_bits, 0.0)
    for step, seconds in lane.cpu.items():
        figure(f"cpu_{step}_s", seconds)
    if netlist.standins:
        figure("standin_blocks", len(netlist.standins))
        return 3
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, WaveError, prbs.PrbsError, KeyError) as failure:
        print(f"lane: {failure}", file=sys.stderr)
        sys.exit(1)
