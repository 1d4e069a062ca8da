# ------------------------------------------------------------------------------
# loops.py    Loop gain of the feedback loops inside the bias
# ------------------------------------------------------------------------------

import re

from karto import bench, measure, spice

# ------------------------------------------------------------------------------
# Loop breaks
# ------------------------------------------------------------------------------

# loop: subcircuit, device and the terminal that is moved onto the break
LOOPS = {
    "sinkref": ("karto_sinkref", "xa1", "gate"),
}

TERMINALS = {"drain": 1, "gate": 2, "source": 3, "bulk": 4}


def _statements(text):
    """Lines of a deck grouped by card, each card with its continuation lines."""
    statements, last_card = [], None
    for line in text.splitlines():
        stripped = line.lstrip()
        if stripped.startswith("+") and last_card is not None:
            statements[last_card].append(line)
            continue
        statements.append([line])
        if stripped and not stripped.startswith("*"):
            last_card = len(statements) - 1
    return statements


def _words(lines):
    words = []
    for number, line in enumerate(lines):
        body = re.split(r"\s\$", line, maxsplit=1)[0].strip()
        if number:
            body = body[1:]
        words += body.split()
    return words


def _split(words):
    """Nodes and parameters of an instance or .subckt card."""
    for index, word in enumerate(words):
        if "=" in word or word.lower() == "params:":
            end = index - 1 if word.startswith("=") else index
            return words[:end], words[end:]
    return list(words), []


def _cards(text):
    cards, stack = [], []
    for lines in _statements(text):
        words = _words(lines)
        first = words[0].lower() if words else ""
        card = {"lines": lines, "words": words, "owner": stack[-1] if stack else None,
                "defines": None, "changed": False}
        if first == ".subckt":
            if len(words) < 2:
                raise bench.BenchError(f"unnamed subcircuit: {lines[0].strip()!r}")
            card["defines"] = words[1].lower()
            stack.append(card["defines"])
        elif first == ".ends":
            if not stack:
                raise bench.BenchError(".ends without .subckt")
            stack.pop()
        cards.append(card)
    if stack:
        raise bench.BenchError(f"subcircuit {stack[-1]} has no .ends")
    return cards


def _instance_of(card, subckt):
    words = card["words"]
    if not words or not words[0].lower().startswith("x"):
        return False
    nodes, _ = _split(words)
    return len(nodes) > 1 and nodes[-1].lower() == subckt


def _check_unused(cards, subckt, nets):
    used = {word.lower() for card in cards
            if card["owner"] == subckt or (subckt and card["defines"] == subckt)
            for word in card["words"]}
    taken = [net for net in nets if net.lower() in used]
    if taken:
        raise bench.BenchError(f"{subckt or 'the top level'} already has a net {taken[0]}")


def _add_ports(card, ports):
    nodes, params = _split(card["words"][2:])
    card["words"] = card["words"][:2] + nodes + list(ports) + params
    card["changed"] = True


def _bring_up(cards, headers, subckt, nets, paths):
    """Append nets to every instance of subckt and to each parent's ports.

    Returns the number of paths from subckt to the top level.
    """
    count = 0
    for card in cards:
        if not _instance_of(card, subckt):
            continue
        parent = card["owner"]
        fresh = parent is not None and parent not in paths
        if fresh:
            _check_unused(cards, parent, nets)
        nodes, params = _split(card["words"])
        card["words"] = nodes[:-1] + list(nets) + nodes[-1:] + params
        card["changed"] = True
        if parent is None:
            count += 1
            continue
        if fresh:
            _add_ports(headers[parent], nets)
            paths[parent] = 0
            paths[parent] = _bring_up(cards, headers, parent, nets, paths)
        count += paths[parent]
    return count


def break_loop(text, name):
    """Deck text with the named loop cut open at its device terminal.

    The terminal moves to a new net, name_load, which becomes a port of the
    subcircuit next to the net that it left. Both are carried up through every
    level above as ports, and reach the top level as name_driver and
    name_load. The subcircuit must be reached from the top level exactly once.
    """
    if name not in LOOPS:
        raise bench.BenchError(f"no loop named {name}")
    subckt, device, terminal = LOOPS[name]
    driver, load = f"{name}_driver", f"{name}_load"
    cards = _cards(text)

    # subcircuit
    headers = {}
    for card in cards:
        if card["defines"] in headers:
            raise bench.BenchError(f"subcircuit {card['defines']} is defined twice")
        if card["defines"]:
            headers[card["defines"]] = card
    if subckt not in headers:
        raise bench.BenchError(f"no subcircuit {subckt} in the netlist")

    # device terminal
    found = [card for card in cards if card["owner"] == subckt and card["words"]
             and card["words"][0].lower() == device]
    if len(found) != 1:
        raise bench.BenchError(f"{subckt} holds {len(found)} devices named {device}, not one")
    card = found[0]
    nodes, params = _split(card["words"])
    index = TERMINALS[terminal]
    if len(nodes) < index + 2:
        raise bench.BenchError(f"{device} in {subckt} has no {terminal}")
    net = nodes[index]

    # A net that is already a port leaves the subcircuit, so it cannot be
    # brought out a second time. Such a loop must be broken one level up.
    ports, _ = _split(headers[subckt]["words"][2:])
    if net.lower() in {port.lower() for port in ports}:
        raise bench.BenchError(f"the {terminal} of {device} is on port {net} of {subckt}")
    _check_unused(cards, subckt, [load])
    _check_unused(cards, None, [driver, load])
    nodes[index] = load
    card["words"] = nodes + params
    card["changed"] = True
    _add_ports(headers[subckt], [net, load])

    # ports up to the top level
    count = _bring_up(cards, headers, subckt, [driver, load], {})
    if count != 1:
        raise bench.BenchError(f"{subckt} is reached from the top level {count} times, not once")

    lines = []
    for card in cards:
        lines += [" ".join(card["words"])] if card["changed"] else card["lines"]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

MODES = ("00", "11")        # fewest and most sinks on vbn

# DC feedback through 1 GH for the operating point, open at every frequency
# of the sweep
DC_LOOP = """\
lfbp OUTN INP 1G
lfbn OUTP INN 1G"""

START = 1
STOP  = 1e9


def injection(name):
    """Break sources at the top level, then the voltage run and the current run."""
    return f"""\
v{name}m {name}_driver {name}_join 0
v{name}v {name}_join   {name}_load dc 0 ac 1
i{name}i 0             {name}_join dc 0 ac 0

.control
op
ac dec 20 {START:g} {STOP:g}
wrdata v.txt v({name}_driver) v({name}_load)
alter v{name}v acmag=0
alter i{name}i acmag=1
ac dec 20 {START:g} {STOP:g}
wrdata i.txt i(v{name}m)
.endc
.end
"""


def deck(where, code, mode, name):
    blocks = where["netlist"].read_text()
    circuit = f"{bench.circuit(where, blocks)}\n{bench.analog(code, mode, where['vdd'])}"
    return f"""* {name} loop, mode {mode}
{bench.header(where)}
{break_loop(circuit, name)}
{DC_LOOP}

{injection(name)}"""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(folder, name):
    """Phase margin, crossover and low-frequency gain of one broken loop."""
    freq, loop = bench.injected_loop(folder / "v.txt", folder / "i.txt", f"{name}_driver", f"{name}_load",
                                     f"v{name}m")
    ugf, pm = measure.unity_gain(freq, loop)
    return {"pm": pm, "ugf": ugf / 1e6, "gain": measure.dc_gain_db(freq, loop)}


NAMES = {"pm": "{name}_pm{mode}_deg", "ugf": "{name}_ugf{mode}_mhz", "gain": "{name}_gain{mode}_db"}


def main():
    from karto import trim
    where = bench.corner()
    code, _ = trim.run(where)
    print(f"trim_code = {code}")

    margins = {}
    for name in LOOPS:
        for mode in MODES:
            folder = where["dir"] / f"{name}{mode}"
            spice.run(deck(where, code, mode, name), folder, "loop")
            found = figures(folder, name)
            for key, value in found.items():
                print(f"{NAMES[key].format(name=name, mode=mode)} = {value:.6g}")
            margins[f"{name}{mode}"] = found["pm"]
    print(f"pm_min_deg = {measure.worst_min(margins)[1]:.6g}")
    return 0
