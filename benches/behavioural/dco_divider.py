import pathlib

PERIOD_EDGES = 32
EVENT_DELAY = 1e-12


# DIVIDER STATES

def output_states(timing):
    """ckr and ckr_late before the retimer's delay, after each DCO edge since release.

    Edge numbers follow the fit: first_edge is the DCO edge whose delay gives the first
    true ckr rise, the other outputs move a fixed number of edges after it, and the
    false pulse rises and falls on its own edges. States first_edge to first_edge + 31
    repeat.
    """
    first = timing["first_edge"]
    moves = {"fall": ("ckr", 0), "late_rise": ("ckr_late", 1), "late_fall": ("ckr_late", 0)}
    for key in moves:
        if not 0 < timing[key][0] < PERIOD_EDGES:
            raise ValueError(f"{key} is {timing[key][0]} DCO edges after the first ckr edge")
    if first < 1:
        raise ValueError("the first ckr edge must follow the release")
    false = (timing["false_rise"], timing["false_fall"])
    if false != (0, 0) and not 0 < false[0] < false[1] < first:
        raise ValueError(f"the false ckr pulse (edges {false[0]} to {false[1]}) must end before edge {first}")

    level = {"ckr": 0, "ckr_late": 0}
    states = [(0, 0)]
    for edge in range(1, first + 2 * PERIOD_EDGES):
        if edge == false[0]:
            level["ckr"] = 1
        if edge == false[1]:
            level["ckr"] = 0
        if edge >= first:
            cycle = (edge - first) % PERIOD_EDGES
            if cycle == 0:
                level["ckr"] = 1
            for key, (name, value) in moves.items():
                if cycle == timing[key][0]:
                    level[name] = value
        states.append((level["ckr"], level["ckr_late"]))
    # the second pass over a period holds the levels carried over from the first
    return states[:first] + states[first + PERIOD_EDGES:first + 2 * PERIOD_EDGES]


def state_file(timing):
    states = output_states(timing)
    first = timing["first_edge"]
    lines = ["* DCO edges since the divider's release: state, ckr, ckr_late, unused input, next state"]
    for state, (ckr, late) in enumerate(states):
        following = state + 1 if state + 1 < len(states) else first
        lines.append(f"{state} {ckr}s {late}s x -> {following}")
    return "\n".join(lines) + "\n"


# DECK TEXT

def model_delay(value, ramp=0.0):
    """Delay that puts a behavioural edge at its fitted half-supply crossing, less the
    event delays ahead of it and half the bridge ramp that follows."""
    return max(value - 2 * EVENT_DELAY - ramp / 2, EVENT_DELAY)


def deck_lines(table, timing, states, ramps, resistance, vdd):
    """SPICE lines of the behavioural DCO, divider and retimer.

    Reads the logic's fine lines d_fine0 to d_fine62 and div_rst d_div_rst, and drives
    the TDC pins ckr and ckr_late.
    """
    lines = [f"d_fine{k}" for k in range(len(table) - 1)]
    analog = [f"fine_level{k}" for k in range(len(lines))]
    codes = " ".join(str(k) for k in range(len(table)))
    frequencies = " ".join(f"{f:.1f}" for f in table)
    return f"""* BEHAVIOURAL DCO
* Its frequency is the fitted table at the count of fine lines on. The count reaches
* the oscillator's control as a voltage in units, with edges short against a cycle.
afine [{' '.join(lines)}] [{' '.join(analog)}] fine_level
.model fine_level dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise={EVENT_DELAY} t_fall={EVENT_DELAY})
bcontrol control 0 v = {' + '.join(f'v({name})' for name in analog)}
adco control d_dco oscillator
.model oscillator d_osc(cntl_array=[{codes}] freq_array=[{frequencies}] duty_cycle=0.5 init_phase=0
+ rise_delay={EVENT_DELAY} fall_delay={EVENT_DELAY})

* DIVIDER
* The divider counts DCO edges from the crossing of its reset input, and each output
* moves its fitted delay after the DCO edge that the divider counted for it.
arelease d_div_rst d_divider_reset release_delay
.model release_delay d_buffer(rise_delay={model_delay(timing['release_delay']):.4e} fall_delay={model_delay(timing['release_delay']):.4e})
adivider [d_unused] d_dco d_divider_reset [d_ckr_early d_ckr_late_early] divider
.model divider d_state(clk_delay={EVENT_DELAY} reset_delay={EVENT_DELAY} state_file="{states}" reset_state=0)
aunused d_unused divider_input
.model divider_input d_pulldown(load=1e-15)
aretime_ckr d_ckr_early d_dco_ckr ckr_delay
.model ckr_delay d_buffer(rise_delay={model_delay(timing['rise_latency'], ramps[0]):.4e} fall_delay={model_delay(timing['fall'][1], ramps[1]):.4e})
aretime_late d_ckr_late_early d_dco_ckr_late late_delay
.model late_delay d_buffer(rise_delay={model_delay(timing['late_rise'][1], ramps[0]):.4e} fall_delay={model_delay(timing['late_fall'][1], ramps[1]):.4e})

* RETIMER OUTPUT
* ckr and ckr_late reach the TDC pins with the retimer's fitted edges, through its
* output's switching resistance.
aretimer [d_dco_ckr d_dco_ckr_late] [ckr_source ckr_late_source] retimer_drive
.model retimer_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15 t_rise={ramps[0]:.4e} t_fall={ramps[1]:.4e})
rckr ckr_source ckr {resistance:.1f}
rckr_late ckr_late_source ckr_late {resistance:.1f}
"""


def write_states(folder, timing):
    path = pathlib.Path(folder) / "divider_states.txt"
    path.write_text(state_file(timing))
    return path
