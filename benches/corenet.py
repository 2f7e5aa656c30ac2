"""The core in the netlist that signoff hands a command bench."""

import re


class NetlistError(Exception):
    pass


def core_body(netlist):
    found = re.findall(r"(?ims)^\.subckt\s+core\b.*?^\.ends\b", netlist)
    if len(found) != 1:
        raise NetlistError(f"the netlist defines core {len(found)} times, not once")
    return found[0]


def core_node(netlist, path):
    """The name of a node of the core's cells seen from the instance xcore.

    signoff hands over the core either as its SPICE join of cells or extracted
    flat, where the net n of instance x1 becomes x1_n, so a bench's probe has to
    follow the netlist that it got.
    """
    body = core_body(netlist)
    instance, _, node = path.partition(".")
    if not instance or not node or "." in node:
        raise NetlistError(f"{path!r} is not INSTANCE.NODE")
    if re.search(rf"(?im)^{re.escape(instance)}\s", body):
        return f"xcore.{path}"
    flat = f"{instance}_{node}"
    if not re.search(rf"(?i)(?<![\w.]){re.escape(flat)}(?![\w.])", body):
        raise NetlistError(f"the core has neither an instance {instance} nor a node {flat}")
    return f"xcore.{flat}"


def drop_core_include(deck):
    """A deck without its include of spice/core.spice, since the netlist holds core."""
    text, count = re.subn(r"(?im)^\.include\s+\S*\bcore\.spice[ \t]*\n", "", deck)
    if count != 1:
        raise NetlistError(f"the deck includes core.spice {count} times, not once")
    return text


def follow_core(deck, netlist):
    """A deck with every xcore.INSTANCE.NODE named as the netlist has it."""
    return re.sub(r"(?i)(?<![\w.])xcore\.(\w+\.\w+)(?![\w.])",
                  lambda match: core_node(netlist, match.group(1)), deck)
