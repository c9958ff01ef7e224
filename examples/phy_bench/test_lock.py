# ==============================================================================
# test_lock.py                          Lock of rotor_ctrl around the loop model
# ==============================================================================

import os

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

import rotor

CORNER        = os.environ.get("ROTOR_CORNER", "tt")
REF_PERIOD    = 8000              # ps, 125 MHz
REF_HIGH      = 4000
FB_HIGH       = 4000              # fb_div4 high time, the logic uses rising edges only
WINDOW_DELAY  = 1000              # in_window settles this long after a reference edge
LIMIT_CYCLES  = 2000              # 16 us, twice the lock time allowed
HOLD_CYCLES   = 128
LOCK_LIMIT_US = 8.0               # lock time from power-up, specification

# registers
CTRL = 0x00


class Loop:
    """rotor_ctrl's clocks and detector input, driven by the loop model one reference cycle at a time."""

    def __init__(self, dut, corner):
        self.dut = dut
        self.plant = rotor.Plant(rotor.load_plant(corner))
        self.plant.enabled = False
        self.origin = 0
        self.cycle = 1
        self.fb_falls = []
        self.writes = []

    async def reset(self):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.fb_div4.value = 0
        dut.in_window.value = 0
        dut.reg_address.value = 0
        dut.reg_write.value = 0
        dut.reg_write_data.value = 0
        dut.rst_n.value = 1
        await Timer(1, unit="ns")
        dut.rst_n.value = 0
        await Timer(20, unit="ns")
        dut.rst_n.value = 1
        await Timer(1, unit="ns")
        self.origin = int(get_sim_time(unit="ps"))

    def write(self, address, data):
        """Queue a register write, taken on the next reference edge."""
        self.writes.append((address, data))

    async def at(self, time):
        now = int(get_sim_time(unit="ps")) - self.origin
        if time > now:
            await Timer(time - now, unit="ps")

    async def step(self):
        """One reference cycle, from the falling edge before its rising edge to the one after."""
        dut, plant = self.dut, self.plant
        rise = self.cycle * REF_PERIOD
        start, end = rise - REF_HIGH, rise + REF_HIGH

        # the plant follows the logic's outputs, then runs to the end of the cycle
        plant.follow(band=int(dut.band.value), icode=int(dut.icode.value), preset=int(dut.preset.value),
                     hold=int(dut.hold.value), mod=int(dut.mod.value), pd=int(dut.pd.value))
        fb_rises = [round(edge * 1e12) for edge in plant.advance(end * 1e-12, [rise * 1e-12])]
        fb_rises = [time for time in fb_rises if start < time <= end]
        self.fb_falls += [time + FB_HIGH for time in fb_rises]

        writing = bool(self.writes)
        if writing:
            address, data = self.writes.pop(0)
            dut.reg_address.value = address
            dut.reg_write_data.value = data
            dut.reg_write.value = 1

        events = [(time, "fb") for time in fb_rises] + [(time, "fb_fall") for time in self.fb_falls if time <= end]
        events += [(rise, "ref"), (rise + WINDOW_DELAY, "window"), (end, "ref_fall")]
        self.fb_falls = [time for time in self.fb_falls if time > end]
        for time, kind in sorted(events, key=lambda event: (event[0], event[1] != "fb")):
            await self.at(time)
            if kind == "fb":
                dut.fb_div4.value = 1
            elif kind == "fb_fall":
                dut.fb_div4.value = 0
            elif kind == "ref":
                dut.ref_clk.value = 1
            elif kind == "ref_fall":
                dut.ref_clk.value = 0
            else:
                dut.in_window.value = int(plant.in_window)
                if writing:
                    dut.reg_write.value = 0
        await self.at(end + 1)
        self.cycle += 1


async def lock_at(dut, code):
    """Power-up at one rate code: cycles from the release of pd to lock, or None."""
    loop = Loop(dut, CORNER)
    await loop.reset()
    await loop.step()
    loop.write(CTRL, code << 2)

    released = None
    for _ in range(LIMIT_CYCLES):
        await loop.step()
        if released is None and not int(dut.pd.value):
            released = loop.cycle
        if int(dut.cal_fail.value) or int(dut.lock.value):
            break
    if not int(dut.lock.value):
        return None, None

    band = int(dut.band.value)
    taken = loop.cycle - released
    for _ in range(HOLD_CYCLES):
        await loop.step()
        assert int(dut.lock.value), f"lock dropped within {HOLD_CYCLES} cycles of being asserted"
    return taken, band


def rate_case(code, modulus):
    rate = modulus * rotor.constants.F_REF / 1e9

    async def case(dut):
        taken, band = await lock_at(dut, code)
        assert taken is not None, f"no lock at {rate:.1f} GHz within {LIMIT_CYCLES} reference cycles"
        lock_us = taken * REF_PERIOD * 1e-6
        model = rotor.lock(CORNER, rate)
        alone = "no lock" if model.lock_time_s is None else f"{model.lock_time_s * 1e6:.2f} us in band {model.band}"
        dut._log.info("%.1f GHz, %s: lock after %.2f us in band %d (model alone: %s)", rate, CORNER, lock_us, band,
                      alone)
        assert lock_us <= LOCK_LIMIT_US, f"lock after {lock_us:.2f} us at {rate:.1f} GHz, over {LOCK_LIMIT_US} us"

    case.__name__ = case.__qualname__ = f"lock_{rate:.1f}_ghz".replace(".", "g")
    return cocotb.test()(case)


for _code, _modulus in rotor.constants.MODULUS.items():
    globals()[f"lock_rate{_code}"] = rate_case(_code, _modulus)
