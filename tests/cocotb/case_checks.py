TARGET_CODE = 8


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
