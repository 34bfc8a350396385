"""Python twins of the control logic in rtl/, step for step, for the model and the tests."""
import dataclasses
import math

RATIO = 32


def count(frequency_hz, reference_hz, window_cycles, phase=0.5):
    """fb_half edges the RTL counts over WINDOW_CYCLES ref_half cycles of a steady oscillator.

    PHASE is where the first fb_half edge falls within one fb_half period,
    as a fraction of it; 0.5 rounds to the nearest count.
    """
    if frequency_hz < 0 or reference_hz <= 0 or window_cycles < 1 or not 0 <= phase < 1:
        raise ValueError("count needs a frequency, a positive reference, a window and a phase in [0, 1)")
    return math.floor(window_cycles * frequency_hz / (RATIO * reference_hz) + phase)


# BAND SEARCH

@dataclasses.dataclass(frozen=True)
class SearchSettings:
    coarse: int = 512
    fine: int = 4096
    min_step: int = 8
    park: int = 8
    codes: int = 16


@dataclasses.dataclass
class SearchResult:
    code: int
    cal_fail: bool
    counts: list          # (code, window, count) in the order they were read


def band_search(count_at_code, settings=SearchSettings()):
    """Binary search on coarse counts, then the two neighbours on fine counts.

    COUNT_AT_CODE(code, window) returns the count the RTL reads. Frequency
    falls as the code rises, so a count at or above the window keeps a bit.
    """
    counts = []

    def read(code, window):
        value = int(count_at_code(code, window))
        counts.append((code, window, value))
        return value

    result = 0
    bit = settings.codes >> 1
    while bit:
        trial = result | bit
        if read(trial, settings.coarse) >= settings.coarse:
            result = trial
        bit >>= 1

    low = settings.codes - 2 if result == settings.codes - 1 else result
    high = low + 1
    low_count = read(low, settings.fine)
    high_count = read(high, settings.fine)
    fine = settings.fine
    step = low_count - high_count

    # An end code is kept when the target lies within half the step beyond it
    fail = False
    code = low
    if step < settings.min_step:
        fail = True
    elif low_count < fine:
        fail = low == 0 and 2 * (fine - low_count) > step
    elif high_count > fine:
        code = high
        fail = high == settings.codes - 1 and 2 * (high_count - fine) > step
    elif low_count - fine > fine - high_count:
        code = high
    return SearchResult(settings.park if fail else code, fail, counts)


# LOCK DETECTOR

class LockDetector:
    """Lock after GOOD windows within one count, then a running difference that is never reset.

    Lock is lost when the difference has moved by 2 between its extremes since
    lock, or on a monitor flag.

    Step once per ref_half cycle with the fb_half edges the detector counts in
    that cycle and the monitor flags as they reach the logic's synchronisers.
    """

    GOOD = 4
    SYNC_STAGES = 2

    def __init__(self, window=256):
        if window < 2:
            raise ValueError("the lock window must be at least 2 cycles")
        self.window = int(window)
        self._high = [False] * self.SYNC_STAGES
        self._low = [False] * self.SYNC_STAGES
        self._clear()

    def _clear(self):
        self.lock = False
        self.difference = 0
        self.lowest = self.highest = 0
        self.window_count = getattr(self, "window_count", 0)
        self.lost_count = self.lost_vi_hi = self.lost_vi_lo = False
        self._timer = 0
        self._edges = 0
        self._good = 0
        self._flagged = False

    def step(self, edges, vi_hi=False, vi_lo=False, enable=True):
        """Advance one cycle; returns the lock flag after it."""
        if edges < 0:
            raise ValueError("an edge count cannot be negative")
        high, low = self._high[0], self._low[0]
        self._high = self._high[1:] + [bool(vi_hi)]
        self._low = self._low[1:] + [bool(vi_lo)]
        if not enable:
            self._clear()
            return self.lock

        self.lost_count = self.lost_vi_hi = self.lost_vi_lo = False
        reading = self._edges + edges
        window_end = self._timer == self.window - 1
        window_ok = (self.window - 1 <= reading <= self.window + 1 and not self._flagged
                     and not high and not low)
        difference = self.difference + min(edges, 7) - 1
        lowest, highest = min(self.lowest, difference), max(self.highest, difference)
        slipped = highest - lowest >= 2

        # Windows
        if window_end:
            self._timer = 0
            self._edges = 0
            self.window_count = reading
            self._flagged = False
        else:
            self._timer += 1
            self._edges = reading
            self._flagged = self._flagged or high or low

        # Acquisition, then loss of lock
        if not self.lock:
            if window_end:
                if not window_ok:
                    self._good = 0
                elif self._good == self.GOOD - 1:
                    self._good = 0
                    self.lock = True
                    self.difference = self.lowest = self.highest = 0
                else:
                    self._good += 1
        elif slipped or high or low:
            self.lock = False
            self.lost_count, self.lost_vi_hi, self.lost_vi_lo = slipped, high, low
            self.difference = self.lowest = self.highest = 0
            self._timer = 0
            self._edges = 0
            self._flagged = False
        else:
            self.difference, self.lowest, self.highest = difference, lowest, highest
        return self.lock


# DUTY SEARCH

@dataclasses.dataclass
class DutyResult:
    trim: int
    code_low: int
    code_high: int
    decisions: list       # (chop, trim, duty_hi) in the order they were read


def duty_search(duty_hi_at, bits=5):
    """Successive approximation with chop low, then chop high, and the two codes averaged.

    DUTY_HI_AT(chop, trim) is the synchronised detector output after the wait.
    A higher code gives a higher duty, so a trial bit is kept while duty_hi is low.
    """
    decisions = []
    codes = []
    for chop in (0, 1):
        result = 0
        for bit in reversed(range(bits)):
            trial = result | (1 << bit)
            high = bool(duty_hi_at(chop, trial))
            decisions.append((chop, trial, high))
            if not high:
                result = trial
        codes.append(result)
    return DutyResult((codes[0] + codes[1] + 1) >> 1, codes[0], codes[1], decisions)
