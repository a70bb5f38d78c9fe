"""Names of the logic bench's cases, in the order they run."""

CASES = [
    "reset_unknown_outputs",
    "bringup_tt", "bringup_ss", "bringup_ff",
    "pd_offset_plus", "pd_offset_minus", "pd_offset_walk", "setpath_late", "setpath_early", "pd_noisy",
    "line_sweep",
    "line_short", "nc_below_4", "setpath_far_late",
    "zq_open", "zq_short", "comparator_stuck_high", "comparator_stuck_low",
    "comparator_offset_plus", "comparator_offset_minus",
    "timeout_reset", "timeout_impedance", "timeout_delay_line", "timeout_taps",
    "recal_success", "recal_failure", "recal_idle_exit",
    "override_readback", "register_out_of_range", "reset_mid_training",
    "prbs7", "prbs15", "post_stream", "electrical_idle",
]
