#!/usr/bin/env python3
"""Ring ISF, ring phase noise and pump noise at 4.0 GHz, one corner after another."""

import argparse
import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cinchquad import noise  # noqa: E402
from cinchquad.measure import MeasureError  # noqa: E402
from cinchquad.spice import SimulationError, workdir  # noqa: E402

CORNERS = {
    "tt": ("tt", 25, 0.70, 1.0),
    "ss_hot": ("ss", 125, 0.665, 1.15),
    "ff_cold": ("ff", -40, 0.735, 0.85),
}
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# band and vctrl near 4.0 GHz from the loop bench's preset, and the PFD's
# reset width from its characterisation, at each corner
FREQUENCY = 4.0e9
POINTS = {"tt": (2, 0.330, 39.0e-12), "ss_hot": (7, 0.326, 47.0e-12), "ff_cold": (0, 0.362, 33.3e-12)}


def use_corner(corner, directory):
    """Point the decks at one corner's models, as signoff's header would."""
    process, temp, vdd, scale = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = directory / "corner.inc"
    header.write_text("\n".join([f".include {pdk}/asap7/models/ngspice/{MODELS[process]}", f".temp {temp}",
                                 f".param vdd={vdd}", f".param rscale={scale}",
                                 f".param cscale={scale}", ""]))
    os.environ["SIGNOFF_CORNER"] = corner
    os.environ["SIGNOFF_HEADER"] = str(header)
    os.environ["SIGNOFF_VDD"] = str(vdd)
    os.environ["SIGNOFF_PROCESS"] = process


def ring_lines(r, seconds):
    return [
        ("band", r["band"]), ("vctrl_v", r["vctrl_v"]), ("ring_frequency_ghz", r["frequency_hz"] / 1e9),
        ("gamma_rms", r["gamma_rms"]), ("gamma_dc", r["gamma_dc"]),
        ("linearity", r["linearity"]), ("even_share", r["even_share"]),
        ("qmax_fc", r["qmax_c"] * 1e15), ("node_capacitance_ff", r["node_capacitance_f"] * 1e15),
        ("swing_v", r["swing_v"]), ("edge_fit_residual_fs", r["fit_residual_s"] * 1e15),
        ("largest_phase_gap_deg", math.degrees(r["largest_gap_rad"])), ("kicks", r["kick_count"]),
        ("step_ps", float(r["step"].rstrip("p"))),
        ("node_white_mean_a_rthz", math.sqrt(r["white_mean_a2_hz"])),
        ("node_white_peak_a_rthz", math.sqrt(r["white_max_a2_hz"])),
        ("node_flicker_mean_at_1mhz_a_rthz", math.sqrt(r["flicker_mean_a2"] / 1e6)),
        ("node_current_corner_mhz", r["flicker_corner_hz"] / 1e6),
        ("ring_l_1mhz_dbc", r["l_1mhz_dbc"]), ("ring_l_100khz_dbc", r["l_100khz_dbc"]),
        ("ring_l_1mhz_devices_dbc", r["l_1mhz_devices_dbc"]),
        ("ring_l_1mhz_devices_white_dbc", r["l_1mhz_white_dbc"]),
        ("ring_l_1mhz_devices_stationary_dbc", r["l_1mhz_stationary_dbc"]),
        ("ring_l_1mhz_bias_dbc", r["l_1mhz_bias_dbc"]),
        ("vnb_gain_ghz_per_v", r["bias_gain_hz_per_v"][0] / 1e9),
        ("vpb_gain_ghz_per_v", r["bias_gain_hz_per_v"][1] / 1e9),
        ("kvco_from_isf_ghz_per_v", r["kvco_from_isf_hz_per_v"] / 1e9),
        ("ring_devices_flicker_corner_khz", r["flicker_corner_phase_hz"] / 1e3),
        ("ring_power_mw", r["power_w"] * 1e3), ("ring_fom_dbc", r["fom_dbc"]),
        ("ring_seconds", seconds),
    ]


def pump_lines(p, seconds):
    return [
        ("pump_code", p["code"]), ("pump_treset_ps", p["treset_s"] * 1e12), ("pump_duty", p["duty"]),
        ("pump_on_net_ua", p["on_net_current_a"] * 1e6), ("pump_gm_up_ms", p["gm_up_s"] * 1e3),
        ("pump_on_1mhz_pa_rthz", math.sqrt(p["on_1mhz_a2_hz"]) * 1e12),
        ("pump_on_flicker_1mhz_pa_rthz", math.sqrt(p["on_flicker_1mhz_a2_hz"]) * 1e12),
        ("pump_servo_1mhz_pa_rthz", math.sqrt(p["servo_1mhz_a2_hz"]) * 1e12),
        ("pump_off_1mhz_pa_rthz", math.sqrt(p["off_1mhz_a2_hz"]) * 1e12),
        ("pump_s_i_1mhz_pa_rthz", math.sqrt(p["s_i_1mhz"]) * 1e12),
        ("pump_s_i_10mhz_pa_rthz", math.sqrt(p["s_i_10mhz"]) * 1e12),
        ("pump_seconds", seconds),
    ]


def report(corner, ring, ring_seconds, pump, pump_seconds):
    lines = ring_lines(ring.figures, ring_seconds) if ring is not None else []
    lines += pump_lines(pump.figures, pump_seconds)
    for name, value in lines:
        print(f"{corner}.{name} = {value:.5g}")
    sys.stdout.flush()
    if ring is None:
        return
    figures = ring.figures
    for phase, small, large in zip(figures["check_phases_rad"], figures["check_gammas_small"],
                                   figures["check_gammas_large"]):
        print(f"note: {corner} Gamma at {phase / (2 * math.pi):.3f} of the cycle, "
              f"{small:+.4f} from the small kicks and {large:+.4f} from the large")
    for label, shares in (("ring_flicker", ring.figures["flicker_shares"]),
                          ("bias_1mhz", ring.figures["bias_shares"])):
        for device, share in shares.items():
            print(f"note: {corner} {label} share {share:.3f} from {device}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--band", type=int, help="band code, with --vctrl, at a single corner")
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--pump-only", action="store_true", help="leave the ring out")
    parser.add_argument("--kick-fc", type=float, nargs=2, default=[q * 1e15 for q in noise.KICK_CHARGES],
                        help="the two kick sizes in fC")
    parser.add_argument("--step-ps", type=float,
                        help="maximum step of the ring runs, by default the corner's IP step")
    args = parser.parse_args(argv)
    if (args.band is None) != (args.vctrl is None):
        parser.error("--band and --vctrl go together")

    # the BSIM-CMG default noise parameters stand in every figure below
    print("note: every noise figure uses the BSIM-CMG default noise parameters, "
          "since the ASAP7 cards carry none")
    # under signoff the corner and its header come from the environment
    given = os.environ.get("SIGNOFF_CORNER") if os.environ.get("SIGNOFF_HEADER") else None
    corners = [given] if given else args.corner
    failed = False
    for corner in corners:
        directory = workdir("noise_char") / corner
        directory.mkdir(parents=True, exist_ok=True)
        if not given:
            use_corner(corner, directory)
        band, vctrl, treset = POINTS[corner]
        guess = FREQUENCY
        if args.band is not None:
            band, vctrl, guess = args.band, args.vctrl, None
        try:
            ring, ring_seconds = None, 0.0
            if not args.pump_only:
                start = time.monotonic()
                step = f"{args.step_ps:g}p" if args.step_ps else None
                ring = noise.ring_phase_noise(directory, band, vctrl, frequency_guess=guess,
                                              sizes=tuple(q * 1e-15 for q in args.kick_fc), step=step)
                ring_seconds = time.monotonic() - start
            start = time.monotonic()
            pump = noise.pump_current_noise(directory, band, vctrl, treset)
            pump_seconds = time.monotonic() - start
        except (SimulationError, MeasureError, noise.NoiseError) as error:
            print(f"{corner}: {error}", file=sys.stderr)
            failed = True
            continue
        report(corner, ring, ring_seconds, pump, pump_seconds)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
