import argparse
import re
import sys

SUPPLIES = ("VDD", "VSS", "VSUB")
JUNCTIONS = ("ad", "pd", "as", "ps")
COUNTS = ("m", "mult")
SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    pass


# PARSING
def number(text, where):
    """A SPICE value, with its scale suffix if it has one (Magic writes 1.0131k)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise NetlistError(f"{where}: {text!r} is no number")
    value = float(match.group(1)) * SCALES[match.group(2) or ""]
    if value != value or value in (float("inf"), float("-inf")):
        raise NetlistError(f"{where}: {text!r} is no finite number")
    return value


def logical_lines(text):
    """Lines with their continuations joined, each with the number of its first physical line."""
    joined = []
    for number_, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number_}: continuation with no line before it")
            joined[-1][1] += " " + stripped[1:].strip()
        else:
            joined.append([number_, stripped])
    return joined


def read_netlist(text):
    """The one subcircuit of a flat extraction: its header, devices, other instances and capacitors."""
    header = None
    ended = False
    transistors, others, capacitors = [], [], []
    for number_, line in logical_lines(text):
        where = f"line {number_}"
        fields = line.split()
        word = fields[0].lower()
        if ended:
            raise NetlistError(f"{where}: text after .ends")
        if word == ".subckt":
            if header is not None:
                raise NetlistError(f"{where}: a second .subckt")
            if len(fields) < 2:
                raise NetlistError(f"{where}: .subckt with no name")
            header = line
            continue
        if header is None:
            raise NetlistError(f"{where}: {fields[0]!r} before .subckt")
        if word == ".ends":
            ended = True
            continue
        if word[0] == "c":
            if len(fields) != 4:
                raise NetlistError(f"{where}: capacitor line garbled")
            number(fields[3], where)
            capacitors.append(line)
        elif word[0] == "x":
            positional = [f for f in fields[1:] if "=" not in f]
            named = fields[1 + len(positional):]
            if any("=" not in f for f in named) or len(positional) < 2:
                raise NetlistError(f"{where}: instance line garbled")
            model = positional[-1]
            if "fet" not in model:
                others.append(line)
                continue
            if len(positional) != 5:
                raise NetlistError(f"{where}: transistor with {len(positional) - 1} terminals")
            parameters = {}
            for field in named:
                key, value = field.split("=", 1)
                if key.lower() in parameters:
                    raise NetlistError(f"{where}: {key} given twice")
                parameters[key.lower()] = value
            for key in ("w", "l"):
                if key not in parameters:
                    raise NetlistError(f"{where}: transistor with no {key}")
            values = {key: number(value, where) for key, value in parameters.items()
                      if key in ("w", "l") + JUNCTIONS + COUNTS}
            if values["w"] <= 0 or values["l"] <= 0:
                raise NetlistError(f"{where}: transistor of no size")
            rest = {key: value for key, value in parameters.items() if key not in ("w", "l") + JUNCTIONS + COUNTS}
            drain, gate, source, bulk = positional[:4]
            transistors.append({"name": fields[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
                                "model": model, "values": values, "rest": rest})
        else:
            raise NetlistError(f"{where}: unknown element {fields[0]!r}")
    if header is None:
        raise NetlistError("no .subckt")
    if not ended:
        raise NetlistError("no .ends")
    if not transistors:
        raise NetlistError("no transistors")
    return header, transistors, others, capacitors


# MERGING
def is_shorted_dummy(device):
    nets = {device["drain"], device["gate"], device["source"], device["bulk"]}
    if len(nets) == 1:
        return True
    return device["drain"] == device["gate"] == device["source"] and device["gate"] in SUPPLIES


def merge(transistors):
    """Parallel transistors written once with m and mult summed, and shorted dummies dropped.

    Copies may be drawn with drain and source exchanged, so the junctions follow the terminals
    and each merged device carries the mean of its copies' junctions."""
    groups = {}
    dropped = 0
    for device in transistors:
        if is_shorted_dummy(device):
            dropped += 1
            continue
        first, second = sorted((device["drain"], device["source"]))
        flipped = first != device["drain"]
        values = dict(device["values"])
        if flipped:
            for a, b in (("ad", "as"), ("pd", "ps")):
                if a in values or b in values:
                    values[a], values[b] = values.get(b), values.get(a)
        key = (device["model"], first, device["gate"], second, device["bulk"],
               round(values["w"], 6), round(values["l"], 6), tuple(sorted(device["rest"].items())),
               tuple(sorted(k for k, v in values.items() if k in JUNCTIONS and v is not None)))
        group = groups.setdefault(key, {"name": device["name"], "copies": 0, "m": 0.0, "mult": 0.0,
                                        "junctions": {}, "device": device})
        group["copies"] += 1
        group["m"] += values.get("m", 1.0)
        group["mult"] += values.get("mult", values.get("m", 1.0))
        for junction in JUNCTIONS:
            if values.get(junction) is not None:
                group["junctions"][junction] = group["junctions"].get(junction, 0.0) + values[junction]
    merged = []
    for key, group in groups.items():
        model, first, gate, second, bulk, width, length = key[:7]
        parameters = {junction: total / group["copies"] for junction, total in group["junctions"].items()}
        merged.append({"name": group["name"], "drain": first, "gate": gate, "source": second, "bulk": bulk,
                       "model": model, "w": width, "l": length, "junctions": parameters,
                       "rest": dict(key[7]), "m": group["m"], "mult": group["mult"], "copies": group["copies"]})
    return merged, dropped


def count(value):
    return str(int(value)) if value == int(value) else f"{value:g}"


def write_netlist(header, merged, others, capacitors):
    lines = ["* " + header.split()[1] + ", extracted by Magic, parallel transistors merged and shorted dummies dropped",
             header]
    for device in merged:
        junctions = " ".join(f"{k}={device['junctions'][k]:.6g}" for k in JUNCTIONS if k in device["junctions"])
        rest = " ".join(f"{k}={v}" for k, v in device["rest"].items())
        fields = [device["name"], device["drain"], device["gate"], device["source"], device["bulk"], device["model"],
                  junctions, rest, f"w={device['w']:g}", f"l={device['l']:g}",
                  f"m={count(device['m'])}", f"mult={count(device['mult'])}"]
        lines.append(" ".join(f for f in fields if f))
    lines.extend(others)
    lines.extend(capacitors)
    lines.append(".ends " + header.split()[1])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel transistors of a flat extraction")
    parser.add_argument("extracted", help="flat extracted netlist of one subcircuit")
    parser.add_argument("merged", help="netlist to write")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.extracted) as handle:
            header, transistors, others, capacitors = read_netlist(handle.read())
        merged, dropped = merge(transistors)
        text = write_netlist(header, merged, others, capacitors)
    except (OSError, NetlistError) as error:
        print(f"merge: FAIL: {arguments.extracted}: {error}", file=sys.stderr)
        return 1
    with open(arguments.merged, "w") as handle:
        handle.write(text)
    folded = sum(d["copies"] - 1 for d in merged)
    print(f"merge: {len(transistors)} transistors, {dropped} shorted dummies dropped, {folded} parallel copies "
          f"folded, {len(merged)} written; {len(others)} other instances and {len(capacitors)} capacitors kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
