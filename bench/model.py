#!/usr/bin/env python3
# ==============================================================================
# model.py                      Block parameters and loop model at one corner
# ==============================================================================

import importlib.util
import json
import math
import os
import re
import resource
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RING_SCHEMATIC = ROOT / "netlist/ring.sp"
sys.path.insert(0, str(ROOT))
from rotor import constants, measure, ngspice  # noqa: E402
from rotor.parameters import (BandCurve, Parameters, fit_loaded_filter, lag_pole, trim_figures,  # noqa: E402
                              trim_needs_undriven)
from rotor.plant import compare_step, step_response  # noqa: E402
from rotor.linear import loop_figures, open_loop  # noqa: E402
from rotor.noise import (isf_from_crossings, jitter, supply_jitter, supply_sideband_dbc,  # noqa: E402
                         v2i_frequency_noise)
from rotor.figures import corner_figures  # noqa: E402
from rotor.ngspice import BenchError, environment, simulate  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

STEPS_CYCLE       = 50         # frequency runs
JITTER_STEPS      = 200        # ISF run
BAND_POINTS       = (0.0, 0.25, 0.5, 0.625, 0.75, 1.0)    # vctrl over vdd, one more where the loop locks
BAND_START        = 0.6e-9     # ring start-up from KICK
BAND_PERIODS      = 2          # periods measured at each vctrl point
BAND_MARGIN       = 0.93       # slowest over expected frequency, band above scaled by a band step
CURVE_POINTS      = 13         # one band alone, as the loop bench measures it
TUNING_POINTS     = 61         # DC sweep of the V-to-I split, 0 V to vdd
LOCAL_STEP        = 4e-3       # vctrl either side of a lock point for the local K_VCO
PUMP_POINTS       = 25         # DC sweep of out, 0 V to vdd
REF_EDGE          = 200e-12
WINDOW_SWEEP      = np.round(np.arange(0.25, 0.951, 0.1), 3) * 1e-9
WINDOW_PERIOD     = 4e-9       # window run, high time still over the window
DETECTOR_FIRST    = 4e-9
SMALL_OFFSETS     = np.array([0, 5, -5, 10, -10, 20, -20, 40, -40]) * 1e-12
GAIN_OFFSETS      = np.array([50, -50, 100, -100, 200, -200]) * 1e-12
GAIN_REPEATS      = 4          # cycles at each gain offset, the last one read
DIVIDER_N         = 20         # shortest fb period
DIVIDER_START     = 1.5e-9
ISF_KICKS         = 20
ISF_SPACING       = 5          # ring periods between kicks
ISF_SETTLE        = 2          # periods after a kick before its shift is read
ISF_START         = 1.5e-9
ISF_WIDTH         = 4e-12      # triangular kick, half width
ISF_CHARGE        = 2e-15      # C, a tenth of a node's charge swing
NOISE_BAND        = (1e5, 1e9) # .noise sweeps
NOISE_SENSE_OHM   = 1e3        # noiseless sense resistor on the pump output
NOISE_SENSE_STAGE = 1.0        # noiseless sense resistors on the held stage outputs
NOISE_POINTS      = 8          # bias points along the ring cycle
NOISE_DECADE      = 10
EDGE_NOISE_TOP    = 1e11       # integration limit for the edge noise of the input stages
SUPPLY_STEP       = 5e-3       # each rail either side of its corner value
SUPPLY_PERIODS    = 5          # ring periods measured in each stepped-rail run
SUPPLY_TOL        = 0.02       # stepped-rail runs against the rate their vctrl was read for
SUPPLY_HOLD_V     = 1e-3       # vctrl against the level it is driven to
SUPPLY_NOISE      = 100e-9     # white noise on a rail, V/sqrt(Hz)
SUPPLY_TONE       = 10e6       # tone on vdd
SUPPLY_TONE_V     = 1e-3       # its peak amplitude
REFERRAL_OFFSETS  = (1e6, 4e6, 20e6)    # V-to-I noise on vctrl printed at these offsets
POLE_AT           = 100e6      # V-to-I pole read from its phase lag here


def bits(value, count=4):
    return [(value >> index) & 1 for index in range(count)]


def band_sources(band):
    return "\n".join(f"vb{index} b{index} 0 {{{bit}*vdd}}" for index, bit in enumerate(bits(band)))


# ring, V-to-I and bias with the three tap loads, as the ring bench loads them
OSCILLATOR = """
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vpd pd 0 0
xbias pd ib_pump ib_v2i ib_ref ib_div1 ib_div2 ib_buf ib_tap vdd 0 bias
xnpump ib_pump ib_pump 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrtun tune vctrl 0 rppd w=0.5u l=19u
xv2i vctrl ib_v2i ib_ref vdd tail_s tail_l vdd vcc 0 v2i
xring tail_s tail_l b0 b1 b2 b3 o1p o1n o2p o2n o3p o3n vcc 0 ring
xtap1 o1p o1n ib_tap vcc 0 tap_load
xtap2 o2p o2n ib_buf vcc 0 tap_load
cw1p o1p 0 5f
cw1n o1n 0 5f
cw2p o2p 0 5f
cw2n o2n 0 5f
cw3p o3p 0 5f
cw3n o3n 0 5f
cwts tail_s 0 5f
cwtl tail_l 0 5f
cwvc vctrl 0 5f
"""

# A snapshot of the running ring, so that it starts at full swing. A 20 mV
# kick left the period drifting by 0.3% after 1 ns.
KICK = ".ic v(o1p)={vcc-0.05} v(o1n)={vcc-0.25} v(o2p)={vcc-0.10} v(o2n)={vcc-0.20} v(o3p)={vcc-0.20} v(o3n)={vcc-0.10}"

TAP3 = """
xtap3 o3p o3n ib_div1 vcc 0 tap_load
xndiv2 ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
"""


def control(lines):
    return ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n" + lines + "\n.endc"


def recorded(analysis, path, vectors):
    """A transient that keeps only the vectors it writes to path."""
    # ngspice keeps every node at every step unless told otherwise, which
    # cost about 15% of the loop bench's settling run and changed no value.
    return f"save {vectors}\n{analysis}\nwrdata {path} {vectors}"


# ------------------------------------------------------------------------------
# Band curves
# ------------------------------------------------------------------------------

def ring_deck(band, lines):
    """Ring with its V-to-I, taps and kick in one band, vctrl from vtune, and the given control lines."""
    return f"""
{OSCILLATOR}
{TAP3}
{band_sources(band)}
vtune tune 0 0
{KICK}
{control(chr(10).join(lines))}
"""


def band_runs(env, band, levels, expected=None, tuning=False, tag=None):
    """Ring frequency at each vctrl level of a band, all from one deck, and the band's split table.

    expected gives each level's frequency from the band above; without it the
    run lengths come from a wide guess.
    """
    # A step of vctrl would wait several V-to-I time constants, so every
    # level restarts the ring from its own operating point instead. The
    # levels share one ngspice process, because loading the kit's models and
    # the reset that alterparam needs cost about as much as a level's run.
    vdd = env["vdd"]
    tag = tag or f"band_{band}"
    guess = 5e9 / (1 + 0.1 * band)
    lines = []
    if tuning:
        lines += [f"dc vtune 0 {vdd:.5f} {vdd / (TUNING_POINTS - 1):.6f}", "let split = v(tail_s) - v(tail_l)",
                  f"wrdata {tag}_split.txt split", "destroy all"]
    for index, level in enumerate(levels):
        if expected is None:
            step = 1 / (70 * guess)
            slowest = 0.6 * guess * (0.8 + 0.6 * level / vdd)
        else:
            step = 1 / (STEPS_CYCLE * expected[index])
            slowest = BAND_MARGIN * expected[index]
        stop = BAND_START + (BAND_PERIODS + 1) / slowest
        lines += [f"alter vtune dc = {level:.5f}",
                  recorded(f"tran {step:.4g} {stop:.5e} 0 {step:.4g}", f"{tag}_{index}.txt", "v(o3p) v(o3n)"),
                  "destroy all"]
    simulate(env, tag, ring_deck(band, lines), f"Ring band {band} at {len(levels)} vctrl levels")

    frequencies = []
    for index, level in enumerate(levels):
        wave = measure.read_wrdata(env["folder"] / f"{tag}_{index}.txt", ["o3p", "o3n"])
        diff = wave["o3p"] - wave["o3n"]
        late = wave["t"] >= BAND_START
        swing = np.ptp(diff[late])
        if swing < 0.1:
            raise BenchError(f"band {band}: differential swing {swing * 1e3:.0f} mV at {level:.3f} V")
        rises = measure.crossings(wave["t"], diff, 0.0, "rise")
        rises = rises[rises >= BAND_START]
        if rises.size < BAND_PERIODS + 1:
            raise BenchError(f"band {band}: {rises.size - 1} ring periods at vctrl {level:.3f} V, "
                             f"expected {BAND_PERIODS}")
        rises = rises[:BAND_PERIODS + 1]
        frequencies.append(BAND_PERIODS / (rises[-1] - rises[0]))
    if not tuning:
        return frequencies, None
    wave = measure.read_wrdata(env["folder"] / f"{tag}_split.txt", ["split"])
    if wave["t"].size != TUNING_POINTS:
        raise BenchError(f"band {band}: {wave['t'].size} split points, expected {TUNING_POINTS}")
    return frequencies, {"tuning_vctrl_v": wave["t"].tolist(), "tuning_split_v": wave["split"].tolist()}


def band_levels(env, points=BAND_POINTS):
    return [fraction * env["vdd"] for fraction in points]


def band_curve(env, pool, band):
    """Queue a band's curve alone at CURVE_POINTS levels, from a wide guess; the returned call waits for it."""
    # Without the split table the loop's K_VCO comes from a spline in vctrl,
    # which needs these denser points to hold within 2% at the lock point.
    levels = band_levels(env, np.linspace(0.0, 1.0, CURVE_POINTS))
    run = pool.submit(band_runs, env, band, levels)
    return lambda: (levels, run.result()[0])


def band_curves(env, pool, then=None):
    """Queue every band's curve, each sized from the band above; the returned call waits for them.

    then(curves) is called by the worker that measures the last band, so the
    runs it queues go ahead of any queued earlier at a lower priority.
    """
    levels = band_levels(env)
    table = []

    def link(band):
        expected = None
        if band:
            ratio = (1 + 0.1 * (band - 1)) / (1 + 0.1 * band)
            expected = [ratio * frequency for frequency in table[band - 1]["frequency_hz"]]
        frequencies, split = band_runs(env, band, levels, expected, tuning=True)
        table.append({"vctrl_v": levels, "frequency_hz": frequencies, **split})
        if band + 1 < constants.BANDS:
            return pool.submit(link, band + 1, priority=0)
        if then is not None:
            then(table)
        return None

    first = pool.submit(link, 0, priority=0)

    def collect():
        chain = first
        while chain is not None:
            chain = chain.result()
        return table
    return collect


def local_kvco(env, band, vctrl, frequency):
    """Two-point slope of a band's curve over vctrl +- LOCAL_STEP, from two ring runs."""
    levels = [vctrl - LOCAL_STEP, vctrl + LOCAL_STEP]
    frequencies, _ = band_runs(env, band, levels, [frequency, frequency], tag=f"kvco_{band}")
    return {"band": band, "vctrl_v": vctrl, "levels_v": levels, "frequency_hz": frequencies}


def supply_pushing(env, band, vctrl, frequency):
    """Frequency change per volt of vdd and of vcc at a band and vctrl, from centred steps of each rail."""
    # Each run restarts from the operating point of its own rails, because
    # the V-to-I's gate filters would take microseconds to follow a step.
    vdd, vcc = env["vdd"], env["vcc"]
    step = 1 / (STEPS_CYCLE * frequency)
    stop = BAND_START + (SUPPLY_PERIODS + 1) / frequency
    lines = []
    for rail in measure.SUPPLY_RAILS:
        for side, sign in zip(measure.SUPPLY_SIDES, (1, -1)):
            rails = {"vdd": vdd, "vcc": vcc}
            rails[rail] += sign * SUPPLY_STEP
            lines += [f"alterparam vdd = {rails['vdd']:.6f}", f"alterparam vcc = {rails['vcc']:.6f}", "reset",
                      f"alter vtune dc = {vctrl:.5f}",
                      recorded(f"tran {step:.4g} {stop:.5e} 0 {step:.4g}", f"supply_{band}_{rail}_{side}.txt",
                               "v(o3p) v(o3n) v(vdd) v(vcc) v(vctrl)"),
                      "destroy all"]
    simulate(env, f"supply_{band}", ring_deck(band, lines),
             f"Ring band {band} at vctrl {vctrl:.3f} V with each rail stepped")
    try:
        runs = {(rail, side): measure.supply_run(env["folder"] / f"supply_{band}_{rail}_{side}.txt", BAND_START, 0.1)
                for rail in measure.SUPPLY_RAILS for side in measure.SUPPLY_SIDES}
        slopes, middle = measure.supply_pushing(runs, frequency, vctrl, SUPPLY_TOL, SUPPLY_HOLD_V)
    except measure.MeasureError as error:
        raise BenchError(f"supply pushing: {error}") from None
    return {"rate_hz": frequency, "band": band, "vctrl_v": vctrl, "frequency_hz": middle,
            "step_v": SUPPLY_STEP, "push_vdd_hz_per_v": slopes["vdd"], "push_vcc_hz_per_v": slopes["vcc"]}


# ------------------------------------------------------------------------------
# Pump currents
# ------------------------------------------------------------------------------

# The bias on for the pump, its other outputs ending in consumer-like loads:
# NMOS diodes, and for ib_ref the V-to-I's reference resistor (Xrrl in the
# V-to-I, same rppd).
PUMP_BIAS = """vpd pd 0 0
xbias pd ib_pump ib_v2i ib_ref ib_div1 ib_div2 ib_buf ib_tap vdd 0 bias
xnv2i ib_v2i ib_v2i 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrref ib_ref 0 0 rppd w=1.6u l=48.14u
xndiv ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u"""

def pump_currents(env):
    """DC current of each code bit into out, up and down, against out."""
    vdd = env["vdd"]
    runs = []
    lines = []
    for name, up, down in (("up", 1, 0), ("down", 0, 1), ("off", 0, 0)):
        for bit in (range(4) if name != "off" else [None]):
            tag = f"pump_{name}_{bit}" if bit is not None else f"pump_{name}"
            runs.append((name, bit, tag))
            code = 1 << bit if bit is not None else 15
            lines.append(f"alter vup dc = {up * vdd}\nalter vupb dc = {(1 - up) * vdd}\n"
                         f"alter vdn dc = {down * vdd}\nalter vdnb dc = {(1 - down) * vdd}")
            for index, level in enumerate(bits(code)):
                lines.append(f"alter vic{index} dc = {level * vdd}")
            lines.append(f"dc vout 0 {vdd:.4f} {vdd / (PUMP_POINTS - 1):.5f}\nwrdata {tag}.txt i(vout)")
    lines.append(f"alter vpre dc = {vdd}")
    for index in range(4):
        lines.append(f"alter vic{index} dc = 0")
    lines.append(f"dc vout {0.3 * vdd:.4f} {0.7 * vdd:.4f} {0.1 * vdd:.5f}\nwrdata pump_preset.txt i(vout)")
    body = f"""
vvdd vdd 0 {{vdd}}
{PUMP_BIAS}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vic0 ic0 0 0
vic1 ic1 0 0
vic2 ic2 0 0
vic3 ic3 0 0
vpre preset 0 0
xpump up upb dn dnb ic0 ic1 ic2 ic3 ib_pump preset out vdd 0 pump
vout out 0 0.6
{control(chr(10).join(lines))}
"""
    simulate(env, "pump", body, "Pump current of each code bit against out")
    table = {"vctrl_v": None, "up_a": [], "down_a": [], "off_a": None}
    for name, bit, tag in runs:
        wave = measure.read_wrdata(env["folder"] / f"{tag}.txt", ["i"])
        volts, current = wave["t"], wave["i"]
        if volts.size != PUMP_POINTS:
            raise BenchError(f"{tag}: {volts.size} sweep points, expected {PUMP_POINTS}")
        table["vctrl_v"] = volts.tolist()
        if name == "up":
            table["up_a"].append(current.tolist())
        elif name == "down":
            table["down_a"].append((-current).tolist())
        else:
            table["off_a"] = current.tolist()

    # preset as a Thevenin source on out
    wave = measure.read_wrdata(env["folder"] / "pump_preset.txt", ["i"])
    slope, intercept = np.polyfit(wave["t"], wave["i"], 1)
    if slope >= 0:
        raise BenchError(f"preset: current rises with out ({slope:.3g} A/V)")
    table["preset_ohm"] = float(-1 / slope)
    table["preset_v"] = float(-intercept / slope)
    return table


def pump_noise(env, name, level):
    """Output noise current of the pump with both sides on (level 1) or both off (level 0)."""
    vdd = env["vdd"]
    body = f"""
vvdd vdd 0 {{vdd}}
{PUMP_BIAS}
vup up 0 {level * vdd}
vupb upb 0 {(1 - level) * vdd}
vdn dn 0 {level * vdd}
vdnb dnb 0 {(1 - level) * vdd}
vic0 ic0 0 0
vic1 ic1 0 0
vic2 ic2 0 0
vic3 ic3 0 {{vdd}}
vpre preset 0 0
xpump up upb dn dnb ic0 ic1 ic2 ic3 ib_pump preset out vdd 0 pump
vout hold 0 dc {vdd / 2:.4f} ac 1
rsense out hold {NOISE_SENSE_OHM} noisy=0
{control(f"noise v(out) vout dec 10 {NOISE_BAND[0]:.3g} {NOISE_BAND[1]:.3g}" + chr(10) + "setplot noise1" + chr(10) + f"wrdata pump_noise_{name}.txt onoise_spectrum")}
"""
    simulate(env, f"pump_noise_{name}", body, f"Pump output noise, pumps {name}")
    wave = measure.read_wrdata(env["folder"] / f"pump_noise_{name}.txt", ["v"])
    # mean density over the reference's Nyquist band, which the detector samples
    band = np.linspace(NOISE_BAND[0], constants.F_REF / 2, 500)
    density = np.interp(np.log(band), np.log(wave["t"]), wave["v"] ** 2) / NOISE_SENSE_OHM ** 2
    return {f"noise_{name}_a2_per_hz": float(np.mean(density))}


def pump_table(env, pool, priority=1):
    """Queue the pump's DC table and its two noise runs; the returned call waits for them."""
    runs = [pool.submit(pump_currents, env, priority=priority),
            pool.submit(pump_noise, env, "on", 1, priority=priority),
            pool.submit(pump_noise, env, "off", 0, priority=priority)]
    return lambda: {name: value for run in runs for name, value in run.result().items()}


# ------------------------------------------------------------------------------
# Detector: reset pulse, dead zone and phase window
# ------------------------------------------------------------------------------

def clock_pwl(edges, period, vdd):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - REF_EDGE / 2:.5e} 0", f"{edge + REF_EDGE / 2:.5e} {vdd}",
                   f"{edge + period / 2 - REF_EDGE / 2:.5e} {vdd}", f"{edge + period / 2 + REF_EDGE / 2:.5e} 0"]
    return " ".join(points)


def detector_front(ref_edges, fb_edges, period, vdd):
    """Both clocks through 50 ohm and matched receivers into the detector, hold low."""
    return f"""vref refsrc 0 pwl({clock_pwl(ref_edges, period, vdd)})
vfb fbsrc 0 pwl({clock_pwl(fb_edges, period, vdd)})
rref refsrc ref_in 50
rfb fbsrc fb_in 50
xrxr ref_in vdd ref_clk vdd 0 receiver
xrxf fb_in vdd fb_clk vdd 0 receiver
cwr ref_clk 0 10f
cwf fb_clk 0 10f
vhold hold 0 0
xpfd ref_clk fb_clk hold up upb dn dnb in_window vdd 0 pfd
xwin winb in_window vdd 0 sg13g2_inv_1
cwup up 0 5f
cwdn dn 0 5f"""


def detector_deck(env, offsets, period, pump, vout=None):
    """Receivers and detector, with the pump and bias when pump is set, out held at vout."""
    vdd = env["vdd"]
    ref_edges = DETECTOR_FIRST + period * np.arange(offsets.size)
    body = f"""
vvdd vdd 0 {{vdd}}
{detector_front(ref_edges, ref_edges + offsets, period, vdd)}
"""
    if pump:
        body += f"""
{PUMP_BIAS}
vic0 ic0 0 0
vic1 ic1 0 0
vic2 ic2 0 0
vic3 ic3 0 {{vdd}}
vpre preset 0 0
xpump up upb dn dnb ic0 ic1 ic2 ic3 ib_pump preset out vdd 0 pump
vout out 0 {vdd / 2 if vout is None else vout:.4f}
.options trtol=1
"""
    return body, ref_edges, ref_edges[-1] + period


def detector(env, pool, vout=None, priority=1):
    """Queue the pulse, gain and window runs of the detector; the returned call waits for them."""
    gain = pool.submit(detector_gain, env, vout, priority=priority)
    pulses = pool.submit(detector_pulses, env, vout, priority=priority)
    window = pool.submit(detector_window, env, priority=priority)

    def collect():
        result = pulses.result()
        result["gain"] = gain.result()
        result.update(window.result())
        return result
    return collect


def detector_pulses(env, vout=None):
    """Up and down pulses and pump charge at small offsets."""
    vdd, half = env["vdd"], env["vdd"] / 2
    period = constants.T_REF
    body, ref_edges, stop = detector_deck(env, SMALL_OFFSETS, period, pump=True, vout=vout)
    body += control(recorded(f"tran 10p {stop:.5e} 0 50p", "pulses.txt", "v(ref_clk) v(fb_clk) v(upb) v(dn) i(vout)"))
    simulate(env, "pulses", body, "Detector pulses and pump charge at small offsets")
    wave = measure.read_wrdata(env["folder"] / "pulses.txt", ["ref", "fb", "upb", "dn", "i"])
    t = wave["t"]
    # the up current reaches out while upb is low
    wave["up"] = vdd - wave["upb"]
    ref_clk = measure.crossings(t, wave["ref"], half, "rise")
    fb_clk = measure.crossings(t, wave["fb"], half, "rise")
    if ref_clk.size != SMALL_OFFSETS.size or fb_clk.size != SMALL_OFFSETS.size:
        raise BenchError(f"pulses: {ref_clk.size} ref_clk and {fb_clk.size} fb_clk edges, "
                         f"expected {SMALL_OFFSETS.size}")
    result = {"offset_s": (fb_clk - ref_clk).tolist(), "up_width_s": [], "down_width_s": [], "charge_c": [],
              "vout_v": vdd / 2 if vout is None else vout}
    for edge in ref_clk:
        inside = (t >= edge - period / 2) & (t <= edge + period / 2)
        times = t[inside]
        result["up_width_s"].append(pulse_width(times, wave["up"][inside], half))
        result["down_width_s"].append(pulse_width(times, wave["dn"][inside], half))
        result["charge_c"].append(float(np.trapezoid(wave["i"][inside], times)))
    return result


def detector_gain(env, vout=None):
    """Settled pump charge at large offsets."""
    half = env["vdd"] / 2
    period = constants.T_REF

    # The first cycle after a change of offset delivers only about three
    # quarters of the step in charge, so the gain is read on the last of
    # several cycles at each offset, as a step holds its sign for many cycles.
    # Only the slope of these charges is used, so the step cap between edges
    # is 200 ps here. The pulses run keeps 50 ps, because the intercept of
    # its charges sets the static error.
    offsets = np.repeat(GAIN_OFFSETS, GAIN_REPEATS)
    body, ref_edges, stop = detector_deck(env, offsets, period, pump=True, vout=vout)
    body += control(recorded(f"tran 10p {stop:.5e} 0 200p", "gain.txt", "v(ref_clk) v(fb_clk) i(vout)"))
    simulate(env, "gain", body, "Pump charge of repeated cycles at large offsets")
    wave = measure.read_wrdata(env["folder"] / "gain.txt", ["ref", "fb", "i"])
    return settled_charge(wave["t"], wave["ref"], wave["fb"], wave["i"], half, period, GAIN_REPEATS)


def detector_window(env):
    """Phase window on a faster clock, detector alone, and the receiver's output slew."""
    half = env["vdd"] / 2
    offsets = np.concatenate([WINDOW_SWEEP, -WINDOW_SWEEP])
    period = WINDOW_PERIOD
    body, ref_edges, stop = detector_deck(env, offsets, period, pump=False)
    body += control(recorded(f"tran 10p {stop:.5e} 0 50p", "window.txt", "v(ref_clk) v(fb_clk) v(in_window)"))
    simulate(env, "window", body, "Phase window against the fb offset")
    wave = measure.read_wrdata(env["folder"] / "window.txt", ["ref", "fb", "win"])
    t = wave["t"]
    ref_clk = measure.crossings(t, wave["ref"], half, "rise")
    fb_clk = measure.crossings(t, wave["fb"], half, "rise")
    if ref_clk.size != offsets.size or fb_clk.size != offsets.size:
        raise BenchError(f"window: {ref_clk.size} ref_clk and {fb_clk.size} fb_clk edges, expected {offsets.size}")
    inside = np.array([np.interp(edge + period / 2 - 0.3e-9, t, wave["win"]) > half for edge in ref_clk])
    return {"window_s": window_edges(fb_clk - ref_clk, inside),
            "receiver_slew_v_per_s": receiver_slew(t, wave["ref"], half)}


def settled_charge(t, ref, fb, current, level, period, repeats):
    """Offset and pump charge of the last cycle in each group of repeats."""
    ref_clk = measure.crossings(t, ref, level, "rise")
    fb_clk = measure.crossings(t, fb, level, "rise")
    if ref_clk.size != fb_clk.size or ref_clk.size == 0 or ref_clk.size % repeats:
        raise BenchError(f"gain: {ref_clk.size} ref_clk and {fb_clk.size} fb_clk edges, "
                         f"expected equal counts in groups of {repeats}")
    offsets, charges = [], []
    for last in range(repeats - 1, ref_clk.size, repeats):
        edge = ref_clk[last]
        inside = (t >= edge - period / 2) & (t <= edge + period / 2)
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"gain: no samples around the reference edge at {edge * 1e9:.3f} ns")
        offsets.append(float(fb_clk[last] - edge))
        charges.append(float(np.trapezoid(current[inside], t[inside])))
    return {"offset_s": offsets, "charge_c": charges, "repeats": repeats}


def receiver_slew(t, values, level):
    """Slope of ref_clk at its rising crossings."""
    edges = measure.crossings(t, values, level, "rise")
    slopes = [np.interp(edge + 5e-12, t, values) - np.interp(edge - 5e-12, t, values) for edge in edges]
    return float(np.mean(slopes) / 10e-12)


def pulse_width(times, values, level):
    high = values >= level
    if high[0] or high[-1]:
        raise BenchError("detector: a pump pulse straddles the cycle boundary")
    rises = np.flatnonzero(~high[:-1] & high[1:])
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if rises.size != 1 or falls.size != 1:
        raise BenchError(f"detector: {rises.size} rising and {falls.size} falling pump edges in a cycle")
    cross = measure.crossings(times, values, level, "rise")[0], measure.crossings(times, values, level, "fall")[0]
    return float(cross[1] - cross[0])


def window_edges(offsets, inside):
    """Lag and lead edges of in_window, interpolated between the last in and first out."""
    edges = []
    for sign in (1, -1):
        chosen = np.flatnonzero(np.sign(offsets) == sign)
        order = chosen[np.argsort(np.abs(offsets[chosen]))]
        states = inside[order]
        if not states[0] or states[-1]:
            raise BenchError(f"detector: in_window sweep does not cross its {'lag' if sign > 0 else 'lead'} edge")
        last = int(np.flatnonzero(states)[-1])
        if np.any(~states[:last]):
            raise BenchError("detector: in_window is not one interval")
        edges.append(float(np.abs(offsets[order[last]]) + np.abs(offsets[order[last + 1]])) / 2)
    return {"lag": edges[0], "lead": edges[1]}


# ------------------------------------------------------------------------------
# Divider delay
# ------------------------------------------------------------------------------

def divider_delay(env, band, vctrl):
    """Delay from the ring tap to the first fb_clk edge, stage by stage, and the converter's input slew."""
    modulus = DIVIDER_N // 4
    mod0, mod1 = (modulus - 5) & 1, (modulus - 5) >> 1
    frequency = constants.F_REF * 28
    # an fb edge falls within every DIVIDER_N ring periods
    stop = DIVIDER_START + 1.1 * DIVIDER_N / frequency
    step = 1 / (STEPS_CYCLE * frequency)
    body = f"""
{OSCILLATOR}
{band_sources(band)}
vtune tune 0 {vctrl:.5f}
vm0 mod0 0 {{{mod0}*vdd}}
vm1 mod1 0 {{{mod1}*vdd}}
xdiv1 o3p o3n ib_div1 d1p d1n vcc 0 cml_div2
xdiv2 d1p d1n ib_div2 d2p d2n vcc 0 cml_div2
xc2c d2p d2n div4_clk vcc vdd 0 cml2cmos
xtspc div4_clk mod0 mod1 fb_clk vdd 0 tspc_div
xdiv4 fb_clk fb_div4 vdd 0 tspc_div4
cwd1p d1p 0 5f
cwd1n d1n 0 5f
cwd2p d2p 0 5f
cwd2n d2n 0 5f
cwdc div4_clk 0 5f
cwfb fb_clk 0 10f
cwf4 fb_div4 0 5f
{KICK}
{control(recorded(f"tran {step:.4g} {stop:.5e} 0 {step:.4g}", "divider.txt",
                   "v(o3p) v(o3n) v(d1p) v(d1n) v(d2p) v(d2n) v(div4_clk) v(fb_clk)"))}
"""
    simulate(env, "divider", body, "Divider chain delay from the ring tap")
    wave = measure.read_wrdata(env["folder"] / "divider.txt", ["o3p", "o3n", "d1p", "d1n", "d2p", "d2n", "c", "fb"])
    t, half = wave["t"], env["vdd"] / 2
    fb = measure.crossings(t, wave["fb"], half, "rise")
    fb = fb[fb > DIVIDER_START]
    if fb.size < 1:
        raise BenchError(f"divider: no fb_clk edge after {DIVIDER_START * 1e9:.1f} ns")

    # each stage's output edge against the latest input edge before it
    stages = [(wave["o3p"] - wave["o3n"], 0.0), (wave["d1p"] - wave["d1n"], 0.0),
              (wave["d2p"] - wave["d2n"], 0.0), (wave["c"], half), (wave["fb"], half)]
    total = 0.0
    edge = fb[0]
    for (before, level_in), (after, level_out) in reversed(list(zip(stages[:-1], stages[1:]))):
        out_edges = np.concatenate([measure.crossings(t, after, level_out, "rise"),
                                    measure.crossings(t, after, level_out, "fall")])
        edge = out_edges[np.argmin(np.abs(out_edges - edge))]
        in_edges = np.concatenate([measure.crossings(t, before, level_in, "rise"),
                                   measure.crossings(t, before, level_in, "fall")])
        earlier = in_edges[in_edges < edge]
        if earlier.size == 0:
            raise BenchError("divider: a stage output has no input edge before it")
        total += edge - earlier.max()
        edge = earlier.max()
    d2 = wave["d2p"] - wave["d2n"]
    slew = abs(receiver_slew(t[t > 1e-9], d2[t > 1e-9], 0.0))
    return float(total), slew


# ------------------------------------------------------------------------------
# V-to-I pole
# ------------------------------------------------------------------------------

def v2i_pole(env):
    """Pole with the phase lag from vctrl to the split of the ring tails at POLE_AT."""
    # The wide output diodes pass vctrl through the pair's gate-drain
    # capacitance, so the magnitude levels out near -2 dB and no -3 dB point
    # exists. The loop sees the pole only as its lag.
    body = f"""
{OSCILLATOR.replace("xrtun tune vctrl 0 rppd w=0.5u l=19u", "vtune vctrl 0 dc {vdd/2} ac 1")}
{TAP3}
{band_sources(8)}
{control("ac dec 20 1e6 1e9" + chr(10) + "let split = v(tail_s) - v(tail_l)" + chr(10) + "wrdata v2i.txt real(split) imag(split)")}
"""
    simulate(env, "v2i", body, "V-to-I transfer to the ring tails")
    wave = measure.read_wrdata(env["folder"] / "v2i.txt", ["re", "im"])
    return lag_pole(wave["t"], wave["re"] + 1j * wave["im"], POLE_AT)


# ------------------------------------------------------------------------------
# V-to-I start-up
# ------------------------------------------------------------------------------
# From the release of pd with the filter discharged, as the logic releases
# it: preset and hold high, pump code 0 and band 0 through the start-up wait.
# The ring's three stages load the tails, each with its inputs held at one
# point of the cycle, so the ring does not run.

STARTUP_RUN     = 20e-6            # offsets kept from the release of pd
STARTUP_RECORD  = 20.02e-6         # transient, past STARTUP_RUN after the release
STARTUP_STEP    = 10e-9            # largest time step
STARTUP_RELEASE = 1e-9             # pd's source starts to fall here
STARTUP_GRID    = 50e-9            # offset samples kept for the plant
STARTUP_LATER   = (3e-6, 5e-6, 7e-6)    # offsets printed after the search starts
BIAS_NODESET    = ROOT / "bench/bias_nodeset.sp"


def v2i_startup(env):
    """vref_f's shortfall against its operating point from the release of pd, and the bypass's opening."""
    vdd = env["vdd"]
    stages = "\n".join(f"xstage{index} hold_p hold_n out{index}_p out{index}_n tail_s tail_l 0 0 0 0 vcc 0 "
                       f"ring_stage" for index in range(3))
    body = f"""
vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
* low for the operating point, then a release by alter
vpdsrc pdsrc 0 pwl(0 0 1 0)
xpdbuf pd pdsrc vdd 0 sg13g2_buf_1
xbias pd ib_pump ib_v2i ib_ref ib_div1 ib_div2 ib_buf ib_tap vdd 0 bias
xndiv1 ib_div1 ib_div1 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xndiv2 ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xntap ib_tap ib_tap 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
{chr(10).join(f"vic{index} ic{index} 0 0" for index in range(4))}
vpre preset 0 {vdd}
xcp up upb dn dnb ic0 ic1 ic2 ic3 ib_pump preset vctrl vdd 0 pump
xlf vctrl 0 filter
xv2i vctrl ib_v2i ib_ref vdd tail_s tail_l vdd vcc 0 v2i
vinp hold_p 0 {{vcc-0.05}}
vinn hold_n 0 {{vcc-0.25}}
{stages}
cwv vctrl 0 5f
cwts tail_s 0 5f
cwtl tail_l 0 5f
.ic v(vctrl)=0 v(xlf.zr)=0
{control(chr(10).join([
        "save v(pd) v(xv2i.vref_f) v(xv2i.fast) v(vctrl)",
        "op",
        "print v(xv2i.vref_f) > startup_op.txt",
        f"alter @vpdsrc[pwl] = [ 0 {vdd} {STARTUP_RELEASE:.3e} {vdd} {STARTUP_RELEASE + 0.1e-9:.3e} 0 ]",
        f"tran 1n {STARTUP_RECORD:.4e} 0 {STARTUP_STEP:.0e}",
        "wrdata startup.txt v(pd) v(xv2i.vref_f) v(xv2i.fast) v(vctrl)"]))}
"""
    # The operating point of the running bias needs its nodeset, and the
    # held stages come from the schematic, as in the ring's noise runs.
    simulate(env, "startup", body, "V-to-I start-up from the release of pd",
             includes=[RING_SCHEMATIC, BIAS_NODESET])
    try:
        operating = measure.read_printed(env["folder"] / "startup_op.txt", "v(xv2i.vref_f)")["v(xv2i.vref_f)"]
        wave = measure.read_wrdata(env["folder"] / "startup.txt", ["pd", "vref_f", "fast", "vctrl"])
        grid = np.arange(0.0, STARTUP_RUN + STARTUP_GRID / 2, STARTUP_GRID)
        found = measure.startup_offsets(wave["t"], wave["pd"], wave["vref_f"], wave["fast"], vdd / 2, operating,
                                        grid)
    except measure.MeasureError as error:
        raise BenchError(f"startup: {error}") from None
    return {"vref_f_op_v": operating, "bypass_open_s": found["bypass_open_s"], "time_s": grid.tolist(),
            "vctrl_offset_v": found["offset_v"].tolist()}


# ------------------------------------------------------------------------------
# Ring impulse sensitivity
# ------------------------------------------------------------------------------

def isf(env, band, vctrl, frequency):
    """Timing shift per coulomb against the phase of a differential kick on stage 1."""
    period = 1 / frequency
    step = period / JITTER_STEPS
    first = ISF_START
    # Kick phases follow the golden ratio, so they still cover the period
    # when the ring runs a percent off the frequency its band curve gave.
    golden = (math.sqrt(5) - 1) / 2
    kicks = first + period * (ISF_SPACING * np.arange(ISF_KICKS) + (np.arange(ISF_KICKS) * golden) % 1.0)
    stop = kicks[-1] + ISF_SPACING * period
    width = ISF_WIDTH
    peak = ISF_CHARGE / width
    points = ["0 0"]
    for kick in kicks:
        points += [f"{kick - width:.6e} 0", f"{kick:.6e} {peak:.6e}", f"{kick + width:.6e} 0"]
    body = f"""
{OSCILLATOR}
{TAP3}
{band_sources(band)}
vtune tune 0 {vctrl:.5f}
* charge moved from o1n to o1p
ikick o1n o1p pwl({" ".join(points)})
{KICK}
.options reltol=1e-4
{control(recorded(f"tran {step:.4g} {stop:.5e} 0 {step:.4g}", "isf.txt", "v(o1p) v(o1n) v(o3p) v(o3n)"))}
"""
    simulate(env, "isf", body, "Ring impulse sensitivity, differential charge kicks on stage 1")
    wave = measure.read_wrdata(env["folder"] / "isf.txt", ["o1p", "o1n", "o3p", "o3n"])
    phases, shifts = isf_from_crossings(
        measure.crossings(wave["t"], wave["o1p"] - wave["o1n"], 0.0, "rise"), kicks, ISF_SETTLE, first - 3 * period)
    return {"phase": phases.tolist(), "shift_s_per_c": (shifts / ISF_CHARGE).tolist(),
            "band": band, "vctrl_v": vctrl, "frequency_hz": frequency}, wave


# ------------------------------------------------------------------------------
# Noise at the cycle's bias points
# ------------------------------------------------------------------------------

DISPLAY = re.compile(r"^\s{4}(\S.*?)\s*: \S", re.M)


def noise_table(env, name, names):
    """Every vector of a noise1 plot written with 'wrdata all', named from ngspice's display list."""
    path = env["folder"] / f"{name}.txt"
    if not path.is_file():
        raise BenchError(f"{path}: file not found")
    header = path.read_text().split("\n", 1)[0].split()
    if not names or " ".join(header[1:]) != "frequency " + " ".join(names):
        raise BenchError(f"{path}: header does not match the vectors that ngspice listed")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) + 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: {data.shape[1]} columns for {len(names)} vectors, or a value not finite")
    return data[:, 0], {vector: data[:, index + 2] for index, vector in enumerate(names)}


def device_totals(vectors):
    """Each device's own total: contributions whose name extends another name are left out."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if not any(name != other and (name.startswith(other + "_") or name.startswith(other + " ")) for other in names):
            totals[name] = vectors[name]
    return totals


def ring_noise(env, band, vctrl, wave, frequency, start):
    """Differential noise current of stage 1 with its nodes held at points of the cycle."""
    period = 1 / frequency
    rises = measure.crossings(wave["t"], wave["o1p"] - wave["o1n"], 0.0, "rise")
    rises = rises[(rises > start) & (rises < ISF_START - period)]
    if rises.size == 0:
        raise BenchError("ring noise: no settled period before the first kick")
    phases = (np.arange(NOISE_POINTS) + 0.5) / NOISE_POINTS
    moments = rises[0] + phases * period
    held = {node: np.interp(moments, wave["t"], wave[node]) for node in ("o1p", "o1n", "o3p", "o3n")}
    runs = []
    for index in range(NOISE_POINTS):
        runs.append("\n".join([
            f"alterparam vinp = {held['o3n'][index]:.6f}", f"alterparam vinn = {held['o3p'][index]:.6f}",
            f"alterparam voutp = {held['o1p'][index]:.6f}", f"alterparam voutn = {held['o1n'][index]:.6f}",
            "reset", f"noise v(out_p, out_n) vinp dec {NOISE_DECADE} {NOISE_BAND[0]:.3g} {NOISE_BAND[1]:.3g} 1",
            "setplot noise1", "display" if index == 0 else "", f"wrdata ring_noise_{index}.txt all", "destroy all"]))
    body = f"""
.param vinp = 1.4 vinn = 1.3 voutp = 1.3 voutn = 1.4
vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
vpd pd 0 0
xbias pd ib_pump ib_v2i ib_ref ib_div1 ib_div2 ib_buf ib_tap vdd 0 bias
xnpump ib_pump ib_pump 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
vtune vctrl 0 {vctrl:.5f}
xv2i vctrl ib_v2i ib_ref vdd tail_s tail_l vdd vcc 0 v2i
{band_sources(band)}
xstage in_p in_n out_p out_n tail_s tail_l b0 b1 b2 b3 vcc 0 ring_stage
vinp in_p 0 dc {{vinp}} ac 1
vinn in_n 0 dc {{vinn}}
voutp hold_p 0 dc {{voutp}}
voutn hold_n 0 dc {{voutn}}
rsp out_p hold_p {NOISE_SENSE_STAGE} noisy=0
rsn out_n hold_n {NOISE_SENSE_STAGE} noisy=0
{control(chr(10).join(runs))}
"""
    # An extracted ring is flat, so the held stage comes from the schematic,
    # after the netlist, where ngspice keeps the extracted ring. C-only wiring
    # adds no noise source, and the stage's nodes are held or sensed at 1 ohm.
    simulate(env, "ring_noise", body, "Ring stage noise current at points of the cycle", includes=[RING_SCHEMATIC])
    names = [found for found in DISPLAY.findall((env["folder"] / "ring_noise.log").read_text())
             if found != "frequency"]
    spectra = []
    for index in range(NOISE_POINTS):
        frequency_axis, vectors = noise_table(env, f"ring_noise_{index}", names)
        stage = [values for name, values in device_totals(vectors).items() if ".xstage." in name]
        if not stage:
            raise BenchError("ring noise: no device of the stage in the noise table")
        # i_p - i_n across the two sense resistors, of which the differential part is half
        spectra.append((np.sum(np.array(stage) ** 2, axis=0) / NOISE_SENSE_STAGE ** 2 / 4).tolist())
    return {"phase": phases.tolist(), "frequency_hz": frequency_axis.tolist(), "current_a2_per_hz": spectra}


def noise_sets(env, name, names):
    """Noise power of one run summed over the V-to-I's devices and over the rest (the bias and its loads)."""
    frequency, vectors = noise_table(env, name, names)
    totals = device_totals(vectors)
    if not any(".xv2i." in device for device in totals) or not any(".xbias." in device for device in totals):
        raise BenchError(f"{name}: the noise table lacks the V-to-I's or the bias's devices")
    sets = {"v2i": np.zeros(frequency.size), "bias": np.zeros(frequency.size)}
    for device, values in totals.items():
        sets["v2i" if ".xv2i." in device else "bias"] += values ** 2
    return frequency, sets


def v2i_noise(env, vctrl):
    """Noise of the V-to-I and bias on each tail and on their difference, and the split's referral to vctrl."""
    outputs = {"tail_s": "v(tail_s)", "tail_l": "v(tail_l)", "split": "v(tail_s, tail_l)"}
    lines = []
    for index, (node, output) in enumerate(outputs.items()):
        lines += [f"noise {output} vtune dec {NOISE_DECADE} {NOISE_BAND[0]:.3g} {NOISE_BAND[1]:.3g} 1",
                  "setplot noise1", "display" if index == 0 else "", f"wrdata v2i_noise_{node}.txt all"]
        if node == "split":
            lines.append("wrdata v2i_noise.txt inoise_spectrum")
        lines.append("destroy all")
    body = f"""
vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
vpd pd 0 0
xbias pd ib_pump ib_v2i ib_ref ib_div1 ib_div2 ib_buf ib_tap vdd 0 bias
xnpump ib_pump ib_pump 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
vtune vctrl 0 dc {vctrl:.5f} ac 1
xv2i vctrl ib_v2i ib_ref vdd tail_s tail_l vdd vcc 0 v2i
{control(chr(10).join(lines))}
"""
    simulate(env, "v2i_noise", body, "V-to-I and bias noise on the ring tails")
    names = [found for found in DISPLAY.findall((env["folder"] / "v2i_noise.log").read_text())
             if found != "frequency"]
    sets = {"v2i": {}, "bias": {}}
    for node in outputs:
        frequency, powers = noise_sets(env, f"v2i_noise_{node}", names)
        for group, values in powers.items():
            sets[group][node] = values.tolist()
    wave = measure.read_wrdata(env["folder"] / "v2i_noise.txt", ["v"])
    if not np.allclose(wave["t"], frequency, rtol=1e-9):
        raise BenchError("v2i_noise: the split's input noise is on another frequency axis")
    return {"frequency_hz": frequency.tolist(), "vctrl_v2_per_hz": (wave["v"] ** 2).tolist(), "sets": sets}


# ------------------------------------------------------------------------------
# Ring frequency against the tail and bias currents
# ------------------------------------------------------------------------------
# Each probe is a current source into its node, stepped either way from zero.
# The slopes moved by under 0.5% with the steps halved or doubled.

PROBE_STEPS   = {"tail_s": 4e-6, "tail_l": 4e-6, "ib_v2i": 0.25e-6}     # A
PROBE_PERIODS = 6


def ring_gains(env, band, vctrl, frequency):
    """Ring frequency and mean tail voltages with each probe current stepped up and down, one deck."""
    step = 1 / (STEPS_CYCLE * frequency)
    stop = BAND_START + (PROBE_PERIODS + 1) / (BAND_MARGIN * frequency)
    runs, lines = [], []
    for node, size in PROBE_STEPS.items():
        for sign, label in ((1, "up"), (-1, "down")):
            tag = f"ring_gain_{node}_{label}"
            runs.append((node, tag))
            lines += [f"alter iprobe_{node} dc = {sign * size:.6e}",
                      recorded(f"tran {step:.4g} {stop:.5e} 0 {step:.4g}", f"{tag}.txt",
                               "v(o3p) v(o3n) v(tail_s) v(tail_l)"),
                      "destroy all"]
        lines.append(f"alter iprobe_{node} dc = 0")
    probes = "\n".join(f"iprobe_{node} 0 {node} dc 0" for node in PROBE_STEPS)
    body = f"""
{OSCILLATOR}
{TAP3}
{band_sources(band)}
vtune tune 0 {vctrl:.5f}
{probes}
{KICK}
{control(chr(10).join(lines))}
"""
    simulate(env, "ring_gain", body, "Ring frequency against the tail and bias currents")
    probes = {node: {"step_a": size, "frequency_hz": [], "tail_s_v": [], "tail_l_v": []}
              for node, size in PROBE_STEPS.items()}
    for node, tag in runs:
        wave = measure.read_wrdata(env["folder"] / f"{tag}.txt", ["o3p", "o3n", "tail_s", "tail_l"])
        reading = probe_reading(wave["t"], wave["o3p"] - wave["o3n"], wave["tail_s"], wave["tail_l"])
        for key, value in reading.items():
            probes[node][key].append(value)
    return {"band": band, "vctrl_v": vctrl, "probes": probes}


def probe_reading(t, diff, tail_s, tail_l):
    """Frequency over PROBE_PERIODS periods after BAND_START, and each tail's mean over the same periods."""
    if np.ptp(diff[t >= BAND_START]) < 0.1:
        raise BenchError(f"ring gain: differential swing {np.ptp(diff[t >= BAND_START]) * 1e3:.0f} mV")
    rises = measure.crossings(t, diff, 0.0, "rise")
    rises = rises[rises >= BAND_START]
    if rises.size < PROBE_PERIODS + 1:
        raise BenchError(f"ring gain: {rises.size - 1} ring periods, expected {PROBE_PERIODS}")
    first, last = rises[0], rises[PROBE_PERIODS]
    inside = (t > first) & (t < last)
    times = np.concatenate([[first], t[inside], [last]])
    means = {}
    for name, values in (("tail_s_v", tail_s), ("tail_l_v", tail_l)):
        samples = np.interp(times, t, values)
        means[name] = float(np.trapezoid(samples, times) / (last - first))
    return {"frequency_hz": float(PROBE_PERIODS / (last - first)), **means}


def filter_noise(env):
    """Noise voltage on vctrl from the filter's own resistor, thermal and flicker."""
    body = f"""
iin 0 out dc 0 ac 1
xlf out 0 filter
{control(f"noise v(out) iin dec {NOISE_DECADE} {NOISE_BAND[0]:.3g} {NOISE_BAND[1]:.3g}" + chr(10) + "setplot noise1" + chr(10) + "wrdata filter_noise.txt onoise_spectrum")}
"""
    simulate(env, "filter_noise", body, "Loop filter noise on vctrl")
    wave = measure.read_wrdata(env["folder"] / "filter_noise.txt", ["v"])
    return {"frequency_hz": wave["t"].tolist(), "vctrl_v2_per_hz": (wave["v"] ** 2).tolist()}


def first_stage_jitter(env, name, title, circuit, output, source, slew):
    """Edge jitter of a switching input stage: its input-referred noise over the input slew."""
    body = f"""
{circuit}
{control(f"noise v({output}) {source} dec {NOISE_DECADE} {NOISE_BAND[0]:.3g} {EDGE_NOISE_TOP:.3g}" + chr(10) + "setplot noise1" + chr(10) + f"wrdata {name}.txt onoise_spectrum inoise_spectrum")}
"""
    simulate(env, name, body, title)
    wave = measure.read_wrdata(env["folder"] / f"{name}.txt", ["out", "input"])
    # mid-band gain, because the converter's inputs are AC coupled
    gain = float(np.max(wave["out"] / wave["input"]))
    variance = np.trapezoid(wave["out"] ** 2, wave["t"]) / gain ** 2
    return float(math.sqrt(variance) / slew)


def receiver_jitter(env):
    vdd = env["vdd"]
    # trip point of the input inverter
    body = f"""
vvdd vdd 0 {{vdd}}
vin ref_in 0 0
xrx ref_in vdd ref_clk vdd 0 receiver
cw ref_clk 0 10f
{control(f"dc vin 0 {vdd:.4f} 0.001" + chr(10) + "wrdata receiver_dc.txt v(xrx.s)")}
"""
    simulate(env, "receiver_dc", body, "Receiver input trip point")
    wave = measure.read_wrdata(env["folder"] / "receiver_dc.txt", ["s"])
    trip = float(measure.crossings(wave["t"], wave["s"], vdd / 2, "fall")[0])
    circuit = f"""
vvdd vdd 0 {{vdd}}
vin ref_in 0 dc {trip:.5f} ac 1
xrx ref_in vdd ref_clk vdd 0 receiver
cw ref_clk 0 10f
"""
    return first_stage_jitter(env, "receiver_noise", "Receiver noise at its trip point", circuit,
                              "xrx.s", "vin", vdd / REF_EDGE)


def converter_jitter(env, slew):
    circuit = f"""
vvdd vdd 0 {{vdd}}
vvcc vcc 0 {{vcc}}
vdm dm 0 dc 0 ac 1
bp d2p 0 v = {{vcc}} - 0.1 + v(dm) / 2
bn d2n 0 v = {{vcc}} - 0.1 - v(dm) / 2
xc2c d2p d2n div4_clk vcc vdd 0 cml2cmos
xtspc div4_clk 0 0 fb_clk vdd 0 tspc_div
"""
    return first_stage_jitter(env, "converter_noise", "CML-to-CMOS converter noise at its bias point", circuit,
                              "xc2c.yp, xc2c.yn", "vdm", slew)


# ------------------------------------------------------------------------------
# Pump at rest on the filter, and its slow trim path
# ------------------------------------------------------------------------------

FILTER_SWEEP = "ac dec 10 1e3 20e6"       # the loop gain is near -25 dB at the top
TRIM_OFFSET  = -200e-12      # fb leading, as at the loop's step
TRIM_REST    = 8             # balanced cycles before the one-sided ones
TRIM_PUSH    = 10            # one-sided cycles
TRIM_AFTER   = 64            # balanced cycles after the one-sided ones
# The trim run's time step is held to 50 ps. With 200 ps the charge of a
# balanced cycle jumped between two values about 0.07 fC apart, more than
# the trim path moves it.
TRIM_STEP    = 50e-12


def pump_block(vdd, code):
    """Pump and bias at a code, preset off."""
    levels = "\n".join(f"vic{index} ic{index} 0 {level * vdd}" for index, level in enumerate(bits(code)))
    return f"""
vvdd vdd 0 {vdd}
{PUMP_BIAS}
{levels}
vpre preset 0 0
xpump up upb dn dnb ic0 ic1 ic2 ic3 ib_pump preset out vdd 0 pump
"""


def loaded_filter(env, vout, code):
    """Filter fitted from the admittance at out with the pump attached and at rest, beside the filter alone."""
    vdd = env["vdd"]
    body = f"""
{pump_block(vdd, code)}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xlf out 0 filter
vac out 0 dc {vout:.4f} ac 1
xalone alone 0 filter
valone alone 0 dc {vout:.4f} ac 1
{control(FILTER_SWEEP + chr(10) + "wrdata filter.txt real(i(vac)) imag(i(vac)) real(i(valone)) imag(i(valone))")}
"""
    simulate(env, "filter", body, "Filter admittance with the pump at rest")
    wave = measure.read_wrdata(env["folder"] / "filter.txt", ["re", "im", "re_alone", "im_alone"])
    fit = fit_loaded_filter(wave["t"], -(wave["re"] + 1j * wave["im"]),
                                  -(wave["re_alone"] + 1j * wave["im_alone"]))
    return {**fit, "vout_v": vout}


def trim_edges():
    """Reference edges and fb offsets of the trim run, one edge every period."""
    edges = DETECTOR_FIRST + constants.T_REF * np.arange(TRIM_REST + TRIM_PUSH + TRIM_AFTER, dtype=float)
    offsets = np.zeros(edges.size)
    offsets[TRIM_REST:TRIM_REST + TRIM_PUSH] = TRIM_OFFSET
    return edges, offsets


def trim_charges(env, vout, code, offsets, tag, title):
    """Pump charge of each cycle of one trim deck, its edges and offsets, and the deck's rep wave."""
    vdd, half = env["vdd"], env["vdd"] / 2
    period = constants.T_REF
    edges = trim_edges()[0]
    stop = edges[-1] + period
    body = f"""
{pump_block(vdd, code)}
{detector_front(edges, edges + offsets, period, vdd)}
vout out 0 {vout:.4f}
.options trtol=1
{control(recorded(f"tran 10p {stop:.5e} 0 {TRIM_STEP:.0e}", f"{tag}.txt", "v(ref_clk) v(fb_clk) i(vout) v(xpump.rep)"))}
"""
    simulate(env, tag, body, title)
    wave = measure.read_wrdata(env["folder"] / f"{tag}.txt", ["ref", "fb", "i", "rep"])
    t = wave["t"]
    ref_clk = measure.crossings(t, wave["ref"], half, "rise")
    fb_clk = measure.crossings(t, wave["fb"], half, "rise")
    if ref_clk.size != edges.size or fb_clk.size != edges.size:
        raise BenchError(f"{tag}: {ref_clk.size} ref_clk and {fb_clk.size} fb_clk edges, expected {edges.size}")
    charges = []
    for edge in ref_clk:
        inside = (t >= edge - period / 2) & (t <= edge + period / 2)
        charges.append(float(np.trapezoid(wave["i"][inside], t[inside])))
    return ref_clk, fb_clk, np.array(charges), wave


def trim_response(env, vout, code):
    """Pump charge of each cycle and rep against out through one-sided cycles and the balanced ones after them.

    Where the rest charge is too large against the one-sided charge for the
    fit to tell the trim path's step at the clocks' start from its response,
    the same deck is run again without the one-sided cycles.
    """
    period = constants.T_REF
    _, offsets = trim_edges()
    ref_clk, fb_clk, charges, wave = trim_charges(env, vout, code, offsets, "trim",
                                                  "Pump charge through one-sided and balanced cycles")

    # rep a nanosecond before every period
    slots = ref_clk[0] + period * np.arange(round((ref_clk[-1] - ref_clk[0]) / period) + 2) - 1e-9
    result = {"edge_s": ref_clk.tolist(), "offset_s": (fb_clk - ref_clk).tolist(), "charge_c": charges.tolist(),
              "sample_s": slots.tolist(), "rep_offset_v": (np.interp(slots, wave["t"], wave["rep"]) - vout).tolist(),
              "period_s": period, "vout_v": vout}
    if trim_needs_undriven(result):
        undriven = trim_charges(env, vout, code, np.zeros(offsets.size), "trim_undriven",
                                "Pump charge through balanced cycles alone")[2]
        result["undriven_charge_c"] = undriven.tolist()
    return result


# ------------------------------------------------------------------------------
# Parameters of the corner
# ------------------------------------------------------------------------------

def curve_of(curve):
    table = (curve["tuning_vctrl_v"], curve["tuning_split_v"]) if "tuning_split_v" in curve else None
    return BandCurve(curve["vctrl_v"], curve["frequency_hz"], table)


def band_for(curves, frequency, vdd):
    """Band whose vctrl for frequency is nearest vdd/2, and that vctrl."""
    choices = []
    for band, curve in enumerate(curves):
        vctrl = curve_of(curve).vctrl_for(frequency)
        if vctrl is not None:
            choices.append((abs(vctrl - vdd / 2), band, vctrl))
    if not choices:
        raise BenchError(f"no band reaches {frequency / 1e9:.2f} GHz")
    _, band, vctrl = min(choices)
    return band, vctrl


def search_pair(curves, frequency, vdd):
    """The bands either side of frequency at vctrl = vdd/2, as the search's last pair."""
    at_middle = [curve_of(curve).frequency(vdd / 2) for curve in curves]
    faster = [band for band, value in enumerate(at_middle) if value >= frequency]
    slower = [band for band, value in enumerate(at_middle) if value < frequency]
    return ([max(faster)] if faster else []) + ([min(slower)] if slower else [])


def searched_band(curves, frequency, vdd):
    """Band nearest frequency at vctrl = vdd/2, of the pair either side as the search keeps it, and its lock vctrl."""
    at_middle = [curve_of(curve).frequency(vdd / 2) for curve in curves]
    pair = search_pair(curves, frequency, vdd)
    band = min(pair, key=lambda code: abs(at_middle[code] / frequency - 1))
    vctrl = curve_of(curves[band]).vctrl_for(frequency)
    if vctrl is None:
        raise BenchError(f"band {band} does not reach {frequency / 1e9:.2f} GHz on its curve")
    return band, vctrl


def kvco_figures(params, check):
    """The model's K_VCO at a lock point beside the two-point slope of the ring runs there."""
    if not isinstance(check, dict):
        raise BenchError("no K_VCO check in the parameters")
    for key in ("band", "vctrl_v", "levels_v", "frequency_hz"):
        if key not in check:
            raise BenchError(f"K_VCO check: no {key}")
    levels, frequencies = np.asarray(check["levels_v"], float), np.asarray(check["frequency_hz"], float)
    if levels.shape != (2,) or frequencies.shape != (2,) or not levels[1] > levels[0]:
        raise BenchError("K_VCO check: needs two rising vctrl levels and their frequencies")
    local = (frequencies[1] - frequencies[0]) / (levels[1] - levels[0])
    if not local > 0:
        raise BenchError(f"K_VCO check: the ring slows as vctrl rises ({local:.3g} Hz/V)")
    band, vctrl = int(check["band"]), float(check["vctrl_v"])
    curve = params.kvco(band, vctrl)
    return {"kvco_3g5_band": band, "kvco_3g5_vctrl_v": vctrl, "kvco_3g5_model_ghz_per_v": curve / 1e9,
            "kvco_3g5_local_ghz_per_v": local / 1e9, "kvco_3g5_difference_pct": (curve / local - 1) * 100}


def ring_sensitivity(env, band, vctrl, frequency):
    """ISF of the ring, then its stage noise at the bias points of the same run."""
    sensitivity, wave = isf(env, band, vctrl, frequency)
    return sensitivity, ring_noise(env, band, vctrl, wave, frequency, ISF_START - 4 / frequency)


def measure_blocks(env):
    data = {
        "generated_by": "python3 bench/model.py (bench model, signoff sim signoff/rotor.toml model)",
        "corner": env["corner"],
        "vdd": env["vdd"],
        "vcc": env["vcc"],
        "temp_c": env["temp"],
    }
    follow = {}

    def after_bands(curves):
        # noise at the top rate, divider at the loop's rate
        top = max(constants.MODULUS.values()) * constants.F_REF
        band, vctrl = band_for(curves, top, env["vdd"])
        follow["ring"] = pool.submit(ring_sensitivity, env, band, vctrl, top, priority=0)
        follow["v2i"] = pool.submit(v2i_noise, env, vctrl)
        follow["gains"] = pool.submit(ring_gains, env, band, vctrl, top, priority=0)

        # pushing in both bands of the search's last pair at 4.0 GHz, since
        # the one it keeps is known only from the model
        follow["supply"] = []
        for pair_band in search_pair(curves, top, env["vdd"]):
            level = curve_of(curves[pair_band]).vctrl_for(top)
            if level is not None:
                follow["supply"].append(pool.submit(supply_pushing, env, pair_band, level, top))

        band, vctrl = band_for(curves, 28 * constants.F_REF, env["vdd"])
        follow["divider"] = pool.submit(divider_delay, env, band, vctrl, priority=0)

        # the model's K_VCO against the ring's own where the loop locks at 3.5 GHz
        band, vctrl = searched_band(curves, 28 * constants.F_REF, env["vdd"])
        follow["kvco"] = pool.submit(local_kvco, env, band, vctrl, 28 * constants.F_REF, priority=0)

    with ngspice.Pool() as pool:
        # The band chains go first, and the ISF after them, which sets the
        # bench's wall time. The other blocks fill the free workers.
        bands = band_curves(env, pool, after_bands)
        detector_runs = detector(env, pool)
        pump = pump_table(env, pool)
        # Code 8 is the pump's middle setting. The branch on out and the
        # trim gain, a share of the pulse current, are taken as the same at
        # every code.
        filter_fit = pool.submit(loaded_filter, env, env["vdd"] / 2, 8)
        trim = pool.submit(trim_response, env, env["vdd"] / 2, 8)
        pole = pool.submit(v2i_pole, env)
        startup = pool.submit(v2i_startup, env, priority=2)
        filter_spectrum = pool.submit(filter_noise, env, priority=2)
        receiver = pool.submit(receiver_jitter, env, priority=2)

        data["bands"] = bands()
        divider, ring, v2i_spectrum = follow["divider"], follow["ring"], follow["v2i"]
        data["pump"] = pump()
        data["detector"] = detector_runs()
        data["filter"] = filter_fit.result()
        data["pump_trim"] = trim.result()
        data["v2i_pole_hz"] = pole.result()
        data["startup"] = startup.result()
        data["divider_delay_s"], slew = divider.result()
        data["kvco_check"] = follow["kvco"].result()
        data["supply"] = [run.result() for run in follow["supply"]]
        converter = pool.submit(converter_jitter, env, slew, priority=0)
        sensitivity, ring_spectrum = ring.result()
        data["noise"] = {
            "isf": sensitivity,
            "ring": ring_spectrum,
            "v2i": {**v2i_spectrum.result(), "gains": follow["gains"].result()},
            "filter": filter_spectrum.result(),
            "receiver_jitter_s": receiver.result(),
            "divider_jitter_s": converter.result(),
        }
    return data


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def block_figures(params):
    if params.branch_r is None:
        raise BenchError(f"{params.path}: the filter was fitted without the pump")
    up, down = params.pump_current(8, params.vdd / 2)
    return {
        "pump_code8_up_ua": up * 1e6,
        "pump_code8_down_ua": down * 1e6,
        "pump_pulse_to_dc": params.pump_scale,
        "pump_gain_ua": params.pump_gain * 1e6,
        "static_phase_error_ps": params.static_error * 1e12,
        "reset_pulse_ps": params.reset_pulse * 1e12,
        "dead_zone_ps": params.dead_zone * 1e12,
        "window_lag_ps": params.window_lag * 1e12,
        "window_lead_ps": params.window_lead * 1e12,
        "divider_delay_ps": params.divider_delay * 1e12,
        "filter_r_kohm": params.r / 1e3,
        "filter_c1_pf": params.c1 * 1e12,
        "filter_c2_pf": params.c2 * 1e12,
        "filter_branch_kohm": params.branch_r / 1e3,
        "filter_branch_pf": params.branch_c * 1e12,
        "filter_misfit_pct": float(params.data["filter"].get("misfit", math.nan)) * 100,
        "v2i_pole_mhz": params.v2i_pole / 1e6,
        "preset_v": params.preset_v,
        "preset_kohm": params.preset_ohm / 1e3,
        "band0_fmax_ghz": params.frequency(0, params.vdd) / 1e9,
        "band15_fmin_ghz": params.frequency(constants.BANDS - 1, 0.0) / 1e9,
    }


def referral_figures(params, band):
    """The ring's measured gains and the V-to-I's noise on vctrl, both ways, at a few offsets."""
    section = params.noise["v2i"]
    frequency, density, shares, gains = v2i_frequency_noise(section, params.path)
    vctrl = params.vctrl_for(band, max(constants.MODULUS.values()) * constants.F_REF)
    kvco = params.kvco(band, vctrl)
    figures = {f"v2i_gain_{name}_mhz_per_ua": value / 1e12 for name, value in gains["hz_per_a"].items()}
    figures.update({f"v2i_gain_{name}_mhz_per_mv": value / 1e9 for name, value in gains["tail_hz_per_v"].items()})
    figures["v2i_bias_gain_through_tails_mhz_per_ua"] = gains["bias_through_tails_hz_per_a"] / 1e12
    figures["v2i_bias_gain_ratio"] = gains["bias_ratio"]
    split = np.asarray(section["vctrl_v2_per_hz"], dtype=float)
    for offset in REFERRAL_OFFSETS:
        label = f"{offset / 1e6:g}mhz"
        figures[f"v2i_vctrl_split_{label}_nv"] = math.sqrt(np.interp(offset, frequency, split)) * 1e9
        figures[f"v2i_vctrl_measured_{label}_nv"] = math.sqrt(np.interp(offset, frequency, density)) / kvco * 1e9
        figures[f"v2i_vctrl_bias_{label}_nv"] = math.sqrt(np.interp(offset, frequency, shares["bias"])) / kvco * 1e9
    return figures


def model_figures(params):
    figures = block_figures(params)
    figures.update(trim_figures(params))
    figures.update(corner_figures(params, constants.PUMP_TABLE))
    band = params.noise["isf"]["band"]
    sources = jitter(params, constants.PUMP_TABLE[band], band=band)
    figures["jitter_rms_ps"] = sources.pop("total") * 1e12
    figures["jitter_band"] = band
    for name, value in sources.items():
        figures[f"jitter_{name}_ps"] = value * 1e12
    split = jitter(params, constants.PUMP_TABLE[band], band=band, referral="split")
    figures["jitter_v2i_split_ps"] = split["v2i"] * 1e12
    figures["jitter_rms_split_ps"] = split["total"] * 1e12
    figures.update(referral_figures(params, band))
    figures.update(kvco_figures(params, params.data.get("kvco_check")))
    figures.update(supply_figures(params, figures["kept_band_4g0"]))
    figures.update(startup_figures(params))
    return figures


def startup_figures(params):
    """The bypass's opening and vctrl's start-up offset at the band search's start, as a magnitude, and later."""
    if params.startup is None:
        raise BenchError(f"{params.path}: no startup section")
    search = constants.STARTUP_CYCLES * constants.T_REF
    figures = {"startup_bypass_open_us": params.startup["bypass_open_s"] * 1e6,
               "startup_offset_search_mv": abs(params.startup_offset(search)) * 1e3}
    for moment in STARTUP_LATER:
        figures[f"startup_offset_{moment * 1e6:g}us_mv"] = params.startup_offset(moment) * 1e3
    return figures


def supply_figures(params, band):
    """Pushing, and the jitter and sideband it gives in the loop at 4.0 GHz, in the band the search keeps."""
    if params.supply is None:
        raise BenchError(f"{params.path}: no supply section")
    if band not in params.supply:
        raise BenchError(f"pushing was measured in bands {sorted(params.supply)}, not in band {band} "
                         f"that the search keeps at 4.0 GHz")
    code = constants.PUMP_TABLE[band]
    modulus = constants.MODULUS[3]
    figures = {"supply_band": band, "supply_vctrl_v": params.supply[band]["vctrl_v"]}
    for rail in measure.SUPPLY_RAILS:
        figures[f"push_{rail}_mhz_per_mv"] = params.pushing(rail, band=band) / 1e9
    for rail in measure.SUPPLY_RAILS:
        figures[f"jitter_supply_{rail}_ps"] = supply_jitter(params, rail, SUPPLY_NOISE, code, modulus, band) * 1e12
    figures["sideband_vdd_10mhz_dbc"] = supply_sideband_dbc(params, "vdd", SUPPLY_TONE_V, SUPPLY_TONE, code,
                                                                  modulus, band)
    return figures


# ------------------------------------------------------------------------------
# Model against the transistor loop
# ------------------------------------------------------------------------------

def loop_comparison(env):
    """Settling run of the loop bench against the model's step from the same start."""
    spec = importlib.util.spec_from_file_location("loop", ROOT / "bench" / "loop.py")
    loop = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop)
    data = {"generated_by": "python3 bench/model.py --loop", "corner": env["corner"], "vdd": env["vdd"],
            "vcc": env["vcc"], "temp_c": env["temp"]}
    with ngspice.Pool() as pool:
        # search first, and the blocks that need neither band nor vctrl beside it
        searching = pool.submit(loop.search_figures, env, priority=0)
        pump = pump_table(env, pool, priority=2)
        pole = pool.submit(v2i_pole, env, priority=2)
        searched, kvco = searching.result()
        runs = loop.start_runs(env, pool, searched, kvco)

        # blocks the step needs at this corner, beside the two loop runs
        band, vctrl = int(searched["band"]), float(searched["vctrl_lock_v"])
        code = loop.pump_code(band)
        filter_fit = pool.submit(loaded_filter, env, vctrl, code)
        trim = pool.submit(trim_response, env, vctrl, code)
        curve = band_curve(env, pool, band)
        # pump charge read at the loop's own vctrl, where its static error is set
        detector_runs = detector(env, pool, vctrl)
        divider = pool.submit(divider_delay, env, band, vctrl)

        run = loop.finish_runs(searched, *runs)
        data["bands"] = [None] * constants.BANDS
        volts, frequencies = curve()
        data["bands"][band] = {"vctrl_v": volts, "frequency_hz": frequencies}
        data["pump"] = pump()
        data["detector"] = detector_runs()
        data["filter"] = filter_fit.result()
        data["pump_trim"] = trim.result()
        data["v2i_pole_hz"] = pole.result()
        data["divider_delay_s"], _ = divider.result()

    for key in ("locked", "power_mw", "band", "vctrl_lock_v", "settling_run_fb_edges_s", "settling_run_errors_s"):
        if key not in run:
            raise BenchError(f"the loop runs gave no {key}")
    run_times = np.asarray(run.pop("settling_run_fb_edges_s"), dtype=float)
    run_errors = np.asarray(run.pop("settling_run_errors_s"), dtype=float)
    path = env["folder"] / "parameters.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    params = Parameters.load(path)

    # The model starts locked on its own band curve, so a percent between the
    # two curves at the loop's vctrl does not turn the step into a ramp.
    vctrl = params.vctrl_for(band, loop.N_DIV * constants.F_REF)
    if vctrl is None:
        raise BenchError(f"band {band} does not reach {loop.N_DIV * constants.F_REF / 1e9:.2f} GHz on its own curve")
    # The settling run's ring has the search's local gain, so the model's
    # ring takes the same slope, not the band curve's spline.
    step = step_response(params, band, vctrl, code, loop.N_DIV, loop.STEP_ERROR, loop.SETTLING_TIME,
                               kvco=kvco)
    figures = compare_step(step[0], step[1], run_times, run_errors)
    for name, trim in (("", True), ("_no_trim", False)):
        gain = open_loop(params, band, vctrl, code, loop.N_DIV, trim=trim, kvco=kvco)
        figures[f"model_phase_margin{name}_deg"] = loop_figures(gain)["phase_margin_deg"]
    figures.update(trim_figures(params))
    return {**run, "locked": int(run["locked"]), "power_mw": float(run["power_mw"]), **figures}


def main(arguments):
    env = environment()
    if arguments == ["--loop"]:
        figures = loop_comparison(env)
    elif os.environ.get("ROTOR_MODEL_BANDS") == "1":
        # band curves alone, for the temperature hold outside CI
        with ngspice.Pool() as pool:
            curves = band_curves(env, pool)()
        (env["folder"] / "bands.json").write_text(json.dumps({"temp_c": env["temp"], "bands": curves}, indent=1) + "\n")
        figures = {"band_f_low_ghz": min(c["frequency_hz"][0] for c in curves) / 1e9,
                   "band_f_high_ghz": max(c["frequency_hz"][-1] for c in curves) / 1e9}
    elif not arguments:
        data = measure_blocks(env)
        path = env["folder"] / "parameters.json"
        path.write_text(json.dumps(data, indent=1) + "\n")
        figures = model_figures(Parameters.load(path))
    else:
        raise BenchError(f"usage: model.py [--loop], not {' '.join(arguments)}")
    report(figures)
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    report({"cpu_minutes": used / 60})


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
