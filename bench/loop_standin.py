"""Fitted ring and divider stand-ins for the settling run"""

import math
import re

import numpy as np


class StandinError(Exception):
    pass


# Instances of the top that the stand-in replaces, and nets that then go away
REPLACED = ("xvco", "xdiv2", "xdivn", "xbuf")
DROPPED_NETS = ("ck", "ck2")
LAG_OHM = 1e3


def ring_table(voltages, frequencies, vdd):
    """Control voltages and frequencies for d_osc, with the end segments carried to 0 V and vdd."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(voltages) < 2 or len(voltages) != len(frequencies):
        raise StandinError("the ring fit needs at least two voltages, each with a frequency")
    if np.any(np.diff(voltages) <= 0):
        raise StandinError("the ring fit's voltages must rise")
    if np.any(np.diff(frequencies) <= 0):
        raise StandinError("the ring's frequency must rise with vctrl")
    if not (0 < voltages[0] and voltages[-1] < vdd):
        raise StandinError("the ring fit's voltages must lie inside the supply")
    low = frequencies[0] - voltages[0] * (frequencies[1] - frequencies[0]) / (voltages[1] - voltages[0])
    high = frequencies[-1] + (vdd - voltages[-1]) * (frequencies[-1] - frequencies[-2]) / (voltages[-1] - voltages[-2])
    if low <= 0:
        raise StandinError(f"the ring fit reaches {low / 1e9:.3f} GHz at 0 V")
    return np.concatenate(([0.0], voltages, [vdd])), np.concatenate(([low], frequencies, [high]))


def lock_voltage(voltages, frequencies, target):
    """Control voltage at which the fitted ring runs at target."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if not frequencies[0] <= target <= frequencies[-1]:
        raise StandinError(f"{target / 1e9:.4f} GHz lies outside the fitted "
                           f"{frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz")
    return float(np.interp(target, frequencies, voltages))


def ring_divider(voltages, frequencies, vdd, ratio, delay, lag=0.0):
    """Subcircuit loop_ring: ring and both dividers from vctrl to fb, with fb's early and late strobes.

    The ring and the counter stay digital, so no analog edge samples the ring
    and no bridge adds a time step of jitter to it. Only fb is analog. A lag in
    seconds puts a first-order RC behind a unity buffer between vctrl and the
    ring's control input.
    """
    if ratio < 2 or ratio % 2:
        raise StandinError(f"ratio {ratio} is not an even count")
    rise = 40e-12
    if delay < rise / 2:
        raise StandinError(f"divider delay {delay * 1e12:.1f} ps is shorter than half the fb edge")
    if not (math.isfinite(lag) and lag >= 0):
        raise StandinError(f"the ring's lag of {lag} s is not zero or more")
    control, frequency = ring_table(voltages, frequencies, vdd)
    lagged = []
    if lag > 0:
        lagged = ["* ring lag behind vctrl, buffered so that nothing loads vctrl",
                  "elag lag_in vss vctrl vss 1",
                  f"rlag lag_in ring_ctrl {LAG_OHM:g}",
                  f"clag ring_ctrl vss {lag / LAG_OHM:.6g}"]
    return "\n".join([
        "* Fitted ring and dividers",
        ".subckt loop_ring vctrl ifloor fb early late vdd vss",
        "* floor input as the ring loads it, a diode-connected nfet",
        "xmfd ifloor ifloor vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        *lagged,
        f"aring {'ring_ctrl' if lag > 0 else 'vctrl'} ring loop_ring_osc",
        "acount ring count loop_ring_count",
        "aout [count] [fb] loop_ring_dac",
        "rearly fb early 1k",
        "rlate fb late 1k",
        ".model loop_ring_osc d_osc(cntl_array=[" + " ".join(f"{v:.6g}" for v in control) + "]",
        "+ freq_array=[" + " ".join(f"{f:.9g}" for f in frequency) + "]",
        "+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
        f".model loop_ring_count d_fdiv(div_factor={ratio} high_cycles={ratio // 2} i_count=0",
        f"+ rise_delay={delay - rise / 2:.6g} fall_delay={delay - rise / 2:.6g})",
        f".model loop_ring_dac dac_bridge(out_low=0 out_high={vdd} t_rise={rise:g} t_fall={rise:g})",
        ".ends loop_ring",
        ""])


def settling_top(text):
    """txpll rewritten as txpll_settle, with loop_ring in place of the ring, dividers and buffer."""
    lines = text.splitlines()
    start = [k for k, line in enumerate(lines) if re.match(r"\.subckt\s+txpll\s", line, re.I)]
    if len(start) != 1:
        raise StandinError(f"found {len(start)} definitions of txpll")
    end = next((k for k in range(start[0], len(lines)) if re.match(r"\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise StandinError("txpll has no .ends")

    # Join continuation lines, so each card is one entry
    cards = []
    for line in lines[start[0]:end]:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)

    kept, found = [], set()
    for card in cards:
        words = card.split()
        name = words[0].lower() if words else ""
        if name in REPLACED:
            found.add(name)
            continue
        if name.startswith("c") and any(net in DROPPED_NETS for net in (w.lower() for w in words[1:3])):
            continue
        kept.append(card)
    missing = [name for name in REPLACED if name not in found]
    if missing:
        raise StandinError(f"txpll lacks {', '.join(missing)}")

    header = kept[0].split()
    header[1] = "txpll_settle"
    return "\n".join([
        "* Top with the fitted ring and dividers",
        " ".join(header),
        *kept[1:],
        "xring vctrl ifloor fb early late vdd vss loop_ring",
        "* outputs held, the buffer being left out",
        "routp outp vss 10k",
        "routn outn vss 10k",
        ".ends txpll_settle",
        ""])
