# ==============================================================================
# plant.py                                        Edge-by-edge plant of the loop
# ==============================================================================

import math

import numpy as np
from scipy.linalg import expm
from threadpoolctl import threadpool_limits

from rotor import constants

# The plant's exponentials are 7 by 7, and on a loaded machine OpenBLAS's
# threads made each one about a thousand times slower, so BLAS is held to one
# thread in every process that imports the plant.
threadpool_limits(1, user_api="blas")


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

class Plant:
    """Detector, pump, filter, V-to-I, ring and dividers, advanced edge to edge.

    Continuous state is [v2, v1, x, phase, 1, vb, q]: the C2 node (vctrl),
    the C1 node, vctrl after the V-to-I pole, the ring phase in cycles, the
    node of the pump's RC branch on out, and the pulse charge of the current
    trim cycle. Between events the pump current is fixed and the state moves
    by a matrix exponential. The ring frequency is linearised about x at the
    start of each interval, which stays within a few mV.

    The trim cycles run from half a period after one reference edge to half
    a period after the next, as the trim run reads them. At the end of each
    the trim path's current for the next is set from the measured kernel and
    the pulse charge of the cycles so far, and held over that cycle.

    After a release of pd the ring runs as if vctrl were higher by the
    V-to-I's measured start-up offset, read at the start of each reference
    cycle. A plant made enabled starts long after its release, with none.
    """

    def __init__(self, params, seed=1):
        self.params = params
        self.random = np.random.default_rng(seed)
        self._enabled = True
        self.released = None              # time of the last release of pd
        self.v2i_offset = 0.0
        self.modulus = 28
        self.band = 8
        self.pump_code = 8
        self.preset = True
        self.hold = True
        self.frequency_scale = 1.0
        self.forced_ratio = None
        self.stalled = False
        self.time = 0.0
        self.state = np.array([0.0, 0.0, 0.0, 0.0, 1.0, 0.0, 0.0])
        self.trim_enabled = params.trim is not None
        self.trim_charges = []            # pulse charge of each trim cycle, latest first
        self.trim_current = 0.0
        self.trim_ends = []
        self.local_gain = None
        self.next_target = None
        self.fb_count = 0
        self.up = False
        self.down = False
        self.up_pending = None
        self.down_pending = None
        self.reset_at = None
        self.last_ref = None
        self.last_fb = None
        self.pending_fb = []
        self.detector_refs = []
        self.samples = []
        self.lag_sample = False
        self.lead_sample = False
        self.in_window = False
        self.phase_error = 0.0
        self.edge_noise = True
        self.edge_jitter = 0.0
        self.reference_jitter = 0.0       # rms of the reference's own edges (s)
        # rails away from the corner's own (V), set between calls to advance
        self.vdd_offset = 0.0
        self.vcc_offset = 0.0

    # --------------------------------------------------------------------------
    # Observed values
    # --------------------------------------------------------------------------

    @property
    def enabled(self):
        return self._enabled

    @enabled.setter
    def enabled(self, value):
        if value and not self._enabled:
            self.released = self.time
        self._enabled = bool(value)

    @property
    def vctrl(self):
        return float(self.state[0])

    @vctrl.setter
    def vctrl(self, value):
        self.state[0] = self.state[1] = self.state[2] = self.state[5] = value
        self.state[6] = 0.0
        self.trim_charges = []
        self.trim_current = 0.0

    def follow(self, band, icode, preset, hold, mod, pd):
        """Take the control logic's outputs, as rotor_ctrl drives them."""
        self.enabled = not pd
        self.modulus = constants.MODULUS[int(mod)]
        self.band = int(band)
        self.pump_code = int(icode)
        self.preset = bool(preset)
        self.hold = bool(hold)

    def hold_gain(self, vctrl, frequency, kvco):
        """Ring on a straight line through (vctrl, frequency) with slope kvco, in place of the band curve."""
        self.local_gain = (float(vctrl), float(frequency), float(kvco))

    def ring_frequency(self, x=None):
        p = self.params
        if self.forced_ratio is not None:
            return self.forced_ratio * self.modulus * constants.F_REF
        x = (self.state[2] if x is None else x) + self.v2i_offset
        if self.local_gain is not None:
            vctrl, frequency, kvco = self.local_gain
            free = frequency + kvco * (x - vctrl)
        else:
            free = p.frequency(self.band, x)
        return self.frequency_scale * (free + self.supply_shift(free))

    def supply_shift(self, frequency):
        """Frequency moved by the rail offsets through the measured pushing."""
        if not (self.vdd_offset or self.vcc_offset):
            return 0.0
        return (self.params.pushing("vdd", frequency, self.band) * self.vdd_offset
                + self.params.pushing("vcc", frequency, self.band) * self.vcc_offset)

    def ring_gain(self, x):
        if self.local_gain is not None:
            return self.frequency_scale * self.local_gain[2]
        return self.frequency_scale * self.params.kvco(self.band, x + self.v2i_offset)

    # --------------------------------------------------------------------------
    # Continuous part
    # --------------------------------------------------------------------------

    def _matrix(self):
        p = self.params
        v2 = self.state[0]
        tau = 1 / (2 * math.pi * p.v2i_pole)
        m = np.zeros((7, 7))
        m[0, 0], m[0, 1] = -1 / (p.r * p.c2), 1 / (p.r * p.c2)
        m[1, 0], m[1, 1] = 1 / (p.r * p.c1), -1 / (p.r * p.c1)
        m[2, 0], m[2, 2] = 1 / tau, -1 / tau

        # pump's branch on out
        if p.branch_r is not None:
            m[0, 0] -= 1 / (p.branch_r * p.c2)
            m[0, 5] = 1 / (p.branch_r * p.c2)
            m[5, 0], m[5, 5] = 1 / (p.branch_r * p.branch_c), -1 / (p.branch_r * p.branch_c)

        # pump current, fixed over the interval
        pulses = 0.0
        if self.preset:
            m[0, 0] -= 1 / (p.preset_ohm * p.c2)
            m[0, 4] = p.preset_v / (p.preset_ohm * p.c2)
        else:
            current = p.pump_leakage(v2)
            if not self.hold:
                up, down = p.pump_current(self.pump_code, v2)
                pulses = up * self.up - down * self.down
                current += pulses
            if self.trim_enabled:
                current += self.trim_current - p.trim["carried"] * pulses
            m[0, 4] = current / p.c2
        m[6, 4] = pulses

        # ring phase, linearised about x
        if self.enabled:
            x0 = self.state[2]
            if self.forced_ratio is not None:
                m[3, 4] = self.ring_frequency()
            else:
                slope = self.ring_gain(x0)
                m[3, 2] = slope
                m[3, 4] = self.ring_frequency(x0) - slope * x0
        return m

    def _step(self, span):
        if span <= 0:
            return
        self.state = expm(self._matrix() * span) @ self.state
        self.state[4] = 1.0
        volts = self.params.curve(self.band)[0] if self.forced_ratio is None else (0.0, self.params.vdd)
        low, high = volts[0], volts[-1]
        self.state[:3] = np.clip(self.state[:3], min(0.0, low), max(self.params.vdd, high))
        self.time += span

    def _run_until(self, t_stop):
        """Advance the continuous state to t_stop, stopping at ring edges of the divider."""
        while self.time < t_stop:
            if not self.enabled:
                self._step(t_stop - self.time)
                return
            if self.next_target is None:
                self.next_target = math.floor(self.state[3]) + self.modulus
            saved_state, saved_time = self.state.copy(), self.time
            self._step(t_stop - self.time)
            if self.state[3] < self.next_target:
                return
            # solve for the ring edge that completes the count
            low, high = 0.0, t_stop - saved_time
            frequency = self.ring_frequency()
            guess = saved_time + (self.next_target - saved_state[3]) / frequency
            for _ in range(40):
                middle = min(max(guess - saved_time, low), high)
                self.state, self.time = saved_state.copy(), saved_time
                self._step(middle)
                error = self.state[3] - self.next_target
                if abs(error) < 1e-7:
                    break
                if error > 0:
                    high = middle
                else:
                    low = middle
                guess = saved_time + middle - error / self.ring_frequency()
                if not low < guess - saved_time < high:
                    guess = saved_time + (low + high) / 2
            self.next_target += self.modulus
            if not self.stalled:
                self.pending_fb.append(self.time + self.params.divider_delay)
            return

    # --------------------------------------------------------------------------
    # Detector events
    # --------------------------------------------------------------------------

    def _reference_edge(self, t):
        self.last_ref = t
        if self.trim_enabled:
            self.trim_ends.append(t + constants.T_REF / 2)
        if self.last_fb is not None and 0 <= t - self.last_fb < constants.T_REF / 2:
            self.phase_error = self.last_fb - t
        self.samples.append(("lag", t + self.params.window_lag))

    def _feedback_edge(self, t):
        self.last_fb = t
        self.fb_count += 1
        self.samples.append(("lead", t + self.params.window_lead))
        if self.last_ref is not None and 0 <= t - self.last_ref < constants.T_REF / 2:
            self.phase_error = t - self.last_ref
        if self.hold:
            return
        self._rise("down", t)

    def _rise(self, side, t):
        """A flip-flop sets; the pump follows after the dead zone unless the other side sets first."""
        other_set = self.down if side == "up" else self.up
        other_pending = self.down_pending if side == "up" else self.up_pending
        if other_pending is not None and other_pending > t:
            # both edges inside the dead zone: the two pumps start together
            self.up_pending = self.down_pending = None
            self.up = self.down = True
            self.reset_at = t + self.params.reset_pulse
            return
        if other_set:
            setattr(self, side, True)
            self.reset_at = t + self.params.reset_pulse
            return
        if self.params.dead_zone > 0:
            setattr(self, f"{side}_pending", t + self.params.dead_zone)
        else:
            setattr(self, side, True)

    def _reset(self):
        self.up = self.down = False
        self.up_pending = self.down_pending = None
        self.reset_at = None

    def _trim_cycle_end(self):
        """Close a trim cycle and set the trim current of the next from the kernel."""
        kernel = self.params.trim["kernel"]
        self.trim_charges.insert(0, float(self.state[6]))
        del self.trim_charges[kernel.size:]
        self.state[6] = 0.0
        count = len(self.trim_charges)
        self.trim_current = float(kernel[:count] @ np.array(self.trim_charges)) / self.params.trim["period_s"]

    def _sample(self, kind, t):
        half = constants.T_REF / 2
        if kind == "lag":
            self.lag_sample = self.last_fb is not None and t - half < self.last_fb <= t
        else:
            self.lead_sample = self.last_ref is not None and t - half < self.last_ref <= t
        self.in_window = self.lag_sample and self.lead_sample

    # --------------------------------------------------------------------------
    # Public step
    # --------------------------------------------------------------------------

    def advance(self, t_end, ref_edges=()):
        """Run to t_end; return the fb_div4 rising edges in (time, t_end]."""
        if self.hold:
            self._reset()
            self.detector_refs = []
        if not self.enabled:
            self.next_target = None
            self.pending_fb = []
        if self.released is not None:
            self.v2i_offset = self.params.startup_offset(self.time - self.released)
        self.edge_jitter = 0.0
        if self.edge_noise and not self.hold:
            self.edge_jitter = math.hypot(self.params.pump_edge_jitter(self.pump_code, self.vctrl),
                                          self.reference_jitter)
        references = sorted(float(edge) for edge in ref_edges if self.time < edge <= t_end)

        # The detector sees each reference edge shifted by the skew, which can
        # be negative, so its events are placed before the run starts.
        if not self.hold:
            for edge in references:
                jitter = self.random.normal(0.0, self.edge_jitter) if self.edge_jitter else 0.0
                self.detector_refs.append(max(edge + self.params.skew + jitter, self.time))
            self.detector_refs.sort()
        div4 = []
        while True:
            candidates = [t_end]
            if references:
                candidates.append(references[0])
            if self.detector_refs:
                candidates.append(self.detector_refs[0])
            if self.pending_fb:
                candidates.append(self.pending_fb[0])
            if self.reset_at is not None:
                candidates.append(self.reset_at)
            for pending in (self.up_pending, self.down_pending):
                if pending is not None:
                    candidates.append(pending)
            if self.samples:
                candidates.append(min(t for _, t in self.samples))
            if self.trim_ends:
                candidates.append(self.trim_ends[0])
            moment = max(min(candidates), self.time)
            self._run_until(moment)
            if self.time < moment:
                continue
            if self.pending_fb and self.pending_fb[0] <= moment:
                edge = self.pending_fb.pop(0)
                self._feedback_edge(edge)
                if self.fb_count % 4 == 0:
                    div4.append(edge)
            elif references and references[0] <= moment:
                self._reference_edge(references.pop(0))
            elif self.detector_refs and self.detector_refs[0] <= moment:
                self.detector_refs.pop(0)
                if not self.hold:
                    self._rise("up", moment)
            elif self.reset_at is not None and self.reset_at <= moment:
                self._reset()
            elif self.up_pending is not None and self.up_pending <= moment:
                self.up, self.up_pending = True, None
            elif self.down_pending is not None and self.down_pending <= moment:
                self.down, self.down_pending = True, None
            elif self.samples and min(t for _, t in self.samples) <= moment:
                index = min(range(len(self.samples)), key=lambda i: self.samples[i][1])
                kind, t = self.samples.pop(index)
                self._sample(kind, t)
            elif self.trim_ends and self.trim_ends[0] <= moment:
                self.trim_ends.pop(0)
                self._trim_cycle_end()
            elif moment >= t_end:
                break
        return [edge for edge in div4 if edge <= t_end]


# ------------------------------------------------------------------------------
# Step response against the transistor loop
# ------------------------------------------------------------------------------

SETTLE_BAND = 20e-12
FINAL_EDGES = 16


def step_response(params, band, vctrl, code, modulus, step_error, duration, seed=1, kvco=None, trim=True):
    """fb edge times and fb-minus-ref errors after a reference phase step, from lock at vctrl.

    The first fb edge falls at T_ref/2 and the reference follows step_error
    later, as in the settling run. With kvco set, the ring runs on a straight
    line of that slope through its own curve at vctrl.
    """
    plant = Plant(params, seed=seed)
    plant.modulus, plant.band, plant.pump_code = modulus, band, code
    plant.preset = plant.hold = False
    plant.vctrl = vctrl
    plant.edge_noise = False
    plant.trim_enabled = trim and params.trim is not None
    frequency = params.frequency(band, vctrl)
    if kvco is not None:
        plant.hold_gain(vctrl, frequency, kvco)
    first_ring_edge = constants.T_REF / 2 - params.divider_delay
    plant.state[3] = modulus - first_ring_edge * frequency
    plant.next_target = modulus
    references = constants.T_REF / 2 + step_error + constants.T_REF * np.arange(int(duration / constants.T_REF))
    edges, errors = [], []
    for reference in references:
        plant.advance(reference + constants.T_REF / 2, [reference])
        if plant.last_fb is not None:
            edges.append(plant.last_fb)
            errors.append(plant.phase_error)
    return np.array(edges), np.array(errors)


def step_figures(times, errors, start=0.0):
    """Settling time to within SETTLE_BAND of the final error, and overshoot beyond it."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    if times.size != errors.size or times.size < FINAL_EDGES + 2:
        raise ValueError(f"step: {times.size} edges and {errors.size} errors, need matching arrays of "
                         f"at least {FINAL_EDGES + 2}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ValueError("step: an edge time or error is not finite")
    final = float(np.mean(errors[-FINAL_EDGES:]))
    offset = errors - final
    outside = np.flatnonzero(np.abs(offset) > SETTLE_BAND)
    if outside.size and outside[-1] == offset.size - 1:
        raise ValueError("step: the error is still outside the settling band at the end")
    settling = 0.0 if outside.size == 0 else float(times[outside[-1] + 1] - start)
    moved = offset[np.abs(offset) > 0]
    side = math.copysign(1.0, moved[0]) if moved.size else 1.0
    overshoot = float(max(0.0, np.max(-side * offset)))
    return {"final_s": final, "settling_s": settling, "overshoot_s": overshoot}


def compare_step(model_times, model_errors, run_times, run_errors):
    """Model against the settling run, in % of the settling run's figures."""
    ours = step_figures(model_times, model_errors, model_times[0])
    theirs = step_figures(run_times, run_errors, run_times[0])
    for key in ("settling_s", "overshoot_s"):
        if theirs[key] <= 0:
            raise ValueError(f"step: the settling run's {key[:-2]} is zero, so no ratio can be taken")
    return {
        "settling_error_pct": 100 * abs(ours["settling_s"] - theirs["settling_s"]) / theirs["settling_s"],
        "peak_error_pct": 100 * abs(ours["overshoot_s"] - theirs["overshoot_s"]) / theirs["overshoot_s"],
        "model_settling_ns": ours["settling_s"] * 1e9,
        "settling_run_compared_settling_ns": theirs["settling_s"] * 1e9,
        "model_overshoot_ps": ours["overshoot_s"] * 1e12,
        "settling_run_compared_overshoot_ps": theirs["overshoot_s"] * 1e12,
        "model_final_error_ps": ours["final_s"] * 1e12,
        "settling_run_compared_final_error_ps": theirs["final_s"] * 1e12,
    }
