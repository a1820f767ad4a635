"""Ports and nodes of one subcircuit of a flat SPICE netlist, in lower case as ngspice sees them."""


class SubcktError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def ports_and_nodes(text, name):
    """The ports in order and the set of every node, ports included."""
    ports, nodes, inside = None, set(), False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports = tuple(word.lower() for word in words[2:] if "=" not in word)
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and not keyword.startswith("."):
            if keyword[0] == "x":
                # subcircuit name is the last word before the parameters
                positional = [word for word in words if "=" not in word]
                terminals = positional[1:-1]
            elif keyword[0] == "m":
                terminals = words[1:5]
            else:
                terminals = words[1:3]
            nodes.update(word.lower() for word in terminals)
    if ports is None:
        raise SubcktError(f"no .subckt {name}")
    return ports, nodes | set(ports)
