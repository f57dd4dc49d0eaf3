# Zebrel DCO points

from pathlib import Path

from zebrel_bench import BenchError, fill, say

POINT_DECK = Path(__file__).resolve().parent / "dco_point.spice"
UNITS = 63
UNIT_CELLS = ("zebrel_dco_coarse", "zebrel_dco_fine")
# Largest sum of level differences between the sources of merged enables that still counts as one level
SPREAD_LIMIT = 0.01


def enable_names():
    return [f"{group}{k}" for group in ("cen", "cenb", "fen", "fenb") for k in range(UNITS)]


def code_levels(coarse, fine):
    """Level of every enable net at a thermometer code, True for high."""
    levels = {}
    for k in range(UNITS):
        levels[f"cen{k}"], levels[f"cenb{k}"] = k < coarse, k >= coarse
        levels[f"fen{k}"], levels[f"fenb{k}"] = k < fine, k >= fine
    return levels


def point_deck(title, levels, feedback, analysis):
    """The DCO-point deck with every enable held at its level, and the feedback circuit and control lines given."""
    sources = []
    for net in enable_names():
        sources.append(f"v{net} {net}_source {'logic_high' if levels[net] else 0} 0")
        sources.append(f"xdrive_{net} {net}_source {net} zebrel_drive")
    return fill(POINT_DECK, TITLE=title, ENABLES="\n".join(sources), FEEDBACK=feedback, ANALYSIS=analysis)


def _statements(text):
    """Lines with their continuation lines joined."""
    joined = []
    for line in text.split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def _definition(lines, cell):
    """First and last line of a subcircuit's definition."""
    for begin, line in enumerate(lines):
        if line.split()[:2] == [".subckt", cell]:
            end = next((k for k in range(begin, len(lines)) if lines[k].split()[:1] == [".ends"]), None)
            if end is None:
                raise BenchError(f"subcircuit {cell} has no .ends")
            return begin, end
    raise BenchError(f"the netlist has no subcircuit {cell}")


def _multiplied(lines, cell):
    """A copy of a subcircuit whose devices take the multiplier count.

    ngspice 45 passes m from a subcircuit instance down to the kit's devices in some decks and not
    in others, so the copy writes the multiplier on every device line instead."""
    begin, end = _definition(lines, cell)
    copy = [lines[begin].split("$")[0].rstrip().replace(cell, f"{cell}_merged", 1) + " count=1"]
    for line in lines[begin + 1:end]:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].lower() not in "xmrcld" or any(word.lower().startswith("m=") for word in words):
            raise BenchError(f"{cell}: cannot multiply the line '{line.strip()}'")
        copy.append(" ".join(words) + " m={count}")
    return [*copy, f".ends {cell}_merged"]


def merged_cells(netlist, cells):
    """Copies of the netlist's subcircuits cells, each named with _merged and multiplied by its count."""
    lines = _statements(netlist)
    return "\n".join(line for cell in cells for line in _multiplied(lines, cell)) + "\n"


def merged_dco(netlist, level, title):
    """The netlist with the units of zebrel_dco that hold one level merged, and their enables tied.

    level(net) gives True or False for an enable net that holds that level through the whole run,
    and None for one that moves. Units of one kind on the same nets whose enables both hold a level
    lie in parallel, so they become one unit with every device multiplied. The enables of the
    others are tied to the merged unit's own, which keeps every enable's drive in parallel as well.
    Returns the netlist and the ties, (net of the merged unit, net of a unit merged into it), which
    the run must show to have held one level."""
    lines = _statements(netlist)
    begin, end = _definition(lines, "zebrel_dco")
    ports = {cell: lines[_definition(lines, cell)[0]].split("$")[0].split()[2:] for cell in UNIT_CELLS}

    # Sort the units by cell, the nets of every other port and the enable levels
    kept, groups, apart = [], {}, 0
    for line in lines[begin + 1:end]:
        words = line.split("$")[0].split()
        cell = words[-1] if words else ""
        if cell not in UNIT_CELLS:
            kept.append(line)
            continue
        if len(words) - 2 != len(ports[cell]):
            raise BenchError(f"cannot read the DCO unit line '{line.strip()}'")
        named = dict(zip(ports[cell], words[1:-1]))
        state = (level(named["en"]), level(named["enb"]))
        if None in state:
            kept.append(line)
            apart += 1
            continue
        others = tuple(net for port, net in named.items() if port not in ("en", "enb"))
        groups.setdefault((cell, others, state), []).append((words[0], named))

    # Write one unit for each group and tie its members' enables to its own
    merged, ties, joined = [], [], {}

    def root(net):
        while joined.get(net, net) != net:
            net = joined[net]
        return net

    for (cell, _, _), members in groups.items():
        name, first = members[0]
        merged.append(f"{name} {' '.join(first[port] for port in ports[cell])} {cell}_merged count={len(members)}")
        for other_name, other in members[1:]:
            for port in ("en", "enb"):
                if root(other[port]) != root(first[port]):
                    joined[root(other[port])] = root(first[port])
                    merged.append(f"vtie_{other_name}_{port} {other[port]} {first[port]} 0")
                    ties.append((first[port], other[port]))
    say(f"{title}: {sum(len(members) for members in groups.values())} DCO units merged into {len(groups)}, "
        f"{apart} kept apart")
    copies = [line for cell in UNIT_CELLS for line in _multiplied(lines, cell)]
    body = [f"* Units that hold one level, merged for the {title} by bench/lib/dco.py", *merged]
    return "\n".join(lines[:begin] + copies + lines[begin:begin + 1] + kept + body + lines[end:]) + "\n", ties


def merge_watch(ties, outer, until=None):
    """Save lines, and control lines that print merged_spread_v, the largest sum over the run, or up to
    the time until, of how far the driving nets of the tied enables stray from each other. outer(net)
    names the driving net."""
    if not ties:
        return "", 'echo "merged_spread_v = 0"'
    nets = sorted({outer(net) for pair in ties for net in pair})
    saves = "\n".join("save " + " ".join(f"v({net})" for net in nets[k:k + 16]) for k in range(0, len(nets), 16))
    terms = [f"abs(v({outer(first)}) - v({outer(other)}))" for first, other in ties]
    lines = [f"let merged_spread = {terms[0]}", *(f"let merged_spread = merged_spread + {term}" for term in terms[1:])]
    lines.append("meas tran merged_spread_max max merged_spread" + ("" if until is None else f" from=0 to={until:.6e}"))
    lines.append('echo "merged_spread_v = $&merged_spread_max"')
    return saves, "\n".join(lines)


def held_point(netlist, levels, title):
    """The merged netlist, and the save and control lines of its merge check, for the DCO-point deck
    with every enable held at its level by its own source."""
    cells, ties = merged_dco(netlist, levels.get, title)
    return (cells, *merge_watch(ties, lambda net: f"{net}_source"))


def check_merged(spread, title):
    """Fail unless the tied enables held one level through the run."""
    if not spread <= SPREAD_LIMIT:
        raise BenchError(f"{title}: the enables of the merged DCO units parted by {spread:.3f} V, so their units "
                         "were not in parallel")
