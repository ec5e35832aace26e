"""Self-checking cases of the logic against the plant."""

import json
import os

import cocotb

from harness import (BAD_WRITE, CAL_DONE, CAL_FAILED, CONTROL, DIVIDER, LOCK, LOST, READY, RESET_VALUES,
                     SEARCH_FAILED, STATUS, TRIM_90, TRIM_180, TRIM_270, BAND, Bench, read)
import plant
from plant import tt_figures

CYCLE_US = 0.004
LOCK_TIME_LIMIT_US = 5.0
QUADRATURE_LIMIT_DEG = 1.0

# sequencer states, in the order of their encoding
IDLE, BIAS, SETTLE, COUNT, READ, PRESET, ACQUIRE, LOCKED, LOST_STATE, FAILED, PARK = range(11)
PARK_CYCLES = 64


def record(name, bench, **figures):
    path = os.environ.get("CINCHQUAD_LOGIC_LOG")
    if path:
        with open(path, "a") as log:
            log.write(json.dumps({"case": name, "misses": bench.misses,
                                  "model_retries": bench.plant.model_retries, **figures}) + "\n")


async def begin(dut, figures):
    bench = Bench(dut, figures)
    bench.start()
    cocotb.start_soon(bench.run())
    await bench.reset()
    return bench


async def finish(name, bench, **figures):
    await bench.stop()
    record(name, bench, **figures)
    assert not bench.misses, "; ".join(bench.misses)


async def bring_up(bench, ndiv=None, limit=6000):
    """Enable and wait for ready. Returns the lock time in us, or None."""
    enabled = await bench.enable(ndiv)
    waited = await bench.wait_for("ready", 1, limit)
    if not bench.check(waited is not None, f"ready never came within {limit} cycles"):
        return None
    return (bench.plant.cycle - enabled) * CYCLE_US


def check_locked_channel(bench, ndiv, lock_time):
    error = bench.plant.locked_frequency_error(ndiv)
    bench.check(abs(error) < 1e-3, f"ring {error * 100:.2f} % off channel N = {ndiv}")
    bench.check(0.20 <= bench.plant.vctrl <= 0.45, f"locked vctrl {bench.plant.vctrl:.3f} V outside its window")
    if lock_time is not None:
        bench.check(lock_time <= LOCK_TIME_LIMIT_US, f"lock time {lock_time:.2f} us over {LOCK_TIME_LIMIT_US} us")


def check_quadrature(bench):
    worst, duty = (abs(value) for value in plant.worst(bench.quadrature()))
    bench.check(worst <= QUADRATURE_LIMIT_DEG, f"quadrature error {worst:.2f} deg after trim")
    # a duty search can land one code off after the mean of its two passes is rounded
    step = plant.figure(bench.figures, "duty_step_ps") * 1e-12 * bench.plant.ring_hz * 100
    bench.check(duty <= step, f"duty error {duty:.2f} % after trim, one code is {step:.2f} %")
    return worst, duty


async def status(bench):
    return await bench.read(STATUS)


async def first_release(bench, limit=1000):
    """Cycles until the first release, or None. hold is low before the bias wait too, so the
    release is the first fall of hold after it has risen."""
    rose = await bench.wait_for("hold", 1, limit)
    if rose is None:
        return None
    fell = await bench.wait_for("hold", 0, limit)
    return None if fell is None else rose + fell + 1


async def trace(bench, limit, stop=None):
    """(state, hold, power_down, band) at each cycle, up to `limit` cycles or the first row where
    `stop(row)` is true. hold and power_down come from flops, so each row's outputs follow the
    state of the row before."""
    rows = []
    for _ in range(limit):
        await bench.cycles(1)
        row = (read(bench.dut.control.state), bench.inputs["hold"], bench.inputs["power_down"],
               bench.inputs["band"])
        rows.append(row)
        if stop is not None and stop(row):
            break
    return rows


def runs(rows, column):
    """(value, length) of each run of equal values in one column of a trace."""
    found = []
    for row in rows:
        if found and found[-1][0] == row[column]:
            found[-1][1] += 1
        else:
            found.append([row[column], 1])
    return [tuple(run) for run in found]


def narrow_bands(figures, target_hz):
    """Bands of +-6 % about their middles, 10 % apart, with target_hz at the top of band 6."""
    middle6 = target_hz / 1.06
    bands = {}
    for code in range(16):
        middle = middle6 * 1.10 ** (6 - code)
        kvco = 0.12 * middle / 0.25
        bands[str(code)] = [[v, middle + kvco * (v - 0.325)] for v in (0.20, 0.325, 0.45)]
    figures["bands"] = bands
    return figures


# every channel
async def channel(dut, ndiv):
    bench = await begin(dut, tt_figures())
    lock_time = await bring_up(bench, ndiv)
    check_locked_channel(bench, ndiv, lock_time)
    worst, duty = check_quadrature(bench)
    word = await status(bench)
    bench.check(word == LOCK | CAL_DONE | READY, f"status {word:#04x}")
    await finish(f"channel_n{ndiv}", bench, lock_time_us=lock_time, band=bench.inputs["band"],
                 quadrature_deg=worst, duty_pct=duty)


@cocotb.test()
async def channel_n12(dut):
    await channel(dut, 12)


@cocotb.test()
async def channel_n13(dut):
    await channel(dut, 13)


@cocotb.test()
async def channel_n14(dut):
    await channel(dut, 14)


@cocotb.test()
async def channel_n15(dut):
    await channel(dut, 15)


@cocotb.test()
async def channel_n16(dut):
    await channel(dut, 16)


@cocotb.test()
async def band_edge(dut):
    """Target at the top end of band 6; band 5 holds it inside its window and must be chosen."""
    bench = await begin(dut, narrow_bands(tt_figures(), 14 * 250e6))
    lock_time = await bring_up(bench, 14)
    check_locked_channel(bench, 14, lock_time)
    bench.check(bench.inputs["band"] == 5, f"band {bench.inputs['band']} chosen, 5 expected")
    await finish("band_edge", bench, lock_time_us=lock_time, band=bench.inputs["band"])


def bands_below_target():
    """The typical plant with every band below 4 GHz.

    The plant's band 0 runs on straight to 8.4 GHz at the rail, so 0.45 keeps it under 4 GHz there.
    """
    figures = tt_figures()
    for points in figures["bands"].values():
        for point in points:
            point[1] *= 0.45
    return figures


@cocotb.test()
async def outside_bands(dut):
    """Every band below the target: search failed, no lock, no ready."""
    figures = bands_below_target()
    bench = await begin(dut, figures)
    await bench.enable(16)
    failed = None
    for _ in range(60):
        await bench.cycles(100)
        word = await status(bench)
        if word & SEARCH_FAILED:
            failed = bench.plant.cycle
            break
    bench.check(failed is not None, "search failed was never reported")
    bench.check(not bench.lock_seen, "lock was reported")
    bench.check(not bench.ready_seen, "ready was reported")
    bench.check(bench.inputs["hold"] == 0 and bench.inputs["power_down"] == 1,
                "hold still on or the analog not powered down after the failure")
    await finish("outside_bands", bench, failed_at_us=failed and failed * CYCLE_US)


@cocotb.test()
async def frequency_error_3pct(dut):
    """Every band tops out 3 % below the channel, so the loop slips a cycle every 33 reference cycles."""
    figures = tt_figures()
    target = 16 * 250e6
    figures["bands"] = {str(code): [[0.20, 0.90 * target], [0.45, 0.97 * target]] for code in range(16)}
    figures["vctrl_limits"] = [0.0, 0.45]
    bench = await begin(dut, figures)
    await bench.enable(16)
    released = await first_release(bench)
    bench.check(released is not None, "hold never released")
    await bench.cycles(400)
    error = bench.plant.locked_frequency_error(16)
    bench.check(abs(error + 0.03) < 0.002, f"plant ran {error * 100:.2f} % off, -3 % intended")
    for _ in range(30):
        await bench.cycles(100)
        if await status(bench) & SEARCH_FAILED:
            break
    bench.check(not bench.lock_seen, "lock reported at a 3 % frequency error")
    bench.check(not bench.ready_seen, "ready reported at a 3 % frequency error")
    bench.check(bool(await status(bench) & SEARCH_FAILED), "search failed not reported")
    await finish("frequency_error_3pct", bench, frequency_error_pct=error * 100)


async def lose_lock(bench):
    """vctrl hit of -0.15 V a few cycles on from now."""
    bench.plant.disturb = {"cycle": bench.plant.cycle + 5, "vctrl_step": -0.15}
    return await bench.wait_for("lock", 0, 200)


@cocotb.test()
async def loss_and_relock(dut):
    bench = await begin(dut, tt_figures())
    await bring_up(bench, 15)
    dropped = await lose_lock(bench)
    bench.check(dropped is not None, "lock held through a 0.15 V vctrl hit")
    bench.check(bench.inputs["ready"] == 0, "ready held after loss of lock")
    word = await status(bench)
    bench.check(bool(word & LOST), f"sticky loss of lock not set, status {word:#04x}")
    relock = await bench.wait_for("ready", 1, 6000)
    bench.check(relock is not None, "no relock")
    check_locked_channel(bench, 15, None)
    word = await status(bench)
    bench.check(bool(word & LOST), "sticky loss of lock cleared by the relock")
    await bench.write(STATUS, LOST)
    word = await status(bench)
    bench.check(word == LOCK | CAL_DONE | READY, f"status {word:#04x} after clearing")
    await finish("loss_and_relock", bench, relock_us=relock and relock * 0.004)


@cocotb.test()
async def loss_without_relock(dut):
    bench = await begin(dut, tt_figures())
    await bench.write(CONTROL, 0)
    await bring_up(bench, 16)
    dropped = await lose_lock(bench)
    bench.check(dropped is not None, "lock held through a 0.15 V vctrl hit")
    await bench.cycles(1500)
    bench.check(bench.inputs["lock"] == 0 and bench.inputs["ready"] == 0, "relocked with auto-relock off")
    word = await status(bench)
    bench.check(word == LOST, f"status {word:#04x}, only loss of lock expected")
    await bench.write(CONTROL, 1)
    relock = await bench.wait_for("ready", 1, 6000)
    bench.check(relock is not None, "no relock once auto-relock was set")
    await finish("loss_without_relock", bench)


@cocotb.test()
async def bad_write(dut):
    bench = await begin(dut, tt_figures())
    await bring_up(bench, 14)
    for value in (11, 17, 0, 255):
        await bench.write(DIVIDER, value)
        n = await bench.read(DIVIDER)
        bench.check(n == 14, f"N read {n} after writing {value}")
        word = await status(bench)
        bench.check(word == LOCK | CAL_DONE | READY | BAD_WRITE, f"status {word:#04x} after writing N = {value}")
    await bench.write(STATUS, BAD_WRITE)
    word = await status(bench)
    bench.check(word == LOCK | CAL_DONE | READY, f"status {word:#04x} after clearing")
    bench.check(bench.inputs["ndiv"] == 2, f"ndiv {bench.inputs['ndiv']} after refused writes")
    await finish("bad_write", bench)


@cocotb.test()
async def write_n_during_calibration(dut):
    bench = await begin(dut, tt_figures())
    await bench.enable(16)
    locked = await bench.wait_for("lock", 1, 3000)
    bench.check(locked is not None, "no lock")
    await bench.cycles(150)
    bench.check(read(dut.calibration.state) in (1, 2), "calibration not running when N was written")
    written = bench.plant.cycle
    await bench.write(DIVIDER, 13)
    await bench.cycles(3)
    bench.check(bench.inputs["lock"] == 0 and bench.inputs["power_down"] == 1,
                "write of N did not restart through power-down")
    bench.check(not any(bench.inputs[name] != RESET_VALUES[name] for name in
                        ("trim_90", "trim_180", "trim_270", "det_offset")), "trims not back at mid code")
    ready = await bench.wait_for("ready", 1, 6000)
    bench.check(ready is not None, "no ready after the restart")
    check_locked_channel(bench, 13, None)
    check_quadrature(bench)
    await finish("write_n_during_calibration", bench,
                 restart_to_ready_us=ready and (bench.plant.cycle - written) * CYCLE_US)


async def offset_case(dut, name, offset_mv):
    figures = tt_figures()
    figures["comparator_offset_mv"] = offset_mv
    bench = await begin(dut, figures)
    lock_time = await bring_up(bench, 16)
    worst, duty = check_quadrature(bench)
    code = await bench.read(7)
    step = plant.figure(figures, "offset_step_mv")
    nulled = offset_mv - (code - 15.5) * step
    bench.check(abs(nulled) <= step, f"offset {nulled:.1f} mV left at code {code}")
    await finish(name, bench, lock_time_us=lock_time, offset_code=code, quadrature_deg=worst, duty_pct=duty)


@cocotb.test()
async def comparator_offset_plus_3sigma(dut):
    await offset_case(dut, "comparator_offset_plus_3sigma", 63.0)


@cocotb.test()
async def comparator_offset_minus_3sigma(dut):
    await offset_case(dut, "comparator_offset_minus_3sigma", -63.0)


@cocotb.test()
async def trim_range_end(dut):
    """clk90 a fifth beyond the trim's reach below mid code: calibration failed, code 0 kept, lock held."""
    figures = tt_figures()
    reach = plant.TRIM_MID * plant.figure(figures, "trim_step_ps")
    figures["spacing_error_ps"] = {"90": 1.2 * reach, "180": -0.9, "270": 0.7}
    bench = await begin(dut, figures)
    await bench.enable(16)
    for _ in range(60):
        await bench.cycles(100)
        word = await status(bench)
        if word & CAL_FAILED:
            break
    bench.check(word & CAL_FAILED, f"calibration failed not reported, status {word:#04x}")
    await bench.cycles(300)
    word = await status(bench)
    bench.check(word == LOCK | CAL_FAILED, f"status {word:#04x}, lock and calibration failed expected")
    bench.check(bench.inputs["trim_90"] == 0, f"trim_90 {bench.inputs['trim_90']}, range end 0 expected")
    bench.check(bench.inputs["lock"] == 1 and bench.inputs["ready"] == 0, "lock not held or ready raised")
    await finish("trim_range_end", bench)


@cocotb.test()
async def reset_in_every_state(dut):
    """Reset asserted in each sequencer state and during and after calibration."""
    bench = await begin(dut, tt_figures())

    # (label, state, cycles on from reaching it or None for ready, control word, vctrl hit once ready)
    targets = [("bias", BIAS, 0, 1, False), ("search settle", SETTLE, 0, 1, False), ("count", COUNT, 0, 1, False),
               ("read", READ, 0, 1, False), ("forced-band preset", PRESET, 0, 3, False),
               ("acquire", ACQUIRE, 0, 1, False), ("calibration", LOCKED, 150, 1, False),
               ("ready", LOCKED, None, 1, False), ("lost", LOST_STATE, 0, 0, True)]
    for label, state, delay, control, hit in targets:
        await bench.write(CONTROL, control)
        await bench.write(DIVIDER, 13)
        await bench.enable()
        if hit:
            bench.check(await bench.wait_for("ready", 1, 6000) is not None, f"{label}: no ready")
            await lose_lock(bench)
        reached = None
        for count in range(6000):
            await bench.cycles(1)
            if read(dut.control.state) == state:
                reached = count
                break
        if not bench.check(reached is not None, f"{label}: state never reached"):
            continue
        if delay is None:
            bench.check(await bench.wait_for("ready", 1, 6000) is not None, f"{label}: no ready")
        else:
            await bench.cycles(delay)
        dut.rst_n.value = 0
        dut.en.value = 0
        await bench.cycles(2)
        wrong = [name for name, value in RESET_VALUES.items() if bench.inputs[name] != value]
        bench.check(not wrong, f"{label}: not at reset value: {', '.join(wrong)}")
        dut.rst_n.value = 1
        await bench.cycles(2)
        n = await bench.read(DIVIDER)
        word = await bench.read(CONTROL)
        bench.check(n == 16 and word == 1, f"{label}: N {n}, control {word:#04x} after reset")

    # the failed state, from a plant with no band in reach up to the rail
    figures = tt_figures()
    for points in figures["bands"].values():
        for point in points:
            point[1] *= 0.45
    await bench.stop()
    failing = Bench(dut, figures)
    cocotb.start_soon(failing.run())
    failing.misses = bench.misses
    await failing.enable()
    reached = None
    for count in range(6000):
        await failing.cycles(1)
        if read(dut.control.state) == FAILED:
            reached = count
            break
    failing.check(reached is not None, "failed state never reached")
    dut.rst_n.value = 0
    dut.en.value = 0
    await failing.cycles(2)
    wrong = [name for name, value in RESET_VALUES.items() if failing.inputs[name] != value]
    failing.check(not wrong, f"failed: not at reset value: {', '.join(wrong)}")
    dut.rst_n.value = 1
    await failing.cycles(2)
    word = await failing.read(STATUS)
    failing.check(word == 0, f"status {word:#04x} after reset")
    await finish("reset_in_every_state", failing)


@cocotb.test()
async def overrides(dut):
    """Band 3 forced at N = 16, then trims forced: no search, no calibration, ready on lock."""
    bench = await begin(dut, tt_figures())
    await bench.write(BAND, 3)
    await bench.write(CONTROL, 0b011)
    lock_time = await bring_up(bench, 16)
    bench.check(bench.inputs["band"] == 3, f"band {bench.inputs['band']} with band 3 forced")
    check_locked_channel(bench, 16, None)
    await bench.write(TRIM_90, 50)
    await bench.write(TRIM_180, 70)
    await bench.write(TRIM_270, 90)
    await bench.write(CONTROL, 0b111)
    ready = await bench.wait_for("ready", 1, 6000)
    bench.check(ready is not None, "no ready with trims forced")
    trims = [bench.inputs[name] for name in ("trim_90", "trim_180", "trim_270")]
    bench.check(trims == [50, 70, 90], f"trims {trims} with 50, 70, 90 forced")
    band = await bench.read(BAND)
    bench.check(band == 3, f"band register reads {band}")
    await finish("overrides", bench, lock_time_us=lock_time)


@cocotb.test()
async def retry_next_band(dut):
    """Band 2 tops out 0.5 % below 4.0 GHz, so the loop cannot lock there and the band must step to 1."""
    figures = tt_figures()
    target = 16 * 250e6
    figures["bands"]["2"] = [[0.20, 0.95 * target], [0.325, 0.99375 * target], [0.45, 0.995 * target]]
    bench = await begin(dut, figures)
    enabled = await bench.enable(16)
    released = await first_release(bench)
    bench.check(released is not None and bench.inputs["band"] == 2, f"band {bench.inputs['band']} chosen, 2 expected")
    ready = await bench.wait_for("ready", 1, 6000)
    bench.check(ready is not None, "no ready after the band step")
    bench.check(bench.inputs["band"] == 1, f"band {bench.inputs['band']} after the step, 1 expected")
    check_locked_channel(bench, 16, None)
    word = await status(bench)
    bench.check(word == LOCK | CAL_DONE | READY, f"status {word:#04x}")
    await finish("retry_next_band", bench, lock_time_us=(bench.plant.cycle - enabled) * CYCLE_US)


@cocotb.test()
async def hold_through_bring_up(dut):
    """hold low in reset and IDLE and high only from the bias wait to the release; power_down high
    only in reset and IDLE, and both back at their IDLE values once en falls."""
    bench = await begin(dut, tt_figures())
    bench.check(bench.inputs["hold"] == 0 and bench.inputs["power_down"] == 1,
                "hold on or the analog powered up after reset")
    idle = await trace(bench, 20)
    bench.check(all(state == IDLE and hold == 0 and down == 1 for state, hold, down, _ in idle),
                "hold on, the analog powered up or the state left IDLE with en low")

    await bench.enable(16)
    rows = await trace(bench, 6000, lambda row: row[0] == LOCKED)
    states = [row[0] for row in rows]
    if not bench.check(LOCKED in states and BIAS in states, "no lock from enable"):
        await finish("hold_through_bring_up", bench)
        return
    bias = states.index(BIAS)
    release = states.index(ACQUIRE)
    for index in range(1, len(rows)):
        before, (_, hold, down, _) = states[index - 1], rows[index]
        held = bias <= index - 1 < release
        bench.check(hold == int(held), f"cycle {index}: hold {hold} after state {before}")
        bench.check(down == int(before == IDLE), f"cycle {index}: power_down {down} after state {before}")
    held = runs(rows, 1)
    bench.check([value for value, _ in held] == [0, 1, 0] and held[1][1] == release - bias,
                f"hold is not one run of {release - bias} cycles: {held}")

    bench.dut.en.value = 0
    after = await trace(bench, 10)
    bench.check(all(hold == 0 for _, hold, _, _ in after), "hold on after en fell")
    bench.check(after[-1][0] == IDLE and after[-1][2] == 1, "not powered down in IDLE after en fell")
    await finish("hold_through_bring_up", bench, held_cycles=release - bias)


@cocotb.test()
async def hold_after_failure(dut):
    """Every band below the target: hold low and the analog powered down in FAILED, and a restart
    powers up and holds again."""
    figures = bands_below_target()
    bench = await begin(dut, figures)
    await bench.enable(16)
    rows = await trace(bench, 6000, lambda row: row[0] == FAILED)
    if not bench.check(rows[-1][0] == FAILED, "failed state never reached"):
        await finish("hold_after_failure", bench)
        return
    failed = await trace(bench, 100)
    bench.check(all(state == FAILED for state, _, _, _ in failed), "left the failed state on its own")
    bench.check(all(hold == 0 and down == 1 for _, hold, down, _ in failed),
                "hold on or the analog powered up in the failed state")

    await bench.write(DIVIDER, 15)
    restart = await trace(bench, PARK_CYCLES + 40, lambda row: row[1] == 1)
    bench.check(restart[-1][1] == 1 and restart[-1][2] == 0,
                "a restart from failed did not power up and hold")
    await finish("hold_after_failure", bench)


@cocotb.test()
async def restart_through_power_down(dut):
    """A loss of lock with auto-relock powers the analog down for PARK_CYCLES before the bias wait,
    so a ring stuck in a latched state starts again from its cleared nodes, and the loop relocks."""
    bench = await begin(dut, tt_figures())
    await bring_up(bench, 16)
    bench.plant.disturb = {"cycle": bench.plant.cycle + 5, "vctrl_step": -0.15}
    rows = await trace(bench, 600, lambda row: row[0] == SETTLE)
    states = [row[0] for row in rows]
    if not bench.check(PARK in states and BIAS in states and states.index(PARK) < states.index(BIAS),
                       f"no restart through power-down, states {sorted(set(states))}"):
        await finish("restart_through_power_down", bench)
        return
    down = runs(rows, 2)
    bench.check([value for value, _ in down] == [0, 1, 0] and down[1][1] == PARK_CYCLES,
                f"power_down after the loss of lock: {down}, one run of {PARK_CYCLES} expected")
    bench.check(all(hold == 0 for state, hold, _, _ in rows if state == PARK), "hold on while parked")
    relock = await bench.wait_for("ready", 1, 6000)
    bench.check(relock is not None, "no relock after the restart")
    check_locked_channel(bench, 16, None)
    await finish("restart_through_power_down", bench, relock_us=relock and relock * CYCLE_US)


@cocotb.test()
async def retry_holds_for_preset(dut):
    """The band step after a lock timeout: hold stays low over the timeout and the retry count, then
    holds for exactly the preset on the new band, then releases again, with the analog powered up."""
    figures = tt_figures()
    target = 16 * 250e6
    figures["bands"]["2"] = [[0.20, 0.95 * target], [0.325, 0.99375 * target], [0.45, 0.995 * target]]
    bench = await begin(dut, figures)
    await bench.enable(16)
    released = await first_release(bench)
    bench.check(released is not None and bench.inputs["band"] == 2,
                f"band {bench.inputs['band']} chosen, 2 expected")

    rows = await trace(bench, 1000, lambda row: row[0] == ACQUIRE and row[1] == 0 and row[3] != 2)
    held = runs(rows, 1)
    bench.check([value for value, _ in held] == [0, 1, 0], f"hold after the first release: {held}")
    if len(held) == 3:
        timeout, preset = held[0][1] + 1, held[1][1]
        bench.check(timeout >= 500 + 32 + 8, f"hold came back {timeout} cycles after the release")
        bench.check(preset == 32, f"hold high for {preset} cycles before the second release, 32 expected")
        bands = {band for _, hold, _, band in rows if hold}
        bench.check(bands == {1}, f"band {sorted(bands)} while holding again, 1 expected")
    bench.check(all(down == 0 for _, _, down, _ in rows), "powered down during the retry")
    locked = await bench.wait_for("lock", 1, 2000)
    bench.check(locked is not None, "no lock on band 1 after the retry")
    await finish("retry_holds_for_preset", bench)
