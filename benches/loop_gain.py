"""Loop gain: detector gain in every code sector, ring gain and lags, and the small-signal loop built on them."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pll_detector as detector  # noqa: E402
from hawserclock import codes  # noqa: E402
from hawserclock.loop import (LoopError, charge_lag, corner_loops, detector_slope, filter_values,  # noqa: E402
                              per_radian, phase_lag, step_figures, tuning_slopes)
from hawserclock.spice import BenchError, Corner, figure, level, run  # noqa: E402
from hawserclock.wave import WaveError, crossings, read_wrdata  # noqa: E402

PERIOD = detector.PERIOD
PERIOD_NS = PERIOD * 1e-3
STEP_PS = PERIOD / codes.STEER_CODES
LEAVES = ["bias", "term50", "pad_esd", "clk_receiver", "pll_xorpd", "pll_chargepump", "pll_loopfilter",
          "pll_ring", "cml2cmos"]
WORKERS = 2

# one code in the middle of every sector, four of them with the detector signs high
SECTOR_CODES = [8 * sector + 4 for sector in range(8)]
HALF_SPAN = 20.0
CHARGE_PERIODS = 5

# ring staircase of vcp - vcn in ns: the band keepers settle in the first segment
TUNE_VOLTS = (-0.1, 0.0, 0.1)
TUNE_ENDS = (20.0, 40.0, 64.0)
COUNT_NS = 8.0
LAG_AFTER_NS = 8.0
BAND_NS = 20.0
TARGET_MHZ = 400.0

AC_POINTS = 20
STEP_TOLERANCE_PS = 2.0
STEP_STOP = 2e-6


def ring_loads():
    """Sixteen cml2cmos inputs on every phase as the lane groups them, each output with its slicer-pin load."""
    pairs = [(0, 4), (4, 0), (2, 6), (6, 2), (1, 5), (5, 1), (3, 7), (7, 3)]
    lines = ["xwire ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring_wire"]
    for index, (plus, minus) in enumerate(pairs):
        lines.append(f"xload{index} ph{plus} ph{minus} load{index} vdd 0 cml2cmos m=8")
        lines.append(f"cload{index} load{index} 0 {53 * 8}f")
    return lines


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g}n {value:.6g}" for time, value in points) + ")"


def staircase(common, edge_ns=0.05):
    """vcp and vcn sources stepping through TUNE_VOLTS at the segment ends."""
    lines = []
    for node, side in (("vcp", 1), ("vcn", -1)):
        points = [(0.0, common + side * TUNE_VOLTS[0] / 2)]
        for end, before, after in zip(TUNE_ENDS, TUNE_VOLTS, TUNE_VOLTS[1:]):
            points += [(end, common + side * before / 2), (end + edge_ns, common + side * after / 2)]
        lines.append(f"v{node} {node} 0 {pwl(points)}")
    return lines


def parse_values(text, names):
    """Values echoed as ``name = number``; a missing or garbled one fails."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{name} printed {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{name} printed {found[0]!r}") from None
        if not np.isfinite(values[name]):
            raise BenchError(f"{name} is not finite")
    return values


def code_segments(origin):
    """Per sector code: a segment that is not measured, then points either side of the expected zero."""
    segments, first = [], {}
    for code in SECTOR_CODES:
        zero = origin - STEP_PS * ((code + 32) % 64 - 32)
        zero = float(detector.wrap_phase(zero))
        segments.append((code, round(zero - HALF_SPAN, 3)))
        first[code] = len(segments)
        segments += [(code, round(zero + side * HALF_SPAN, 3)) for side in (-1, 1)]
    return segments, first


class Bench:
    def __init__(self, folder, corner):
        self.folder = folder
        self.corner = corner
        self.cpu = 0.0
        self.simulated = 0.0
        self.runs = 0

    def spice(self, name, lines, simulated_ns):
        deck = [f"hawserclock loop gain {name} at {self.corner.name}"] + lines + [".end"]
        text, spent = run(self.folder, name, "\n".join(deck) + "\n")
        self.cpu += spent
        self.simulated += simulated_ns
        self.runs += 1
        return text

    def detector_deck(self, name, segments, injection=False, charges=()):
        """The detector curve deck with its period means, the pump common mode and step charges."""
        starts, ends = detector.segment_times(len(segments))
        stop = ends[-1] + 0.1
        lines = self.corner.includes("benches/reference.spice", "benches/ring_wire.spice",
                                     "benches/pll_detector.spice")
        lines += detector.sources(segments)
        if injection:
            # small-signal current into the fold of pd0, opposite on its two sides
            lines += ["iinjs 0 xpd0.same dc 0 ac 0.5", "iinjd 0 xpd0.diff dc 0 ac 0.5 180"]
        lines += [".control", "set num_threads=1"]
        names = []
        if injection:
            lines += [f"ac dec {AC_POINTS} 1e5 1e10",
                      "let gain = abs(i(vdiff))",
                      "meas ac low find gain at=1e5",
                      "let corner = low / sqrt(2)",
                      "meas ac pole when gain=corner fall=1",
                      "let pole_mhz = pole / 1e6",
                      'echo "detector_pole_mhz = $&pole_mhz"']
            names.append("detector_pole_mhz")
        lines += [f"tran 1p {stop:.6g}n 0 5p"]
        for index, (start, end) in enumerate(zip(starts, ends)):
            lines.append(f"meas tran mean{index} avg i(vdiff) from={start:.6g}n to={end:.6g}n")
            lines.append(f'echo "mean{index} = $&mean{index}"')
            names.append(f"mean{index}")
        lines += [f"meas tran common avg v(vcp) from={starts[-1]:.6g}n to={ends[-1]:.6g}n",
                  'echo "common = $&common"']
        names.append("common")
        span = (detector.SETTLE_PERIODS + detector.AVERAGE_PERIODS) * PERIOD_NS
        for index in charges:
            step = detector.START_NS + span * index - detector.EDGE_PS * 1e-3 / 2
            lines.append(f"meas tran charge{index} integ i(vdiff) from={step:.6g}n "
                         f"to={step + CHARGE_PERIODS * PERIOD_NS:.6g}n")
            lines.append(f'echo "charge{index} = $&charge{index}"')
            names.append(f"charge{index}")
        lines.append(".endc")
        text = self.spice(name, lines, stop)
        return parse_values(text, names)

    def ring_deck(self, name, band, common, stop_ns, stair=False):
        """The ring with the lane's load alone, vcp and vcn from bench sources; returns rising edges of ph0 - ph4."""
        lines = self.corner.includes("benches/reference.spice", "benches/ring_wire.spice")
        lines += ["vdd vdd 0 {vdd}", "xiref iref 0 bench_iref",
                  "xbias iref replica preamp clock_receiver xorpd0 xorpd1 xorpd2 xorpd3 charge_pump ibias_ring clock_replica vdd 0 bias",
                  "vreplica replica 0 0.6", "vpreamp preamp 0 0.6", "vclock_replica clock_replica 0 0.2"]
        for stage in ("clock_receiver", "xorpd0", "xorpd1", "xorpd2", "xorpd3", "charge_pump"):
            lines.append(f"v{stage} {stage} 0 0.6")
        lines += [f"vb{bit} b{bit} 0 {level(band >> bit & 1)}" for bit in range(4)]
        if stair:
            lines += staircase(common)
        else:
            lines += [f"vvcp vcp 0 {common:.6g}", f"vvcn vcn 0 {common:.6g}"]
        lines += ["xring vcp vcn b0 b1 b2 b3 ibias_ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 pll_ring"]
        lines += ring_loads() + [".ic v(ph0)={vdd} v(ph4)={vdd-0.55}"]
        lines += [".option klu", ".control", "set num_threads=1", f"tran 5p {stop_ns:.6g}n 0 5p",
                  "set wr_vecnames", "set wr_singlescale", f"wrdata {name}.txt v(ph0) v(ph4)", ".endc"]
        self.spice(name, lines, stop_ns)
        try:
            traces = read_wrdata(self.folder / f"{name}.txt")
        except WaveError as failure:
            raise BenchError(f"{name}: {failure}") from None
        if traces.time[-1] < stop_ns * 1e-9 * (1 - 1e-6):
            raise BenchError(f"{name}: transient ended at {traces.time[-1]:.6g} s")
        edges = crossings(traces.time * 1e9, traces["v(ph0)"] - traces["v(ph4)"], 0.0, "rise")
        if edges.size < 3:
            raise BenchError(f"{name}: the ring does not oscillate")
        return edges

    @staticmethod
    def frequency(edges, start, end):
        inside = edges[(edges >= start) & (edges < end)]
        if inside.size < 3:
            raise BenchError(f"fewer than three ring edges between {start} and {end} ns")
        return 1e3 * (inside.size - 1) / (inside[-1] - inside[0])

    def tuning(self, band, common):
        edges = self.ring_deck(f"tune_b{band}", band, common, TUNE_ENDS[-1], stair=True)
        megahertz = [self.frequency(edges, end - COUNT_NS, end) for end in TUNE_ENDS]
        step = TUNE_ENDS[1] + 0.025
        lag = phase_lag(edges, step, (TUNE_ENDS[1] - COUNT_NS, TUNE_ENDS[1]),
                        (step + LAG_AFTER_NS, TUNE_ENDS[2]))
        return megahertz, lag

    def filter_impedance(self):
        lines = self.corner.includes()
        lines += ["vdd vdd 0 {vdd}", "vhold hold 0 0", "vcommon common 0 {0.56*vdd}",
                  "rbiasp vcp common 1g", "rbiasn vcn common 1g",
                  "iinp 0 vcp dc 0 ac 1", "iinn vcn 0 dc 0 ac 1",
                  "xfilter vcp vcn hold vdd 0 pll_loopfilter",
                  ".control", "set num_threads=1", f"ac dec {AC_POINTS} 1e4 1e10",
                  "let zreal = real(v(vcp) - v(vcn))", "let zimag = imag(v(vcp) - v(vcn))",
                  "set wr_singlescale", "wrdata filter.txt zreal zimag", ".endc"]
        self.spice("filter", lines, 0.0)
        try:
            traces = read_wrdata(self.folder / "filter.txt", ["zreal", "zimag"])
        except WaveError as failure:
            raise BenchError(f"filter: {failure}") from None
        return traces.time, traces["zreal"] + 1j * traces["zimag"]

    def mirror_pole(self):
        """The ring tuning mirror deck as it stands, on this corner's netlist."""
        source = (ROOT / "benches" / "ring_mirror.spice").read_text().splitlines()
        body = [line.replace(".include benches/", f".include {ROOT}/benches/") for line in source[1:]]
        body = [line for line in body if line.strip().lower() != ".end"]
        text = self.spice("mirror", self.corner.includes() + body, 0.0)
        return parse_values(text, ["mirror_pole_mhz"])["mirror_pole_mhz"]


def nearest_band(low, high):
    """Band whose frequency at vcp = vcn is nearest TARGET_MHZ, and its neighbour on the far side of it.

    The bank adds capacitance in equal steps, so the period is near-linear in the band.
    """
    share = 15 * (1 / TARGET_MHZ - 1 / low) / (1 / high - 1 / low)
    guess = int(np.clip(np.round(share), 0, 15))
    other = guess + 1 if share > guess else guess - 1
    return guess, int(np.clip(other, 0, 15))


def measure(bench):
    pool = ThreadPoolExecutor(max_workers=WORKERS)

    # code 0 over a period, with the detector pole and the pump common mode
    coarse = [(0, float(detector.wrap_phase(PERIOD * k / detector.COARSE_POINTS)))
              for k in range(detector.COARSE_POINTS)]
    coarse_job = pool.submit(bench.detector_deck, "coarse", coarse, True)

    def band_ends():
        low = bench.frequency(bench.ring_deck("band0", 0, 0.56 * bench.corner.vdd, BAND_NS), BAND_NS / 4, BAND_NS)
        high = bench.frequency(bench.ring_deck("band15", 15, 0.56 * bench.corner.vdd, BAND_NS), BAND_NS / 4,
                               BAND_NS)
        return low, high, bench.filter_impedance(), bench.mirror_pole()

    band_job = pool.submit(band_ends)
    values = coarse_job.result()
    means = np.array([values[f"mean{index}"] for index in range(len(coarse))]) * 1e6
    origin = detector.stable_zero([phase for _, phase in coarse], means)
    common = values["common"]
    detector_pole = values["detector_pole_mhz"]
    figure("pump_common_mv", common * 1e3)
    figure("detector_pole_mhz", detector_pole)

    # sector codes in two decks at once
    segments, first = code_segments(origin)
    half = len(segments) // 2
    parts = [(segments[:half], {code: index for code, index in first.items() if index < half}),
             (segments[half:], {code: index - half for code, index in first.items() if index >= half})]
    jobs = [pool.submit(bench.detector_deck, f"codes{part}", pieces, False,
                        [index + 1 for index in starts.values()])
            for part, (pieces, starts) in enumerate(parts)]
    low, high, (hertz, impedance), mirror = band_job.result()
    figure("band0_mhz", low)
    figure("band15_mhz", high)
    guess, other = nearest_band(low, high)
    tune_jobs = {band: pool.submit(bench.tuning, band, common) for band in sorted({guess, other})}

    slopes, lags = {}, {}
    for job, (pieces, starts) in zip(jobs, parts):
        values = job.result()
        for code, index in starts.items():
            before, after = values[f"mean{index}"] * 1e6, values[f"mean{index + 1}"] * 1e6
            slopes[code] = detector_slope([pieces[index][1], pieces[index + 1][1]], [before, after])
            charge = values[f"charge{index + 1}"] * 1e6 * 1e9
            lags[code] = charge_lag(CHARGE_PERIODS * PERIOD_NS, charge, before, after)
    for code in SECTOR_CODES:
        figure(f"kpd_ua_per_rad_c{code:02d}", per_radian(slopes[code]))
        figure(f"detector_lag_ns_c{code:02d}", lags[code])
    kpd = [per_radian(slopes[code]) for code in SECTOR_CODES]
    figure("kpd_least_ua_per_rad", min(kpd))
    figure("kpd_largest_ua_per_rad", max(kpd))
    detector_lag = max(lags.values())
    figure("detector_lag_ns", detector_lag)

    # ring at the band nearest 400 MHz
    tuned = {band: job.result() for band, job in tune_jobs.items()}
    pool.shutdown()
    band = min(tuned, key=lambda band: abs(tuned[band][0][1] - TARGET_MHZ))
    megahertz, ring_lag = tuned[band]
    figure("band", band)
    for volts, value in zip(TUNE_VOLTS, megahertz):
        figure(f"ring_mhz_{'n' if volts < 0 else 'p'}{abs(volts) * 1e3:.0f}", value)
    kvco = tuning_slopes(TUNE_VOLTS, megahertz)
    figure("kvco_low_mhz_per_v", kvco[0])
    figure("kvco_high_mhz_per_v", kvco[1])
    figure("ring_lag_ns", ring_lag)
    figure("mirror_pole_mhz", mirror)

    # filter
    r, c, cp = filter_values(hertz, impedance)
    figure("filter_r_ohm", r)
    figure("filter_c_pf", c * 1e12)
    figure("filter_ripple_pf", cp * 1e12)

    # small-signal loop at the least and largest of each gain
    delay = (detector_lag - 1e3 / (2 * np.pi * detector_pole)) + (ring_lag - 1e3 / (2 * np.pi * mirror))
    figure("delay_ns", delay)
    if delay < 0:
        raise BenchError(f"the measured lags are shorter than their poles alone ({delay:.3g} ns)")
    printed = {"kpd_least_ua_per_rad": min(kpd), "kpd_largest_ua_per_rad": max(kpd), "kvco_low_mhz_per_v": kvco[0],
               "kvco_high_mhz_per_v": kvco[1], "filter_r_ohm": r, "filter_c_pf": c * 1e12,
               "filter_ripple_pf": cp * 1e12, "detector_pole_mhz": detector_pole, "mirror_pole_mhz": mirror,
               "delay_ns": delay}
    results = []
    for (detector_name, ring_name), loop in corner_loops(printed).items():
        result = loop.frequency_figures()
        times, phase = loop.step(STEP_PS, STEP_STOP)
        result["overshoot"], result["settle"] = step_figures(times, phase, STEP_PS, STEP_TOLERANCE_PS)
        result["gain"] = printed[detector_name] * printed[ring_name]
        results.append(result)
    figure("loop_gain_least_ua_mhz_per_rad_v", min(result["gain"] for result in results))
    figure("loop_gain_largest_ua_mhz_per_rad_v", max(result["gain"] for result in results))
    figure("crossover_least_mhz", min(result["crossover_hz"] for result in results) / 1e6)
    figure("crossover_largest_mhz", max(result["crossover_hz"] for result in results) / 1e6)
    figure("phase_margin_deg", min(result["phase_margin_deg"] for result in results))
    figure("bandwidth_least_mhz", min(result["bandwidth_hz"] for result in results) / 1e6)
    figure("bandwidth_largest_mhz", max(result["bandwidth_hz"] for result in results) / 1e6)
    figure("overshoot_pct", 100 * max(result["overshoot"] for result in results))
    figure("settle_ns", max(result["settle"] for result in results) * 1e9)
    figure("peaking_db", max(result["peaking_db"] for result in results))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    start = os.getloadavg()[0]
    bench = Bench(folder, Corner(LEAVES))
    try:
        measure(bench)
    finally:
        # the cost is printed on a failed run too
        figure("runs", bench.runs)
        figure("simulated_ns", bench.simulated)
        figure("cpu_s", bench.cpu)
        if bench.simulated > 0:
            figure("cpu_s_per_ns", bench.cpu / bench.simulated)
        figure("load_start", start)
        figure("load_end", os.getloadavg()[0])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, LoopError, WaveError, KeyError, ValueError) as failure:
        print(f"loop_gain: {failure}", file=sys.stderr)
        sys.exit(1)
