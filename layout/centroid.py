import argparse
import math
import shlex
import sys

SUPPLIES = ("VDD", "VSS", "VSUB")
CASCODE_GATES = ("PCAS", "NCAS")
MIN_LENGTH_UM = 15.0     # stack segments are 17 to 20 um; the OTA's longest devices are 10 um
TOLERANCE_UM = 0.1
ROW_UM = 0.5             # segments of one row share their gate centre's y; rows stand 6 um apart


class ExtractionError(Exception):
    pass


# EXTRACTION
def read_devices(text):
    """Transistors of a flat Magic .ext as dicts of model, gate centre, size and nets."""
    unit = None
    devices = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("scale "):
            fields = line.split()
            if len(fields) != 4:
                raise ExtractionError(f"line {number}: scale line garbled")
            unit = float(fields[3]) * 1e-8
        if not line.startswith("device "):
            continue
        try:
            fields = shlex.split(line)
        except ValueError as error:
            raise ExtractionError(f"line {number}: {error}") from error
        if len(fields) < 3 or fields[1] != "msubckt":
            continue
        if unit is None:
            raise ExtractionError(f"line {number}: device before the scale line")
        try:
            x, y = int(fields[3]), int(fields[4])
            sizes = {}
            rest = fields[7:]
            while rest and "=" in rest[0]:
                key, value = rest.pop(0).split("=", 1)
                sizes[key] = float(value)
            length, width = sizes["l"] * unit, sizes["w"] * unit
            gate = rest[1]
            terminals = [rest[4], rest[7]]
        except (IndexError, KeyError, ValueError) as error:
            raise ExtractionError(f"line {number}: device line garbled") from error
        if length <= 0 or width <= 0:
            raise ExtractionError(f"line {number}: device of no size")
        # Magic places a device at the lower left of its gate; every gate here runs along x
        devices.append({"model": fields[2], "x": x * unit + length / 2, "y": y * unit + width / 2,
                        "l": length, "w": width, "gate": gate, "terminals": terminals})
    if unit is None:
        raise ExtractionError("no scale line")
    if not devices:
        raise ExtractionError("no transistors")
    return devices


# ROLES
def is_dummy(device):
    return device["gate"] in SUPPLIES and all(net == device["gate"] for net in device["terminals"])


def stacks(devices):
    """Group the long segments into series stacks, each with the drain net of its cascode.

    The parallel units of a role are strapped node by node, so a role is one group."""
    long = [d for d in devices if d["l"] >= MIN_LENGTH_UM and d["gate"] not in SUPPLIES]
    touches = {}
    for index, device in enumerate(devices):
        for net in device["terminals"]:
            touches.setdefault(net, []).append(index)

    # a node inside a stack joins long segments and nothing else, and is no supply
    parent = {id(d): id(d) for d in long}
    members = {id(d): d for d in long}

    def root(key):
        while parent[key] != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    for net, indices in touches.items():
        ends = [devices[i] for i in indices]
        if net not in SUPPLIES and len(ends) >= 2 and all(id(d) in parent for d in ends):
            for end in ends[1:]:
                parent[root(id(end))] = root(id(ends[0]))

    groups = {}
    for key in parent:
        groups.setdefault(root(key), []).append(members[key])

    result = []
    for segments in groups.values():
        drains = set()
        for segment in segments:
            for net in segment["terminals"]:
                for index in touches[net]:
                    cascode = devices[index]
                    if cascode["gate"] in CASCODE_GATES and cascode["model"] == segment["model"]:
                        drains.update(n for n in cascode["terminals"] if n != net)
        gates = {s["gate"] for s in segments}
        if len(gates) != 1 or len(drains) != 1:
            where = ", ".join(f"({s['x']:.2f}, {s['y']:.2f})" for s in segments[:3])
            raise ExtractionError(f"stack at {where} has gates {sorted(gates)} and cascode drains {sorted(drains)}")
        units = sum(any(net in SUPPLIES for net in s["terminals"]) for s in segments)
        result.append({"model": segments[0]["model"], "gate": gates.pop(), "drain": drains.pop(),
                       "units": units, "segments": segments})
    return result


def centroid(segments):
    area = sum(s["w"] * s["l"] for s in segments)
    return (sum(s["x"] * s["w"] * s["l"] for s in segments) / area,
            sum(s["y"] * s["w"] * s["l"] for s in segments) / area)


def roles(devices):
    """Centroid of every role against the masters of its polarity.

    The masters are the stacks whose cascode drains onto their own gate net."""
    grouped = {}
    for stack in stacks(devices):
        key = (stack["model"], stack["gate"], stack["drain"])
        grouped.setdefault(key, []).append(stack)
    masters = {}
    for (model, gate, drain), members in grouped.items():
        if gate == drain:
            if model in masters:
                raise ExtractionError(f"two master roles of {model}")
            masters[model] = members
    rows = []
    for (model, gate, drain), members in sorted(grouped.items()):
        if gate == drain:
            continue
        if model not in masters:
            raise ExtractionError(f"no masters for the {model} role on {gate}")
        master_x, master_y = centroid([s for m in masters[model] for s in m["segments"]])
        x, y = centroid([s for m in members for s in m["segments"]])
        rows.append({"model": model, "gate": gate, "drain": drain, "units": sum(m["units"] for m in members),
                     "masters": sum(m["units"] for m in masters[model]), "dx": x - master_x, "dy": y - master_y,
                     "offset": math.hypot(x - master_x, y - master_y)})
    for model in masters:
        if not any(r["model"] == model for r in rows):
            raise ExtractionError(f"masters of {model} mirror into no unit")
    if not rows:
        raise ExtractionError("no mirror roles found")
    return rows


# DUMMIES
def columns(devices):
    """Rows of long segments of each model from the bottom up, with their unit and dummy segments.

    A dummy has its gate and both terminals on one supply. Long devices of neither kind, such
    as the IREF pass device, stand outside the columns."""
    found = {}
    for device in devices:
        if device["l"] < MIN_LENGTH_UM:
            continue
        if is_dummy(device):
            kind = "dummies"
        elif device["gate"] not in SUPPLIES:
            kind = "units"
        else:
            continue
        found.setdefault(device["model"], []).append((device["y"], kind))
    result = {}
    for model, segments in found.items():
        rows = []
        for y, kind in sorted(segments):
            if not rows or y - rows[-1]["y"] > ROW_UM:
                rows.append({"y": y, "units": 0, "dummies": 0})
            rows[-1][kind] += 1
        result[model] = rows
    return result


def dummy_ends(devices):
    """Each column must end in a dummy row at both ends, as long as its longest unit row."""
    checks = []
    for model, rows in sorted(columns(devices).items()):
        longest = max(row["units"] for row in rows)
        if longest == 0:
            raise ExtractionError(f"column of {model} holds dummies only")
        for end, row in (("bottom", rows[0]), ("top", rows[-1])):
            ok = row["units"] == 0 and row["dummies"] >= longest
            checks.append({"model": model, "end": end, "y": row["y"], "dummies": row["dummies"],
                           "units": row["units"], "needed": longest, "ok": ok})
    return checks


def main(argv=None):
    parser = argparse.ArgumentParser(description="Centroid of each DAC role against its masters")
    parser.add_argument("ext", help="flat Magic .ext of the core")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_UM, help="um")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.ext) as handle:
            devices = read_devices(handle.read())
        rows = roles(devices)
        ends = dummy_ends(devices)
    except (OSError, ExtractionError) as error:
        print(f"centroid: FAIL: {error}")
        return 1
    failed = 0
    for end in ends:
        verdict = "ok" if end["ok"] else "FAIL"
        failed += verdict == "FAIL"
        print(f"centroid: {end['model']} column {end['end']} row at {end['y']:.2f} um: {end['dummies']} dummy and "
              f"{end['units']} unit segments, {end['needed']} dummies needed {verdict}")
    for row in rows:
        verdict = "ok" if row["offset"] <= arguments.tolerance else "FAIL"
        failed += verdict == "FAIL"
        print(f"centroid: {row['model']} gate {row['gate']} drain {row['drain']}: {row['units']} units against "
              f"{row['masters']} masters, off by {row['dx']:+.3f}, {row['dy']:+.3f} um ({row['offset']:.3f}) {verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
