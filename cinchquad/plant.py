"""The loop's plant from block measurements, and the bands the band search can leave."""

import json
import math

import numpy as np

from cinchquad.blocks import WINDOW_HIGH, WINDOW_LOW
from cinchquad.measure import MeasureError

FREF = 250e6
CHANNELS = range(12, 17)

# One fb count in the 32 reference cycles of a search step. The neighbour
# check counts 64 cycles for each band, and the difference of two counts
# carries up to two counts of error, so it resolves the same.
COUNT_RESOLUTION = 1 / 32


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number") from error
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def search_bands(middle, target, resolution=COUNT_RESOLUTION):
    """Every band code that the search can leave for a target ring frequency.

    middle maps each code to its ring frequency at mid-window. A comparison of
    a count with the target goes either way when the two lie within resolution
    of the target, so every such branch is followed. A dict is checked whole,
    while any other mapping is read only at the codes that the search visits,
    so a mapping that runs each band when it is read runs no more than needed.
    """
    target = _finite(target, "target")
    if target <= 0 or not 0 <= resolution < 1:
        raise MeasureError("the target must be positive and the resolution within 0 to 1")
    if sorted(int(code) for code in middle.keys()) != list(range(16)):
        raise MeasureError("the search needs the mid-window frequency of all 16 codes")
    known = {int(code): code for code in middle.keys()}
    read = {}

    def frequency(code):
        if code not in read:
            read[code] = _finite(middle[known[code]], f"band {code}")
        return read[code]

    # a table is checked whole, a mapping that runs each band is read where the search goes
    if isinstance(middle, dict):
        for code in known:
            frequency(code)
    margin = resolution * target

    def faster(code):
        gap = frequency(code) - target
        if gap > margin:
            return (True,)
        if gap < -margin:
            return (False,)
        return (True, False)

    left = set()

    def finish(code):
        for above in faster(code):
            neighbour = code + 1 if above else code - 1
            if not 0 <= neighbour <= 15:
                left.add(code)
                continue
            gap = abs(frequency(neighbour) - target) - abs(frequency(code) - target)
            if gap < -margin:
                left.add(neighbour)
            elif gap > margin:
                left.add(code)
            else:
                left.update((code, neighbour))

    # a higher code adds capacitance and lowers the frequency
    def descend(code, bits):
        if not bits:
            finish(code)
            return
        trial = code | bits[0]
        for above in faster(trial):
            descend(trial if above else code, bits[1:])

    descend(0, (8, 4, 2, 1))
    return sorted(left)


def curve_array(points):
    """Settled points as (vctrl, frequency) arrays sorted by vctrl, checked."""
    try:
        array = np.asarray(points, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"curve points are not pairs of numbers ({error})") from error
    if array.ndim != 2 or array.shape[1] != 2 or array.shape[0] < 2:
        raise MeasureError("a curve needs two or more (vctrl, frequency) points")
    if not np.all(np.isfinite(array)):
        raise MeasureError("a curve holds non-finite values")
    array = array[np.argsort(array[:, 0])]
    if np.any(np.diff(array[:, 0]) <= 0):
        raise MeasureError("a curve holds two points at one vctrl")
    if np.any(np.diff(array[:, 1]) <= 0) or np.any(array[:, 1] <= 0):
        raise MeasureError("a curve's frequency must rise with vctrl")
    return array[:, 0], array[:, 1]


def locked_vctrl(points, target, low=WINDOW_LOW, high=WINDOW_HIGH):
    """vctrl at which a band's settled curve meets the target, within the window.

    The curve is fitted by a polynomial of degree two (one for two points).
    """
    voltages, frequencies = curve_array(points)
    target = _finite(target, "target")
    fit = np.polyfit(voltages, frequencies, min(2, voltages.size - 1))
    roots = np.roots(fit - np.r_[np.zeros(fit.size - 1), target])
    roots = [r.real for r in roots if abs(r.imag) < 1e-9 and low <= r.real <= high]
    if not roots:
        raise MeasureError(f"the curve does not reach {target / 1e9:.4f} GHz within "
                           f"{low} to {high} V")
    return float(min(roots, key=lambda r: abs(r - 0.5 * (low + high))))


def curve_slope(points, vctrl):
    """Slope (Hz/V) at vctrl of the polynomial that locked_vctrl fits to a band's points."""
    voltages, frequencies = curve_array(points)
    fit = np.polyfit(voltages, frequencies, min(2, voltages.size - 1))
    slope = float(np.polyval(np.polyder(fit), _finite(vctrl, "vctrl")))
    if slope <= 0:
        raise MeasureError(f"the fitted curve falls with vctrl at {vctrl:.3f} V")
    return slope


def slope_pair(lower, upper):
    """Local slope (Hz/V) and centre (vctrl, Hz) of two settled points."""
    (v0, f0), (v1, f1) = ((_finite(v, "vctrl"), _finite(f, "frequency")) for v, f in (lower, upper))
    if v1 <= v0:
        raise MeasureError("the pair's upper point must lie above its lower point")
    slope = (f1 - f0) / (v1 - v0)
    if slope <= 0:
        raise MeasureError("the ring's frequency must rise with vctrl")
    return slope, (0.5 * (v0 + v1), 0.5 * (f0 + f1))


def pair_voltages(vctrl, half_span, low=WINDOW_LOW, high=WINDOW_HIGH):
    """Two vctrl half_span either side of vctrl, moved to stay inside the window."""
    centre = min(max(vctrl, low + half_span), high - half_span)
    return centre - half_span, centre + half_span


def worst_loop(results):
    """Least and greatest bandwidth and least margin over (bandwidth Hz, margin deg) pairs."""
    pairs = [(_finite(b, "bandwidth"), _finite(m, "margin")) for b, m in results]
    if not pairs:
        raise MeasureError("no loop result to take the worst of")
    return {"bandwidth_min": min(b for b, _ in pairs), "bandwidth_max": max(b for b, _ in pairs),
            "margin_min": min(m for _, m in pairs)}


def plant_record(corner, bands, icp, filter_values, treset, tdiv, fref=FREF):
    """Plant in its JSON form: codes as strings, points sorted by vctrl."""
    record = {"corner": str(corner), "fref": float(fref), "bands": {}, "icp": {}}
    for code, points in sorted(bands.items(), key=lambda item: int(item[0])):
        voltages, frequencies = curve_array(points)
        record["bands"][str(int(code))] = [[float(v), float(f)] for v, f in zip(voltages, frequencies)]
    for code, current in sorted(icp.items(), key=lambda item: int(item[0])):
        current = _finite(current, f"icp of code {code}")
        if current <= 0:
            raise MeasureError(f"icp of code {code} is not positive")
        record["icp"][str(int(code))] = current
    for key in ("r", "c1", "c2"):
        if key not in filter_values:
            raise MeasureError(f"the filter lacks {key}")
        record[key] = _finite(filter_values[key], key)
    record["treset"] = _finite(treset, "treset")
    record["tdiv"] = _finite(tdiv, "tdiv")
    return record


def write_plant(record, path):
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1)
        handle.write("\n")


def lag_at(record, vctrl):
    """The ring's control lag at vctrl, linear between the points of record["lag"].

    record["lag"] holds [vctrl, lag in s] points from blocks.ring_lag, measured
    at one band, since the lag is the replica bias's and hardly moves with the
    band. Outside its points the nearest end holds.
    """
    if "lag" not in record:
        raise MeasureError("the plant record holds no control lag of the ring")
    points = np.array(record["lag"], dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or points.shape[0] < 1:
        raise MeasureError("the ring's control lag must be a list of [vctrl, lag] points")
    if not np.all(np.isfinite(points)) or np.any(points[:, 1] < 0):
        raise MeasureError("the ring's control lag must be finite and not negative")
    order = np.argsort(points[:, 0])
    return float(np.interp(_finite(vctrl, "vctrl"), points[order, 0], points[order, 1]))


def loop_parameters(record, channels):
    """The z-domain loop of each channel from the plant record and the channel's own Kvco and Icp.

    Each channel's loop carries the ring's control lag at its locked vctrl.
    """
    from cinchquad.model import LoopParameters
    from cinchquad.spice import corner_value

    temperature = corner_value("temp", 25.0) + 273.15
    return [LoopParameters(fref=record["fref"], ndiv=channel["ndiv"], icp=channel["icp"],
                           kvco=channel["kvco"], r=record["r"], c1=record["c1"], c2=record["c2"],
                           treset=record["treset"], tdiv=record["tdiv"],
                           tlag=lag_at(record, channel["vctrl"]), temperature=temperature)
            for channel in channels]
