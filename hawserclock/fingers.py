"""Parallel fingers of an extracted netlist given to ngspice as one device with m."""

import re
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
AREAS = ("ad", "as", "pd", "ps")


class FingerError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip(), re.I)
    if not match:
        raise FingerError(f"not a number: {text}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def device(line):
    """Nets, model and parameters of a plain MOS line, or None for any other line."""
    if re.search(r"[$;]", line):
        return None
    words = line.split()
    if len(words) < 6 or words[0][0] not in "xXmM" or not MOS.match(words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise FingerError(f"a device parameter without a value: {line}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    return words[0], words[1:5], words[5], parameters


def merge_block(lines):
    """One subcircuit body: parallel fingers folded into the first of them."""
    groups, order, kept = {}, [], []
    for index, line in enumerate(lines):
        parsed = device(line)
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if parsed is None or following.lstrip().startswith("+") or not all(key in parsed[3] for key in AREAS):
            kept.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = parsed
        first, second = sorted((drain, source))
        rest = tuple(sorted((key, value) for key, value in parameters.items() if key not in AREAS + ("m",)))
        key = (model.lower(), gate, bulk, first, second, rest)
        count = number(parameters.get("m", "1"))
        if count <= 0:
            raise FingerError(f"a device with m = {count:g}: {line}")
        ad, area_s, pd, ps = (number(parameters[key]) for key in AREAS)
        sides = (ad, pd, area_s, ps) if drain == first else (area_s, ps, ad, pd)
        if key not in groups:
            groups[key] = {"name": name, "model": model, "rest": rest, "count": 0.0, "sums": [0.0] * 4,
                           "sourced": False, "line": line, "fingers": 0}
            order.append(key)
            kept.append(key)
        group = groups[key]
        group["count"] += count
        group["fingers"] += 1
        group["sourced"] = group["sourced"] or area_s != 0
        group["sums"] = [total + count * value for total, value in zip(group["sums"], sides)]

    text = []
    for item in kept:
        if isinstance(item, str):
            text.append(item)
            continue
        group = groups[item]
        # the model gives a device with as=0 a source junction of its own, which a mean area would not keep
        if group["fingers"] > 1 and not group["sourced"]:
            raise FingerError(f"every finger has zero source area: {group['line']}")
        _, gate, bulk, first, second, rest = item
        ad, pd, area_s, ps = (total / group["count"] for total in group["sums"])
        words = [group["name"], first, gate, second, bulk, group["model"]]
        words += [f"{key}={value}" for key, value in rest]
        words += [f"ad={ad:.9g}", f"pd={pd:.9g}", f"as={area_s:.9g}", f"ps={ps:.9g}", f"m={group['count']:.9g}"]
        text.append(" ".join(words))
    return text, len(order)


def merge_fingers(text):
    """The netlist with parallel MOS fingers of each subcircuit merged; returns it and the device counts.

    Fingers merge when they share model, gate, bulk, the two channel nets and every parameter but
    m and the junction areas and perimeters. The merged device takes the summed m and the m-weighted
    mean areas and perimeters with each finger's drain side put on the same net, so its current,
    charge and junction capacitance are those of the fingers together.
    """
    lines = text.split("\n")
    out, body, inside = [], [], False
    for line in lines:
        head = line.strip().lower()
        if head.startswith(".subckt"):
            if inside:
                raise FingerError("a subcircuit starts inside another")
            inside, body = True, []
            out.append(line)
        elif head.startswith(".ends"):
            if not inside:
                raise FingerError(".ends without .subckt")
            merged, _ = merge_block(body)
            out.extend(merged)
            out.append(line)
            inside = False
        elif inside:
            body.append(line)
        else:
            out.append(line)
    if inside:
        raise FingerError("the netlist ends inside a subcircuit")
    result = "\n".join(out)
    return result, count_devices(text), count_devices(result)


def count_devices(text):
    return sum(1 for line in text.split("\n") if device(line) is not None)


def simulation_netlist(source, folder):
    """A merged copy of ``source`` in ``folder`` for ngspice, with the device counts before and after."""
    text, before, after = merge_fingers(Path(source).read_text())
    path = Path(folder) / "cells_merged.spice"
    path.write_text(text)
    return path, before, after
