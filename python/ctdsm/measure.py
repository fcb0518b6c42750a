"""Bitstream measurements: the sinc-squared mean and the in-band SNDR."""

import math
from pathlib import Path

import numpy as np

SETTLING = 64
RECORD = 256


class RecordError(ValueError):
    """A bitstream or waveform that can't be measured."""


def bits_from_levels(levels, threshold):
    """Map sampled logic levels to +1 and -1 about a threshold."""
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0 or not np.all(np.isfinite(levels)):
        raise RecordError("the levels are empty or not finite")
    return np.where(levels > threshold, 1.0, -1.0)


def check_bits(bits):
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size == 0:
        raise RecordError("a bitstream is a non-empty list of +1 and -1")
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise RecordError("a bitstream holds only +1 and -1")
    return bits


def sinc2_weights(length=RECORD):
    """Triangular weights of a sinc^2 filter, two boxcars of length/2 in series."""
    if length % 2:
        raise RecordError("a sinc^2 record has an even length")
    half = length // 2
    return np.array([min(k + 1, length - k) for k in range(length)], dtype=float) / half


def sinc2_mean(bits, settling=SETTLING, record=RECORD):
    """Weighted mean of record bits after settling bits, in units of full scale."""
    bits = check_bits(bits)
    if bits.size < settling + record:
        raise RecordError(f"the bitstream has {bits.size} bits, fewer than {settling} + {record}")
    weights = sinc2_weights(record)
    return float(np.dot(weights, bits[settling:settling + record]) / weights.sum())


def sndr(bits, osr, cycles, guard=2):
    """In-band SNDR in dB of a coherent sine of 'cycles' periods in the record, with a Hann window."""
    record = np.asarray(bits, dtype=float)
    if record.ndim != 1 or not np.all(np.isfinite(record)):
        raise RecordError("a record is one finite list of samples")
    length = record.size
    if length < 4096 or length & (length - 1):
        raise RecordError(f"a record for the SNDR holds a power of two of at least 4096 samples, not {length}")
    band = length // (2 * osr)
    if not guard + 3 <= cycles <= band - guard - 1:
        raise RecordError(f"the signal at bin {cycles} is not inside the band of {band} bins")
    spectrum = np.abs(np.fft.rfft(record * np.hanning(length))) ** 2
    signal = spectrum[cycles - guard:cycles + guard + 1].sum()
    noise = spectrum[guard + 1:band + 1].sum() - signal
    if noise <= 0 or signal <= 0:
        raise RecordError("the record holds no signal or no noise in the band")
    return 10 * math.log10(signal / noise)


def pooled_sndr(values_db):
    """SNDR of several records of one tone, from their noise powers pooled over the records."""
    values = np.asarray(values_db, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise RecordError("pooling needs one finite SNDR a record")
    return float(-10 * np.log10(np.mean(10 ** (-values / 10))))


def read_bits(path, expected=None):
    """Read a bitstream file: one +1 or -1 a line, '#' comments. A short or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            values.append(float(text))
        except ValueError:
            raise RecordError(f"{path}:{number}: '{text}' is not a bit") from None
    bits = check_bits(values) if values else check_bits([])
    if expected is not None and bits.size != expected:
        raise RecordError(f"{path} holds {bits.size} bits, not {expected}")
    return bits
