"""The linear (similar-triangle) threshold extension across a net between two libraries.

"Trip points in SoC timing analysis", section 8 (a): the edge is taken as a straight line,
so the time from one threshold to another is the share of the swing between them times the
time between the slew thresholds. The plan's section "Threshold extension" gives the terms.
Where the slew thresholds lie outside 20 % and 80 % and both trip points inside, the line runs
through the edge's own 20 % and 80 % points, as the characterisation measured them.
"""

import math
from dataclasses import dataclass

from ..kits import BuoytripError

EDGES = ("rise", "fall")

# the linear region of an edge ("Trip points in SoC timing analysis", section 2), in percent of the supply
LINEAR_LOWER = 20.0
LINEAR_UPPER = 80.0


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


def in_linear_region(cross):
    """whether the term is drawn through the edge's 20 % and 80 % points: the driver's slew thresholds lie
    outside them and both trip points between them, where a straight line through the slew thresholds
    would take in the edge's bends"""
    wider = cross.driver_lower < LINEAR_LOWER or cross.driver_upper > LINEAR_UPPER
    return wider and all(LINEAR_LOWER <= value <= LINEAR_UPPER for value in (cross.driver_output, cross.load_input))


def needs_share(cross):
    """whether extend needs the driver's 20-80 % share: a nonzero term in the linear region"""
    return in_linear_region(cross) and cross.driver_output != cross.load_input


def load_slew(cross, driver_slew):
    """the slew at the load in the load library's units, from the driver's in the driver library's units"""
    _checked(cross, driver_slew, "driver")
    span = cross.driver_upper - cross.driver_lower
    load_span = cross.load_upper - cross.load_lower
    between = driver_slew * cross.driver_derate
    return between * cross.driver_time_scale / cross.load_time_scale * load_span / (span * cross.load_derate)


def opensta_term(cross, driver_slew):
    """OpenSTA 3.1's thresholdAdjust: the straight line through the driver's slew thresholds, without its derate"""
    _checked(cross, driver_slew, "driver")
    share = (cross.load_input - cross.driver_output) / (cross.driver_upper - cross.driver_lower)
    if cross.edge == "fall":
        share = -share
    return share * driver_slew * cross.driver_time_scale + 0.0


def extend(cross, driver_slew, linear_share=None):
    """Extension of a net edge whose driver pin has the slew driver_slew in the driver library's units

    linear_share is the driver's own edge measured from 20 % to 80 % over the same edge between the
    library's slew thresholds; it is needed, and used, where in_linear_region(cross)."""
    _checked(cross, driver_slew, "driver")

    span = cross.driver_upper - cross.driver_lower
    # rising: the edge climbs from p to q; falling: it comes down from p to q
    share = (cross.load_input - cross.driver_output) / span
    if cross.edge == "fall":
        share = -share
    between = driver_slew * cross.driver_derate          # time between the driver's slew thresholds
    opensta = opensta_term(cross, driver_slew)
    if needs_share(cross):
        if isinstance(linear_share, bool) or not isinstance(linear_share, (int, float)) \
                or not math.isfinite(linear_share) or not linear_share > 0.0:
            raise ExtensionError(f"a {cross.edge} edge from {cross.driver_output:g} % to {cross.load_input:g} % over slew "
                                 f"thresholds of {cross.driver_lower:g} and {cross.driver_upper:g} % needs the driver's "
                                 f"20-80 % share of its edge, not {linear_share!r}")
        share *= span / (LINEAR_UPPER - LINEAR_LOWER)
        between *= linear_share
    term = share * between * cross.driver_time_scale + 0.0
    return Extension(cross.edge, float(driver_slew), term, opensta, load_slew(cross, driver_slew))


def net_term(driver, load, edge, driver_slew, linear_share=None):
    """Extension of one net edge, from the two library headers"""
    return extend(crossing(driver, load, edge), driver_slew, linear_share)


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
