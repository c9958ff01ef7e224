# ==============================================================================
# logic_cases.py                  Self-checking cases of the control logic
# ==============================================================================

import cocotb

from rotor import constants
from harness import (ACQUIRE, BAND, BAND_OVERRIDE, COARSE, CTRL, FAILED, FINE, LOCKED, POWER_DOWN,
                     PUMP_TABLE, REF_PERIOD, STARTUP, STATUS, Harness, ctrl_word)

CORNERS = ("tt", "slow", "fast")
RATES   = (0, 1, 2, 3)

BAND_SETTLE   = 2                  # cycles after a band change, as in the logic
STEP_CYCLES   = BAND_SETTLE + 2 * constants.COARSE_CYCLES
FINE_LIMIT    = BAND_SETTLE + 2 * constants.FINE_CAP_CYCLES
SEARCH_LIMIT  = constants.STARTUP_CYCLES + 3 * STEP_CYCLES + 2 * FINE_LIMIT + 16
LOCK_LIMIT    = SEARCH_LIMIT + constants.LOCK_TIMEOUT_CYCLES + 16
HOLD_CYCLES   = 256


def distance(count):
    return abs(count - constants.FINE_TARGET)


def locked(out):
    return out["lock"] == 1


def failed(out):
    return out["cal_fail"] == 1


# ------------------------------------------------------------------------------
# Common steps
# ------------------------------------------------------------------------------

async def start(dut, name, corner="tt", seed=1):
    h = Harness(dut, name, corner, seed)
    await h.reset()
    await h.cycles(4)
    return h


async def lock_at(h, rate, limit=LOCK_LIMIT):
    """Clear pd at a rate and wait for lock; the cycles taken or None."""
    h.write(CTRL, ctrl_word(pd=0, rate=rate))
    taken = await h.until(locked, limit)
    h.check(taken is not None, f"no lock within {limit} cycles at rate {rate}")
    return taken


async def hold_lock(h, cycles=HOLD_CYCLES):
    """Lock must stay asserted and the running counts near the target."""
    first = len(h.running_counts)
    for _ in range(cycles):
        await h.step()
        if not h.check(h.last_outputs["lock"] == 1, "lock dropped while held"):
            return False
    counts = [count for _, state, count in h.running_counts[first:] if state == LOCKED]
    if cycles > 2 * constants.FINE_CAP_CYCLES:
        h.check(bool(counts), "no running count completed in lock")
    h.check(all(distance(c) <= constants.LOCK_COUNT_TOL for c in counts), f"running counts in lock {counts}")
    return True


def states_after(h, mark):
    """States entered since mark, without the one that was current then."""
    states = [state for _, state in h.states_seen[mark:]]
    while states and states[0] == LOCKED:
        states.pop(0)
    return states


def check_kept_band(h, rate, band):
    """The search must count what the plant runs at and keep the band nearest the target."""
    entered = max((cycle for cycle, state in h.states_seen if state == FINE), default=None)
    pair = [item for item in h.fine_counts if entered is not None and item[0] >= entered]
    if not h.check(bool(pair), "no fine count before the release"):
        return
    for _, counted, count, expected, _ in pair:
        h.check(expected is not None and abs(count - expected) <= 2.0,
                f"band {counted} counted {count}, the plant ran at {expected}")
    nearer = min(pair, key=lambda item: distance(item[2]))[1]
    h.check(band == nearer, f"kept band {band}, the nearer of the pair {pair} is {nearer}")

    # nearest band on the curves at the vctrl of the last count
    vctrl = pair[-1][4]
    reference = h.band_counts(rate, vctrl)
    best = min(reference, key=lambda b: distance(reference[b]))
    h.log.info("%s: kept band %d, pair %s, nearest %d at %.3f V, curves %s", h.name, band,
               [(b, c, round(e, 1)) for _, b, c, e, _ in pair], best, vctrl,
               {b: round(c, 1) for b, c in reference.items()})
    # one count of resolution on each band of the pair
    h.check(distance(reference[band]) <= distance(reference[best]) + 2.0,
            f"kept band {band}, the nearest on the curves is {best}")


async def check_released(h, out, rate):
    h.check(out["preset"] == 0 and out["hold"] == 0, "preset or hold asserted in lock")
    entry = await h.read(PUMP_TABLE + out["band"])
    h.check(out["icode"] == entry, f"pump code {out['icode']} at band {out['band']}, table entry {entry}")
    h.check(out["mod"] == constants.MODULUS[rate] // 4 - 5, f"modulus code {out['mod']} at rate {rate}")
    h.check(out["cal_fail"] == 0, "cal_fail in lock")


# ------------------------------------------------------------------------------
# Power-up to lock at every rate and corner
# ------------------------------------------------------------------------------

def power_up_case(corner, rate):
    async def case(dut):
        h = await start(dut, f"power_up_{corner}_rate{rate}", corner)
        taken = await lock_at(h, rate)
        if taken is not None:
            out = h.outputs()
            h.log.info("%s: lock after %d cycles (%.2f us) at band %d", h.name, taken,
                       taken * REF_PERIOD * 1e-6, out["band"])
            await check_released(h, out, rate)
            status = await h.status()
            h.check(status["lock"] == 1 and status["state"] == LOCKED and status["loss_of_lock"] == 0,
                    f"status {status}")
            h.check(await h.read(BAND) == out["band"], "band register differs from the band output")
            check_kept_band(h, rate, out["band"])
            await hold_lock(h)
        h.finish()

    case.__name__ = case.__qualname__ = f"power_up_{corner}_rate{rate}"
    return cocotb.test()(case)


for _corner in CORNERS:
    for _rate in RATES:
        globals()[f"power_up_{_corner}_rate{_rate}"] = power_up_case(_corner, _rate)


# ------------------------------------------------------------------------------
# Rates that no band reaches
# ------------------------------------------------------------------------------

async def unreachable(dut, name, rate, end_band, margin):
    h = await start(dut, name)
    reference = h.band_counts(rate, bands=[end_band])
    # scale the ring so that the end band misses the target by the margin
    h.plant.frequency_scale = reference[end_band] / constants.FINE_TARGET * margin
    h.write(CTRL, ctrl_word(pd=0, rate=rate))
    taken = await h.until(lambda out: failed(out) or locked(out), LOCK_LIMIT)
    h.check(taken is not None, "neither cal_fail nor lock")
    out = h.outputs()
    h.check(out["cal_fail"] == 1 and out["lock"] == 0, f"cal_fail {out['cal_fail']}, lock {out['lock']}")
    h.check(out["band"] == end_band, f"ended at band {out['band']}")
    h.check(taken is not None and taken <= SEARCH_LIMIT, f"cal_fail after {taken} cycles, not in the search")
    for _ in range(200):
        await h.step()
        out = h.last_outputs
        if not h.check(out["lock"] == 0 and out["preset"] == 1 and out["cal_fail"] == 1,
                       "cal_fail did not end the sequence"):
            break
    status = await h.status()
    h.check(status["state"] == FAILED and status["cal_fail"] == 1, f"status {status}")
    h.finish()


@cocotb.test()
async def unreachable_slow(dut):
    # band 0 still 15% slow at 4.0 GHz
    await unreachable(dut, "unreachable_slow", 3, 0, 0.87)


@cocotb.test()
async def unreachable_fast(dut):
    # Band 15 two counts too fast at 2.5 GHz. At fast it reaches 16% below
    # the preset, so a fixed 15% would lock, as it should.
    margin = constants.FINE_TARGET / (constants.END_FAST_COUNT - 2)
    await unreachable(dut, "unreachable_fast", 0, constants.BANDS - 1, margin)


# ------------------------------------------------------------------------------
# Band override
# ------------------------------------------------------------------------------

@cocotb.test()
async def band_override(dut):
    h = await start(dut, "band_override")
    rate = 2
    reference = h.band_counts(rate)
    best = min(reference, key=lambda b: distance(reference[b]))

    # on: no search, straight to the override band
    h.write(BAND_OVERRIDE, best)
    h.write(CTRL, ctrl_word(pd=0, rate=rate, override=1))
    taken = await h.until(locked, LOCK_LIMIT)
    h.check(taken is not None, "no lock under override")
    searched = [state for _, state in h.states_seen if state in (COARSE, FINE)]
    h.check(not searched, "the search ran under override")
    h.check(h.outputs()["band"] == best, f"band {h.outputs()['band']} under override {best}")
    h.check(taken is not None and taken < constants.STARTUP_CYCLES + constants.LOCK_TIMEOUT_CYCLES + 16,
            f"lock under override after {taken} cycles")
    if taken is not None:
        await hold_lock(h, 128)

    # off: the search runs and locks
    mark = len(h.states_seen)
    h.write(CTRL, ctrl_word(pd=0, rate=rate, override=0))
    await h.cycles(2)
    h.check(h.outputs()["lock"] == 0, "lock kept through the override change")
    taken = await h.until(locked, LOCK_LIMIT)
    h.check(taken is not None, "no lock after the override was cleared")
    searched = [state for _, state in h.states_seen[mark:] if state == COARSE]
    h.check(bool(searched), "no search after the override was cleared")
    if taken is not None:
        check_kept_band(h, rate, h.outputs()["band"])
    h.finish()


@cocotb.test()
async def override_fast_fb(dut):
    # fb 0.7% fast whatever vctrl does: the count is within one, the window is not
    h = await start(dut, "override_fast_fb")
    rate = 2
    reference = h.band_counts(rate)
    best = min(reference, key=lambda b: distance(reference[b]))
    h.plant.forced_ratio = 1.007
    h.write(BAND_OVERRIDE, best)
    h.write(CTRL, ctrl_word(pd=0, rate=rate, override=1))
    limit = constants.STARTUP_CYCLES + constants.LOCK_TIMEOUT_CYCLES + 32
    taken = await h.until(lambda out: failed(out) or locked(out), limit)
    out = h.outputs()
    h.check(out["lock"] == 0, "locked with fb 0.7% fast")
    h.check(taken is not None and out["cal_fail"] == 1, "no cal_fail at the lock timeout")
    counts = [count for _, _, count in h.running_counts]
    h.check(any(distance(c) <= constants.LOCK_COUNT_TOL for c in counts),
            f"running counts {counts} never within one, so the window was not what stopped lock")
    for _ in range(64):
        await h.step()
        h.check(h.last_outputs["lock"] == 0, "locked after the timeout")
    h.finish()


# ------------------------------------------------------------------------------
# Restarts while locked
# ------------------------------------------------------------------------------

@cocotb.test()
async def rate_change(dut):
    h = await start(dut, "rate_change")
    if await lock_at(h, 2) is not None:
        mark = len(h.states_seen)
        h.write(CTRL, ctrl_word(pd=0, rate=3))
        await h.cycles(2)
        out = h.outputs()
        h.check(out["lock"] == 0 and out["preset"] == 1 and out["icode"] == 0,
                f"no restart on the rate write: {out}")
        taken = await h.until(locked, LOCK_LIMIT)
        h.check(taken is not None, "no lock after the rate change")
        states = states_after(h, mark)
        h.check(states[:2] == [STARTUP, COARSE], f"states after the rate write {states}")
        if taken is not None:
            out = h.outputs()
            await check_released(h, out, 3)
            check_kept_band(h, 3, out["band"])
            status = await h.status()
            h.check(status["loss_of_lock"] == 0, "a rate change set loss_of_lock")
            await hold_lock(h, 128)
    h.finish()


@cocotb.test()
async def power_down(dut):
    h = await start(dut, "power_down")
    if await lock_at(h, 1) is not None:
        band = h.outputs()["band"]
        h.write(CTRL, ctrl_word(pd=1, rate=1))
        await h.cycles(2)
        out = h.outputs()
        h.check(out["pd"] == 1 and out["lock"] == 0 and out["preset"] == 1 and out["hold"] == 1
                and out["icode"] == 0 and out["state"] == POWER_DOWN, f"power-down outputs {out}")
        await h.cycles(100)
        h.check(h.outputs()["state"] == POWER_DOWN, "left power-down on its own")
        taken = await lock_at(h, 1)
        if taken is not None:
            await check_released(h, h.outputs(), 1)
            h.check(h.outputs()["band"] == band, f"band {h.outputs()['band']} after power-down, {band} before")
            status = await h.status()
            h.check(status["loss_of_lock"] == 0, "power-down set loss_of_lock")
            await hold_lock(h, 128)
    h.finish()


@cocotb.test()
async def power_down_rate_change(dut):
    h = await start(dut, "power_down_rate_change")
    if await lock_at(h, 1) is not None:
        mark = len(h.states_seen)
        h.write(CTRL, ctrl_word(pd=1, rate=1))
        await h.cycles(16)
        h.write(CTRL, ctrl_word(pd=1, rate=2))
        await h.cycles(16)
        taken = await lock_at(h, 2)
        states = states_after(h, mark)
        h.check(states[:3] == [POWER_DOWN, STARTUP, COARSE], f"states after power-down {states}")
        if taken is not None:
            out = h.outputs()
            await check_released(h, out, 2)
            check_kept_band(h, 2, out["band"])
            await hold_lock(h, 128)
    h.finish()


@cocotb.test()
async def power_down_band_lost(dut):
    # The ring comes back 5% faster at the bottom of the pump's reach than
    # the target, in the band that locked before the power-down.
    h = await start(dut, "power_down_band_lost")
    if await lock_at(h, 1) is not None:
        out  = h.outputs()
        band = out["band"]
        low, _ = h.parameters.pump_reach(out["icode"])
        mark = len(h.states_seen)
        h.write(CTRL, ctrl_word(pd=1, rate=1))
        await h.cycles(16)
        h.plant.frequency_scale = 1.05 * constants.MODULUS[1] * constants.F_REF / h.parameters.frequency(band, low)
        h.write(CTRL, ctrl_word(pd=0, rate=1))
        taken = await h.until(lambda out: locked(out) or failed(out),
                              constants.STARTUP_CYCLES + constants.LOCK_TIMEOUT_CYCLES + LOCK_LIMIT)
        out = h.outputs()
        h.check(taken is not None and out["lock"] == 1 and out["cal_fail"] == 0,
                f"no lock after the band was lost: {out}")
        states = states_after(h, mark)
        h.check(states[:5] == [POWER_DOWN, STARTUP, ACQUIRE, STARTUP, COARSE],
                f"states after power-down {states}")
        entered = [cycle for cycle, state in h.states_seen[mark:] if state == STARTUP]
        if len(entered) >= 2:
            acquired = entered[1] - entered[0] - constants.STARTUP_CYCLES
            h.check(acquired == constants.LOCK_TIMEOUT_CYCLES, f"band {band} tried for {acquired} cycles")
        if out["lock"]:
            h.log.info("%s: band %d lost, lock after %d cycles (%.2f us) at band %d", h.name, band, taken,
                       taken * REF_PERIOD * 1e-6, out["band"])
            h.check(out["band"] != band, f"relocked at the lost band {band}")
            await check_released(h, out, 1)
            check_kept_band(h, 1, out["band"])
            status = await h.status()
            h.check(status["loss_of_lock"] == 0, "the lost band set loss_of_lock")
            await hold_lock(h, 128)
    h.finish()


# ------------------------------------------------------------------------------
# Reference lost while locked
# ------------------------------------------------------------------------------

@cocotb.test()
async def reference_lost(dut):
    h = await start(dut, "reference_lost")
    if await lock_at(h, 2) is not None:
        await hold_lock(h, 64)
        h.ref_running = False
        tripped = None
        for cycle in range(64):
            await h.step()
            out = h.last_outputs
            if out["lock"] == 0:
                tripped = cycle
                break
        h.check(tripped is not None, "lock still asserted 64 cycles after the reference stopped")
        await h.cycles(2)
        out = h.outputs()
        h.check(out["lock"] == 0 and out["loss_of_lock"] == 1 and out["preset"] == 1 and out["hold"] == 1,
                f"outputs with the reference lost {out}")
        for _ in range(32):
            await h.step()
            h.check(h.last_outputs["preset"] == 1, "preset released with the reference lost")

        # reference back
        h.ref_running  = True
        h.trip_allowed = h.cycle + 16
        taken = await h.until(locked, LOCK_LIMIT)
        h.check(taken is not None, "no lock after the reference came back")
        status = await h.status()
        h.check(status["loss_of_lock"] == 1 and status["lock"] == 1, f"status after relock {status}")
        h.write(STATUS, 0)
        await h.cycles(2)
        status = await h.status()
        h.check(status["loss_of_lock"] == 0 and status["lock"] == 1, f"status after the clearing write {status}")
    h.finish()


# ------------------------------------------------------------------------------
# Loss of lock from drift
# ------------------------------------------------------------------------------

@cocotb.test()
async def drift_loss(dut):
    h = await start(dut, "drift_loss", corner="slow")
    rate = 3
    if await lock_at(h, rate) is not None:
        band = h.outputs()["band"]
        await hold_lock(h, 64)
        # The ring drifts 15% fast, beyond what vctrl reaches at this band.
        # A slow drift would leave no band at the top rate.
        mark = len(h.states_seen)
        h.plant.frequency_scale = 1.15
        taken = await h.until(lambda out: out["lock"] == 0, 2000)
        h.check(taken is not None, "lock held through a 15% drift")
        await h.cycles(2)
        out = h.outputs()
        h.check(out["loss_of_lock"] == 1, "loss_of_lock not set")
        taken = await h.until(lambda out: locked(out) or failed(out), LOCK_LIMIT)
        out = h.outputs()
        h.check(taken is not None and out["lock"] == 1, "no relock after the drift")
        states = states_after(h, mark)
        h.check(states[:2] == [STARTUP, COARSE], f"states after the loss {states}")
        h.check(out["band"] != band, f"relocked at the old band {band}")
        status = await h.status()
        h.check(status["loss_of_lock"] == 1, "loss_of_lock cleared by the relock")
        if out["lock"]:
            check_kept_band(h, rate, out["band"])
    h.finish()


# ------------------------------------------------------------------------------
# Loss of lock at the ends of vctrl
# ------------------------------------------------------------------------------

def far_loss_case(corner, rate, end):
    name = f"far_loss_{corner}_rate{rate}_{end}"

    async def case(dut):
        h = await start(dut, name, corner)
        if await lock_at(h, rate) is not None:
            out = h.outputs()
            power_up_band = out["band"]
            low, high = h.parameters.pump_reach(out["icode"])
            placed = high if end == "top" else low
            await hold_lock(h, 64)

            # The filter is placed where a slow drift leaves it when lock goes,
            # with the ring's curves unchanged, so the search that follows has
            # the same band to find as power-up had.
            mark = len(h.states_seen)
            h.plant.vctrl = placed
            lost = await h.until(lambda out: out["lock"] == 0, 64)
            h.check(lost is not None, f"lock held with vctrl at {placed:.3f} V")
            taken = await h.until(lambda out: locked(out) or failed(out), LOCK_LIMIT)
            out = h.outputs()
            h.check(taken is not None and out["lock"] == 1, "no relock after the loss")

            states = states_after(h, mark)
            entered = {state: cycle for cycle, state in reversed(h.states_seen[mark:])}
            h.check(states[:2] == [STARTUP, COARSE], f"states after the loss {states}")
            if STARTUP in entered and COARSE in entered:
                wait = entered[COARSE] - entered[STARTUP]
                h.check(wait == constants.STARTUP_CYCLES, f"search {wait} cycles after the loss")
            h.check(out["band"] == power_up_band, f"relocked at band {out['band']}, power-up kept {power_up_band}")
            if out["lock"]:
                h.log.info("%s: loss at %.3f V, relock after %d cycles (%.2f us) at band %d, power-up band %d",
                           h.name, placed, taken, taken * REF_PERIOD * 1e-6, out["band"], power_up_band)
                await check_released(h, out, rate)
                check_kept_band(h, rate, out["band"])
        h.finish()

    case.__name__ = case.__qualname__ = name
    return cocotb.test()(case)


# The preset settles slowest at slow, where a loss at the top kept the other
# band of the pair at 2.5 and 3.0 GHz. At fast a loss at the bottom with no
# wait kept a band two steps off at 3.5 GHz. Bands 7 and 8 at fast and 4.0 GHz
# lie 3.9 and 3.7% either side of the target, so either may be kept there.
FAR_LOSSES = (("slow", 0, "top"), ("slow", 1, "top"), ("fast", 2, "bottom"))

for _corner, _rate, _end in FAR_LOSSES:
    globals()[f"far_loss_{_corner}_rate{_rate}_{_end}"] = far_loss_case(_corner, _rate, _end)


# ------------------------------------------------------------------------------
# End band at slow and 4.0 GHz
# ------------------------------------------------------------------------------

@cocotb.test()
async def slow_end_band(dut):
    h = await start(dut, "slow_end_band", corner="slow")
    rate = 3
    taken = await lock_at(h, rate)
    pair = h.fine_counts[-2:]
    h.log.info("%s: fine counts (cycle, band, count, plant count, vctrl) %s", h.name, pair)
    h.check(len(pair) == 2, f"fine counts {h.fine_counts}")
    if len(pair) == 2:
        slower = max(pair, key=lambda item: item[2])
        h.check(slower[2] < constants.FINE_CAP_CYCLES, f"slower band {slower[1]} stopped at the cap")
        h.check(slower[2] > constants.FINE_TARGET, f"pair {pair} does not straddle the target")
        for _, band, count, expected, _ in pair:
            h.check(expected is not None and abs(count - expected) <= 2.0,
                    f"band {band} counted {count}, the plant ran at {expected}")
        if taken is not None:
            check_kept_band(h, rate, h.outputs()["band"])
            await hold_lock(h, 128)
    h.finish()


# ------------------------------------------------------------------------------
# Registers in power-down
# ------------------------------------------------------------------------------

@cocotb.test()
async def registers_from_reset(dut):
    h = await start(dut, "registers_from_reset")
    # power-down from reset: no fb_div4, registers clocked by the receiver
    await h.cycles(16)
    out = h.outputs()
    h.check(out["pd"] == 1 and out["state"] == POWER_DOWN and out["preset"] == 1, f"after reset {out}")
    h.check(int(dut.u_fb_sync.d.value) == 0, "fb_div4 counted in power-down")
    h.check(await h.read(CTRL) == 0x01, "ctrl after reset")

    entry = await h.read(PUMP_TABLE + 5)
    h.write(PUMP_TABLE + 5, 11)
    h.write(BAND_OVERRIDE, 9)
    h.write(CTRL, ctrl_word(pd=1, rate=2))
    await h.cycles(4)
    h.check(await h.read(PUMP_TABLE + 5) == 11, "pump table write in power-down")
    h.check(await h.read(BAND_OVERRIDE) == 9, "band_override write in power-down")
    h.check(await h.read(CTRL) == ctrl_word(pd=1, rate=2), "ctrl write in power-down")
    h.check(h.outputs()["state"] == POWER_DOWN, "a rate write left power-down")
    h.write(PUMP_TABLE + 5, entry)

    # the write of pd 0 starts the IP
    h.write(CTRL, ctrl_word(pd=0, rate=2))
    await h.cycles(3)
    h.check(h.outputs()["state"] == STARTUP and h.outputs()["pd"] == 0, "pd 0 did not start the sequence")
    taken = await h.until(locked, LOCK_LIMIT)
    h.check(taken is not None, "no lock after the write of pd 0")
    h.finish()


# ------------------------------------------------------------------------------
# Stalled divider
# ------------------------------------------------------------------------------

@cocotb.test()
async def stalled_divider(dut):
    h = await start(dut, "stalled_divider")
    h.plant.stalled = True
    h.write(CTRL, ctrl_word(pd=0, rate=2))
    taken = await h.until(lambda out: failed(out) or locked(out), LOCK_LIMIT)
    out = h.outputs()
    h.check(taken is not None and out["cal_fail"] == 1 and out["lock"] == 0,
            f"stalled divider: cal_fail {out['cal_fail']}, lock {out['lock']}")
    h.check(taken is not None and taken <= SEARCH_LIMIT, f"cal_fail after {taken} cycles")
    h.check(out["preset"] == 1 and out["hold"] == 1, "preset or hold released on a stalled divider")
    for _ in range(64):
        await h.step()
        h.check(h.last_outputs["state"] == FAILED, "left the failed state")
    h.finish()


# ------------------------------------------------------------------------------
# Bypass
# ------------------------------------------------------------------------------

@cocotb.test()
async def bypass(dut):
    h = await start(dut, "bypass")
    if await lock_at(h, 0) is not None:
        before = h.outputs()
        h.write(CTRL, ctrl_word(pd=0, bypass=1, rate=0))
        await h.cycles(4)
        out = h.outputs()
        h.check(out["bypass"] == 1, "bypass not set")
        for name in ("lock", "band", "icode", "mod", "preset", "hold", "state"):
            h.check(out[name] == before[name], f"{name} changed with bypass: {before[name]} to {out[name]}")
        await hold_lock(h, 64)
        h.write(CTRL, ctrl_word(pd=0, bypass=0, rate=0))
        await h.cycles(4)
        out = h.outputs()
        h.check(out["bypass"] == 0 and out["lock"] == 1, f"after bypass off {out}")
    h.finish()


# ------------------------------------------------------------------------------
# Crossing: fb_div4 edges on the reference edges
# ------------------------------------------------------------------------------

@cocotb.test()
async def coincident_edges(dut):
    # Every fb_div4 edge lands on a reference edge, so every sample of the
    # count is taken while it changes, through every carry of the counter.
    h = await start(dut, "coincident_edges")
    h.fb_direct    = (4 * REF_PERIOD, 0)
    h.window_force = True
    h.write(BAND_OVERRIDE, 8)
    h.write(CTRL, ctrl_word(pd=0, rate=2, override=1))
    taken = await h.until(locked, constants.STARTUP_CYCLES + constants.LOCK_TIMEOUT_CYCLES + 16)
    h.check(taken is not None, "no lock with fb_div4 on the reference edges")
    if taken is not None:
        for _ in range(1024):
            await h.step()
            if not h.check(h.last_outputs["lock"] == 1, "lock dropped with fb_div4 on the reference edges"):
                break
    counts = sorted({count for _, _, count in h.running_counts})
    h.log.info("%s: %d samples taken on a changing count, running counts %s", h.name, h.mixed_samples, counts)
    h.check(h.mixed_samples >= 256, f"only {h.mixed_samples} samples on a changing count")
    h.check(counts and all(distance(c) <= constants.LOCK_COUNT_TOL for c in counts),
            f"running counts {counts}")
    h.finish()
