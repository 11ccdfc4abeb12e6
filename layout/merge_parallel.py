"""Merge the parallel MOS fingers of an extracted netlist into one instance each.

Usage: merge_parallel.py EXTRACTED MERGED

Magic writes every finger and every unit of the drawn cells as a device of its own,
and each one costs the whole-circuit benches a PSP evaluation at every step. This
writes each group of sg13_lv MOS with the same nets and size once, with m set to the
group's size; as, ad, ps and pd become the group's mean, so their sums stay. Source and
drain are swapped where needed to group a flipped finger with its twin. Copies made
with m share one mismatch draw, as the schematic's do. HBTs, resistors, capacitors and
the wiring capacitance are written as they are.
"""
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREAS = ("as", "ad", "ps", "pd")


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text):
    out = []
    groups = OrderedDict()
    for line in logical_lines(text):
        words = line.split()
        model = next((w for w in words[1:] if w.lower() in MOS), None)
        if not words or not words[0].upper().startswith("X") or model is None:
            out.append(line)
            continue
        place = words.index(model)
        drain, gate, source, bulk = words[1:place]
        parameters = dict(w.split("=", 1) for w in words[place + 1:])
        if "m" in parameters or "ng" in parameters:
            sys.exit(f"merge_parallel: unexpected m or ng in: {line}")
        areas = {key: number(parameters.pop(key, "0")) for key in AREAS}
        if source < drain:
            drain, source = source, drain
            areas["as"], areas["ad"] = areas["ad"], areas["as"]
            areas["ps"], areas["pd"] = areas["pd"], areas["ps"]
        key = (model, drain, gate, source, bulk, tuple(sorted(parameters.items())))
        if key not in groups:
            groups[key] = [words[0], []]
            out.append(key)
        groups[key][1].append(areas)
    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        model, drain, gate, source, bulk, parameters = item
        name, members = groups[item]
        count = len(members)
        mean = {k: sum(a[k] for a in members) / count for k in AREAS}
        sizes = " ".join(f"{k}={v}" for k, v in parameters)
        areas = " ".join(f"{k}={mean[k]:.6g}" for k in AREAS)
        lines.append(f"{name} {drain} {gate} {source} {bulk} {model} {sizes} {areas} m={count}")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    with open(sys.argv[1]) as handle:
        text = handle.read()
    merged = merge(text)
    with open(sys.argv[2], "w") as handle:
        handle.write(f"* {sys.argv[1]} with parallel MOS merged, written by layout/merge_parallel.py\n")
        handle.write(merged)


if __name__ == "__main__":
    main()
