"""Production trim of the cutoff: a 5-bit binary search on |g(1 MHz)/g(1 kHz)|.

The procedure works as a tester would.  For a code it asks ``measure(code)`` for
the differential gain at the low-frequency reference (1 kHz, the "DC" gain) and
at 1 MHz, complex or as magnitudes, and forms the ratio in dB.  A higher code
gives a higher cutoff, so a ratio below -3.01 dB (the filter has fallen too far at
1 MHz) means the code must rise.

Search (MSB first from 16): for bit 4 down to 0, try code | bit; keep the bit when
the ratio is below the target.  After the five decisions the code c is the
highest code measured below the target, and c + 1 (always measured by then,
unless c = 31) is at or above it: the nearer of the two to -3.01 dB is kept
(DR-7: a final 19 after trials 16, 24, 20, 18, 19 is compared with 20; a final 20
does not become 21 when 20 is nearer; a tie keeps c).  Code 0 is never a trial,
so when c = 0 it is measured then.

Out of range (TrimOutOfRange, never a code): code 31 still below the target (the
cutoff is too low even at the top), or code 0 above it (too high at the bottom).
A failed step (TrimStepFailed): measure raised, or returned None, a NaN or a zero
reference gain; the trim then stops.  Refused (TrimRefused): the sanity check of
``tester.measure.check_filter`` at every step (sign-swapped or dead filter) and,
at the first step, a cutoff so far off that no code could reach the target.

Every step goes to the log file as it happens (code, both gains in dB, ratio in
dB, decision), then the final choice or the reason for failing.

Final write (``load``, optional): where the code reaches the filter through the trim
register, measure() leaves the register on the last code tried, which is not always
the chosen one (trials 16, 8, 12, 10, 11 choose 12 and leave 11).  ``load(code)``
writes a code and returns the code read back; after the search the chosen code is
written and read back, and an out-of-range die gets its end code (31 or 0).  A
read-back that differs, or a load that raises, is a TrimStepFailed.
"""

from __future__ import annotations

import math
import os
from dataclasses import dataclass, field

from .measure import F_TARGET, F_TEST, TARGET_DB, FilterRefused, check_filter

__all__ = ["TrimError", "TrimOutOfRange", "TrimStepFailed", "TrimRefused",
           "Step", "TrimResult", "trim", "BITS", "MID_CODE"]

BITS = 5
MID_CODE = 1 << (BITS - 1)   # 16
TOP_CODE = (1 << BITS) - 1   # 31


class TrimError(Exception):
    """The trim gives no code."""


class TrimOutOfRange(TrimError):
    """Even code 31 is below the target, or code 0 is above it."""

    def __init__(self, msg, end, code, ratio_db):
        super().__init__(msg)
        self.end = end          # "top" (31 still too low) or "bottom" (0 still too high)
        self.code = code
        self.ratio_db = ratio_db


class TrimStepFailed(TrimError):
    """A step without both gains: the measurement raised, or gave None or NaN."""


class TrimRefused(TrimError):
    """The sanity check refused the filter (sign-swapped, dead or far off)."""


@dataclass
class Step:
    n: int
    code: int
    g_ref_db: float
    g_1m_db: float
    ratio_db: float
    decision: str = ""


@dataclass
class TrimResult:
    code: int
    ratio_db: float
    steps: list = field(default_factory=list)
    log_path: str = ""


def _number(x, what):
    if x is None:
        raise ValueError(f"{what} is missing (None)")
    try:
        z = complex(x)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not a number: {x!r}") from None
    if not (math.isfinite(z.real) and math.isfinite(z.imag)):
        raise ValueError(f"{what} is not finite: {x!r}")
    return z


def _db(z):
    return 20.0 * math.log10(abs(z)) if z != 0 else -math.inf


class _Log:
    def __init__(self, path):
        self.path = os.fspath(path)
        d = os.path.dirname(self.path)
        if d:
            os.makedirs(d, exist_ok=True)
        self.fh = open(self.path, "w", encoding="utf-8")

    def __call__(self, line):
        self.fh.write(line + "\n")
        self.fh.flush()

    def close(self):
        self.fh.close()


def trim(measure, log_path, *, target_db=TARGET_DB, f_test=F_TEST, f_target=F_TARGET,
         far=1.5, bits=BITS, load=None):
    """Run the trim search; return TrimResult or raise a TrimError.

    measure(code) -> (g_ref, g_test): gains at the low-frequency reference and at
    f_test.  log_path: the step log, written as the search goes.
    """
    top = (1 << bits) - 1
    log = _Log(log_path)
    cache = {}
    steps = []
    log(f"# trim: {bits}-bit binary search, MSB first from code {1 << (bits - 1)}, "
        f"for |g({f_test / 1e6:g} MHz)/g_ref| = {target_db:.3f} dB; a higher code "
        f"gives a higher cutoff")
    log("# step code  g_ref_dB  g_test_dB  ratio_dB  decision")

    def fail(exc):
        log(f"FAILED: {exc}")
        log.close()
        raise exc

    def get(code):
        if code in cache:
            return cache[code]
        n = len(steps) + 1
        try:
            got = measure(code)
            if got is None:
                raise ValueError("the measurement returned nothing")
            g_ref, g_test = got
            g_ref = _number(g_ref, "the reference gain")
            g_test = _number(g_test, "the gain at the test frequency")
            if g_ref == 0:
                raise ValueError("the reference gain is zero")
        except Exception as exc:  # a failed step, whatever the cause
            log(f"{n:4d}  {code:4d}  step failed: {type(exc).__name__}: {exc}")
            err = TrimStepFailed(f"trim step {n} (code {code}) failed: "
                                 f"{type(exc).__name__}: {exc}")
            err.__cause__ = exc
            fail(err)
        ratio = _db(g_test) - _db(g_ref)
        step = Step(n, code, _db(g_ref), _db(g_test), ratio)
        steps.append(step)
        cache[code] = step
        try:
            check_filter(g_ref, g_test if n == 1 else None,
                         f_test=f_test, f_target=f_target, far=far)
        except FilterRefused as exc:
            step.decision = "refused"
            log(f"{n:4d}  {code:4d}  {step.g_ref_db:8.3f}  {step.g_1m_db:9.3f}  "
                f"{ratio:8.3f}  refused: {exc}")
            err = TrimRefused(f"trim refused at code {code}: {exc}")
            err.__cause__ = exc
            fail(err)
        return step

    def write(code):
        if load is None:
            return
        try:
            back = load(code)
            if back != code:
                raise ValueError(f"read back {back!r}")
        except Exception as exc:
            log(f"WRITE code {code} failed: {type(exc).__name__}: {exc}")
            err = TrimStepFailed(f"final write of code {code} failed: {type(exc).__name__}: {exc}")
            err.__cause__ = exc
            fail(err)
        log(f"WRITE code {code}, read back {back}")

    def note(step, text):
        step.decision = text
        log(f"{step.n:4d}  {step.code:4d}  {step.g_ref_db:8.3f}  {step.g_1m_db:9.3f}  "
            f"{step.ratio_db:8.3f}  {text}")

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        step = get(trial)
        if step.ratio_db < target_db:
            code = trial
            note(step, f"below target: keep bit {bit} (code must rise) -> {code}")
        else:
            note(step, f"at or above target: clear bit {bit} -> {code}")

    if code == top:
        s = cache[top]
        log(f"OUT OF RANGE: code {top} is still below target ({s.ratio_db:.3f} dB): "
            "the cutoff is too low for the trim")
        write(top)
        log.close()
        raise TrimOutOfRange(f"trim out of range: even code {top} gives {s.ratio_db:.3f} dB "
                             f"at {f_test / 1e6:g} MHz, below {target_db:.3f} dB (cutoff too low)",
                             "top", top, s.ratio_db)
    low = get(code)
    if code == 0 and not low.decision:
        if low.ratio_db > target_db:
            note(low, "code 0 measured: above target")
            log(f"OUT OF RANGE: code 0 is above target ({low.ratio_db:.3f} dB): "
                "the cutoff is too high for the trim")
            write(0)
            log.close()
            raise TrimOutOfRange(f"trim out of range: even code 0 gives {low.ratio_db:.3f} dB "
                                 f"at {f_test / 1e6:g} MHz, above {target_db:.3f} dB (cutoff too high)",
                                 "bottom", 0, low.ratio_db)
        note(low, "code 0 measured: at or below target")
    high = get(code + 1)   # measured already: it was the trial that cleared a bit
    if not high.decision:
        note(high, "neighbour measured")
    d_low = abs(low.ratio_db - target_db)
    d_high = abs(high.ratio_db - target_db)
    final = high if d_high < d_low else low
    log(f"compare code {low.code} ({low.ratio_db:.3f} dB, {d_low:.3f} dB off) with code "
        f"{high.code} ({high.ratio_db:.3f} dB, {d_high:.3f} dB off): keep {final.code}")
    write(final.code)
    log(f"FINAL code {final.code} ratio {final.ratio_db:.3f} dB after {len(steps)} measurements")
    log.close()
    return TrimResult(code=final.code, ratio_db=final.ratio_db, steps=steps,
                      log_path=os.fspath(log_path))
