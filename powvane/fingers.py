"""Multi-finger devices from an extracted netlist."""

import argparse
import pathlib
import sys

# kit MOS devices, whose subcircuits take ng and the summed junction areas
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
AREAS = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class FingerError(Exception):
    """A netlist that can't be read."""


def number(text, where):
    try:
        if text[-1].lower() in UNITS:
            return float(text[:-1]) * UNITS[text[-1].lower()]
        return float(text)
    except (ValueError, IndexError):
        raise FingerError(f"{where}: not a number: {text!r}") from None


def logical_lines(path):
    """Return (line number, text) of each line with its continuations joined."""
    lines = []
    for number_, text in enumerate(path.read_text().splitlines(), start=1):
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((number_, text))
    return lines


def device(words, where):
    """Return (key, name, parameters, flipped) of one MOS instance, with drain and source in name order."""
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise FingerError(f"{where}: can't read the parameter {word!r}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l", *AREAS):
        if key not in parameters:
            raise FingerError(f"{where}: {name} has no {key}")
        number(parameters[key], where)
    if "ng" in parameters and number(parameters["ng"], where) != 1:
        raise FingerError(f"{where}: {name} already has ng={parameters['ng']}")
    flipped = source < drain
    low, high = sorted((drain, source))
    rest = tuple(sorted((key, value) for key, value in parameters.items() if key not in ("w", *AREAS)))
    return (low, gate, high, bulk, model, parameters["w"], rest), name, parameters, flipped


def merged(key, fingers, where):
    """One instance line for the fingers of one key, with the width, ng and junction areas summed."""
    low, gate, high, bulk, model, width, rest = key
    name = fingers[0][0]
    totals = {area: 0.0 for area in AREAS}
    for _, parameters, flipped in fingers:
        for area, other in AREAS.items():
            totals[area] += number(parameters[other if flipped else area], where)
    count = len(fingers)
    words = [name, low, gate, high, bulk, model, f"w={number(width, where) * count:.6g}", f"ng={count}"]
    words += [f"{area}={totals[area]:.6g}" for area in ("ad", "pd", "as", "ps")]
    words += [f"{key_}={value}" for key_, value in rest]
    return " ".join(words)


def merge(path):
    """Return the netlist's lines with parallel fingers of one kit device merged, and the counts."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FingerError(f"{path}: no such netlist")
    lines = logical_lines(path)
    groups, order = {}, []
    for number_, text in lines:
        words = text.split()
        where = f"{path}:{number_}"
        if words and words[0][0] in "Xx" and len(words) >= 6 and words[5] in MOS:
            key, name, parameters, flipped = device(words, where)
            if key not in groups:
                groups[key] = []
                order.append(("device", key, where))
            groups[key].append((name, parameters, flipped))
        else:
            order.append(("line", text, where))
    if not groups:
        raise FingerError(f"{path}: no kit MOS device found")
    out = [merged(item, groups[item], where) if kind == "device" else item for kind, item, where in order]
    fingers = sum(len(fingers) for fingers in groups.values())
    return out, fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel fingers of an extracted netlist into ng devices.")
    parser.add_argument("netlist")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        lines, fingers, devices = merge(args.netlist)
    except FingerError as error:
        sys.exit(f"fingers: {error}")
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print(f"fingers: {fingers} fingers of {args.netlist} into {devices} devices in {out}")


if __name__ == "__main__":
    main()
