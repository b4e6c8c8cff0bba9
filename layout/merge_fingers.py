#!/usr/bin/env python3
"""Merge the fingers of each extracted MOSFET back into one multi-finger device."""
import argparse
import re
from collections import defaultdict

# Magic writes one device a finger, so the 20 finals came out as about 1,400 MOSFETs and slowed every
# bench that holds the core. Fingers in parallel (same gate, body, model, length and finger width, with
# the same pair of source and drain nets) become one device with nf fingers and summed junctions.


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.lower())
    if not found:
        raise ValueError(f"cannot read the value {text!r}")
    return float(found[1]) * SCALE.get(found[2], 1.0)


def parse(line):
    words = line.split()
    values = dict(word.split("=", 1) for word in words if "=" in word)
    plain = [word for word in words if "=" not in word]
    return plain[0], plain[1:-1], plain[-1], values


def merge(lines):
    kept, groups, order = [], defaultdict(list), []
    for line in lines:
        if line[:1] in "Xx" and re.search(r"\w+fet_\w+", line):
            name, nodes, model, values = parse(line)
            drain, gate, source, body = nodes
            key = (model, gate, body, frozenset((drain, source)), values["l"], values["w"])
            if key not in groups:
                order.append(key)
                kept.append(key)
            groups[key].append((drain, source, values))
        else:
            kept.append(line)

    merged = []
    for item in kept:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        model, gate, body, _, length, width = item
        fingers = groups[item]
        drain, source = fingers[0][0], fingers[0][1]
        sums = dict.fromkeys(("ad", "as", "pd", "ps"), 0.0)
        for finger_drain, _, values in fingers:
            same = finger_drain == drain
            sums["ad"] += number(values["ad" if same else "as"])
            sums["as"] += number(values["as" if same else "ad"])
            sums["pd"] += number(values["pd" if same else "ps"])
            sums["ps"] += number(values["ps" if same else "pd"])
        count = len(fingers)
        total = number(width) * count
        merged.append(f"Xm{len(merged)} {drain} {gate} {source} {body} {model} w={total:.6g} l={length} nf={count} "
                      + " ".join(f"{key}={value:.6g}" for key, value in sums.items()))
    return merged


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("out")
    args = parser.parse_args()
    lines = open(args.extracted).read().splitlines()
    merged = merge(lines)
    before = sum(1 for line in lines if re.search(r"\w+fet_\w+", line))
    after = sum(1 for line in merged if re.search(r"\w+fet_\w+", line))
    open(args.out, "w").write("\n".join(merged) + "\n")
    print(f"{args.out}: {before} MOSFET fingers merged into {after} devices")


if __name__ == "__main__":
    main()
