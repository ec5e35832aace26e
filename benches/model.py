#!/usr/bin/env python3
"""Model bench: block parameters at the corner, the plant, and the loop of every channel."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinchquad import blocks, noise, plant  # noqa: E402
from cinchquad.measure import MeasureError  # noqa: E402
from cinchquad.spice import SimulationError, workdir  # noqa: E402

# Local Kvco from two settled points 25 mV apart around the locked vctrl.
# The 2.5 ps step moves both points alike, so it barely touches the slope.
PAIR_HALF_SPAN = 0.0125


def measure_plant(directory):
    """Every block figure that the plant needs, measured at this corner.

    Each band's curve runs through the vctrl that the hold switch holds, where
    the band search counts, and the window's ends.
    """
    held = blocks.held_vctrl(directory)
    voltages = (blocks.WINDOW_LOW, held, blocks.WINDOW_HIGH)
    bands = {code: blocks.band_curve(code, voltages, directory) for code in blocks.CODES}
    icp = blocks.pump_icp(blocks.CODES, directory)
    record = plant.plant_record(os.environ.get("SIGNOFF_CORNER", "tt"), bands, icp,
                                blocks.loop_filter(), blocks.pfd_reset_width(directory),
                                blocks.divider_delay(directory))
    record["vctrl_preset"] = held
    return record


def search_frequencies(record):
    """Each band's frequency at the held vctrl, where the search counts."""
    held = record["vctrl_preset"]
    middle = {}
    for code, points in record["bands"].items():
        found = [f for v, f in points if abs(v - held) < 1e-9]
        if len(found) != 1:
            raise MeasureError(f"band {code} has no single point at the held {held:.4f} V")
        middle[int(code)] = found[0]
    return middle


def locked_channels(record, directory):
    """Band, locked vctrl, local Kvco and Icp for every band each channel's search can leave.

    The two settled points around each locked vctrl join the plant's curve.
    """
    middle = search_frequencies(record)
    channels = []
    for ndiv in plant.CHANNELS:
        target = ndiv * record["fref"]
        for code in plant.search_bands(middle, target):
            points = record["bands"][str(code)]
            try:
                guess = plant.locked_vctrl(points, target)
            except MeasureError as error:
                raise MeasureError(f"no band reaches {target / 1e9:.3f} GHz at "
                                   f"{record['corner']}: band {code}: {error}") from error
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


def charge_gain_ratio(channels, directory):
    """Ratio of the loop's Icp (charge against phase error) to the held Icp, at one channel.

    The PFD and pump run together on transistors at the top channel's locked
    band and vctrl. The ratio, measured there, scales every channel's held Icp.
    """
    point = ring_point(channels)
    held = blocks.pump_icp([point["band"]], directory, vctrl=point["vctrl"])[point["band"]]
    charge = blocks.pump_charge_gain(point["band"], point["vctrl"], directory)
    ratio = charge["gain"] / held
    for channel in channels:
        channel["icp"] *= ratio
    return {"charge_gain_band": point["band"], "charge_gain_ua": charge["gain"] * 1e6,
            "charge_held_icp_ua": held * 1e6, "charge_gain_ratio": ratio,
            "charge_offset_fc": charge["offset"] * 1e15,
            "static_phase_offset_ps": -charge["offset"] / charge["gain"] * 1e12}


# locked vctrl closer than this share one lag run
LAG_SPAN = 0.005


def measure_lag(record, channels, directory):
    """The ring's control lag at the lowest and highest locked vctrl, at the noise's band.

    The lag is the replica bias's, so it follows vctrl and hardly the band
    (0.703 and 0.707 ns at bands 0 and 7, 0.325 V, tt); each channel's loop
    takes it at its locked vctrl, between these two points.
    """
    band = ring_point(channels)["band"]
    locked = sorted(channel["vctrl"] for channel in channels)
    voltages = (locked[0], locked[-1]) if locked[-1] - locked[0] > LAG_SPAN else (locked[0],)
    record["lag"] = blocks.lag_curve(band, voltages, directory)
    figures = {"lag_band": band}
    for name, (vctrl, lag) in zip(("low", "high"), record["lag"]):
        figures[f"lag_{name}_v"] = vctrl
        figures[f"lag_{name}_ns"] = lag * 1e9
    return figures


def loop_figures(record, channels):
    """Bandwidth and phase margin of every channel's loop, and the worst of them."""
    from cinchquad.model import crossover

    figures, results = {}, []
    for channel, parameters in zip(channels, plant.loop_parameters(record, channels)):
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
    from cinchquad.logicsim import lock_run

    figures, assumed = {}, set()
    for ndiv in plant.CHANNELS:
        figures[f"n{ndiv}_lock_time_us"], names = lock_run(record, ndiv)
        assumed.update(names)
    figures["lock_time_us"] = max(figures.values())

    # The calibration's share runs on the logic bench's typical quadrature figures, not on this corner's
    assumed = sorted(assumed)
    figures["lock_time_assumed_inputs"] = len(assumed)
    print(f"model: lock_time assumes the logic bench's defaults for {', '.join(assumed)}", file=sys.stderr)
    return figures


def ring_point(channels):
    """The top channel's band and vctrl at which the ring's phase noise is measured.

    Of the bands its search may leave, the one locked nearest mid-window.
    """
    top = [c for c in channels if c["ndiv"] == max(plant.CHANNELS)]
    if not top:
        raise MeasureError("the top channel has no band to measure the ring's noise at")
    return min(top, key=lambda c: abs(c["vctrl"] - blocks.WINDOW_MID))


def scaled(source, factor):
    return lambda frequency: factor * source(frequency)


def jitter_figures(record, channels, directory, plot=None):
    """rms jitter of every channel's loop from the ring's and the pump's noise at this corner.

    The ring's phase noise is measured once, at the top channel. Other channels
    take it scaled by the square of their frequency, which holds the ring's
    fractional frequency noise.
    """
    from cinchquad.model import jitter

    point = ring_point(channels)
    carrier = point["ndiv"] * record["fref"]
    ring = noise.ring_phase_noise(directory / "noise", point["band"], point["vctrl"],
                                  frequency_guess=carrier)
    measured = ring.figures["frequency_hz"]
    figures = {"ring_noise_band": point["band"], "ring_noise_vctrl_v": point["vctrl"],
               "ring_noise_frequency_ghz": measured / 1e9,
               "ring_l_1mhz_dbc": ring.figures["l_1mhz_dbc"],
               "ring_l_1mhz_bias_dbc": ring.figures["l_1mhz_bias_dbc"],
               "ring_l_1mhz_devices_dbc": ring.figures["l_1mhz_devices_dbc"],
               "ring_fom_dbc": ring.figures["fom_dbc"]}

    pumps, worst = {}, None
    for channel, parameters in zip(channels, plant.loop_parameters(record, channels)):
        key = (channel["band"], round(channel["vctrl"], 4))
        if key not in pumps:
            pumps[key] = noise.pump_current_noise(directory / "noise", channel["band"], channel["vctrl"],
                                                  record["treset"], record["fref"])
        ratio = (parameters.fout / measured) ** 2
        result = jitter(parameters, {"ring": scaled(ring, ratio), "pump": pumps[key]})
        name = f"n{channel['ndiv']}_b{channel['band']}"
        figures[f"{name}_jitter_ps"] = result["rms_s"] * 1e12
        if worst is None or result["rms_s"] > worst[1]["rms_s"]:
            worst = (name, result)

    name, result = worst
    figures["jitter_rms_ps"] = result["rms_s"] * 1e12
    for source, share in result["share"].items():
        figures[f"jitter_{source}_share"] = share
    if plot:
        from cinchquad.plots import phase_noise_by_source

        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        phase_noise_by_source(plot, result, title=f"loop model, {corner}, {name}")
    return figures


def plant_figures(record, channels):
    figures = {"r_ohm": record["r"], "c1_pf": record["c1"] * 1e12, "c2_pf": record["c2"] * 1e12,
               "treset_ps": record["treset"] * 1e12, "tdiv_ps": record["tdiv"] * 1e12,
               "held_vctrl_v": record["vctrl_preset"]}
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


def main(argv=()):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="write the worst channel's phase noise by source to this PNG")
    options = parser.parse_args(argv)
    directory = workdir("model")
    try:
        record = measure_plant(directory)
        channels = locked_channels(record, directory)
        charge = charge_gain_ratio(channels, directory)
        lag = measure_lag(record, channels, directory)
        plant.write_plant(record, directory / "plant.json")
    except (SimulationError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    show(charge)
    show(lag)
    show(plant_figures(record, channels))

    # loop figures
    try:
        for step in (loop_figures, lock_figures):
            show(step(record, channels))
    except (SimulationError, MeasureError, ImportError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    # a jitter run that fails prints no jitter figure, and that row fails alone
    try:
        show(jitter_figures(record, channels, directory, options.plot))
    except (SimulationError, MeasureError, noise.NoiseError, ValueError) as error:
        print(f"model: jitter: {error}", file=sys.stderr)
        print(f"note: no jitter figure: {error}")
    return 0


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
