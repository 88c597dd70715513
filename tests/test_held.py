"""Held-node eye and bus timing"""
import numpy as np
import pytest

from ourea.measure import align_samples, change_window, held_inner_eye, samples_at
from ourea.transmitter import pattern


def held_record(offset, h1, d=50.0, noise=None):
    """Held samples of the cyclic pattern starting offset symbols in, with a post-cursor h1 and an inner level d."""
    sent = np.array(pattern())
    index = (np.arange(2 * len(sent)) + offset) % len(sent)
    values = d * sent[index] + h1 * sent[index - 1]
    if noise is not None:
        values = values + noise[:len(values)]
    return sent, values


def test_samples_at_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 10.0, 30.0])
    assert samples_at(time, wave, [0.5, 1.5]) == pytest.approx([5.0, 20.0])
    with pytest.raises(ValueError, match="outside"):
        samples_at(time, wave, [2.5])


@pytest.mark.parametrize("offset", [0, 1, 63, 126])
def test_align_samples_finds_offset(offset):
    sent, values = held_record(offset, h1=0.0)
    assert align_samples(values, sent) == offset


def test_align_samples_rejects_short_record():
    sent, values = held_record(0, h1=0.0)
    with pytest.raises(ValueError, match="fewer"):
        align_samples(values[:100], sent)


def test_held_eye_removes_the_tap():
    # A 12 mV post-cursor closes each inner eye by 2 * 3 * 12 mV without the tap, and not at all with it
    sent, values = held_record(5, h1=12.0)
    assert held_inner_eye(values, sent, 12.0).worst == pytest.approx(100.0)
    assert held_inner_eye(values, sent, 0.0).worst == pytest.approx(100.0 - 72.0)


def test_held_eye_tap_sign_matters():
    # Subtracting the tap with the wrong sign doubles the closure
    sent, values = held_record(5, h1=12.0)
    assert held_inner_eye(values, sent, -12.0).worst == pytest.approx(100.0 - 144.0)


def test_held_eye_worst_in_both_orders():
    sent, values = held_record(0, h1=0.0)
    low = values.copy()
    low[np.argmax(values == 50.0)] = 30.0          # one +1 sample 20 mV low closes the middle eye
    assert held_inner_eye(low, sent, 0.0).heights[1] == pytest.approx(80.0)
    high = values.copy()
    high[np.argmax(values == 150.0)] = 120.0       # one +3 sample 30 mV low closes the top eye more
    high[np.argmax(values == 50.0)] = 30.0
    eye = held_inner_eye(high, sent, 0.0)
    assert eye.heights == pytest.approx((100.0, 80.0, 70.0))
    assert eye.worst == pytest.approx(70.0)


def test_change_window_of_known_bus():
    edges = np.arange(0, 10) * 0.5e-9
    changes = np.concatenate([edges[:-1] + 0.1e-9, edges[:-1] + 0.3e-9])
    earliest, latest = change_window(changes, edges, 0.5e-9)
    assert earliest == pytest.approx(0.1e-9)
    assert latest == pytest.approx(0.3e-9)


def test_change_window_rejects_empty_input():
    with pytest.raises(ValueError, match="edges"):
        change_window([1e-9], [0.0], 0.5e-9)
    with pytest.raises(ValueError, match="no change"):
        change_window([], [0.0, 0.5e-9], 0.5e-9)
