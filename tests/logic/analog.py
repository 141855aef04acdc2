"""Analog side of the logic bench: the loop model, the divider, a regulator and the register bus."""

import copy
import json
import os
import re
from pathlib import Path

import numpy as np
from cocotb.triggers import ReadOnly, Timer

from hatchring import model

ROOT = Path(__file__).resolve().parents[2]
PARAMETERS = Path(os.environ.get("LOGIC_MODEL_PARAMS", ROOT / "hatchring" / "model_params.json"))
RESULTS = os.environ.get("LOGIC_RESULTS")
TRACE = os.environ.get("LOGIC_TRACE")

PERIOD_PS = 20000
WINDOW = 64
TOLERANCE = 0.15 * WINDOW

# cycles from reg_en to pgood in the bench's regulator
REGULATOR_DELAY = 20

# the wait in SETTLE, from the top level's parameter
SETTLE_CYCLES = int(re.search(r"parameter int SETTLE_CYCLES\s*=\s*(\d+)",
                              (ROOT / "rtl" / "hatchring_logic.sv").read_text()).group(1))

CONTROL, DIVIDE, BAND, STATUS, MODE = range(5)
OUTPUTS = ("reg_en", "pump_en", "cal", "calb", "rstb", "band", "n", "bw", "filter_switch")
BUS = ("pgood", "bandgap_ready", "address", "write_data", "write_strobe")
STATUS_BITS = ("bandgap_ready", "pgood", "cal_done", "cal_fail", "reg_fail", "locked", "lost_lock", "bad_n")

# filter switches closed in each bw setting outside calibration; cal closes all three
FILTER_SWITCHES = (0b000, 0b001, 0b011, 0b111)


TIMERS = {}


def delay(ps):
    """A Timer of ps picoseconds, one for each length, since a trigger can be awaited again."""
    timer = TIMERS.get(ps)
    if timer is None:
        timer = TIMERS[ps] = Timer(ps, "ps")
    return timer


def load(corner):
    return model.load_parameters(PARAMETERS, corner)


def band_counts(p, divide):
    """div edges in one 64-cycle window for each band with vctrl at that band's vcal."""
    return [model.tap_frequency(p, band) / divide / p.f_ref_hz * WINDOW for band in range(4)]


def nearest_band(p, divide):
    counts = band_counts(p, divide)
    return min(range(4), key=lambda band: abs(counts[band] - WINDOW))


def reaches(p, band, target_hz):
    """True when the band's tuning curve spans target_hz inside [0, vreg]."""
    return model.frequency(p, band, p.vreg_v) < target_hz < model.frequency(p, band, 0.0)


def capped(p, band, top_hz, points=57):
    """Parameters whose band never runs faster than top_hz anywhere in [0, vreg]."""
    data = p.to_dict()
    # resampled over the whole range, because the model continues a curve along its end segments
    volts = [p.vreg_v * index / (points - 1) for index in range(points)]
    data["tuning"][str(band)] = [[v, max(min(model.frequency(p, band, v), top_hz), 1.0)] for v in volts]
    return model.Parameters.from_dict(data)


def scaled(p, factor):
    """Parameters with every tuning curve scaled by factor."""
    data = p.to_dict()
    for band in data["tuning"]:
        data["tuning"][band] = [[v, f * factor] for v, f in data["tuning"][band]]
    return model.Parameters.from_dict(data)


class Period:
    """The model after one reference period, and the periods that have followed it so far."""

    __slots__ = ("loop", "edges", "half", "following")

    def __init__(self, loop, edges):
        self.loop = loop
        self.edges = edges
        self.half = None
        self.following = {}


# model runs by parameters and first controls, shared by every case of the simulation
RUNS = {}


def snapshot(loop):
    """A copy of the loop that can be read, or resumed apart from the original."""
    copied = copy.copy(loop)
    for name, value in vars(loop).items():
        if isinstance(value, (list, np.ndarray)):
            setattr(copied, name, value.copy())

    # advance returns the edges from the list's length onwards, so the copy starts a list of its own
    copied.div_edges = []
    return copied


def parameter_key(p):
    return json.dumps(p.to_dict(), sort_keys=True)


class Bench:
    """Drives ref, div, pgood and the bus around the RTL, one reference period at a time."""

    def __init__(self, dut, name, p, bandgap_ready=True, pgood_held_low=False):
        self.dut = dut
        self.outputs_of = {name: getattr(dut, name) for name in OUTPUTS}
        self.bus_of = {name: getattr(dut, name) for name in BUS}
        self.driven = {}
        self.name = name
        self.p = p
        self.bandgap_ready = bandgap_ready
        self.pgood_held_low = pgood_held_low
        self.loop = None
        self.period = None
        self.live = None
        self.cycle = 0
        self.checks = 0
        self.failures = []
        self.figures = {}
        self.status = dict.fromkeys(STATUS_BITS, 0)
        self.outputs = {}
        self.writes = []
        self.reads = []
        self.read_values = {}
        self.reading = None
        self.pending_falls = []
        self.regulator_cycles = 0
        self.pgood = 0
        self.dropped_edges = 0
        self.cal_started = None

    # checks

    def check(self, condition, message):
        self.checks += 1
        if not condition:
            self.failures.append(f"cycle {self.cycle}: {message}")
            self.dut._log.error("%s: cycle %d: %s", self.name, self.cycle, message)
        return bool(condition)

    def finish(self):
        record = {"case": self.name, "checks": self.checks, "failures": len(self.failures),
                  "messages": self.failures[:20], "cycles": self.cycle, "figures": self.figures}
        if RESULTS:
            with open(RESULTS, "a") as handle:
                handle.write(json.dumps(record) + "\n")
        self.dut._log.info("%s: %d checks, %d failed, %d cycles %s", self.name, self.checks,
                           len(self.failures), self.cycle, self.figures)
        assert not self.failures, f"{self.name}: {len(self.failures)} failed checks, first: {self.failures[0]}"

    # bus

    def write(self, address, data):
        self.writes.append((address, data))

    def read(self, address):
        self.reads.append(address)

    # reset and start

    async def reset(self, cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        dut.ref_clk.value = 0
        dut.div.value = 0
        dut.pgood.value = 0
        dut.bandgap_ready.value = int(self.bandgap_ready)
        dut.address.value = STATUS
        dut.write_data.value = 0
        dut.write_strobe.value = 0
        # the bus is used only after the two-edge release of the synchronised reset
        for index in range(cycles + 3):
            if index == cycles:
                dut.rst_n.value = 1
            await Timer(PERIOD_PS // 2, "ps")
            dut.ref_clk.value = 1
            await Timer(PERIOD_PS // 2, "ps")
            dut.ref_clk.value = 0
        self.loop = None
        self.period = None
        self.live = None
        self.driven = {}
        self.pending_falls = []
        await Timer(PERIOD_PS // 2, "ps")

    def read_outputs(self):
        values = {}
        for name, handle in self.outputs_of.items():
            value = handle.value
            if not value.is_resolvable:
                self.check(False, f"{name} is unknown ({value})")
                values[name] = 0
            else:
                values[name] = int(value)
        return values

    # one reference period

    async def step(self):
        dut = self.dut
        previous = self.outputs
        dut.ref_clk.value = 1
        await ReadOnly()
        outputs = self.read_outputs()
        self.outputs = outputs
        self.monitor(previous, outputs)

        # regulator: pgood some cycles after reg_en
        if outputs["reg_en"] and not self.pgood_held_low:
            self.regulator_cycles += 1
        else:
            self.regulator_cycles = 0
        pgood = int(self.regulator_cycles > REGULATOR_DELAY)
        running = bool(self.regulator_cycles)

        # the tap's buffer runs from vreg on cp_bias's current, so it drives vctrl only once pgood is up
        divide = outputs["n"] if 10 <= outputs["n"] <= 14 else 12
        cal = bool(outputs["cal"] and pgood)
        if cal and self.cal_started is None:
            self.cal_started = self.cycle
        start, edges = self.advance_loop((outputs["band"], divide, bool(outputs["pump_en"]), cal))

        # div rising edges of this period, held low while the divider is in reset
        events = [(offset, value) for offset, value in self.pending_falls]
        self.pending_falls = []
        if running and outputs["rstb"]:
            if self.period.half is None:
                self.period.half = 0.5 * divide / max(model.frequency(self.p, outputs["band"], self.loop.vctrl), 1.0)
            half = self.period.half
            for edge in edges:
                rise = min(max(1, round((edge - start) * 1e12)), PERIOD_PS - 1)
                if self.dropped_edges:
                    self.dropped_edges -= 1
                    continue
                events.append((rise, 1))
                events.append((rise + max(1, round(half * 1e12)), 0))
        else:
            events.append((1, 0))

        # a fall beyond this period waits for the next one
        self.pending_falls = [(offset - PERIOD_PS, value) for offset, value in events if offset >= PERIOD_PS]
        events = [event for event in events if event[0] < PERIOD_PS]
        events.append((PERIOD_PS // 2, "ref_low"))
        events.sort(key=lambda event: (event[0], event[1] == "ref_low"))

        now = 0
        for offset, value in events:
            offset = max(offset, 1)
            if offset > now:
                await delay(offset - now)
                now = offset
            if value == "ref_low":
                dut.ref_clk.value = 0
                self.drive_bus(pgood)
            else:
                dut.div.value = value
        if now < PERIOD_PS // 2 + 10:
            await delay(PERIOD_PS // 2 + 10 - now)
            now = PERIOD_PS // 2 + 10
        await ReadOnly()
        self.read_bus()
        await delay(PERIOD_PS - now)
        self.cycle += 1
        if TRACE:
            with open(TRACE, "a") as handle:
                handle.write(f"{self.name} {self.cycle} {outputs} {self.status} vctrl {self.loop.vctrl:.4f} "
                             f"error {self.loop.phase_error_s * 1e12:.0f} ps edges {len(edges)}\n")

    def advance_loop(self, controls):
        """One period of the model; the start time and the div edges.

        The model is a function of its parameters and the controls of each period, so a case
        whose controls have so far matched an earlier case's takes that case's periods.
        """
        band, divide, pump_enabled, cal = controls
        if self.period is None:
            key = (parameter_key(self.p), controls)
            if key not in RUNS:
                # the filter capacitors return to vreg, so vctrl starts at the rail
                RUNS[key] = Period(model.Loop(self.p, band, divide, self.p.vreg_v, pump_enabled=pump_enabled,
                                              cal=cal), None)
            self.period = RUNS[key]
            self.live = None
            controls = None
        start = self.period.loop.time
        following = self.period.following.get(controls)
        if following is None:
            if self.live is None:
                self.live = snapshot(self.period.loop)
            if controls is not None:
                self.live.set_controls(band=band, divide=divide, pump_enabled=pump_enabled, cal=cal)
            edges = self.live.advance()
            following = self.period.following[controls] = Period(snapshot(self.live), edges)
        else:
            self.live = None
        self.period = following
        self.loop = following.loop
        return start, following.edges

    def drive_bus(self, pgood):
        self.pgood = pgood
        self.reading = None
        strobe, data = 0, 0
        if self.writes:
            address, data = self.writes.pop(0)
            strobe = 1
        elif self.reads:
            address = self.reading = self.reads.pop(0)
        else:
            address = self.reading = STATUS
        values = {"pgood": pgood, "bandgap_ready": int(self.bandgap_ready), "address": address,
                  "write_data": data, "write_strobe": strobe}

        # only the bench drives these inputs, so a write of the value already held is left out
        for name, value in values.items():
            if self.driven.get(name) != value:
                self.bus_of[name].value = value
                self.driven[name] = value

    def read_bus(self):
        if self.reading is None:
            return
        value = self.dut.read_data.value
        if not value.is_resolvable:
            self.check(False, f"read_data is unknown ({value}) at address {self.reading}")
            return
        word = int(value)
        self.read_values[self.reading] = word
        if self.reading == STATUS:
            self.status = {name: (word >> bit) & 1 for bit, name in enumerate(STATUS_BITS)}

    # rules that hold in every case

    def monitor(self, previous, outputs):
        self.check(outputs["calb"] == 1 - outputs["cal"], "calb is not the complement of cal")
        self.check(not (outputs["pump_en"] and outputs["cal"]), "pump enabled during cal")
        if outputs["reg_en"] and not self.bandgap_ready:
            self.check(False, "regulator enabled before bandgap_ready")
        if outputs["rstb"] and outputs["cal"] and not self.pgood:
            self.check(False, "band count without pgood")
        switches = 0b111 if outputs["cal"] else FILTER_SWITCHES[outputs["bw"]]
        if outputs["filter_switch"] != switches:
            self.check(False, f"filter_switch is {outputs['filter_switch']:03b} with cal {outputs['cal']} "
                              f"and bw {outputs['bw']}, not {switches:03b}")
        if not previous:
            return
        for name in ("band", "n"):
            if outputs[name] != previous[name]:
                self.check(previous["cal"] and not previous["pump_en"],
                           f"{name} changed from {previous[name]} to {outputs[name]} with the pump running")
        if outputs["cal"] and outputs["rstb"] and not previous["rstb"] and self.loop is not None:
            # the settling wait ends here: vctrl must lie at the tap of the band held through the wait;
            # the search's first band, switched on at this edge, moves the tap by a few mV, which its
            # band-settling cycles and window take up, and that step is reported apart
            error = abs(self.loop.vctrl - model.band_vcal(self.p, previous["band"]))
            step = abs(self.loop.vctrl - model.band_vcal(self.p, outputs["band"]))
            self.figures["worst_vctrl_at_count_mv"] = max(self.figures.get("worst_vctrl_at_count_mv", 0.0),
                                                          round(error * 1e3, 3))
            self.figures["worst_tap_step_mv"] = max(self.figures.get("worst_tap_step_mv", 0.0), round(step * 1e3, 3))
            self.check(error <= model.CAL_SETTLED_V, f"settling wait ends with vctrl {self.loop.vctrl:.4f} V, "
                                                     f"{error * 1e3:.1f} mV from the tap of band {previous['band']}")

    # running

    async def run(self, cycles, until=None):
        """Run up to cycles reference periods, stopping early when until() holds; returns the cycles run."""
        for done in range(1, cycles + 1):
            await self.step()
            if until is not None and until():
                return done
        return None

    async def wait_for(self, name, cycles, value=1):
        return await self.run(cycles, lambda: self.status[name] == value)

    async def reset_between_edges(self, cycles):
        """Assert rst_n a quarter period after a ref edge, check the outputs at once, release after cycles."""
        dut = self.dut
        quarter = PERIOD_PS // 4
        await Timer(quarter, "ps")
        dut.rst_n.value = 0
        await Timer(1, "ps")
        await ReadOnly()
        outputs = self.read_outputs()
        expected = {"reg_en": 0, "pump_en": 0, "cal": 1, "calb": 0, "rstb": 0}
        for name, value in expected.items():
            self.check(outputs[name] == value, f"{name} is {outputs[name]} at once after rst_n falls")
        await Timer(PERIOD_PS - quarter - 1, "ps")
        await self.run(cycles)
        await Timer(quarter, "ps")
        dut.rst_n.value = 1
        await Timer(PERIOD_PS - quarter, "ps")

    def drop_div_edges(self, count):
        self.dropped_edges = count
