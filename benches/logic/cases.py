"""Names of the logic bench's cases, in the order they run."""

CASES = [
    "reset_unknown_outputs",
    "bringup_tt", "bringup_ss", "bringup_ff",
    "pd_offset_plus", "pd_offset_minus", "pd_offset_walk", "setpath_late", "setpath_early", "pd_noisy",
    "boundary_tt_below", "boundary_tt_above", "boundary_ss_below", "boundary_ss_above",
    "boundary_ff_below", "boundary_ff_above",
    "line_sweep",
    "trim_plus", "trim_minus", "trim_stuck_high", "trim_stuck_low", "trim_range", "trim_dither", "trim_restart",
    "trim_in_recal",
    "line_short", "nc_below_4", "setpath_far_late",
    "zq_open", "zq_short", "comparator_stuck_high", "comparator_stuck_low",
    "comparator_offset_plus", "comparator_offset_minus",
    "timeout_reset", "timeout_impedance", "timeout_delay_line", "timeout_taps", "timeout_margin",
    "recal_success", "recal_failure", "recal_idle_exit",
    "override_readback", "codes_wait_for_idle", "register_out_of_range", "reset_mid_training",
    "prbs7", "prbs15", "post_stream", "electrical_idle", "idle_latency",
]
