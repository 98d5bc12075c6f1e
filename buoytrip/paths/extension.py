"""The linear (similar-triangle) threshold extension across a net between two libraries.

"Trip points in SoC timing analysis", section 8 (a): the edge is taken as a straight line,
so the time from one threshold to another is the share of the swing between them times the
time between the slew thresholds. The plan's section "Threshold extension" gives the terms.
"""

import math
from dataclasses import dataclass

from ..kits import BuoytripError

EDGES = ("rise", "fall")


class ExtensionError(BuoytripError):
    pass


@dataclass(frozen=True)
class Crossing:
    """the thresholds of one net edge, in percent of the supply, and the two derates"""

    edge: str
    driver_output: float
    driver_lower: float
    driver_upper: float
    driver_derate: float
    driver_time_scale: float
    load_input: float
    load_lower: float
    load_upper: float
    load_derate: float
    load_time_scale: float


@dataclass(frozen=True)
class Extension:
    """the net term from the driver's output trip point to the load's input trip point"""

    edge: str
    driver_slew: float      # driver library's units
    term_s: float           # seconds; negative when the load's trip point comes first
    opensta_term_s: float   # OpenSTA 3.1 thresholdAdjust: the same term without the driver's derate
    load_slew: float        # load library's units

    @property
    def omitted_s(self):
        """the part of the term that OpenSTA leaves out"""
        return self.term_s - self.opensta_term_s


def _pct(value, name):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ExtensionError(f"{name} is not a number: {value!r}")
    if not 0.0 <= value <= 100.0:
        raise ExtensionError(f"{name} = {value} is outside 0..100")
    return float(value)


def _positive(value, name):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or not value > 0.0:
        raise ExtensionError(f"{name} must be a finite number greater than 0: {value!r}")
    return float(value)


def crossing(driver, load, edge):
    """Crossing of an edge from a driver library header into a load library header"""
    if edge not in EDGES:
        raise ExtensionError(f"edge must be rise or fall, not {edge!r}")
    for role, header in (("driver", driver), ("load", load)):
        if header is None:
            raise ExtensionError(f"no {role} header")
    values = {}
    for role, header, threshold in (("driver", driver, "output"), ("load", load, "input")):
        where = f"{role} {getattr(header, 'source', '?')}"
        try:
            values[f"{role}_{threshold}"] = _pct(getattr(header, f"{threshold}_threshold_pct_{edge}"),
                                                 f"{where}: {threshold}_threshold_pct_{edge}")
            values[f"{role}_lower"] = _pct(getattr(header, f"slew_lower_threshold_pct_{edge}"),
                                           f"{where}: slew_lower_threshold_pct_{edge}")
            values[f"{role}_upper"] = _pct(getattr(header, f"slew_upper_threshold_pct_{edge}"),
                                           f"{where}: slew_upper_threshold_pct_{edge}")
            values[f"{role}_derate"] = _positive(header.slew_derate_from_library, f"{where}: slew_derate_from_library")
            values[f"{role}_time_scale"] = _positive(header.time_scale, f"{where}: time_scale")
        except AttributeError as error:
            raise ExtensionError(f"{where}: missing header value ({error})") from None
        if not values[f"{role}_lower"] < values[f"{role}_upper"]:
            raise ExtensionError(f"{where}: slew_lower_threshold_pct_{edge} is not below slew_upper_threshold_pct_{edge}")
    return Crossing(edge=edge, **values)


def _checked(cross, slew, what):
    if not isinstance(cross, Crossing):
        raise ExtensionError(f"not a crossing: {cross!r}")
    if not isinstance(slew, (int, float)) or isinstance(slew, bool) or not math.isfinite(slew):
        raise ExtensionError(f"{what} slew is not a number: {slew!r}")
    if slew < 0.0:
        raise ExtensionError(f"{what} slew is negative: {slew!r}")


def extend(cross, driver_slew):
    """Extension of a net edge whose driver pin has the slew driver_slew in the driver library's units"""
    _checked(cross, driver_slew, "driver")

    span = cross.driver_upper - cross.driver_lower
    # rising: the edge climbs from p to q; falling: it comes down from p to q
    share = (cross.load_input - cross.driver_output) / span
    if cross.edge == "fall":
        share = -share
    between = driver_slew * cross.driver_derate          # time between the driver's slew thresholds
    term = share * between * cross.driver_time_scale + 0.0
    opensta = share * driver_slew * cross.driver_time_scale + 0.0
    load_span = cross.load_upper - cross.load_lower
    load_slew = between * cross.driver_time_scale / cross.load_time_scale * load_span / (span * cross.load_derate)
    return Extension(cross.edge, float(driver_slew), term, opensta, load_slew)


def net_term(driver, load, edge, driver_slew):
    """Extension of one net edge, from the two library headers"""
    return extend(crossing(driver, load, edge), driver_slew)


def driver_view(cross, load_slew):
    """the slew at the load pin between the driver's slew thresholds, in the driver library's units, from
    the slew between the load's own, in the load library's units; the inverse of Extension.load_slew

    OpenSTA's thresholdAdjust takes its term from this slew, so on a resistive net the term follows
    the edge at the load pin, not at the driver."""
    _checked(cross, load_slew, "load")
    span = cross.driver_upper - cross.driver_lower
    load_span = cross.load_upper - cross.load_lower
    between = load_slew * cross.load_time_scale * span * cross.load_derate / load_span
    return between / cross.driver_derate / cross.driver_time_scale
