# Trim bench measurement tests

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from measure import (MeasureError, code_at, common_mode_range, crossings, fill_deck, first_rise, fit_tone,
                     gm_error_pct, held_logic, largest_difference, largest_excursion, packet_ratios,
                     read_before, read_blocks, read_figures, read_wrdata, swap_and_capacitance, unity_gain, value_at,
                     windows)
import ripple_fit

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


def tone(amplitude, mean, slope=0.0, phase=0.0, stop=30e-6, count=3001):
    # Sample mean + slope t + amplitude sin(2 pi 100 kHz t + phase)
    time = grid(stop, count)
    values = [mean + slope * t + amplitude * math.sin(2 * math.pi * 100e3 * t + phase) for t in time]
    return time, values


def test_fit_tone_reads_amplitude_and_mean():
    # A 30 nA tone on 2.4 uA reads 30 nA at any phase, and a drift does not leak into it
    for phase in [0.0, 1.0, math.pi / 2]:
        time, values = tone(30e-9, 2.4e-6, phase=phase)
        amplitude, mean = fit_tone(time, values, 100e3, 10e-6, 30e-6)
        assert amplitude == pytest.approx(30e-9, rel=1e-3)
        assert mean == pytest.approx(2.4e-6, rel=1e-6)
    time, values = tone(30e-9, 2.4e-6, slope=0.01)
    assert fit_tone(time, values, 100e3, 10e-6, 30e-6)[0] == pytest.approx(30e-9, rel=1e-3)
    time, values = tone(0.0, 2.4e-6, slope=0.01)
    assert fit_tone(time, values, 100e3, 10e-6, 30e-6)[0] < 1e-12
    # Twice the amplitude reads twice as much
    time, values = tone(60e-9, 2.4e-6)
    assert fit_tone(time, values, 100e3, 10e-6, 30e-6)[0] == pytest.approx(60e-9, rel=1e-3)


def test_fit_tone_refuses_bad_spans():
    time, values = tone(30e-9, 2.4e-6)
    with pytest.raises(MeasureError):
        fit_tone(time, values, 100e3, 10e-6, 25e-6)
    with pytest.raises(MeasureError):
        fit_tone(time, values, 100e3, 10e-6, 40e-6)
    with pytest.raises(MeasureError):
        fit_tone(time, values[:-1], 100e3, 10e-6, 30e-6)


def write_meters(path, amplitudes):
    # Write a wrdata table of eight meters, each 2.4 uA with its own tone
    time = grid(30e-6, 3001)
    names = [f"i(v.xloads.vm{k})" for k in range(8)]
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for t in time:
            row = [-2.4e-6 + a * math.sin(2 * math.pi * 100e3 * t) for a in amplitudes]
            handle.write(" ".join(f"{v:.12e}" for v in [t] + row) + "\n")


def test_ripple_response_in_percent_per_volt(tmp_path):
    # 1% of the current for 10 mV of supply ripple is 100 %/V, and 2% is 200 %/V
    amplitudes = [0.024e-6] * 4 + [0.048e-6] * 4
    write_meters(tmp_path / "ripple.txt", amplitudes)
    figures = ripple_fit.response(str(tmp_path / "ripple.txt"))
    assert figures[:4] == pytest.approx([100.0] * 4, rel=1e-3)
    assert figures[4:] == pytest.approx([200.0] * 4, rel=1e-3)
    with pytest.raises(MeasureError):
        ripple_fit.response(os.path.join(CASES, "wrdata_ramp.txt"))


def test_ripple_main_refuses_ripple_in_the_still_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_meters(tmp_path / "ripple.txt", [0.024e-6] * 8)
    write_meters(tmp_path / "still.txt", [0.0] * 8)
    assert ripple_fit.main() == 0
    assert "iout_ripple_pct_per_v = 100" in capsys.readouterr().out
    write_meters(tmp_path / "still.txt", [0.0] * 7 + [0.024e-6])
    with pytest.raises(MeasureError):
        ripple_fit.main()
    (tmp_path / "still.txt").unlink()
    with pytest.raises(MeasureError):
        ripple_fit.main()


LOGIC_CELL = """* logic
.subckt ab_logic vddd vss clk_int dec trim0 trim1 trim2 trim3 trim4 trim5 lock cal_en
Asar [clk_int dec]
+ [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d lock_d cal_en_d] sar_model
.model sar_model d_cosim simulation="lib.so"
Xb0 trim0_raw vss vss vddd vddd trim0 sky130_fd_sc_hd__buf_2
Xb1 trim1_raw vss vss vddd vddd trim1 sky130_fd_sc_hd__buf_2
Xb2 trim2_raw vss vss vddd vddd trim2 sky130_fd_sc_hd__buf_2
Xb3 trim3_raw vss vss vddd vddd trim3 sky130_fd_sc_hd__buf_2
Xb4 trim4_raw vss vss vddd vddd trim4 sky130_fd_sc_hd__buf_2
Xb5 trim5_raw vss vss vddd vddd trim5 sky130_fd_sc_hd__buf_2
Xlock lock_raw vss vss vddd vddd lock sky130_fd_sc_hd__buf_2
Xcal cal_en_raw vss vss vddd vddd cal_en sky130_fd_sc_hd__buf_2
.ends ab_logic
"""


def held_levels(text):
    # Map each held source's net to its level
    return {line.split()[1]: float(line.split()[3]) for line in text.splitlines()
            if line.startswith("Vheld_")}


def test_held_logic_drives_the_code_least_significant_bit_first():
    # Code 35 sets bits 0, 1 and 5, not its mirror 49
    text = held_logic(LOGIC_CELL, 35, True, 1.8)
    levels = held_levels(text)
    assert [levels[f"trim{k}_raw"] for k in range(6)] == [1.8, 1.8, 0, 0, 0, 1.8]
    assert levels["lock_raw"] == 1.8 and levels["cal_en_raw"] == 0
    assert "Asar" not in text and "d_cosim" not in text and "trim5_d" not in text
    # Every buffer stays, in its order
    buffers = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert buffers == ["Xb0", "Xb1", "Xb2", "Xb3", "Xb4", "Xb5", "Xlock", "Xcal"]
    assert held_levels(held_logic(LOGIC_CELL, 32, False, 1.6))["lock_raw"] == 0


def test_held_logic_refuses_bad_cells():
    with pytest.raises(MeasureError):
        held_logic(LOGIC_CELL.replace("Xb3 trim3_raw", "Xb3 trim3_x"), 35, True, 1.8)
    with pytest.raises(MeasureError):
        held_logic("* empty\n", 35, True, 1.8)
    with pytest.raises(MeasureError):
        held_logic(LOGIC_CELL, 64, True, 1.8)


def test_largest_difference_in_either_order():
    search = {"v(vbp)": 0.6710, "v(iout0)": 0.8160, "v(iout1)": 0.8171}
    held = {"v(vbp)": 0.6712, "v(iout0)": 0.8155, "v(iout1)": 0.8171}
    for first, second in [(search, held), (held, search)]:
        name, distance = largest_difference(first, second)
        assert name == "v(iout0)" and distance == pytest.approx(0.0005)
    with pytest.raises(MeasureError):
        largest_difference(search, {"v(vbp)": 0.6710})
    with pytest.raises(MeasureError):
        largest_difference({}, {})


DECK = """* deck
.include @header@
.param vdd=1.8 en_rise=0.5u
Vdd vdda 0 {vdd}
.control
let step = 2.5n
let ending = now + step
save @vectors@
.endc
"""


def test_fill_deck_replaces_tokens_and_values():
    print("filling a deck with two tokens and three values")
    text = fill_deck(DECK, {"header": "/corner/header.spice", "vectors": "v(a) v(b)"},
                     {"vdd": "1.6", "en_rise": "0.7u", "step": "1.25n"})
    assert ".include /corner/header.spice" in text
    assert ".param vdd=1.6 en_rise=0.7u" in text
    assert "let step = 1.25n" in text
    assert "let ending = now + step" in text
    assert "save v(a) v(b)" in text
    assert "Vdd vdda 0 {vdd}" in text


def test_fill_deck_refuses_missing_and_unfilled():
    print("refusing a missing token, an unfilled token and a missing value")
    with pytest.raises(MeasureError):
        fill_deck(DECK, {"header": "h", "vectors": "v", "netlist": "n"}, {})
    with pytest.raises(MeasureError):
        fill_deck(DECK, {"header": "h"}, {})
    with pytest.raises(MeasureError):
        fill_deck(DECK, {"header": "h", "vectors": "v"}, {"temperature": "27"})
    with pytest.raises(MeasureError):
        fill_deck(DECK + ".param vdd=2.0\n", {"header": "h", "vectors": "v"}, {"vdd": "1.6"})


def test_swap_and_capacitance_refuse_a_wrong_chip():
    print("accepting a sane held chip and refusing swap states or a capacitance far apart")
    assert swap_and_capacitance(2.0, 1.212e-12, 1.2e-12, 10.0, 3.0) == pytest.approx(1.0)
    assert swap_and_capacitance(-2.0, 1.188e-12, 1.2e-12, 10.0, 3.0) == pytest.approx(-1.0)
    for swap in [191.0, -12.0]:
        with pytest.raises(MeasureError):
            swap_and_capacitance(swap, 1.2e-12, 1.2e-12, 10.0, 3.0)
    for cap in [1.26e-12, 1.14e-12, 2.4e-12, 0.6e-12]:
        with pytest.raises(MeasureError):
            swap_and_capacitance(0.0, cap, 1.2e-12, 10.0, 3.0)
    with pytest.raises(MeasureError):
        swap_and_capacitance(0.0, 1.2e-12, 0.0, 10.0, 3.0)


def test_unity_gain_of_a_single_pole():
    print("reading the 0 dB crossing of a 380 kHz integrator")
    frequency = [1e4 * 10 ** (k / 40) for k in range(121)]
    gain = [20 * math.log10(380e3 / f) for f in frequency]
    assert unity_gain(frequency, gain) == pytest.approx(380e3, rel=1e-3)
    assert unity_gain(frequency, [-1.0] * len(frequency)) is None
    assert unity_gain(frequency, [20 * math.log10(190e3 / f) for f in frequency]) == pytest.approx(190e3, rel=1e-3)


def test_common_mode_range_around_the_centre():
    print("finding the run of levels where every channel holds its limits")
    levels = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7]
    pairs = [(300, 320), (340, 360), (370, 400), (375, 400), (380, 420), (390, 430), None]
    assert common_mode_range(levels, pairs, 334.4, 425.6, 0.4) == (0.2, 0.5)
    assert common_mode_range(levels[::-1], pairs[::-1], 334.4, 425.6, 0.4) == (0.5, 0.2)
    assert common_mode_range(levels, [(300, 320)] * 7, 334.4, 425.6, 0.4) is None
    with pytest.raises(MeasureError):
        common_mode_range(levels, pairs[:3], 334.4, 425.6, 0.4)


def test_read_blocks_of_an_appended_table(tmp_path):
    print("reading two appended blocks and refusing garbled ones")
    path = tmp_path / "table.txt"
    path.write_text(" frequency vdb(a) vdb(b)\n 1e3 2 3\n 2e3 1 2\n"
                    " frequency vdb(a) vdb(b)\n 1e3 4 5\n")
    blocks = read_blocks(str(path), ["vdb(a)", "vdb(b)"])
    assert len(blocks) == 2
    assert blocks[0]["vdb(b)"] == [3.0, 2.0] and blocks[1]["vdb(a)"] == [4.0]
    for text in [" frequency vdb(a)\n 1e3 2\n", " 1e3 2 3\n", " frequency vdb(a) vdb(b)\n 1e3 x 3\n", ""]:
        path.write_text(text)
        with pytest.raises(MeasureError):
            read_blocks(str(path), ["vdb(a)", "vdb(b)"])
    with pytest.raises(MeasureError):
        read_blocks(str(tmp_path / "missing.txt"), ["vdb(a)"])


def test_read_before_takes_the_value_ahead_of_each_strobe():
    print("reading a ramp 1 ns before the strobe after each window")
    time = [k * 1e-9 for k in range(201)]
    signal = [0.001 * k for k in range(201)]
    reference = [0.0] * 201
    spans = [(10e-9, 50e-9), (100e-9, 140e-9)]
    strobes = [70e-9, 160e-9, 190e-9]
    values = read_before(time, signal, reference, spans, strobes, 1e-9)
    assert values == pytest.approx([0.069, 0.159])
    flipped = read_before(time, reference, signal, spans, strobes, 1e-9)
    assert flipped == pytest.approx([-0.069, -0.159])
    with pytest.raises(MeasureError):
        read_before(time, signal, reference, spans, [70e-9], 1e-9)
    with pytest.raises(MeasureError):
        read_before(time, signal, reference, spans, [50.5e-9, 160e-9], 1e-9)
