import numpy as np
import pytest

from bobsled import preset


def cursors(values, samples=4):
    return np.repeat(np.asarray(values, dtype=float), samples), samples


def test_post_slices_cancel_a_known_postcursor():
    pulse, samples = cursors([0, 1.0, 0.4, 0.15, 0, 0, 0])
    best, heights = preset.choose(pulse, samples)
    assert best == 3
    assert heights[3] == pytest.approx(2 * (9 - 0.6 - 0.15 - 0.45) / 12)
    assert heights[2] == pytest.approx(2 * (10 - 2 - 0.7 - 0.3) / 12)
    assert heights[0] == pytest.approx(2 * (1 - 0.55))


def test_clean_channel_wants_no_emphasis():
    pulse, samples = cursors([0, 1.0, 0, 0, 0])
    best, heights = preset.choose(pulse, samples)
    assert best == 0 and heights[0] == pytest.approx(2.0)
    assert heights[4] < heights[1] < heights[0]


def test_height_counts_precursor_once():
    pulse, samples = cursors([0.2, 1.0, 0, 0])
    assert preset.worst_case_height(pulse, samples) == pytest.approx(1.6)


def test_rejects_garbled_response():
    pulse, samples = cursors([0, 1.0, np.nan, 0])
    with pytest.raises(ValueError):
        preset.worst_case_height(pulse, samples)
    with pytest.raises(ValueError):
        preset.bit_response(pulse, samples, 13)


def test_channel_pulse_prefers_some_emphasis():
    pulse, samples = preset.channel_pulse()
    best, heights = preset.choose(pulse, samples)
    assert 1 <= best <= 4
    assert heights[best] > heights[0]
