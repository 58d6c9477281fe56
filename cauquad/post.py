"""Figures of the quadrature benches, from the waveforms that each deck writes into its run folder.

Usage: python3 -m cauquad.post BENCH, with SIGNOFF_DIR (the run folder) and SIGNOFF_VDD set.
"""

import cmath
import math
import os
import re
import sys
from pathlib import Path

from .interconnect import SEGMENT_PREFIX
from .irr import WaveformError, extremes, irr_db, mean, phasor, read_wrdata, settled_window, sidebands, tones, worst

ROOT = Path(__file__).resolve().parent.parent
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6}
SETTLE = 1.2e-9
QUAD_SETTLE = 0.4e-9
BAND = {"57": 57e9, "60p5": 60.5e9, "64": 64e9}
FILE_TAG = {"57": "57e9", "60p5": "60.5e9", "64": "64e9"}
# the tones are the first and second multiple of the spacing
RIPPLE_SPACING = 100e6
RIPPLE_TONES = (100e6, 200e6)
SIDEBAND_ORDERS = (-2, -1, 0, 1, 2)
PSR_SETTLE = 0.3e-9
TONE_SETTLE = 1.0e-9
KICK_END = 54e-12
KICK_WINDOW = 100e-12
# A differential output below 10 nV is taken as the simulator's floor. Below it the last
# window's peak-to-peak follows the time step, so a decay that reaches it would not converge.
KICK_FLOOR = 1e-8


def settle_time(folder, default, name="t_settle", deck="run.sp"):
    """Start of a window of the bench: the last value of name that its deck in folder sets, or else default."""
    deck = folder / deck
    if not deck.is_file():
        return default
    found = re.findall(rf"(?im)^\.param\b[^\n]*?\b{name}\s*=\s*([^\s}}]+)", deck.read_text(errors="replace"))
    return spice_number(found[-1]) if found else default


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnum]?)s?", word.lower())
    if not match:
        raise WaveformError(f"{word} is not a number")
    return float(match[1]) * SCALES[match[2]]


def emit(name, value):
    if value is None or math.isnan(value):
        raise WaveformError(f"{name} has no value")
    print(f"{name} = {value:.6g}")


def core_is_extracted(folder):
    """Whether the run's filter core (ppf_core or ppf3_core) is the extracted core with its branch inductors.

    The cells of a run stand in cells.spice, which may include the core's netlist by path.
    """
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise WaveformError(f"{cells}: no such netlist")
    texts = [cells.read_text(errors="replace")]
    for included in re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', texts[0]):
        path = Path(included) if Path(included).is_absolute() else folder / included
        if not path.is_file():
            raise WaveformError(f"{cells}: includes {path}, which does not exist")
        texts.append(path.read_text(errors="replace"))
    for text in texts:
        core = re.search(r"(?ims)^\.subckt\s+(ppf_core|ppf3_core)\b(.*?)^\.ends", text)
        if core:
            inductors = {name.lower() for name in re.findall(rf"(?im)^{SEGMENT_PREFIX}(\w+)\s", core.group(2))}
            return bool(inductors) and outer_capacitors(core.group(1).lower()) <= inductors
    raise WaveformError(f"{cells}: no subcircuit ppf_core or ppf3_core")


def outer_capacitors(core):
    """The outer capacitors (xcKa and xcKc of every stage K) of a core's schematic, ip/CORE.spice."""
    schematic = ROOT / "ip" / f"{core}.spice"
    if not schematic.is_file():
        raise WaveformError(f"{schematic}: no such schematic")
    names = {name.lower() for name in re.findall(r"(?im)^(xc\d+[ac])\s", schematic.read_text(errors="replace"))}
    if not names:
        raise WaveformError(f"{schematic}: no outer capacitors")
    return names


def quad60(folder, vdd):
    frequency = BAND["60p5"]
    settle = settle_time(folder, QUAD_SETTLE)
    time, wave = read_wrdata(folder / "quad60.txt", ["i", "q", "supply", "follower_p", "follower_n"])
    i_value = phasor(time, wave["i"], frequency, settle)
    q_value = phasor(time, wave["q"], frequency, settle)
    emit("irr_db", irr_db(i_value, q_value))
    if core_is_extracted(folder):
        emit("irr_extracted_db", irr_db(i_value, q_value))
    emit("phase_error_deg", phase_error_deg(i_value, q_value))
    emit("amplitude_ratio", abs(q_value / i_value))
    emit("power_mw", 1e3 * vdd * mean(time, wave["supply"], frequency, settle))
    least = min(extremes(time, wave[name], frequency, settle)[0] for name in ("follower_p", "follower_n"))
    emit("follower_min_ma", 1e3 * least)
    emit("amplitude_i_mv", 1e3 * abs(i_value))
    emit("amplitude_q_mv", 1e3 * abs(q_value))


def phase_error_deg(i_phasor, q_phasor):
    """arg(Q/I) - 90 degrees, the same phase error that irr_db takes."""
    if i_phasor == 0 or q_phasor == 0:
        raise WaveformError("an output has no fundamental")
    return math.degrees(cmath.phase(q_phasor / i_phasor * -1j))


def quad(folder, vdd):
    irr, swing, vce = {}, {}, {}
    settle = settle_time(folder, QUAD_SETTLE)
    for tag, frequency in BAND.items():
        names = ["i", "q", "vce_i_p", "vce_i_n", "vce_q_p", "vce_q_n"]
        time, wave = read_wrdata(folder / f"quad_{FILE_TAG[tag]}", names)
        irr[tag] = irr_db(phasor(time, wave["i"], frequency, settle), phasor(time, wave["q"], frequency, settle))
        emit(f"irr_{tag}_db", irr[tag])
        for output in ("i", "q"):
            least, greatest = extremes(time, wave[output], frequency, settle)
            swing[f"{output}_{tag}"] = 1e3 * (greatest - least)
        for name in names[2:]:
            vce[f"{name}_{tag}"] = extremes(time, wave[name], frequency, settle)[1]
    emit("irr_min_db" if core_is_extracted(folder) else "irr_min_schematic_db", worst(irr)[1])
    emit("swing_min_mvpp", worst(swing)[1])
    emit("vce_peak_v", worst(vce, lowest=False)[1])


def buffer(folder, vdd):
    """Gain and phase from the source to the output of the lo_buffer block run."""
    frequency = float(os.environ.get("SIGNOFF_F_LO", BAND["60p5"]))
    time, wave = read_wrdata(folder / "buffer.txt", ["source", "output"])
    source = phasor(time, wave["source"], frequency, SETTLE)
    output = phasor(time, wave["output"], frequency, SETTLE)
    if source == 0 or output == 0:
        raise WaveformError("the source or the output has no fundamental")
    emit("output_mvpp", 2e3 * abs(output))
    emit("gain", abs(output / source))
    emit("phase_deg", math.degrees(cmath.phase(output / source)))


def peak_to_peak(time, value, start, stop):
    inside = value[(time >= start) & (time <= stop)]
    if inside.size < 2:
        raise WaveformError(f"the run holds no samples from {start:.4g} to {stop:.4g} s")
    return float(inside.max() - inside.min())


def kick(folder, vdd):
    time, wave = read_wrdata(folder / "kick.txt", ["i", "q"])
    if time[-1] < KICK_END + 2 * KICK_WINDOW:
        raise WaveformError(f"the run ends at {time[-1]:.4g} s, too soon after the kick")
    decay = {}
    for output in ("i", "q"):
        early = peak_to_peak(time, wave[output], KICK_END, KICK_END + KICK_WINDOW)
        late = peak_to_peak(time, wave[output], time[-1] - KICK_WINDOW, time[-1])
        if early < 1e-3:
            raise WaveformError(f"the kick moved the {output} output by only {1e3 * early:.3g} mVpp")
        emit(f"kick_{output}_mvpp", 1e3 * early)
        decay[output] = 20 * math.log10(early / max(late, KICK_FLOOR))
    emit("ring_decay_db", worst(decay)[1])


def printed(folder, name):
    """A figure that the deck itself printed into run.log."""
    log = folder / "run.log"
    if not log.is_file():
        raise WaveformError(f"{log}: no such log")
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log.read_text(errors="replace"))
    if not found:
        raise WaveformError(f"{log}: the deck printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise WaveformError(f"{log}: {name} = {found[-1]} is not a number") from None


def psr(folder, vdd):
    frequency = BAND["60p5"]
    names = ["i", "q", "vcc"]
    time_high, high = read_wrdata(folder / "psr_lo_high.txt", names)
    time_plus, plus = read_wrdata(folder / "psr_lo_plus.txt", names)
    time_minus, minus = read_wrdata(folder / "psr_lo_minus.txt", names)
    rejection = {}

    # slow ripple, against the mean of the two tone runs over the window of the high run
    settle = settle_time(folder, PSR_SETTLE)
    end = time_high[-1]

    def low(wave, measure):
        return 0.5 * (measure(time_plus, plus[wave], frequency, settle, stop=end)
                      + measure(time_minus, minus[wave], frequency, settle, stop=end))

    step = mean(time_high, high["vcc"], frequency, settle) - low("vcc", mean)
    if not step > 1e-4:
        raise WaveformError(f"the supply moved by {step:.3g} V between the lo-on runs")
    for output in ("i", "q"):
        change = phasor(time_high, high[output], frequency, settle) - low(output, phasor)
        # each sideband at lo +- ripple carries half the phasor change per volt of ripple
        rejection[f"slow_{output}"] = -20 * math.log10(max(abs(change) / step / 2, 1e-12))
        emit(f"psr_slow_{output}_db", rejection[f"slow_{output}"])

    # tones, from half the difference of the two runs, which drops the drift after the lo onset
    settle = settle_time(folder, TONE_SETTLE, "t_tone")
    runs = ((time_plus, plus), (time_minus, minus))
    stop = min(time_plus[-1], time_minus[-1])
    start = settled_window(time_plus, frequency, settle, stop=stop)[0]
    supply = [tones(time, wave["vcc"], RIPPLE_TONES, start, stop) for time, wave in runs]
    fitted = {output: [sidebands(time, wave[output], frequency, RIPPLE_SPACING, SIDEBAND_ORDERS, settle, stop)
                       for time, wave in runs] for output in ("i", "q")}
    for order, ripple in enumerate(RIPPLE_TONES, 1):
        level = abs(supply[0][ripple] - supply[1][ripple]) / 2
        if not level > 1e-4:
            raise WaveformError(f"the supply carries {level:.3g} V at {ripple:.3g} Hz in the tone runs")
        if abs(supply[0][ripple] + supply[1][ripple]) > 0.01 * level:
            raise WaveformError(f"the two tone runs do not carry opposite ripple at {ripple:.3g} Hz")
        for output in ("i", "q"):
            positive, negative = fitted[output]
            largest = max(abs(positive[sign * order] - negative[sign * order]) / 2 for sign in (-1, 1))
            name = f"tone_{ripple / 1e6:.0f}mhz_{output}"
            rejection[name] = -20 * math.log10(max(largest / level, 1e-12))
            emit(f"psr_{name}_db", rejection[name])
    emit("psr_lo_db", worst(rejection)[1])
    for output in ("i", "q"):
        rejection[f"direct_{output}"] = printed(folder, f"psr_direct_{output}_db")
    emit("psr_min_db", worst(rejection)[1])


def ramp(folder, vdd):
    frequency = BAND["60p5"]
    names = ["i", "q", "supply", "vtail", "vb_in", "vb_buf", "sink_gate"]
    time, wave = read_wrdata(folder / "ramp.txt", names)
    settle = time[0]
    i_value = phasor(time, wave["i"], frequency, settle)
    q_value = phasor(time, wave["q"], frequency, settle)
    emit("irr_db", irr_db(i_value, q_value))
    emit("amplitude_i_mv", 1e3 * abs(i_value))
    emit("amplitude_q_mv", 1e3 * abs(q_value))
    emit("power_mw", 1e3 * vdd * mean(time, wave["supply"], frequency, settle))
    for name in names[3:]:
        emit(f"{name}_v", mean(time, wave[name], frequency, settle))


BENCHES = {"quad60": quad60, "quad": quad, "psr": psr, "kick": kick, "buffer": buffer, "ramp": ramp}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m cauquad.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        BENCHES[argv[1]](folder, vdd)
    except (KeyError, ValueError, WaveformError) as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
