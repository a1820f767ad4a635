"""FILL2: two-site filler that carries the rails and the row NWell across a gap."""

from ssvbb.circuit import Circuit
from ssvbb.stick import Stick

CIRCUIT = Circuit(name="FILL2", ports=("VDD", "VSS"), directions={"VDD": "power", "VSS": "ground"})

STICK = Stick(sites=2)
