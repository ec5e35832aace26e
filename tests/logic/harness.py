"""Drives the logic's clocks and analog inputs from the plant, one reference cycle at a time."""

import heapq

from cocotb.triggers import FallingEdge, Timer
from cocotb.utils import get_sim_time

from plant import Plant

OUTPUTS = ("hold", "power_down", "band", "ndiv", "trim_90", "trim_180", "trim_270", "duty_0", "duty_90",
           "duty_180", "duty_270", "det_sel", "duty_sel", "det_short", "det_swap", "det_offset", "det_clk",
           "det_en", "lock", "ready")

RESET_VALUES = {"hold": 0, "power_down": 1, "band": 8, "ndiv": 4, "trim_90": 128, "trim_180": 128,
                "trim_270": 128, "duty_0": 4, "duty_90": 4, "duty_180": 4, "duty_270": 4, "det_sel": 0,
                "duty_sel": 0, "det_short": 0, "det_swap": 0, "det_offset": 16, "det_clk": 0, "det_en": 0,
                "lock": 0, "ready": 0}

# register map
CONTROL, DIVIDER, STATUS, BAND, TRIM_90, TRIM_180, TRIM_270, OFFSET = range(8)
LOCK, LOST, SEARCH_FAILED, CAL_DONE, CAL_FAILED, BAD_WRITE, READY = (1 << bit for bit in range(7))


class Unknown(Exception):
    pass


def read(signal):
    value = signal.value
    if not value.is_resolvable:
        raise Unknown(f"{signal._name} is {value}")
    return int(value)


class Bench:
    """One plant and its drive of ref_clk, fb, phase_ok and det_out. Checks record misses in `misses`."""

    def __init__(self, dut, figures):
        self.dut = dut
        self.figures = figures
        self.plant = Plant(figures)
        self.period_ps = round(1e12 / figures["fref"])
        self.inputs = None
        self.det_clk = 0
        self.misses = []
        self.lock_seen = False
        self.ready_seen = False
        self.det_en_reported = False
        self.running = True
        self.stopped = False

    def check(self, condition, message):
        if not condition:
            self.misses.append(message)
            self.dut._log.error("miss: %s", message)
        return condition

    def sample(self):
        return {name: read(getattr(self.dut, name)) for name in OUTPUTS}

    def start(self):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.fb.value = 0
        dut.phase_ok.value = 0
        dut.det_out.value = 0
        dut.rst_n.value = 0
        dut.en.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0

    async def run(self):
        """Clock loop. Outputs are sampled at the middle of each cycle and act on the next one."""
        origin = get_sim_time("ps")
        period = self.period_ps
        events = []
        order = 0
        inputs = dict(RESET_VALUES)
        while self.running:
            base = origin + self.plant.cycle * period
            rises, phase_ok = self.plant.step(inputs)
            heapq.heappush(events, (base, order, "ref", 1))
            heapq.heappush(events, (base + period // 2, order + 1, "mid", phase_ok))
            order += 2
            for rise in rises:
                start = origin + round(rise * 1e12)
                heapq.heappush(events, (start, order, "fb", 1))
                heapq.heappush(events, (start + max(1, round(self.plant.fb_high * 1e12)), order + 1, "fb", 0))
                order += 2

            while self.running and events and events[0][0] < base + period:
                time, _, name, value = heapq.heappop(events)
                now = get_sim_time("ps")
                if time > now:
                    await Timer(time - now, unit="ps")
                if name == "ref":
                    self.dut.ref_clk.value = 1
                elif name == "fb":
                    self.dut.fb.value = value
                else:
                    self.dut.ref_clk.value = 0
                    try:
                        sampled = self.sample()
                    except Unknown as error:
                        self.check(False, f"cycle {self.plant.cycle}: {error}")
                        sampled = None
                    if sampled is not None:
                        inputs = sampled
                        self.inputs = sampled
                        self.lock_seen |= bool(sampled["lock"])
                        self.ready_seen |= bool(sampled["ready"])
                        # once ready the calibration is over and the detector must be idle
                        if sampled["ready"] and sampled["det_en"] and not self.det_en_reported:
                            self.check(False, f"cycle {self.plant.cycle}: det_en high with ready")
                            self.det_en_reported = True
                        if sampled["det_clk"] and not self.det_clk:
                            # with det_en low the splitters hold still and the averagers read nothing
                            self.check(bool(sampled["det_en"]),
                                       f"cycle {self.plant.cycle}: det_clk rose with det_en low")
                            self.dut.det_out.value = int(self.plant.decide(sampled))
                        self.det_clk = sampled["det_clk"]
                    self.dut.phase_ok.value = int(value)
        self.stopped = True

    async def stop(self):
        self.running = False
        while not self.stopped:
            await Timer(100, unit="ps")

    # cycles are counted on the falling edge, where the bench has just sampled
    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.ref_clk)
            await Timer(2, unit="ps")

    async def write(self, address, data):
        await self.cycles(1)
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_we.value = 1
        await self.cycles(1)
        self.dut.reg_we.value = 0

    async def read(self, address):
        await self.cycles(1)
        self.dut.reg_addr.value = address
        await self.cycles(1)
        return read(self.dut.reg_rdata)

    async def reset(self, cycles=4):
        self.dut.rst_n.value = 0
        await self.cycles(cycles)
        self.dut.rst_n.value = 1
        await self.cycles(2)

    async def enable(self, ndiv=None):
        """Optional N, then enable. Returns the plant cycle at which en rose."""
        if ndiv is not None:
            await self.write(DIVIDER, ndiv)
        await self.cycles(1)
        self.dut.en.value = 1
        return self.plant.cycle

    async def wait_for(self, name, value=1, limit=6000):
        """Cycles until the sampled output `name` equals `value`, or None after `limit` cycles."""
        for count in range(limit):
            await self.cycles(1)
            if self.inputs is not None and self.inputs[name] == value:
                return count
        return None

    def quadrature(self):
        from plant import quadrature_errors
        return quadrature_errors(self.inputs, self.figures, self.plant.ring_hz)
