import copy
import math

import numpy as np
import pytest

from model import sar10

UNIT = 6.32e-15
LSB = 2.5 / 1024


def ideal():
    return {
        "vdd": 3.3, "vref": 2.5, "vmid_v": 1.25, "temp_c": 27.0,
        "buffer": {"vin": [0.05, 3.2], "vout": [0.05, 3.2]},
        "tracking": {"vin": [0.15, 2.35], "tau_s": [7e-9, 7e-9], "offset_v": [0.0, 0.0]},
        "memory": {"vprev": [0.1, 2.4], "vnew": [2.4, 0.1], "error_v": [0.0, 0.0]},
        "cdac": {"weights_f": [UNIT * 2 ** k for k in range(9, -1, -1)], "dummy_f": UNIT, "top_f": 0.1e-12},
        "comparator": {"noise_v": 0.0, "noise_estimate": True},
        "trim": {"residual_v": 0.0, "attenuation": 1.0},
    }


def quiet(params):
    """No comparator noise and no kT/C: the tests' known answers are deterministic."""
    converter = sar10.Converter(params)
    converter.ktc = 0.0
    return converter


def test_ideal_converter_codes_and_errors():
    converter = quiet(ideal())
    # 0.1 V is 40.96 LSB: code 40, error +0.54
    assert converter.code_error(0.1)[0] == pytest.approx(40.5 - 40.96)
    assert converter.convert(np.array([0.0, LSB * 0.99, LSB * 1.01, 2.5 - LSB * 0.5]))[-1] == 1023
    assert list(converter.convert(np.array([LSB * 0.99, LSB * 1.01]))) == [0, 1]


def test_ideal_linearity_is_zero():
    inl, dnl = quiet(ideal()).linearity()
    assert np.max(np.abs(inl)) < 0.05
    assert np.max(np.abs(dnl)) < 0.05


def test_ideal_sndr_is_quantisation():
    converter = quiet(ideal())
    codes, _ = converter.sine(noise=False)
    result = sar10.spectrum(codes)
    # 6.02 N + 1.76 at full scale, less 1 dB
    assert result["sndr_db"] == pytest.approx(60.96, abs=0.3)
    assert result["enob"] == pytest.approx(9.83, abs=0.05)


def test_msb_one_lsb_heavy_gives_dnl_plus_one_at_mid():
    params = ideal()
    params["cdac"]["weights_f"][0] += UNIT
    inl, dnl = quiet(params).linearity()
    # the code 511 -> 512 transition moves up by one LSB: code 511 twice as wide
    k = int(np.argmax(dnl))
    assert k == 510
    assert dnl[k] == pytest.approx(1.0, abs=0.1)
    assert np.min(dnl) > -0.2


def test_residual_sign_moves_codes_down():
    params = ideal()
    params["trim"]["residual_v"] = 2 * LSB
    assert quiet(params).code_error(1.0)[0] == pytest.approx(quiet(ideal()).code_error(1.0)[0] - 2, abs=1e-9)


def test_vmid_high_reads_as_negative_offset():
    params = ideal()
    params["vmid_v"] = 1.25 + 3 * LSB
    assert quiet(params).code_error(2.0)[0] == pytest.approx(quiet(ideal()).code_error(2.0)[0] - 3, abs=1e-9)


def test_buffer_error_calibrated_at_mid_only():
    params = ideal()
    # a gain error of +1 %: at mid-scale it is calibrated away, at 2.4 V it reads +1 % of 1.15 V, 4.7 LSB
    params["buffer"]["vout"] = [1.25 + 1.01 * (v - 1.25) for v in params["buffer"]["vin"]]
    assert quiet(params).code_error(1.25)[0] == quiet(ideal()).code_error(1.25)[0]
    high = quiet(params).code_error(2.4)[0] - quiet(ideal()).code_error(2.4)[0]
    low = quiet(params).code_error(0.1)[0] - quiet(ideal()).code_error(0.1)[0]
    assert high == pytest.approx(0.01 * 1.15 / LSB, abs=1)
    assert low == pytest.approx(-0.01 * 1.15 / LSB, abs=1)


def test_tracking_delay_change_makes_distortion():
    # tau from 4 to 12 ns over 2.2 V: a second harmonic of amplitude (dtau / dv) A^2 omega / 2, 1.25 mV rms
    params = ideal()
    params["tracking"]["tau_s"] = [4e-9, 12e-9]
    flat = sar10.spectrum(quiet(ideal()).sine(noise=False)[0])["sndr_db"]
    sloped = sar10.spectrum(quiet(params).sine(noise=False)[0])["sndr_db"]
    amplitude = 10 ** (-1 / 20) * 1.25
    omega = 2 * math.pi * 250e3 * 2039 / 4096
    quant = LSB / math.sqrt(12)
    distortion = 8e-9 / 2.2 * amplitude * amplitude * omega / 2 / math.sqrt(2)
    expected = 20 * math.log10(amplitude / math.sqrt(2) / math.hypot(quant, distortion))
    assert sloped < flat - 4.0
    assert sloped == pytest.approx(expected, abs=0.7)


def test_comparator_noise_lowers_sndr():
    # 0.5 mV at the comparator behind an attenuation of 0.5 is 1 mV at the input
    params = ideal()
    params["comparator"]["noise_v"] = 0.5e-3
    params["trim"]["attenuation"] = 0.5
    converter = sar10.Converter(params, seed=3)
    sndr = sar10.spectrum(converter.sine()[0])["sndr_db"]
    amplitude = 10 ** (-1 / 20) * 1.25
    expected = 20 * math.log10(amplitude / math.sqrt(2) / math.hypot(LSB / math.sqrt(12), 1e-3))
    assert sndr == pytest.approx(expected, abs=1.0)


def test_spectrum_known_tone_and_harmonic():
    n = np.arange(4096)
    x = 100 * np.sin(2 * math.pi * 2039 * n / 4096) + 1 * np.sin(2 * math.pi * 17 * n / 4096)
    result = sar10.spectrum(x)
    assert result["sndr_db"] == pytest.approx(40.0, abs=0.01)
    assert result["sfdr_db"] == pytest.approx(40.0, abs=0.01)


def test_spectrum_nyquist_bin_counts_once():
    n = np.arange(4096)
    x = 100 * np.sin(2 * math.pi * 2039 * n / 4096) + 1 * np.cos(math.pi * n)
    # a full-amplitude tone at fs/2 holds twice the power of a sine of the same amplitude
    assert sar10.spectrum(x)["sndr_db"] == pytest.approx(20 * math.log10(100 / math.sqrt(2)), abs=0.01)


@pytest.mark.parametrize("path", [("cdac", "weights_f"), ("buffer", "vout"), ("trim", "residual_v"),
                                  ("comparator", "noise_v"), ("memory", "error_v"), ("vmid_v",),
                                  ("trim", "attenuation")])
def test_missing_parameter_fails(path):
    params = ideal()
    table = params
    for key in path[:-1]:
        table = table[key]
    del table[path[-1]]
    with pytest.raises(sar10.ModelError):
        sar10.Converter(params)


def test_garbled_parameters_fail():
    for change in (lambda p: p["cdac"].update(weights_f=[1e-15] * 9),
                   lambda p: p["buffer"].update(vout=[0.05]),
                   lambda p: p["buffer"].update(vin=[0.05, 0.05], vout=[0.05, 0.05]),
                   lambda p: p["tracking"].update(tau_s=[float("nan"), 7e-9]),
                   lambda p: p["comparator"].update(noise_v=-1e-3),
                   lambda p: p["trim"].update(attenuation=0.0),
                   lambda p: p["trim"].update(attenuation=1.5)):
        params = copy.deepcopy(ideal())
        change(params)
        with pytest.raises(sar10.ModelError):
            sar10.Converter(params)
    with pytest.raises(sar10.ModelError):
        sar10.spectrum([1.0, 2.0])


def test_memory_error_follows_the_step_sign():
    params = ideal()
    params["memory"] = {"vprev": [2.4, 1.25, 0.1], "vnew": [0.1, 1.25, 2.4], "error_v": [-3 * LSB, 0.0, 2 * LSB]}
    up = quiet(params).code_error(2.4, previous=0.1)[0] - quiet(ideal()).code_error(2.4)[0]
    down = quiet(params).code_error(0.1, previous=2.4)[0] - quiet(ideal()).code_error(0.1)[0]
    assert up == pytest.approx(2, abs=1e-9)
    assert down == pytest.approx(-3, abs=1e-9)
    assert quiet(params).code_error(1.0, previous=1.0)[0] == quiet(ideal()).code_error(1.0)[0]


def test_ktc_noise_known_answer():
    # 1023 units of 6.32 fF in the bits, one in the dummy and 0.1 pF of top plate at 300.15 K:
    # sqrt(kT / Ctotal) x Ctotal / Csampled
    params = ideal()
    sampled = 1024 * UNIT
    total = sampled + 0.1e-12
    expected = math.sqrt(1.380649e-23 * 300.15 / total) * total / sampled
    assert sar10.Converter(params).ktc == pytest.approx(expected, rel=1e-9)
    assert 1e6 * expected == pytest.approx(25.5, abs=0.1)
    params["temp_c"] = -40.0
    assert sar10.Converter(params).ktc == pytest.approx(expected * math.sqrt(233.15 / 300.15), rel=1e-9)


def test_sine_memory_comes_from_the_previous_sample():
    # a memory error of 20 mV a volt of step: near Nyquist each sample's step from the one before it differs from
    # its step to the one after it, so the codes show which neighbour the model took
    params = ideal()
    params["memory"] = {"vprev": [0.1, 2.4], "vnew": [2.4, 0.1], "error_v": [2.3 * 20e-3, -2.3 * 20e-3]}
    codes, v = quiet(params).sine(noise=False)
    n = np.arange(sar10.RECORD)
    amplitude = 10 ** (sar10.LEVEL_DBFS / 20) * 1.25
    omega = 2 * math.pi * sar10.CYCLES / sar10.RECORD
    before = 1.25 + amplitude * np.sin(omega * (n - 1))
    slope = amplitude * omega * sar10.SAMPLE_RATE * np.cos(omega * n)
    expected = quiet(ideal()).convert(v - 7e-9 * slope + 20e-3 * (v - before))
    assert np.array_equal(codes, expected)
    after = 1.25 + amplitude * np.sin(omega * (n + 1))
    assert not np.array_equal(codes, quiet(ideal()).convert(v - 7e-9 * slope + 20e-3 * (v - after)))
