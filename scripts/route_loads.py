#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# route_loads.py   route loads between cells, from the extractions
# ---------------------------------------------------------------------------
"""Write the routes subcircuit from the top level's flat extraction.

The ports of routes are nets of the top cell, by name. The top level's
coupling between two of them, less the leaves' own, stays between them
where it reaches COUPLING. Each net then gets one capacitor to VSS:
every wiring capacitor that the top-level extraction puts on the net,
less the wiring capacitors that each leaf's own extraction puts on its
port on that net, less the couplings kept."""

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

ROUTES = "routes"
GROUND = "VSS"
TOLERANCE = 0.5e-15     # largest negative load taken as rounding, F
COUPLING = 0.05e-15     # least coupling between route nets kept apart, F

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.I)


class RouteError(Exception):
    pass


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------

def read_cards(path):
    """(line number, words) of each card, continuations joined and comments dropped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RouteError(f"cannot read {path}: {error.strerror}") from None
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1][1].extend(line[1:].split())
        else:
            cards.append((number, line.split()))
    return cards


def farads(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise RouteError(f"{where}: cannot read the value '{text}'")
    value = float(match[1]) * SCALES.get((match[2] or "").lower(), 1)
    if value < 0:
        raise RouteError(f"{where}: negative capacitance '{text}'")
    return value


def subcircuits(path, seen=None):
    """{name: (ports, [(instance, nodes, cell)])} of a schematic and the files it includes."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path.resolve() in seen:
        return {}
    seen.add(path.resolve())
    found, current = {}, None
    for _, words in read_cards(path):
        keyword = words[0].lower()
        if keyword in (".include", ".inc") and len(words) > 1:
            found.update(subcircuits(path.parent / words[1].strip("'\""), seen))
        elif keyword == ".subckt":
            current = [word for word in words[2:] if "=" not in word and word.lower() != "params:"], []
            found[words[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            words = [word for word in words if "=" not in word]
            if "params:" in (word.lower() for word in words):
                words = words[:[word.lower() for word in words].index("params:")]
            current[1].append((words[0], words[1:-1], words[-1].lower()))
    return found


def extraction(path):
    """(cell, ports, [(net, net, farads)]) of an extracted netlist."""
    cell, ports, capacitors = None, None, []
    for number, words in read_cards(path):
        where = f"{path}:{number}"
        first = words[0].lower()
        if first == ".subckt":
            if cell:
                raise RouteError(f"{where}: a second .subckt, where one flat cell was expected")
            cell, ports = words[1].lower(), words[2:]
        elif first.startswith("rw"):
            raise RouteError(f"{where}: a wire resistor, so the nets are split into pieces; "
                             "extract with parasitics = \"c\"")
        elif first.startswith("c"):
            if len(words) != 4:
                raise RouteError(f"{where}: a capacitor needs a name, two nets and a value, "
                                 f"and this has {len(words)} fields")
            capacitors.append((words[1].lower(), words[2].lower(), farads(words[3], where)))
    if cell is None:
        raise RouteError(f"{path}: no .subckt line")
    return cell, ports, capacitors


def check_count(instance, nodes, cell, ports, where):
    if len(nodes) != len(ports):
        raise RouteError(f"{instance} has {len(nodes)} nodes, but .subckt {cell} in {where} "
                         f"has {len(ports)} ports")


def on_net(capacitors, net):
    return sum(value for a, b, value in capacitors if a != b and net in (a, b))


def between(capacitors, one, other):
    return sum(value for a, b, value in capacitors if {a, b} == {one, other})


# ---------------------------------------------------------------------------
# Loads
# ---------------------------------------------------------------------------

def route_loads(top_path, leaves_folder, schematic_path, routes_path):
    """The routes ports, (port, load, top level's part, [(leaf file, part)], coupled) of each but VSS,
    (port, port, coupling, top level's part, [(leaf file, part)]) of each coupling kept, and the leaf files."""
    top, top_ports, top_capacitors = extraction(top_path)
    circuits = subcircuits(schematic_path)
    if top not in circuits:
        raise RouteError(f"{schematic_path} holds no .subckt {top}, the cell of {top_path}")
    schematic_ports, instances = circuits[top]
    check_count(top_path, top_ports, top, schematic_ports, schematic_path)
    routes = subcircuits(routes_path)
    if ROUTES not in routes:
        raise RouteError(f"{routes_path} holds no .subckt {ROUTES}")
    route_ports = routes[ROUTES][0]
    if GROUND not in route_ports:
        raise RouteError(f".subckt {ROUTES} has no {GROUND} port")
    top_nets = {net.lower() for net in schematic_ports}
    top_nets.update(node.lower() for _, nodes, _ in instances for node in nodes)

    # leaf capacitors under the top level's net names
    leaves = []
    for instance, nodes, cell in instances:
        path = Path(leaves_folder) / f"{cell}.spice"
        name, ports, capacitors = extraction(path)
        if name != cell:
            raise RouteError(f"{path} holds .subckt {name}, not {cell}")
        check_count(instance, nodes, cell, ports, path)
        outer = {port.lower(): node.lower() for port, node in zip(ports, nodes)}

        def renamed(net):
            return outer.get(net, f"{instance.lower()}_{net}")

        leaves.append((path, [(renamed(a), renamed(b), value) for a, b, value in capacitors]))

    rows, nets = [], set()
    for port in route_ports:
        if port == GROUND:
            continue
        net = port.lower()
        if net in nets:
            raise RouteError(f"the {ROUTES} port {port} is listed twice in {routes_path}")
        if net not in top_nets:
            raise RouteError(f"the {ROUTES} port {port} is no net of .subckt {top} in {schematic_path}")
        nets.add(net)
        total = on_net(top_capacitors, net)
        if total == 0:
            raise RouteError(f"{top_path} has no wiring capacitor on {port}, a net of the {ROUTES} ports")
        parts = [(path, on_net(capacitors, net)) for path, capacitors in leaves]
        parts = [(path, value) for path, value in parts if value]
        rows.append([port, total - sum(value for _, value in parts), total, parts, 0.0])

    couplings = []
    for first, one in enumerate(rows):
        for other in rows[first + 1:]:
            a, b = one[0].lower(), other[0].lower()
            top_part = between(top_capacitors, a, b)
            parts = [(path, between(capacitors, a, b)) for path, capacitors in leaves]
            parts = [(path, value) for path, value in parts if value]
            value = top_part - sum(value for _, value in parts)
            if value < COUPLING:
                continue
            couplings.append((one[0], other[0], value, top_part, parts))
            for row in (one, other):
                row[1] -= value
                row[4] += value
    return route_ports, [tuple(row) for row in rows], couplings, [path for path, _ in leaves]


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

def femto(value):
    return f"{value * 1e15:.3f}f"


def render(route_ports, rows, couplings, top_path, leaf_paths, command):
    lines = [
        "* " + "-" * 75,
        "* routes.sp   wire loads of the routes between cells, generated",
        "* " + "-" * 75,
        "* Written by scripts/route_loads.py (make routes), so rerun it rather",
        "* than edit:",
        f"*   {command} --out FILE",
        "* Each load is the top level's wiring capacitance on the net less the",
        "* leaves' own on their ports. Coupling between two route nets stays",
        f"* between them from {femto(COUPLING)} up; coupling to other nets is lumped",
        "* to VSS. Extractions read:",
        f"*   {top_path}",
        *(f"*   {path}" for path in leaf_paths),
        "",
        f".subckt {ROUTES} {' '.join(route_ports)}",
        "",
    ]
    width = max(len(port) for port, *_ in rows) + 2
    for port, load, total, parts, coupled in rows:
        note = ""
        if load < 0:
            note = f", written as 0 from {femto(load)}"
            load = 0.0
        less = ", ".join(f"{femto(value)} in {Path(path).name}" for path, value in parts)
        coupled_note = f", {femto(coupled)} kept as coupling" if coupled else ""
        comment = f"{femto(total)} in {Path(top_path).name}" + (f" less {less}" if less else "") + coupled_note + note
        lines.append(f"{'cw' + port.lower():<{width + 2}}{port:<{width}}{GROUND}  {femto(load):<10} $ {comment}")
    if couplings:
        lines.append("")
    for one, other, value, top_part, parts in couplings:
        less = ", ".join(f"{femto(part)} in {Path(path).name}" for path, part in parts)
        comment = f"{femto(top_part)} in {Path(top_path).name}" + (f" less {less}" if less else "")
        name = f"cw{one.lower()}_{other.lower()}"
        lines.append(f"{name:<{2 * width + 2}}{one:<{width}}{other:<{width}}{femto(value):<10} $ {comment}")
    lines += ["", f".ends {ROUTES}", ""]
    return "\n".join(lines)


def write_atomically(path, text):
    path = Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", required=True, help="flat extraction of the top level")
    parser.add_argument("--leaves", required=True, help="folder of the leaves' extractions, CELL.spice")
    parser.add_argument("--schematic", required=True, help="top-level schematic, with its includes")
    parser.add_argument("--routes", required=True, help="routes subcircuit whose ports are read")
    parser.add_argument("--out", required=True, help="routes subcircuit to write")
    args = parser.parse_args(argv[1:])
    command = (f"python3 scripts/route_loads.py --top {args.top} --leaves {args.leaves} "
               f"--schematic {args.schematic} --routes {args.routes}")
    try:
        route_ports, rows, couplings, leaf_paths = route_loads(args.top, args.leaves, args.schematic, args.routes)
        for port, load, total, _, coupled in rows:
            if load < -TOLERANCE:
                raise RouteError(f"{port}: the leaves carry {femto(total - load - coupled)} on it, more than the "
                                 f"{femto(total)} of {args.top}, so the extractions disagree")
            if load < 0:
                print(f"note: {port}: {femto(load)} written as 0", file=sys.stderr)
        write_atomically(args.out, render(route_ports, rows, couplings, args.top, leaf_paths, command))
    except (RouteError, OSError) as error:
        print(f"Error: route_loads.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
