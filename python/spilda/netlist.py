import re


def subcircuit_body(text, subckt):
    """Start and end of the body of subcircuit `subckt`: after its .subckt line, up to its .ends line."""
    if not isinstance(subckt, str) or not re.fullmatch(r"[A-Za-z_][\w.]*", subckt):
        raise ValueError(f"subckt must be a single word, not {subckt!r}")
    start = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s.*$", text, re.I | re.M)
    if not start:
        raise KeyError(f"the netlist has no subcircuit {subckt}")
    end = re.compile(rf"^\.ends(\s+{re.escape(subckt)})?\s*$", re.I | re.M).search(text, start.end())
    if not end:
        raise ValueError(f"the subcircuit {subckt} has no .ends")
    return start.end(), end.start()


def add_to_subcircuit(text, subckt, lines):
    """The netlist with `lines` added at the end of subcircuit `subckt`, just before its .ends."""
    _, end = subcircuit_body(text, subckt)
    return text[:end] + lines + text[end:]
