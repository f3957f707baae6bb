"""Decimation of the bit stream by 128: third-order CIC by 32, compensation FIR and two half-bands."""

import math

import numpy as np

from . import FCLK

CIC_ORDER = 3
CIC_RATIO = 32
COMPENSATION_TAPS = 21
HALFBAND_TAPS = (27, 119)
# Kaiser shapes of the two half-bands, for about 100 dB of stopband each
HALFBAND_BETA = (10.0, 10.0)
PASSBAND_HZ = 9e3
RATIO = CIC_RATIO * 4
OUTPUT_RATE = FCLK / RATIO


def cic_response(frequency, fclk=FCLK, ratio=CIC_RATIO, order=CIC_ORDER):
    """Magnitude of the CIC at its input rate, unity at DC."""
    x = np.pi * np.asarray(frequency, dtype=float) / fclk
    with np.errstate(invalid="ignore", divide="ignore"):
        ratio_of_sines = np.sin(ratio * x) / (ratio * np.sin(x))
    return np.abs(np.where(np.abs(x) < 1e-12, 1.0, ratio_of_sines)) ** order


def compensation_taps(taps=COMPENSATION_TAPS, rate=FCLK / CIC_RATIO, passband=PASSBAND_HZ):
    """Linear-phase FIR at the CIC's output rate whose passband is the inverse of the CIC droop.

    Least squares on a dense grid: the inverse droop up to the passband edge, zero above
    2.5 times it (where the first half-band's own stopband takes over), unweighted between.
    """
    half = taps // 2
    grid = np.linspace(0, rate / 2, 2000)
    passband_points = grid <= passband
    stopband_points = grid >= 2.5 * passband
    target = np.zeros_like(grid)
    target[passband_points] = 1 / cic_response(grid[passband_points])
    weight = np.where(passband_points, 30.0, np.where(stopband_points, 1.0, 0.0))
    keep = weight > 0
    # symmetric taps h[half - k] = h[half + k] = c_k / 2, response c_0 + sum c_k cos(2 pi f k / rate)
    basis = np.cos(2 * np.pi * np.outer(grid[keep], np.arange(half + 1)) / rate)
    coefficients, *_ = np.linalg.lstsq(basis * weight[keep, None], target[keep] * weight[keep], rcond=None)
    impulse = np.zeros(taps)
    impulse[half] = coefficients[0]
    impulse[half + 1:] = coefficients[1:] / 2
    impulse[:half] = coefficients[1:][::-1] / 2
    return impulse / impulse.sum()


def halfband_taps(taps, beta):
    """Kaiser-windowed half-band: every other tap but the centre is zero, the centre is 1/2."""
    if taps % 4 != 3:
        raise ValueError(f"a half-band of {taps} taps: the length must be 4k+3")
    n = np.arange(taps) - taps // 2
    impulse = 0.5 * np.sinc(n / 2) * np.kaiser(taps, beta)
    impulse[(n % 2 == 0) & (n != 0)] = 0.0
    return impulse / impulse.sum()


class Decimator:
    """The filter chain with its taps; run() takes a bit stream of -1 and +1 (or any levels)."""

    def __init__(self):
        self.compensation = compensation_taps()
        self.halfbands = [halfband_taps(taps, beta) for taps, beta in zip(HALFBAND_TAPS, HALFBAND_BETA)]

    def warmup(self):
        """Input clocks that fill every filter of the chain."""
        stages = len(self.compensation) * CIC_RATIO + sum(len(taps) * CIC_RATIO * 2 ** (index + 1)
                                                           for index, taps in enumerate(self.halfbands))
        return CIC_ORDER * CIC_RATIO + stages

    def run(self, levels, periodic=False):
        """Output samples at fclk/128, full scale 1; a periodic record is wrapped round to fill the filters."""
        levels = np.asarray(levels, dtype=float)
        if levels.size % RATIO:
            raise ValueError(f"a record of {levels.size} clocks is not a whole number of {RATIO}-clock outputs")
        lead = 0
        if periodic:
            lead = math.ceil(self.warmup() / RATIO) * RATIO
            if lead > levels.size:
                raise ValueError("the record is shorter than the filters")
            levels = np.concatenate([levels[-lead:], levels])

        # CIC as its three 32-clock moving sums, which a float cascade of integrators and combs
        # would not give exactly over a long record
        kernel = np.ones(1)
        for _ in range(CIC_ORDER):
            kernel = np.convolve(kernel, np.ones(CIC_RATIO))
        signal = np.convolve(levels, kernel / CIC_RATIO ** CIC_ORDER)[CIC_RATIO - 1:levels.size:CIC_RATIO]

        signal = np.convolve(signal, self.compensation)[:signal.size]
        for taps in self.halfbands:
            signal = np.convolve(signal, taps)[:signal.size][::2]
        return signal[lead // RATIO:]

    def response(self, frequency):
        """Magnitude of the whole chain at the input rate's frequencies, unity at DC."""
        frequency = np.asarray(frequency, dtype=float)
        total = cic_response(frequency)
        rate = FCLK / CIC_RATIO
        for taps in [self.compensation, *self.halfbands]:
            total = total * np.abs(_fir_response(taps, frequency, rate))
            rate /= 2 if taps is not self.compensation else 1
        dc = cic_response(np.array([0.0]))[0]
        return total / dc

    def passband_ripple_db(self, edge=PASSBAND_HZ):
        """Peak-to-peak ripple from DC to the edge."""
        response = 20 * np.log10(self.response(np.linspace(0, edge, 2000)))
        return float(response.max() - response.min())

    def alias_rejection_db(self, edge=PASSBAND_HZ):
        """Smallest attenuation, against DC, of every input band that folds onto 0 to edge at the output."""
        offsets = np.linspace(0, edge, 400)
        worst = np.inf
        for image in range(1, RATIO // 2 + 1):
            centre = image * OUTPUT_RATE
            frequency = np.concatenate([centre - offsets, centre + offsets])
            frequency = frequency[(frequency > 0) & (frequency <= FCLK / 2)]
            if frequency.size:
                worst = min(worst, float(-20 * np.log10(self.response(frequency).max())))
        return worst


def _fir_response(taps, frequency, rate):
    delay = np.arange(len(taps))
    return np.exp(-2j * np.pi * np.outer(frequency, delay) / rate) @ taps
