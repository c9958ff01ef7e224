# ==============================================================================
# harness.py                      Loop model around the control logic
# ==============================================================================

import json
import os
import random
from pathlib import Path

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from rotor import constants
from rotor.parameters import Parameters
from rotor.plant import Plant

ROOT = Path(__file__).resolve().parents[2]

REF_PERIOD   = 8000               # ps
REF_HIGH     = 4000
WINDOW_DELAY = 1000               # in_window settles this long after a reference edge
FB_HIGH      = 4000               # fb_div4 high time, only rising edges are used
SETTLE       = 1                  # ps after an edge for the flops to update

# A flop that samples within this of the other clock's edge may read either
# side of the change on every bit of the bus it samples.
APERTURE     = 20                 # ps

# register map
CTRL          = 0x00
BAND_OVERRIDE = 0x01
STATUS        = 0x02
BAND          = 0x03
PUMP_TABLE    = 0x10

# status states
POWER_DOWN, STARTUP, COARSE, FINE, ACQUIRE, LOCKED, FAILED = range(7)


def plants_folder():
    return Path(os.environ.get("ROTOR_PLANTS", ROOT / "rotor" / "plants"))


def ctrl_word(pd=0, bypass=0, rate=0, override=0):
    return pd | bypass << 1 | rate << 2 | override << 4


class Harness:
    """One case: the plant, the clocks, the register port and the checks."""

    def __init__(self, dut, name, corner="tt", seed=1):
        self.dut  = dut
        self.name = name
        self.rng  = random.Random(seed)
        self.parameters = Parameters.load(plants_folder() / f"plant_{corner}.json")
        self.plant = Plant(self.parameters, seed=seed)
        self.plant.enabled = False

        self.checks   = 0
        self.failures = []
        self.log      = dut._log

        self.origin       = int(get_sim_time(unit="ps"))
        self.cycle        = 1
        self.ref_running  = True
        self.fb_direct    = None
        self.window_force = None
        self.fb_falls     = []
        self.trip_allowed = 0
        self.write_queue  = []
        self.states_seen  = []
        self.fine_counts  = []
        self.running_counts = []
        self.last_outputs = None
        self.mixed_samples = 0
        self.frequencies   = []

    # --------------------------------------------------------------------------
    # Checks
    # --------------------------------------------------------------------------

    def check(self, condition, message):
        self.checks += 1
        if not condition:
            self.failures.append(f"cycle {self.cycle}: {message}")
            self.log.error("%s: %s", self.name, self.failures[-1])
        return bool(condition)

    def finish(self):
        path = os.environ.get("ROTOR_LOGIC_RESULTS")
        if path:
            with open(path, "a") as results:
                results.write(json.dumps({"case": self.name, "checks": self.checks,
                                          "failures": self.failures}) + "\n")
        assert not self.failures, f"{len(self.failures)} failed checks, first: {self.failures[0]}"

    # --------------------------------------------------------------------------
    # Reset and register port
    # --------------------------------------------------------------------------

    async def reset(self):
        dut = self.dut
        dut.ref_clk.value        = 0
        dut.fb_div4.value        = 0
        dut.in_window.value      = 0
        dut.reg_address.value    = 0
        dut.reg_write.value      = 0
        dut.reg_write_data.value = 0
        dut.rst_n.value          = 1
        await Timer(1, unit="ns")
        dut.rst_n.value = 0
        await Timer(20, unit="ns")
        dut.rst_n.value = 1
        await Timer(1, unit="ns")
        self.origin = int(get_sim_time(unit="ps"))
        self.cycle  = 1

    def write(self, address, data):
        """Queue a register write, done on the next reference edge."""
        self.write_queue.append((address, data))

    async def read(self, address):
        self.dut.reg_address.value = address
        await Timer(SETTLE, unit="ps")
        value = self.dut.reg_read_data.value
        if not value.is_resolvable:
            self.check(False, f"register {address:#04x} reads {value}")
            return 0
        return int(value)

    async def status(self):
        value = await self.read(STATUS)
        return {"lock": value & 1, "loss_of_lock": value >> 1 & 1, "cal_fail": value >> 2 & 1,
                "state": value >> 3 & 7}

    # --------------------------------------------------------------------------
    # Loop outputs
    # --------------------------------------------------------------------------

    def outputs(self):
        dut = self.dut
        names = ("band", "icode", "preset", "hold", "mod", "pd", "bypass", "lock",
                 "loss_of_lock", "cal_fail")
        result = {}
        for name in names:
            value = getattr(dut, name).value
            if not value.is_resolvable:
                self.check(False, f"output {name} reads {value}")
                result[name] = 0
            else:
                result[name] = int(value)
        result["state"] = int(dut.u_seq.state.value)
        return result

    def apply(self, out):
        self.plant.follow(out["band"], out["icode"], out["preset"], out["hold"], out["mod"], out["pd"])

    def monitor(self, out):
        last = self.last_outputs
        if last is not None:
            if out["mod"] != last["mod"]:
                self.check(last["preset"] and last["hold"] and last["icode"] == 0,
                           f"modulus changed from {last['mod']} to {out['mod']} under a running pump")
            if out["state"] != last["state"]:
                self.states_seen.append((self.cycle, out["state"]))
        else:
            self.states_seen.append((self.cycle, out["state"]))
        self.check(out["preset"] == out["hold"], "preset and hold differ")

        trip = int(self.dut.u_watchdog.trip.value)
        if self.ref_running and self.cycle > self.trip_allowed:
            self.check(not trip, f"watchdog trip with the reference running (band {out['band']}, "
                                 f"state {out['state']})")
        self.last_outputs = out

    # --------------------------------------------------------------------------
    # Clocks
    # --------------------------------------------------------------------------

    async def at(self, time):
        now = int(get_sim_time(unit="ps")) - self.origin
        if time > now:
            await Timer(time - now, unit="ps")

    def fb_source(self):
        return int(self.dut.u_fb_sync.d.value)

    def ref_source(self):
        return int(self.dut.u_ref_sync.d.value)

    def mix(self, before, after):
        changed = before ^ after
        return before ^ (changed & self.rng.getrandbits(8))

    def fb_edges(self, start, end, ref_edges):
        """fb_div4 rising edges in (start, end] in ps."""
        if self.fb_direct is not None:
            period, phase = self.fb_direct
            first = (start - phase) // period + 1
            return [phase + k * period for k in range(first, (end - phase) // period + 1)]
        edges = self.plant.advance(end * 1e-12, [t * 1e-12 for t in ref_edges])
        return [int(round(t * 1e12)) for t in edges]

    async def step(self):
        """One reference cycle, from the falling edge before it to the next one."""
        dut   = self.dut
        start = self.cycle * REF_PERIOD - REF_HIGH
        rise  = self.cycle * REF_PERIOD
        end   = rise + REF_HIGH

        out = self.outputs()
        self.monitor(out)
        self.apply(out)

        if self.write_queue:
            address, data = self.write_queue.pop(0)
            dut.reg_address.value    = address
            dut.reg_write_data.value = data
            dut.reg_write.value      = 1
            writing = True
        else:
            writing = False

        ref_edges = [rise] if self.ref_running else []
        fb_rises  = [t for t in self.fb_edges(start, end, ref_edges) if start < t <= end]
        for t in fb_rises:
            self.fb_falls.append(t + FB_HIGH)

        events = [(t, "fb") for t in fb_rises]
        events += [(t, "fb_fall") for t in self.fb_falls if t <= end]
        self.fb_falls = [t for t in self.fb_falls if t > end]
        if self.ref_running:
            events += [(rise, "ref"), (rise + WINDOW_DELAY, "window"), (end, "ref_fall")]
            for t in fb_rises:
                if abs(t - rise) <= APERTURE:
                    events.append((max(t, rise) + SETTLE, "sample"))
        events.sort(key=lambda event: (event[0], event[1] != "fb"))

        before = {}
        for time, kind in events:
            await self.at(time)
            if kind == "fb":
                before["fb"] = self.fb_source()
                dut.fb_div4.value = 1
            elif kind == "fb_fall":
                dut.fb_div4.value = 0
            elif kind == "ref":
                before["ref"] = self.ref_source()
                dut.ref_clk.value = 1
            elif kind == "ref_fall":
                dut.ref_clk.value = 0
            elif kind == "window":
                if writing:
                    dut.reg_write.value = 0
                    writing = False
                window = self.plant.in_window if self.window_force is None else self.window_force
                dut.in_window.value = int(bool(window))
            elif kind == "sample":
                # Each sampling flop resolves bit by bit to the old or the new code.
                dut.u_fb_sync.meta.value  = self.mix(before["fb"], self.fb_source())
                dut.u_ref_sync.meta.value = self.mix(before["ref"], self.ref_source())
                self.mixed_samples += 1

        if writing:
            dut.reg_write.value = 0
        await self.at(end + SETTLE)
        self.record()
        self.cycle += 1

    def record(self):
        """Completed counts of the meter, with the count the plant's own frequency gives."""
        plant = self.plant
        self.frequencies.append(plant.ring_frequency() if plant.enabled and not plant.stalled else 0.0)
        if not int(self.dut.u_meter.done.value):
            return
        count = int(self.dut.u_meter.count.value)
        state = int(self.dut.u_seq.state.value)
        band  = int(self.dut.band.value)
        if state == FINE:
            window = self.frequencies[-count:]
            mean = sum(window) / len(window)
            expected = constants.FINE_PERIODS * 4 * plant.modulus * constants.F_REF / mean if mean else None
            self.fine_counts.append((self.cycle, band, count, expected, plant.vctrl))
        elif state in (ACQUIRE, LOCKED):
            self.running_counts.append((self.cycle, state, count))

    async def cycles(self, count):
        for _ in range(count):
            await self.step()

    async def until(self, condition, limit):
        """Run until condition(outputs) holds, at most limit cycles; the cycles taken or None."""
        for taken in range(limit):
            if condition(self.outputs()):
                return taken
            await self.step()
        return None

    # --------------------------------------------------------------------------
    # Plant reference
    # --------------------------------------------------------------------------

    def band_counts(self, rate, vctrl=None, bands=range(constants.BANDS)):
        """Fine count of each band on the plant's curves, at the preset unless vctrl is given."""
        parameters = self.parameters
        vctrl  = parameters.preset_v if vctrl is None else vctrl
        target = constants.MODULUS[rate] * constants.F_REF
        scale  = self.plant.frequency_scale
        return {band: constants.FINE_TARGET * target / (scale * parameters.frequency(band, vctrl))
                for band in bands}
