# ------------------------------------------------------------------------------
# spectrum.py: SFDR of a coherent record
# ------------------------------------------------------------------------------
"""SFDR of a coherent record.

Specification, row model_sfdr: tone at bin k of an N-point record (401 of
4096 at 100 MS/s), band DC to fs/2, rectangular window. With the one-sided
amplitude spectrum

    A(b) = 2 |X(b)| / N   for 0 < b < N/2,   |X(b)| / N  at b = 0 and b = N/2
    level(b) = 20 log10(A(b) / A(k))                    dBc
    harmonic h = 2..9 lies at b_h = h k mod N, folded: b_h -> N - b_h above N/2
    SFDR = -max level over the band but the tone        dBc

DC (bin 0) is the output's offset, not a spur, and is left out unless
include_dc is set. A harmonic's level is |X| at its bin: its sign or phase
does not enter.

The record must be coherent, since a rectangular window leaks otherwise. The
tone's frequency is estimated from the three bins around k (Candan's
estimator for the rectangular window) and a record whose tone lies more than
tol_bins from bin k is refused; so is one whose largest bin is not k.
"""

from dataclasses import dataclass

import numpy as np

HARMONICS = range(2, 10)


@dataclass(frozen=True)
class Spur:
    name: str            # "h2".."h9" or "spur" (largest non-harmonic)
    bin: int
    level_dbc: float


@dataclass(frozen=True)
class Sfdr:
    sfdr_dbc: float
    tone_bin: int
    tone_offset_bins: float   # estimated tone frequency - k, bins
    tone_amplitude: float     # A(k), unit of the record
    harmonics: list           # Spur h2..h9
    spur: Spur                # largest non-harmonic spur
    worst: Spur               # the spur that sets SFDR

    def levels(self):
        return self.harmonics + [self.spur]


def fold(b, n):
    b %= n
    return n - b if b > n // 2 else b


def tone_offset(x_fft, k, n):
    """Candan's three-bin estimate of (tone frequency - k) in bins."""
    xm, x0, xp = x_fft[k - 1], x_fft[k], x_fft[k + 1]
    r = ((xm - xp) / (2 * x0 - xm - xp)).real
    return float(np.tan(np.pi / n) / (np.pi / n) * r)


def sfdr(record, tone_bin, tol_bins=1e-3, include_dc=False):
    """SFDR, h2..h9 and the largest non-harmonic spur of a coherent record
    whose tone lies on bin tone_bin; ValueError for a record it cannot judge."""
    x = np.asarray(record, dtype=float)
    n, k = x.size, int(tone_bin)
    if x.ndim != 1 or n < 16:
        raise ValueError(f"record must be one-dimensional with at least 16 points, got {x.shape}")
    if not np.all(np.isfinite(x)):
        raise ValueError("record has a non-finite value")
    if not 1 <= k < (n - 1) / 2:
        raise ValueError(f"tone bin {k} not inside the band of an {n}-point record")
    X = np.fft.rfft(x)
    amp = 2 * np.abs(X) / n
    amp[0] /= 2
    if n % 2 == 0:
        amp[-1] /= 2
    band = np.arange(0 if include_dc else 1, amp.size)
    loudest = band[np.argmax(amp[band])]
    if loudest != k:
        raise ValueError(f"largest bin is {loudest}, not the tone bin {k}")
    delta = tone_offset(X, k, n)
    if abs(delta) > tol_bins:
        raise ValueError(f"record not coherent: tone {delta:+.2e} bins from bin {k} "
                         f"(tolerance {tol_bins:g})")

    def level(b):
        with np.errstate(divide="ignore"):
            return float(20 * np.log10(amp[b] / amp[k]))

    harmonics = []
    for h in HARMONICS:
        b = fold(h * k, n)
        if b == k or (b == 0 and not include_dc):
            raise ValueError(f"harmonic {h} folds onto bin {b}: choose another tone bin")
        harmonics.append(Spur(f"h{h}", b, level(b)))
    others = np.setdiff1d(band, [k] + [s.bin for s in harmonics])
    b = int(others[np.argmax(amp[others])])
    spur = Spur("spur", b, level(b))
    worst = max(harmonics + [spur], key=lambda s: s.level_dbc)
    return Sfdr(-worst.level_dbc, k, delta, float(amp[k]), harmonics, spur, worst)
