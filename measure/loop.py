from .power import average_power_mw
from .timing import (differential_crossings, duty_cycle_pct, end_tap_phase, lock_error_deg, settle_cycles,
                     stage_delays, static_phase_error_ps)
from .waves import MeasureError

TAPS = [f"tap{index}" for index in range(9)]
COLUMNS = ["clk_p", "clk_n"] + [f"{tap}_{side}" for tap in TAPS for side in "pn"] + ["strobe", "supply_v", "supply_i"]


def rising_edges(waves, name, hysteresis):
    return differential_crossings(waves.time, waves[f"{name}_p"], waves[f"{name}_n"], "rise", hysteresis)


def end_tap_record(waves, fref, hysteresis=0.02):
    return end_tap_phase(rising_edges(waves, "tap0", hysteresis), rising_edges(waves, "tap8", hysteresis), fref)


def loop_figures(waves, fref, vdd, window=16, settle_bound=5.0, hysteresis=0.02, logic_power_mw=None):
    """Figures of a loop run as (name, value) pairs, and (name, reason) for each that failed."""
    figures, failures = [], []

    def attempt(names, compute):
        try:
            values = compute()
        except MeasureError as error:
            failures.extend((name, str(error)) for name in names)
            return
        figures.extend(zip(names, values))

    # end tap phase
    record = None
    try:
        record = end_tap_record(waves, fref, hysteresis)
    except MeasureError as error:
        failures.extend((name, str(error)) for name in
                        ("cycles", "tap0_period_ps", "lock_error_deg", "spe_ps", "phase_error_mean_ps", "settle_cycles"))
    if record is not None:
        figures.append(("cycles", len(record.error_deg)))
        figures.append(("tap0_period_ps", record.measured_period * 1e12))
        attempt(["lock_error_deg"], lambda: [lock_error_deg(record.error_deg, window)])

        # the row is one-sided, so the magnitude goes first and the sign separately
        def static_error():
            signed = static_phase_error_ps(record, window)
            return [abs(signed), signed]

        attempt(["spe_ps", "phase_error_mean_ps"], static_error)
        attempt(["settle_cycles"], lambda: [settle_cycles(record.error_deg, settle_bound)])

    # stage delays
    stage_names = ["delay_clk_tap0_ps"] + [f"delay_{first}_{second}_ps" for first, second in zip(TAPS[:-1], TAPS[1:])]
    attempt(stage_names, lambda: [delay * 1e12 for delay in
                                  stage_delays([rising_edges(waves, name, hysteresis) for name in ["clk"] + TAPS], window)])

    # strobe duty
    attempt(["duty_pct"], lambda: [duty_cycle_pct(waves.time, waves["strobe"], vdd / 2, window, hysteresis)])

    # supply power over whole reference cycles
    def power():
        edges = rising_edges(waves, "tap0", hysteresis)
        if len(edges) < window + 1:
            raise MeasureError(f"power: {max(len(edges) - 1, 0)} reference cycles, {window} are needed")
        analog = average_power_mw(waves.time, waves["supply_v"], waves["supply_i"], edges[-window - 1], edges[-1])
        return [analog] if logic_power_mw is None else [analog, analog + logic_power_mw]

    attempt(["analog_power_mw"] if logic_power_mw is None else ["analog_power_mw", "power_mw"], power)
    return figures, failures
