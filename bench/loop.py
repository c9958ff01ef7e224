#!/usr/bin/env python3
# ==============================================================================
# loop.py                           Closed transistor loop at 3.5 GHz
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from rotor import constants, measure, ngspice  # noqa: E402
from rotor.ngspice import BenchError, environment  # noqa: E402

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

F_REF         = 125e6
N_DIV         = 28                  # 3.5 GHz, TSPC by 7
MOD           = (0, 1)              # mod0, mod1
F_TARGET      = F_REF * N_DIV
STEP_ERROR    = 200e-12             # reference lags feedback at the first edge
SETTLING_TIME = 1.2e-6              # leaves the slow pole of the zero settled
FULL_TIME     = 0.6e-6
SETTLING_STEP = 20e-12
STEPS_CYCLE   = 50
LOCK_CYCLES   = 32
LOCK_WINDOW   = 50e-12
SETTLE_BAND   = 20e-12              # settled when within this of the final error
REF_EDGE      = 200e-12             # 0 to 100%, on both detector inputs
HOLD_EDGE     = 50e-12
SEARCH_TOL    = 0.0003              # relative frequency error of the vctrl search, about 1 MHz
SHORT_CYCLES  = 10                  # transistor run of the two-run form
LEAD_EDGES    = 3                   # fb edges under hold, two whole periods
LEAD_LIMIT    = 60e-9               # the held start must end before this
START_LIMIT   = 2e-3                # vctrl at the first reference edge

# The whole transistor run takes about 45 CPU minutes at tt, over the 30 that
# a corner may take, so every corner takes the two-run form: a settling run
# on the behavioural ring and dividers, and ten reference cycles on
# transistors started in lock. "--form full" runs the whole transistor loop
# outside CI.
FORMS = ("two-run", "full")


class LoopError(BenchError):
    pass


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def simulate(env, name, body):
    """Run one deck with the loop's top level included; any ngspice error raises."""
    return ngspice.simulate(env, name, body, f"* {name}", [ROOT / "netlist" / "pll.sp"])


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def pump_code(band):
    """Pump code that the logic loads for a kept band, from the pump table."""
    if not isinstance(band, (int, np.integer)) or isinstance(band, bool) or not 0 <= band < constants.BANDS:
        raise LoopError(f"band {band!r} is not one of the {constants.BANDS} bands")
    return constants.PUMP_TABLE[band]


def sources(vdd, band, preset=0):
    """Supplies and static control bits of the loop, as the logic would hold them."""
    lines = ["vvdd vdd 0 {vdd}", "vvcc vcc 0 {vcc}"]
    for index, bit in enumerate(bits(pump_code(band), 4)):
        lines.append(f"vic{index} ic{index} 0 {bit * vdd}")
    for index, bit in enumerate(bits(band, 4)):
        lines.append(f"vb{index} b{index} 0 {bit * vdd}")
    lines += [f"vmod0 mod0 0 {MOD[0] * vdd}", f"vmod1 mod1 0 {MOD[1] * vdd}",
              f"vpreset preset 0 {preset * vdd}", "vpd pd 0 0", "vbypass bypass 0 0"]
    return "\n".join(lines)


def hold_drive(vdd, release):
    """hold high until release, then low; vrelease can be altered while a transient is paused."""
    return (f"vrelease release 0 {release:.6e}\n"
            f"bhold hold 0 V = {vdd} * max(0, min(1, 0.5 + (v(release) - time) / {HOLD_EDGE:.3e}))")


# ------------------------------------------------------------------------------
# Oscillator search
# ------------------------------------------------------------------------------

def ring_frequency(env, band, vctrl, tag):
    """Frequency of the ring with its real tap loads and vctrl forced."""
    period = 1 / F_TARGET
    step = period / STEPS_CYCLE
    body = f"""
{sources(env['vdd'], band)}
vforce vctrl 0 {vctrl}
xbias pd ib_pump ib_v2i ib_ref ib_div1 ib_div2 ib_buf ib_tap vdd 0 bias
xv2i vctrl ib_v2i ib_ref vdd tail_s tail_l vdd vcc 0 v2i
xring tail_s tail_l b0 b1 b2 b3 o1p o1n o2p o2n o3p o3n vcc 0 ring
xdummy o1p o1n ib_tap vcc 0 tap_load
xbuf o2p o2n 0 0 ib_buf clk_p clk_n vcc vdd 0 buffer
xdiv1 o3p o3n ib_div1 d1p d1n vcc 0 cml_div2
xdiv2 d1p d1n ib_div2 d2p d2n vcc 0 cml_div2
cpload clk_p 0 100f
cnload clk_n 0 100f
* wire loads of the taps, as in pll.sp
cw_o1p o1p 0 5f
cw_o1n o1n 0 5f
cw_o2p o2p 0 5f
cw_o2n o2n 0 5f
cw_o3p o3p 0 5f
cw_o3n o3n 0 5f
cw_ts tail_s 0 5f
cw_tl tail_l 0 5f
cw_d1p d1p 0 5f
cw_d1n d1n 0 5f
cw_vctrl vctrl 0 5f
* A short kick starts the ring from the plain operating point. Forcing the
* taps apart with .ic started the bias core off its running value, and the
* filtered V-to-I mirrors took about 150 ns to follow, longer than this run.
ikick o1p 0 pwl 0 0 0.1n 0 0.15n 200u 0.25n 200u 0.3n 0
.save v(o3p) v(o3n)
.tran {step:.4g} 14n 0 {step:.4g}
.control
run
wrdata {tag}.txt v(o3p) v(o3n)
.endc
"""
    simulate(env, tag, with_nodeset(env, body, tag))
    wave = measure.read_wrdata(env["folder"] / f"{tag}.txt", ["o3p", "o3n"])
    return measure.frequency(wave["t"], wave["o3p"] - wave["o3n"], 0.0, skip=5e-9)


def search(env):
    """Band nearest the target at the preset, as the band search keeps it, then the locked vctrl."""
    preset = env["vdd"] / 2
    low, high = 0, 15
    found = {}
    while high - low > 1:
        middle = (low + high) // 2
        found[middle] = ring_frequency(env, middle, preset, f"search_b{middle}")
        if found[middle] >= F_TARGET:
            low = middle
        else:
            high = middle
    for band in (low, high):
        if band not in found:
            found[band] = ring_frequency(env, band, preset, f"search_b{band}")
    band = min((low, high), key=lambda code: abs(found[code] / F_TARGET - 1))

    # Secant on vctrl
    v_a, f_a = preset, found[band]
    v_b = preset + 0.05 if f_a < F_TARGET else preset - 0.05
    f_b = ring_frequency(env, band, v_b, "search_v1")
    for attempt in range(2, 8):
        if abs(f_b / F_TARGET - 1) < SEARCH_TOL:
            break
        if f_b == f_a:
            raise LoopError(f"band {band} does not tune between {v_a:.3f} and {v_b:.3f} V")
        v_next = v_b + (F_TARGET - f_b) * (v_b - v_a) / (f_b - f_a)
        v_next = min(max(v_next, 0.15), env["vdd"] - 0.15)
        v_a, f_a, v_b = v_b, f_b, v_next
        f_b = ring_frequency(env, band, v_b, f"search_v{attempt}")
    else:
        raise LoopError(f"vctrl search did not reach {F_TARGET / 1e9} GHz in band {band}")
    kvco = (f_b - f_a) / (v_b - v_a)
    return band, v_b, f_b, kvco, found


# ------------------------------------------------------------------------------
# Closed loop decks
# ------------------------------------------------------------------------------

BEHAVIOURAL = ROOT / "netlist" / "behavioural"
BIAS_NODESET = ROOT / "bench" / "bias_nodeset.sp"


def pll_bias_nodeset():
    """The bias core's running state as a nodeset on the bias inside xpll."""
    # Without it the whole loop's operating point at fast failed in gmin and
    # source stepping on a bias HBT.
    return re.sub(r"v\((xbias\.|ib_)", r"v(xpll.\1", BIAS_NODESET.read_text())
WAVES = ["ref_clk", "fb_clk", "vctrl", "i_vdd", "i_vcc", "probe_in", "probe_clk", "in_window"]


def loop_deck(env, band, vctrl, cycles, tag):
    """Whole transistor loop, held over its first fb edges, then the reference placed on the next fb edge."""
    step = 1 / (F_TARGET * STEPS_CYCLE)
    period = 1 / F_REF
    vdd = env["vdd"]
    half = vdd / 2

    # The run pauses on each rising fb edge of the held start. After the last one
    # the next fb edge is predicted from the last period, and the reference
    # and the release of hold are placed by alter before the run resumes. It
    # ends a quarter period before the reference edge after the last cycle,
    # so that edge is not compared.
    lead = [f"stop when v(fb_clk) < {half}", f"tran {step:.4g} {LEAD_LIMIT + (cycles + 1) * period:.6e} 0 {step:.4g}"]
    for edge in range(1, LEAD_EDGES + 1):
        lead += ["delete all", f"stop when v(fb_clk) > {half}", "resume",
                 f"meas tran lead{edge} when v(fb_clk)={half} rise=LAST", "delete all"]
        if edge < LEAD_EDGES:
            lead += [f"stop when v(fb_clk) < {half}", "resume"]
    last, before = f"lead{LEAD_EDGES}", f"lead{LEAD_EDGES - 1}"
    lead += [
        f"meas tran rx_in when v(probe_in)={half} rise=1",
        f"meas tran rx_out when v(probe_clk)={half} rise=1",
        f"let fb_period = {last} - {before}",
        f"let ref_start = {last} + fb_period + {STEP_ERROR:.4e} - (rx_out - rx_in)",
        f"let hold_release = {last} + fb_period / 2",
        f"let finish = ref_start + {(cycles - 0.25) * period:.6e}",
        "alter vstart dc = $&ref_start",
        "alter vrelease dc = $&hold_release",
        "stop when time > $&finish",
        "resume",
    ]
    control = "\n".join(lead)
    return f"""
.include {BEHAVIOURAL / 'clock.sp'}
{sources(vdd, band)}
* start and release sit at 1 s until the held start places them
{hold_drive(vdd, 1.0)}
vstart start 0 1
xref start ref_in vdd 0 reference_behavioural freq={F_REF:.6e} tedge={REF_EDGE:.3e}
* receiver alone, for its delay
vprobestart probestart 0 1n
xrefprobe probestart probe_in vdd 0 reference_behavioural freq={F_REF:.6e} tedge={REF_EDGE:.3e}
xrxprobe probe_in vdd probe_clk vdd 0 receiver
cprobe probe_clk 0 20f
xpll ref_in ic0 ic1 ic2 ic3 b0 b1 b2 b3 mod0 mod1 preset hold pd bypass
+ clk_p clk_n fb_clk fb_div4 ref_clk in_window vctrl vdd vcc 0 pll
cpload clk_p 0 100f
cnload clk_n 0 100f
clogic fb_div4 0 5f
{pll_bias_nodeset()}
* The ring starts from its own imbalance. Forcing a tap apart with .ic
* stopped the operating point at the fast corner.
.ic v(vctrl)={vctrl:.5f} v(xpll.xlf.zr)={vctrl:.5f}
.control
set num_threads=1
save v(ref_clk) v(fb_clk) v(vctrl) i(vvdd) i(vvcc) v(probe_in) v(probe_clk) v(in_window) v(hold) v(ref_in)
{control}
wrdata {tag}.txt v(ref_clk) v(fb_clk) v(vctrl) i(vvdd) i(vvcc) v(probe_in) v(probe_clk) v(in_window)
wrdata {tag}_drive.txt v(hold) v(ref_in)
.endc
"""


def behavioural_deck(env, band, vctrl, kvco, stop, tag, ib_pump=None):
    """Transistor receivers, detector, pump, filter and bias around the behavioural ring and dividers.

    With ib_pump set, a DC source of that current takes the place of the bias.
    """
    period = 1 / F_REF
    vdd = env["vdd"]
    if ib_pump is None:
        bias = "xbias pd ib_pump ib_v2i ib_ref ib_div1 ib_div2 ib_buf ib_tap vdd 0 bias"
    else:
        bias = f"* the bias's own ib_pump at this corner, from its operating point\nipump 0 ib_pump dc {ib_pump:.9e}"
    # The divider's phase starts half a cycle back, so its first rising edge
    # falls at period/2 and no edge reaches the detector unpaired. hold is
    # released a quarter period before it.
    # Keep the 20 ps step cap. At 50 ps the fb edges moved by up to 8 ps
    # against a 10 ps run, and a finer step only near the edges let vctrl
    # drift, so the run's cost is set by this cap.
    return f"""
.include {BEHAVIOURAL / 'ring.sp'}
.include {BEHAVIOURAL / 'dividers.sp'}
.include {BEHAVIOURAL / 'clock.sp'}
{sources(vdd, band)}
{hold_drive(vdd, period / 4)}
vstart start 0 {period / 2 + STEP_ERROR:.6e}
xref start ref_in vdd 0 reference_behavioural freq={F_REF:.6e} tedge={REF_EDGE:.3e}
xrx ref_in vdd ref_clk vdd 0 receiver
{bias}
xpfd ref_clk fb_clk hold up upb dn dnb in_window vdd 0 pfd
xcp up upb dn dnb ic0 ic1 ic2 ic3 ib_pump preset vctrl vdd 0 pump
xlf vctrl 0 filter
xvco vctrl o3p o3n freq vcc 0 ring_behavioural f0={F_TARGET:.6e} kvco={kvco:.6e} v0={vctrl:.5f}
xdiv freq mod0 mod1 fb_in vdd 0 dividers_behavioural tedge={REF_EDGE:.3e} delay={period / 2:.6e}
xrxfb fb_in vdd fb_clk vdd 0 receiver
* wire loads as in pll.sp, equal on both detector inputs
cw_ref ref_clk 0 10f
cw_fb fb_clk 0 10f
.ic v(vctrl)={vctrl:.5f} v(xlf.zr)={vctrl:.5f}
.control
set num_threads=1
save v(ref_clk) v(fb_clk) v(vctrl) i(vvdd) i(vvcc) v(ref_in) v(in_window) v(hold) v(fb_in)
tran {SETTLING_STEP:.3e} {stop:.6e} 0 {SETTLING_STEP:.3e}
wrdata {tag}.txt v(ref_clk) v(fb_clk) v(vctrl) i(vvdd) i(vvcc) v(ref_in) v(ref_clk) v(in_window)
wrdata {tag}_drive.txt v(hold) v(fb_in)
.endc
"""


def bias_current(env, band, vctrl, tag):
    """ib_pump of the bias into the pump's input, held at the start of the settling run."""
    vdd = env["vdd"]
    body = f"""
{sources(vdd, band)}
vforce vctrl 0 {vctrl}
xbias pd ib_bias ib_v2i ib_ref ib_div1 ib_div2 ib_buf ib_tap vdd 0 bias
vsense ib_bias ib_pump 0
* detector held in reset, both pump sides off
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xcp up upb dn dnb ic0 ic1 ic2 ic3 ib_pump preset vctrl vdd 0 pump
.control
set num_threads=1
op
set width=400
print i(vsense) > {tag}.txt
.endc
"""
    simulate(env, tag, body)
    current = read_operating_point(env["folder"] / f"{tag}.txt").get("i(vsense)")
    if current is None or not 1e-6 < current < 1e-3:
        raise LoopError(f"bias: ib_pump reads {current} A at the operating point")
    return current


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def drift(times, errors):
    """Change of the straight line fitted to the errors over LOCK_CYCLES reference periods."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise LoopError(f"drift: {times.shape} edge times against {errors.shape} errors")
    if times.size < 8:
        raise LoopError(f"drift: {times.size} edges, need at least 8")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise LoopError("drift: non-finite edge time or error")
    if np.any(np.diff(times) <= 0):
        raise LoopError("drift: edge times do not rise")
    slope = np.polyfit(times - times[0], errors, 1)[0]
    return float(slope * LOCK_CYCLES / F_REF)


def receiver_delays(t, source, output, level):
    """Delay from each rising input edge to the output edge that answers it."""
    inputs = measure.crossings(t, source, level, "rise")
    outputs = measure.crossings(t, output, level, "rise")
    answer = np.searchsorted(outputs, inputs)
    inputs, answer = inputs[answer < outputs.size], answer[answer < outputs.size]
    if inputs.size < 2:
        raise LoopError(f"receiver: {inputs.size} answered input edges, need 2")
    delays = outputs[answer] - inputs
    if np.any(np.diff(answer) != 1) or np.any(delays[:-1] >= np.diff(inputs)):
        raise LoopError("receiver: an input edge has no output edge of its own")
    return delays


def receiver_skew(t, ref_in, ref_clk, fb_in, fb_clk, level):
    """fb receiver delay minus reference receiver delay over the last LOCK_CYCLES edges."""
    reference = receiver_delays(t, ref_in, ref_clk, level)
    feedback = receiver_delays(t, fb_in, fb_clk, level)
    if min(reference.size, feedback.size) < LOCK_CYCLES:
        raise LoopError(f"receiver: {reference.size} reference and {feedback.size} fb edges, "
                        f"need {LOCK_CYCLES} of each")
    return float(np.mean(feedback[-LOCK_CYCLES:]) - np.mean(reference[-LOCK_CYCLES:]))


def analyse(env, wave):
    half = env["vdd"] / 2
    t = wave["t"]
    ref = measure.crossings(t, wave["ref_clk"], half, "rise")
    fb = measure.crossings(t, wave["fb_clk"], half, "rise")
    if ref.size < LOCK_CYCLES + 2 or fb.size < 2:
        raise LoopError(f"too few edges: {ref.size} reference, {fb.size} feedback")
    # Feedback edges from the first compared one on
    fb = fb[fb > ref[0] - 1 / (2 * F_REF)]
    if fb.size < 2:
        raise LoopError("fb_clk has no rising edge after the reference starts")
    errors = np.array([edge - ref[np.argmin(np.abs(ref - edge))] for edge in fb])
    fb_times = fb

    # Lock over the last reference cycles
    half_period = 1 / (2 * F_REF)
    ref = ref[ref < t[-1] - half_period]
    window = (ref[-LOCK_CYCLES] - half_period, ref[-1] + half_period)
    in_window = (fb_times > window[0]) & (fb_times <= window[1])
    last_errors = errors[in_window]
    slip = np.count_nonzero(in_window) != LOCK_CYCLES
    locked = int(not slip and np.all(np.abs(last_errors) <= LOCK_WINDOW))

    # Final error and its drift, then the step response where the loop locked
    step = {}
    if not slip:
        final = float(np.mean(last_errors[-16:]))
        step["final_error_ps"] = final * 1e12
        step["drift_ps"] = drift(fb_times[in_window], last_errors) * 1e12
        if locked:
            step["overshoot_ps"] = measure.peak_overshoot(errors, final) * 1e12
            step["settling_time_ns"] = measure.settling_time(fb_times, errors - final, SETTLE_BAND,
                                                             start=ref[0]) * 1e9

    # Power over the lock window
    span = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(span) < 10:
        raise LoopError("lock window holds too few samples for power")
    ts = t[span]
    power = -(wave["i_vdd"][span] * env["vdd"] + wave["i_vcc"][span] * env["vcc"])
    power_w = np.trapezoid(power, ts) / (ts[-1] - ts[0])
    return {
        "locked": locked,
        "cycle_slip": int(slip),
        "power_mw": power_w * 1e3,
        "initial_error_ps": errors[0] * 1e12,
        "peak_error_ps": float(np.max(np.abs(errors))) * 1e12,
        **step,
        "lock_window_error_max_ps": float(np.max(np.abs(last_errors))) * 1e12,
        "vctrl_final_v": float(np.trapezoid(wave["vctrl"][span], ts) / (ts[-1] - ts[0])),
    }, errors, fb_times


def correction(env, wave, hold, vctrl_lock):
    """Start, count and sign of a short transistor run started in lock with the step applied."""
    half = env["vdd"] / 2
    t = wave["t"]
    ref = measure.crossings(t, wave["ref_clk"], half, "rise")
    fb = measure.crossings(t, wave["fb_clk"], half, "rise")
    release = measure.crossings(hold["t"], hold["hold"], half, "fall")[0]
    lead = fb[fb < release]
    ref = ref[ref < t[-1] - 1 / (2 * F_REF)]
    if ref.size < SHORT_CYCLES:
        raise LoopError(f"the short run holds {ref.size} reference edges, not {SHORT_CYCLES}")
    fb = fb[(fb > ref[0] - 1 / (2 * F_REF)) & (fb < ref[-1] + 1 / (2 * F_REF))]
    if fb.size == 0:
        raise LoopError("the short run has no fb edge beside the reference")
    errors = np.array([edge - ref[np.argmin(np.abs(ref - edge))] for edge in fb])
    count_ok = fb.size == ref.size
    vctrl_start = np.interp(ref[0], t, wave["vctrl"])
    vctrl_end = np.interp(ref[-1], t, wave["vctrl"])

    # Held for the whole lead-in, released before the first compared edges
    start_error = vctrl_start - vctrl_lock
    start_ok = lead.size >= LEAD_EDGES and release < min(ref[0], fb[0]) and abs(start_error) <= START_LIMIT

    # fb leading (negative error) must lower vctrl, and the error must shrink
    sign_ok = np.sign(vctrl_end - vctrl_start) == np.sign(errors[0]) and abs(errors[-1]) < abs(errors[0])
    span = (t >= ref[-3]) & (t <= ref[-1])
    power = -(wave["i_vdd"][span] * env["vdd"] + wave["i_vcc"][span] * env["vcc"])
    return {
        "transistor_run_hold_fb_edges": int(lead.size),
        "transistor_run_vctrl_start_v": float(vctrl_start),
        "transistor_run_vctrl_start_error_mv": start_error * 1e3,
        "transistor_run_start_ok": int(start_ok),
        "transistor_run_count_ok": int(count_ok),
        "transistor_run_sign_ok": int(sign_ok),
        "transistor_run_initial_error_ps": errors[0] * 1e12,
        "transistor_run_last_error_ps": errors[-1] * 1e12,
        "transistor_run_vctrl_change_mv": (vctrl_end - vctrl_start) * 1e3,
        "power_mw": np.trapezoid(power, t[span]) / (t[span][-1] - t[span][0]) * 1e3,
    }


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_run(env, tag, drive):
    folder = env["folder"]
    return (measure.read_wrdata(folder / f"{tag}.txt", WAVES),
            measure.read_wrdata(folder / f"{tag}_drive.txt", ["hold", drive]))


def search_figures(env):
    band, vctrl, frequency, kvco, found = search(env)
    figures = {"band": band, "pump_code": pump_code(band), "vctrl_lock_v": vctrl, "f_search_ghz": frequency / 1e9,
               "kvco_ghz_per_v": kvco / 1e9}
    return figures, kvco


OP_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_operating_point(path):
    """Node voltages of an ngspice 'print all' listing, branch currents left out."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no operating point written")
    nodes = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        found = OP_LINE.match(line)
        if not found:
            raise LoopError(f"{path}:{number}: not a 'name = value' line: {line.strip()!r}")
        name, value = found.groups()
        try:
            volts = float(value)
        except ValueError:
            raise LoopError(f"{path}:{number}: {name} is not a number: {value!r}") from None
        if not np.isfinite(volts):
            raise LoopError(f"{path}:{number}: {name} is {value}")
        if "#" in name or "@" in name:
            continue
        nodes[name[2:-1] if name.startswith("v(") else name] = volts
    if not nodes:
        raise LoopError(f"{path}: no node voltage in the operating point")
    return nodes


def with_nodeset(env, body, tag):
    """The deck body with every node set to the solution of a plain operating point.

    At fast the transient's own operating point failed in gmin stepping, with
    the ring's HBT self-heating at NaN, while a plain op of the same netlist
    converged. Its node voltages as .nodeset start the transient from there.
    """
    netlist, control = body[:body.index(".control")], body[body.index(".control"):]
    simulate(env, f"{tag}_op", netlist + f".control\nset num_threads=1\nop\nset width=400\n"
                                         f"print all > {tag}_op.txt\n.endc\n")
    nodes = read_operating_point(env["folder"] / f"{tag}_op.txt")
    nodeset = "\n".join(f".nodeset v({name})={value:.10g}" for name, value in nodes.items())
    return f"{netlist}{nodeset}\n{control}"


def settling_run(env, band, vctrl, kvco):
    """Settling run on the behavioural ring and dividers, the bias replaced by its own ib_pump."""
    ib_pump = bias_current(env, band, vctrl, "settling_bias")
    simulate(env, "settling", behavioural_deck(env, band, vctrl, kvco, SETTLING_TIME, "settling", ib_pump))
    wave, drive = read_run(env, "settling", "fb_in")
    settling, errors, fb_times = analyse(env, wave)
    settling.pop("power_mw")
    settling["receiver_skew_ps"] = receiver_skew(wave["t"], wave["probe_in"], wave["probe_clk"],
                                                 drive["fb_in"], wave["fb_clk"], env["vdd"] / 2) * 1e12
    np.savetxt(env["folder"] / "phase_error.txt", np.column_stack([fb_times, errors]),
               header="settling run: fb edge (s), fb minus ref (s)")
    return settling, errors, fb_times


def short_run(env, band, vctrl):
    """Ten reference cycles on transistors, started in lock."""
    simulate(env, "short", with_nodeset(env, loop_deck(env, band, vctrl, SHORT_CYCLES, "short"), "short"))
    wave, drive = read_run(env, "short", "ref_in")
    delay = float(np.mean(receiver_delays(wave["t"], wave["probe_in"], wave["probe_clk"], env["vdd"] / 2))) * 1e12
    return delay, correction(env, wave, drive, vctrl)


def start_runs(env, pool, figures, kvco):
    """Queue the settling and transistor runs of the two-run form, side by side."""
    band, vctrl = figures["band"], figures["vctrl_lock_v"]
    return (pool.submit(settling_run, env, band, vctrl, kvco, priority=0),
            pool.submit(short_run, env, band, vctrl, priority=0))


def finish_runs(figures, settling_future, short_future):
    figures = dict(figures)
    settling, errors, fb_times = settling_future.result()
    figures.update({f"settling_run_{name}": value for name, value in settling.items()})
    figures["transistor_run_receiver_delay_ps"], short = short_future.result()
    figures.update(short)
    figures["locked"] = int(settling["locked"] and short["transistor_run_start_ok"]
                            and short["transistor_run_count_ok"] and short["transistor_run_sign_ok"])
    figures["loop_form_two_run"] = 1
    figures["settling_run_fb_edges_s"] = fb_times
    figures["settling_run_errors_s"] = errors
    return figures


def two_run(env):
    """Search, settling run and ten-cycle transistor run at the corner of env.

    Returns every figure that main prints, under the same names, and the
    settling run's record of each compared fb edge as numpy arrays:

    settling_run_fb_edges_s   time of each rising fb_clk edge from the first
                              compared one on (s)
    settling_run_errors_s     fb_clk minus the nearest ref_clk rising edge at
                              each of those edges (s), negative while fb leads
    """
    cpu_start = ngspice.cpu_seconds()
    figures, kvco = search_figures(env)
    with ngspice.Pool() as pool:
        figures = finish_runs(figures, *start_runs(env, pool, figures, kvco))
    arrays = {name: figures.pop(name) for name in ("settling_run_fb_edges_s", "settling_run_errors_s")}
    figures["cpu_minutes"] = (ngspice.cpu_seconds() - cpu_start) / 60
    return {**figures, **arrays}


def report(figures):
    for name, value in figures.items():
        if isinstance(value, np.ndarray):
            continue
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def main(arguments):
    env = environment()
    form = arguments[1] if len(arguments) == 2 and arguments[0] == "--form" else "two-run" if not arguments else None
    if form not in FORMS:
        raise LoopError(f"usage: loop.py [--form {'|'.join(FORMS)}], not {' '.join(arguments)}")
    if form == "two-run":
        report(two_run(env))
        return

    figures, _ = search_figures(env)
    report(figures)
    deck = loop_deck(env, figures["band"], figures["vctrl_lock_v"], round(FULL_TIME * F_REF), "loop")
    simulate(env, "loop", with_nodeset(env, deck, "loop"))
    wave, _ = read_run(env, "loop", "ref_in")
    full, errors, fb_times = analyse(env, wave)
    np.savetxt(env["folder"] / "phase_error.txt", np.column_stack([fb_times, errors]),
               header="fb edge (s), fb minus ref (s)")
    report(full)
    report({"loop_form_two_run": 0, "cpu_minutes": ngspice.cpu_seconds() / 60})


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
