from .lock import divide_ratio, lock_flag, release_time
from .loop import COLUMNS, end_tap_record, loop_figures
from .power import average_power_mw
from .settling import settling_cycles, settling_error_pct, settling_to_cycles
from .timing import (check_period, crossings, differential_crossings, duty_cycle_pct, edge_delays, end_tap_phase,
                     lock_error_deg, settle_cycles, stage_delays, static_phase_error_ps)
from .waves import MeasureError, Waves, read_waves
