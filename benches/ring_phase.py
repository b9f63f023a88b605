"""Phase spacing of the ring locked to the forwarded clock at steer code 0, with the lane's loads."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ring_measure  # noqa: E402
from hawserclock import codes  # noqa: E402
from hawserclock.lane_netlist import NetlistError, subckt_ports  # noqa: E402
from hawserclock.spice import BenchError, Corner, figure, level, run, wrap  # noqa: E402
from hawserclock.wave import WaveError, crossings, read_wrdata  # noqa: E402

PERIOD = 2500e-12
TARGET_MHZ = 400.0
NEAR_PCT = 5.0
CODE = 0
LEAVES = ["term50", "pad_esd", "bias", "cml2cmos", "clk_receiver", "pll_xorpd", "pll_chargepump",
          "pll_loopfilter", "pll_ring"]
INCLUDES = ["benches/reference.spice", "benches/ring_wire.spice", "circuits/pll.spice"]

# bands nearest 400 MHz on the extracted ring
BANDS = {"tt": 8, "ss_hot": 4, "ss_cold": 5, "ff_cold": 13}

# run lengths in seconds
HELD = 26e-9
SETTLE = 70e-9
LOCKED = 90e-9
WINDOW = 20e-9
STEP = "10p"

# the band keepers settle about 15 ns after power-up, so frequencies are read after them
KEEPERS = 15e-9

# Kvco of the extracted ring at tt, which only sets the settling run's start
KVCO_GUESS = 130.0
TUNE_LIMIT = 0.3
SETTLE_SPREAD_PS = 20.0
SPREAD_PS = 2.0

# restarts of a closed-loop run from its own mean filter voltage and lock phase, where the integrator's tail
# or a poor Kvco guess leaves the first run moving
RUNS_EACH = 3

# ph0 locks a quarter period before the received clock at code 0
QUADRATURE = 3 * PERIOD / 4

# the filter takes a kick from the detectors' start state, so vcp and vcn are held for the first 10 ns
CLAMP = 10e-9
CLAMP_RAMP = 0.5e-9
CLAMP_SIEMENS = 0.1

FILTER_NODES = ["vcp", "vcn", "xpll.xfilter.zerop", "xpll.xfilter.zeron"]
PHASES = [f"v(ph{k})" for k in range(8)]
VECTORS = ["v(crxp)", "v(crxn)", "v(xpll.refp)", "v(xpll.refn)", "v(vcp)", "v(vcn)", "v(c0)", "v(c4)",
           "v(cd)"] + PHASES

# forwarded clock as the lane's receive pads see it, 220 mvppd at 100 mv common mode with about 45 ps edges
CLOCK = ["bclkp srcp 0 v = 0.2 + 0.11 * tanh(20 * sin(2 * pi * time / 2.5n))",
         "bclkn srcn 0 v = 0.2 - 0.11 * tanh(20 * sin(2 * pi * time / 2.5n))",
         "rsrcp srcp crxp 50",
         "rsrcn srcn crxn 50",
         "xt_crxp crxp vdd_other 0 term50", "xe_crxp crxp vdd_other 0 pad_esd",
         "xt_crxn crxn vdd_other 0 term50", "xe_crxn crxn vdd_other 0 pad_esd"]

# the lane's converters, grouped as in the ring benches, with c0, c4 and cd alone so they can be measured
LOADS = ["xwire ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring_wire",
         "xc0 ph0 ph4 c0 vdd_other 0 cml2cmos", "cl0 c0 0 53f",
         "xc4 ph4 ph0 c4 vdd_other 0 cml2cmos", "cl4 c4 0 53f",
         "xcd ph1 ph5 cd vdd_other 0 cml2cmos", "cld cd 0 53f",
         "xo0 ph0 ph4 o0 vdd_other 0 cml2cmos m=7", "cm0 o0 0 371f",
         "xo4 ph4 ph0 o4 vdd_other 0 cml2cmos m=7", "cm4 o4 0 371f",
         "xo1 ph1 ph5 o1 vdd_other 0 cml2cmos m=7", "cm1 o1 0 371f"]
for plus, minus in ((2, 6), (6, 2), (5, 1), (3, 7), (7, 3)):
    LOADS += [f"xo{plus} ph{plus} ph{minus} o{plus} vdd_other 0 cml2cmos m=8", f"cm{plus} o{plus} 0 424f"]


def supply_lines():
    return [f"v{name} vdd_{name} 0 {{vdd}}" for name in ("pll", "other")]


def bias_lines():
    # no replicas or preamp in this deck, so their legs end in sources at their usual gate level
    return ["xiref ibias 0 bench_iref",
            "xbias ibias ibias_replica ibias_preamp ibias_receiver ibias_pd0 ibias_pd1 ibias_pd2",
            "+ ibias_pd3 ibias_pump ibias_ring ibias_clock vdd_pll 0 bias",
            "vreplica ibias_replica 0 0.6", "vpreamp ibias_preamp 0 0.6", "vclock_replica ibias_clock 0 0.2"]


def code_lines(band, hold):
    lines = [f"vb{bit} b{bit} 0 {level(band >> bit & 1)}" for bit in range(4)]
    lines += [f"v{name} {name} 0 {level(value)}" for name, value in codes.steer_lines(CODE).items()]
    lines.append(f"vhold hold 0 {level(hold)}")
    return lines


def pll_line(ports):
    nets = {"inp": "crxp", "inn": "crxn", "clock_receiver": "ibias_receiver", "charge_pump": "ibias_pump",
            "ring": "ibias_ring", "vdd": "vdd_pll", "vss": "0", "hold": "hold"}
    for index in range(4):
        nets[f"xorpd{index}"] = f"ibias_pd{index}"
    names = set(codes.steer_lines(CODE)) | {f"b{bit}" for bit in range(4)} | {"vcp", "vcn"}
    names |= {f"ph{k}" for k in range(8)}
    for port in ports:
        if port not in nets and port not in names:
            raise BenchError(f"pll port {port} has no net in the ring phase bench")
    return wrap("xpll " + " ".join(nets.get(port, port) for port in ports) + " pll")


def clamp_lines(levels, release):
    """Bench conductances that hold vcp and vcn at their start levels until ``release``."""
    lines = [f"vclamp clamp 0 pwl(0 1 {release:.6g} 1 {release + CLAMP_RAMP:.6g} 0)"]
    for node in ("vcp", "vcn"):
        lines.append(f"bclamp{node} {node} 0 i = {CLAMP_SIEMENS:g} * v(clamp) * (v({node}) - {levels[node]:.6g})")
    return lines


def filter_levels(volts, common):
    """Filter nodes with vcp - vcn = ``volts`` and no current in the zero resistors."""
    return dict(zip(FILTER_NODES, (common + volts / 2, common - volts / 2) * 2))


def ic_line(state):
    return wrap(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in state.items()))


def rising(traces, plus, minus, after=0.0):
    edges = crossings(traces["time"], traces[plus] - traces[minus], 0.0, "rise")
    return edges[edges >= after]


def frequency(edges, name):
    if edges.size < 3:
        raise BenchError(f"{name}: the ring does not oscillate")
    return 1e-6 * (edges.size - 1) / (edges[-1] - edges[0])


def lock_delays(pads, ring):
    """Delay of each rising ph0 crossing after the rising pad crossing before it."""
    delays = []
    times = []
    for edge in ring:
        before = pads[pads < edge]
        if before.size:
            delays.append(edge - before[-1])
            times.append(edge)
    return np.array(times), np.array(delays)


def spread(delays):
    """Peak-to-peak of delays taken modulo a period, measured around their first value."""
    if delays.size < 2:
        raise BenchError("too few ring edges in the judged window")
    moved = np.mod(delays - delays[0] + PERIOD / 2, PERIOD) - PERIOD / 2
    return float(moved.max() - moved.min())


class Bench:
    def __init__(self, corner, folder, includes):
        self.corner = corner
        self.folder = Path(folder)
        self.includes = includes
        self.runs = 0
        self.simulated = 0.0
        self.cpu = 0.0
        self.ports = subckt_ports((ROOT / "circuits" / "pll.spice").read_text(), "pll")

    def run(self, name, deck, stop):
        lines = [f"hawserclock ring phase {name} at {self.corner.name}"] + self.corner.includes(*self.includes)
        lines += supply_lines() + bias_lines() + CLOCK + [pll_line(self.ports)] + LOADS + deck
        lines += [".option klu", ".control", "set num_threads=1", f"tran {STEP} {stop:.6g}",
                  "set wr_vecnames", "set wr_singlescale", wrap(f"wrdata {name}.txt " + " ".join(VECTORS)),
                  ".endc", ".end"]
        _, spent = run(self.folder, name, "\n".join(lines) + "\n")
        self.runs += 1
        self.simulated += stop * 1e9
        self.cpu += spent
        raw = read_wrdata(self.folder / f"{name}.txt")
        if len(raw) != len(VECTORS):
            raise BenchError(f"{name}: {len(raw)} vectors written, {len(VECTORS)} asked for")
        traces = dict(zip(VECTORS, raw.values()))
        traces["time"] = raw.time
        if traces["time"][-1] < stop * (1 - 1e-6):
            raise BenchError(f"{name}: transient ended at {traces['time'][-1]:.6g} s, not {stop:.6g} s")
        return traces

    def held(self, band):
        """The pll with hold high: pump common mode, receiver delay, pad phase and band frequency at vcp = vcn."""
        deck = code_lines(band, 1) + [".ic v(ph0)={vdd} v(ph4)={vdd-0.55}"]
        traces = self.run("held", deck, HELD)
        late = traces["time"] >= KEEPERS
        common = float(np.mean(traces["v(vcp)"][late] + traces["v(vcn)"][late]) / 2)
        pads = rising(traces, "v(crxp)", "v(crxn)", KEEPERS)
        received = rising(traces, "v(xpll.refp)", "v(xpll.refn)", KEEPERS)
        if pads.size < 3 or received.size < 3:
            raise BenchError("held: the forwarded clock does not reach the receiver")
        later = received[received > pads[-2]]
        megahertz = frequency(rising(traces, "v(ph0)", "v(ph4)", KEEPERS), "held")
        return traces, common, later[0] - pads[-2], megahertz

    def locked(self, name, band, levels, state, stop):
        deck = code_lines(band, 0) + clamp_lines(levels, CLAMP) + [ic_line({**levels, **state})]
        return self.run(name, deck, stop)


def start_state(traces, delay):
    """Ring phases from the held run whose next rising ph0 crossing lies ``delay`` after a pad crossing."""
    pads = rising(traces, "v(crxp)", "v(crxn)")
    edges = rising(traces, "v(ph0)", "v(ph4)")
    wanted = np.mod(pads[-1] + delay, PERIOD) + PERIOD
    at = edges[-2] - wanted
    if at < KEEPERS:
        raise BenchError("the held run is too short for the start state")
    return {f"ph{k}": float(np.interp(at, traces["time"], traces[f"v(ph{k})"])) for k in range(8)}


def start_volts(held_mhz):
    """vcp - vcn for 400 MHz from the held frequency, for the settling run only."""
    volts = (TARGET_MHZ - held_mhz) / KVCO_GUESS
    if abs(volts) > TUNE_LIMIT:
        raise BenchError(f"400 MHz needs vcp - vcn of about {volts * 1e3:.0f} mV, outside the tuning used")
    return volts


def lock_state(traces, window):
    """Lock delays of the last ``window`` of a closed-loop run, and the mean vcp - vcn over it."""
    time = traces["time"]
    edge_times, delays = lock_delays(rising(traces, "v(crxp)", "v(crxn)"), rising(traces, "v(ph0)", "v(ph4)"))
    judged = delays[edge_times >= time[-1] - window]
    inside = time >= time[-1] - window
    volts = float(np.mean(traces["v(vcp)"][inside] - traces["v(vcn)"][inside]))
    return judged, volts


def circular_mean(delays):
    angle = np.angle(np.mean(np.exp(2j * np.pi * delays / PERIOD)))
    return float(np.mod(angle * PERIOD / (2 * np.pi), PERIOD))


def until_locked(attempt, volts, delay, limit, runs=RUNS_EACH):
    """Closed-loop runs until ph0 moves at most ``limit`` against the pads over the judged window.

    ``attempt(index, volts, delay)`` makes run ``index`` from a filter at ``volts`` and a ring whose next
    ph0 rise lies ``delay`` after a pad rise, and returns its traces, judged delays and mean vcp - vcn.
    Each further run starts where the last one ended. Returns the last run's traces, delays, voltage and
    the count of runs, or fails with the movement of the last run after ``runs`` runs.
    """
    if runs < 1:
        raise BenchError("at least one closed-loop run is needed")
    for index in range(runs):
        traces, delays, volts = attempt(index, volts, delay)
        moved = spread(delays)
        if moved <= limit:
            return traces, delays, volts, index + 1
        delay = circular_mean(delays)
    raise BenchError(f"ph0 moved {1e12 * moved:.2f} ps against the pads over the last {WINDOW * 1e9:g} ns "
                     f"of run {runs} of {runs}")


def measure(bench, band, chosen=False):
    """Lock the ring at ``band`` and print its spacing over the last window; returns the offset of the band."""
    # band frequency and start levels
    traces, common, receiver, held_mhz = bench.held(band)
    offset = 100 * (held_mhz / TARGET_MHZ - 1)
    figure("band", band)
    figure("held_mhz", held_mhz)
    figure("band_offset_pct", offset)
    figure("common_mv", common * 1e3)
    figure("receiver_delay_ps", receiver * 1e12)
    # a band given on the command line is a comparison run, so only the chosen bands must sit near 400 MHz
    if not chosen and abs(offset) > NEAR_PCT:
        raise BenchError(f"band {band} runs {offset:+.1f} % from {TARGET_MHZ:.0f} MHz at {bench.corner.name}")
    start = start_volts(held_mhz)
    figure("start_mv", start * 1e3)

    # settling runs from the predicted lock phase
    # The integrator's tail lasts some 490 ns, so the judged run starts the filter at the mean vcp - vcn of
    # the settling run, which the frequency lock sets long before the tail has gone.
    def settling(index, volts, delay):
        name = "settle" if index == 0 else f"settle{index + 1}"
        run = bench.locked(name, band, filter_levels(volts, common), start_state(traces, delay), SETTLE)
        return (run, *lock_state(run, WINDOW))

    try:
        _, delays, volts, settled = until_locked(settling, start, receiver + QUADRATURE, SETTLE_SPREAD_PS * 1e-12)
    except BenchError as failure:
        raise BenchError(f"settling run not locked: {failure}") from None
    figure("settle_runs", settled)
    figure("settle_spread_ps", 1e12 * spread(delays))
    figure("settle_vdiff_mv", volts * 1e3)

    # judged runs from the settled lock
    def judged(index, volts, delay):
        name = "locked" if index == 0 else f"locked{index + 1}"
        run = bench.locked(name, band, filter_levels(volts, common), start_state(traces, delay), LOCKED)
        return (run, *lock_state(run, WINDOW))

    try:
        locked, delays, volts, runs = until_locked(judged, volts, circular_mean(delays), SPREAD_PS * 1e-12)
    except BenchError as failure:
        raise BenchError(f"ring not locked: {failure}") from None
    figure("locked_runs", runs)
    figure("lock_phase_ps", 1e12 * circular_mean(delays))
    figure("lock_spread_ps", 1e12 * spread(delays))
    figure("lock_vdiff_mv", volts * 1e3)

    # spacing over the window
    time = locked["time"]
    window = time >= time[-1] - WINDOW
    table = {"time": time[window]}
    for name in PHASES + ["v(c0)", "v(c4)", "v(cd)"]:
        table[name] = locked[name][window]
    phases = [table[name] for name in PHASES]
    try:
        errors, cycle = ring_measure.spacing_errors(table["time"], phases)
        figures = ring_measure.phase_figures(table, bench.corner.vdd)
    except ring_measure.MeasureError as error:
        raise BenchError(str(error)) from None
    for j, error in enumerate(errors):
        figure(f"spacing_ps_{j}{(j + 1) % 8}", 1e12 * (cycle / 8 + error))
    # the spacing row bounds the size of the error, so its sign is printed apart
    figures["phase_skew_ps"] = figures["phase_error_ps"]
    figures["phase_error_ps"] = abs(figures["phase_error_ps"])
    for name, value in figures.items():
        figure(name, value)
    return offset


def cost(bench, loads):
    figure("runs", bench.runs)
    figure("simulated_ns", bench.simulated)
    figure("cpu_s", bench.cpu)
    if bench.simulated:
        figure("cpu_s_per_ns", bench.cpu / bench.simulated)
    figure("load_start", loads[0])
    figure("load_end", os.getloadavg()[0])


def band_of(corner):
    chosen = os.environ.get("SIGNOFF_BSEL")
    if chosen:
        return int(float(chosen)), True
    if corner.name not in BANDS:
        raise BenchError(f"no band chosen for corner {corner.name}")
    return BANDS[corner.name], False


def main(leaves=LEAVES, includes=INCLUDES):
    loads = [os.getloadavg()[0]]
    corner = Corner(leaves)
    band, chosen = band_of(corner)
    bench = Bench(corner, os.environ["SIGNOFF_DIR"], includes)
    try:
        measure(bench, band, chosen)
    finally:
        # the cost is printed on a failed run too
        cost(bench, loads)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NetlistError, WaveError, KeyError, ValueError) as failure:
        print(f"ring_phase: {failure}", file=sys.stderr)
        sys.exit(1)
