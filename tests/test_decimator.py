import numpy as np
import pytest

from oromixedloop import FCLK
from oromixedloop.decimator import OUTPUT_RATE, RATIO, Decimator, cic_response, halfband_taps


@pytest.fixture(scope="module")
def decimator():
    return Decimator()


def test_output_rate_is_20_khz():
    assert RATIO == 128
    assert OUTPUT_RATE == pytest.approx(20e3)


def test_dc_gain_is_one(decimator):
    output = decimator.run(np.full(128 * 600, 0.25))
    assert output[-50:] == pytest.approx(0.25, abs=1e-6)


def test_cic_droop_at_9_khz():
    # third-order sinc of a 32-clock average: 0.9393 at 9 kHz
    assert 20 * np.log10(cic_response(9e3)) == pytest.approx(-0.544, abs=0.005)


def test_passband_flat_to_9_khz(decimator):
    ripple = decimator.passband_ripple_db()
    assert ripple < 0.05
    response = 20 * np.log10(decimator.response(np.array([100.0, 3e3, 6e3, 9e3])))
    assert np.all(np.abs(response) < 0.05)


def test_band_edge_and_stopband(decimator):
    response = 20 * np.log10(decimator.response(np.array([10e3, 11e3, 15e3])))
    assert -8 < response[0] < -4
    assert response[1] < -60 and response[2] < -90


def test_alias_rejection(decimator):
    # the worst image is the CIC's own at 80 kHz +- 9 kHz, which the later filters repeat
    rejection = decimator.alias_rejection_db()
    assert 50 < rejection < 60
    assert 20 * np.log10(cic_response(80e3 - 9e3)) == pytest.approx(-rejection, abs=1.0)


def tone_amplitude(samples, frequency, rate):
    phase = 2 * np.pi * frequency / rate * np.arange(samples.size)
    basis = np.column_stack([np.sin(phase), np.cos(phase)])
    (sine, cosine), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return np.hypot(sine, cosine)


@pytest.mark.parametrize("frequency", [1e3, 8.75e3])
def test_tone_passes_at_its_level(decimator, frequency):
    points = 128 * 2048
    cycles = round(frequency * points / FCLK)
    frequency = cycles * FCLK / points
    output = decimator.run(0.5 * np.sin(2 * np.pi * frequency / FCLK * np.arange(points)), periodic=True)
    assert output.size == points // 128
    assert tone_amplitude(output, frequency, OUTPUT_RATE) == pytest.approx(0.5, rel=0.006)


def test_image_tone_is_rejected(decimator):
    points = 128 * 2048
    image = round(77e3 * points / FCLK) * FCLK / points
    output = decimator.run(0.5 * np.sin(2 * np.pi * image / FCLK * np.arange(points)), periodic=True)
    folded = 80e3 - image
    assert tone_amplitude(output, folded, OUTPUT_RATE) < 0.5 * 10 ** (-50 / 20)


def test_halfband_structure():
    taps = halfband_taps(11, 8.0)
    assert taps[5] == pytest.approx(0.5, abs=0.01)
    assert np.all(taps[[1, 3, 7, 9]] == 0)
    assert taps.sum() == pytest.approx(1.0)
    with pytest.raises(ValueError):
        halfband_taps(13, 8.0)


def test_record_must_be_whole_outputs(decimator):
    with pytest.raises(ValueError):
        decimator.run(np.ones(1000))
