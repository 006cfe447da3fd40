from dataclasses import dataclass

import numpy as np

from . import PostError, emit, note, run_folder
from .. import raw, tones
from ..settle import settle_time

FIGURES = ("errors", "wake_us")

# tones and burst shape of benches/system.sp
TX_TONE = 2.400e9
ANT_TONE = 2.4835e9
TONE_PEAK = 0.2
SETTLE_DB = 0.2
ISOLATED_DB = 20.0
GATE_ON_V = 0.5
READY_FALL_S = 20e-9
READY_RISE_S = 20e-6
DOWN_S = 0.8e-6


@dataclass
class Burst:
    start: float
    stop: float
    il_tx: float
    il_rx: float


def edges(t, values, reference, rising):
    """Times where values cross half of the reference supply in one direction."""
    above = values > 0.5 * reference
    index = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for k in index:
        if above[k + 1] != rising:
            continue
        share = (0.5 * reference[k] - values[k]) / (values[k + 1] - values[k])
        found.append(t[k] + share * (t[k + 1] - t[k]))
    return found


def bursts(t, run):
    """Insertion loss of both throws in each tone burst, from the flat part of its envelope."""
    envelope = run.real("v(env)")
    flat = envelope > 0.99
    starts = np.nonzero(flat[1:] & ~flat[:-1])[0] + 1
    stops = np.nonzero(~flat[1:] & flat[:-1])[0] + 1
    found = []
    signals = {name: run.real(f"v({name})") for name in ("tx_src", "ant_src", "ant", "rx")}
    for first in starts:
        later = stops[stops > first]
        if not later.size:
            break
        start, stop = t[first] + 3e-9, t[later[0]] - 0.5e-9
        if stop - start < 6e-9:
            raise PostError(f"the burst at {t[first]:.4g} s is too short to fit")
        amplitude = {name: tones.fit(t, values, (TX_TONE, ANT_TONE), start, stop)[1] for name, values in signals.items()}
        for name, tone in (("tx_src", TX_TONE), ("ant_src", ANT_TONE)):
            if abs(abs(amplitude[name][tone]) / TONE_PEAK - 1) > 0.02:
                raise PostError(f"the {name} tone at {start:.4g} s is {abs(amplitude[name][tone]):.4g} V, not {TONE_PEAK} V")
        il_tx = 20 * np.log10(abs(amplitude["tx_src"][TX_TONE]) / (2 * max(abs(amplitude["ant"][TX_TONE]), 1e-30)))
        il_rx = 20 * np.log10(abs(amplitude["ant_src"][ANT_TONE]) / (2 * max(abs(amplitude["rx"][ANT_TONE]), 1e-30)))
        found.append(Burst(start, stop, float(il_tx), float(il_rx)))
    if len(found) < 9:
        raise PostError(f"only {len(found)} tone bursts were found")
    return found


class Judge:
    def __init__(self):
        self.errors = 0

    def error(self, text):
        self.errors += 1
        note(f"error: {text}")


def main(args):
    if args:
        raise PostError("usage: python -m wanswitch.post system")
    run = raw.read(run_folder() / "system.raw")
    t = run.axis()
    vdd33, vdd12 = run.real("v(vdd33)"), run.real("v(vdd12)")
    ready, rst_n, pd, mode = (run.real(f"v({name})") for name in ("ready", "rst_n", "pd", "mode"))
    vb = run.real("v(xana.vb)")
    gate = {"tx": run.real("v(xana.g_tx_se)") - vb, "rx": run.real("v(xana.g_rx_se)") - vb}
    header_off = run.real("v(xana.en_b)") > 0.7 * vdd33
    powered = (vdd33 > 1.0) & (vdd12 > 0.9 * vdd12.max())
    samples = bursts(t, run)
    judge = Judge()

    # break before make, everywhere
    both = (gate["tx"] > GATE_ON_V) & (gate["rx"] > GATE_ON_V)
    if both[0]:
        judge.error(f"both series stacks on at {t[0] * 1e6:.3f} us")
    for when in edges(t, both.astype(float), np.ones_like(t), True):
        judge.error(f"both series stacks on at {when * 1e6:.3f} us")

    # safe state while held in reset, whatever the ramp order
    held = (rst_n < 0.5 * vdd12) & (vdd33 > 1.0)
    safe_state(judge, t, held, gate, header_off, "in reset or during a supply ramp")

    # events on steady supplies
    level = lambda values, when: np.interp(when, t, values) > 0.5 * np.interp(when, t, vdd12)
    steady = lambda when: np.interp(when, t, powered.astype(float)) > 0.5 and level(rst_n, when)
    releases = [when for when in edges(t, pd, vdd12, False) if steady(when)]
    downs = [when for when in edges(t, pd, vdd12, True) if steady(when)]
    changes = [when for rising in (True, False) for when in edges(t, mode, vdd12, rising) if steady(when) and not level(pd, when)]
    resets = edges(t, rst_n, vdd12, False)
    if not releases:
        raise PostError("the run holds no power-down release")
    ready_rises = edges(t, ready, vdd12, True)
    ready_falls = edges(t, ready, vdd12, False)
    boundaries = sorted(releases + downs + changes + resets + [t[-1]])

    wakes = []
    for begin in sorted(releases + changes):
        end = min(when for when in boundaries if when > begin)
        throw = "tx" if level(mode, begin + 1e-9) else "rx"
        other = "rx" if throw == "tx" else "tx"
        kind = "wake" if begin in releases else "mode change"
        if begin in changes and not any(begin <= when <= begin + READY_FALL_S for when in ready_falls):
            if level(ready, begin + READY_FALL_S):
                judge.error(f"READY still high {READY_FALL_S * 1e9:.0f} ns after the mode change at {begin * 1e6:.3f} us")
        rises = [when for when in ready_rises if begin < when < min(end, begin + READY_RISE_S)]
        inside = [burst for burst in samples if begin < burst.start and burst.stop < end]
        if len(inside) < 3:
            raise PostError(f"too few bursts after the {kind} at {begin * 1e6:.3f} us")
        loss = np.array([getattr(burst, f"il_{throw}") for burst in inside])
        final = float(np.median(loss[-2:]))
        if not rises:
            judge.error(f"READY never rose after the {kind} at {begin * 1e6:.3f} us")
            continue
        rise = rises[0]
        if kind == "wake":
            share = np.interp(rise, t, vb) / vb[np.searchsorted(t, end) - 1]
            if share < 0.9:
                judge.error(f"READY rose at {rise * 1e6:.3f} us with vb at {share * 100:.1f}% of final")
        for burst in inside:
            if burst.start < rise or not level(ready, burst.start) or not level(ready, burst.stop):
                continue
            if getattr(burst, f"il_{throw}") > final + SETTLE_DB:
                judge.error(f"{throw.upper()} loss {getattr(burst, f'il_{throw}'):.2f} dB at {burst.start * 1e6:.3f} us with READY high, "
                            f"final {final:.2f} dB")
            if getattr(burst, f"il_{other}") < ISOLATED_DB:
                judge.error(f"{other.upper()} path open ({getattr(burst, f'il_{other}'):.1f} dB) at {burst.start * 1e6:.3f} us in {throw.upper()} mode")
        try:
            settled = settle_time(np.array([burst.start for burst in inside]), loss, SETTLE_DB, final)
        except ValueError:
            judge.error(f"{throw.upper()} loss never settled after the {kind} at {begin * 1e6:.3f} us")
            continue
        note(f"{kind} at {begin * 1e6:.3f} us: {throw.upper()} loss {final:.3f} dB, READY at {(rise - begin) * 1e6:.3f} us, "
             f"settled at {(settled - begin) * 1e6:.3f} us")
        if kind == "wake":
            wakes.append(settled - begin)

    # power-down: READY falls at once, then throws and bias go off
    for begin in downs:
        end = min(when for when in boundaries if when > begin)
        if level(ready, begin + READY_FALL_S):
            judge.error(f"READY still high {READY_FALL_S * 1e9:.0f} ns after PD rose at {begin * 1e6:.3f} us")
        window = (t > begin + DOWN_S) & (t < end)
        if not window.any():
            raise PostError(f"the power-down at {begin * 1e6:.3f} us is shorter than {DOWN_S * 1e6:g} us")
        safe_state(judge, t, window & (vdd33 > 1.0), gate, header_off, f"in power-down after {begin * 1e6:.3f} us")
        for burst in samples:
            if begin + DOWN_S < burst.start and burst.stop < end and min(burst.il_tx, burst.il_rx) < ISOLATED_DB:
                judge.error(f"a throw passes signal in power-down at {burst.start * 1e6:.3f} us")

    emit("errors", judge.errors)
    if len(wakes) < len(releases):
        raise PostError("a wake-up never settled, so wake_us has no value", ["wake_us"])
    emit("wake_us", max(wakes) * 1e6)
    return 0


def safe_state(judge, t, window, gate, header_off, where):
    for throw in ("tx", "rx"):
        on = window & (gate[throw] > GATE_ON_V)
        if on.any():
            judge.error(f"{throw.upper()} series stack on {where} at {t[np.argmax(on)] * 1e6:.3f} us")
    bias = window & ~header_off
    if bias.any():
        judge.error(f"bias header on {where} at {t[np.argmax(bias)] * 1e6:.3f} us")
