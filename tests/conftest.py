import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cells import ssk_inv_x1, vbb_inv_x1  # noqa: E402
from ssvbb import draw, template  # noqa: E402


@pytest.fixture(scope="session")
def rules():
    return template.load()


@pytest.fixture(scope="session")
def drawn_inverter(rules):
    return draw.draw(ssk_inv_x1.CIRCUIT, ssk_inv_x1.STICK, rules)


@pytest.fixture(scope="session")
def drawn_pocket_inverter(rules):
    return draw.draw(vbb_inv_x1.CIRCUIT, vbb_inv_x1.STICK, rules)
