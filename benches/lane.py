"""Lane bench: the model bench and training on the model, then the transistor lane at the trained codes."""

import argparse
import importlib.util
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hawserclock import codes, prbs  # noqa: E402
from hawserclock import lane as analysis  # noqa: E402
from hawserclock import spice  # noqa: E402
from hawserclock.lane_netlist import (  # noqa: E402
    NetlistError, driving_devices, instances, sampling_clocks, subckt_body, subckt_ports)
from hawserclock.spice import BenchError, failed, figure, level, pwl, wrap  # noqa: E402
from hawserclock.steering import SteeringError, resistor_volts, trace_mean  # noqa: E402
from hawserclock.wave import Traces, WaveError, crossings, read_wrdata  # noqa: E402

UI = 1250e-12
PERIOD = 2 * UI
WORD = 4 * UI
LINE_SEED = 0x7F
NEIGHBOURS = {"left": (0x25, 0.4 * UI), "right": (0x5A, 0.7 * UI)}
EDGE = 40e-12
LEAVES = [
    "tx_div2", "tx_ser42", "tx_mux21", "tx_predriver", "tx_segment", "tx_replica", "clk_driver",
    "term50", "pad_esd", "channel", "bias", "rx_preamp", "rx_slicer", "rx_demux24", "cml2cmos",
    "clk_receiver", "pll_xorpd", "pll_chargepump", "pll_loopfilter", "pll_ring",
]
PARENTS = ["tx_driver", "pll", "lane"]
DEMUXES = {"data": "xdata", "edge": "xedge"}
SLICER_CLOCKS = ("sc0", "sc4")
# bias ports whose legs belong to the bit, though the bias block sits on vdd_pll
BIT_BIAS_PORTS = ("replica", "preamp")
SUPPLIES = ["tx", "rx", "clock", "pll", "other", "bench"]
DIVIDER_START = (".ic v({prefix}xtxdiv.sn)={{vdd}} v({prefix}xtxdiv.s)=0 v({prefix}xtxdiv.mn)=0 "
                 "v({prefix}xtxdiv.m)={{vdd}}")
LOAD_PAIRS = [(0, 4), (4, 0), (2, 6), (6, 2), (1, 5), (5, 1), (3, 7), (7, 3)]

# predicted lock: ph0 a quarter period before the received clock at code 0, one step earlier a code
QUADRATURE = 0.75 * PERIOD
STEER_STEP = PERIOD / codes.STEER_CODES
# The steering bench's code 0 locked about 140 ps after the quadrature point at tt. ck itself rises
# 93 ps after its source's edge, through the bench clock's inverters and the transmit bit's load.
LOCK_OFFSET = 140e-12
# pump output common mode over vdd, 0.58 to 0.60 in pump_dc at four corners
PUMP_COMMON_MODE = 0.59
BENCH_CLOCK_DELAY = 93e-12
RECEIVED_DELAYS = ("clock_driver_delay_ps", "clock_line_delay_ps", "clock_receiver_delay_ps")
# ring levels at tt, 0.52 V to 1.0 V, below vdd
RING_CENTRE = 0.44
# the settling run must end closer to lock than the lane's own 5 ps rule, so that the lane settles at once
SETTLED = 3e-12
# each restart starts the channel and pads afresh and leaves a tail of its own, 0.15 to 0.17 mV across
# the zero resistor at ff_cold, which the lane's own start leaves too, so a tighter rule cannot be met
RESISTOR_VOLTS = 5e-4
RESISTOR_WINDOW = 4 * 2 * 1250e-12
RING_HALF_SWING = 0.24
ROWS = ("errors", "bits", "eye_height_mv", "eye_width_ui", "energy_pj_per_bit", "height_error_pct",
        "width_error_pct")


class Netlist:
    """The corner's cells and the project's parents."""

    def __init__(self):
        self.corner = spice.Corner(LEAVES)
        self.cells = self.corner.cells
        self.kit = self.corner.kit
        self.parents = {}
        for parent in PARENTS:
            path = ROOT / "circuits" / f"{parent}.spice"
            if not path.is_file():
                raise BenchError(f"{path} is missing")
            self.parents[parent] = path
        self.pll_ports = subckt_ports(self.parents["pll"].read_text(), "pll")

    def includes(self, lane=True):
        names = PARENTS if lane else ["pll"]
        return self.corner.includes("benches/reference.spice", "benches/tx_clock.spice", "benches/ring_wire.spice",
                                    *(f"circuits/{name}.spice" for name in names))


def logic_pwl(bits, start, span, high="{vdd}", edge=EDGE):
    points = [(0.0, high if bits[0] else 0)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            at = start + k * span
            points += [(at, high if bits[k - 1] else 0), (at + edge, high if bits[k] else 0)]
    return pwl(points)


def code_sources(band, steer, deemph, hold):
    lines = [f"vb{bit} b{bit} 0 {level(band >> bit & 1)}" for bit in range(4)]
    lines.append(f"vhold hold 0 {level(hold)}")
    for name, bit in codes.steer_lines(steer).items():
        lines.append(f"v{name} {name} 0 {level(bit)}")
    for name, bit in codes.deemph_lines(deemph).items():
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
    lines = []
    for index, (p, n) in enumerate(LOAD_PAIRS):
        lines.append(f"xload{index} ph{p} ph{n} load{index} vdd_other 0 cml2cmos m=8")
        lines.append(f"cload{index} load{index} 0 {53 * 8}f")
    return lines


def model_parameters(path, keys):
    """Single values of the model parameter file, by key."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if len(words) == 2 and words[0] in keys:
            values[words[0]] = float(words[1])
    missing = [key for key in keys if key not in values]
    if missing:
        raise BenchError(f"{path.name} has no single value for " + " ".join(missing))
    return values


def supply_lines():
    return [f"v{name} vdd_{name} 0 {{vdd}}" for name in SUPPLIES]


def run_ngspice(folder, name, deck, expect, stop):
    _, spent = spice.run(folder, name, deck)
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


def control(stop, probes, output, step="20p", after=()):
    devices = [vector for vector in unique_vectors(probes) if vector.startswith("@")]
    return [
        ".option klu",
        # 21% less transient cpu than 1e-3 on a lane slice (Lane transient cost, Setting for the bench)
        ".option reltol=2e-3",
        # 100 pA a volt from every node to ground lets gmin stepping reach the first operating point with the
        # pll set by .ic; 1 pA a volt was enough at ss_cold on the schematic ring, not at tt on the extracted one
        ".option rshunt=1e10",
        ".control",
        "set num_threads=1",
        *([wrap("save all " + " ".join(devices))] if devices else []),
        f"tran {step} {stop:.6g}",
        "set wr_vecnames",
        "set wr_singlescale",
        wrap(f"wrdata {output} " + " ".join(unique_vectors(probes))),
        *after,
        ".endc",
        ".end",
    ]


def model_bench():
    path = ROOT / "benches" / "model_bench.py"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    specification = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


class Trained:
    """Codes, loop voltage and pin eye that training left on the model."""

    KEYS = ("band", "steer", "deemph", "loop_voltage", "eye_height_mv", "eye_width_ui", "eye_bits")

    def __init__(self, figures):
        missing = [key for key in self.KEYS if key not in figures]
        if missing:
            raise BenchError("the training run printed no " + " ".join(missing))
        self.band = int(figures["band"])
        self.steer = int(figures["steer"])
        self.deemph = int(figures["deemph"])
        self.loop_voltage = float(figures["loop_voltage"])
        self.eye_height_mv = float(figures["eye_height_mv"])
        self.eye_width_ui = float(figures["eye_width_ui"])
        self.eye_bits = int(figures["eye_bits"])
        if not (0 <= self.band < 16 and 0 <= self.steer < 64 and 0 <= self.deemph < 16):
            raise BenchError(f"training printed band {self.band}, steer {self.steer}, deemph {self.deemph}")
        if not abs(self.loop_voltage) < 0.6:
            raise BenchError(f"training printed a loop voltage of {self.loop_voltage} V")


def trained_codes(figures):
    """Training's figures when it ended in error-free tracking, otherwise None."""
    if figures is None or figures.get("train_status") != 0 or figures.get("errors") != 0:
        return None
    return Trained(figures)


class Lane:
    def __init__(self, folder, netlist, trained):
        self.folder = folder
        self.netlist = netlist
        self.trained = trained
        self.vdd = netlist.corner.vdd
        self.corner = netlist.corner.name
        self.cpu = {}
        lane_text = netlist.parents["lane"].read_text()
        self.lane_ports = subckt_ports(lane_text, "lane")
        self.lane_body = subckt_body(lane_text, "lane")

    def codes(self):
        return code_sources(self.trained.band, self.trained.steer, self.trained.deemph, 0)

    def clock_deck(self, title):
        """Clock path of the lane alone: driver, channel, pads, pll and the ring's loads."""
        deck = [title] + self.netlist.includes(lane=False) + supply_lines()
        deck += ["xclk ck ckb vdd_bench 0 bench_tx_clock", "xiref ibias 0 bench_iref"]
        deck += self.codes()
        deck += ["xbias ibias ibias_replica ibias_preamp ibias_receiver ibias_pd0 ibias_pd1 ibias_pd2",
                 "+ ibias_pd3 ibias_pump ibias_ring ibias_clock vdd_pll 0 bias",
                 "xclkrep ibias_clock vbp_clock vdd_clock 0 tx_replica",
                 "xclkdrv ck ckb vbp_clock ctxp ctxn vdd_clock 0 clk_driver",
                 "xchannel txp txn rxp rxn ctxp ctxn crxp crxn lnp lnn lfp lfn rnp rnn rfp rfn 0 channel"]
        for pad in ["crxp", "crxn", "ctxp", "ctxn", "txp", "txn", "rxp", "rxn", "lnp", "lnn", "lfp", "lfn",
                    "rnp", "rnn", "rfp", "rfn"]:
            deck += [f"xt_{pad} {pad} vdd_other 0 term50", f"xe_{pad} {pad} vdd_other 0 pad_esd"]
        deck.append(pll_instance(self.netlist.pll_ports))
        deck.append("xwire ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring_wire")
        deck += ring_loads()
        deck += self.transmit_clock_loads()
        return deck

    def transmit_clock_loads(self):
        """The lane's transmit bit blocks on ck and ckb, with the data held low.

        They delay ck by about 9 ps at tt. Without them the forwarded clock of the lane arrives that much
        later than in the settling run, and the lane's loop takes some 60 ns to follow it.
        """
        lines = [f"vd{k} d{k} 0 0" for k in range(4)]
        for name, cell, nets in instances(self.lane_body):
            if cell in ("tx_div2", "tx_ser42", "tx_mux21"):
                lines.append(wrap(f"{name} {' '.join('0' if net == 'vss' else net for net in nets)} {cell}"))
        if not any(line.startswith("xtxdiv ") for line in lines):
            raise BenchError("the lane has no xtxdiv")
        lines.append(DIVIDER_START.format(prefix=""))
        return lines

    def trained_filter(self):
        """Loop filter nodes at the trained vcp - vcn about the pump's output common mode.

        No current flows in the zero resistors at lock, so each zero node starts at its own side's voltage.
        """
        half = self.trained.loop_voltage / 2
        voltages = {}
        for node, path in self.loop_filter_nodes().items():
            side = half if node.endswith("p") else -half
            voltages[path] = PUMP_COMMON_MODE * self.vdd + side
        return voltages

    def predicted_crossing(self):
        """Time of a rising ph0 - ph4 crossing at the lock that the trained steer code gives.

        The received clock is timed by the model's clock driver, line and receiver delays.
        """
        delays = model_parameters(self.folder / "model.params", RECEIVED_DELAYS)
        received = BENCH_CLOCK_DELAY + sum(delays.values()) * 1e-12
        return (received + QUADRATURE - self.trained.steer * STEER_STEP + LOCK_OFFSET) % PERIOD

    def settle(self, stop, name="settle", carried=None):
        """Clock path at the trained codes from the trained loop voltage, with the ring started at its predicted phase.

        A continuation starts instead from the node voltages that the run before it ended with. Returns
        the lock settle time and phase, the start error, every node voltage at the end, and the means of
        the voltage across the zero resistor and of vcp - vcn over the last window.
        """
        probes = [("ck", "v(ck)")] + [(f"ph{k}", f"v(ph{k})") for k in range(8)]
        probes += [(node, f"v({path})") for node, path in self.loop_filter_nodes().items()]
        deck = self.clock_deck(f"hawserclock clock settling at {self.corner}")
        if carried is None:
            crossing = self.predicted_crossing()
            start = analysis.ring_start(crossing, PERIOD, self.vdd - RING_CENTRE, RING_HALF_SWING)
            start.update(self.trained_filter())
        else:
            # the bench clock restarts a whole number of periods later; the channel and pads start afresh,
            # as in the lane, because a line's history cannot be set
            start = {node: value for node, value in carried.items()
                     if "#" not in node and re.match(r"(xpll\.|xload\d|load\d$|ph[0-7]$|vc[pn]$)", node)}
        deck += [wrap(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in start.items()))]
        deck += control(stop, probes, f"{name}.txt", after=[f"wrnodev {name}.ic"])
        path = self.folder / f"{name}.ic"
        path.unlink(missing_ok=True)
        traces, spent = run_ngspice(self.folder, name, "\n".join(deck) + "\n", (f"{name}.txt", probes), stop)
        self.cpu["settle"] = self.cpu.get("settle", 0.0) + spent
        if not path.is_file():
            raise BenchError(f"{name}: ngspice wrote no node voltages")
        voltages = analysis.node_voltages(path.read_text())
        nodes = list(self.loop_filter_nodes())
        if nodes != ["vcp", "vcn", "zerop", "zeron"]:
            raise BenchError("the loop filter has no zerop and zeron to judge its integrator by")
        try:
            across = trace_mean(traces.time, resistor_volts({f"v({node})": traces[node] for node in nodes}, nodes),
                                stop - RESISTOR_WINDOW, stop)
            volts = trace_mean(traces.time, traces["vcp"] - traces["vcn"], stop - RESISTOR_WINDOW, stop)
        except SteeringError as failure:
            raise BenchError(f"{name}: {failure}") from None
        reference = crossings(traces.time, traces["ck"], self.vdd / 2, "rise")
        ring = crossings(traces.time, traces["ph0"] - traces["ph4"], 0.0, "rise")
        try:
            offset = analysis.start_error(reference, ring, PERIOD)
        except WaveError:
            offset = None
        try:
            settled, phase = analysis.lock_settle(reference, ring, PERIOD, SETTLED)
        except WaveError:
            settled, phase = None, None
        return settled, phase, offset, self.integrator_reset(voltages, volts), across

    def integrator_reset(self, voltages, volts):
        """End voltages with the integrating capacitor at the mean of vcp - vcn, as the next start."""
        paths = [path.lower() for path in self.loop_filter_nodes().values()]
        inner = paths[2].rsplit(".", 1)[0] + "."
        try:
            return analysis.integrator_start(voltages, paths, volts, inner)
        except WaveError as failure:
            raise BenchError(f"integrator start: {failure}") from None

    def settling(self, stop, more, extensions):
        """The settling run with its figures, and the lane's start state from its end.

        A loop that has not settled within 3 ps by the end of the run, as at ss_hot, where the trained loop
        voltage is furthest from the transistors', or whose integrator is still 0.5 mV or more off across the
        zero resistor, goes on for up to ``extensions`` runs of ``more``, each with its integrator started at
        the mean of vcp - vcn over the last window of the run before. A run that still leaves the integrator
        off stops the bench.
        """
        settled, phase, offset, voltages, across = self.settle(stop)
        figure("clock_resistor_1_mv", across * 1e3)
        elapsed, runs = 0.0, 1
        for extension in range(extensions):
            if settled is not None and abs(across) < RESISTOR_VOLTS:
                break
            elapsed += stop if extension == 0 else more
            runs += 1
            settled, phase, _, voltages, across = self.settle(more, f"settle{extension + 1}", voltages)
            figure(f"clock_resistor_{runs}_mv", across * 1e3)
        figure("clock_settle_runs", runs)
        if abs(across) >= RESISTOR_VOLTS:
            raise BenchError(f"the clock path's integrator is still {across * 1e3:.3g} mV off across the zero "
                             f"resistor after {runs} settling runs, not under {RESISTOR_VOLTS * 1e3:g} mV")
        if settled is not None:
            settled += elapsed
        figure("clock_predicted_phase_ps", (self.predicted_crossing() - BENCH_CLOCK_DELAY) % PERIOD * 1e12)
        if settled is None:
            print("lane: the clock path did not settle within 3 ps in its runs, the lane starts from its end all the same")
            failed("clock_settle_ns")
        else:
            if offset is not None:
                figure("clock_start_error_ps", offset * 1e12)
            figure("clock_settle_ns", settled * 1e9)
            figure("clock_lock_phase_ps", phase * 1e12)
        figure("cpu_settle_s", self.cpu["settle"])
        return self.carried(voltages)

    def carried(self, voltages):
        """Lane start state from the end of the settling run.

        Every node of the pll instance, the ring phases and loop filter, and the nodes of the ring-load
        converters, each group given to the lane's converters on the same phase pair.
        """
        nets = {net: [net] for net in [f"ph{k}" for k in range(8)] + ["vcp", "vcn"]}
        groups = {"xpll": ["xpll"]}
        ports = subckt_ports(self.netlist.cells.read_text(), "cml2cmos")
        converters = [(name, dict(zip(ports, nets_of))) for name, cell, nets_of in instances(self.lane_body)
                      if cell == "cml2cmos"]
        for index, (plus, minus) in enumerate(LOAD_PAIRS):
            group = [(name, pins) for name, pins in converters
                     if (pins.get("inp"), pins.get("inn")) == (f"ph{plus}", f"ph{minus}")]
            if not group:
                raise BenchError(f"the lane has no cml2cmos on ph{plus} and ph{minus}")
            groups[f"xload{index}"] = [name for name, _ in group]
            nets[f"load{index}"] = [pins["out"] for _, pins in group]
        try:
            return analysis.carried_state(voltages, nets, groups)
        except WaveError as failure:
            raise BenchError(f"lane start: {failure}") from None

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

    def bench_sources(self, words, line_bits):
        lines = ["xclk ck ckb vdd_bench 0 bench_tx_clock", "xiref ibias 0 bench_iref"]
        for k, stream in enumerate(prbs.split4(line_bits)):
            lines.append(wrap(f"vsrc{k} src{k} 0 pwl({logic_pwl(stream, 0.2e-9, WORD)})"))
            lines.append(f"xflop{k} d{k} d{k}b clk200 src{k} vdd_bench vdd_bench 0 sg13g2_dfrbp_1")
        lines += self.codes()
        lines += neighbour_sources(4 * words + 8)
        return lines

    def lane_instance(self):
        nets = {"vss": "0"}
        for name in SUPPLIES:
            nets[f"vdd_{name}"] = f"vdd_{name}"
        return [wrap("xlane " + " ".join(nets.get(port, port) for port in self.lane_ports) + " lane")]

    def full_lane(self, state, stop):
        # the source runs two words past the stop, so the alignment search has sent bits beyond every one read
        words = int(np.ceil(stop / WORD)) + 2
        line_bits = prbs.prbs7(4 * words, seed=LINE_SEED)
        probes = [("rxp", "v(xlane.rxp)"), ("rxn", "v(xlane.rxn)"), ("ck", "v(ck)"),
                  ("ph0", "v(xlane.ph0)"), ("ph4", "v(xlane.ph4)"),
                  ("prep", "v(xlane.prep)"), ("pren", "v(xlane.pren)")]
        probes += [(clock, self.lane_vector(clock)) for clock in SLICER_CLOCKS]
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
        deck += self.bench_sources(words, line_bits)
        deck += self.lane_instance()
        deck += [DIVIDER_START.format(prefix="xlane.")]
        deck += [wrap(".ic " + " ".join(f"v(xlane.{node})={value:.6g}" for node, value in state.items()))]
        deck += control(stop, probes, "lane.txt")
        traces, spent = run_ngspice(self.folder, "lane", "\n".join(deck) + "\n", ("lane.txt", probes), stop)
        self.cpu["lane"] = spent
        return traces, line_bits

    def analyse(self, traces, line_bits):
        time = traces.time
        half = self.vdd / 2

        # lock phase against the transmit clock
        reference = crossings(time, traces["ck"], half, "rise")
        ring = crossings(time, traces["ph0"] - traces["ph4"], 0.0, "rise")
        settled, lock_phase = analysis.lock_settle(reference, ring, PERIOD)

        # data words, from two words after the lock phase settled and the first bit has been received
        # The lane starts near lock, so its settle can come before the first bit reaches the demux.
        arrival = analysis.bit_origin(time, traces["rxp"] - traces["rxn"], UI, line_bits, 24 * UI)
        start = max(settled, arrival + WORD) + 2 * WORD
        outputs = [traces[f"data_q{k}"] for k in range(4)]
        words, read = analysis.demux_words(time, traces["data_clock"], outputs, half, start)
        if read.size < 16:
            raise BenchError("too few demux words after the lock phase settled")
        lag, errors, bits = analysis.compare_words(words, line_bits)

        # edge words read at the same clock edges, judged at the data words' lag
        outputs = [traces[f"edge_q{k}"] for k in range(4)]
        edges, edge_read = analysis.demux_words(time, traces["edge_clock"], outputs, half, start)
        if edge_read.size != read.size or np.max(np.abs(edge_read - read)) > 1e-12:
            raise BenchError("the edge words are not read at the data words' clock edges")
        edge_errors, edge_judged = analysis.edge_errors(edges, line_bits, lag)

        # eye at the receiver pins over the compared bits
        differential = traces["rxp"] - traces["rxn"]
        height, width, origin, count = analysis.pin_eye(time, differential, UI, line_bits, lag, bits, 24 * UI)
        (self.folder / "eye_window.json").write_text(json.dumps(
            {"origin": origin, "count": count, "ui": UI, "corner": self.corner}))
        # PRBS7 repeats every 127 bits, so a lag 127 short would pass the compare but place the eye too early
        if not 0 < read[0] - origin < prbs.PERIOD * UI:
            raise BenchError(f"the first compared bit reaches the pins {(read[0] - origin) * 1e9:.1f} ns "
                             "before it is read, so the alignment lag is ambiguous")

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
        if self.trained.eye_bits < bits:
            print(f"lane: the model's eye took {self.trained.eye_bits} bits a lane, fewer than the {bits} compared")
            failed("height_error_pct")
            failed("width_error_pct")
        else:
            figure("height_error_pct", analysis.model_error_pct(self.trained.eye_height_mv, height))
            figure("width_error_pct", analysis.model_error_pct(self.trained.eye_width_ui, width))
        figure("settle_ns", settled * 1e9)
        figure("compare_start_ns", start * 1e9)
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
        self.sampling(traces, line_bits, lag, bits, begin, end)

    def sampling(self, traces, line_bits, lag, bits, begin, end):
        """Data slicer clocks against the open eye at the slicer inputs, over the compared bits."""
        time = traces.time
        differential = traces["prep"] - traces["pren"]
        try:
            start = analysis.bit_origin(time, differential, UI, line_bits, 24 * UI) + lag * UI
            instants = np.sort(np.concatenate([crossings(time, traces[clock], self.vdd / 2, "rise")
                                               for clock in SLICER_CLOCKS]))
            instants = instants[(instants >= start) & (instants <= start + bits * UI)]
            error, before, after = analysis.sampling_margin(time, differential, UI, line_bits[lag:lag + bits],
                                                            start, instants)
        except WaveError as failure:
            print(f"lane: no sampling margin: {failure}")
            for name in ("sampling_error_ps", "open_before_clock_ps", "open_after_clock_ps"):
                failed(name)
            return
        figure("sampling_error_ps", error * 1e12)
        figure("open_before_clock_ps", before * 1e12)
        figure("open_after_clock_ps", after * 1e12)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle-run-ns", type=float, default=120.0,
                        help="clock-path settling run, rounded up to whole clock periods")
    parser.add_argument("--extend-run-ns", type=float, default=60.0,
                        help="each further settling run, while the loop has not settled")
    parser.add_argument("--extensions", type=int, default=4, help="further settling runs at most")
    # The first bit reaches the pins about 9 ns into the lane. With 25 ns the lane at ss_cold compared
    # only 63 words in one CI run, because its lock settled late, so two words more are allowed.
    parser.add_argument("--allowance-ns", type=float, default=35.0,
                        help="time for the first bit to reach the demux and for the lane's own lock phase to settle")
    parser.add_argument("--words", type=int, default=64, help="demux words compared after settling")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Netlist()

    # block runs and training on the model, with their figures named apart
    model = model_bench()
    model.PREFIX = "model_"
    try:
        figures, model_seconds = model.model(folder)
    except (model.BenchError, model.blocks.BlockError) as failure:
        raise BenchError(f"model part: {failure}") from None
    trained = trained_codes(figures)
    if trained is None:
        print("lane: training on the model did not end in error-free tracking, so the lane has no codes to start from")
        for name in ROWS:
            failed(name)
        figure("cpu_model_s", model_seconds)
        return 0
    for name in ("band", "steer", "deemph"):
        figure(f"trained_{name}", getattr(trained, name))
    figure("trained_loop_voltage_v", trained.loop_voltage)
    lane = Lane(folder, netlist, trained)

    # the ring takes its locked orbit on the clock path alone, and the lane starts from the end of that run
    stop = np.ceil(arguments.settle_run_ns * 1e-9 / PERIOD - 1e-9) * PERIOD
    more = np.ceil(arguments.extend_run_ns * 1e-9 / PERIOD - 1e-9) * PERIOD
    state = lane.settling(stop, more, arguments.extensions)

    # the bits compared, two words of alignment after the allowance and one word to spare
    stop = arguments.allowance_ns * 1e-9 + (arguments.words + 3) * WORD
    traces, line_bits = lane.full_lane(state, stop)
    figure("cpu_lane_s", lane.cpu["lane"])
    lane.analyse(traces, line_bits)
    figure("cpu_model_s", model_seconds)
    figure("cpu_s", model_seconds + sum(lane.cpu.values()))
    return 0

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, NetlistError, WaveError, prbs.PrbsError, KeyError, ValueError, OSError) as failure:
        print(f"lane: {failure}", file=sys.stderr)
        sys.exit(1)
