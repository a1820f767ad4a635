"""hdl21 netlist of one cell as JSON, for the hdl21 venv only.

Devices are read back from the SPICE text that hdl21 writes rather than from
the Python objects, because that text is what a simulator would be given.
"""

import contextlib
import importlib
import io
import json
import re
import sys
from decimal import Decimal, InvalidOperation

from ssvbb.circuit import MODELS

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


def export(module_name):
    import hdl21 as h
    import ihp_hdl21

    cell = importlib.import_module(module_name)
    module = cell.schematic()

    # hdl21 and its libraries can print while compiling, which would corrupt the JSON
    buffer = io.StringIO()
    with contextlib.redirect_stdout(sys.stderr):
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
        print("usage: python -m ssvbb.hdl21_export MODULE", file=sys.stderr)
        return 2
    try:
        result = export(args[0])
    except ExportError as error:
        print(f"{args[0]}: {error}", file=sys.stderr)
        return 1
    print(json.dumps(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
