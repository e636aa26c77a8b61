#!/usr/bin/env python3
#------------------------------------------------------------------------------
# merge_fingers.py  parallel fingers of an extraction as one device
#------------------------------------------------------------------------------
"""Parallel fingers of Magic's flat netlist as kit devices with mult=N m=N. The kit scales
mismatch by 1/sqrt(l w mult), so mult is written beside m."""
import argparse
import pathlib
import re
import sys

KIT = re.compile(r"^sky130_fd_pr__(nfet|pfet)\w*$|^sky130_fd_pr__cap_mim\w*$", re.I)
NODES = {"mos": 4, "cap": 2}
JUNCTION = ("ad", "as", "pd", "ps")
MULTIPLIER = ("m", "mult")


class MergeError(ValueError):
    pass


def number(text, where):
    """A SPICE number with an optional scale suffix."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.lower())
    if not m:
        raise MergeError(f"{where}: {text!r} is not a number")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}[m.group(2)]
    return float(m.group(1)) * scale


def logical(text):
    """Lines with their + continuations joined, comments and blanks kept as they are."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out and not out[-1].lstrip().startswith("*"):
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


class Device:
    def __init__(self, line):
        words = line.split()
        self.name = words[0]
        models = [i for i, w in enumerate(words[1:], 1) if "=" not in w and KIT.match(w)]
        if len(models) != 1:
            raise MergeError(f"{self.name}: no kit model in {line!r}")
        at = models[0]
        self.model = words[at]
        self.kind = "cap" if "cap_mim" in self.model.lower() else "mos"
        self.nodes = words[1:at]
        if len(self.nodes) != NODES[self.kind]:
            raise MergeError(f"{self.name}: {len(self.nodes)} nodes for a {self.model}")
        self.params = {}
        for w in words[at + 1:]:
            key, eq, value = w.partition("=")
            if not eq or not key or not value:
                raise MergeError(f"{self.name}: parameter {w!r} has no value")
            self.params[key.lower()] = number(value, self.name)
        m = self.params.pop("m", None)
        mult = self.params.pop("mult", None)
        if m is not None and mult is not None and m != mult:
            raise MergeError(f"{self.name}: m={m:g} and mult={mult:g} differ")
        self.count = m if m is not None else (mult if mult is not None else 1.0)
        for key in ("w", "l"):
            if key not in self.params:
                raise MergeError(f"{self.name}: no {key}")

    def key(self):
        """Devices with equal keys are parallel fingers of one device."""
        sizes = tuple(sorted((k, v) for k, v in self.params.items() if k not in JUNCTION))
        if self.kind == "cap":
            return (self.model.lower(), tuple(self.nodes), sizes)
        d, g, s, b = self.nodes
        return (self.model.lower(), g, b, tuple(sorted((d, s))), sizes)


def merge_group(devices):
    """One device line for parallel fingers: their count as mult and m, junctions averaged."""
    first = devices[0]
    total = sum(d.count for d in devices)
    params = dict(first.params)
    if first.kind == "mos":
        drain, source = first.key()[3]
        sums = dict.fromkeys(JUNCTION, 0.0)
        for d in devices:
            flip = d.nodes[0] != drain
            for key, other in (("ad", "as"), ("pd", "ps"), ("as", "ad"), ("ps", "pd")):
                sums[key] += d.count * d.params.get(other if flip else key, 0.0)
        for key in JUNCTION:
            if any(key in d.params for d in devices):
                params[key] = sums[key] / total
        nodes = [drain, first.nodes[1], source, first.nodes[3]]
    else:
        nodes = first.nodes
    words = [first.name] + nodes + [first.model]
    if total != 1:
        count = f"{total:g}"
        words += [f"mult={count}", f"m={count}"]
    words += [f"{k}={v:.6g}" for k, v in params.items()]
    return " ".join(words)


def merge(text, source="magic"):
    """Return (merged netlist text, devices in, devices out)."""
    lines = logical(text)
    groups, order, where = {}, [], {}
    for i, line in enumerate(lines):
        if not line.strip() or line.lstrip()[0] in "*.":
            continue
        if line.lstrip()[0] in "xX":
            dev = Device(line.strip())
            k = dev.key()
            if k not in groups:
                groups[k] = []
                order.append(k)
                where[i] = k
            groups[k].append(dev)
        elif line.lstrip()[0] not in "cC":
            raise MergeError(f"line {i + 1}: {line.split()[0]} is neither a kit device nor a "
                             "wiring capacitor")

    out = []
    placed = set()
    for i, line in enumerate(lines):
        stripped = line.strip()
        if stripped and stripped[0] in "xX":
            k = where.get(i)
            if k is not None and k not in placed:
                out.append(merge_group(groups[k]))
                placed.add(k)
            continue
        out.append(line)
        if i == 0 and stripped.startswith("*"):
            out.append(f"* parallel fingers merged into kit devices with mult=N m=N by "
                       f"layout/merge_fingers.py (generated from the {source} netlist)")
    devices_in = sum(len(g) for g in groups.values())
    return "\n".join(out) + "\n", devices_in, len(groups)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("source", type=pathlib.Path, help="netlist from signoff extract")
    ap.add_argument("target", type=pathlib.Path, help="merged netlist")
    args = ap.parse_args(argv)
    try:
        text, n_in, n_out = merge(args.source.read_text(), str(args.source))
    except (OSError, MergeError) as e:
        print(f"merge_fingers: {e}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(text)
    wires = sum(1 for l in text.splitlines() if l[:1] in "cC")
    print(f"{args.target}: {n_in} devices merged into {n_out}, {wires} wiring capacitors kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
