# Conversion-by-conversion gain

from dataclasses import dataclass

from .waveform import MeasureError, at, crossings

# Output read this long after ready rises, when the outputs hold
SETTLE = 100e-12

# Conversions before the measured ones, which the start-up row allows for the references
WARMUP = 2


@dataclass
class Conversion:
    start: float
    sampled: float
    output: float
    ready: float

    @property
    def gain(self):
        return self.output / self.sampled

    @property
    def integration(self):
        return self.ready - self.start


def conversions(wave, vdd, count, window=1e-9, after=0.0, skip=0):
    """Each conversion: clock edge, sampled input at the opening of the top-plate switch, output at ready.

    wave holds time, inp, inn, outp, outn, early (the top-plate switch phase), clk and ready. The
    opening that belongs to a clock edge is the one nearest to it, within window. Clock edges before
    after are left out, then the first skip of the rest (the warm-up, in which the references settle
    and a conversion may not complete), and count None takes every conversion that ends inside the run.
    """
    time = wave["time"]
    half = vdd / 2
    openings = crossings(time, wave["early"], half, rising=False)
    edges = [edge for edge in crossings(time, wave["clk"], half, rising=True) if edge >= after][skip:]
    readies = crossings(time, wave["ready"], half, rising=True)
    found = []
    for number, edge in enumerate(edges):
        near = [moment for moment in openings if abs(moment - edge) < window]
        if not near:
            raise MeasureError(f"the top-plate switch never opened near the clock edge at {edge * 1e9:.3f} ns")
        opening = min(near, key=lambda moment: abs(moment - edge))
        limit = edges[number + 1] if number + 1 < len(edges) else time[-1]
        ready = next((moment for moment in readies if edge < moment < limit), None)
        if ready is None:
            if number + 1 < len(edges):
                raise MeasureError(f"ready never rose after the clock edge at {edge * 1e9:.3f} ns")
            break
        if ready + SETTLE > time[-1]:
            break
        sampled = at(time, wave["inp"], opening) - at(time, wave["inn"], opening)
        output = at(time, wave["outp"], ready + SETTLE) - at(time, wave["outn"], ready + SETTLE)
        found.append(Conversion(edge, sampled, output, ready))
    if count is not None and len(found) != count:
        raise MeasureError(f"{len(found)} conversions found, {count} expected")
    return found


def two_point_gain(upper, lower):
    """Gain between two conversions, the first with the larger input."""
    span = upper.sampled - lower.sampled
    if span <= 0:
        raise MeasureError("the two inputs are not in the expected order")
    gain = (upper.output - lower.output) / span
    if gain <= 0:
        raise MeasureError(f"gain {gain:.4g} is not positive")
    return gain


def small_and_large(plus_small, minus_small, plus_large, minus_large):
    """Small-signal gain from the small pair, and the worse large-signal gain as a share of it.

    The output offset taken from the small pair is removed from the large ones.
    """
    small = two_point_gain(plus_small, minus_small)
    offset = (plus_small.output + minus_small.output) / 2 - small * (plus_small.sampled + minus_small.sampled) / 2
    shares = []
    for conversion in (plus_large, minus_large):
        if abs(conversion.sampled) < 2 * abs(plus_small.sampled):
            raise MeasureError(f"a large input of {conversion.sampled * 1e3:.3g} mV is no larger than the small ones")
        shares.append((conversion.output - offset) / conversion.sampled / small)
    return small, 100 * min(shares)
