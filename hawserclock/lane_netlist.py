"""Nets of the lane's subcircuits, read from SPICE text."""

import re


class NetlistError(ValueError):
    pass


def subckt_ports(text, name):
    match = re.search(rf"^\s*\.subckt\s+{name}\s+(.*?)(?=^\s*[^+\s])", text + "\n.", re.M | re.I | re.S)
    if not match:
        raise NetlistError(f"no .subckt {name}")
    words = match.group(1).replace("\n+", " ").split()
    return [word.lower() for word in words if "=" not in word and word.lower() != "params:"]


def subckt_body(text, name):
    match = re.search(rf"^\s*\.subckt\s+{name}\b.*?$(.*?)^\s*\.ends", text, re.M | re.I | re.S)
    if not match:
        raise NetlistError(f"no .subckt {name}")
    return match.group(1)


def instances(body):
    """(name, cell, nets) of every x line in a subcircuit body, continuations joined."""
    joined = re.sub(r"\n\s*\+", " ", body)
    for line in joined.splitlines():
        words = [word.lower() for word in line.split("$")[0].split() if "=" not in word]
        if len(words) >= 3 and words[0].startswith("x"):
            yield words[0], words[-1], words[1:-1]


def sampling_clocks(text, body, port):
    """Clock nets, each with the edge that samples, of the flops inside body that take the input port.

    A kit flop takes the port on its d pin and samples on the rising edge of its clk pin. A
    transistor flop takes it through a clocked device, either a pass device whose channel
    touches the port or a device in series with one whose gate is the port. Its sample is
    taken as that device turns off: on the rising edge of a pmos gate and the falling edge
    of an nmos gate. Returns a set of (net, "rise" or "fall").
    """
    clocks = set()
    transistors = []
    for _, cell, nets in instances(body):
        kind = re.fullmatch(r"sg13_(lv|hv)_(nmos|pmos)", cell)
        if kind and len(nets) == 4:
            transistors.append((nets[0], nets[1], nets[2], "rise" if kind.group(2) == "pmos" else "fall"))
            continue
        try:
            pins = subckt_ports(text, cell)
        except NetlistError:
            continue
        if "d" in pins and "clk" in pins and len(pins) == len(nets) and nets[pins.index("d")] == port:
            clocks.add((nets[pins.index("clk")], "rise"))
    supplies = {"vdd", "vss", "0"}
    for drain, gate, source, edge in transistors:
        if gate != port and port in (drain, source):
            clocks.add((gate, edge))
    for drain, gate, source, _ in transistors:
        if gate != port:
            continue
        for node in {drain, source} - supplies:
            clocks.update((other_gate, other_edge) for other_drain, other_gate, other_source, other_edge in transistors
                          if other_gate != port and node in (other_drain, other_source))
    return clocks


def driving_devices(body, ports):
    """Name and model of the one transistor whose drain is each port, in the order of ports."""
    found = []
    for port in ports:
        devices = [(name, cell) for name, cell, nets in instances(body)
                   if re.fullmatch(r"sg13_(lv|hv)_(nmos|pmos)", cell) and nets[0] == port]
        if len(devices) != 1:
            raise NetlistError(f"{len(devices)} transistors drive {port}, one expected")
        found.append(devices[0])
    return found
