"""Device lines of a cell, read from the netlist that signoff hands the bench."""


def subckt_lines(netlist_path, cell):
    """The instance lines of .subckt CELL, continuation lines joined."""
    lines = []
    inside = False
    for raw in open(netlist_path):
        line = raw.rstrip("\n")
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            continue
        if inside and head == ".ends":
            break
        if not inside or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    if not inside:
        raise ValueError("no .subckt %s in %s" % (cell, netlist_path))
    return lines


def device(line):
    """(model, nodes) of an instance line: a subcircuit call's model is its last word
    before the parameters; a bare C or R element's is its letter."""
    words = line.split()
    kind = words[0][0].upper()
    if kind == "X":
        tokens = [word for word in words[1:] if "=" not in word]
        return tokens[-1], tokens[:-1]
    return kind, words[1:3]


def pick_device(lines, model, first_nodes, expect_at_least=1):
    """The instances of MODEL whose first nodes are FIRST_NODES, in either order for two
    (a capacitor or resistor) and in order otherwise."""
    chosen = []
    for line in lines:
        kind, nodes = device(line)
        head = nodes[:len(first_nodes)]
        same = sorted(head) == sorted(first_nodes) if len(first_nodes) == 2 else head == list(first_nodes)
        if kind.lower() == model.lower() and same:
            chosen.append(line)
    if len(chosen) < expect_at_least:
        raise ValueError("no %s on %s" % (model, " ".join(first_nodes)))
    return chosen


def pick_within(lines, allowed, touching, expect_at_least=1):
    """Every instance, extracted wiring capacitors included, whose nodes all lie in ALLOWED
    and that touches a node of TOUCHING."""
    chosen = []
    for line in lines:
        _, nodes = device(line)
        if set(nodes) <= set(allowed) and set(nodes) & set(touching):
            chosen.append(line)
    if len(chosen) < expect_at_least:
        raise ValueError("fewer than %d instances within %s" % (expect_at_least, " ".join(sorted(allowed))))
    return chosen
