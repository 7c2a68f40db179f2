TARGET_CODE = 8
WALKS = ("heat", "cool")
PAST_ENDS = ("past_fast_end", "past_slow_end")


class Trace:
    """Outputs and TDC codes of one run, one row per reference cycle."""

    COLUMNS = ("state", "coarse", "fine_units", "div_rst", "tdc_mode", "acquiring", "lock", "cal_fail", "code")

    def __init__(self):
        self.rows = []
        self.first_lock = None
        self.first_fail = None

    def add(self, outputs, code):
        if outputs.lock and self.first_lock is None:
            self.first_lock = len(self.rows)
        if outputs.cal_fail and self.first_fail is None:
            self.first_fail = len(self.rows)
        self.rows.append((outputs.state, outputs.coarse, outputs.fine_units, outputs.div_rst, outputs.tdc_mode,
                          outputs.acquiring, outputs.lock, outputs.cal_fail, code))

    def column(self, name):
        index = self.COLUMNS.index(name)
        return [row[index] for row in self.rows]

    @property
    def coarse(self):
        return self.column("coarse")

    @property
    def lock(self):
        return self.column("lock")

    @property
    def cal_fail(self):
        return self.column("cal_fail")

    @property
    def acquiring(self):
        return self.column("acquiring")

    @property
    def state(self):
        return self.column("state")

    @property
    def codes(self):
        return self.column("code")

    def __len__(self):
        return len(self.rows)

    def first(self, series):
        return next((index for index, value in enumerate(series) if value), None)

    def lock_cycle(self):
        return self.first_lock

    def locked_for(self, cycles):
        return self.first_lock is not None and len(self.rows) - self.first_lock >= cycles

    def failed_for(self, cycles):
        return self.first_fail is not None and len(self.rows) - self.first_fail >= cycles

    def hops(self):
        """Coarse changes after acquisition first started."""
        start = self.first(self.acquiring)
        if start is None:
            return 0
        band = self.coarse[start:]
        return sum(1 for before, after in zip(band, band[1:]) if before != after)

    def figures(self):
        figures = {"cycles": len(self), "hops": self.hops()}
        start = self.lock_cycle()
        if start is not None:
            figures["lock_cycle"] = start + 1
            figures["lock_coarse"] = self.coarse[start]
        if self:
            figures["last_state"] = self.state[-1]
            figures["last_coarse"] = self.coarse[-1]
            figures["last_code"] = self.codes[-1]
        return figures


def judge_lock(trace, limits):
    """Reasons why a run that must lock did not, empty when it passed."""
    if not len(trace):
        raise ValueError("judge_lock: empty trace")
    reasons = []
    hold = limits["hold_cycles"]
    window = limits["code_window"]
    start = trace.lock_cycle()
    if start is None or start + 1 > limits["lock_cycles"]:
        reasons.append(f"no lock within {limits['lock_cycles']} cycles (state {trace.state[-1]}, "
                       f"coarse {trace.coarse[-1]}, code {trace.codes[-1]})")
    else:
        held = slice(start, start + hold)
        if len(trace.lock[held]) < hold:
            reasons.append(f"run ended {start + hold - len(trace)} cycles short of the hold window")
        if not all(trace.lock[held]):
            reasons.append(f"lock fell within {hold} cycles of rising")
        errors = [abs(code - TARGET_CODE) for code in trace.codes[held]]
        if errors and max(errors) > window:
            reasons.append(f"code {max(errors)} off the target after lock, beyond +-{window}")
    if any(trace.cal_fail):
        reasons.append(f"cal_fail set on cycle {trace.first(trace.cal_fail) + 1}")
    if trace.hops():
        reasons.append(f"{trace.hops()} coarse hop(s) after acquisition started")
    return reasons


def judge_cal_fail(trace, limits):
    """Reasons why a run that must end in cal_fail did not, empty when it passed."""
    if not len(trace):
        raise ValueError("judge_cal_fail: empty trace")
    reasons = []
    start = trace.first(trace.cal_fail)
    if start is None or start + 1 > limits["fail_cycles"]:
        reasons.append(f"no cal_fail within {limits['fail_cycles']} cycles (state {trace.state[-1]}, "
                       f"coarse {trace.coarse[-1]})")
    elif len(trace) - start < limits["hold_cycles"]:
        reasons.append(f"run ended {len(trace) - start} cycles after cal_fail, short of the hold window")
    elif not all(trace.cal_fail[start:]):
        reasons.append("cal_fail fell after it was set")
    if any(trace.lock):
        reasons.append(f"lock set on cycle {trace.lock_cycle() + 1} in a search that cannot succeed")
    return reasons


def judge_drift(trace, skews_ps, lock_ps, step_ps, limits):
    """Reasons why a locked loop did not follow a walk of the DCO, empty when it passed,
    and its figures.

    The trace and the skews (ckr less the reference at each comparison, in ps, None
    where no ckr edge lay near) run from the start of the walk to the end of the run.
    Lock must be high on the last cycle, the phase within one TDC step of the lock
    phase over the last end_cycles comparisons, and cal_fail never set. Lock may fall
    on the way, and how long it was low is reported, not judged.
    """
    if not len(trace):
        raise ValueError("judge_drift: empty trace")
    if len(skews_ps) != len(trace):
        raise ValueError("judge_drift: one skew a cycle is needed")
    end = limits["end_cycles"]
    lock = trace.lock
    low = [index for index, value in enumerate(lock) if not value]
    longest = run_length = 0
    for value in lock:
        run_length = 0 if value else run_length + 1
        longest = max(longest, run_length)
    band = trace.coarse
    moves = sum(1 for before, after in zip(band, band[1:]) if before != after)
    figures = {"lock_low_cycles": len(low), "longest_low_cycles": longest, "band_moves": moves,
               "end_coarse": trace.coarse[-1], "end_fine": trace.column("fine_units")[-1]}
    if low:
        figures["first_low_cycle"] = low[0] + 1
        figures["last_low_cycle"] = low[-1] + 1
    reasons = []
    if not lock[-1]:
        reasons.append(f"lock low at the end, after {len(low)} cycles low (state {trace.state[-1]}, "
                       f"coarse {trace.coarse[-1]}, code {trace.codes[-1]})")
    tail = skews_ps[-end:]
    missing = sum(1 for skew in tail if skew is None)
    if len(tail) < end or missing:
        reasons.append(f"{missing + end - len(tail)} of the last {end} comparisons have no phase")
    else:
        worst = max(abs(skew - lock_ps) for skew in tail)
        figures["end_phase_error_ps"] = worst
        if worst > step_ps:
            reasons.append(f"phase {worst:.1f} ps from the lock phase over the last {end} comparisons, "
                           f"beyond one TDC step of {step_ps:.1f} ps")
    if any(trace.cal_fail):
        reasons.append(f"cal_fail set on cycle {trace.first(trace.cal_fail) + 1} of the walk")
    return reasons, figures


def walk_fraction(drift, corner, walk):
    """Relative change of the DCO at one code for a walk of a corner's temperature range.

    drift is the table of tests/cases/temperature_drift.json. A heat walk takes the DCO from
    its frequency at the coldest temperature to that at the hottest, a cool walk back.
    """
    if walk not in WALKS:
        raise ValueError(f"unknown walk {walk}")
    entry = drift["corners"][corner]
    cold, hot = (sum(entry[key]) / len(entry[key]) for key in ("f_cold_mhz", "f_hot_mhz"))
    if not (cold > 0 and hot > 0) or len(entry["f_cold_mhz"]) != len(entry["f_hot_mhz"]):
        raise ValueError(f"drift table of {corner} is not complete")
    return hot / cold - 1 if walk == "heat" else cold / hot - 1


def walk_swing_hz(drift, corner, walk, f_target, fast_end_hz, slow_end_hz):
    """Shift of the whole DCO in a walk, in Hz.

    A heat or cool walk moves it by the corner's drift over its temperature range. A walk
    past the fast end moves the locked band's fast end (fine 0) to one mean fine step
    below the target, and a walk past the slow end its slow end (fine 63) to one step
    above it, so that the fine range just cannot hold the target any more.
    """
    if walk in WALKS:
        return walk_fraction(drift, corner, walk) * f_target
    step = (fast_end_hz - slow_end_hz) / 63
    if not step > 0:
        raise ValueError("the band's fast end is not above its slow end")
    if walk == "past_fast_end":
        return f_target - step - fast_end_hz
    if walk == "past_slow_end":
        return f_target + step - slow_end_hz
    raise ValueError(f"unknown walk {walk}")
