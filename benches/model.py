#!/usr/bin/env python3
"""Model bench: block parameters at the corner, the plant, and the loop of every channel."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinchquad import blocks, plant  # noqa: E402
from cinchquad.measure import MeasureError  # noqa: E402
from cinchquad.spice import SimulationError, corner_value, workdir  # noqa: E402

CURVE_VOLTAGES = (blocks.WINDOW_LOW, blocks.WINDOW_MID, blocks.WINDOW_HIGH)

# Local Kvco from two settled points 25 mV apart around the locked vctrl.
# The 2.5 ps step moves both points alike, so it barely touches the slope.
PAIR_HALF_SPAN = 0.0125


def measure_plant(directory):
    """Every block figure that the plant needs, measured at this corner."""
    bands = {code: blocks.band_curve(code, CURVE_VOLTAGES, directory) for code in blocks.CODES}
    icp = blocks.pump_icp(blocks.CODES, directory)
    return plant.plant_record(os.environ.get("SIGNOFF_CORNER", "tt"), bands, icp,
                              blocks.loop_filter(), blocks.pfd_reset_width(directory),
                              blocks.divider_delay(directory))


def mid_window(record):
    """Each band's frequency at the middle of the window, where the search counts."""
    middle = {}
    for code, points in record["bands"].items():
        found = [f for v, f in points if abs(v - blocks.WINDOW_MID) < 1e-9]
        if len(found) != 1:
            raise MeasureError(f"band {code} has no single point at {blocks.WINDOW_MID} V")
        middle[int(code)] = found[0]
    return middle


def locked_channels(record, directory):
    """Band, locked vctrl, local Kvco and Icp for every band each channel's search can leave.

    The two settled points around each locked vctrl join the plant's curve.
    """
    middle = mid_window(record)
    channels = []
    for ndiv in plant.CHANNELS:
        target = ndiv * record["fref"]
        for code in plant.search_bands(middle, target):
            points = record["bands"][str(code)]
            guess = plant.locked_vctrl(points, target)
            pair = [[v, blocks.ring_frequency(code, v, directory)]
                    for v in plant.pair_voltages(guess, PAIR_HALF_SPAN)]
            slope, (centre, frequency) = plant.slope_pair(*pair)
            vctrl = centre + (target - frequency) / slope
            if not blocks.WINDOW_LOW <= vctrl <= blocks.WINDOW_HIGH:
                raise MeasureError(f"N = {ndiv}: band {code} locks at {vctrl:.3f} V, "
                                   "outside the window")
            merged = {round(v, 6): [v, f] for v, f in points + pair}
            record["bands"][str(code)] = [merged[v] for v in sorted(merged)]
            channels.append({"ndiv": ndiv, "band": code, "vctrl": vctrl, "kvco": slope,
                             "icp": record["icp"][str(code)]})
    return channels


def loop_figures(record, channels):
    """Bandwidth and phase margin of every channel's loop, and the worst of them."""
    from cinchquad.model import LoopParameters, crossover

    temperature = corner_value("temp", 25.0) + 273.15
    figures, results = {}, []
    for channel in channels:
        parameters = LoopParameters(fref=record["fref"], ndiv=channel["ndiv"], icp=channel["icp"],
                                    kvco=channel["kvco"], r=record["r"], c1=record["c1"],
                                    c2=record["c2"], treset=record["treset"],
                                    tdiv=record["tdiv"], temperature=temperature)
        bandwidth, margin = crossover(parameters)
        results.append((bandwidth, margin))
        key = f"n{channel['ndiv']}_b{channel['band']}"
        figures[f"{key}_bandwidth_mhz"] = bandwidth / 1e6
        figures[f"{key}_margin_deg"] = margin
    worst = plant.worst_loop(results)
    figures["bandwidth_min_mhz"] = worst["bandwidth_min"] / 1e6
    figures["bandwidth_max_mhz"] = worst["bandwidth_max"] / 1e6
    figures["phase_margin_min_deg"] = worst["margin_min"]
    return figures


def lock_figures(record, channels):
    """Time from enable to ready of the logic against this corner's plant, every channel."""
    from cinchquad.logicsim import lock_time_us

    figures = {}
    for ndiv in plant.CHANNELS:
        figures[f"n{ndiv}_lock_time_us"] = lock_time_us(record, ndiv)
    figures["lock_time_us"] = max(figures.values())
    return figures


def plant_figures(record, channels):
    figures = {"r_ohm": record["r"], "c1_pf": record["c1"] * 1e12, "c2_pf": record["c2"] * 1e12,
               "treset_ps": record["treset"] * 1e12, "tdiv_ps": record["tdiv"] * 1e12}
    for code, current in record["icp"].items():
        figures[f"icp_b{code}_ua"] = current * 1e6
    for ndiv in plant.CHANNELS:
        figures[f"n{ndiv}_band_count"] = sum(c["ndiv"] == ndiv for c in channels)
    for channel in channels:
        key = f"n{channel['ndiv']}_b{channel['band']}"
        figures[f"{key}_vctrl_v"] = channel["vctrl"]
        figures[f"{key}_kvco_ghz_per_v"] = channel["kvco"] / 1e9
        figures[f"{key}_icp_ua"] = channel["icp"] * 1e6
    return figures


def main():
    directory = workdir("model")
    try:
        record = measure_plant(directory)
        channels = locked_channels(record, directory)
        plant.write_plant(record, directory / "plant.json")
    except (SimulationError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    show(plant_figures(record, channels))

    # loop figures
    try:
        for step in (loop_figures, lock_figures):
            show(step(record, channels))
    except (SimulationError, MeasureError, ImportError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


if __name__ == "__main__":
    sys.exit(main())
