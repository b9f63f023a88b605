"""Transistor lane: codes from short runs of its own, then PRBS7 through pads and channel."""

import argparse
import json
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hawserclock import codes, prbs  # noqa: E402
from hawserclock.energy import energy_per_bit_pj, supply_power  # noqa: E402
from hawserclock.eye import eye_opening, eye_profile, find_delay  # noqa: E402
from hawserclock.timing import phase_trace, settle_time, setup_hold  # noqa: E402
from hawserclock.wave import Traces, WaveError, crossings, read_wrdata  # noqa: E402

UI = 1250e-12
PERIOD = 2 * UI
WORD = 4 * UI
TARGET_HZ = 400e6
STEER_STEP = 2500e-12 / 64
PROBE_CODE = 0
LINE_SEED = 0x7F
NEIGHBOURS = {"left": (0x25, 0.4 * UI), "right": (0x5A, 0.7 * UI)}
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
# a singular matrix at the first operating point is mended by gmin stepping, so only a failed stepping counts
FAILURES = (r"^\s*error", r"timestep too small", r"stepping failed", r"iteration limit", r"aborted",
            r"could not find", r"unknown subckt", r"no such vector", r"measure .* failed", r"not found")


class BenchError(RuntimeError):
    pass


def figure(name, value):
    if not np.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def subckt_ports(text, name):
    match = re.search(rf"^\s*\.subckt\s+{name}\s+(.*?)(?=^\s*[^+\s])", text + "\n.", re.M | re.I | re.S)
    if not match:
        raise BenchError(f"no .subckt {name}")
    words = match.group(1).replace("\n+", " ").split()
    return [word.lower() for word in words if "=" not in word and word.lower() != "params:"]


class Netlist:
    """The corner's cells and the project's parents."""

    def __init__(self):
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.cells = Path(os.environ["SIGNOFF_NETLIST"])
        for path in (self.header, self.cells):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        present = {name.lower() for name in
                   re.findall(r"^\s*\.subckt\s+(\S+)", self.cells.read_text(), re.M | re.I)}
        missing = [leaf for leaf in LEAVES if leaf not in present]
        if missing:
            raise BenchError("not in the netlist: " + " ".join(missing))
        self.parents = {}
        for parent in PARENTS:
            path = ROOT / "circuits" / f"{parent}.spice"
            if not path.is_file():
                raise BenchError(f"{path} is missing")
            self.parents[parent] = path
        self.kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
        if not self.kit.is_file():
            raise BenchError(f"{self.kit} is missing")
        self.pll_ports = subckt_ports(self.parents["pll"].read_text(), "pll")

    def includes(self, lane=True):
        lines = [f".include {self.header}", f".include {self.cells}"]
        lines += [f".include {self.kit}"]
        lines += [f".include {ROOT / 'benches' / name}" for name in ("reference.spice", "tx_clock.spice")]
        names = PARENTS if lane else ["pll"]
        lines += [f".include {self.parents[name]}" for name in names]
        return lines


def pwl(points):
    return " ".join(f"{t:.6g} {v}" for t, v in points)


def logic_pwl(bits, start, span, high="{vdd}", edge=EDGE):
    points = [(0.0, high if bits[0] else 0)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            at = start + k * span
            points += [(at, high if bits[k - 1] else 0), (at + edge, high if bits[k] else 0)]
    return pwl(points)


def wrap(text, width=100):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def level(bit):
    return "{vdd}" if bit else "0"


def code_sources(band, steer, hold):
    lines = [f"vb{bit} b{bit} 0 {level(band >> bit & 1)}" for bit in range(4)]
    lines.append(f"vhold hold 0 {level(hold)}")
    for name, bit in codes.steer_lines(steer).items():
        lines.append(f"v{name} {name} 0 {level(bit)}")
    for name, bit in codes.deemph_lines(DEEMPH).items():
        lines.append(f"v{name} {name} 0 {level(bit)}")
    return lines


def neighbour_sources(bit_count):
    """Neighbouring transmitters, 200 mV a side into their terminated lines through 50 ohm."""
    lines = []
    for side, (seed, offset) in NEIGHBOURS.items():
        bits = prbs.prbs7(bit_count, seed=seed)
        lines.append(wrap(f"v{side}p {side}_sp 0 pwl({logic_pwl(bits, offset, UI, high=0.6)})"))
        lines.append(wrap(f"v{side}n {side}_sn 0 pwl({logic_pwl(1 - bits, offset, UI, high=0.6)})"))
        lines.append(f"r{side}p {side}_sp {side}_p 50")
        lines.append(f"r{side}n {side}_sn {side}_n 50")
    return lines


PLL_NETS = {
    "refp": "crxp", "refn": "crxn", "inp": "crxp", "inn": "crxn", "hold": "hold",
    "b0": "b0", "b1": "b1", "b2": "b2", "b3": "b3",
    "ibias_receiver": "ibias_receiver", "clock_receiver": "ibias_receiver",
    "ibias_pump": "ibias_pump", "charge_pump": "ibias_pump", "ibias_ring": "ibias_ring", "ring": "ibias_ring",
    "vcp": "vcp", "vcn": "vcn", "vdd": "vdd_pll", "vss": "0",
}


def pll_instance(ports):
    """The pll parent's instance line, its ports mapped by name."""
    nets = []
    for port in ports:
        if port in PLL_NETS:
            net = PLL_NETS[port]
        elif re.fullmatch(r"pd[0-3]_(w[0-7]|sign)|ph[0-7]", port):
            net = port
        elif re.fullmatch(r"(ibias_)?(xor)?pd([0-3])", port):
            net = "ibias_pd" + port[-1]
        else:
            raise BenchError(f"pll port {port} has no net in the lane bench")
        nets.append(net)
    return wrap(f"xpll {' '.join(nets)} pll")


def ring_loads():
    """The 64 cml2cmos inputs that the ring phases carry in the lane (eight bits and the dummies), with slicer-pin loads.

    Converters on the same phase pair see the same waveforms, so each group is one instance with m.
    """
    counts = dict.fromkeys([(0, 4), (4, 0), (2, 6), (6, 2), (1, 5), (5, 1), (3, 7), (7, 3)], 8)
    lines = []
    for index, ((p, n), count) in enumerate(counts.items()):
        lines.append(f"xload{index} ph{p} ph{n} load{index} vdd_other 0 cml2cmos m={count}")
        lines.append(f"cload{index} load{index} 0 {53 * count}f")
    return lines


def supply_lines():
    return [f"v{name} vdd_{name} 0 {{vdd}}" for name in SUPPLIES]


def run_ngspice(folder, name, deck, expect, stop):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    spent = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {process.returncode}, see {log}")
    for pattern in FAILURES:
        hit = re.search(pattern, text, re.I | re.M)
        if hit:
            line = text[text.rfind("\n", 0, hit.start()) + 1:text.find("\n", hit.end())]
            raise BenchError(f"{name}: {line.strip()} (see {log})")
    output, probes = expect
    raw = read_wrdata(folder / output)
    if len(raw) != len(probes):
        raise BenchError(f"{name}: {output} holds {len(raw)} vectors, {len(probes)} were written")
    traces = Traces(raw.time, {short: raw[column] for (short, _), column in zip(probes, raw)})
    if traces.time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: transient ended at {traces.time[-1]:.4g} s, not {stop:.4g} s")
    return traces, spent


def control(stop, probes, output, step="20p", extra=()):
    return [
        ".option klu",
        ".control",
        "set num_threads=1",
        *extra,
        f"tran {step} {stop:.6g}",
        "set wr_vecnames",
        "set wr_singlescale",
        wrap(f"wrdata {output} " + " ".join(vector for _, vector in probes)),
        ".endc",
        ".end",
    ]


def ring_phase(time, traces, start=0.0):
    reference = crossings(time, traces["ck"], float(os.environ["SIGNOFF_VDD"]) / 2, "rise")
    ring = crossings(time, traces["ph0"] - traces["ph4"], 0.0, "rise")
    edges, phase = phase_trace(reference, ring, PERIOD)
    keep = edges >= start
    return edges[keep], phase[keep]


class Lane:
    def __init__(self, folder, netlist, bits_wanted, lock_ns, code_ns=150.0):
        self.folder = folder
        self.netlist = netlist
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        self.bits_wanted = bits_wanted
        self.lock_time = lock_ns * 1e-9
        self.code_time = code_ns * 1e-9
        self.cpu = {}

    def clock_deck(self, title, band, steer, hold, forwarded):
        """Clock path of the lane alone: driver, channel, pads, pll and the ring's loads."""
        deck = [title] + self.netlist.includes(lane=False) + supply_lines()
        deck += ["xclk ck ckb vdd_bench 0 bench_tx_clock", "xiref ibias 0 bench_iref"]
        deck += code_sources(band, steer, hold)
        deck += ["xbias ibias ibias_replica ibias_preamp ibias_receiver ibias_pd0 ibias_pd1 ibias_pd2",
                 "+ ibias_pd3 ibias_pump ibias_ring vdd_pll 0 bias",
                 "xrep ibias_replica vbp vdd_tx 0 tx_replica"]
        pads = ["crxp", "crxn"]
        if forwarded:
            deck += ["xclkdrv ck ckb vbp ctxp ctxn vdd_clock 0 clk_driver",
                     "xchannel txp txn rxp rxn ctxp ctxn crxp crxn lnp lnn lfp lfn rnp rnn rfp rfn 0 channel"]
            pads += ["ctxp", "ctxn", "txp", "txn", "rxp", "rxn", "lnp", "lnn", "lfp", "lfn",
                     "rnp", "rnn", "rfp", "rfn"]
        for pad in pads:
            deck += [f"xt_{pad} {pad} vdd_other 0 term50", f"xe_{pad} {pad} vdd_other 0 pad_esd"]
        deck.append(pll_instance(self.netlist.pll_ports))
        deck += ring_loads()
        return deck

    def band_search(self):
        """The band whose ring frequency, with the loop filter held, is nearest 400 MHz."""
        probes = [("ph0", "v(ph0)"), ("ph4", "v(ph4)")]
        measured = {}

        def frequency(band):
            if band in measured:
                return measured[band]
            deck = self.clock_deck(f"hawserclock band {band} at {self.corner}", band, 0, 1, False)
            deck += [".ic v(ph0)={vdd} v(ph4)={vdd-0.55} " + self.mid_scale()]
            stop = 12e-9
            deck += control(stop, probes, f"band{band}.txt", step="10p")
            traces, spent = run_ngspice(self.folder, f"band{band}", "\n".join(deck) + "\n",
                                        (f"band{band}.txt", probes), stop)
            self.cpu["band"] = self.cpu.get("band", 0.0) + spent
            edges = crossings(traces.time, traces["ph0"] - traces["ph4"], 0.0)
            edges = edges[edges > 4e-9]
            if edges.size < 4:
                raise BenchError(f"ring does not oscillate in band {band}")
            measured[band] = (edges.size - 1) / (edges[-1] - edges[0]) / 2
            figure(f"band{band}_mhz", measured[band] / 1e6)
            return measured[band]

        # the bank adds capacitance in equal steps, so the period is near-linear in the code
        low, high = frequency(0), frequency(15)
        if low == high:
            raise BenchError("the band code does not move the ring frequency")
        guess = int(np.clip(np.round(15 * (1 / TARGET_HZ - 1 / low) / (1 / high - 1 / low)), 0, 15))
        best = guess
        while True:
            neighbours = [c for c in (best - 1, best + 1) if 0 <= c <= 15]
            if all(abs(frequency(best) - TARGET_HZ) <= abs(frequency(c) - TARGET_HZ) for c in neighbours):
                break
            best = min(neighbours, key=lambda c: abs(frequency(c) - TARGET_HZ))
        return best, frequency(best)

    def lock_run(self, name, band, steer, stop, start=None):
        """Clock path locking from a mid-scale loop filter or from a given state."""
        lf = self.loop_filter_nodes()
        probes = [("ck", "v(ck)")] + [(f"ph{k}", f"v(ph{k})") for k in range(8)]
        probes += [("sc0", "v(load0)")] + [(node, f"v({path})") for node, path in lf.items()]
        deck = self.clock_deck(f"hawserclock {name} at {self.corner}", band, steer, 0, True)
        if start is None:
            deck += [".ic v(ph0)={vdd} v(ph4)={vdd-0.55} " + self.mid_scale()]
        else:
            deck += [wrap(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in start.items()))]
        deck += control(stop, probes, f"{name}.txt")
        traces, spent = run_ngspice(self.folder, name, "\n".join(deck) + "\n",
                                    (f"{name}.txt", probes), stop)
        self.cpu[name] = spent
        edges, phase = ring_phase(traces.time, traces)
        slicer = crossings(traces.time, traces["sc0"], self.vdd / 2, "rise")
        return traces, edges, phase, slicer

    def mid_scale(self):
        return " ".join(f"v({path})={{vdd/2}}" for path in self.loop_filter_nodes().values())

    def loop_filter_nodes(self):
        """Capacitor nodes of the loop filter, named as in a clock deck."""
        text = self.netlist.parents["pll"].read_text()
        body = text[text.lower().find(".subckt pll"):]
        match = re.search(r"^\s*(x\S+)\s+(.*?)\bpll_loopfilter\b", body, re.M | re.I)
        if not match:
            raise BenchError("the pll parent has no pll_loopfilter instance")
        instance = match.group(1).lower()
        nodes = {"vcp": "vcp", "vcn": "vcn"}
        loop_text = (ROOT / "circuits" / "pll_loopfilter.spice").read_text()
        for node in ("zerop", "zeron"):
            if re.search(rf"\b{node}\b", loop_text):
                nodes[node] = f"xpll.{instance}.{node}"
        return nodes

    def start_state(self, centre, traces, slicer):
        """Steer code that puts the data slicer clock at the eye centre, and a clock-deck state near it.

        A higher code hands the loop to a later ring phase, so the ring locks earlier. The state is
        the probe run's locked orbit moved in time by the code's nominal step.
        """
        sampling = np.mean(slicer[-8:] % UI)
        shift = (centre - sampling + UI / 2) % UI - UI / 2
        steps = int(round(shift / STEER_STEP))
        steer = (PROBE_CODE - steps) % 64
        at = traces.time[-1] - PERIOD - steps * STEER_STEP
        return steer, self.state_at(traces, at)

    def state_at(self, traces, at):
        state = {f"ph{k}": float(np.interp(at, traces.time, traces[f"ph{k}"])) for k in range(8)}
        for node, path in self.loop_filter_nodes().items():
            state[path] = float(np.interp(at, traces.time, traces[node]))
        return state

    def demux_clocks(self):
        """Clock nets of the data demux flops, keyed by the demux input that each flop takes."""
        text = self.netlist.cells.read_text() + self.netlist.kit.read_text()
        body = re.search(r"^\s*\.subckt\s+rx_demux24\b(.*?)^\s*\.ends", text, re.M | re.I | re.S)
        if not body:
            raise BenchError("rx_demux24 is not in the netlist")
        clocks = {"d0": set(), "d1": set()}
        for line in body.group(1).splitlines():
            words = line.split()
            if not words or not words[0].lower().startswith("x"):
                continue
            cell = words[-1].lower()
            try:
                pins = subckt_ports(text, cell)
            except BenchError:
                continue
            if "clk" in pins and "d" in pins and len(pins) == len(words) - 2:
                data = words[1 + pins.index("d")].lower()
                if data in clocks:
                    clocks[data].add(words[1 + pins.index("clk")].lower())
        if not clocks["d0"] or not clocks["d1"]:
            raise BenchError("no demux flop takes d0 or d1")
        return {name: sorted(nets) for name, nets in clocks.items()}

    def data_centre(self, band):
        """Eye centre of the data at the slicer inputs, as a delay after the bench clock edge."""
        words = 10
        line_bits = prbs.prbs7(4 * words, seed=LINE_SEED)
        stop = words * WORD + 8e-9
        probes = [("prep", "v(xlane.prep)"), ("pren", "v(xlane.pren)")]
        deck = [f"hawserclock data path at {self.corner}"] + self.netlist.includes() + supply_lines()
        deck += self.bench_sources(words, line_bits, band, 0)
        deck += self.lane_instance()
        deck += [".ic v(xlane.xtxdiv.sn)={vdd} v(xlane.xtxdiv.s)=0 v(xlane.xtxdiv.mn)=0 v(xlane.xtxdiv.m)={vdd}"]
        deck += control(stop, probes, "data.txt")
        traces, spent = run_ngspice(self.folder, "data", "\n".join(deck) + "\n",
                                    ("data.txt", probes), stop)
        self.cpu["data"] = spent
        differential = traces["prep"] - traces["pren"]
        usable = int((stop - 16 * UI) / UI) - 2
        origin = find_delay(traces.time, differential, UI, line_bits[:usable], 0.0, 16 * UI)
        phase, opening = eye_profile(traces.time, differential, UI, line_bits[:usable], origin)
        centre = origin + phase[int(np.argmax(opening))]
        return centre % UI, opening.max()

    def bench_sources(self, words, line_bits, band, steer):
        lines = ["xclk ck ckb vdd_bench 0 bench_tx_clock", "xiref ibias 0 bench_iref"]
        for k, stream in enumerate(prbs.split4(line_bits)):
            lines.append(wrap(f"vsrc{k} src{k} 0 pwl({logic_pwl(stream, 0.2e-9, WORD)})"))
            lines.append(f"xflop{k} d{k} d{k}b clk200 src{k} vdd_bench vdd_bench 0 sg13g2_dfrbp_1")
        lines += code_sources(band, steer, 0)
        lines += neighbour_sources(4 * words + 8)
        return lines

    def lane_instance(self):
        ports = subckt_ports(self.netlist.parents["lane"].read_text(), "lane")
        nets = {"vss": "0"}
        for name in SUPPLIES:
            nets[f"vdd_{name}"] = f"vdd_{name}"
        return [wrap("xlane " + " ".join(nets.get(port, port) for port in ports) + " lane")]

    def full_lane(self, band, steer, state):
        words = int(np.ceil((self.bits_wanted + 60) / 4))
        line_bits = prbs.prbs7(4 * words, seed=LINE_SEED)
        stop = words * WORD + 6e-9
        probes = [
            ("rxp", "v(xlane.rxp)"), ("rxn", "v(xlane.rxn)"),
            ("q0", "v(q0)"), ("q1", "v(q1)"), ("q2", "v(q2)"), ("q3", "v(q3)"),
            ("rclk", "v(xlane.rclk)"), ("s0", "v(xlane.s0)"), ("s4", "v(xlane.s4)"),
            ("ck", "v(ck)"), ("ph0", "v(xlane.ph0)"), ("ph4", "v(xlane.ph4)"),
        ] + [(f"i_{name}", f"i(v{name})") for name in SUPPLIES]
        self.clocks = self.demux_clocks()
        nets = sorted(set(self.clocks["d0"]) | set(self.clocks["d1"]))
        probes += [(f"clock_{net}", f"v(xlane.xdata.{net})") for net in nets]
        deck = [f"hawserclock lane at {self.corner}"] + self.netlist.includes() + supply_lines()
        deck += self.bench_sources(words, line_bits, band, steer)
        deck += self.lane_instance()
        deck += [".ic v(xlane.xtxdiv.sn)={vdd} v(xlane.xtxdiv.s)=0 v(xlane.xtxdiv.mn)=0 v(xlane.xtxdiv.m)={vdd}"]
        if state:
            deck += [wrap(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in state.items()))]
        deck += control(stop, probes, "lane.txt")
        traces, spent = run_ngspice(self.folder, "lane", "\n".join(deck) + "\n",
                                    ("lane.txt", probes), stop)
        self.cpu["lane"] = spent
        return traces, line_bits

    def analyse(self, traces, line_bits):
        time = traces.time
        half = self.vdd / 2

        # lock phase against the transmit clock
        edges, phase = ring_phase(time, traces)
        settled = settle_time(edges, phase)

        # demux words sampled on the falling edge of their clock
        falling = crossings(time, traces["rclk"], half, "fall")
        falling = falling[falling > settled + 2 * WORD]
        if falling.size < 16:
            raise BenchError("too few demux words after the lock phase settled")
        words = np.stack([np.interp(falling, time, traces[f"q{k}"]) > half for k in range(4)], axis=1)
        received = words.reshape(-1).astype(np.int8)
        lag, errors = prbs.find_lag(received, line_bits)
        if errors > received.size // 4:
            raise BenchError(f"received bits do not follow the sent sequence ({errors} of {received.size})")

        # eye at the receiver pins over the compared bits
        differential = traces["rxp"] - traces["rxn"]
        search = 24 * UI
        usable = min(200, int((time[-1] - search) / UI) - 2)
        origin = find_delay(time, differential, UI, line_bits[:usable], 0.0, search)
        last = min(lag + received.size, int((time[-1] - origin) / UI) - 2)
        height, width, _ = eye_opening(time, differential, UI, line_bits[lag:last], origin + lag * UI)
        (self.folder / "eye_window.json").write_text(json.dumps(
            {"origin": origin + lag * UI, "count": last - lag, "ui": UI, "corner": self.corner}))

        # demux setup and hold at the flop clocks that take the slicer outputs
        span = (time >= falling[0] - WORD) & (time <= falling[-1])
        setups, holds = [], []
        for slicer, data in (("s0", "d0"), ("s4", "d1")):
            clocks = np.unique(np.concatenate([crossings(time[span], traces[f"clock_{net}"][span], half, "rise")
                                               for net in self.clocks[data]]))
            setup, hold = setup_hold(crossings(time[span], traces[slicer][span], half), clocks)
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
        figure("settle_ns", settled * 1e9)
        figure("demux_setup_ps", min(setups) * 1e12)
        figure("demux_hold_ps", min(holds) * 1e12)
        for name, value in power.items():
            figure(f"power_{name}_mw", value * 1e3)
        figure("lock_phase_ps", (phase[-1] % PERIOD) * 1e12)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", type=int, default=270)
    parser.add_argument("--lock-ns", type=float, default=300.0)
    parser.add_argument("--code-ns", type=float, default=150.0)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Netlist()
    lane = Lane(folder, netlist, arguments.bits, arguments.lock_ns, arguments.code_ns)

    band, hertz = lane.band_search()
    figure("band", band)
    figure("ring_mhz", hertz / 1e6)

    # eye centre at the slicer and lock phase at a probe code, side by side
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        data_job = pool.submit(lane.data_centre, band)
        lock_job = pool.submit(lane.lock_run, "lock", band, PROBE_CODE, lane.lock_time)
        centre, _ = data_job.result()
        traces, edges, phase, slicer = lock_job.result()
    figure("data_centre_ps", centre * 1e12)
    figure("clock_settle_ns", settle_time(edges, phase) * 1e9)
    steer, moved = lane.start_state(centre, traces, slicer)
    figure("steer", steer)

    # the lane starts from the end of a short run locked at the chosen code
    traces, edges, phase, slicer = lane.lock_run("lock_code", band, steer, lane.code_time, moved)
    error = (np.mean(slicer[-8:]) - centre + UI / 2) % UI - UI / 2
    figure("sampling_error_ps", error * 1e12)
    figure("code_settle_ns", settle_time(edges, phase) * 1e9)
    state = {f"xlane.{node}": value for node, value in lane.state_at(traces, traces.time[-1]).items()}

    traces, line_bits = lane.full_lane(band, steer, state)
    lane.analyse(traces, line_bits)
    for step, seconds in lane.cpu.items():
        figure(f"cpu_{step}_s", seconds)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, WaveError, prbs.PrbsError, KeyError, ValueError) as failure:
        print(f"lane: {failure}", file=sys.stderr)
        sys.exit(1)
