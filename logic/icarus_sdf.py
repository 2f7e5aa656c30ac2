#!/usr/bin/env python3
"""Cut an OpenSTA SDF down to the cell delays that Icarus can annotate."""
import re
import sys

DROPPED = {"INTERCONNECT", "COND", "TIMINGCHECK", "VOLTAGE", "PROCESS", "TEMPERATURE"}


def parse(text):
    tokens = re.findall(r'"[^"]*"|\(|\)|[^\s()"]+', text)
    stack = [[]]
    for token in tokens:
        if token == "(":
            stack.append([])
        elif token == ")":
            node = stack.pop()
            stack[-1].append(node)
        else:
            stack[-1].append(token)
    if len(stack) != 1 or len(stack[0]) != 1:
        sys.exit("icarus_sdf: unbalanced parentheses")
    return stack[0][0]


def keep(node):
    if not isinstance(node, list) or not node:
        return True
    if node[0] in DROPPED:
        return False
    # The design's own cell holds only wire delays, which are left out
    if node[0] == "CELL" and ["INSTANCE"] in node:
        return False
    return True


def prune(node):
    if not isinstance(node, list):
        return node
    children = [prune(child) for child in node if keep(child)]
    return children


def empty(node):
    return isinstance(node, list) and node and node[0] in ("DELAY", "ABSOLUTE") and all(
        empty(child) for child in node[1:])


def clean(node):
    if not isinstance(node, list):
        return node
    return [clean(child) for child in node if not empty(child)]


def write(node, depth=0):
    if not isinstance(node, list):
        return node
    inner = [write(child, depth + 1) for child in node]
    if any(isinstance(child, list) for child in node):
        pad = "\n" + " " * (depth + 1)
        return "(" + " ".join(i for i, c in zip(inner, node) if not isinstance(c, list)) + \
            "".join(pad + i for i, c in zip(inner, node) if isinstance(c, list)) + ")"
    return "(" + " ".join(inner) + ")"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: icarus_sdf.py IN.sdf OUT.sdf")
    tree = clean(prune(parse(open(sys.argv[1]).read())))
    paths = sum(1 for _ in re.finditer(r"\(IOPATH ", write(tree)))
    if paths == 0:
        sys.exit("icarus_sdf: no IOPATH left")
    with open(sys.argv[2], "w") as out:
        out.write(write(tree) + "\n")
    print(f"iopaths = {paths}")


main()
