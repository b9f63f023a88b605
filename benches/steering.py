"""Steering: lock phase of eight one-code steps of the clock path, each pair started near its own lock."""

import argparse
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hawserclock import codes  # noqa: E402
from hawserclock.lane_netlist import NetlistError, subckt_ports  # noqa: E402
from hawserclock.spice import BenchError, Corner, figure, level, run, wrap  # noqa: E402
from hawserclock.steering import (SteeringError, integrator_settle, lock_delays, phase_per_volt,  # noqa: E402
                                  resistor_volts, segment_length, settled_phase, start_offset, step_response,
                                  steering_figures, trace_mean, window_phase)
from hawserclock.wave import Traces, WaveError, crossings, read_wrdata  # noqa: E402

PERIOD = 2500.0
NOMINAL = PERIOD / codes.STEER_CODES
TARGET_MHZ = 400.0
PAIRS = [(0, 1), (6, 7), (16, 17), (22, 23), (32, 33), (38, 39), (56, 57), (62, 63)]
TOLERANCE = 2.0
WINDOW = 10e3
AGREE = 0.5
# code 0 starts within 0.1 mV across the zero resistor, and a code is read within 0.5 mV at the phase that
# the resistor voltage predicts, 0.2 to 0.75 ps from a read within 0.1 mV at every pair and corner
START_VOLTS = 1e-4
READ_VOLTS = 5e-4
LIMITS = {"window": WINDOW, "agree": AGREE, "volts": READ_VOLTS, "tolerance": TOLERANCE}
# the fit of phase against resistor voltage starts after the ring's first jump and needs a real swing
FIT_SKIP = 10e3
FIT_RANGE = 1e-3
EDGE = 50.0
END_MARGIN = 50.0
FILTER_NODES = ["vcp", "vcn", "xpll.xfilter.zerop", "xpll.xfilter.zeron"]
LEAVES = ["term50", "pad_esd", "bias", "cml2cmos", "clk_receiver", "pll_xorpd", "pll_chargepump",
          "pll_loopfilter", "pll_ring"]

# ph0 locks a quarter period before the received clock at code 0, and a code moves it one step earlier
QUADRATURE = 3 * PERIOD / 4
# code 0 locked 107 to 112 ps after the quadrature point at tt and ss_hot, but a ring state taken from
# the ring-alone run comes out 100 to 104 ps later than placed, because the detectors change the shape
# of the loaded ring's waveforms, so the two nearly cancel
QUADRATURE_SHIFT = 10.0

# segment lengths in ns
RELEASE_NS = 70.0
RELEASE_TRIES = 5
CODE0_NS = 80.0
STEP0_NS = 300.0
FIRST_NS = 80.0
STEP_MARGIN = 1.15
# at ff_cold a pair whose first code starts 0.2 mV off stays more than 2 ps from its read until 117 to
# 187 ns after the step
STEP_SHORTEST_NS = 250.0
STEP_LONGEST_NS = 760.0
# every step of the sweep adds a tail of the same sign, about 0.28 mV at the step and falling with some
# 500 ns, and steps 300 ns apart leave the sum of the earlier tails near 0.35 mV at each reading at tt
SWEEP_NS = 300.0
RETRY_FIRST_NS = 60.0
RETRY_STEP = 1.3
# pairs run side by side; one a corner lets two corners share two cores
WORKERS = int(os.environ.get("STEERING_WORKERS", "2"))

# without a clamp the filter took a kick of some 7 mV in the first 5 ns, most likely from the detector
# outputs, which start at the operating point of one instant of the cycle, and the loop was still
# ringing it out 90 ns later, so vcp and vcn are held at their start levels for the first 10 ns
CLAMP = 10e3
CLAMP_RAMP = 500.0
CLAMP_SIEMENS = 0.1

# the loop has hardly moved the phase in the first cycles, so their mean is where the start state put it
EARLY_SKIP = 2e3
EARLY_SPAN = 6e3

TUNE_VOLTS = 0.1
TUNE_TRIES = 5
TUNE_TOLERANCE = 0.002
BAND_NS = 16.0
RING_NS = 20.0
HELD_NS = 24.0

# forwarded clock as the lane's receive pads see it, 220 mvppd at 100 mv common mode with about 45 ps edges
CLOCK = ["bclkp srcp 0 v = 0.2 + 0.11 * tanh(20 * sin(2 * pi * time / 2.5n))",
         "bclkn srcn 0 v = 0.2 - 0.11 * tanh(20 * sin(2 * pi * time / 2.5n))",
         "rsrcp srcp crxp 50",
         "rsrcn srcn crxn 50",
         "xt_crxp crxp vdd_other 0 term50", "xe_crxp crxp vdd_other 0 pad_esd",
         "xt_crxn crxn vdd_other 0 term50", "xe_crxn crxn vdd_other 0 pad_esd"]


def ring_loads():
    """Sixteen cml2cmos inputs on every phase, grouped as in the lane, each output with its slicer-pin load."""
    pairs = [(0, 4), (4, 0), (2, 6), (6, 2), (1, 5), (5, 1), (3, 7), (7, 3)]
    lines = ["xwire ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring_wire"]
    for index, (plus, minus) in enumerate(pairs):
        lines.append(f"xload{index} ph{plus} ph{minus} load{index} vdd_other 0 cml2cmos m=8")
        lines.append(f"cload{index} load{index} 0 {53 * 8}f")
    return lines


def supplies():
    return [f"v{name} vdd_{name} 0 {{vdd}}" for name in ("pll", "other")]


def bias_lines():
    # no replica or preamp in this deck, so their legs end in sources at their usual level
    return ["xiref ibias 0 bench_iref",
            "xbias ibias ibias_replica ibias_preamp ibias_receiver ibias_pd0 ibias_pd1 ibias_pd2",
            "+ ibias_pd3 ibias_pump ibias_ring ibias_clock vdd_pll 0 bias",
            "vreplica ibias_replica 0 0.6", "vpreamp ibias_preamp 0 0.6", "vclock_replica ibias_clock 0 0.2"]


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
            "ring": "ibias_ring", "vdd": "vdd_pll", "vss": "0", "hold": "hold"}
    for index in range(4):
        nets[f"xorpd{index}"] = f"ibias_pd{index}"
    for port in ports:
        if port not in nets and not re.fullmatch(r"pd[0-3]_(w[0-7]|sign)|b[0-3]|ph[0-7]|vcp|vcn", port):
            raise BenchError(f"pll port {port} has no net in the steering bench")
    return wrap("xpll " + " ".join(nets.get(port, port) for port in ports) + " pll")


def stopped_at_end(notes, stop, within=1.0):
    """True when ngspice's notes say its time step collapsed within ``within`` ps of the stop time (ps)."""
    found = re.search(r"Timestep too small; time = ([0-9.eE+-]+)", Path(notes).read_text(errors="replace"))
    return bool(found) and abs(float(found.group(1)) * 1e12 - stop) <= within


def control(stop, vectors, output):
    return [".option klu",
            ".control",
            "set num_threads=1",
            f"tran 20p {stop:.3f}p",
            "set wr_vecnames",
            "set wr_singlescale",
            wrap(f"wrdata {output} " + " ".join(vectors)),
            ".endc",
            ".end"]


class Reading:
    """One code's segment of a run: its phase once settled, or why it was not read."""

    def __init__(self, times, delays, resistor, begin, end, slope):
        self.last, self.spread = window_phase(times, delays, end, WINDOW)
        self.across = trace_mean(*resistor, end - WINDOW, end)
        try:
            self.phase, self.settle, _ = settled_phase(times, delays, *resistor, begin, end, slope, LIMITS)
            self.integrator = integrator_settle(*resistor, begin, end, WINDOW, READ_VOLTS)
            self.failure = None
        except SteeringError as failure:
            self.phase = self.settle = self.integrator = None
            self.failure = str(failure)


class Bench:
    def __init__(self, folder, corner):
        self.folder = folder
        self.corner = corner
        self.vdd = corner.vdd
        self.lock = threading.Lock()
        self.cpu = 0.0
        self.runs = 0
        self.reruns = 0
        self.simulated = 0.0
        self.points = 0
        self.pll = ROOT / "circuits" / "pll.spice"
        self.pll_ports = subckt_ports(self.pll.read_text(), "pll")

    def includes(self):
        return self.corner.includes("benches/reference.spice", "benches/ring_wire.spice", "circuits/pll.spice")

    def run(self, name, deck, vectors, stop):
        deck = [f"hawserclock steering {name} at {self.corner.name}"] + self.includes() + deck
        try:
            _, spent = run(self.folder, name, "\n".join(deck + control(stop, vectors, f"{name}.txt")) + "\n")
            ran = stop
        except BenchError as failure:
            # ngspice can give up on its last step, a few zs short of the stop time; one rerun runs a
            # little longer, and only the failed run's name is kept for the log
            if not stopped_at_end(self.folder / f"{name}.err", stop):
                raise
            print(f"{name}: timestep too small at the stop time, run again {END_MARGIN:g} ps longer", flush=True)
            ran = stop + END_MARGIN
            _, spent = run(self.folder, name, "\n".join(deck + control(ran, vectors, f"{name}.txt")) + "\n")
            with self.lock:
                self.reruns += 1
        with self.lock:
            self.cpu += spent
            self.runs += 1
            self.simulated += ran / 1e3
        raw = read_wrdata(self.folder / f"{name}.txt")
        if len(raw) != len(vectors):
            raise BenchError(f"{name}: {len(raw)} vectors written, {len(vectors)} asked for")
        traces = Traces(raw.time * 1e12, dict(zip(vectors, raw.values())))
        if traces.time[-1] < stop * (1 - 1e-6):
            raise BenchError(f"{name}: transient ended at {traces.time[-1]:.6g} ps, not {stop:.6g} ps")
        with self.lock:
            self.points += traces.time.size
        return traces

    def free_ring(self, name, band, volts, common, stop_ns):
        """The ring and its loads alone, with vcp and vcn held by bench sources."""
        deck = supplies() + bias_lines() + band_lines(band)
        deck += [f"vcp vcp 0 {common + volts / 2:.6g}", f"vcn vcn 0 {common - volts / 2:.6g}",
                 "xring vcp vcn b0 b1 b2 b3 ibias_ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_pll 0 pll_ring"]
        deck += ring_loads() + [".ic v(ph0)={vdd} v(ph4)={vdd-0.55}"]
        vectors = [f"v(ph{k})" for k in range(8)]
        stop = stop_ns * 1e3
        traces = self.run(name, deck, vectors, stop)
        edges = crossings(traces.time, traces["v(ph0)"] - traces["v(ph4)"], 0.0, "rise")
        edges = edges[edges > stop / 4]
        if edges.size < 3:
            raise BenchError(f"{name}: the ring does not oscillate")
        megahertz = 1e6 * (edges.size - 1) / (edges[-1] - edges[0])
        return megahertz, traces, edges

    def band_search(self):
        measured = {}

        def frequency(band):
            if band not in measured:
                measured[band] = self.free_ring(f"band{band}", band, 0.0, self.vdd / 2, BAND_NS)[0]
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

    def held(self, band):
        """The whole pll at code 0 with hold high: pump common mode, pad phase, receiver delay and ring frequency."""
        deck = supplies() + bias_lines() + CLOCK + band_lines(band) + steer_lines(0, 0, 0.0)
        deck += ["vhold hold 0 {vdd}", pll_instance(self.pll_ports)] + ring_loads()
        deck += [".ic v(ph0)={vdd} v(ph4)={vdd-0.55}"]
        vectors = ["v(crxp)", "v(crxn)", "v(xpll.refp)", "v(xpll.refn)", "v(vcp)", "v(vcn)", "v(ph0)", "v(ph4)"]
        stop = HELD_NS * 1e3
        traces = self.run("held", deck, vectors, stop)
        late = traces.time > stop / 2
        common = float(np.mean(traces["v(vcp)"][late] + traces["v(vcn)"][late]) / 2)
        pads = crossings(traces.time[late], (traces["v(crxp)"] - traces["v(crxn)"])[late], 0.0, "rise")
        received = crossings(traces.time[late], (traces["v(xpll.refp)"] - traces["v(xpll.refn)"])[late],
                             0.0, "rise")
        ring = crossings(traces.time[late], (traces["v(ph0)"] - traces["v(ph4)"])[late], 0.0, "rise")
        if pads.size < 3 or received.size < 3:
            raise BenchError("held: the forwarded clock does not reach the receiver")
        if ring.size < 3:
            raise BenchError("held: the ring does not oscillate")
        megahertz = 1e6 * (ring.size - 1) / (ring[-1] - ring[0])
        return common, np.mod(pads[-1], PERIOD), np.mod(received[-1] - pads[-1], PERIOD), megahertz

    def tune(self, band, common, loaded):
        """vcp - vcn for 400 MHz by secant steps on the ring alone, at the held pump's common mode.

        The detectors load the ring, which the ring-only runs leave out, so the target is scaled by the
        ratio of the two frequencies at vcp = vcn.
        """
        alone = self.free_ring("tune0", band, 0.0, common, RING_NS)[0]
        target = TARGET_MHZ * alone / loaded
        figure("tune0_mhz", alone)
        points = [(0.0, alone)]
        volts = TUNE_VOLTS if alone < target else -TUNE_VOLTS
        for attempt in range(1, TUNE_TRIES + 1):
            megahertz, traces, edges = self.free_ring(f"tune{attempt}", band, volts, common, RING_NS)
            figure(f"tune{attempt}_mv", volts * 1e3)
            figure(f"tune{attempt}_mhz", megahertz)
            if abs(megahertz / target - 1) <= TUNE_TOLERANCE:
                return volts, traces, edges
            points.append((volts, megahertz))
            (v0, f0), (v1, f1) = points[-2], points[-1]
            if f1 == f0:
                raise BenchError("vcp - vcn does not move the ring frequency")
            volts = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
        raise BenchError(f"no vcp - vcn within {TUNE_TOLERANCE:.1%} of 400 MHz after {TUNE_TRIES} runs")

    def closed(self, name, steer, start, stop):
        """The whole pll released from a start state, with the steer lines given."""
        deck = supplies() + bias_lines() + CLOCK + band_lines(self.band) + steer
        deck += ["vhold hold 0 0", pll_instance(self.pll_ports)] + ring_loads()
        deck += [wrap(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in start.items()))]
        deck += clamp_lines(start)
        vectors = ["v(crxp)", "v(crxn)", "v(load0)"] + [f"v(ph{k})" for k in range(8)]
        vectors += [f"v({node})" for node in FILTER_NODES]
        traces = self.run(name, deck, vectors, stop)
        reference = traces["v(crxp)"] - traces["v(crxn)"]
        clocks = {"slicer": lock_delays(traces.time, reference, traces["v(load0)"], PERIOD, self.vdd / 2),
                  "ring": lock_delays(traces.time, reference, traces["v(ph0)"] - traces["v(ph4)"], PERIOD, 0.0)}
        return traces, clocks, (traces.time, resistor_volts(traces, FILTER_NODES))

    def release(self, start, name, code=0):
        """One code released from a start state, and the start that its last window gives the integrator."""
        stop = RELEASE_NS * 1e3
        traces, clocks, resistor = self.closed(name, steer_lines(code, code, 0.0), start, stop)
        across = trace_mean(*resistor, stop - WINDOW, stop)
        phase, _ = window_phase(*clocks["ring"], stop, WINDOW)
        offset = start_offset(*clocks["ring"], 0.0, phase, EARLY_SKIP, EARLY_SPAN)
        edges = crossings(traces.time, traces["v(ph0)"] - traces["v(ph4)"], 0.0, "rise")
        return across, traces, edges, phase, settled_levels(traces, stop - WINDOW, stop), offset

    def released_pair(self, job, start, pads, slope):
        """A pair whose first code is released once on its own, and which starts from that run's end.

        A start a few ps from lock leaves the integrator about 0.1 mV off once the loop has pulled the phase
        in, and that tail outlasts the first code's segment, so the pair starts from the released run's
        phase with its integrator at the mean of vcp - vcn.
        """
        across, traces, edges, phase, levels, offset = self.release(start, f"{job.name}_release", job.first)
        readings = self.pair(job.first, job.second, self.start_state((traces, edges, pads), levels, phase),
                             job.hold, job.step_hold, job.name, slope)
        readings.update(release_offset=offset, release_resistor=across, release_phase=phase)
        return readings

    def pair(self, first, second, start, hold, step_hold, name=None, slope=None):
        """One pair run from a start state: the first code for ``hold`` ns, then the second code.

        Without a slope, the phase against resistor voltage is fitted on the second code.
        """
        name = name or f"pair{first}_{second}"
        switch = hold * 1e3
        stop = switch + step_hold * 1e3
        traces, clocks, resistor = self.closed(name, steer_lines(first, second, switch), start, stop)
        if slope is None:
            slope = phase_per_volt(*clocks["slicer"], *resistor, switch + FIT_SKIP, stop, WINDOW, FIT_RANGE)
        readings = {"traces": traces, "switch": switch, "hold": hold, "step_hold": step_hold, "slope": slope}
        for label, trace in clocks.items():
            readings[label] = [Reading(*trace, resistor, begin, end, slope) for begin, end in ((0.0, switch), (switch, stop))]
            readings[label + "_trace"] = trace
        return readings

    @staticmethod
    def start_state(orbit, levels, delay):
        """Ring phases that put the first rising ph0 crossing at ``delay`` after the pads, with the filter levels."""
        traces, edges, pads = orbit
        wanted = np.mod(pads + delay, PERIOD) + PERIOD
        at = edges[-2] - wanted
        if at < traces.time[0]:
            raise BenchError("the ring trace is too short for the start state")
        state = {f"ph{k}": float(np.interp(at, traces.time, traces[f"v(ph{k})"])) for k in range(8)}
        state.update(levels)
        return state


def clamp_lines(start):
    """Bench conductances that hold vcp and vcn at their start levels until the loop is let go."""
    lines = [f"vclamp clamp 0 pwl(0 1 {CLAMP:.6g}p 1 {CLAMP + CLAMP_RAMP:.6g}p 0)"]
    for node in ("vcp", "vcn"):
        lines.append(f"bclamp{node} {node} 0 i = {CLAMP_SIEMENS:g} * v(clamp) * (v({node}) - {start[node]:.6g})")
    return lines


def filter_levels(volts, common):
    """Filter nodes with vcp - vcn = ``volts`` and no current in the zero resistors."""
    return dict(zip(FILTER_NODES, (common + volts / 2, common - volts / 2) * 2))


def settled_levels(traces, begin, end):
    """Filter levels whose integrator holds the mean of vcp - vcn over a window, so that no current flows in the zero resistor.

    The mean of vcp - vcn is the capacitor's mean plus the mean across the zero resistor.
    """
    volts = trace_mean(traces.time, traces["v(vcp)"] - traces["v(vcn)"], begin, end)
    common = trace_mean(traces.time, (traces["v(vcp)"] + traces["v(vcn)"]) / 2, begin, end)
    return filter_levels(volts, common)


class Job:
    """One pair run to make: its codes, its segment lengths in ns and its attempt."""

    def __init__(self, first, second, hold, step_hold, attempt=0):
        self.first, self.second = first, second
        self.hold, self.step_hold = hold, step_hold
        self.attempt = attempt
        self.name = f"pair{first}_{second}" + (f"_retry{attempt}" if attempt else "")


def failures(job, readings):
    """Why each code of a pair run gave no phase, naming the code and its segments."""
    return [f"code {code} of pair {job.first}-{job.second} ({job.hold:g} + {job.step_hold:g} ns): {reading.failure}"
            for code, reading in zip((job.first, job.second), readings["slicer"]) if reading.failure]


def report(job, readings, predicted):
    ring, slicer = readings["ring"], readings["slicer"]
    for code, reading in zip((job.first, job.second), slicer):
        figure(f"spread_{code}_ps", reading.spread)
        figure(f"resistor_{code}_mv", reading.across * 1e3)
        if not reading.failure:
            figure(f"lock_phase_{code}_ps", np.mod(reading.phase, PERIOD))
            figure(f"settle_{code}_ns", reading.settle / 1e3)
    figure(f"start_error_{job.first}_ps", readings["start_offset"])
    figure(f"prediction_error_{job.first}_ps", np.mod(ring[0].last - predicted + PERIOD / 2, PERIOD) - PERIOD / 2)
    figure(f"segments_{job.first}_{job.second}_ns", job.hold + job.step_hold)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", action="store_true", help="lock phase of all 64 codes from one closed-loop run")
    parser.add_argument("--sweep-ns", type=float, default=SWEEP_NS, help="segment of each code in the sweep")
    parser.add_argument("--first-code", type=int, default=int(os.environ.get("STEERING_FIRST_CODE", "0")),
                        help="code the sweep starts from, released once there")
    parser.add_argument("--trace", type=Path, help="read the codes of a sweep trace written before, and run nothing")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply of the traced run, for the slicer clock level")
    arguments = parser.parse_args()
    if arguments.trace:
        return trace_sweep(arguments.trace, arguments.sweep_ns, arguments.first_code, arguments.vdd)
    folder = Path(os.environ["SIGNOFF_DIR"])
    load = os.getloadavg()[0]
    bench = Bench(folder, Corner(LEAVES))
    try:
        return sweep(bench, arguments.sweep_ns, arguments.first_code) if arguments.sweep else measure(bench)
    finally:
        # the cost is printed on a failed run too
        figure("runs", bench.runs)
        figure("reruns", bench.reruns)
        figure("simulated_ns", bench.simulated)
        figure("time_points", bench.points)
        figure("cpu_s", bench.cpu)
        if bench.simulated > 0:
            figure("cpu_per_ns", bench.cpu / bench.simulated)
        figure("workers", WORKERS)
        figure("load_start", load)
        figure("load_end", os.getloadavg()[0])


def locked_start(bench):
    """Band, held pump, ring tuned alone, then code 0 released until its integrator starts at its lock.

    Each released run gives the next one its ring phases at its last lock phase and its integrator at the
    mean of vcp - vcn over its last window, until the mean across the zero resistor is under 0.1 mV.
    """
    band, _ = bench.band_search()
    bench.band = band
    figure("band", band)
    common, pads, receiver, loaded = bench.held(band)
    figure("common_mv", common * 1e3)
    figure("receiver_delay_ps", receiver)
    figure("held_mhz", loaded)
    volts, traces, edges = bench.tune(band, common, loaded)
    figure("vdiff_400_mv", volts * 1e3)

    predicted = receiver + QUADRATURE + QUADRATURE_SHIFT
    start = bench.start_state((traces, edges, pads), filter_levels(volts, common), predicted)
    for attempt in range(1, RELEASE_TRIES + 1):
        across, traces, edges, phase, levels, _ = bench.release(start, f"release{attempt}")
        figure(f"release{attempt}_resistor_mv", across * 1e3)
        figure(f"release{attempt}_vdiff_mv", (levels["vcp"] - levels["vcn"]) * 1e3)
        start = bench.start_state((traces, edges, pads), levels, phase)
        if abs(across) < START_VOLTS:
            figure("release_runs", attempt)
            return pads, phase, start, (traces, edges, levels)
    raise BenchError(f"the integrator of code 0 is still {across * 1e3:.3g} mV off across the zero resistor "
                     f"after {RELEASE_TRIES} released runs, more than {START_VOLTS * 1e3:g} mV")


def measure(bench):
    pads, predicted, start, _ = locked_start(bench)

    def attach_offset(readings):
        times, delays = readings["ring_trace"]
        readings["start_offset"] = start_offset(times, delays, 0.0, readings["ring"][0].last, EARLY_SKIP,
                                                EARLY_SPAN)
        return readings

    # pair 0-1 from the released code 0, with a long second code to measure the settle time
    first_pair = Job(0, 1, CODE0_NS, STEP0_NS)
    readings = attach_offset(bench.pair(0, 1, start, first_pair.hold, first_pair.step_hold))
    retries = 0
    missed = failures(first_pair, readings)
    if missed or readings["ring"][0].failure:
        print("retry of pair 0-1: " + "; ".join(missed or [readings["ring"][0].failure]), flush=True)
        first_failed = readings["slicer"][0].failure or readings["ring"][0].failure
        first_pair = Job(0, 1, first_pair.hold + (RETRY_FIRST_NS if first_failed else 0.0),
                         first_pair.step_hold * (RETRY_STEP if readings["slicer"][1].failure else 1.0), attempt=1)
        readings = attach_offset(bench.pair(0, 1, start, first_pair.hold, first_pair.step_hold, first_pair.name))
        retries += 1
    slope = readings["slope"]
    figure("phase_per_mv_ps", slope / 1e3)
    report(first_pair, readings, predicted)
    unsettled = failures(first_pair, readings)
    ring, slicer = readings["ring"], readings["slicer"]
    if ring[0].failure:
        raise BenchError(f"code 0 did not lock from its released start: {ring[0].failure}")
    results = {(0, 1): readings}

    # every other pair starts from code 0's locked ring, moved by the codes between, with its integrator
    base = ring[0].phase
    traces, switch = readings["traces"], readings["switch"]
    levels = settled_levels(traces, switch - WINDOW, switch)
    edges = crossings(traces.time, traces["v(ph0)"] - traces["v(ph4)"], 0.0, "rise")
    orbit = (traces, edges[edges < switch], pads)
    figure("lock_vdiff_mv", (levels["vcp"] - levels["vcn"]) * 1e3)
    figure("lock_common_mv", (levels["vcp"] + levels["vcn"]) / 2 * 1e3)

    # the second code of pair 0-1 sets the step segment of the others
    if slicer[1].failure:
        settle = STEP0_NS * 1e3
    else:
        settle = max(slicer[1].settle, slicer[1].integrator)
        figure("integrator_settle_1_ns", slicer[1].integrator / 1e3)
    step_ns = segment_length(settle, 2 * WINDOW, STEP_MARGIN, STEP_SHORTEST_NS * 1e3, STEP_LONGEST_NS * 1e3) / 1e3
    figure("step_segment_ns", step_ns)

    # later waves start where the settled first codes of the earlier ones would have wanted
    corrections = []
    queue = [Job(first, second, FIRST_NS, step_ns) for first, second in PAIRS[1:]]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        while queue:
            wave, queue = queue[:WORKERS], queue[WORKERS:]
            correction = float(np.mean(corrections)) if corrections else 0.0
            launched = []
            for job in wave:
                predicted = base - NOMINAL * job.first + correction
                start = bench.start_state(orbit, levels, predicted)
                launched.append((job, predicted, correction,
                                 pool.submit(bench.released_pair, job, start, pads, slope)))
            for job, predicted, used, future in launched:
                readings = attach_offset(future.result())
                if job.attempt == 0:
                    corrections.append(used - readings["release_offset"])
                    figure(f"release_error_{job.first}_ps", readings["release_offset"])
                    figure(f"release_resistor_{job.first}_mv", readings["release_resistor"] * 1e3)
                missed = failures(job, readings)
                if missed and job.attempt == 0:
                    # one more run of the pair, with the unsettled segment longer
                    first_failed, second_failed = (reading.failure for reading in readings["slicer"])
                    retry = Job(job.first, job.second, job.hold + (RETRY_FIRST_NS if first_failed else 0.0),
                                job.step_hold * (RETRY_STEP if second_failed else 1.0), attempt=1)
                    queue.insert(0, retry)
                    retries += 1
                    print(f"retry of pair {job.first}-{job.second}: " + "; ".join(missed), flush=True)
                    continue
                figure(f"correction_{job.first}_ps", used)
                report(job, readings, predicted)
                unsettled += missed
                results[(job.first, job.second)] = readings

    # pairs in code order
    pairs, overshoots, settles = [], [], []
    for first, second in PAIRS:
        readings = results.get((first, second))
        if readings is None:
            continue
        slicer = readings["slicer"]
        if slicer[0].failure or slicer[1].failure:
            continue
        figure(f"step_{first}_{second}_ps", slicer[0].phase - slicer[1].phase)
        pairs.append((first, second, slicer[0].phase, slicer[1].phase))
        overshoot = step_response(*readings["slicer_trace"], readings["switch"], slicer[0].phase, slicer[1].phase)
        figure(f"overshoot_{second}_pct", 100 * overshoot)
        overshoots.append(overshoot)
        settles.append(slicer[1].settle)
    figure("retries", retries)
    if unsettled:
        raise BenchError("lock phase not settled (two 10 ns means within 0.5 ps, under 0.5 mV across the zero "
                         "resistor): " + "; ".join(unsettled))

    figure("overshoot_pct", 100 * max(overshoots))
    figure("settle_ns", max(settles) / 1e3)
    result = steering_figures(pairs, PERIOD, NOMINAL)
    figure("span_ps", result["span"])
    figure("largest_step_ps", result["largest_step"])
    figure("least_step_ps", result["least_step"])
    return 0


def sweep_lines(segment, first=0):
    """Steer lines that step through codes ``first`` to 63, each held for ``segment`` ps."""
    levels = {}
    for code in range(first, codes.STEER_CODES):
        for name, bit in codes.steer_lines(code).items():
            levels.setdefault(name, []).append(bit)
    lines = []
    for name, bits in levels.items():
        points = [(0.0, bits[0])]
        for code in range(1, len(bits)):
            if bits[code] != bits[code - 1]:
                at = code * segment
                points += [(at, bits[code - 1]), (at + EDGE, bits[code])]
        lines.append(wrap(f"v{name} {name} 0 pwl(" + " ".join(f"{time:.1f}p {level(bit)}" for time, bit in points)
                          + ")"))
    return lines


def sweep(bench, segment_ns, first=0):
    """Lock phase of every code from ``first`` on from one run that steps through them, each read by the settle rule.

    A sweep from a later code starts from that code released once, placed by the nominal step from code 0.
    """
    if not 0 <= first < codes.STEER_CODES - 1:
        raise BenchError(f"the sweep cannot start at code {first}")
    pads, phase, start, (traces, edges, levels) = locked_start(bench)
    if first:
        start = bench.start_state((traces, edges, pads), levels, phase - NOMINAL * first)
        across, traces, edges, phase, levels, _ = bench.release(start, "release_first", first)
        figure("release_first_resistor_mv", across * 1e3)
        start = bench.start_state((traces, edges, pads), levels, phase)
    segment = segment_ns * 1e3
    stop = (codes.STEER_CODES - first) * segment
    _, clocks, resistor = bench.closed("sweep", sweep_lines(segment, first), start, stop)
    return read_sweep(clocks["slicer"], resistor, segment, first, codes.STEER_CODES)


def trace_sweep(path, segment_ns, first, vdd):
    """The codes of a sweep trace that ngspice wrote, as far as it goes, each read by the settle rule.

    A sweep whose transient aborted leaves its trace up to the abort, and every code held to its end
    within it is read as the bench would have read it.
    """
    raw = read_wrdata(path)
    vectors = ["v(crxp)", "v(crxn)", "v(load0)"] + [f"v(ph{k})" for k in range(8)]
    vectors += [f"v({node})" for node in FILTER_NODES]
    if len(raw) != len(vectors):
        raise BenchError(f"{path}: {len(raw)} vectors, not the {len(vectors)} of a sweep")
    traces = Traces(raw.time * 1e12, dict(zip(vectors, raw.values())))
    segment = segment_ns * 1e3
    last = first + int(np.floor(traces.time[-1] / segment + 1e-9))
    figure("trace_end_ns", traces.time[-1] / 1e3)
    if last - first < 3:
        raise BenchError(f"{path} holds fewer than three whole codes")
    slicer = lock_delays(traces.time, traces["v(crxp)"] - traces["v(crxn)"], traces["v(load0)"], PERIOD, vdd / 2)
    return read_sweep(slicer, (traces.time, resistor_volts(traces, FILTER_NODES)), segment, first,
                      min(last, codes.STEER_CODES))


def read_sweep(slicer, resistor, segment, first, last):
    """Phase of codes ``first`` to ``last`` - 1, each held ``segment`` ps in turn, and the steps between them."""
    slope = phase_per_volt(*slicer, *resistor, segment + FIT_SKIP, 2 * segment, WINDOW, FIT_RANGE)
    figure("phase_per_mv_ps", slope / 1e3)
    phases, unsettled = {}, []
    for index, code in enumerate(range(first, last)):
        reading = Reading(*slicer, resistor, index * segment, (index + 1) * segment, slope)
        figure(f"resistor_{code}_mv", reading.across * 1e3)
        if reading.failure:
            unsettled.append(f"code {code}: {reading.failure}")
            continue
        phases[code] = reading.phase
        figure(f"lock_phase_{code}_ps", reading.phase)
        figure(f"settle_{code}_ns", reading.settle / 1e3)
    steps = {code: phases[code] - phases[code + 1] for code in range(codes.STEER_CODES - 1)
             if code in phases and code + 1 in phases}
    for code, step in steps.items():
        figure(f"step_{code}_{code + 1}_ps", step)
    if steps:
        errors = np.array(list(steps.values())) - NOMINAL
        figure("largest_step_error_ps", float(errors[np.argmax(np.abs(errors))]))
    figure("unsettled_codes", len(unsettled))
    if unsettled:
        raise BenchError("codes not settled in the sweep: " + "; ".join(unsettled))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, NetlistError, SteeringError, WaveError, KeyError, ValueError) as failure:
        print(f"steering: {failure}", file=sys.stderr)
        sys.exit(1)
