"""Device lines of a cell, read from the netlist that signoff hands the bench."""
import re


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


def pick(lines, pattern, expect_at_least=1):
    """The lines whose instance name matches pattern (a regular expression on the name)."""
    chosen = [line for line in lines if re.fullmatch(pattern, line.split()[0])]
    if len(chosen) < expect_at_least:
        raise ValueError("no instance matches %s" % pattern)
    return chosen
