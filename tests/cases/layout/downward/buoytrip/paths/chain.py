from dataclasses import dataclass

import buoytrip.kits
from .. import kits
from ..characterize.session import LEAD_S
from . import extension
from .extension import EDGES
