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
from hawserclock import lane as analysis  # noqa: E402
from hawserclock.lane_netlist import (  # noqa: E402
    NetlistError, driving_devices, instances, sampling_clocks, subckt_body, subckt_ports)
from hawserclock.eye import eye_profile, find_delay  # noqa: E402
from hawserclock.timing import phase_trace, settle_time  # noqa: E402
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
DEMUXES = {"data": "xdata", "edge": "xedge"}
# bias ports whose legs belong to the bit, though the bias block sits on vdd_pll
BIT_BIAS_PORTS = ("replica", "preamp")
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = ["tx", "rx", "clock", "pll", "other", "bench"]
# ngspice falls back from dynamic to true gmin stepping and then to source stepping at the first
# operating point, so only a failed source stepping, the last of them, counts
FAILURES = (r"^\s*error", r"timestep too small", r"source stepping failed", r"iteration limit", r"aborted",
            r"could not find", r"unknown subckt", r"no such vector", r"measure .* failed", r"not found")


class BenchError(RuntimeError):
    pass


def figure(name, value):
    if not np.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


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
        lines += [f".include {ROOT / 'benches' / name}" for name in ("reference.spice", "tx_clock.spice", "ring_wire.spice")]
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
    vectors = unique_vectors(probes)
    if len(raw) != len(vectors):
        raise BenchError(f"{name}: {output} holds {len(raw)} vectors, {len(vectors)} were written")
    columns = dict(zip(vectors, raw.values()))
    traces = Traces(raw.time, {short: columns[vector] for short, vector in probes})
    if traces.time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: transient ended at {traces.time[-1]:.4g} s, not {stop:.4g} s")
    return traces, spent


def unique_vectors(probes):
    return list(dict.fromkeys(vector for _, vector in probes))


def control(stop, probes, output, step="20p", extra=()):
    devices = [vector for vector in unique_vectors(probes) if vector.startswith("@")]
    return [
        ".option klu",
        ".control",
        "set num_threads=1",
        *extra,
        *([wrap("save all " + " ".join(devices))] if devices else []),
        f"tran {step} {stop:.6g}",
        "set wr_vecnames",
        "set wr_singlescale",
        wrap(f"wrdata {output} " + " ".join(unique_vectors(probes))),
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
        lane_text = netlist.parents["lane"].read_text()
        self.lane_ports = subckt_ports(lane_text, "lane")
        self.lane_body = subckt_body(lane_text, "lane")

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
        deck.append("xwire ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring_wire")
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
        sampling = analysis.sampling_phase(slicer, UI)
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

    def lane_vector(self, net):
        """Vector of a net inside the lane instance, or of the bench net on a lane port."""
        if net in self.lane_ports:
            return f"v({net})"
        return f"v(xlane.{net})"

    def demux(self, role):
        """Slicer inputs, word clock, outputs and sampling clock vectors of the data or edge demux."""
        name = DEMUXES[role]
        found = [(cell, nets) for instance, cell, nets in instances(self.lane_body) if instance == name]
        if not found:
            raise BenchError(f"the lane has no {name}")
        cell, nets = found[0]
        text = self.netlist.cells.read_text() + self.netlist.kit.read_text()
        ports = subckt_ports(text, cell)
        if len(ports) != len(nets):
            raise BenchError(f"{name}: {len(nets)} nets for the {len(ports)} ports of {cell}")
        outer = dict(zip(ports, nets))
        missing = [port for port in ("d0", "d1", "clk", "q0", "q1", "q2", "q3") if port not in outer]
        if missing:
            raise BenchError(f"{cell} has no port " + " ".join(missing))
        body = subckt_body(text, cell)
        sampling = {}
        for port in ("d0", "d1"):
            clocks = sampling_clocks(text, body, port)
            if not clocks:
                raise BenchError(f"no flop of {cell} samples {port}")
            sampling[port] = sorted((self.lane_vector(outer[net]) if net in outer else f"v(xlane.{name}.{net})", edge)
                                    for net, edge in clocks)
        return {"inputs": [outer["d0"], outer["d1"]], "clock": outer["clk"],
                "outputs": [outer[f"q{k}"] for k in range(4)], "sampling": sampling}

    def bias_legs(self):
        """Drain current vectors of the bias block's legs that feed the bit."""
        found = [(instance, nets) for instance, cell, nets in instances(self.lane_body) if cell == "bias"]
        if len(found) != 1:
            raise BenchError("the lane must hold one bias instance")
        instance = found[0][0]
        body = subckt_body(self.netlist.cells.read_text(), "bias")
        return [f"@n.xlane.{instance}.{name}.n{cell}[ids]" for name, cell in driving_devices(body, BIT_BIAS_PORTS)]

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
        nets = {"vss": "0"}
        for name in SUPPLIES:
            nets[f"vdd_{name}"] = f"vdd_{name}"
        return [wrap("xlane " + " ".join(nets.get(port, port) for port in self.lane_ports) + " lane")]

    def full_lane(self, band, steer, state):
        words = int(np.ceil((self.bits_wanted + 60) / 4))
        line_bits = prbs.prbs7(4 * words, seed=LINE_SEED)
        stop = words * WORD + 6e-9
        probes = [("rxp", "v(xlane.rxp)"), ("rxn", "v(xlane.rxn)"), ("ck", "v(ck)"),
                  ("ph0", "v(xlane.ph0)"), ("ph4", "v(xlane.ph4)")]
        probes += [(f"i_{name}", f"i(v{name})") for name in SUPPLIES]
        probes += [(f"leg{k}", vector) for k, vector in enumerate(self.bias_legs())]
        self.demuxes = {role: self.demux(role) for role in DEMUXES}
        for role, demux in self.demuxes.items():
            probes += [(f"{role}_clock", self.lane_vector(demux["clock"]))]
            probes += [(f"{role}_q{k}", self.lane_vector(net)) for k, net in enumerate(demux["outputs"])]
            probes += [(f"{role}_d{k}", self.lane_vector(net)) for k, net in enumerate(demux["inputs"])]
            for port, clocks in demux["sampling"].items():
                probes += [(f"{role}_{port}_clock{k}", vector) for k, (vector, _) in enumerate(clocks)]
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
        reference = crossings(time, traces["ck"], half, "rise")
        ring = crossings(time, traces["ph0"] - traces["ph4"], 0.0, "rise")
        settled, lock_phase = analysis.lock_settle(reference, ring, PERIOD)

        # data words, compared after the lock phase settled
        outputs = [traces[f"data_q{k}"] for k in range(4)]
        words, read = analysis.demux_words(time, traces["data_clock"], outputs, half, settled + 2 * WORD)
        if read.size < 16:
            raise BenchError("too few demux words after the lock phase settled")
        lag, errors, bits = analysis.compare_words(words, line_bits)

        # edge words against the data around them
        outputs = [traces[f"edge_q{k}"] for k in range(4)]
        edges, _ = analysis.demux_words(time, traces["edge_clock"], outputs, half, settled + 2 * WORD)
        _, edge_errors, edge_judged = analysis.edge_errors(edges, line_bits)

        # eye at the receiver pins over the compared bits
        differential = traces["rxp"] - traces["rxn"]
        height, width, origin, count = analysis.pin_eye(time, differential, UI, line_bits, lag, bits, 24 * UI)
        (self.folder / "eye_window.json").write_text(json.dumps(
            {"origin": origin, "count": count, "ui": UI, "corner": self.corner}))

        # setup and hold of both demuxes at the flop clocks that sample the slicers
        begin, end = read[0] - WORD, read[-1]
        margins = {}
        for role in DEMUXES:
            changes, clocks = [], []
            for k, port in enumerate(("d0", "d1")):
                changes.append((traces[f"{role}_d{k}"], half))
                sampling = self.demuxes[role]["sampling"][port]
                clocks.append(np.unique(np.concatenate([
                    crossings(time, traces[f"{role}_{port}_clock{index}"], half, edge)
                    for index, (_, edge) in enumerate(sampling)])))
            margins[role] = analysis.demux_margins(time, changes, clocks, begin, end)

        # energy over the compared span, the bit's bias legs moved from vdd_pll to the bit
        currents = {name: traces[f"i_{name}"] for name in ("tx", "rx", "clock", "pll")}
        powers = analysis.supply_powers(time, self.vdd, currents, begin, end)
        leg_currents = {f"leg{k}": -np.abs(traces[f"leg{k}"]) for k in range(len(BIT_BIAS_PORTS))}
        legs = sum(analysis.supply_powers(time, self.vdd, leg_currents, begin, end).values())
        energy = analysis.lane_energy(UI, powers, legs)

        figure("errors", errors)
        figure("bits", bits)
        figure("eye_height_mv", height)
        figure("eye_width_ui", width)
        figure("energy_pj_per_bit", energy)
        figure("settle_ns", settled * 1e9)
        figure("demux_setup_ps", margins["data"][0] * 1e12)
        figure("demux_hold_ps", margins["data"][1] * 1e12)
        figure("edge_demux_setup_ps", margins["edge"][0] * 1e12)
        figure("edge_demux_hold_ps", margins["edge"][1] * 1e12)
        figure("edge_errors", edge_errors)
        figure("edge_samples_judged", edge_judged)
        for name, value in powers.items():
            figure(f"power_{name}_mw", value * 1e3)
        figure("power_bias_legs_mw", legs * 1e3)
        figure("lock_phase_ps", lock_phase * 1e12)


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
    error = (analysis.sampling_phase(slicer, UI) - centre + UI / 2) % UI - UI / 2
    figure("sampling_error_ps", error * 1e12)
    figure("code_settle_ns", settle_time(edges, phase) * 1e9)
    state = {f"xlane.{node}": value for node, value in lane.state_at(traces, traces.time[-1]).items()}

    traces, line_bits = lane.full_lane(band, steer, state)
    lane.analyse(traces, line_bits)
    for step, seconds in lane.cpu.items():
        figure(f"cpu_{step}_s", seconds)
    figure("cpu_s", sum(lane.cpu.values()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, NetlistError, WaveError, prbs.PrbsError, KeyError, ValueError) as failure:
        print(f"lane: {failure}", file=sys.stderr)
        sys.exit(1)
