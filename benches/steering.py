"""Steering: lock phase of eight one-code steps of the clock path, each pair started near its own lock."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hawserclock import codes  # noqa: E402
from hawserclock.lane_netlist import NetlistError, subckt_ports  # noqa: E402
from hawserclock.steering import SteeringError, lock_delays, settled_phase, steering_figures, window_phase  # noqa: E402
from hawserclock.wave import Traces, WaveError, crossings, read_wrdata  # noqa: E402

PERIOD = 2500.0
NOMINAL = PERIOD / codes.STEER_CODES
TARGET_MHZ = 400.0
PAIRS = [(0, 1), (6, 7), (16, 17), (22, 23), (32, 33), (38, 39), (56, 57), (62, 63)]
TOLERANCE = 2.0
WINDOW = 20e3
EDGE = 50.0
LEAVES = ["term50", "pad_esd", "channel", "clk_driver", "tx_replica", "bias", "cml2cmos",
          "clk_receiver", "pll_xorpd", "pll_chargepump", "pll_loopfilter", "pll_ring"]
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FAILURES = (r"^\s*error", r"timestep too small", r"stepping failed", r"iteration limit", r"aborted",
            r"could not find", r"unknown subckt", r"no such vector", r"not found")

# ph0 locks a quarter period before the received clock at code 0, and a code moves it one step earlier
QUADRATURE = 3 * PERIOD / 4
# code 0 alone first, from the receiver delay and quadrature, to find where it locks
PROBE_NS = 120.0
HOLD_NS = 110.0
STEP_HOLD_NS = 120.0
TUNE_VOLTS = 0.1
TUNE_TRIES = 4
TUNE_TOLERANCE = 0.002
COMMON_TOLERANCE = 0.005
RING_NS = 24.0
BAND_NS = 16.0


class BenchError(RuntimeError):
    pass


def figure(name, value):
    if not np.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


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


class Netlist:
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
        self.pll = ROOT / "circuits" / "pll.spice"
        self.kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
        for path in (self.pll, self.kit):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        self.pll_ports = subckt_ports(self.pll.read_text(), "pll")

    def includes(self):
        lines = [f".include {self.header}", f".include {self.cells}", f".include {self.kit}"]
        lines += [f".include {ROOT / 'benches' / name}" for name in ("reference.spice", "tx_clock.spice",
                                                                      "ring_wire.spice")]
        return lines + [f".include {self.pll}"]


def ring_loads():
    """Sixteen cml2cmos inputs on every phase, grouped as in the lane, each output with its slicer-pin load."""
    pairs = [(0, 4), (4, 0), (2, 6), (6, 2), (1, 5), (5, 1), (3, 7), (7, 3)]
    lines = []
    for index, (plus, minus) in enumerate(pairs):
        lines.append(f"xload{index} ph{plus} ph{minus} load{index} vdd_other 0 cml2cmos m=8")
        lines.append(f"cload{index} load{index} 0 {53 * 8}f")
    return lines


def forwarded_clock():
    """Bench clock into clk_driver, through the channel, with term50 and pad_esd on every pad."""
    lines = ["xclk ck ckb vdd_bench 0 bench_tx_clock",
             "xrep ibias_replica vbp vdd_clock 0 tx_replica",
             "xclkdrv ck ckb vbp ctxp ctxn vdd_clock 0 clk_driver",
             "xchannel txp txn rxp rxn ctxp ctxn crxp crxn lnp lnn lfp lfn rnp rnn rfp rfn 0 channel"]
    for pad in ("ctxp", "ctxn", "crxp", "crxn", "txp", "txn", "rxp", "rxn",
                "lnp", "lnn", "lfp", "lfn", "rnp", "rnn", "rfp", "rfn"):
        lines += [f"xt_{pad} {pad} vdd_other 0 term50", f"xe_{pad} {pad} vdd_other 0 pad_esd"]
    return lines


def supplies():
    return [f"v{name} vdd_{name} 0 {{vdd}}" for name in ("bench", "clock", "pll", "other")]


def bias_lines():
    # no preamp in this deck, so its bias leg ends in a resistor
    return ["xiref ibias 0 bench_iref",
            "xbias ibias ibias_replica ibias_preamp ibias_receiver ibias_pd0 ibias_pd1 ibias_pd2",
            "+ ibias_pd3 ibias_pump ibias_ring vdd_pll 0 bias",
            "rpreamp ibias_preamp 0 6k"]


def band_lines(band):
    return [f"vb{bit} b{bit} 0 {level(band >> bit & 1)}" for bit in range(4)]


def steer_lines(first, second, switch):
    """Steer lines that hold the first code and change to the second at ``switch`` ps."""
    before, after = codes.steer_lines(first), codes.steer_lines(second)
    lines = []
    for name in before:
        if before[name] == after[name]:
            lines.append(f"v{name} {name} 0 {level(before[name])}")
        else:
            lines.append(f"v{name} {name} 0 pwl(0 {level(before[name])} {switch:.6g}p {level(before[name])} "
                         f"{switch + EDGE:.6g}p {level(after[name])})")
    return lines


def pll_instance(ports):
    nets = {"inp": "crxp", "inn": "crxn", "clock_receiver": "ibias_receiver", "charge_pump": "ibias_pump",
            "ring": "ibias_ring", "vdd": "vdd_pll", "vss": "0", "hold": "0"}
    for index in range(4):
        nets[f"xorpd{index}"] = f"ibias_pd{index}"
    for port in ports:
        if port not in nets and not re.fullmatch(r"pd[0-3]_(w[0-7]|sign)|b[0-3]|ph[0-7]|vcp|vcn", port):
            raise BenchError(f"pll port {port} has no net in the steering bench")
    return wrap("xpll " + " ".join(nets.get(port, port) for port in ports) + " pll")


def control(stop, vectors, output):
    return [".option klu",
            ".control",
            "set num_threads=1",
            f"tran 20p {stop:.6g}p",
            "set wr_vecnames",
            "set wr_singlescale",
            wrap(f"wrdata {output} " + " ".join(vectors)),
            ".endc",
            ".end"]


class Reading:
    """One code's segment of a pair run: its phase once settled, or why it was not read."""

    def __init__(self, times, delays, begin, end):
        self.last, self.spread = window_phase(times, delays, end, WINDOW)
        try:
            self.phase, self.settle = settled_phase(times, delays, begin, end, TOLERANCE, WINDOW)
            self.failure = None
        except SteeringError as failure:
            self.phase = self.settle = None
            self.failure = str(failure)


class Bench:
    def __init__(self, folder, netlist):
        self.folder = folder
        self.netlist = netlist
        self.corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        self.cpu = 0.0
        self.runs = 0
        self.vdd = float(os.environ["SIGNOFF_VDD"])

    def run(self, name, deck, vectors, stop):
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(deck) + "\n")
        log = self.folder / f"{name}.log"
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.folder, stdout=output,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        self.cpu += usage.ru_utime + usage.ru_stime
        self.runs += 1
        code = os.waitstatus_to_exitcode(status)
        text = log.read_text(errors="replace")
        if code != 0:
            raise BenchError(f"{name}: ngspice exited {code}, see {log}")
        for pattern in FAILURES:
            hit = re.search(pattern, text, re.I | re.M)
            if hit:
                line = text[text.rfind("\n", 0, hit.start()) + 1:text.find("\n", hit.end())]
                raise BenchError(f"{name}: {line.strip()} (see {log})")
        raw = read_wrdata(self.folder / f"{name}.txt")
        if len(raw) != len(vectors):
            raise BenchError(f"{name}: {len(raw)} vectors written, {len(vectors)} asked for")
        traces = Traces(raw.time * 1e12, dict(zip(vectors, raw.values())))
        if traces.time[-1] < stop * (1 - 1e-6):
            raise BenchError(f"{name}: transient ended at {traces.time[-1]:.6g} ps, not {stop:.6g} ps")
        return traces

    def free_ring(self, name, band, volts, common, clock_path, stop_ns):
        """The ring and its loads alone, with vcp and vcn held by bench sources."""
        deck = [f"hawserclock steering {name} at {self.corner}"] + self.netlist.includes() + supplies()
        deck += bias_lines() + band_lines(band)
        deck += [f"vcp vcp 0 {common + volts / 2:.6g}", f"vcn vcn 0 {common - volts / 2:.6g}",
                 "xring vcp vcn b0 b1 b2 b3 ibias_ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_pll 0 pll_ring",
                 "xwire ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring_wire"]
        deck += ring_loads()
        vectors = [f"v(ph{k})" for k in range(8)]
        if clock_path:
            deck += forwarded_clock()
            deck += ["xreceiver crxp crxn ibias_receiver refp refn vdd_pll 0 clk_receiver"]
            # detector reference inputs as the receiver's load, their own outputs into a held filter
            for index in range(4):
                units = 8 if index == 0 else 0
                weights = " ".join("vdd_pll" if bit < units else "0" for bit in range(8))
                deck.append(f"xpd{index} refp refn ph{index} ph{index + 4} {weights} 0 ibias_pd{index} ip in "
                            f"vdd_pll 0 pll_xorpd")
            deck += ["xpump ip in ibias_pump pvcp pvcn vdd_pll 0 pll_chargepump",
                     "xfilter pvcp pvcn vdd_pll vdd_pll 0 pll_loopfilter"]
            vectors += ["v(crxp)", "v(crxn)", "v(refp)", "v(refn)", "v(pvcp)", "v(pvcn)"]
        deck += [".ic v(ph0)={vdd} v(ph4)={vdd-0.55}"]
        stop = stop_ns * 1e3
        deck += control(stop, vectors, f"{name}.txt")
        traces = self.run(name, deck, vectors, stop)
        edges = crossings(traces.time, traces["v(ph0)"] - traces["v(ph4)"], 0.0, "rise")
        edges = edges[edges > (stop / 2 if clock_path else 4e3)]
        if edges.size < 3:
            raise BenchError(f"{name}: the ring does not oscillate")
        megahertz = 1e6 * (edges.size - 1) / (edges[-1] - edges[0])
        return megahertz, traces, edges

    def band_search(self):
        measured = {}

        def frequency(band):
            if band not in measured:
                measured[band] = self.free_ring(f"band{band}", band, 0.0, self.vdd / 2, False, BAND_NS)[0]
                figure(f"band{band}_mhz", measured[band])
            return measured[band]

        # the bank adds capacitance in equal steps, so the period is near-linear in the code
        low, high = frequency(0), frequency(15)
        guess = int(np.clip(np.round(15 * (1 / TARGET_MHZ - 1 / low) / (1 / high - 1 / low)), 0, 15))
        best = guess
        while True:
            neighbours = [band for band in (best - 1, best + 1) if 0 <= band <= 15]
            if all(abs(frequency(best) - TARGET_MHZ) <= abs(frequency(band) - TARGET_MHZ) for band in neighbours):
                return best, frequency(best)
            best = min(neighbours, key=lambda band: abs(frequency(band) - TARGET_MHZ))

    def tune(self, band, centre):
        """vcp - vcn for 400 MHz by secant steps, at the common mode that the held pump settles to.

        The pump and filter run beside the ring with hold high, so their common mode is read in the
        same run, and a run counts only once the ring was held at that common mode.
        """
        points = [(0.0, centre)]
        volts = TUNE_VOLTS if centre < TARGET_MHZ else -TUNE_VOLTS
        common = self.vdd / 2
        for attempt in range(TUNE_TRIES):
            megahertz, traces, edges = self.free_ring(f"tune{attempt}", band, volts, common, True, RING_NS)
            late = traces.time > traces.time[-1] / 2
            pump = float(np.mean(traces["v(pvcp)"][late] + traces["v(pvcn)"][late]) / 2)
            figure(f"tune{attempt}_mv", volts * 1e3)
            figure(f"tune{attempt}_mhz", megahertz)
            figure(f"tune{attempt}_common_mv", pump * 1e3)
            if abs(megahertz / TARGET_MHZ - 1) <= TUNE_TOLERANCE and abs(pump - common) <= COMMON_TOLERANCE:
                return volts, common, traces, edges
            common = pump
            points.append((volts, megahertz))
            (v0, f0), (v1, f1) = points[-2], points[-1]
            if f1 == f0:
                raise BenchError("vcp - vcn does not move the ring frequency")
            volts = v1 + (TARGET_MHZ - f1) * (v1 - v0) / (f1 - f0)
        raise BenchError(f"no vcp - vcn within {TUNE_TOLERANCE:.1%} of 400 MHz after {TUNE_TRIES} runs")

    def pair(self, first, second, volts, common, orbit, delay, hold, step_hold):
        """One pair run: the first code from a predicted state, then the second code."""
        name = f"pair{first}_{second}" if step_hold else f"probe{first}"
        switch = hold * 1e3
        stop = switch + step_hold * 1e3
        deck = [f"hawserclock steering {name} at {self.corner}"] + self.netlist.includes() + supplies()
        deck += bias_lines() + forwarded_clock() + band_lines(self.band)
        deck += steer_lines(first, second, switch)
        deck += [pll_instance(self.netlist.pll_ports), "xwire ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring_wire"]
        deck += ring_loads()
        deck += [wrap(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in
                                       self.start_state(volts, common, orbit, delay).items()))]
        vectors = ["v(crxp)", "v(crxn)", "v(ph0)", "v(ph4)", "v(load0)", "v(vcp)", "v(vcn)"]
        deck += control(stop, vectors, f"{name}.txt")
        traces = self.run(name, deck, vectors, stop)

        reference = traces["v(crxp)"] - traces["v(crxn)"]
        readings = {}
        for label, clock, threshold in (("slicer", traces["v(load0)"], self.vdd / 2),
                                        ("ring", traces["v(ph0)"] - traces["v(ph4)"], 0.0)):
            times, delays = lock_delays(traces.time, reference, clock, PERIOD, threshold)
            segments = ((0.0, switch), (switch, stop)) if step_hold else ((0.0, stop),)
            readings[label] = [Reading(times, delays, begin, end) for begin, end in segments]
        return readings

    def start_state(self, volts, common, orbit, delay):
        """Ring phases and filter nodes that put the first rising ph0 crossing at ``delay`` after the pads."""
        traces, edges, pads = orbit
        wanted = np.mod(pads + delay, PERIOD) + PERIOD
        at = edges[-2] - wanted
        if at < traces.time[0]:
            raise BenchError("the free-running ring run is too short for the start state")
        state = {f"ph{k}": float(np.interp(at, traces.time, traces[f"v(ph{k})"])) for k in range(8)}
        for node, value in (("vcp", common + volts / 2), ("vcn", common - volts / 2)):
            state[node] = value
            state[f"xpll.xfilter.zero{node[-1]}"] = value
        return state


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    bench = Bench(folder, Netlist())

    band, centre = bench.band_search()
    bench.band = band
    figure("band", band)
    volts, common, traces, edges = bench.tune(band, centre)
    figure("vdiff_400_mv", volts * 1e3)
    figure("common_mv", common * 1e3)

    # forwarded clock at the pads and at the receiver output, from the tuned run
    late = traces.time > RING_NS * 1e3 / 2
    pad_edges = crossings(traces.time[late], (traces["v(crxp)"] - traces["v(crxn)"])[late], 0.0, "rise")
    ref_edges = crossings(traces.time[late], (traces["v(refp)"] - traces["v(refn)"])[late], 0.0, "rise")
    if pad_edges.size < 3 or ref_edges.size < 3:
        raise BenchError("the forwarded clock does not reach the receiver")
    receiver = np.mod(ref_edges[-1] - pad_edges[-1], PERIOD)
    figure("receiver_delay_ps", receiver)
    orbit = (traces, edges, np.mod(pad_edges[-1], PERIOD))

    # code 0 from the quadrature estimate, then every pair from where code 0 locked
    predicted = receiver + QUADRATURE
    probe = bench.pair(0, 0, volts, common, orbit, predicted, PROBE_NS, 0.0)
    base = probe["ring"][0].last
    figure("probe_start_error_ps", np.mod(base - predicted + PERIOD / 2, PERIOD) - PERIOD / 2)
    figure("probe_spread_ps", probe["ring"][0].spread)
    pairs, unsettled = [], []
    for first, second in PAIRS:
        predicted = base - NOMINAL * first
        readings = bench.pair(first, second, volts, common, orbit, predicted, HOLD_NS, STEP_HOLD_NS)
        ring, slicer = readings["ring"], readings["slicer"]
        figure(f"start_error_{first}_ps", np.mod(ring[0].last - predicted + PERIOD / 2, PERIOD) - PERIOD / 2)
        for code, reading in zip((first, second), slicer):
            figure(f"spread_{code}_ps", reading.spread)
            if reading.failure:
                unsettled.append(f"code {code} of pair {first}-{second}: {reading.failure}")
            else:
                figure(f"lock_phase_{code}_ps", np.mod(reading.phase, PERIOD))
                figure(f"settle_{code}_ns", reading.settle / 1e3)
        if not (slicer[0].failure or slicer[1].failure):
            figure(f"step_{first}_{second}_ps", slicer[0].phase - slicer[1].phase)
            pairs.append((first, second, slicer[0].phase, slicer[1].phase))
    figure("runs", bench.runs)
    figure("cpu_s", bench.cpu)
    if unsettled:
        raise BenchError("lock phase not settled within "
                         f"{TOLERANCE:g} ps over {WINDOW / 1e3:g} ns: " + "; ".join(unsettled))

    result = steering_figures(pairs, PERIOD, NOMINAL)
    figure("span_ps", result["span"])
    figure("largest_step_ps", result["largest_step"])
    figure("least_step_ps", result["least_step"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, NetlistError, SteeringError, WaveError, KeyError, ValueError) as failure:
        print(f"steering: {failure}", file=sys.stderr)
        sys.exit(1)
