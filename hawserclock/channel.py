"""Board channel model: element values, SPICE netlist, analytic S21 and pulse response.

circuits/channel.spice is written from PARAMETERS by ``python3 -m hawserclock.channel``.
"""

import argparse
import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

SPICE_PATH = Path(__file__).resolve().parent.parent / "circuits" / "channel.spice"


class ChannelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    z0: float = 50.0
    delay_per_metre: float = 6.8e-9
    module_length: float = 0.075
    board_length: float = 0.30
    ladder_share: float = 0.3
    section_delay: float = 75e-12
    rdc_per_metre: float = 12.0
    skin_per_metre: float = 5.36e-3
    tan_delta: float = 0.02
    skin_corners: tuple = (5e6, 40e6, 320e6, 2.56e9)
    dielectric_corners: tuple = (100e6, 1e9, 10e9)
    fit_band: tuple = (10e6, 4e9)
    dielectric_band: tuple = (100e6, 4e9)
    connector_inductance: float = 1.0e-9
    connector_capacitance: float = 0.35e-12
    coupling_k: float = 0.05
    mutual_capacitance: float = 30e-15


PARAMETERS = Parameters()

# conductor order inside the model, and the neighbours that couple at a connector
LINES = ("data_p", "data_n", "clock_p", "clock_n", "left_p", "left_n", "right_p", "right_n")
COUPLED = (("data_p", "clock_p"), ("data_n", "clock_n"), ("left_n", "data_p"), ("data_n", "right_p"))


def port_names():
    names = []
    for pair in ("data", "clock", "left", "right"):
        for end in ("near", "far"):
            names += [f"{pair}_{end}_p", f"{pair}_{end}_n"]
    return names + ["vss"]


def _end_port(line, end):
    pair, polarity = line.split("_")
    return f"{pair}_{end}_{polarity}"


# ladder fit

def _rounded(value):
    return float(f"{value:.6g}")


def _corner_basis(frequency, corners):
    ratio = (frequency[:, None] / np.asarray(corners)[None, :]) ** 2
    return ratio / (1 + ratio)


def fit_branches(parameters=PARAMETERS):
    """Per-section element values of one ladder of each trace segment.

    The skin branches (R parallel L, in series) are fitted to skin_per_metre * sqrt(f)
    over fit_band, relative to the whole resistance with rdc_per_metre. The dielectric
    branches (R series C, in shunt) are fitted to 2 pi f C tan_delta over dielectric_band,
    below which dielectric loss is negligible.
    """
    p = parameters
    frequency = np.geomspace(p.fit_band[0], p.fit_band[1], 200)
    skin_unit = np.zeros(len(p.skin_corners))
    dielectric_unit = np.zeros(len(p.dielectric_corners))
    skin_error = dielectric_error = 0.0

    if p.skin_per_metre > 0:
        skin_basis = _corner_basis(frequency, p.skin_corners)
        skin_target = p.skin_per_metre * np.sqrt(frequency)
        total = p.rdc_per_metre + skin_target
        skin_unit, _ = nnls(skin_basis / total[:, None], skin_target / total)
        skin_error = np.max(np.abs((p.rdc_per_metre + skin_basis @ skin_unit) / total - 1))

    if p.tan_delta > 0:
        band = frequency >= p.dielectric_band[0]
        dielectric_basis = _corner_basis(frequency[band], p.dielectric_corners)
        dielectric_target = 2 * np.pi * frequency[band] * p.tan_delta
        dielectric_unit, _ = nnls(dielectric_basis / dielectric_target[:, None], np.ones(band.sum()))
        dielectric_error = np.max(np.abs(dielectric_basis @ dielectric_unit / dielectric_target - 1))

    segments = {}
    for name, length in (("module", p.module_length), ("board", p.board_length)):
        delay = length * p.delay_per_metre
        ladder_delay = delay * p.ladder_share
        sections = max(1, math.ceil(ladder_delay / p.section_delay - 1e-9))
        section_length = length / sections
        tau = ladder_delay / sections
        capacitance = tau / p.z0
        skin = []
        for unit, corner in zip(skin_unit, p.skin_corners):
            resistance = unit * section_length
            skin.append((_rounded(resistance), _rounded(resistance / (2 * np.pi * corner))))
        # dielectric loss follows the whole segment's capacitance, most of which sits in the T line
        dielectric = []
        for unit, corner in zip(dielectric_unit, p.dielectric_corners):
            conductance = unit * delay / p.z0 / sections
            if conductance > 0:
                dielectric.append((_rounded(1 / conductance), _rounded(conductance / (2 * np.pi * corner))))
        segments[name] = {
            "line_delay": _rounded(delay - ladder_delay),
            "sections": sections,
            "resistance": _rounded(p.rdc_per_metre * section_length),
            "inductance": _rounded(tau * p.z0),
            "capacitance": _rounded(capacitance),
            "skin": [branch for branch in skin if branch[0] > 0],
            "dielectric": dielectric,
        }
    return {"segments": segments, "skin_error": skin_error, "dielectric_error": dielectric_error}


# netlist

def _number(value):
    return f"{value:.6g}"


def _shunt_lines(stem, node, kind, segment, half):
    # the end shunts of a ladder are halved, so its sections are symmetric pi sections
    if half:
        lines = [f"c{stem} {node} vss {{{kind}_c/2}}"]
        for i in range(len(segment["dielectric"])):
            lines.append(f"r{stem}d{i} {node} {stem}d{i} {{2*{kind}_rd{i}}}")
            lines.append(f"c{stem}d{i} {stem}d{i} vss {{{kind}_cd{i}/2}}")
        return lines
    lines = [f"c{stem} {node} vss {{{kind}_c}}"]
    for i in range(len(segment["dielectric"])):
        lines.append(f"r{stem}d{i} {node} {stem}d{i} {{{kind}_rd{i}}}")
        lines.append(f"c{stem}d{i} {stem}d{i} vss {{{kind}_cd{i}}}")
    return lines


def spice_text(parameters=PARAMETERS):
    p = parameters
    fit = fit_branches(p)
    out = ["* channel", "* generated by python3 -m hawserclock.channel from its PARAMETERS, do not edit"]
    out.append(".subckt channel " + " ".join(port_names()))

    # element values
    for name, segment in fit["segments"].items():
        out.append(f".param {name}_td={_number(segment['line_delay'])} {name}_r={_number(segment['resistance'])} "
                   f"{name}_l={_number(segment['inductance'])} {name}_c={_number(segment['capacitance'])}")
        for i, (resistance, inductance) in enumerate(segment["skin"]):
            out.append(f".param {name}_rs{i}={_number(resistance)} {name}_ls{i}={_number(inductance)}")
        for i, (resistance, capacitance) in enumerate(segment["dielectric"]):
            out.append(f".param {name}_rd{i}={_number(resistance)} {name}_cd{i}={_number(capacitance)}")
    out.append(f".param conn_l={_number(p.connector_inductance)} conn_c={_number(p.connector_capacitance / 2)} "
               f"conn_cm={_number(p.mutual_capacitance / 2)} conn_k={_number(p.coupling_k)}")

    route = (("module", "a"), ("connector", "x1"), ("board", "b"), ("connector", "x2"), ("module", "c"))
    for line in LINES:
        out.append("")
        out.append(f"* {line.replace('_', ' ')}")
        node = _end_port(line, "near")
        for index, (kind, tag) in enumerate(route):
            last = index == len(route) - 1
            if kind == "connector":
                after = f"{line}_{tag}"
                out.append(f"c{line}_{tag}i {node} vss {{conn_c}}")
                out.append(f"l{line}_{tag} {node} {after} {{conn_l}}")
                out.append(f"c{line}_{tag}o {after} vss {{conn_c}}")
                node = after
                continue
            segment = fit["segments"][kind]
            delayed = f"{line}_{tag}t"
            out.append(f"t{line}_{tag} {node} vss {delayed} vss z0={_number(p.z0)} td={{{kind}_td}} rel=10")
            out += _shunt_lines(f"{line}_{tag}t", delayed, kind, segment, half=True)
            node = delayed
            for k in range(segment["sections"]):
                final = k == segment["sections"] - 1
                end = _end_port(line, "far") if last and final else f"{line}_{tag}{k}"
                stem = f"{line}_{tag}{k}"
                out.append(f"r{stem} {node} {stem}s0 {{{kind}_r}}")
                inner = f"{stem}s0"
                for i in range(len(segment["skin"])):
                    following = f"{stem}s{i + 1}"
                    out.append(f"r{stem}s{i} {inner} {following} {{{kind}_rs{i}}}")
                    out.append(f"l{stem}s{i} {inner} {following} {{{kind}_ls{i}}}")
                    inner = following
                out.append(f"l{stem} {inner} {end} {{{kind}_l}}")
                out += _shunt_lines(stem, end, kind, segment, half=final)
                node = end

    # connector coupling
    out.append("")
    out.append("* connector coupling")
    ahead = {"x1": ("a", "module"), "x2": ("b", "board")}
    for tag, (before, kind) in ahead.items():
        last = fit["segments"][kind]["sections"] - 1
        for first, second in COUPLED:
            out.append(f"k{first}_{second}_{tag} l{first}_{tag} l{second}_{tag} {{conn_k}}")
            out.append(f"c{first}_{second}_{tag}i {first}_{before}{last} {second}_{before}{last} {{conn_cm}}")
            out.append(f"c{first}_{second}_{tag}o {first}_{tag} {second}_{tag} {{conn_cm}}")
    out.append(".ends channel")
    return "\n".join(out) + "\n"


# analytic model

def _segment_sections(segment, omega):
    series = segment["resistance"] + 1j * omega * segment["inductance"]
    for resistance, inductance in segment["skin"]:
        series = series + resistance * 1j * omega * inductance / (resistance + 1j * omega * inductance)
    shunt = 1j * omega * segment["capacitance"]
    for resistance, capacitance in segment["dielectric"]:
        shunt = shunt + 1j * omega * capacitance / (1 + 1j * omega * capacitance * resistance)
    return series, shunt


def chain_matrix(frequency, parameters=PARAMETERS):
    """ABCD matrix of the eight conductors, shape (F, 16, 16), near end to far end."""
    p = parameters
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    omega = 2 * np.pi * frequency
    count = len(LINES)
    identity = np.eye(count)
    fit = fit_branches(p)

    def series(z):
        block = np.zeros((len(omega), 2 * count, 2 * count), dtype=complex)
        block[:, :count, :count] = identity
        block[:, count:, count:] = identity
        block[:, :count, count:] = z
        return block

    def shunt(y):
        block = np.zeros((len(omega), 2 * count, 2 * count), dtype=complex)
        block[:, :count, :count] = identity
        block[:, count:, count:] = identity
        block[:, count:, :count] = y
        return block

    index = {name: i for i, name in enumerate(LINES)}
    half_shunt = np.zeros((len(omega), count, count), dtype=complex)
    inductance = np.zeros((count, count))
    for i in range(count):
        half_shunt[:, i, i] = 1j * omega * p.connector_capacitance / 2
        inductance[i, i] = p.connector_inductance
    for first, second in COUPLED:
        i, j = index[first], index[second]
        admittance = 1j * omega * p.mutual_capacitance / 2
        half_shunt[:, i, i] += admittance
        half_shunt[:, j, j] += admittance
        half_shunt[:, i, j] -= admittance
        half_shunt[:, j, i] -= admittance
        inductance[i, j] = inductance[j, i] = p.coupling_k * p.connector_inductance
    connector = shunt(half_shunt) @ series(1j * omega[:, None, None] * inductance) @ shunt(half_shunt)

    # the traces are uncoupled, so each segment is one 2 x 2 matrix repeated on the diagonal
    def segment_matrix(kind):
        segment = fit["segments"][kind]
        z, y = _segment_sections(segment, omega)
        one = np.ones_like(omega, dtype=complex)
        zero = np.zeros_like(one)
        theta = omega * segment["line_delay"]
        result = np.stack([np.stack([np.cos(theta) + 0j, 1j * p.z0 * np.sin(theta)], -1),
                           np.stack([1j * np.sin(theta) / p.z0, np.cos(theta) + 0j], -1)], -2)
        series_part = np.stack([np.stack([one, z], -1), np.stack([zero, one], -1)], -2)
        half_shunt = np.stack([np.stack([one, zero], -1), np.stack([y / 2, one], -1)], -2)
        section = half_shunt @ series_part @ half_shunt
        for _ in range(segment["sections"]):
            result = result @ section
        return np.einsum("fab,ij->faibj", result, identity).reshape(len(omega), 2 * count, 2 * count)

    module = segment_matrix("module")
    board = segment_matrix("board")
    return module @ connector @ board @ connector @ module


def far_end_voltages(frequency, source, parameters=PARAMETERS, resistance=50.0):
    """Far-end voltages for source EMFs behind ``resistance`` at the near end, far end loaded alike."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    count = len(LINES)
    emf = np.zeros(count, dtype=complex)
    for name, value in source.items():
        emf[LINES.index(name)] = value
    result = np.empty((len(frequency), count), dtype=complex)

    # chunks keep the 16 x 16 chain matrices of a long record small
    for first in range(0, len(frequency), 2048):
        matrix = chain_matrix(frequency[first:first + 2048], parameters)
        a = matrix[:, :count, :count]
        b = matrix[:, :count, count:]
        c = matrix[:, count:, :count]
        d = matrix[:, count:, count:]
        system = a + b / resistance + resistance * (c + d / resistance)
        right = np.broadcast_to(emf, (len(matrix), count))[..., None]
        result[first:first + 2048] = np.linalg.solve(system, right)[..., 0]
    return result


def data_s21(frequency, parameters=PARAMETERS):
    """Differential S21 of the data pair, 100 ohm differential reference."""
    voltage = far_end_voltages(frequency, {"data_p": 1.0, "data_n": -1.0}, parameters)
    return voltage[:, LINES.index("data_p")] - voltage[:, LINES.index("data_n")]


def distributed_s21(frequency, parameters=PARAMETERS):
    """S21 of one trace as a uniform line with the per-metre values, connectors included and coupling left out.

    Internal inductance goes with the skin resistance, (1 + j) skin_per_metre sqrt(f). It is the reference
    that the split into T line and ladder approximates.
    """
    p = parameters
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    omega = 2 * np.pi * np.maximum(frequency, 1.0)
    series = p.rdc_per_metre + (1 + 1j) * p.skin_per_metre * np.sqrt(frequency) + 1j * omega * p.delay_per_metre * p.z0
    shunt = omega * p.delay_per_metre / p.z0 * (1j + p.tan_delta)
    gamma = np.sqrt(series * shunt)
    impedance = np.sqrt(series / shunt)

    def matrix(a, b, c, d):
        return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2)

    def trace(length):
        return matrix(np.cosh(gamma * length), impedance * np.sinh(gamma * length),
                      np.sinh(gamma * length) / impedance, np.cosh(gamma * length))

    one = np.ones_like(omega, dtype=complex)
    zero = np.zeros_like(one)
    half = matrix(one, zero, 1j * omega * p.connector_capacitance / 2, one)
    connector = half @ matrix(one, 1j * omega * p.connector_inductance, zero, one) @ half
    total = trace(p.module_length) @ connector @ trace(p.board_length) @ connector @ trace(p.module_length)
    a, b, c, d = total[:, 0, 0], total[:, 0, 1], total[:, 1, 0], total[:, 1, 1]
    return 2 / (a + b / p.z0 + p.z0 * c + d)


def loss_db(frequency, parameters=PARAMETERS):
    return -20 * np.log10(np.abs(data_s21(frequency, parameters)))


def pulse_response(width=1250e-12, edge=30e-12, start=200e-12, step=2e-12, points=65536, parameters=PARAMETERS):
    """Far-end differential response to a trapezoid pulse of unit incident amplitude.

    ``width`` is taken between the 50% points, as a SPICE pulse with pw = width - edge.
    The record must be long, because the lowest skin branch settles with a time constant
    of 30 ns and a short one folds that tail back onto the cursors.
    """
    if width <= edge or step <= 0 or points < 16:
        raise ChannelError("pulse must be wider than its edge, with a positive step")
    frequency = np.fft.rfftfreq(points, step)
    centre = start + edge + (width - edge) / 2
    spectrum = width * np.sinc(frequency * width) * np.sinc(frequency * edge) * np.exp(-2j * np.pi * frequency * centre)
    response = np.fft.irfft(data_s21(frequency, parameters) * spectrum, n=points) / step
    return np.arange(points) * step, response


# ngspice runs

def bench_text(source_p, source_n, analysis, vectors, output):
    """Deck around the channel with the data pair driven through 50 ohm and every other end in 50 ohm."""
    out = ["channel run", f".include {SPICE_PATH}"]
    out.append(f"vdp source_p 0 {source_p}")
    out.append(f"vdn source_n 0 {source_n}")
    out.append("rdp source_p data_near_p 50")
    out.append("rdn source_n data_near_n 50")
    out.append("xchannel " + " ".join(port_names()[:-1]) + " 0 channel")
    for name in port_names()[2:-1]:
        out.append(f"r{name} {name} 0 50")
    out += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", analysis]
    for name, expression in vectors.items():
        out.append(f"let {name} = {expression}")
    out += [f"wrdata {output} " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(out)


def run_ngspice(deck, folder, name="run"):
    """Run a deck in batch mode inside ``folder`` and return its log. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().lstrip().startswith(("error", "fatal"))]
    if result.returncode != 0 or errors:
        raise ChannelError(f"ngspice failed in {folder}: {errors[:3] or result.returncode}")
    return log


def read_table(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, checked against ``names``."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise ChannelError(f"{path}: no data")
    header = [word.lower() for word in rows[0]]
    if header != [name.lower() for name in names]:
        raise ChannelError(f"{path}: columns {header}, expected {list(names)}")
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as bad:
        raise ChannelError(f"{path}: {bad}") from bad
    if table.ndim != 2 or table.shape[1] != len(names):
        raise ChannelError(f"{path}: ragged rows")
    if not np.all(np.isfinite(table)):
        raise ChannelError(f"{path}: non-finite value")
    return {name: table[:, i] for i, name in enumerate(names)}


def spice_ac(folder, start=400e6, stop=400e6, points=1):
    """Far-end differential data and clock voltages of a differential AC run, 2 V of source EMF difference."""
    vectors = {}
    for pair in ("data", "clock"):
        difference = f"v({pair}_far_p) - v({pair}_far_n)"
        vectors[f"{pair}_re"] = f"real({difference})"
        vectors[f"{pair}_im"] = f"imag({difference})"
    deck = bench_text("dc 0 ac 1", "dc 0 ac 1 180", f"ac lin {points} {start:.6g} {stop:.6g}", vectors, "ac.txt")
    run_ngspice(deck, folder, "ac")
    table = read_table(Path(folder) / "ac.txt", ["frequency", *vectors])
    if len(table["frequency"]) != points:
        raise ChannelError(f"{len(table['frequency'])} AC points, expected {points}")
    return {
        "frequency": table["frequency"],
        "data": table["data_re"] + 1j * table["data_im"],
        "clock": table["clock_re"] + 1j * table["clock_im"],
    }


def spice_pulse(folder, width=1250e-12, edge=30e-12, start=200e-12, step=2e-12, stop=12e-9):
    """Far-end differential response to a pulse of 1 V incident differential amplitude (EMF of +1 V and -1 V).

    The run is bounded by its step count: more than twice stop / step accepted points raises.
    """
    pulse = f"{edge:.6g} {edge:.6g} {width - edge:.6g} 1"
    deck = bench_text(f"pulse(0 1 {start:.6g} {pulse})", f"pulse(0 -1 {start:.6g} {pulse})",
                      f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                      {"difference": "v(data_far_p) - v(data_far_n)"}, "pulse.txt")
    run_ngspice(deck, folder, "pulse")
    table = read_table(Path(folder) / "pulse.txt", ["time", "difference"])
    budget = 2 * stop / step
    if len(table["time"]) > budget:
        raise ChannelError(f"{len(table['time'])} time points, over the budget of {budget:.0f}")
    if table["time"][-1] < stop * (1 - 1e-6):
        raise ChannelError("transient ended early")
    time, index = np.unique(table["time"], return_index=True)
    return time, table["difference"][index]


# measurements

def loss_from_ac(far_difference, emf_difference=2.0):
    """Loss in dB from far-end differential voltages of an AC run and the source EMF difference.

    The incident differential wave is half the EMF difference, so 2 V of EMF gives loss = -20 log10 |far|.
    """
    far_difference = np.atleast_1d(np.asarray(far_difference, dtype=complex))
    if far_difference.size == 0 or not np.all(np.isfinite(far_difference)):
        raise ChannelError("missing or non-finite AC value")
    if not np.isfinite(emf_difference) or emf_difference == 0:
        raise ChannelError("no source")
    gain = np.abs(far_difference) / abs(emf_difference / 2)
    if np.any(gain == 0):
        raise ChannelError("no signal at the far end")
    return -20 * np.log10(gain)


def cursors(time, response, unit_interval=1250e-12, pre=1, post=2):
    """Peak and cursors of a pulse response, taken one unit interval apart around the peak.

    The peak time is refined by a parabola through the three samples around the largest one.
    """
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.ndim != 1 or time.shape != response.shape or len(time) < 3:
        raise ChannelError("time and response must be equal 1-d arrays of three or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(response))):
        raise ChannelError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise ChannelError("time must increase")
    peak_index = int(np.argmax(response))
    if peak_index in (0, len(time) - 1):
        raise ChannelError("peak at the edge of the record")
    t0, t1, t2 = time[peak_index - 1:peak_index + 2]
    v0, v1, v2 = response[peak_index - 1:peak_index + 2]
    if v1 <= 0:
        raise ChannelError("no positive pulse")
    curvature = (v0 - 2 * v1 + v2)
    shift = 0.5 * (v0 - v2) / curvature if curvature < 0 else 0.0
    peak_time = t1 + shift * 0.5 * (t2 - t0)
    peak = v1 - 0.25 * (v0 - v2) * shift
    result = {"peak": peak, "peak_time": peak_time}
    for k in list(range(-pre, 0)) + list(range(1, post + 1)):
        at = peak_time + k * unit_interval
        if at < time[0] or at > time[-1]:
            raise ChannelError(f"cursor {k} outside the record")
        result[f"cursor{k:+d}"] = float(np.interp(at, time, response))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="write or check circuits/channel.spice")
    parser.add_argument("--check", action="store_true", help="fail if the netlist differs from the generator")
    parser.add_argument("--output", type=Path, default=SPICE_PATH)
    arguments = parser.parse_args(argv)
    text = spice_text()
    if arguments.check:
        if not arguments.output.is_file() or arguments.output.read_text() != text:
            print(f"{arguments.output} is stale, rerun python3 -m hawserclock.channel", file=sys.stderr)
            return 1
        return 0
    arguments.output.write_text(text)
    fit = fit_branches()
    print(f"wrote {arguments.output}")
    print(f"loss_db_400mhz = {loss_db(400e6)[0]:.3f}")
    print(f"skin_fit_error = {fit['skin_error']:.4f}")
    print(f"dielectric_fit_error = {fit['dielectric_error']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
