#!/usr/bin/env python3
"""Copy a liberty file, renamed, without the unconditional CLK internal_power
groups of sequential cells whose CLK pin also has conditional ones."""
import re
import sys


def block_end(text, start):
    depth = 0
    for index in range(text.index("{", start), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    sys.exit("clock_power_once: unbalanced braces")


def children(text, start, end, keyword):
    """Spans of the groups named keyword directly inside text[start:end]."""
    spans = []
    pattern = re.compile(r"\b" + keyword + r"\s*\(([^)]*)\)\s*\{")
    position = text.index("{", start) + 1
    while True:
        match = pattern.search(text, position, end)
        if not match:
            return spans
        group_end = block_end(text, match.start())
        spans.append((match.start(), group_end, match.group(1).strip().strip('"')))
        position = group_end


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: clock_power_once.py IN.lib OUT.lib")
    text = open(sys.argv[1]).read()
    library = re.search(r"\blibrary\s*\(", text)
    cuts = []
    for cell_start, cell_end, cell in children(text, library.start(), len(text), "cell"):
        body = text[cell_start:cell_end]
        if not re.search(r"\b(ff|latch|statetable)\s*\(", body):
            continue
        for pin_start, pin_end, pin in children(text, cell_start, cell_end, "pin"):
            if pin != "CLK":
                continue
            groups = children(text, pin_start, pin_end, "internal_power")
            plain = [g for g in groups if "when" not in text[g[0]:g[1]]]
            if len(plain) < len(groups):
                cuts += [(start, end, cell) for start, end, _ in plain]
    if not cuts:
        sys.exit("clock_power_once: no unconditional CLK group found")
    for start, end, cell in sorted(cuts, reverse=True):
        text = text[:start] + text[end:]
    # A library of the same name would be taken for the original by OpenSTA
    text = re.sub(r"\blibrary\s*\(\s*\"?([\w.]+)\"?\s*\)",
                  lambda match: f"library ({match.group(1)}_clock_once)", text, count=1)
    with open(sys.argv[2], "w") as out:
        out.write(text)
    cells = sorted({cell for _, _, cell in cuts})
    print(f"clock_groups_removed = {len(cuts)}")
    print("cells: " + " ".join(cells))


main()
