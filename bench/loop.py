#!/usr/bin/env python3
# ==============================================================================
# loop.py                           Closed transistor loop at 3.5 GHz
# ==============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rotor import measure  # noqa: E402

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

F_REF       = 125e6
N_DIV       = 28                  # 3.5 GHz, TSPC by 7
MOD         = (0, 1)              # mod0, mod1
F_TARGET    = F_REF * N_DIV
PUMP_CODE   = 8
STEP_ERROR  = 200e-12             # reference lags feedback at the first edge
RUN_TIME    = 0.6e-6
STEPS_CYCLE = 50
LOCK_CYCLES = 32
LOCK_WINDOW = 50e-12
SETTLE_BAND = 20e-12              # settled when within this of the final error
REF_EDGE    = 200e-12
SEARCH_TOL  = 0.002               # relative frequency error of the vctrl search
SHORT_CYCLES = 10                 # transistor run of the two-run form

# The whole transistor run takes about 45 CPU minutes at tt, over the 30 that
# a corner may take, so every corner takes the two-run form: a settling run
# on the behavioural ring and dividers, and ten reference cycles on
# transistors started in lock. "--form full" runs the whole transistor loop
# outside CI.
FORMS = ("two-run", "full")


class LoopError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LoopError(f"run this bench through signoff; unset: {', '.join(missing)}")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vcc": float(os.environ["SIGNOFF_VCC"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

FATAL = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|Too (few|many) parameters", re.M)
CPU_SECONDS = [0.0]


def simulate(env, name, body):
    """Run one deck in the run folder and return its log; any ngspice error raises."""
    deck = env["folder"] / f"{name}.sp"
    log = env["folder"] / f"{name}.log"
    # The TSPC's dynamic nodes need a DC path, and the corners' operating
    # points need gmin stepping from the start.
    deck.write_text(f"* {name}\n.include {env['header']}\n.include {env['netlist']}\n"
                    f".include {ROOT / 'netlist' / 'pll.sp'}\n.options rshunt=1e12 noopiter\n{body}\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=env["folder"], capture_output=True, text=True)
    CPU_SECONDS[0] += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log.write_text(done.stdout + done.stderr)
    found = FATAL.search(done.stdout + done.stderr)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise LoopError(f"ngspice failed in {name}: {reason}; see {log}")
    return log


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def sources(vdd, band, preset=0):
    """Supplies and static control bits of the loop, as the logic would hold them."""
    lines = ["vvdd vdd 0 {vdd}", "vvcc vcc 0 {vcc}"]
    for index, bit in enumerate(bits(PUMP_CODE, 4)):
        lines.append(f"vic{index} ic{index} 0 {bit * vdd}")
    for index, bit in enumerate(bits(band, 4)):
        lines.append(f"vb{index} b{index} 0 {bit * vdd}")
    lines += [f"vmod0 mod0 0 {MOD[0] * vdd}", f"vmod1 mod1 0 {MOD[1] * vdd}",
              f"vpreset preset 0 {preset * vdd}", "vhold hold 0 0", "vpd pd 0 0", "vbypass bypass 0 0"]
    return "\n".join(lines)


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
xbias pd ib_pump ib_v2i ib_div1 ib_div2 ib_buf ib_tap vdd 0 bias
xv2i vctrl ib_v2i vdd tail_s tail_l vdd vcc 0 v2i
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
.ic v(o1p)={{vcc}} v(o1n)={{vcc-0.2}}
.tran {step:.4g} 14n 0 {step:.4g}
.control
run
wrdata {tag}.txt v(o3p) v(o3n)
.endc
"""
    simulate(env, tag, body)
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
# Closed loop
# ------------------------------------------------------------------------------

def loop_deck(env, band, vctrl, ref_delay, stop, tag):
    step = 1 / (F_TARGET * STEPS_CYCLE)
    period = 1 / F_REF
    vdd = env["vdd"]
    if ref_delay is None:
        reference = "vref refsrc 0 0"
    else:
        reference = (f"vref refsrc 0 pulse(0 {vdd} {ref_delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
                     f"{period / 2 - REF_EDGE:.6e} {period:.6e})")
    return f"""
{sources(vdd, band)}
{reference}
rref refsrc ref_in 50
* receiver alone, for its delay
vrefprobe probesrc 0 pulse(0 {vdd} 1n {REF_EDGE:.3e} {REF_EDGE:.3e} {period / 2 - REF_EDGE:.6e} {period:.6e})
rrefprobe probesrc probe_in 50
xrxprobe probe_in vdd probe_clk vdd 0 receiver
cprobe probe_clk 0 20f
xpll ref_in ic0 ic1 ic2 ic3 b0 b1 b2 b3 mod0 mod1 preset hold pd bypass
+ clk_p clk_n fb_clk fb_div4 ref_clk in_window vctrl vdd vcc 0 pll
cpload clk_p 0 100f
cnload clk_n 0 100f
clogic fb_div4 0 5f
* The ring starts from its own imbalance. Forcing a tap apart with .ic
* stopped the operating point at the fast corner.
.ic v(vctrl)={vctrl:.5f} v(xpll.xlf.zr)={vctrl:.5f}
.tran {step:.4g} {stop:.6e} 0 {step:.4g}
.control
run
wrdata {tag}.txt v(ref_clk) v(fb_clk) v(vctrl) i(vvdd) i(vvcc) v(probe_in) v(probe_clk) v(in_window)
.endc
"""


WAVES = ["ref_clk", "fb_clk", "vctrl", "i_vdd", "i_vcc", "probe_in", "probe_clk", "in_window"]


def behavioural_deck(env, band, vctrl, kvco, stop, tag):
    """Transistor detector, pump, filter and bias around the behavioural ring and dividers."""
    period = 1 / F_REF
    vdd = env["vdd"]
    # The divider's phase starts half a cycle back, so its first rising edge
    # falls at period/2 and no edge reaches the detector unpaired.
    ref_delay = period / 2 + STEP_ERROR - REF_EDGE / 2
    return f"""
.include {ROOT / 'netlist' / 'behavioural' / 'ring.sp'}
.include {ROOT / 'netlist' / 'behavioural' / 'dividers.sp'}
{sources(vdd, band)}
vref ref_clk_src 0 pulse(0 {vdd} {ref_delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} {period / 2 - REF_EDGE:.6e} {period:.6e})
rref ref_clk_src ref_in 50
xrx ref_in vdd ref_clk vdd 0 receiver
xbias pd ib_pump ib_v2i ib_div1 ib_div2 ib_buf ib_tap vdd 0 bias
xpfd ref_clk fb_clk hold up upb dn dnb in_window vdd 0 pfd
xcp up upb dn dnb ic0 ic1 ic2 ic3 ib_pump preset vctrl vdd 0 pump
xlf vctrl 0 filter
xvco vctrl o3p o3n freq vcc 0 ring_behavioural f0={F_TARGET:.6e} kvco={kvco:.6e} v0={vctrl:.5f}
xdiv freq mod0 mod1 fb_div vdd 0 dividers_behavioural delay={period / 2:.6e}
* a receiver copy buffers fb so that both detector inputs see its delay
xfbbuf fb_div vdd fb_clk vdd 0 receiver
cw_fb fb_clk 0 10f
.ic v(vctrl)={vctrl:.5f} v(xlf.zr)={vctrl:.5f}
.tran 20p {stop:.6e} 0 20p
.control
run
wrdata {tag}.txt v(ref_clk) v(fb_clk) v(vctrl) i(vvdd) i(vvcc) v(ref_in) v(ref_clk) v(in_window)
.endc
"""


def first_feedback_edge(env, band, vctrl):
    """First fb_clk edge and receiver delay, with the reference held low."""
    simulate(env, "loop_phase", loop_deck(env, band, vctrl, None, 14e-9, "loop_phase"))
    wave = measure.read_wrdata(env["folder"] / "loop_phase.txt", WAVES)
    half = env["vdd"] / 2
    fb_edges = measure.crossings(wave["t"], wave["fb_clk"], half, "rise")
    if fb_edges.size == 0:
        raise LoopError("fb_clk has no rising edge in the first 14 ns")
    probe_in = measure.crossings(wave["t"], wave["probe_in"], half, "rise")
    probe_out = measure.crossings(wave["t"], wave["probe_clk"], half, "rise")
    if probe_in.size == 0 or probe_out.size == 0:
        raise LoopError("the receiver probe gave no edge")
    return fb_edges[0], probe_out[0] - probe_in[0]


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

    # Step response, where the loop has a final error to settle to
    step = {}
    if locked:
        final = float(np.mean(last_errors[-16:]))
        step = {
            "final_error_ps": final * 1e12,
            "overshoot_ps": measure.peak_overshoot(errors, final) * 1e12,
            "settling_time_ns": measure.settling_time(fb_times, errors - final, SETTLE_BAND, start=ref[0]) * 1e9,
        }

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
        "vctrl_final_v": float(np.mean(wave["vctrl"][span])),
    }, errors, fb_times


def correction(env, wave):
    """Count and sign over a short transistor run started in lock with the step applied."""
    half = env["vdd"] / 2
    t = wave["t"]
    ref = measure.crossings(t, wave["ref_clk"], half, "rise")
    fb = measure.crossings(t, wave["fb_clk"], half, "rise")
    ref = ref[ref < t[-1] - 1 / (2 * F_REF)]
    fb = fb[(fb > ref[0] - 1 / (2 * F_REF)) & (fb < ref[-1] + 1 / (2 * F_REF))]
    if ref.size < SHORT_CYCLES:
        raise LoopError(f"the short run holds {ref.size} reference edges, not {SHORT_CYCLES}")
    errors = np.array([edge - ref[np.argmin(np.abs(ref - edge))] for edge in fb])
    count_ok = fb.size == ref.size
    vctrl_start = np.interp(ref[0], t, wave["vctrl"])
    vctrl_end = np.interp(ref[-1], t, wave["vctrl"])

    # fb leading (negative error) must lower vctrl, and the error must shrink
    sign_ok = np.sign(vctrl_end - vctrl_start) == np.sign(errors[0]) and abs(errors[-1]) < abs(errors[0])
    span = (t >= ref[-3]) & (t <= ref[-1])
    power = -(wave["i_vdd"][span] * env["vdd"] + wave["i_vcc"][span] * env["vcc"])
    return {
        "transistor_run_count_ok": int(count_ok),
        "transistor_run_sign_ok": int(sign_ok),
        "transistor_run_initial_error_ps": errors[0] * 1e12,
        "transistor_run_last_error_ps": errors[-1] * 1e12,
        "transistor_run_vctrl_change_mv": (vctrl_end - vctrl_start) * 1e3,
        "power_mw": np.trapezoid(power, t[span]) / (t[span][-1] - t[span][0]) * 1e3,
    }


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def main(arguments):
    env = environment()
    form = arguments[1] if len(arguments) == 2 and arguments[0] == "--form" else "two-run" if not arguments else None
    if form not in FORMS:
        raise LoopError(f"usage: loop.py [--form {'|'.join(FORMS)}], not {' '.join(arguments)}")
    band, vctrl, frequency, kvco, found = search(env)
    report({"band": band, "vctrl_lock_v": vctrl, "f_search_ghz": frequency / 1e9, "kvco_ghz_per_v": kvco / 1e9})

    fb_first, rx_delay = first_feedback_edge(env, band, vctrl)
    ref_delay = fb_first + STEP_ERROR - rx_delay - REF_EDGE / 2
    while ref_delay < 0.3e-9:
        ref_delay += 1 / F_REF
    report({"receiver_delay_ps": rx_delay * 1e12})

    if form == "full":
        simulate(env, "loop", loop_deck(env, band, vctrl, ref_delay, RUN_TIME, "loop"))
        wave = measure.read_wrdata(env["folder"] / "loop.txt", WAVES)
        figures, errors, fb_times = analyse(env, wave)
        np.savetxt(env["folder"] / "phase_error.txt", np.column_stack([fb_times, errors]),
                   header="fb edge (s), fb minus ref (s)")
        report(figures)
    else:
        # Settling run on the behavioural ring and dividers
        simulate(env, "settling", behavioural_deck(env, band, vctrl, kvco, RUN_TIME, "settling"))
        wave = measure.read_wrdata(env["folder"] / "settling.txt", WAVES)
        settling, errors, fb_times = analyse(env, wave)
        settling.pop("power_mw")
        np.savetxt(env["folder"] / "phase_error.txt", np.column_stack([fb_times, errors]),
                   header="settling run: fb edge (s), fb minus ref (s)")
        report({f"settling_run_{name}": value for name, value in settling.items()})

        # Ten reference cycles on transistors
        stop = ref_delay + (SHORT_CYCLES + 0.6) / F_REF
        simulate(env, "short", loop_deck(env, band, vctrl, ref_delay, stop, "short"))
        short = correction(env, measure.read_wrdata(env["folder"] / "short.txt", WAVES))
        report(short)
        report({"locked": int(settling["locked"] and short["transistor_run_count_ok"]
                              and short["transistor_run_sign_ok"])})
    report({"loop_form_two_run": int(form != "full"), "cpu_minutes": CPU_SECONDS[0] / 60})


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (LoopError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
