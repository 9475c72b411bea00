# ----------------------------------------------------------------------------
# tests/test_model_fit.py : known-answer tests of the model parameter fits
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import model_fit
from measure.waves import WaveError

VDD = 1.8


# ---------------------------------------------------------------- echoed rows

def test_tagged_rows():
    text = "noise\nrow 1 2\nrow 3 4e-3\nother 5 6\n"
    assert model_fit.tagged(text, "row", 2).tolist() == [[1.0, 2.0], [3.0, 0.004]]


@pytest.mark.parametrize("text", ["row 1\n", "nothing here\n", "row 1 nan\n"])
def test_tagged_rows_fail(text):
    with pytest.raises(WaveError):
        model_fit.tagged(text, "row", 2)


# ---------------------------------------------------------------- tracking network

def track_log(conductance, capacitance):
    """AC lines as model_track.sp echoes them, from a known switch and capacitance."""
    omega = 2 * math.pi * model_fit.TRACK_HZ
    lines = ["capacitance 2.2e-12 2.5e-13"]
    for level in np.arange(-0.45, 0.46, 0.05):
        for share in (0.82, 0.86, 0.90, 0.94):
            vgs = share * VDD
            row = [level, vgs]
            for offset in (level, -level):
                resistance = 1 / conductance(offset, vgs - model_fit.VGS_REFERENCE * VDD)
                cap = capacitance(offset)
                response = 1 / (1 + 1j * omega * (model_fit.SOURCE_OHM + resistance) * cap)
                row += [response.real, response.imag]
            row += [-omega * capacitance(level), -omega * capacitance(-level)]
            lines.append("differential " + " ".join(f"{value:.12e}" for value in row))
    return "\n".join(lines)


def test_track_fit_recovers_the_time_constant():
    def conductance(offset, drive):
        return 5.7e-3 - 3e-3 * offset + 4e-4 * offset ** 2 + 2e-2 * drive

    def capacitance(offset):
        return 1.25e-12 - 6e-15 * offset + 2e-15 * offset ** 2

    track = model_fit.fit_track(track_log(conductance, capacitance), VDD)
    assert track["c_top"] == pytest.approx(1.1e-12)
    assert track["c_s"] == pytest.approx(1e-12)
    for half in track["halves"].values():
        assert half["tau_error"] < 0.05e-12
        assert half["tau_middle"] == pytest.approx((1e3 + 1 / 5.7e-3) * 1.25e-12, rel=2e-3)


def test_track_fit_rejects_a_lead():
    text = track_log(lambda offset, drive: 5e-3, lambda offset: 1.2e-12)
    flipped = []
    for line in text.splitlines():
        words = line.split()
        if words[0] == "differential":
            words[3] = words[3].lstrip("-") if words[3].startswith("-") else "-" + words[3]
        flipped.append(" ".join(words))
    with pytest.raises(WaveError):
        model_fit.fit_track("\n".join(flipped), VDD)


# ---------------------------------------------------------------- amplifier

def amplifier_inputs(gain=5000.0, cubic=2e-6):
    output = np.linspace(-1.6, 1.6, 401)
    need = output / gain + cubic * output ** 3
    transfer = np.column_stack([need, 0.9 + output / 2, 0.9 - output / 2])
    frequency = np.logspace(3, 9, 121)
    response = gain / (1 + 1j * frequency / 2e3)
    ac = np.column_stack([frequency, response.real, response.imag, np.full(frequency.size, 1e-13)])
    noise = np.column_stack([frequency, np.full(frequency.size, 10e-9)])
    log = "dc cm_to_dm 1e-9 0.95 0.9 0.9\nslew 6e6\n"
    return log, transfer, ac, noise


def test_amplifier_fit():
    log, transfer, ac, noise = amplifier_inputs()
    amplifier = model_fit.fit_amplifier(log, transfer, ac, noise, 1e-12, 1.1e-12, 300.0)
    assert amplifier["dc_gain"] == pytest.approx(5000, rel=0.02)
    assert amplifier["need"][1] == pytest.approx(1 / 5000, rel=1e-3)
    assert amplifier["need"][3] == pytest.approx(2e-6, rel=1e-2)
    beta = 1e-12 / 1.2e-12
    assert amplifier["beta"] == pytest.approx(beta)
    assert amplifier["unity_hz"] == pytest.approx(1e7, rel=0.05)
    assert amplifier["cm_to_dm"] == pytest.approx(2e-8)
    assert amplifier["noise_sampled"] == pytest.approx(math.sqrt(model_fit.BOLTZMANN * 300 / (beta * 1e-12)))


def test_amplifier_fit_needs_a_crossing():
    log, transfer, ac, noise = amplifier_inputs(gain=1.0)
    with pytest.raises(WaveError):
        model_fit.fit_amplifier(log, transfer, ac, noise, 1e-12, 1.1e-12, 300.0)
