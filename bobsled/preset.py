"""De-emphasis preset with the largest far-end eye, from the channel's linear pulse response."""

import numpy as np

from bobsled import channel

SLICES = 12
POST_SLICES = range(0, 5)


def bit_response(pulse, samples_per_ui, post_slices):
    """Pulse response of one main bit with post_slices slices taking the inverted, delayed stream."""
    if not 0 <= post_slices <= SLICES:
        raise ValueError("post slices must be between 0 and the slice count")
    pulse = np.asarray(pulse, dtype=float)
    main = (SLICES - post_slices) / SLICES
    post = np.zeros_like(pulse)
    post[samples_per_ui:] = pulse[:-samples_per_ui]
    return main * pulse - post_slices / SLICES * post


def worst_case_height(response, samples_per_ui):
    """Inner eye height per unit swing by peak distortion, at the best phase."""
    response = np.asarray(response, dtype=float)
    if response.size < 2 * samples_per_ui or not np.all(np.isfinite(response)):
        raise ValueError("response is too short or not finite")
    best = -np.inf
    for phase in range(samples_per_ui):
        cursors = response[phase::samples_per_ui]
        main = int(np.argmax(cursors))
        isi = np.sum(np.abs(cursors)) - np.abs(cursors[main])
        best = max(best, 2 * (cursors[main] - isi))
    return best


def choose(pulse, samples_per_ui):
    """Preset (post slices 0 to 4) with the largest worst-case eye, and every preset's height."""
    heights = {n: worst_case_height(bit_response(pulse, samples_per_ui, n), samples_per_ui) for n in POST_SLICES}
    return max(heights, key=heights.get), heights


def channel_pulse(ui=500e-12, step=5e-12, edge=40e-12):
    """One-UI pulse through pads and channel between 50 ohm ends (unit open-circuit swing)."""
    _, voltage = channel.pulse_response(width=ui, edge=edge, step=step, pad_capacitance=channel.PAD_CAPACITANCE,
                                        before=1e-9)
    return voltage[: int(round(40 * ui / step))], int(round(ui / step))
