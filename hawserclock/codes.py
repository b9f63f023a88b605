"""Steer and de-emphasis codes as the CMOS lines that the transistor blocks take."""

STEER_CODES = 64
DETECTORS = 4
UNITS = 8
DEEMPH_CODES = 16
SELECTS = 4


def _check_code(code, count, name):
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"{name} code must be an int, got {code!r}")
    if not 0 <= code < count:
        raise ValueError(f"{name} code {code} outside 0..{count - 1}")


def steer_units(code):
    """Units and sign of each phase detector for a steer code, as [(units, sign)] * 4."""
    _check_code(code, STEER_CODES, "steer")
    sector, weight = code >> 3, code & 7
    detectors = [(0, 0)] * DETECTORS
    for virtual, units in ((sector, UNITS - weight), ((sector + 1) % 8, weight)):
        if units:
            detectors[virtual % DETECTORS] = (units, int(virtual >= DETECTORS))
    return detectors


def steer_lines(code):
    """The 36 lines of a steer code, in the port order of the pll (w lines, then signs)."""
    lines = {}
    detectors = steer_units(code)
    for index, (units, _) in enumerate(detectors):
        for bit in range(UNITS):
            lines[f"pd{index}_w{bit}"] = int(bit < units)
    for index, (_, sign) in enumerate(detectors):
        lines[f"pd{index}_sign"] = sign
    return lines


def deemph_lines(code):
    """Driver selects for a de-emphasis code k: sel0..sel3 are its binary word, sel_b weighing 2**b segments."""
    _check_code(code, DEEMPH_CODES, "deemph")
    return {f"sel{bit}": (code >> bit) & 1 for bit in range(SELECTS)}
