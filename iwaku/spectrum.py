import math

import numpy as np

SFDR_CAP_DB = 200.0


def sfdr_db(samples, cycles):
    """SFDR of a coherent record holding exactly `cycles` periods of one tone.

    No window is applied. The spur is the largest bin other than DC and the
    signal bin, up to and including fs/2.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16:
        raise ValueError(f"need a 1-D record of at least 16 samples, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("record holds NaN or infinite samples")
    count = samples.size
    if int(cycles) != cycles or not 0 < cycles < count / 2:
        raise ValueError(f"cycles {cycles} must be a whole number between 0 and {count // 2}")
    cycles = int(cycles)
    if cycles % 2 == 0 or math.gcd(cycles, count) != 1:
        raise ValueError(f"cycles {cycles} must be odd and coprime with {count} samples")

    power = np.abs(np.fft.rfft(samples)) ** 2
    signal = power[cycles]
    spur = np.max(np.delete(power[1:], cycles - 1))
    if signal == 0 and spur == 0:
        raise ValueError("record holds no tone, only DC")
    ratio = signal / spur if spur > 0 else math.inf
    if ratio == 0:
        return -SFDR_CAP_DB
    return min(10 * math.log10(ratio), SFDR_CAP_DB)
