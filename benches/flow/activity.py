# ------------------------------------------------------------------------------------------------
# activity.py  Register and port activity from a VCD, for OpenSTA
# ------------------------------------------------------------------------------------------------
"""Toggle densities and duties of every bit in a VCD, mapped onto the netlist's registers."""

import re

UNITS_PS = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6, "ms": 1e9, "s": 1e12}
REGISTER_CELL = re.compile(r"^\s*(sg13g2_\w*(?:df|lat)\w*)\s+(\\\S+|\w+)\s*\(", re.M)
NETS = {"wire", "reg", "logic", "bit"}
MIN_MAPPED = 0.95    # share of the netlist's registers that must find their bit


class ActivityError(Exception):
    pass


# ================================================================================================
# VCD
# ================================================================================================

def _bits(name, width, index):
    """Names of a variable's bits, most significant first."""
    if width == 1:
        return [name + (index or "")]
    found = re.fullmatch(r"\[(-?\d+):(-?\d+)\]", index or "")
    if not found:
        raise ActivityError(f"vector {name} of width {width} has no range")
    left, right = int(found.group(1)), int(found.group(2))
    step = -1 if left >= right else 1
    bits = [f"{name}[{i}]" for i in range(left, right + step, step)]
    if len(bits) != width:
        raise ActivityError(f"vector {name}: range {index} is not {width} bits")
    return bits


def read_vcd(path, top):
    """{bit name below scope top: (transitions, high_ps)}, and the window in ps (first to last time)."""
    try:
        text = open(path).read()
    except OSError as error:
        raise ActivityError(f"no VCD: {error}") from None
    head, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise ActivityError(f"{path}: no $enddefinitions")
    unit = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us|ms|s)\s+\$end", head)
    if not unit:
        raise ActivityError(f"{path}: no $timescale")
    scale = int(unit.group(1)) * UNITS_PS[unit.group(2)]

    # declarations
    scope, signals = [], {}
    for token in re.finditer(r"\$scope\s+\w+\s+(\S+)\s+\$end|(\$upscope)\s+\$end|"
                             r"\$var\s+(\w+)\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+(\[[^\]]*\]))?\s+\$end", head):
        kind, width, code, name, index = token.group(3, 4, 5, 6, 7)
        if token.group(1):
            scope.append(token.group(1))
        elif token.group(2):
            if not scope:
                raise ActivityError(f"{path}: $upscope without a scope")
            scope.pop()
        elif top in scope and kind in NETS:
            name = ".".join(scope[scope.index(top) + 1:] + [name])
            signals.setdefault(code, []).append(_bits(name, int(width), index))
    if not signals:
        raise ActivityError(f"{path}: no variable under scope {top}")

    # value changes
    value, since, counts = {}, {}, {}
    time, first = None, None
    for line in body.split("\n")[1:]:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            if not line[1:].isdigit():
                raise ActivityError(f"{path}: bad time {line!r}")
            time = int(line[1:])
            first = time if first is None else first
            continue
        if line[0] in "bB":
            bits, _, code = line[1:].partition(" ")
        elif line[0] in "01xzXZ":
            bits, code = line[0], line[1:]
        elif line[0] in "rRs":
            continue
        else:
            raise ActivityError(f"{path}: unreadable line {line!r}")
        changed = signals.get(code.strip(), [])
        if changed and time is None:
            raise ActivityError(f"{path}: a value of {changed[0][0]} before the first time")
        for names in changed:
            padded = bits.lower().rjust(len(names), bits[0].lower() if bits[0] in "xzXZ" else "0")
            if len(padded) != len(names):
                raise ActivityError(f"{path}: {len(bits)} bits for {len(names)} in {line!r}")
            for bit, level in zip(names, padded):
                old = value.get(bit)
                count = counts.setdefault(bit, [0, 0])
                if old == "1":
                    count[1] += time - since[bit]
                if old is not None and old != level and old in "01" and level in "01":
                    count[0] += 1
                value[bit], since[bit] = level, time
    if first is None or time <= first:
        raise ActivityError(f"{path}: no time span")
    for bit, level in value.items():
        if level == "1":
            counts[bit][1] += time - since[bit]
    window = (time - first) * scale
    return {bit: (count[0], count[1] * scale) for bit, count in counts.items()}, window


# ================================================================================================
# Netlist registers
# ================================================================================================

def registers(netlist_text):
    """{instance: cell} of every flip-flop and latch in a Verilog netlist."""
    found = {}
    for cell, name in REGISTER_CELL.findall(netlist_text):
        found[name[1:] if name.startswith("\\") else name] = cell
    return found


def register_bit(instance):
    """The RTL bit a synthesised register holds (u_seq.kf[3]$_DFFE_PN0P_ -> u_seq.kf[3]), or None."""
    found = re.fullmatch(r"(.+?)\$_\w+", instance)
    return found.group(1) if found else None


def tcl(counts, window_ps, netlist_text, min_mapped=MIN_MAPPED):
    """set_power_activity lines for the registers' outputs, and (mapped, total) registers."""
    lines, total = [], registers(netlist_text)
    if not total:
        raise ActivityError("the netlist has no register")

    # A register with a bit outside its RTL range was renamed by synthesis, so none of its bits is trusted.
    bits = {instance: register_bit(instance) for instance in total}
    renamed = {re.sub(r"\[\d+\]$", "", bit) for bit in bits.values() if bit and bit not in counts}
    for instance in sorted(total):
        bit = bits[instance]
        if bit not in counts or re.sub(r"\[\d+\]$", "", bit) in renamed:
            continue
        transitions, high_ps = counts[bit]
        density = transitions / (window_ps * 1e-3)          # per ns, the Liberty time unit
        duty = min(max(high_ps / window_ps, 0.0), 1.0)
        pin = "{" + instance.replace("[", "\\[").replace("]", "\\]") + "/Q}"
        lines.append(f"set_power_activity -pins [get_pins {pin}] -density {density:.6g} -duty {duty:.4f}")
    if len(lines) < min_mapped * len(total):
        raise ActivityError(f"only {len(lines)} of {len(total)} registers found their bit in the VCD")
    return lines, (len(lines), len(total))
