"""TAP: row NWell tie to VDD and substrate tie to VSS."""

from ssvbb.circuit import Circuit
from ssvbb.stick import Stick, Tie

CIRCUIT = Circuit(name="TAP", ports=("VDD", "VSS"), directions={"VDD": "power", "VSS": "ground"})

STICK = Stick(ties=(Tie("VDD", "nwell"), Tie("VSS", "substrate")), sites=2)
