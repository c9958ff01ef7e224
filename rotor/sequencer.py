# ==============================================================================
# sequencer.py                       Start-up, band search and lock of the logic
# ==============================================================================

import numpy as np

from rotor import constants
from rotor.plant import Plant


# ------------------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------------------

BAND_SETTLE_CYCLES = constants.BAND_SETTLE_CYCLES
LOCK_WINDOW = 50e-12              # phase error that counts as locked for lock time


class Sequencer:
    """Start-up, band search and lock detection of the control logic, run at each reference edge."""

    def __init__(self, plant, modulus, pump_table, band_override=None):
        self.plant = plant
        self.modulus = modulus
        self.pump_table = list(pump_table)
        self.band_override = band_override
        self.cycle = 0
        self.div4_edges = []
        self.ref_count = 0
        self.counts = []                  # fb_div4 edges before each reference edge
        self.lock = False
        self.loss_of_lock = False
        self.cal_fail = False
        self.state = "startup"
        self.release_cycle = None
        self.lock_cycle = None
        self.kept_band = None
        self.search_counts = {}
        self.watchdog_trips = 0
        self.ended_drift = False
        self.watch_samples = []
        self.reference = []
        self.errors = []
        self.vctrls = []
        self.states = []
        self.bands = []
        self.program = self._sequence()

    # --------------------------------------------------------------------------
    # Counters seen by the reference domain
    # --------------------------------------------------------------------------

    @property
    def synced(self):
        """Gray count of fb_div4 edges after two flip-flops: the value one reference edge back."""
        return self.counts[-2] if len(self.counts) >= 2 else 0

    def _wait(self, cycles):
        for _ in range(cycles):
            yield

    def _opening_edge(self, limit):
        """Count of the first fb_div4 edge seen within limit cycles, or None.

        The logic opens every count window on an fb_div4 edge, because a window
        that opens between edges reads up to one period short.
        """
        for _ in range(limit):
            before = self.synced
            yield
            if self.synced != before:
                return before + 1
        return None

    def _fine_count(self):
        start = yield from self._opening_edge(constants.FINE_CAP_CYCLES)
        if start is None:
            return constants.FINE_CAP_CYCLES, False
        for cycles in range(1, constants.FINE_CAP_CYCLES + 1):
            yield
            if self.synced - start >= constants.FINE_PERIODS:
                return cycles, True
        return constants.FINE_CAP_CYCLES, True

    # --------------------------------------------------------------------------
    # Sequence
    # --------------------------------------------------------------------------

    def _sequence(self):
        plant = self.plant
        plant.enabled = True
        plant.modulus = self.modulus
        # A loss of lock comes back through the start-up wait, because vctrl
        # can then sit at either end of its range.
        while True:
            plant.preset = plant.hold = True
            self.state = "startup"
            yield from self._wait(constants.STARTUP_CYCLES)
            yield from self._search_and_lock()

    def _search_and_lock(self):
        """Search, release and lock detection, until lock is lost."""
        plant = self.plant
        self.state = "search"
        if self.band_override is None:
            band = 8
            for delta in (4, 2, 1):
                plant.band = band
                yield from self._wait(BAND_SETTLE_CYCLES)
                start = yield from self._opening_edge(constants.COARSE_CYCLES)
                count = 0
                if start is not None:
                    yield from self._wait(constants.COARSE_CYCLES - 1)
                    count = self.synced - start
                self.search_counts[("coarse", band)] = count
                band += delta if count >= constants.COARSE_PERIODS else -delta

            # fine count of the band and of its neighbour across the target
            plant.band = band
            yield from self._wait(BAND_SETTLE_CYCLES)
            count, moved = yield from self._fine_count()
            self.search_counts[("fine", band)] = count
            kept, kept_count = band, count
            neighbour = band + 1 if count < constants.FINE_TARGET else band - 1
            if moved and 0 <= neighbour < constants.BANDS:
                plant.band = neighbour
                yield from self._wait(BAND_SETTLE_CYCLES)
                other, moved = yield from self._fine_count()
                self.search_counts[("fine", neighbour)] = other
                if abs(other - constants.FINE_TARGET) < abs(count - constants.FINE_TARGET):
                    kept, kept_count = neighbour, other
            if (not moved or (kept == 0 and kept_count > constants.END_SLOW_COUNT)
                    or (kept == constants.BANDS - 1 and kept_count < constants.END_FAST_COUNT)):
                self.cal_fail = True
                self.state = "cal_fail"
                while True:
                    yield
        else:
            kept = self.band_override
        self.kept_band = kept

        # release
        plant.band = kept
        plant.pump_code = self.pump_table[kept]
        plant.preset = plant.hold = False
        self.state = "acquire"
        self.release_cycle = self.cycle
        in_window_run = 0
        out_window_run = 0
        marks = []
        base = self.synced
        while True:
            yield
            if self.synced - base >= constants.FINE_PERIODS * (len(marks) + 1):
                marks.append(self.cycle)
            running = marks[-1] - marks[-2] if len(marks) >= 2 else None
            in_window_run = in_window_run + 1 if plant.in_window else 0
            out_window_run = out_window_run + 1 if not plant.in_window else 0
            if not self.lock:
                if (in_window_run >= constants.LOCK_CYCLES and running is not None
                        and abs(running - constants.FINE_TARGET) <= constants.LOCK_COUNT_TOL):
                    self.lock = True
                    self.state = "locked"
                    self.lock_cycle = self.cycle
                elif self.cycle - self.release_cycle >= constants.LOCK_TIMEOUT_CYCLES:
                    self.cal_fail = True
                    self.state = "cal_fail"
                    plant.preset = plant.hold = True
                    while True:
                        yield
            elif (out_window_run >= constants.LOSS_CYCLES or
                  (running is not None and abs(running - constants.FINE_TARGET) >= constants.LOSS_COUNT_TOL)):
                self.lock = False
                self.loss_of_lock = True
                return

    # --------------------------------------------------------------------------
    # Running
    # --------------------------------------------------------------------------

    def run(self, cycles, first_edge=None):
        """Advance plant and logic by whole reference cycles."""
        plant = self.plant
        edge = plant.time + constants.T_REF if first_edge is None else first_edge
        for _ in range(cycles):
            edges = plant.advance(edge, [edge])
            self.reference.append(edge)
            self._watchdog(edges, self.reference)
            self.div4_edges += edges
            self.counts.append(len(self.div4_edges))
            self.cycle += 1
            self.errors.append((edge, plant.phase_error, not plant.hold))
            self.vctrls.append(plant.vctrl)
            try:
                next(self.program)
            except StopIteration:
                pass
            self.states.append(self.state)
            self.bands.append(plant.band)
            edge += constants.T_REF

    def _watchdog(self, edges, reference):
        """fb_div4-domain check: trips after WATCHDOG_PERIODS periods with no change of the synced reference count."""
        for edge in edges:
            count = int(np.searchsorted(reference, edge, side="right")) % 16
            self.watch_samples.append(count)
            seen = self.watch_samples[-constants.WATCHDOG_PERIODS - 2:-1]
            if len(seen) > constants.WATCHDOG_PERIODS and len(set(seen)) == 1:
                self.watchdog_trips += 1
                self.lock = False
                self.loss_of_lock = True
                self.plant.preset = self.plant.hold = True
                self.program = self._sequence()
                self.watch_samples = []

    def lock_time(self):
        """Reference edge after which the phase error stays within LOCK_WINDOW of its final value.

        The final value is the mean over the last LOCK_CYCLES cycles, so a
        static phase error of the pump does not count as unsettled.
        """
        if self.lock_cycle is None:
            return None
        active = [(t, e) for t, e, running in self.errors if running]
        if len(active) < constants.LOCK_CYCLES:
            return None
        final = float(np.mean([e for _, e in active[-constants.LOCK_CYCLES:]]))
        outside = [index for index, (_, error) in enumerate(active) if abs(error - final) > LOCK_WINDOW]
        if not outside:
            return active[0][0]
        if outside[-1] + 1 >= len(active):
            return None
        return active[outside[-1] + 1][0]


# ------------------------------------------------------------------------------
# Lock from power-up
# ------------------------------------------------------------------------------

# every window may wait its own length for the fb_div4 edge that opens it
LOCK_RUN_CYCLES = (constants.STARTUP_CYCLES + 3 * (BAND_SETTLE_CYCLES + 2 * constants.COARSE_CYCLES)
                   + 2 * (BAND_SETTLE_CYCLES + 2 * constants.FINE_CAP_CYCLES) + constants.LOCK_TIMEOUT_CYCLES + 8)

# After the lock flag the run goes on in blocks of LOCK_CYCLES until the mean
# phase error and mean vctrl of a block lie within DRIFT_LIMIT and
# DRIFT_VCTRL of the block before, so that the final value is read after a
# drift, such as the V-to-I's start-up, has ended. vctrl is checked too,
# because the loop follows a steady ramp with a fixed phase error. At 29 uA
# and 36.9 pF a drift of DRIFT_VCTRL a block holds the phase about 1 ps off.
# A run still drifting at SETTLE_RUN_CYCLES has not settled.
DRIFT_LIMIT       = 1e-12         # s, between the means of two blocks
DRIFT_VCTRL       = 50e-6         # V, between the means of two blocks
SETTLE_RUN_CYCLES = 3125          # 25 us from the release of pd


def drift_ended(sequencer):
    """True where the last two blocks of LOCK_CYCLES cycles ran in lock with matching phase and vctrl."""
    count = constants.LOCK_CYCLES
    blocks = sequencer.errors[-2 * count:]
    levels = sequencer.vctrls[-2 * count:]
    if not sequencer.lock or len(blocks) < 2 * count or not all(running for _, _, running in blocks):
        return False
    errors = np.array([error for _, error, _ in blocks])
    levels = np.array(levels)
    return (abs(errors[count:].mean() - errors[:count].mean()) <= DRIFT_LIMIT
            and abs(levels[count:].mean() - levels[:count].mean()) <= DRIFT_VCTRL)


def power_up_lock(params, modulus, pump_table, seed=1, band_override=None, reference_jitter=0.0):
    """Model run from the release of power-down with the filter discharged.

    The run's ended_drift tells whether the phase stopped drifting within
    SETTLE_RUN_CYCLES.
    """
    plant = Plant(params, seed=seed)
    plant.vctrl = 0.0
    plant.released = 0.0
    plant.reference_jitter = reference_jitter
    sequencer = Sequencer(plant, modulus, pump_table, band_override)
    for _ in range(LOCK_RUN_CYCLES):
        sequencer.run(1)
        if sequencer.lock or sequencer.cal_fail:
            break
    if sequencer.lock:
        sequencer.run(constants.LOCK_CYCLES)
        while sequencer.cycle < SETTLE_RUN_CYCLES and not sequencer.cal_fail:
            sequencer.run(constants.LOCK_CYCLES)
            if drift_ended(sequencer):
                sequencer.ended_drift = True
                break
    return sequencer
