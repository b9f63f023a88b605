"""Supply sensitivity: the free ring and the locked clock path with vdd_pll raised by 10 mV."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import steering  # noqa: E402
from hawserclock import codes  # noqa: E402
from hawserclock.lane_netlist import NetlistError  # noqa: E402
from hawserclock.spice import BenchError, Corner, figure, wrap  # noqa: E402
from hawserclock.steering import SteeringError, lock_delays, window_phase  # noqa: E402
from hawserclock.supply import (SupplyError, kick, kvdd_pct_per_v, period_means, ring_frequency,  # noqa: E402
                                zero_current_phases)
from hawserclock.wave import WaveError, crossings  # noqa: E402

PERIOD = steering.PERIOD
STEP_VOLTS = 0.010
STEP_EDGE = 100.0
FREE_NS = 40.0
FREE_SKIP = 10e3

# locked runs in ps: seat, step, then nominal and raised throughout
SEAT_STOP = 100e3
SEAT_WINDOW = (70e3, 100e3)
STEP_AT = 120e3
STEP_STOP = 280e3
BEFORE = (60e3, STEP_AT)
AFTER = (200e3, STEP_STOP)
JUST_BEFORE = 10e3
QUIET_STOP = 140e3
QUIET_WINDOW = (80e3, QUIET_STOP)
CLOCKS = ("ring", "slicer")

# pads on vdd_pll as in the lane, so the step reaches their diodes too
CLOCK = [line.replace("vdd_other", "vdd_pll") for line in steering.CLOCK]


def supply_lines(step_at=None):
    """vdd_other at nominal, vdd_pll raised by the step from ``step_at`` ps, or throughout when None."""
    if step_at is None:
        pll = f"{{vdd + {STEP_VOLTS:g}}}"
    else:
        pll = (f"pwl(0 {{vdd}} {step_at:.6g}p {{vdd}} {step_at + STEP_EDGE:.6g}p {{vdd + {STEP_VOLTS:g}}})")
    return [f"vpll vdd_pll 0 {pll}", "vother vdd_other 0 {vdd}"]


class Bench(steering.Bench):
    def __init__(self, folder, corner):
        super().__init__(folder, corner)
        self.points = 0
        self.raised = False

    def run(self, name, deck, vectors, stop):
        # the free ring takes its supplies from steering.supplies, which a raised run replaces
        if self.raised:
            deck = supply_lines() + [line for line in deck if not line.startswith(("vpll ", "vother "))]
        traces = super().run(name, deck, vectors, stop)
        self.points += traces.time.size
        return traces

    def free_frequency(self, name, band, volts, common, raised):
        self.raised = raised
        try:
            _, traces, _ = self.free_ring(name, band, volts, common, FREE_NS)
        finally:
            self.raised = False
        return 1e6 * ring_frequency(traces.time, traces["v(ph0)"] - traces["v(ph4)"], FREE_SKIP)

    def locked(self, name, start, stop, supply):
        """The loop from a start state, with vdd_pll nominal, raised, or stepped at ``supply`` ps."""
        lines = {"nominal": steering.supplies(), "raised": supply_lines()}
        deck = lines.get(supply) or supply_lines(supply)
        deck += steering.bias_lines() + CLOCK + steering.band_lines(self.band) + steering.steer_lines(0, 0, 0.0)
        deck += ["vhold hold 0 0", steering.pll_instance(self.pll_ports)] + steering.ring_loads()
        deck += [wrap(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in start.items()))]
        deck += steering.clamp_lines(start)
        vectors = ["v(crxp)", "v(crxn)", "v(load0)"] + [f"v(ph{k})" for k in range(8)]
        vectors += [f"v({node})" for node in steering.FILTER_NODES]
        return Locked(self.run(name, deck, vectors, stop), self.vdd)


class Locked:
    """Lock delays of the ring (ph0 against the pads) and of the slicer clock, and the integrator current."""

    def __init__(self, traces, vdd):
        self.traces = traces
        time = traces.time
        reference = traces["v(crxp)"] - traces["v(crxn)"]
        self.delays = {
            "ring": lock_delays(time, reference, traces["v(ph0)"] - traces["v(ph4)"], PERIOD, 0.0),
            "slicer": lock_delays(time, reference, traces["v(load0)"], PERIOD, vdd / 2),
        }
        # the zero resistors carry the integrator current, so their voltage stands for it
        resistor = (traces["v(vcp)"] - traces["v(xpll.xfilter.zerop)"]
                    - traces["v(vcn)"] + traces["v(xpll.xfilter.zeron)"])
        edges = crossings(time, reference, 0.0, "rise")
        self.current = period_means(time, resistor * 1e3, edges)
        self.edges = crossings(time, traces["v(ph0)"] - traces["v(ph4)"], 0.0, "rise")

    def segments(self, clock, *windows):
        return [(*self.delays[clock], *self.current, window) for window in windows]

    def mean_phase(self, clock, window):
        times, delays = self.delays[clock]
        return window_phase(times, delays, window[1], window[1] - window[0])[0]

    def resistor_mv(self, window):
        times, values = self.current
        inside = (times >= window[0]) & (times < window[1])
        return float(np.mean(values[inside]))

    def seat(self, window, pads, phase):
        """Start state of a later run: the ring where it stood in the window, the filter at its mean control
        voltages with no current in the zero resistors, and ph0 placed ``phase`` after the pads."""
        inside = (self.traces.time >= window[0]) & (self.traces.time < window[1])
        vcp, vcn = (float(np.mean(self.traces[f"v({node})"][inside])) for node in ("vcp", "vcn"))
        levels = dict(zip(steering.FILTER_NODES, (vcp, vcn, vcp, vcn)))
        orbit = (self.traces, self.edges[self.edges < window[1]], pads)
        return steering.Bench.start_state(orbit, levels, phase), (vcp - vcn) * 1e3


def measure(bench):
    # start state as in the steering bench
    band, _ = bench.band_search()
    bench.band = band
    figure("band", band)
    common, pads, receiver, loaded = bench.held(band)
    figure("common_mv", common * 1e3)
    volts, traces, edges = bench.tune(band, common, loaded)
    figure("vdiff_400_mv", volts * 1e3)

    # free ring at the tuned control voltages
    nominal_mhz = bench.free_frequency("free_nominal", band, volts, common, False)
    raised_mhz = bench.free_frequency("free_raised", band, volts, common, True)
    figure("free_nominal_mhz", nominal_mhz)
    figure("free_raised_mhz", raised_mhz)
    figure("kvdd_pct_per_v", kvdd_pct_per_v(nominal_mhz, raised_mhz, STEP_VOLTS))

    # seat run, which finds the integrator voltage that the tuned start misses
    predicted = receiver + steering.QUADRATURE + steering.QUADRATURE_SHIFT
    start = bench.start_state((traces, edges, pads), steering.filter_levels(volts, common), predicted)
    seat = bench.locked("seat", start, SEAT_STOP, "nominal")
    figure("seat_resistor_mv", seat.resistor_mv(SEAT_WINDOW))
    phase = seat.mean_phase("ring", SEAT_WINDOW)

    # nominal run with the 10 mv step
    start, vdiff = seat.seat(SEAT_WINDOW, pads, phase)
    step = bench.locked("step", start, STEP_STOP, STEP_AT)
    figure("before_resistor_mv", step.resistor_mv(BEFORE))
    figure("after_resistor_mv", step.resistor_mv(AFTER))

    # each supply held throughout, started from the control voltages the step run had at that supply
    start, vdiff = step.seat(BEFORE, pads, step.mean_phase("ring", BEFORE))
    figure("lock_vdiff_nominal_mv", vdiff)
    nominal = bench.locked("nominal", start, QUIET_STOP, "nominal")
    figure("nominal_resistor_mv", nominal.resistor_mv(QUIET_WINDOW))
    (phase,), _, _ = zero_current_phases(step.segments("ring", AFTER))
    start, vdiff = step.seat(AFTER, pads, phase)
    figure("lock_vdiff_raised_mv", vdiff)
    raised = bench.locked("raised", start, QUIET_STOP, "raised")
    figure("raised_resistor_mv", raised.resistor_mv(QUIET_WINDOW))

    for clock in CLOCKS:
        label = "" if clock == "ring" else f"{clock}_"
        segments = step.segments(clock, AFTER) + nominal.segments(clock, QUIET_WINDOW)
        segments += raised.segments(clock, QUIET_WINDOW)
        (after, held, settled), slope, residual = zero_current_phases(segments)
        figure(f"{label}lock_phase_nominal_ps", np.mod(held, PERIOD))
        figure(f"{label}lock_phase_ps_per_mv", (settled - held) / (STEP_VOLTS * 1e3))
        figure(f"{label}step_phase_ps_per_mv", (after - held) / (STEP_VOLTS * 1e3))
        figure(f"{label}tail_ps_per_mv", slope)
        figure(f"{label}fit_residual_ps", residual)
        figure(f"{label}late_offset_ps", step.mean_phase(clock, AFTER) - held)
        times, delays = step.delays[clock]
        last = step.mean_phase(clock, (STEP_AT - JUST_BEFORE, STEP_AT))
        figure(f"{label}kick_ps", kick(times, delays, STEP_AT, AFTER[0], last))
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    load_start = os.getloadavg()[0]
    bench = Bench(Path(os.environ["SIGNOFF_DIR"]), Corner(steering.LEAVES))
    try:
        return measure(bench)
    finally:
        # the cost is printed on a failed run too
        figure("runs", bench.runs)
        figure("simulated_ns", bench.simulated)
        figure("time_points", bench.points)
        figure("cpu_s", bench.cpu)
        if bench.simulated > 0:
            figure("cpu_s_per_ns", bench.cpu / bench.simulated)
        figure("load_start", load_start)
        figure("load_end", os.getloadavg()[0])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, NetlistError, SteeringError, SupplyError, WaveError, KeyError, ValueError) as failure:
        print(f"supply: {failure}", file=sys.stderr)
        sys.exit(1)
