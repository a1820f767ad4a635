"""hdl21 netlist of one cell's CIRCUIT as JSON, for the hdl21 venv only.

Devices are read back from the SPICE text that hdl21 writes rather than from
the Python objects, because that text is what a simulator would be given.
The parser itself needs no hdl21, so the project's own Python reads back the
plain writer's text with it too.
"""

import contextlib
import importlib
import io
import json
import re
import sys
from decimal import Decimal, InvalidOperation

from ssvbb.circuit import MODELS, Circuit, CircuitError, Mos

# powers of ten from each SPICE suffix to um
SUFFIX_EXPONENTS = {"": 6, "f": -9, "p": -6, "n": -3, "u": 0, "m": 3, "k": 9, "meg": 12, "g": 15, "t": 18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)


class ExportError(ValueError):
    pass


def statements(text):
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ExportError(f"line {number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return [(number, line.split()) for number, line in joined]


def microns(text):
    """A SPICE length in um. Decimal keeps 740.00n at exactly 0.74."""
    match = NUMBER.match(text.strip("'\""))
    if not match:
        raise ExportError(f"cannot read the length {text!r}")
    mantissa, suffix = match.groups()
    try:
        value = Decimal(mantissa).scaleb(SUFFIX_EXPONENTS[(suffix or "").lower()])
    except InvalidOperation:
        raise ExportError(f"cannot read the length {text!r}") from None
    return float(value)


def count(text):
    try:
        value = Decimal(text.strip("'\""))
    except InvalidOperation:
        raise ExportError(f"cannot read the count {text!r}") from None
    if value != value.to_integral_value():
        raise ExportError(f"count {text!r} is not whole")
    return int(value)


def device(number, tokens):
    name = tokens[0][1:]
    params = {}
    words = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            params[key.lower()] = value
        else:
            words.append(token)
    if not words:
        raise ExportError(f"line {number}: instance {tokens[0]} names no model")
    *nets, model = words
    if model not in MODELS.values():
        raise ExportError(f"line {number}: {tokens[0]} is an instance of {model}, not an sg13_lv MOS")
    if len(nets) != 4:
        raise ExportError(f"line {number}: {tokens[0]} has {len(nets)} terminals, a MOS has 4")
    missing = {"w", "l"} - set(params)
    if missing:
        raise ExportError(f"line {number}: {tokens[0]} has no {' or '.join(sorted(missing))}")
    d, g, s, b = nets
    return {"name": name, "model": model, "d": d, "g": g, "s": s, "b": b,
            "w": microns(params["w"]), "l": microns(params["l"]),
            "ng": count(params.get("ng", "1")), "m": count(params.get("m", "1"))}


def parse(text, top):
    """Ports and devices of subcircuit `top` in hdl21's SPICE text."""
    found = {}
    current = None
    for number, tokens in statements(text):
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ExportError(f"line {number}: .SUBCKT inside {current}")
            if len(tokens) < 2:
                raise ExportError(f"line {number}: .SUBCKT without a name")
            current = tokens[1]
            if any("=" in token for token in tokens[2:]):
                raise ExportError(f"line {number}: {current} has parameters")
            found[current] = {"ports": tokens[2:], "devices": []}
        elif keyword == ".ends":
            if current is None:
                raise ExportError(f"line {number}: .ENDS outside a subcircuit")
            current = None
        elif keyword.startswith("x") and current is not None:
            found[current]["devices"].append(device(number, tokens))
        else:
            raise ExportError(f"line {number}: unexpected statement {' '.join(tokens)!r}")
    if current is not None:
        raise ExportError(f"{current} has no .ENDS")
    if top not in found:
        raise ExportError(f"no subcircuit {top} in the netlist (found: {', '.join(found) or 'none'})")
    if len(found) > 1:
        raise ExportError(f"{top} is hierarchical ({', '.join(found)}), only flat cells are compared")
    return found[top]


def circuit_of(data):
    """A Circuit from its dataclasses.asdict() form, as ssvbb.netlist sends it."""
    try:
        devices = [Mos(**device) for device in data["devices"]]
        return Circuit(name=data["name"], ports=data["ports"], devices=devices,
                       directions=data.get("directions", {}))
    except (KeyError, TypeError) as error:
        raise ExportError(f"cannot read the circuit table ({error!r})") from None
    except CircuitError as error:
        raise ExportError(str(error)) from None


def module_of(circuit):
    import hdl21 as h

    module = h.Module(name=circuit.name)
    nets = {}
    for port in circuit.ports:
        nets[port] = module.add(h.Port(name=port))
    for net in circuit.nets:
        if net not in nets:
            nets[net] = module.add(h.Signal(name=net))

    # ihp-hdl21 finds no device for hdl21's default family NONE, so ask for CORE (sg13_lv).
    # Sizes go in as 3-place decimals, because a float such as 0.15 * 3 would be netlisted with all its digits.
    kinds = {"nmos": h.MosType.NMOS, "pmos": h.MosType.PMOS}
    for device in circuit.devices:
        mos = h.Mos(tp=kinds[device.kind], family=h.MosFamily.CORE,
                    w=Decimal(f"{device.w:.3f}") * h.prefix.µ, l=Decimal(f"{device.l:.3f}") * h.prefix.µ)
        module.add(mos(d=nets[device.d], g=nets[device.g], s=nets[device.s], b=nets[device.b]),
                   name=device.name)
    return module


def export(circuit):
    import hdl21 as h
    import ihp_hdl21

    # hdl21 and its libraries can print while compiling, which would corrupt the JSON
    buffer = io.StringIO()
    with contextlib.redirect_stdout(sys.stderr):
        module = module_of(circuit)
        ihp_hdl21.compile(module)
        h.netlist(module, buffer, fmt="spice")
    text = buffer.getvalue()

    result = {"cell": module.name}
    result.update(parse(text, module.name))
    result["spice"] = text
    return result


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python -m ssvbb.hdl21_export MODULE, or - for a circuit table as JSON on stdin",
              file=sys.stderr)
        return 2
    source = "stdin" if args[0] == "-" else args[0]
    try:
        if args[0] == "-":
            try:
                data = json.load(sys.stdin)
            except json.JSONDecodeError as error:
                raise ExportError(f"circuit table is not JSON ({error})") from None
            circuit = circuit_of(data)
        else:
            circuit = getattr(importlib.import_module(args[0]), "CIRCUIT", None)
            if circuit is None:
                raise ExportError("module has no CIRCUIT")
        result = export(circuit)
    except (ExportError, ModuleNotFoundError) as error:
        print(f"{source}: {error}", file=sys.stderr)
        return 1
    print(json.dumps(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
