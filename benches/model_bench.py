"""Model bench: block runs that set the lane model's parameters at one corner, then training on the model."""

import argparse
import importlib.util
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hawserclock import model_blocks as blocks  # noqa: E402
from hawserclock.spice import BenchError as NetlistError, merged_netlist  # noqa: E402
from hawserclock.wave import WaveError, read_wrdata  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model_nominal.params"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEAVES = ["tx_predriver", "tx_segment", "tx_replica", "tx_mux21", "clk_driver", "term50", "pad_esd", "rx_preamp",
          "rx_slicer", "cml2cmos", "bias", "clk_receiver", "pll_xorpd", "pll_chargepump", "pll_loopfilter", "pll_ring"]
TARGET_HZ = 400e6
BANDS = 16
TUNE_VOLTS = [-0.1, 0.1]
RING_STOP = 12e-9
RING_FROM = 5e-9
# units of pd0 to pd3, all with the sign low, and whether each one's ring phases slide later or earlier
DETECTORS = [(8, "later"), (8, "earlier"), (4, "later"), (4, "earlier")]
# the reference coupling of the detectors settles with a time constant of about 4 ns
SETTLE_NS = 14.0
RAMP_NS = 27.5
RAMP_PS = 2750.0
TRANSMIT_STOP = 7.5e-9
TRANSMIT_FROM = 2.5e-9
# whole UIs of serializer latency, assumed; the bench simulates the fraction of a UI after the clock edge
SERIALIZER_WHOLE_UI = 2
UI_PS = 1250.0
FAILURES = (r"^\s*error", r"timestep too small", r"stepping failed", r"iteration limit", r"aborted",
            r"could not find", r"unknown subckt", r"no such vector", r"measure .* failed", r"not found")


# the lane bench runs this bench first and sets a prefix, so that none of these figures is read as one of its own
PREFIX = ""


class BenchError(RuntimeError):
    pass


def figure(name, value):
    if not np.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{PREFIX}{name} = {value:.6g}", flush=True)


class Spice:
    def __init__(self, folder):
        self.folder = folder
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.cells = Path(os.environ["SIGNOFF_NETLIST"])
        self.kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
        for path in (self.header, self.cells, self.kit):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        text = self.cells.read_text()
        present = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
        missing = [leaf for leaf in LEAVES if leaf not in present]
        if missing:
            raise BenchError("not in the netlist: " + " ".join(missing))
        self.netlist = text
        try:
            self.simulated = merged_netlist(self.cells, folder)
        except NetlistError as failure:
            raise BenchError(str(failure)) from None
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        self.cpu = {}

    def includes(self, *benches):
        lines = [f".include {self.header}", f".include {self.simulated}", f".include {self.kit}"]
        return lines + [f".include {ROOT / path}" for path in benches]

    def run(self, name, deck):
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        errors = self.folder / f"{name}.err"
        # stderr apart, because its notes would otherwise land inside echoed lines
        with open(log, "w") as output, open(errors, "w") as notes:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.folder, stdout=output, stderr=notes)
            _, status, usage = os.wait4(process.pid, 0)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        text = log.read_text(errors="replace")
        complaints = errors.read_text(errors="replace")
        code = os.waitstatus_to_exitcode(status)
        if code != 0:
            raise BenchError(f"{name}: ngspice exited {code}, see {log}")
        for pattern in FAILURES:
            for source in (text, complaints):
                hit = re.search(pattern, source, re.I | re.M)
                if hit:
                    line = source[source.rfind("\n", 0, hit.start()) + 1:source.find("\n", hit.end())]
                    raise BenchError(f"{name}: {line.strip()} (see {log})")
        return text

    def traces(self, name, count):
        data = read_wrdata(self.folder / name)
        if len(data) != count:
            raise BenchError(f"{name} holds {len(data)} vectors, {count} were written")
        return data.time, list(data.values())


def echoed(text, prefix, count):
    """Values that a deck echoed as 'prefix index = value', in index order."""
    found = {}
    for match in re.finditer(rf"^{prefix} (\d+) = (\S+)\s*$", text, re.M):
        try:
            found[int(match.group(1))] = float(match.group(2))
        except ValueError:
            raise BenchError(f"{prefix} {match.group(1)} printed {match.group(2)!r}") from None
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise BenchError(f"no {prefix} printed for {missing}")
    return [found[index] for index in range(count)]


# ring with the lane's loads, one transient a band and control voltage

def ring_deck(spice, runs, name):
    lines = [f"hawserclock ring {name} at {spice.corner}"] + spice.includes("benches/reference.spice", "benches/ring_loaded.spice",
                                     "benches/ring_wire.spice")
    lines += [
        "vdd vdd 0 {vdd}",
        "vring vring 0 {vdd}",
        "xref ibias 0 bench_iref",
        "vcp vcp 0 {vdd/2}",
        "vcn vcn 0 {vdd/2}",
        *[f"vb{bit} b{bit} 0 0" for bit in range(4)],
        "xdut vcp vcn b0 b1 b2 b3 ibias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 c0 c4 cd vring vdd 0 ring_loaded",
        "* a current kick starts the ring from its balanced point, so the band keepers begin settled",
        "ikick0 0 ph0 pulse(0 200u 50p 20p 20p 100p 1)",
        "ikick4 ph4 0 pulse(0 200u 50p 20p 20p 100p 1)",
        ".option klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    # alter sets the sources without the netlist being parsed again, as alterparam and reset would do
    for index, (band, volts) in enumerate(runs):
        lines += [f"alter vb{bit} dc={spice.vdd * (band >> bit & 1):g}" for bit in range(4)]
        lines += [f"alter vcp dc={(spice.vdd + volts) / 2:.6g}", f"alter vcn dc={(spice.vdd - volts) / 2:.6g}",
                  f"tran 20p {RING_STOP * 1e9:g}n 0 20p", f"wrdata {name}{index}.txt v(ph0) v(ph4) v(c0)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_runs(spice, name, runs):
    """Frequency and converter delay of each (band, vcp - vcn) run."""
    spice.run(name, ring_deck(spice, runs, name))
    results = []
    for index in range(len(runs)):
        time, (ph0, ph4, converter) = spice.traces(f"{name}{index}.txt", 3)
        differential = ph0 - ph4
        results.append((blocks.ring_frequency(time, differential, RING_FROM),
                        blocks.converter_delay(time, differential, converter, spice.vdd / 2, RING_FROM)))
    return results


# driver, preamp and loop filter

def filter_devices(spice):
    body = blocks.subckt_body(spice.netlist, "pll_loopfilter")
    resistors, capacitors = blocks.series_branch(body)
    lines = []
    for kind, devices in (("r", resistors), ("c", capacitors)):
        for index, (_, line) in enumerate(devices):
            words = line.split()
            model = "rppd" if kind == "r" else "cap_cmim"
            position = [word.lower() for word in words].index(model)
            nodes = [f"lf{kind}{index}"] + ["0"] * (position - 2)
            lines.append(" ".join([f"xlf{kind}{index}", *nodes, *words[position:]]))
            lines.append(f"vlf{kind}{index} lf{kind}{index} 0 dc {spice.vdd / 2:g} ac 1")
    return lines, len(resistors), len(capacitors)


def driver_deck(spice):
    """Static driver levels: a DC sweep of a state number, four states a code.

    State 4k + p holds de-emphasis code k, and pattern p gives the current and previous bit as
    (1, 0), (0, 1), (1, 1) and (0, 0). Each sweep point starts from the one before, which is far
    cheaper than a fresh operating point for every state.
    """
    pattern = "(v(state) - 4 * floor(v(state) / 4 + 0.01))"
    code = "floor(v(state) / 4 + 0.01)"
    lines = [f"hawserclock driver levels at {spice.corner}"]
    lines += spice.includes("benches/reference.spice", "circuits/tx_driver.spice")
    lines += [
        "vdd vdd 0 {vdd}",
        "xref iref 0 bench_iref",
        "xbias iref replica 0 0 0 0 0 0 0 0 0 vdd 0 bias",
        "vstate state 0 dc 0",
        f"bmain main 0 v = {{vdd}} * (abs({pattern}) < 0.5 || abs({pattern} - 2) < 0.5 ? 1 : 0)",
        f"bpost post 0 v = {{vdd}} * (abs({pattern} - 1) < 0.5 || abs({pattern} - 2) < 0.5 ? 1 : 0)",
    ]
    for bit in range(4):
        lines.append(f"bsel{bit} sel{bit} 0 v = {{vdd}} * (floor({code} / {2 ** bit} + 0.001) "
                     f"- 2 * floor({code} / {2 ** (bit + 1)} + 0.001))")
    lines += ["xdrv main post sel0 sel1 sel2 sel3 replica txp txn vbp vdd 0 tx_driver"]
    for pad in ("txp", "txn"):
        lines += [f"xtt{pad} {pad} vdd 0 term50", f"xtr{pad} {pad} vdd 0 term50",
                  f"xet{pad} {pad} vdd 0 pad_esd", f"xer{pad} {pad} vdd 0 pad_esd"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "dc vstate 0 63 1", "wrdata driver.txt v(main) v(post) v(sel0) v(sel1) v(sel2) v(sel3) v(txp) v(txn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def receiver_deck(spice):
    lines = [f"hawserclock preamp and loop filter at {spice.corner}"]
    lines += spice.includes("benches/reference.spice")
    lines += [
        "vdd vdd 0 {vdd}",
        "xref iref 0 bench_iref",
        "xbias iref 0 preamp 0 0 0 0 0 0 0 0 vdd 0 bias",
        "* pins driven from 50 ohm at 100 mV common mode, preamp loaded with its four slicers",
        "vsp srcp 0 dc 0.2 ac 0.5",
        "vsn srcn 0 dc 0.2 ac -0.5",
        "rsp srcp padp 50",
        "rsn srcn padn 50",
        "xrtp padp vdd 0 term50",
        "xrtn padn vdd 0 term50",
        "xrep padp vdd 0 pad_esd",
        "xren padn vdd 0 pad_esd",
        "vip padp inp dc 0",
        "vin padn inn dc 0",
        "xpre inp inn preamp outp outn vdd 0 rx_preamp",
        "cwp outp 0 20f",
        "cwn outn 0 20f",
    ]
    lines += [f"xs{k} outp outn 0 q{k} qb{k} vdd 0 rx_slicer" for k in range(4)]
    devices, resistors, capacitors = filter_devices(spice)
    lines += ["* loop filter branch devices alone"] + devices
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "ac dec 40 1e6 20e9",
              "let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))",
              "let cin = mag(i(vip) / (v(inp) - v(inn)) * 2) / (2 * pi * real(frequency))",
              "let sense = real((v(outp) - v(outn)) / (v(inp) - v(inn)))",
              "wrdata preamp.txt gain cin sense",
              "ac lin 1 1e6 1e6"]
    for index in range(resistors):
        lines += [f"let value = real(1 / (-i(vlfr{index})))", f'echo "resistor {index} = $&value"']
    for index in range(capacitors):
        lines += [f"let value = imag(-i(vlfc{index})) / (2 * pi * 1e6)", f'echo "capacitor {index} = $&value"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", resistors, capacitors


def small_runs(spice):
    spice.run("driver", driver_deck(spice))
    names = ("v-sweep", "v(main)", "v(post)", "v(sel0)", "v(sel1)", "v(sel2)", "v(sel3)", "v(txp)", "v(txn)")
    sweep = blocks.read_sweep(spice.folder / "driver.txt", names)
    if sweep["v-sweep"].size != 64:
        raise BenchError(f"the driver sweep holds {sweep['v-sweep'].size} states, not 64")
    # the decoded inputs must be the states that the levels are read as
    for state in range(64):
        code, (main, post) = state // 4, ((1, 0), (0, 1), (1, 1), (0, 0))[state % 4]
        wanted = [main, post] + [code >> bit & 1 for bit in range(4)]
        found = [sweep[name][state] > spice.vdd / 2 for name in names[1:7]]
        if found != [bool(bit) for bit in wanted]:
            raise BenchError(f"driver state {state} decoded wrongly")
    level = sweep["v(txp)"] - sweep["v(txn)"]
    levels = {}
    for code in range(16):
        rise, fall, high, low = level[4 * code:4 * code + 4]
        levels[code] = ((rise - fall) / 2, (high - low) / 2)

    deck, resistors, capacitors = receiver_deck(spice)
    text = spice.run("receiver", deck)
    sweep = blocks.read_sweep(spice.folder / "preamp.txt", ("frequency", "gain", "cin", "sense"))
    ohms = echoed(text, "resistor", resistors)
    farads = echoed(text, "capacitor", capacitors)
    return levels, (sweep["frequency"], sweep["gain"], sweep["cin"], sweep["sense"]), (ohms, farads)


# transmit timing: data and clock drivers from the transmit clock to their pads

def transmit_deck(spice):
    lines = [f"hawserclock transmit timing at {spice.corner}"]
    lines += spice.includes("benches/reference.spice", "benches/tx_clock.spice", "circuits/tx_driver.spice")
    lines += [
        "vdd vdd 0 {vdd}",
        "xref iref 0 bench_iref",
        "xbias iref replica 0 0 0 0 0 0 0 0 clock_replica vdd 0 bias",
        "xclk ck ckb vdd 0 bench_tx_clock",
        "* alternating data, so that every ck edge starts a bit at the pads",
        "xmain vdd 0 ck ckb main vdd 0 tx_mux21",
        "xpost 0 vdd ck ckb post vdd 0 tx_mux21",
        "xdrv main post 0 0 0 0 replica txp txn vbp vdd 0 tx_driver",
        "xclkrep clock_replica vbp_clock vdd 0 tx_replica",
        "xclkdrv ck ckb vbp_clock ctxp ctxn vdd 0 clk_driver",
    ]
    # each pad carries its own termination and esd, and the line is a second 50 ohm
    for pad in ("txp", "txn", "ctxp", "ctxn"):
        lines += [f"xt{pad} {pad} vdd 0 term50", f"xl{pad} {pad} vdd 0 term50", f"xe{pad} {pad} vdd 0 pad_esd"]
    # 10 ps steps put the bit boundary 0.5 ps later than 5 ps steps, with half the time points
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 10p {TRANSMIT_STOP * 1e9:g}n 0 10p",
              "wrdata transmit.txt v(ck) v(txp) v(txn) v(ctxp) v(ctxn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transmit_run(spice):
    """Delays in s from a ck edge to a data bit boundary and from a rising ck edge to the rising forwarded clock."""
    spice.run("transmit", transmit_deck(spice))
    time, (ck, txp, txn, ctxp, ctxn) = spice.traces("transmit.txt", 5)
    data = blocks.edge_delay(blocks.crossings(time, ck, spice.vdd / 2, "both"),
                             blocks.crossings(time, txp - txn, 0.0, "both"), TRANSMIT_FROM)
    clock = blocks.edge_delay(blocks.crossings(time, ck, spice.vdd / 2, "rise"),
                              blocks.crossings(time, ctxp - ctxn, 0.0, "rise"), TRANSMIT_FROM)
    return data, clock


# detector curve: clock receiver, four detectors and the pump, ring phases sliding over one period

def detector_deck(spice):
    stop = SETTLE_NS + RAMP_NS
    lines = [f"hawserclock detector curve at {spice.corner}"] + spice.includes("benches/reference.spice")
    lines += [
        "vdd vdd 0 {vdd}",
        "xiref iref 0 bench_iref",
        "xbias iref replica preamp clock_receiver xorpd0 xorpd1 xorpd2 xorpd3 charge_pump ring 0 vdd 0 bias",
        "vreplica replica 0 0.6",
        "vpreamp preamp 0 0.6",
        "vring ring 0 0.6",
        "",
        "* forwarded clock at the pins, 220 mVppd with about 45 ps edges, through 50 ohm",
        "bclkp srcp 0 v = 0.2 + 0.11 * tanh(20 * sin(2 * pi * time / 2.5n))",
        "bclkn srcn 0 v = 0.2 - 0.11 * tanh(20 * sin(2 * pi * time / 2.5n))",
        "rsrcp srcp inp 50",
        "rsrcn srcn inn 50",
        "xtp inp vdd 0 term50",
        "xep inp vdd 0 pad_esd",
        "xtn inn vdd 0 term50",
        "xen inn vdd 0 pad_esd",
        "xreceiver inp inn clock_receiver refp refn vdd 0 clk_receiver",
        "",
        "* Every detector gets its own copy of ring phases 0 and 4, so all curves are taken at the same",
        "* moments and share whatever is left of the settling. The detector output lags its phase by",
        "* several ns, so half the copies slide later and half earlier, and the bench takes the mean.",
        f"vlater later 0 pwl(0 0 {SETTLE_NS:g}n 0 {stop:g}n {RAMP_PS:g})",
        f"vearlier earlier 0 pwl(0 {RAMP_PS:g} {SETTLE_NS:g}n {RAMP_PS:g} {stop:g}n 0)",
    ]
    for index, (units, direction) in enumerate(DETECTORS):
        for side, offset in (("p", 0), ("n", 4)):
            node = f"ph{index}{side}"
            lines += [f"b{node} r{node} 0 v = {{vdd}} - 0.2 - 0.225 * (1 - tanh(3 * sin(2 * pi * "
                      f"(time / 2.5n - v({direction}) / 2500 - {offset} / 8))))",
                      f"xr{node} r{node} {node} 0 rppd w=2u l=6.2u b=0",
                      f"c{node} {node} 0 100f"]
        weights = " ".join("vdd" if bit < units else "0" for bit in range(8))
        lines += [f"xpd{index} refp refn ph{index}p ph{index}n {weights} 0 xorpd{index} dp{index} dn{index} "
                  "vdd 0 pll_xorpd",
                  f"vsp{index} dp{index} ip dc 0", f"vsn{index} dn{index} in dc 0"]
    lines += [
        "xpump ip in charge_pump vcp vcn vdd 0 pll_chargepump",
        "xfilter vcp vcn hold vdd 0 pll_loopfilter",
        "vhold hold 0 0",
        "vdiff vcp vcn dc 0",
        ".option klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        # a 20 ps step limit moved the steer table by at most 0.21 ps against 10 ps, with half the time points
        f"tran 20p {stop:g}n 0 20p",
        "wrdata detector.txt v(inp) v(inn) v(refp) v(refn) v(ph0p) v(ph0n) v(ph1p) v(ph1n) i(vdiff) "
        + " ".join(f"i(vsp{index}) i(vsn{index})" for index in range(len(DETECTORS))),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def detector_run(spice):
    """Per-unit curves keyed by (units, sign), the zeros of both sweeps at 8 units, the pump's share of the
    detector current and the receiver delay.

    Only sign-low curves are run. The sign swaps the outputs, so a sign-high curve is taken as the
    sign-low one negated.
    """
    spice.run("detector", detector_deck(spice))
    count = len(DETECTORS)
    time, columns = spice.traces("detector.txt", 9 + 2 * count)
    inp, inn, refp, refn, later_p, later_n, earlier_p, earlier_n, pump = columns[:9]
    keep = time >= (SETTLE_NS - 1.0) * 1e-9
    # a sense current flows from the detector into the pump input, so p less n is the current into vcp
    currents = {index: (columns[9 + 2 * index] - columns[10 + 2 * index])[keep] for index in range(count)}
    swept = {}
    for direction, ring in (("later", later_p - later_n), ("earlier", earlier_p - earlier_n)):
        lags, means = blocks.window_means(time[keep], (refp - refn)[keep], ring[keep], {**currents, "pump": pump[keep]})
        for index, (units, way) in enumerate(DETECTORS):
            if way == direction:
                swept[(units, way)] = blocks.unit_curve(lags, means[index] * 1e6, units, 0, 0.0)
    # the pump carries the sum of all four detectors
    pump_share = float(np.ptp(means["pump"]) / np.ptp(sum(means[index] for index in range(count))))
    pins = blocks.crossings(time[keep], (inp - inn)[keep], 0.0, "rise")
    references = blocks.crossings(time[keep], (refp - refn)[keep], 0.0, "rise")
    delays = [reference - pins[pins < reference][-1] for reference in references if np.any(pins < reference)]
    if len(delays) < 4:
        raise BenchError("too few clock edges to time the clock receiver")
    curves = {}
    for units in sorted({units for units, _ in DETECTORS}):
        curve = blocks.swept_curve(swept[(units, "later")], swept[(units, "earlier")])
        curves[(units, 0)] = curve
        curves[(units, 1)] = curve
    sweeps = (blocks.curve_zero(swept[(8, "later")]), blocks.curve_zero(swept[(8, "earlier")]))
    return curves, sweeps, pump_share, float(np.mean(delays))


# training on the model

def harness():
    path = ROOT / "benches" / "logic_bench.py"
    if not path.is_file():
        raise BenchError("benches/logic_bench.py is missing")
    spec = importlib.util.spec_from_file_location("logic_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def training(folder, params):
    """The logic bench's harness on the model with this corner's parameters, and the CPU time of its build and runs.

    The wrong-band case also prints the loop voltage and the eye at the pins once it is tracking,
    so one build serves both cases.
    """
    logic = harness()
    started = os.times()
    build = folder / "logic"
    build.mkdir(exist_ok=True)
    try:
        binary = logic.build(build)
    except SystemExit as failure:
        raise BenchError(f"the logic bench did not build: {failure}") from None
    built = os.times()
    results = {}
    for case in ("wrong_band", "idle_wake"):
        arguments = [str(binary), f"case={case}", f"+params={params}"]
        if case == "wrong_band":
            arguments.append(f"trace={folder / 'wrong_band_trace.txt'}")
        run = subprocess.run(arguments, cwd=build, capture_output=True, text=True)
        log = run.stdout + run.stderr
        (folder / f"{case}.log").write_text(log)
        finished, _, figures = logic.verdict(run.returncode, log)
        if not finished:
            raise BenchError(f"{case}: the model run did not finish, see {case}.log")
        for line in log.splitlines():
            if line.startswith("check failed") or line.startswith("scan deemph"):
                print(f"{case}: {line}")
        results[case] = figures
    ended = os.times()

    def spent(before, after):
        return (after.children_user + after.children_system) - (before.children_user + before.children_system)

    return results, spent(started, built), spent(built, ended)


def ring_table(spice):
    """Bands 0 and 15, then the bands around 400 MHz until the nearest and its neighbours are measured."""
    measured, delays = {}, {}

    def measure(name, bands):
        for band, (hertz, delay) in zip(bands, ring_runs(spice, name, [(band, 0.0) for band in bands])):
            measured[band], delays[band] = hertz, delay

    measure("ends", [0, BANDS - 1])
    guess = blocks.band_guess(measured[0], measured[BANDS - 1], TARGET_HZ, BANDS)
    wanted = [band for band in (guess - 1, guess, guess + 1) if 0 <= band < BANDS and band not in measured]
    measure("near", wanted)
    guessed = 1 / np.interp(guess, [0, BANDS - 1], [1 / measured[0], 1 / measured[BANDS - 1]])
    figure("band_interpolation_error_pct", abs(guessed / measured[guess] - 1) * 100)
    for attempt in range(BANDS):
        band = blocks.nearest_band(blocks.band_table(measured, BANDS), TARGET_HZ)
        wanted = [k for k in (band - 1, band, band + 1) if 0 <= k < BANDS and k not in measured]
        if not wanted:
            break
        measure(f"more{attempt}", wanted)
    table = blocks.band_table(measured, BANDS)

    tuning = ring_runs(spice, "tune", [(band, volts) for volts in TUNE_VOLTS])
    frequencies = {volts: hertz for volts, (hertz, _) in zip(TUNE_VOLTS, tuning)}
    frequencies[0.0] = measured[band]
    return table, sorted(measured), band, blocks.kvco(frequencies), delays[band]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-training", action="store_true", help="stop after the block runs")
    arguments = parser.parse_args()
    model(Path(os.environ["SIGNOFF_DIR"]), not arguments.no_training)
    return 0


def model(folder, train=True):
    """Block runs, the parameter file and, with train, training on the model.

    Returns the figures of the wrong-band case (None without training) and the CPU seconds spent.
    """
    spice = Spice(folder)

    # ring runs in one stream, block deck then detector curve in the other
    with ThreadPoolExecutor(max_workers=2) as pool:
        ring_job = pool.submit(ring_table, spice)
        levels, preamp, filter_values = small_runs(spice)
        data_delay, clock_delay = transmit_run(spice)
        curves, sweeps, pump_gain, receiver_delay = detector_run(spice)
        table, measured, band, gain_hz, converter = ring_job.result()

    for index, hertz in enumerate(table):
        figure(f"band{index}_mhz", hertz / 1e6)
    figure("band", band)
    figure("bands_simulated", len(measured))
    figure("kvco_mhz_per_v", gain_hz / 1e6)
    figure("cml2cmos_delay_ps", converter * 1e12)

    latency = SERIALIZER_WHOLE_UI * UI_PS + data_delay * 1e12
    figure("data_driver_delay_ps", data_delay * 1e12)
    figure("serializer_latency_ps", latency)
    figure("clock_driver_delay_ps", clock_delay * 1e12)

    swing, taps = blocks.driver_taps(levels)
    figure("driver_swing_mvppd", swing * 1e3)
    for code in (0, 4, 8, 15):
        figure(f"deemphasis_db_k{code}", blocks.deemphasis_db(taps[code]))

    frequency, gain, cin, sense = preamp
    preamp_gain, bandwidth = blocks.preamp_response(frequency, gain)
    # outputs that invert the data show as a negative gain
    preamp_gain *= blocks.preamp_sign(frequency, gain, sense)
    input_ff = float(np.interp(400e6, frequency, cin)) * 1e15
    figure("preamp_gain", preamp_gain)
    figure("preamp_bandwidth_mhz", bandwidth / 1e6)
    figure("preamp_input_ff", input_ff)

    ohms, farads = blocks.series_values(*filter_values)
    figure("filter_resistance_ohm", ohms)
    figure("filter_capacitance_pf", farads * 1e12)

    steer = blocks.steer_table(curves)
    steps = blocks.steer_steps(steer)
    unit = blocks.detector_unit(curves, pump_gain)
    zeros = {key: blocks.curve_zero(curve) for key, curve in curves.items()}
    figure("steer_lock_ps_c0", steer[0])
    figure("steer_least_step_ps", steps.min())
    figure("steer_largest_step_ps", steps.max())
    for (units, sign), zero in sorted(zeros.items()):
        if sign == 0 and units != 8:
            figure(f"unit_zero_shift_ps_u{units}", (zero - zeros[(8, 0)] + 1250) % 2500 - 1250)
    # half the distance between the zeros of the two sweeps is the detector's output lag in phase
    figure("sweep_zero_later_ps", sweeps[0])
    figure("sweep_zero_earlier_ps", sweeps[1])
    figure("sweep_lag_ps", ((sweeps[0] - sweeps[1] + 1250) % 2500 - 1250) / 2)
    figure("pump_gain", pump_gain)
    figure("detector_unit_ua", unit)
    figure("clock_receiver_delay_ps", receiver_delay * 1e12)

    simulated = {
        "serializer_latency_ps": [latency],
        "clock_driver_delay_ps": [clock_delay * 1e12],
        "ring_band_mhz": [hertz / 1e6 for hertz in table],
        "ring_kvco_mhz_per_v": [gain_hz / 1e6],
        "cml2cmos_delay_ps": [converter * 1e12],
        "driver_swing_mvppd": [swing * 1e3],
        "driver_post_tap": [taps[code] for code in range(16)],
        "preamp_gain": [preamp_gain],
        "preamp_bandwidth_mhz": [bandwidth / 1e6],
        "preamp_input_ff": [input_ff],
        "filter_resistance_ohm": [ohms],
        "filter_capacitance_pf": [farads * 1e12],
        "steer_lock_ps": steer,
        "detector_unit_ua": [unit],
        "clock_receiver_delay_ps": [receiver_delay * 1e12],
    }
    notes = [
        f"corner {spice.corner}, schematic, ngspice",
        f"ring bands {' '.join(str(k) for k in measured)} simulated, the rest with the period interpolated in code",
        "steer table from the detector curve at 8 units, the mean of sweeps later and earlier, sign high taken as negation",
        f"serializer latency {SERIALIZER_WHOLE_UI} UI (assumed) plus the simulated clock edge to pad delay",
        "channel responses and clock line delay from the board model, as in the nominal file",
    ]
    params = folder / "model.params"
    params.write_text(blocks.write_parameters(NOMINAL.read_text(), simulated, notes))
    for name, seconds in spice.cpu.items():
        figure(f"cpu_{name}_s", seconds)
    spent = sum(spice.cpu.values())

    trained, modelled = None, 0.0
    if train:
        results, build_seconds, run_seconds = training(folder, params)
        report(results)
        trained = results["wrong_band"]
        modelled = build_seconds + run_seconds
        figure("logic_build_cpu_s", build_seconds)
        figure("model_cpu_s", modelled)
    figure("blocks_cpu_s", spent)
    figure("cpu_s", spent + modelled)
    return trained, spent + modelled


def failed(name):
    """A row that the run could not reach, printed as a failed measure so that it counts as unmet."""
    print(f"{PREFIX}{name} = failed", flush=True)


def report(results):
    """Training figures. Training that ends anywhere but in error-free tracking leaves its rows failed."""
    trained, woken = results["wrong_band"], results["idle_wake"]
    for name, figures in results.items():
        figure(f"{name}_check_failures", figures["case_failures"])

    if trained.get("train_status") == 0 and trained.get("errors") == 0:
        for key in ("train_us", "band", "steer", "deemph", "loop_voltage", "eye_height_mv", "eye_width_ui", "eye_bits"):
            if key not in trained:
                raise BenchError(f"the wrong-band case printed no {key}")
        figure("train_time_us", trained["train_us"])
        if "lock_time_us" in trained:
            figure("lock_time_us", trained["lock_time_us"])
        else:
            print("the wrong-band case printed no lock_time_us")
            failed("lock_time_us")
        figure("trained_band", trained["band"])
        figure("trained_steer", trained["steer"])
        figure("trained_deemph", trained["deemph"])
        figure("loop_voltage_v", trained["loop_voltage"])
        figure("eye_height_mv", trained["eye_height_mv"])
        figure("eye_width_ui", trained["eye_width_ui"])
        figure("eye_bits", trained["eye_bits"])
    else:
        print(f"training from a wrong band ended with status {trained.get('train_status', 'none')} "
              f"and {trained.get('errors', 'no count of')} errors in tracking")
        failed("train_time_us")
        failed("lock_time_us")

    if woken.get("wake_errors") == 0 and "wake_ns" in woken:
        figure("wake_time_us", woken["wake_ns"] / 1e3)
    else:
        failed("wake_time_us")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, blocks.BlockError, WaveError, KeyError, ValueError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
