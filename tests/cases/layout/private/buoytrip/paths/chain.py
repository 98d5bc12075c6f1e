from ..characterize import session
from ..characterize.session import _literal

CONTROL = session._Control
