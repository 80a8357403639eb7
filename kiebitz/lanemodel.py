# ----------------------------------------------------------------------
# lanemodel.py   UI-rate lane model that drives the logic
# ----------------------------------------------------------------------
"""UI-rate model of the lane at one corner.

Bit k is sampled at t[k] = t[0] + k T. With the cursors c[n] of the
pulse at the CTLE output and the far end's symbols b in {-1, 0, +1}
(0 while it is quiet), the CTLE output is

    y[k] = sum_n c[n] b[k - n] + u[k]          n = -pre .. post

and only u[k] while cal is asserted. u[k] is the CTLE's noise, common
to every slicer that samples bit k. Slicer s decides

    d_s[k] = y[k] + w_s[k] > v(code_s) + offset_s

with w_s its own noise, v its DAC's threshold and code_s the code in
force at t[k]. The mux-latch of bit k's phase gives

    d[k] = d_up[k] if d[k - 1] else d_lo[k]

and the error slicer decides on even bits only.
"""

import collections
import dataclasses
import json
import math

import numpy as np

from . import prbs
from .model import DATA_CODE_LIMIT, ERR_CODE_LIMIT, PRE_CURSORS, pattern_samples

SLICERS          = ("even_up", "even_lo", "odd_up", "odd_lo", "err")
FAR_END_KINDS    = ("quiet", "prbs7", "prbs31")
WORD_BITS        = 8
BLOCK_BITS       = 1024
ALIGNMENTS       = 4
DATA_OFFSET_CODE = 16
ERR_OFFSET_CODE  = 64

# Instants closer than this count as equal, so that float rounding never
# moves a bit across a code change or a far-end start.
TIME_TOLERANCE = 1e-15

PRBS7_BITS = prbs.prbs7(127)


class LaneModelError(Exception):
    pass


# PRBS31 is kept for every model of the process, because its generator
# steps one bit at a time.
_prbs31 = np.zeros(0, dtype=np.int64)


def prbs31_bits(count):
    """At least the first `count` bits of PRBS31, each block seeded with the last 31 bits."""
    global _prbs31
    while _prbs31.size < count:
        if _prbs31.size == 0:
            block = prbs.prbs31(BLOCK_BITS)
        else:
            state = int("".join(str(bit) for bit in _prbs31[-31:]), 2)
            block = prbs.prbs31(BLOCK_BITS + 31, seed=state)[31:]
        _prbs31 = np.concatenate([_prbs31, block])
    return _prbs31


# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

def is_integer(value):
    return isinstance(value, (int, np.integer)) and not isinstance(value, (bool, np.bool_))


def checked_number(value, name, lower=None, strict=False):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise LaneModelError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise LaneModelError(f"{name} is not finite ({value!r})")
    if lower is not None and (value <= lower if strict else value < lower):
        relation = "above" if strict else "at least"
        raise LaneModelError(f"{name} must be {relation} {lower}, got {value!r}")
    return float(value)


def checked_text(value, name):
    if not isinstance(value, str) or not value.strip():
        raise LaneModelError(f"{name} must be a non-empty string, got {value!r}")
    return value


# ----------------------------------------------------------------------
# Threshold DACs
# ----------------------------------------------------------------------

class Dac:
    """Input-referred threshold of a slicer against its DAC code.

    The threshold is piecewise linear through the measured trips. The
    trip at code 0 is the mean of the trips at +-offset_code, which is
    the slicer's systematic offset.
    """

    def __init__(self, trips, limit, offset_code, name="DAC"):
        self.name = name
        self.limit = limit
        for code in (-limit, -offset_code, offset_code, limit):
            if code not in trips:
                raise LaneModelError(f"{name} has no trip at code {code}")
        for code in trips:
            if code == 0 or abs(code) > limit:
                raise LaneModelError(f"{name} trip at code {code} is outside +-1 to +-{limit}")

        self.offset = (trips[-offset_code] + trips[offset_code]) / 2
        points = {**trips, 0: self.offset}
        self.codes = np.array(sorted(points), dtype=float)
        self.trips = np.array([points[code] for code in sorted(points)], dtype=float)

        rises = np.diff(self.trips) > 0
        if not np.all(rises):
            low = int(self.codes[np.argmin(rises)])
            high = int(self.codes[np.argmin(rises) + 1])
            raise LaneModelError(f"{name} trips do not rise with the code, from {low} to {high}")

    def threshold(self, code):
        """Threshold in volts at a code, which may be a real number."""
        code = checked_number(code, f"{self.name} code")
        if abs(code) > self.limit:
            raise LaneModelError(f"{self.name} code {code:g} is beyond +-{self.limit}")
        return float(np.interp(code, self.codes, self.trips))

    def code_at(self, volts):
        """The real code whose threshold is `volts` (inverse interpolation)."""
        volts = checked_number(volts, f"{self.name} threshold")
        if not self.trips[0] <= volts <= self.trips[-1]:
            raise LaneModelError(f"{self.name} cannot reach {volts * 1e3:.3f} mV, its range is "
                                 f"{self.trips[0] * 1e3:.3f} to {self.trips[-1] * 1e3:.3f} mV")
        return float(np.interp(volts, self.trips, self.codes))


# ----------------------------------------------------------------------
# Case of one corner
# ----------------------------------------------------------------------

CASE_KEYS = ("generated", "corner", "ui_s", "instant_s", "pre_cursors", "cursors_v", "data_dac_trips_v",
             "err_dac_trips_v", "ctle_noise_v_rms", "slicer_noise_v_rms", "settle_s", "deser_latency_s")


def checked_trips(value, name):
    if not isinstance(value, dict):
        raise LaneModelError(f"{name} must be an object of code and trip, got {value!r}")
    trips = {}
    for key, trip in value.items():
        try:
            code = int(key)
        except (TypeError, ValueError):
            code = None
        if code is None or str(code) != key:
            raise LaneModelError(f"{name} key {key!r} is not an integer code")
        trips[code] = checked_number(trip, f"{name}[{key}]")
    return trips


@dataclasses.dataclass
class Case:
    """Measured blocks of one corner, in seconds and volts."""

    generated:          str
    corner:             str
    ui_s:               float
    instant_s:          float
    pre_cursors:        int
    cursors_v:          np.ndarray
    data_dac_trips_v:   dict
    err_dac_trips_v:    dict
    ctle_noise_v_rms:   float
    slicer_noise_v_rms: float
    settle_s:           float
    deser_latency_s:    float
    data_dac:           Dac = dataclasses.field(init=False, repr=False)
    err_dac:            Dac = dataclasses.field(init=False, repr=False)

    def __post_init__(self):
        self.data_dac = Dac(self.data_dac_trips_v, DATA_CODE_LIMIT, DATA_OFFSET_CODE, "data DAC")
        self.err_dac = Dac(self.err_dac_trips_v, ERR_CODE_LIMIT, ERR_OFFSET_CODE, "error DAC")

    @property
    def h0(self):
        return float(self.cursors_v[self.pre_cursors])

    @property
    def h1(self):
        return float(self.cursors_v[self.pre_cursors + 1])

    @classmethod
    def from_json(cls, path):
        try:
            with open(path, encoding="utf-8") as file:
                data = json.load(file)
        except OSError as error:
            raise LaneModelError(f"cannot read the case {path}: {error.strerror}") from error
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise LaneModelError(f"case {path} is not valid JSON: {error}") from error
        return cls.from_dict(data, source=str(path))

    @classmethod
    def from_dict(cls, data, source="case"):
        if not isinstance(data, dict):
            raise LaneModelError(f"{source} must hold one JSON object")
        missing = [key for key in CASE_KEYS if key not in data]
        if missing:
            raise LaneModelError(f"{source} has no key {', '.join(missing)}")
        unknown = [key for key in data if key not in CASE_KEYS]
        if unknown:
            raise LaneModelError(f"{source} has unknown key {', '.join(unknown)}")

        def name(key):
            return f"{source}: {key}"

        pre_cursors = data["pre_cursors"]
        if not is_integer(pre_cursors):
            raise LaneModelError(f"{name('pre_cursors')} must be an integer, got {pre_cursors!r}")
        if pre_cursors != PRE_CURSORS:
            raise LaneModelError(f"{name('pre_cursors')} is {pre_cursors}, the model takes {PRE_CURSORS}")

        cursors = data["cursors_v"]
        if not isinstance(cursors, list):
            raise LaneModelError(f"{name('cursors_v')} must be a list of numbers")
        cursors = np.array([checked_number(value, f"{name('cursors_v')}[{index}]")
                            for index, value in enumerate(cursors)])
        if cursors.size < pre_cursors + 2:
            raise LaneModelError(f"{name('cursors_v')} holds {cursors.size} cursors, fewer than the "
                                 f"{pre_cursors} pre-cursors, h0 and h1")

        return cls(
            generated=checked_text(data["generated"], name("generated")),
            corner=checked_text(data["corner"], name("corner")),
            ui_s=checked_number(data["ui_s"], name("ui_s"), 0.0, strict=True),
            instant_s=checked_number(data["instant_s"], name("instant_s")),
            pre_cursors=int(pre_cursors),
            cursors_v=cursors,
            data_dac_trips_v=checked_trips(data["data_dac_trips_v"], name("data_dac_trips_v")),
            err_dac_trips_v=checked_trips(data["err_dac_trips_v"], name("err_dac_trips_v")),
            ctle_noise_v_rms=checked_number(data["ctle_noise_v_rms"], name("ctle_noise_v_rms"), 0.0),
            slicer_noise_v_rms=checked_number(data["slicer_noise_v_rms"], name("slicer_noise_v_rms"), 0.0),
            settle_s=checked_number(data["settle_s"], name("settle_s"), 0.0),
            deser_latency_s=checked_number(data["deser_latency_s"], name("deser_latency_s"), 0.0))


# ----------------------------------------------------------------------
# Lane
# ----------------------------------------------------------------------

class LaneModel:
    """The lane at one corner, bit by bit, as the logic sees it.

    offsets holds input-referred volts planted on top of the systematic
    offset of each slicer (0 where not given). The noise is drawn from a
    generator seeded with `seed`, so a run repeats exactly. alignment
    (0 to 3) delays every word by 2 x alignment UI, so each word starts
    that many pairs of bits earlier in the stream, as the deserialiser's
    dividers do after power-up. Until the first set_codes every code is
    0 with cal released, until the first set_far_end the far end is
    quiet, and the decision before the first bit is 0.
    """

    def __init__(self, case, offsets=None, seed=1, alignment=0):
        if not isinstance(case, Case):
            raise LaneModelError(f"case must be a Case, got {type(case).__name__}")
        offsets = {} if offsets is None else offsets
        if not isinstance(offsets, dict):
            raise LaneModelError(f"offsets must be a dict over {', '.join(SLICERS)}")
        for slicer in offsets:
            if slicer not in SLICERS:
                raise LaneModelError(f"offset of unknown slicer {slicer!r}")
        if not is_integer(seed):
            raise LaneModelError(f"seed must be an integer, got {seed!r}")
        if not is_integer(alignment) or not 0 <= alignment < ALIGNMENTS:
            raise LaneModelError(f"alignment must be 0 to {ALIGNMENTS - 1}, got {alignment!r}")

        self.case = case
        self.offsets = {slicer: checked_number(offsets.get(slicer, 0.0), f"offset of {slicer}")
                        for slicer in SLICERS}
        self.alignment = int(alignment)
        self._ui = case.ui_s
        self._latency = case.deser_latency_s + 2 * self.alignment * case.ui_s
        self._random = np.random.default_rng(int(seed))

        # far end
        self._far_end = []
        self._far_end_time = -math.inf

        # codes and cal
        self._codes_time = -math.inf
        self._codes = {slicer: 0 for slicer in SLICERS}
        self._cal_requested = False
        self._code_changes = collections.deque()
        self._cal_changes = collections.deque()
        self._thresholds = self._thresholds_for(self._codes)
        self._cal = False

        # words and blocks
        self._first_instant = None
        self._word_time = None
        self._next_bit = 0
        self._previous = 0
        self._block_start = None
        self._signal = None

    # ------------------------------------------------------------------
    # Time and bits
    # ------------------------------------------------------------------

    def instant(self, bit):
        """Sampling instant of bit `bit`, known once the first word is read."""
        if self._first_instant is None:
            raise LaneModelError("no word has been read, so the bits have no instants yet")
        return self._first_instant + bit * self._ui

    def _first_bit_at(self, time):
        return math.ceil((time - TIME_TOLERANCE - self._first_instant) / self._ui)

    def _check_not_decided(self, time, look_ahead, what):
        if self._first_instant is None:
            return
        if self._first_bit_at(time) < self._next_bit + look_ahead:
            raise LaneModelError(f"{what} at {time * 1e9:.4f} ns reaches bits already decided")

    # ------------------------------------------------------------------
    # Far end
    # ------------------------------------------------------------------

    def set_far_end(self, time_s, kind):
        """Send `kind` from the bit sampled at or after time_s on."""
        time_s = checked_number(time_s, "far-end time")
        if kind not in FAR_END_KINDS:
            raise LaneModelError(f"far end {kind!r} is not one of {', '.join(FAR_END_KINDS)}")
        if time_s < self._far_end_time:
            raise LaneModelError(f"far-end change at {time_s * 1e9:.4f} ns is earlier than the last one")
        self._check_not_decided(time_s, self.case.pre_cursors, "far-end change")
        self._far_end.append((time_s, kind))
        self._far_end_time = time_s
        self._signal = None

    def _pattern(self, kind, positions):
        if kind == "prbs7":
            return PRBS7_BITS[positions % PRBS7_BITS.size]
        return prbs31_bits(int(positions.max()) + 1)[positions]

    def _symbols(self, first, count):
        """b[k] for k = first .. first + count - 1."""
        bits = np.arange(first, first + count)
        symbols = np.zeros(count)
        if not self._far_end:
            return symbols
        starts = np.array([self._first_bit_at(time) for time, _ in self._far_end])
        segments = np.searchsorted(starts, bits, side="right") - 1
        for index, (_, kind) in enumerate(self._far_end):
            chosen = segments == index
            if kind == "quiet" or not chosen.any():
                continue
            symbols[chosen] = 2.0 * self._pattern(kind, bits[chosen] - starts[index]) - 1.0
        return symbols

    # ------------------------------------------------------------------
    # Codes
    # ------------------------------------------------------------------

    def _thresholds_for(self, codes):
        data, err = self.case.data_dac, self.case.err_dac
        return tuple((err if slicer == "err" else data).threshold(codes[slicer]) + self.offsets[slicer]
                     for slicer in SLICERS)

    def set_codes(self, time_s, codes, cal):
        """Codes and cal as the logic drives them from time_s on.

        A code acts on bits sampled at or after time_s + settle_s, and
        cal on bits sampled at or after time_s, because the short and
        the CTLE settle far faster than a DAC.
        """
        time_s = checked_number(time_s, "code time")
        if not isinstance(codes, dict) or set(codes) != set(SLICERS):
            raise LaneModelError(f"codes must be a dict over exactly {', '.join(SLICERS)}")
        for slicer, code in codes.items():
            if not is_integer(code):
                raise LaneModelError(f"code of {slicer} must be an integer, got {code!r}")
        if not (isinstance(cal, (bool, np.bool_)) or (is_integer(cal) and cal in (0, 1))):
            raise LaneModelError(f"cal must be a bool, got {cal!r}")
        if time_s < self._codes_time:
            raise LaneModelError(f"code change at {time_s * 1e9:.4f} ns is earlier than the last one")

        codes = {slicer: int(code) for slicer, code in codes.items()}
        cal = bool(cal)
        settled = time_s + self.case.settle_s
        thresholds = self._thresholds_for(codes)
        if codes != self._codes:
            self._check_not_decided(settled, 0, "code change")
        if cal != self._cal_requested:
            self._check_not_decided(time_s, 0, "cal change")

        if codes != self._codes:
            self._code_changes.append((settled, thresholds))
            self._codes = codes
        if cal != self._cal_requested:
            self._cal_changes.append((time_s, cal))
            self._cal_requested = cal
        self._codes_time = time_s

    def _next_change_bit(self, changes):
        return self._first_bit_at(changes[0][0]) if changes else math.inf

    # ------------------------------------------------------------------
    # Words
    # ------------------------------------------------------------------

    def _enter_block(self, start):
        """Noise of bits start .. start + BLOCK_BITS - 1."""
        self._block_start = start
        self._ctle_noise = self._random.normal(0.0, self.case.ctle_noise_v_rms, BLOCK_BITS)
        slicer_noise = self._random.normal(0.0, self.case.slicer_noise_v_rms, (3, BLOCK_BITS))
        self._noise = self._ctle_noise.tolist()
        self._up_noise, self._lo_noise, self._err_noise = (row.tolist() for row in slicer_noise)
        self._signal = None

    def _load_signal(self):
        """y[k] over the block, pre-cursors and post-cursors included."""
        pre, post = self.case.pre_cursors, self.case.cursors_v.size - 1 - self.case.pre_cursors
        symbols = self._symbols(self._block_start - post, BLOCK_BITS + post + pre)
        clean = np.convolve(symbols, self.case.cursors_v, mode="valid")
        self._signal = (clean + self._ctle_noise).tolist()

    def word(self, time_s):
        """(dout, eout) of the deserialiser word launched at time_s.

        dout bit j was sampled at time_s - deser_latency_s - (7 - j) UI
        (plus the alignment's delay), on the bits after the previous
        word's. eout bit i is the error sample of dout bit 2i.
        """
        time_s = checked_number(time_s, "word time")
        if self._first_instant is None:
            self._first_instant = time_s - self._latency - (WORD_BITS - 1) * self._ui
        elif abs(time_s - self._word_time - WORD_BITS * self._ui) > TIME_TOLERANCE:
            raise LaneModelError(f"word at {time_s * 1e9:.4f} ns is not {WORD_BITS} UI after the "
                                 f"previous one at {self._word_time * 1e9:.4f} ns")
        self._word_time = time_s

        first = self._next_bit
        if self._block_start is None or first >= self._block_start + BLOCK_BITS:
            self._enter_block(first)
        if self._signal is None:
            self._load_signal()

        code_bit = self._next_change_bit(self._code_changes)
        cal_bit = self._next_change_bit(self._cal_changes)
        signal, noise = self._signal, self._noise
        up_noise, lo_noise, err_noise = self._up_noise, self._lo_noise, self._err_noise
        previous = self._previous
        index = first - self._block_start
        dout = eout = 0

        for j in range(WORD_BITS):
            bit = first + j
            while bit >= code_bit:
                self._thresholds = self._code_changes.popleft()[1]
                code_bit = self._next_change_bit(self._code_changes)
            while bit >= cal_bit:
                self._cal = self._cal_changes.popleft()[1]
                cal_bit = self._next_change_bit(self._cal_changes)
            up, lo = (self._thresholds[2], self._thresholds[3]) if j & 1 else self._thresholds[:2]

            # mux-latch select from the previous bit
            y = noise[index] if self._cal else signal[index]
            if previous:
                previous = y + up_noise[index] > up
            else:
                previous = y + lo_noise[index] > lo
            if previous:
                dout |= 1 << j

            if not j & 1 and y + err_noise[index] > self._thresholds[4]:
                eout |= 1 << (j >> 1)
            index += 1

        self._previous = previous
        self._next_bit = first + WORD_BITS
        return dout, eout

    # ------------------------------------------------------------------
    # Equilibrium
    # ------------------------------------------------------------------

    def best_codes(self):
        """Codes at which the logic's loops settle, as real numbers.

        trim of slicer s is the code at which v(code) + offset_s = 0.
        A and B are the error codes at which v_err(code) + offset_err
        equals the median of y over one PRBS7 period, noise-free and
        with the previous bit as sent, taken over the bits with
        (b[k], b[k-1]) = (1, 1) for A and (1, 0) for B. Then

            dlev = (A + B) / 2 - trim_err
            h1   = (A - B) / 2

        Returns a dict of the five trims, "h1" and "dlev". A code beyond
        its DAC's reach raises LaneModelError.
        """
        codes = {}
        for slicer in SLICERS:
            dac = self.case.err_dac if slicer == "err" else self.case.data_dac
            codes[slicer] = dac.code_at(-self.offsets[slicer])

        bits = PRBS7_BITS
        samples = pattern_samples(self.case.cursors_v, 2.0 * bits - 1.0)
        previous = np.roll(bits, 1)
        level_one = np.median(samples[(bits == 1) & (previous == 1)])
        level_zero = np.median(samples[(bits == 1) & (previous == 0)])
        above = self.case.err_dac.code_at(level_one - self.offsets["err"])
        below = self.case.err_dac.code_at(level_zero - self.offsets["err"])

        codes["dlev"] = (above + below) / 2 - codes["err"]
        codes["h1"] = (above - below) / 2
        return codes

    def error_ranges(self):
        """Error codes at which sign-sign LMS balances, as (low, high) ranges.

        A threshold between the two middle levels of a condition has as
        many levels above it as below, so every code in that range is an
        equilibrium of the loop, not only the median at its middle. Where
        a post-cursor beyond h1 splits a condition into clusters, the range
        spans the gap between them. "above" is the range of trim_err +
        dlev + h1, taken over (b[k], b[k-1]) = (1, 1), and "below" that of
        trim_err + dlev - h1 over (1, 0).
        """
        bits = PRBS7_BITS
        samples = pattern_samples(self.case.cursors_v, 2.0 * bits - 1.0)
        previous = np.roll(bits, 1)
        ranges = {}
        for name, condition in (("above", previous == 1), ("below", previous == 0)):
            levels = np.sort(samples[(bits == 1) & condition])
            middle = len(levels) // 2
            low, high = (levels[middle - 1], levels[middle]) if len(levels) % 2 == 0 else (levels[middle],) * 2
            ranges[name] = (self.case.err_dac.code_at(low - self.offsets["err"]),
                            self.case.err_dac.code_at(high - self.offsets["err"]))
        return ranges
