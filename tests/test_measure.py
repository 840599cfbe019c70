# Trim bench measurement tests

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from measure import (MeasureError, code_at, crossings, first_rise, gm_error_pct, largest_excursion,
                     packet_ratios, read_figures, read_wrdata, value_at, windows)

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def grid(stop, count):
    return [stop * k / (count - 1) for k in range(count)]


def test_crossings_of_a_sine():
    # Rising crossings of sin(2 pi 1 MHz t) lie at whole microseconds
    time = grid(3e-6, 3001)
    wave = [math.sin(2 * math.pi * 1e6 * t) for t in time]
    rising = crossings(time, wave, 0.0, rising=True)
    falling = crossings(time, wave, 0.0, rising=False)
    assert rising[:2] == pytest.approx([1e-6, 2e-6], abs=1e-10)
    assert falling[:2] == pytest.approx([0.5e-6, 1.5e-6], abs=1e-10)


def test_first_rise_and_value_of_a_ramp():
    # A 1 V/us ramp reaches 0.9 V at 0.9 us
    time = grid(2e-6, 21)
    ramp = [t * 1e6 for t in time]
    assert first_rise(time, ramp, 0.9) == pytest.approx(0.9e-6)
    assert value_at(time, ramp, 1.25e-6) == pytest.approx(1.25)
    with pytest.raises(MeasureError):
        value_at(time, ramp, 3e-6)
    with pytest.raises(MeasureError):
        first_rise(time, [0.0] * len(time), 0.9)


def test_code_reads_least_significant_bit_first():
    # Bits 0, 1 and 5 high give code 35, not its mirror 49
    time = [0.0, 1.0]
    high, low = [1.8, 1.8], [0.0, 0.0]
    bits = [high, high, low, low, low, high]
    assert code_at(time, bits, 0.5, 0.9) == 35


def two_packets(step, kept):
    # Build phi1s, phi2, plates and gates for packets whose share kept is left on the plates
    time, sample, transfer, plate_a, plate_b, gate_p, gate_n = [], [], [], [], [], [], []
    for period in range(2):
        start = period * 100e-9
        for offset, s, t in [(0, 0, 0), (25e-9, 1.8, 0), (35e-9, 1.8, 0), (36e-9, 0, 0),
                             (40e-9, 0, 1.8), (95e-9, 0, 1.8), (96e-9, 0, 0)]:
            time.append(start + offset)
            sample.append(s)
            transfer.append(t)
            after = offset >= 95e-9
            plate_a.append(0.4 + (kept * step if after else step) / 2)
            plate_b.append(0.4 - (kept * step if after else step) / 2)
            gate_p.append(0.4 + step / 2)
            gate_n.append(0.4 - step / 2)
    return time, sample, transfer, plate_a, plate_b, gate_p, gate_n


def test_packet_ratio_of_a_known_packet():
    # A packet that leaves 5% of Vs behind carries 0.95 of C x Vs, with either sign of step
    for step in [0.04, -0.04]:
        ratios = packet_ratios(*two_packets(step, 0.05), 0.9, 0.01, [(0.0, 1e-6)])
        assert ratios == pytest.approx([0.95, 0.95], abs=1e-6)
    ratios = packet_ratios(*two_packets(0.04, 0.5), 0.9, 0.01, [(0.0, 1e-6)])
    assert ratios == pytest.approx([0.5, 0.5], abs=1e-6)


def test_packet_ratio_needs_a_step_inside_a_span():
    with pytest.raises(MeasureError):
        packet_ratios(*two_packets(0.001, 0.05), 0.9, 0.01, [(0.0, 1e-6)])
    # The second packet alone lies inside a span that starts at 50 ns
    ratios = packet_ratios(*two_packets(0.04, 0.05), 0.9, 0.01, [(50e-9, 1e-6)])
    assert ratios == pytest.approx([0.95], abs=1e-6)
    with pytest.raises(MeasureError):
        packet_ratios(*two_packets(0.04, 0.05), 0.9, 0.01, [(2e-6, 3e-6)])


def test_largest_excursion_takes_either_sign():
    # Peaks of +80 mV and -120 mV in either order give 120 mV
    time = [k * 1e-9 for k in range(10)]
    reference = [0.7] * 10
    upward_first = [0.7, 0.78, 0.7, 0.58, 0.7, 0.7, 0.7, 0.7, 0.7, 0.7]
    downward_first = [0.7, 0.58, 0.7, 0.78, 0.7, 0.7, 0.7, 0.7, 0.7, 0.7]
    for output in [upward_first, downward_first]:
        assert largest_excursion(time, output, reference, [(0.0, 5e-9)]) == pytest.approx(0.12)
    # An excursion outside the window does not count
    late = [0.7] * 6 + [1.5] + [0.7] * 3
    assert largest_excursion(time, late, reference, [(0.0, 5e-9)]) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        largest_excursion(time, late, reference, [])


def test_windows_pair_starts_with_ends():
    # Two windows, a stray start inside the second, and a start with no end
    spans = windows([1.0, 5.0, 6.0, 9.0], [3.0, 7.0])
    assert spans == [(1.0, 3.0), (5.0, 7.0)]
    assert windows([], [3.0]) == []


def test_gm_error_against_f_times_c():
    # 12 uS against 10 MHz x 1.2 pF is exact, 24 uS is 100% high and 6 uS 50% low
    assert gm_error_pct(12e-6, 10e6, 1.2e-12) == pytest.approx(0.0, abs=1e-9)
    assert gm_error_pct(24e-6, 10e6, 1.2e-12) == pytest.approx(100.0)
    assert gm_error_pct(6e-6, 10e6, 1.2e-12) == pytest.approx(-50.0)
    with pytest.raises(MeasureError):
        gm_error_pct(-1e-6, 10e6, 1.2e-12)


def test_read_figures_from_a_log():
    text = "ugf_khz = 381.2\nnoise\nugf_khz = 379.0\ncap_f = 1.2e-12\n"
    figures = read_figures(text, ["ugf_khz", "cap_f"])
    assert figures["ugf_khz"] == [381.2, 379.0]
    assert figures["cap_f"] == [1.2e-12]
    with pytest.raises(MeasureError):
        read_figures(text, ["gm_locked_s"])
    with pytest.raises(MeasureError):
        read_figures("cap_f = garbled\n", ["cap_f"])
    with pytest.raises(MeasureError):
        read_figures("cap_f = nan\n", ["cap_f"])


def test_read_wrdata_case():
    wave = read_wrdata(os.path.join(CASES, "wrdata_ramp.txt"), ["v(a)", "v(b)"])
    assert wave["time"][-1] == pytest.approx(1e-6)
    assert first_rise(wave["time"], wave["v(a)"], 0.9) == pytest.approx(0.5e-6)


def test_read_wrdata_refuses_bad_tables(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(str(tmp_path / "absent.txt"), ["v(a)"])
    with pytest.raises(MeasureError):
        read_wrdata(os.path.join(CASES, "wrdata_ramp.txt"), ["v(c)"])
    with pytest.raises(MeasureError):
        read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"), ["v(a)"])
    with pytest.raises(MeasureError):
        read_wrdata(os.path.join(CASES, "wrdata_short_row.txt"), ["v(a)"])
