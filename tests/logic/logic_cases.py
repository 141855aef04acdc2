"""Cases of the logic bench, each a cocotb test on Icarus around the loop model."""

import cocotb

from analog import (BAND, CONTROL, DIVIDE, FILTER_SWITCHES, MODE, SETTLE_CYCLES, STATUS, TOLERANCE, WINDOW, Bench,
                    band_counts, capped, load, nearest_band, reaches, scaled)
from hatchring import model

ENABLE, AUTO_RELOCK, FORCE_BAND, RELOCK = 1, 2, 4, 8

# the settling wait, four bands of 16 + 64, then up to 1500 cycles to acquire and show four windows
START_CYCLES = SETTLE_CYCLES + 4 * (16 + 64) + 1500
HOLD_CYCLES = 300
PGOOD_TIMEOUT = 256
BW_RESET = 2

# four bands of 16 + 64 cycles, then two in RELEASE
SEARCH_CYCLES = 4 * (16 + 64)
RELEASE_CYCLES = 2

# pgood reaches the sequencer through the bench's drive on the falling edge and two flops,
# and SETTLE starts on the edge after
PGOOD_TO_SETTLE = 3

# phase error at the PFD that a locked model loop must be within at the end of a hold
LOCKED_PHASE_S = 200e-12

# A 1% error drifts the counts two apart in 200 cycles; the status read adds two. The last
# realignment can follow the top of the band by up to a window while the phase catches up.
ALIGNED_LIMIT = 202
STEADY_LIMIT = 200 + 64


def expect_band(bench, divide):
    """Kept band and cal_fail against the model's band table at vcal."""
    counts = band_counts(bench.p, divide)
    best = nearest_band(bench.p, divide)
    kept = bench.outputs["band"]
    best_distance = abs(counts[best] - WINDOW)
    kept_distance = abs(counts[kept] - WINDOW)
    bench.figures[f"counts_n{divide}"] = [round(count, 1) for count in counts]
    bench.figures["kept_band"] = kept
    # two bands within a count of each other can go either way on the edge count
    bench.check(kept == best or kept_distance - best_distance <= 1.0,
                f"kept band {kept} ({counts[kept]:.1f} counts), model's nearest is {best} ({counts[best]:.1f})")
    if abs(best_distance - TOLERANCE) > 1.0:
        expected = int(best_distance > TOLERANCE)
        bench.check(bench.status["cal_fail"] == expected,
                    f"cal_fail is {bench.status['cal_fail']}, nearest band is {best_distance:.1f} counts off")
    return best_distance


async def hold_lock(bench, cycles=HOLD_CYCLES):
    """Locked stays set and no new loss is flagged for cycles, and the model is locked at the end."""
    flagged = bench.status["lost_lock"]
    lost = await bench.run(cycles, lambda: not bench.status["locked"] or bench.status["lost_lock"] > flagged)
    bench.check(lost is None, f"locked dropped or lost_lock set {lost} cycles into the hold")
    error = bench.loop.phase_error_s
    bench.figures["phase_error_ps"] = round(error * 1e12, 1)
    bench.check(abs(error) <= LOCKED_PHASE_S, f"model phase error {error * 1e12:.0f} ps after the hold")


async def lock_from_start(bench, divide, writes=(), control=ENABLE):
    """Reset, program, enable and wait for locked."""
    await bench.reset()
    if divide != 12:
        bench.write(DIVIDE, divide)
    for address, data in writes:
        bench.write(address, data)
    bench.write(CONTROL, control)
    cycles = await bench.wait_for("locked", START_CYCLES)
    bench.figures["cycles_to_locked"] = cycles
    if not bench.check(cycles is not None, f"not locked within {START_CYCLES} cycles"):
        return False
    return True


async def recalibrates(bench, limit=4):
    """cal is asserted again and locked cleared within limit cycles."""
    seen = await bench.run(limit, lambda: bench.outputs["cal"] == 1 and not bench.status["locked"])
    return bench.check(seen is not None, f"no recalibration within {limit} cycles")


async def relock(bench, divide):
    cycles = await bench.wait_for("locked", START_CYCLES)
    bench.figures["cycles_to_relock"] = cycles
    if bench.check(cycles is not None, f"not locked again within {START_CYCLES} cycles"):
        expect_band(bench, divide)
        await hold_lock(bench)


# cold start at every corner and divide

async def cold_start(dut, corner, divide):
    p = load(corner)
    bench = Bench(dut, f"cold_{corner}_n{divide}", p)
    distance = abs(band_counts(p, divide)[nearest_band(p, divide)] - WINDOW)
    bench.check(distance <= TOLERANCE, f"the model has no band within 15% at N = {divide} ({distance:.1f} counts)")
    settling = model.calibration_settling_time(p)
    bench.figures["settle_us"] = round(settling * 1e6, 2)
    bench.check(SETTLE_CYCLES / p.f_ref_hz >= settling,
                f"the settling wait of {SETTLE_CYCLES} cycles is shorter than the {settling * 1e6:.2f} us from vreg")
    if await lock_from_start(bench, divide):
        expect_band(bench, divide)
        bench.check(bench.status["cal_fail"] == 0, "cal_fail set")
        await hold_lock(bench)
    bench.finish()


def cold_case(corner, divide):
    async def case(dut):
        await cold_start(dut, corner, divide)

    case.__name__ = case.__qualname__ = f"cold_{corner}_n{divide}"
    return cocotb.test(case)


for _corner in ("tt", "ss", "ff", "ss_cold", "ff_hot_low"):
    for _divide in (10, 12, 14):
        globals()[f"cold_{_corner}_n{_divide}"] = cold_case(_corner, _divide)


@cocotb.test()
async def cal_from_vreg_ss_cold(dut):
    """vctrl from vreg at the slowest crossing: the buffer's slew, then the first band count at vcal."""
    p = load("ss_cold")
    bench = Bench(dut, "cal_from_vreg_ss_cold", p)
    settling = model.calibration_settling_time(p)
    bench.figures["settle_us"] = round(settling * 1e6, 2)
    await bench.reset()
    bench.write(CONTROL, ENABLE)
    started = await bench.run(100, lambda: bench.cal_started is not None)
    if bench.check(started is not None, "the calibration path never started"):
        start = bench.loop.time - 1 / p.f_ref_hz

        # halfway through the model's settling time vctrl must still be on its way down the slew
        await bench.run(int(0.5 * settling * p.f_ref_hz))
        expected = model.calibration_path(p, p.vreg_v, [bench.loop.time - start], band=bench.outputs["band"])[0]
        bench.figures["vctrl_halfway_v"] = round(bench.loop.vctrl, 4)
        bench.check(abs(bench.loop.vctrl - expected) < 1e-3 and bench.loop.vctrl > p.vcal_v + 0.01,
                    f"vctrl {bench.loop.vctrl:.4f} V halfway, the slew-limited path gives {expected:.4f} V")

        counting = await bench.run(SETTLE_CYCLES + 100, lambda: bench.outputs["rstb"] and bench.outputs["cal"])
        if bench.check(counting is not None, "the band search never started"):
            tap = model.band_vcal(p, bench.outputs["band"])
            bench.figures["vctrl_at_first_count_mv"] = round((bench.loop.vctrl - tap) * 1e3, 3)
            released = await bench.wait_for("cal_done", 4 * (16 + 64) + 20)
            if bench.check(released is not None, "calibration never ended"):
                expect_band(bench, 12)
                best = nearest_band(p, 12)
                bench.check(bench.outputs["band"] == best, f"kept band {bench.outputs['band']}, nearest is {best}")
    bench.finish()


@cocotb.test()
async def cal_impossible(dut):
    """Every band scaled so that even the top band at vctrl 0 runs 20% below 600 MHz."""
    base = load("tt")
    target = 12 * base.f_ref_hz
    p = scaled(base, 0.8 * target / model.frequency(base, 3, 0.0))
    bench = Bench(dut, "cal_impossible", p)
    await bench.reset()
    bench.write(CONTROL, ENABLE)
    released = await bench.wait_for("cal_done", START_CYCLES)
    if bench.check(released is not None, "calibration never ended"):
        bench.check(bench.status["cal_fail"] == 1, "cal_fail not set")
        expect_band(bench, 12)
        locked = await bench.run(1500, lambda: bench.status["locked"])
        bench.check(locked is None, f"locked set {locked} cycles after release")
    bench.finish()


@cocotb.test()
async def bandgap_late(dut):
    p = load("tt")
    bench = Bench(dut, "bandgap_late", p, bandgap_ready=False)
    await bench.reset()
    bench.write(CONTROL, ENABLE)
    early = await bench.run(500, lambda: bench.outputs["reg_en"])
    bench.check(early is None, "reg_en set while bandgap_ready is low")
    bench.bandgap_ready = True
    started = await bench.run(6, lambda: bench.outputs["reg_en"])
    bench.check(started is not None and started >= 2, f"reg_en {started} cycles after bandgap_ready")
    cycles = await bench.wait_for("locked", START_CYCLES)
    if bench.check(cycles is not None, "not locked"):
        expect_band(bench, 12)
        await hold_lock(bench)
    bench.finish()


@cocotb.test()
async def band_short_n14(dut):
    """N = 14 with the nearest band capped at 693 MHz: a steady 1% error."""
    base = load("tt")
    band = nearest_band(base, 14)
    top = 693e6
    p = capped(base, band, top)
    bench = Bench(dut, "band_short_n14", p)
    bench.figures["capped_band"] = band
    bench.check(nearest_band(p, 14) == band, "capping moved the nearest band")
    await bench.reset()
    bench.write(DIVIDE, 14)
    bench.write(CONTROL, ENABLE)
    released = await bench.wait_for("cal_done", START_CYCLES)
    if bench.check(released is not None, "calibration never ended"):
        bench.check(bench.outputs["band"] == band, f"band {bench.outputs['band']} kept, not {band}")
        steady = await bench.run(2000, lambda: model.frequency(p, band, bench.loop.vctrl) >= top * (1 - 1e-6))
        if bench.check(steady is not None, "the loop never reached the top of the band"):
            # the detector's own realignments, read inside the RTL, time the 200-cycle rule
            aligned = {"base": int(dut.lock.base.value), "cycle": bench.cycle, "tracking": 0}

            def watch():
                base = int(dut.lock.base.value)
                if base != aligned["base"] and not aligned["tracking"]:
                    aligned["cycle"] = bench.cycle
                aligned.update(base=base, tracking=int(dut.lock.tracking.value))
                return bench.status["lost_lock"] or bench.status["locked"]

            lost = await bench.run(400, watch)
            since_aligned = bench.cycle - aligned["cycle"]
            bench.figures.update(cycles_to_lost_lock=lost, cycles_from_alignment=since_aligned)
            bench.check(bench.status["lost_lock"] and not bench.status["locked"],
                        "the 1% error was not flagged within 400 cycles")
            bench.check(lost is not None and since_aligned <= ALIGNED_LIMIT,
                        f"lost_lock {since_aligned} cycles after the counts were aligned")
            bench.check(lost is not None and lost <= STEADY_LIMIT,
                        f"lost_lock {lost} cycles after the error became steady")
        bench.check(not bench.status["locked"], "locked with a 1% frequency error")

        # relock at N = 12 from vctrl at its bottom rail
        bench.figures["vctrl_before_relock"] = round(bench.loop.vctrl, 3)
        bench.write(DIVIDE, 12)
        if await recalibrates(bench):
            await relock(bench, 12)
    bench.finish()


@cocotb.test()
async def relock_auto(dut):
    p = load("tt")
    bench = Bench(dut, "relock_auto", p)
    if await lock_from_start(bench, 12):
        bench.write(CONTROL, ENABLE | AUTO_RELOCK)
        await bench.run(4)
        bench.check(bench.status["locked"], "writing auto_relock cleared locked")
        bench.drop_div_edges(3)
        lost = await bench.wait_for("lost_lock", 10)
        bench.check(lost is not None, "three missing div edges not flagged")
        if await recalibrates(bench):
            await relock(bench, 12)
            bench.check(bench.status["lost_lock"] == 1, "lost_lock not sticky")
            bench.write(STATUS, 0)
            await bench.run(3)
            bench.check(bench.status["lost_lock"] == 0, "a write to status did not clear lost_lock")
    bench.finish()


@cocotb.test()
async def write_n_locked(dut):
    p = load("tt")
    bench = Bench(dut, "write_n_locked", p)
    if await lock_from_start(bench, 12):
        bench.write(DIVIDE, 10)
        if await recalibrates(bench):
            await bench.run(4)
            bench.check(bench.outputs["n"] == 10, f"n is {bench.outputs['n']} during recalibration")
            await relock(bench, 10)
    bench.finish()


@cocotb.test()
async def force_band_locked(dut):
    p = load("tt")
    bench = Bench(dut, "force_band_locked", p)
    target = 12 * p.f_ref_hz
    if await lock_from_start(bench, 12):
        kept = bench.outputs["band"]
        others = [band for band in range(4) if band != kept]
        forced = next((band for band in others if reaches(p, band, target)), others[0])
        bench.figures["forced_band"] = forced

        # storing a code is a band write, which recalibrates the searched band
        bench.write(BAND, forced)
        if await recalibrates(bench):
            await relock(bench, 12)

        bench.write(CONTROL, ENABLE | FORCE_BAND)
        if await recalibrates(bench):
            cycles = await bench.wait_for("cal_done", START_CYCLES)
            bench.check(cycles is not None and bench.outputs["band"] == forced,
                        f"band {bench.outputs['band']} in use, {forced} forced")
            if reaches(p, forced, target):
                cycles = await bench.wait_for("locked", START_CYCLES)
                if bench.check(cycles is not None, "not locked in the forced band"):
                    await hold_lock(bench)

        bench.write(CONTROL, ENABLE)
        if await recalibrates(bench):
            await relock(bench, 12)
    bench.finish()


@cocotb.test()
async def slow_start(dut):
    """Forced band and divide whose start at vcal is nearest 30% slow, among those that can lock."""
    p = load("tt")
    choices = []
    for divide in range(10, 15):
        target = divide * p.f_ref_hz
        for band in range(4):
            if reaches(p, band, target / 0.95):
                ratio = model.tap_frequency(p, band) / target
                choices.append((abs(ratio - 0.7), ratio, band, divide))
    bench = Bench(dut, "slow_start", p)
    if bench.check(choices, "no band can start slow and still lock"):
        _, ratio, band, divide = min(choices)
        bench.figures.update(start_ratio=round(ratio, 3), forced_band=band, divide=divide)
        if await lock_from_start(bench, divide, writes=[(BAND, band)], control=ENABLE | FORCE_BAND):
            bench.check(bench.outputs["band"] == band, "forced band not in use")
            await hold_lock(bench, 2 * HOLD_CYCLES)
    bench.finish()


@cocotb.test()
async def bad_n_write(dut):
    p = load("tt")
    bench = Bench(dut, "bad_n_write", p)
    if await lock_from_start(bench, 12):
        for value in (9, 15, 0):
            bench.write(DIVIDE, value)
        bench.read(DIVIDE)
        await bench.run(8)
        bench.check(bench.read_values.get(DIVIDE) == 12, f"divide reads {bench.read_values.get(DIVIDE)}")
        bench.check(bench.outputs["n"] == 12, f"n is {bench.outputs['n']}")
        bench.check(bench.status["bad_n"] == 1, "bad_n not set")
        bench.check(bench.outputs["cal"] == 0 and bench.status["locked"], "an ignored write recalibrated")
        bench.write(STATUS, 0)
        await bench.run(3)
        bench.check(bench.status["bad_n"] == 0, "a write to status did not clear bad_n")
        await hold_lock(bench)
    bench.finish()


@cocotb.test()
async def regulator_never_good(dut):
    p = load("tt")
    bench = Bench(dut, "regulator_never_good", p, pgood_held_low=True)
    await bench.reset()
    bench.write(CONTROL, ENABLE)
    started = await bench.run(10, lambda: bench.outputs["reg_en"])
    if bench.check(started is not None, "reg_en never set"):
        counted = []
        failed = await bench.run(PGOOD_TIMEOUT + 20, lambda: counted.append(bench.outputs["rstb"])
                                 or bench.status["reg_fail"])
        bench.figures["cycles_to_reg_fail"] = failed
        bench.check(failed is not None and PGOOD_TIMEOUT <= failed <= PGOOD_TIMEOUT + 6,
                    f"reg_fail {failed} cycles after reg_en")
        await bench.run(200, lambda: counted.append(bench.outputs["rstb"]) and False)
        bench.check(not any(counted), "the divider ran, so calibration started")
        bench.check(bench.outputs["pump_en"] == 0 and bench.outputs["cal"] == 1, "pump enabled or cal released")
        bench.check(bench.status["cal_done"] == 0 and bench.status["locked"] == 0, "cal_done or locked set")
    bench.finish()


@cocotb.test()
async def pgood_lost(dut):
    p = load("tt")
    bench = Bench(dut, "pgood_lost", p)
    if await lock_from_start(bench, 12):
        bench.pgood_held_low = True
        failed = await bench.wait_for("reg_fail", 8)
        bench.check(failed is not None, "pgood loss while locked not flagged")
        bench.check(bench.outputs["pump_en"] == 0 and bench.outputs["cal"] == 1 and bench.outputs["reg_en"] == 0,
                    "pump, cal or regulator not returned to the reset state")
        bench.check(not bench.status["locked"], "locked still set")
        bench.pgood_held_low = False
        restarted = await bench.run(100, lambda: bench.outputs["reg_en"])
        bench.check(restarted is None, "the regulator restarted without a relock write")
        bench.write(CONTROL, ENABLE | RELOCK)
        if await bench.run(8, lambda: bench.outputs["reg_en"]) is not None:
            await relock(bench, 12)
        else:
            bench.check(False, "relock did not restart the regulator")
    bench.finish()


@cocotb.test()
async def reset_mid_cal(dut):
    p = load("tt")
    bench = Bench(dut, "reset_mid_cal", p)
    await bench.reset()
    bench.write(CONTROL, ENABLE)
    searching = await bench.run(START_CYCLES, lambda: bench.outputs["rstb"] and bench.outputs["cal"]
                                and bench.outputs["band"] == 1)
    if bench.check(searching is not None, "band search never reached band 1"):
        await bench.run(20)
        await bench.reset_between_edges(3)
        idle = await bench.run(50, lambda: bench.outputs["reg_en"])
        bench.check(idle is None, "the sequencer restarted without enable")
        bench.check(bench.status["cal_fail"] == 0 and bench.status["cal_done"] == 0, "status not cleared")
        bench.write(CONTROL, ENABLE)
        cycles = await bench.wait_for("locked", START_CYCLES)
        if bench.check(cycles is not None, "not locked after the reset"):
            expect_band(bench, 12)
            await hold_lock(bench)
    bench.finish()


# loop bandwidth setting

async def bw_follows(bench, bw, watch=lambda: False):
    """The bw lines take a written setting within three cycles, and the mode register reads it back.

    watch is called after every cycle, for the case's own records.
    """
    changed = await bench.run(3, lambda: watch() or bench.outputs["bw"] == bw)
    bench.check(changed is not None, f"bw lines at {bench.outputs['bw']} three cycles after bw {bw} was written")
    bench.read_values.pop(MODE, None)
    bench.read(MODE)
    await bench.run(3, watch)
    value = bench.read_values.get(MODE)
    bench.check(value == bw, f"mode reads {value} after bw {bw} was written")


@cocotb.test()
async def mode_reset_value(dut):
    """The mode register after reset, and each setting written in idle, where cal keeps every filter switch closed."""
    p = load("tt")
    bench = Bench(dut, "mode_reset_value", p)
    await bench.reset()
    for address in (MODE, 5, 6, 7):
        bench.read(address)
    await bench.run(6)
    bench.check(bench.read_values.get(MODE) == BW_RESET, f"mode reads {bench.read_values.get(MODE)} after reset")
    for address in (5, 6, 7):
        bench.check(bench.read_values.get(address) == 0, f"address {address} reads {bench.read_values.get(address)}")
    bench.check(bench.outputs["bw"] == BW_RESET, f"bw lines at {bench.outputs['bw']} after reset")
    bench.check(bench.outputs["filter_switch"] == 0b111, "a filter switch is open after reset")

    # the bits kept for quad_en and quad_trim are written as ones and must read 0
    for bw in (0, 1, 3, BW_RESET):
        bench.write(MODE, 0xFC | bw)
        await bw_follows(bench, bw)
        bench.check(bench.outputs["filter_switch"] == 0b111, f"a filter switch is open in idle with bw {bw}")
    bench.check(bench.outputs["reg_en"] == 0, "a mode write started the sequencer")
    bench.finish()


@cocotb.test()
async def bw_write_locked(dut):
    """Each bw setting written while locked at tt and N = 12: no calibration, locked stays set, the lines follow.

    The model has no bw yet, so the setting is followed only as far as the logic's outputs and the loop's
    response to it is not judged here.
    """
    p = load("tt")
    bench = Bench(dut, "bw_write_locked", p)
    if await lock_from_start(bench, 12):
        disturbed = []

        def watch():
            if (bench.outputs["cal"] or not bench.outputs["pump_en"] or not bench.status["locked"]
                    or bench.status["lost_lock"] or int(dut.control.restart.value)):
                disturbed.append(bench.cycle)
            return False

        for bw in (3, 1, 0, BW_RESET):
            bench.write(MODE, bw)
            await bw_follows(bench, bw, watch)
            await bench.run(20, watch)
            bench.check(bench.outputs["filter_switch"] == FILTER_SWITCHES[bw],
                        f"filter_switch {bench.outputs['filter_switch']:03b} in bw {bw}")
        bench.check(not disturbed, f"a bw write restarted calibration, or cal, pump_en, locked or lost_lock "
                                   f"moved, first at cycle {disturbed[:1]}")
        await hold_lock(bench)
    bench.finish()


@cocotb.test()
async def bw_cal_every_setting(dut):
    """Calibration from reset in bw 2, then entered from lock and released in bw 0, 1 and 3: every filter switch
    closes on the edge that asserts cal, and the setting's switches open on the edge that releases it (tt,
    N = 12, the model without bw)."""
    p = load("tt")
    bench = Bench(dut, "bw_cal_every_setting", p)
    if await lock_from_start(bench, 12):
        bench.check(bench.outputs["filter_switch"] == FILTER_SWITCHES[BW_RESET], "bw 2 not in use after the cold start")
        for bw in (0, 1, 3):
            bench.write(MODE, bw)
            await bw_follows(bench, bw)
            bench.write(CONTROL, ENABLE | RELOCK)
            entered = await bench.run(4, lambda: bench.outputs["cal"] == 1)
            if not bench.check(entered is not None, f"relock in bw {bw} did not assert cal"):
                break
            bench.check(bench.outputs["filter_switch"] == 0b111, f"a filter switch open as cal rose in bw {bw}")
            released = await bench.wait_for("cal_done", START_CYCLES)
            if not bench.check(released is not None, f"calibration in bw {bw} never ended"):
                break
            bench.check(bench.outputs["filter_switch"] == FILTER_SWITCHES[bw],
                        f"filter_switch {bench.outputs['filter_switch']:03b} after release in bw {bw}")
        else:
            await relock(bench, 12)
    bench.finish()


@cocotb.test()
async def bw_write_during_cal(dut):
    """bw written in the settling wait and again during the band search at tt and N = 12: the lines follow,
    every filter switch stays closed, and the calibration keeps its timing and band (the model without bw)."""
    p = load("tt")
    bench = Bench(dut, "bw_write_during_cal", p)
    await bench.reset()
    trace = {"restart": 0, "lines": []}

    def watch():
        trace["restart"] |= int(dut.control.restart.value)
        trace["lines"].append((bench.pgood, bench.outputs["rstb"], bench.outputs["cal"]))
        return False

    bench.write(CONTROL, ENABLE)
    settling = await bench.run(400, lambda: watch() or bench.pgood)
    if bench.check(settling is not None, "pgood never rose"):
        await bench.run(100, watch)
        bench.write(MODE, 3)
        await bw_follows(bench, 3, watch)
        searching = await bench.run(SETTLE_CYCLES, lambda: watch() or (bench.outputs["rstb"]
                                                                       and bench.outputs["band"] == 1))
        if bench.check(searching is not None, "band search never reached band 1"):
            bench.write(MODE, 1)
            await bw_follows(bench, 1, watch)
            released = await bench.run(SEARCH_CYCLES, lambda: watch() or bench.outputs["cal"] == 0)
            if bench.check(released is not None, "calibration never ended"):
                bench.check(bench.outputs["filter_switch"] == FILTER_SWITCHES[1],
                            f"filter_switch {bench.outputs['filter_switch']:03b} after release in bw 1")
                bench.check(trace["restart"] == 0, "a bw write restarted calibration")

                # from pgood, the settling wait, then one unbroken band search and the release
                lines = trace["lines"]
                pgood = next(index for index, (good, _, _) in enumerate(lines) if good)
                count = next(index for index, (_, rstb, _) in enumerate(lines) if rstb)
                searched = next(index for index in range(count, len(lines)) if not lines[index][1])
                release = len(lines) - 1
                timing = (count - pgood, searched - count, release - searched)
                bench.figures.update(settle_cycles=timing[0], search_cycles=timing[1], release_cycles=timing[2])
                bench.check(timing == (SETTLE_CYCLES + PGOOD_TO_SETTLE, SEARCH_CYCLES, RELEASE_CYCLES),
                            f"settle, search and release took {timing[0]}, {timing[1]} and {timing[2]} cycles")
                locked = await bench.wait_for("locked", START_CYCLES)
                if bench.check(locked is not None, "not locked after the calibration"):
                    expect_band(bench, 12)
                    bench.check(bench.status["cal_fail"] == 0, "cal_fail set")
                    await hold_lock(bench)
    bench.finish()
