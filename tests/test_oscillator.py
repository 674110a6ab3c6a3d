import math
import os
import re

import numpy as np
import pytest

from model import bench
from model import oscillator as osc


def lc_tank(inductance, capacitance, series=0.0, parallel=None, low=2.0e9, high=3.2e9, points=61):
    frequency = np.linspace(low, high, points)
    omega = 2 * math.pi * frequency
    y = 1j * omega * capacitance + 1 / (series + 1j * omega * inductance)
    if parallel:
        y = y + 1 / parallel
    return osc.Tank(osc.admittance_network(frequency, y))


def write_table(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


# tank

def test_ideal_lc_frequency():
    inductance, capacitance = 3.3e-9, 1.23e-12
    expected = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    assert lc_tank(inductance, capacitance).zero_phase() == pytest.approx(expected, rel=1e-5)


def test_lossy_tank_sits_low_by_half_inverse_q_squared():
    inductance, capacitance, quality = 3.3e-9, 1.23e-12, 10.0
    ideal = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    series = 2 * math.pi * ideal * inductance / quality
    shift = 1 - lc_tank(inductance, capacitance, series).zero_phase() / ideal
    assert shift == pytest.approx(1 / (2 * quality ** 2), rel=0.05)
    assert shift == pytest.approx(1 - math.sqrt(1 - 1 / quality ** 2), rel=1e-3)


def test_parallel_tank_quality_and_resistance():
    inductance, capacitance, resistance = 3.3e-9, 1.23e-12, 800.0
    tank = lc_tank(inductance, capacitance, parallel=resistance)
    f0 = tank.zero_phase()
    assert tank.parallel_resistance(f0) == pytest.approx(resistance, rel=1e-6)
    assert tank.quality(f0) == pytest.approx(resistance * math.sqrt(capacitance / inductance), rel=1e-3)


def test_extra_capacitance_lowers_the_frequency():
    inductance, capacitance = 3.3e-9, 1.0e-12
    f0 = lc_tank(inductance, capacitance).zero_phase(extra_capacitance=0.2e-12)
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(inductance * 1.2e-12)), rel=1e-5)


def test_tank_without_resonance_in_the_sweep_raises():
    with pytest.raises(osc.ModelError):
        lc_tank(3.3e-9, 3.0e-12).zero_phase()


# core and the oscillation

def linear_core(code, frequency, g0, slope, c_per_volt):
    amplitude = np.linspace(0.2, 1.7, 7)
    conductance = -g0 + slope * amplitude
    capacitance = c_per_volt * amplitude
    admittance = conductance + 2j * math.pi * frequency * capacitance
    return osc.CoreRun(code, frequency, amplitude, admittance)


def test_oscillation_solves_swing_and_frequency():
    inductance, capacitance, resistance = 3.3e-9, 1.0e-12, 1000.0
    tank = lc_tank(inductance, capacitance, parallel=resistance)
    core = osc.Core(linear_core(0, 2.7e9, 3e-3, 2e-3, 0.1e-12),
                    linear_core(15, 2.3e9, 3e-3, 2e-3, 0.1e-12))
    solution = osc.oscillation(tank, core, 7)
    assert solution.amplitude == pytest.approx(1.0, rel=1e-4)
    expected = 1 / (2 * math.pi * math.sqrt(inductance * 1.1e-12))
    assert solution.frequency == pytest.approx(expected, rel=1e-5)


def test_core_interpolates_linearly_in_code():
    core = osc.Core(linear_core(0, 2.7e9, 3e-3, 2e-3, 0.0),
                    linear_core(15, 2.3e9, 1.5e-3, 2e-3, 0.0))
    assert core.conductance(1.0, 5) == pytest.approx(-0.5e-3)
    assert core.conductance(1.0, 0) == pytest.approx(-1e-3)
    assert core.conductance(1.0, 15) == pytest.approx(0.5e-3)


def test_core_outside_driven_amplitudes_raises():
    core = osc.Core(linear_core(0, 2.7e9, 3e-3, 2e-3, 0.0),
                    linear_core(15, 2.3e9, 3e-3, 2e-3, 0.0))
    with pytest.raises(osc.ModelError):
        core.conductance(1.9, 3)


def test_swing_beyond_driven_runs_raises():
    tank = lc_tank(3.3e-9, 1.0e-12, parallel=1000.0)
    core = osc.Core(linear_core(0, 2.7e9, 6e-3, 2e-3, 0.0),
                    linear_core(15, 2.3e9, 6e-3, 2e-3, 0.0))
    with pytest.raises(osc.ModelError):
        osc.oscillation(tank, core, 4)


# search

def ladder(counts):
    """Frequencies whose window counts are given, code by code."""
    return [count * osc.REFERENCE * osc.DIVIDE / osc.WINDOW for count in counts]


def test_window_count_at_target():
    assert osc.window_count(2.5e9) == pytest.approx(64.0, abs=1e-12)


def test_count_between_63_and_64_gives_two_codes():
    frequencies = ladder([70.6 - code for code in range(16)])
    assert osc.search(frequencies, "floor") == 6
    assert osc.search(frequencies, "ceil") == 7
    assert osc.reachable_codes(frequencies) == [6, 7]


def test_count_above_64_gives_one_code():
    frequencies = ladder([64.3 + 1.5 * (7 - code) for code in range(16)])
    assert osc.search(frequencies, "floor") == 7
    assert osc.search(frequencies, "ceil") == 7
    assert osc.reachable_codes(frequencies) == [7]


def test_targets_outside_the_bank_end_on_the_ends():
    assert osc.search(list(np.linspace(3.0e9, 2.6e9, 16))) == 15
    assert osc.search(list(np.linspace(2.4e9, 2.0e9, 16))) == 0


# spur

def test_spur_from_known_pushing():
    # 100 MHz/V through -20 dB is 10 MHz/V, 100 kHz of deviation for 10 mV
    assert osc.spur_dbc(100e6, 0.1, 0.0) == pytest.approx(-26.0206, abs=1e-3)
    assert osc.spur_dbc(-100e6, 0.1, 0.0) == pytest.approx(-26.0206, abs=1e-3)
    assert osc.spur_dbc(100e6, 0.1, -10e6) == pytest.approx(20 * math.log10(0.2e6 / 2e6), abs=1e-9)


# phase noise

def test_leeson_slope_and_value():
    offsets = np.array([1e6, 10e6])
    curve = osc.leeson(offsets, 2.5e9, 8.0, 800.0, 1.3, 2.0, 300.0 - osc.KELVIN)
    assert curve[0] == pytest.approx(-124.17, abs=0.02)
    assert curve[1] - curve[0] == pytest.approx(-20.0, abs=0.1)


def test_noise_factor_doubles_with_tank_noise():
    resistance = 1000.0
    tank_noise = 4 * osc.BOLTZMANN * 300.0 / resistance
    assert osc.noise_factor(tank_noise, resistance, 300.0 - osc.KELVIN) == pytest.approx(2.0)


def test_phase_weights_favour_the_zero_crossing():
    phases = np.array([0.0, math.pi / 4, math.pi / 2, 3 * math.pi / 4])
    weights = osc.phase_weights(phases)
    assert weights.mean() == pytest.approx(1.0)
    assert weights[0] == pytest.approx(0.0, abs=1e-12)
    assert weights[2] == pytest.approx(2.0)


# waveforms

def test_fundamental_amplitude_and_phase():
    frequency = 2.5e9
    time = np.sort(np.random.default_rng(1).uniform(0, 4e-9, 4000))
    value = 0.3 + 2.0 * np.cos(2 * math.pi * frequency * time - 0.4)
    phasor = osc.fundamental(time, value, frequency, 0.4e-9, 5)
    assert abs(phasor) == pytest.approx(2.0, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(-0.4, abs=1e-3)


def test_cycle_frequency_and_too_few_cycles():
    frequency = 2.43e9
    time = np.cumsum(np.random.default_rng(2).uniform(0.5e-12, 1.5e-12, 20000))
    value = np.sin(2 * math.pi * frequency * time)
    assert osc.cycle_frequency(time, value, 1e-9, 20) == pytest.approx(frequency, rel=1e-5)
    with pytest.raises(osc.ModelError):
        osc.cycle_frequency(time, value, 15e-9, 20)


# block-run output

def test_wrdata_reads_complex_columns(tmp_path):
    path = tmp_path / "tank.txt"
    write_table(path, [[2e9, 1e-3, -2e-3, 2e9, 4e-3, 5e-3], [3e9, 2e-3, 1e-3, 3e9, 0, 1e-4]])
    scale, (first, second) = osc.read_wrdata(path, 2, complex_values=True, rows=2)
    assert scale.tolist() == [2e9, 3e9]
    assert first[0] == pytest.approx(1e-3 - 2e-3j)
    assert second[1] == pytest.approx(1e-4j)


def test_missing_output_raises(tmp_path):
    with pytest.raises(osc.ModelError):
        osc.read_wrdata(tmp_path / "absent.txt", 1)


def test_truncated_output_raises(tmp_path):
    path = tmp_path / "cut.txt"
    write_table(path, [[2e9, 1e-3, -2e-3], [3e9, 2e-3, 1e-3]])
    path.write_text(path.read_text() + " 3.2e9 1.0e-3\n")
    with pytest.raises(osc.ModelError):
        osc.read_wrdata(path, 1, complex_values=True)


def test_short_and_garbled_outputs_raise(tmp_path):
    path = tmp_path / "short.txt"
    write_table(path, [[2e9, 1e-3, -2e-3], [3e9, 2e-3, 1e-3]])
    with pytest.raises(osc.ModelError):
        osc.read_wrdata(path, 1, complex_values=True, rows=61)
    path.write_text("2e9 1e-3 nan\n3e9 2e-3 1e-3\n")
    with pytest.raises(osc.ModelError):
        osc.read_wrdata(path, 1, complex_values=True)
    path.write_text("2e9 1e-3 -2e-3\n3e9 2e-3 x1\n")
    with pytest.raises(osc.ModelError):
        osc.read_wrdata(path, 1, complex_values=True)


def test_transient_that_stops_early_raises(tmp_path):
    path = tmp_path / "tran.txt"
    write_table(path, [[t, 0.1] for t in np.linspace(0, 10e-9, 11)])
    osc.read_transient(path, 1, 10e-9)
    with pytest.raises(osc.ModelError):
        osc.read_transient(path, 1, 16e-9)


def test_printed_values_must_all_be_there():
    log = "vreg_level = 8.5e-01\nrejection_real = 1e-2\n"
    assert bench.printed(log, ["vreg_level"]) == {"vreg_level": 0.85}
    with pytest.raises(osc.ModelError):
        bench.printed(log, ["vreg_level", "rejection_imag"])


# deck helpers

def test_held_top_level_drops_the_regulator_and_prescaler_only():
    text = bench.held_top_level()
    assert ".subckt zambra_tank_held vreg vdd" in text
    assert "zt_regulator" not in text and "zt_prescaler" not in text
    assert "prescaler_rst" not in text and "xwire_div" not in text
    assert "zt_osc" in text and "zt_buffer" in text and "sg13g2_inv_4" in text
    assert text.count("sg13g2_buf_2") == 6


def test_held_top_level_keeps_the_tail_reference():
    text = bench.held_top_level()
    assert "zt_bias" in text
    assert re.search(r"^xosc .* iref vss zt_osc\s*$", text, re.MULTILINE)


def test_bias_on_a_quiet_supply_of_its_own():
    lines = bench.bias_lines(1.08)
    assert lines[0] == "vbias_supply bias_vdd 0 1.08"
    assert lines[-1] == "xbias bias_vdd vreg bias_reference en iref 0 zt_bias"
    assert "rbias_reference bias_reference_pin bias_reference 10k" in lines


def test_bias_on_the_bench_supply():
    lines = bench.bias_lines(1.2, supply="vdd")
    assert not any(line.startswith("vbias_supply") for line in lines)
    assert lines[-1] == "xbias vdd vreg bias_reference en iref 0 zt_bias"


def test_periods_table_format(tmp_path):
    path = tmp_path / "periods.txt"
    bench.write_periods(path, "tt", np.linspace(2.73124e9, 2.28411e9, 16))
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# ck_p frequency per band code at vctrl 0.6 V")
    assert lines[1] == "0 2.73124e9"
    assert lines[16] == "15 2.28411e9"


def test_singular_matrix_passed_by_gmin_stepping_is_no_failure():
    log = ("Warning: singular matrix:  check node xtop.xregulator.fb\n\n"
           "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert bench.failed_lines(log) == []


def test_singular_matrix_without_stepping_fails():
    log = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node fb\n"
    assert bench.failed_lines(log) == ["Warning: singular matrix:  check node fb"]


def test_error_line_fails_even_after_stepping():
    log = ("Warning: singular matrix:  check node fb\nNote: Dynamic gmin stepping completed\n"
           "Error: measure  t_a  when(WHEN) : out of interval\n")
    assert bench.failed_lines(log) == ["Error: measure  t_a  when(WHEN) : out of interval"]


# baseband frequency modulation

def fm_wave(deviation, phase, drift=0.0, carrier=2.5e9, offset=1e6, reference=150e-9, stop=1.4e-6,
            second=None):
    time = np.cumsum(np.random.default_rng(3).uniform(1.5e-12, 2.5e-12, int(stop / 2e-12)))
    cycles = carrier * time + 0.5 * drift * time ** 2
    for tone_deviation, tone_phase, tone_offset in [(deviation, phase, offset)] + ([second] if second else []):
        angle = 2 * math.pi * tone_offset * (time - reference) + tone_phase
        cycles -= tone_deviation / (2 * math.pi * tone_offset) * np.cos(angle)
    return time, np.sin(2 * math.pi * cycles)


@pytest.mark.parametrize("deviation, phase", [(3e6, 0.7), (3e6, -0.7), (-1.5e6, 0.7), (0.4e6, 2.5)])
def test_modulation_amplitude_and_phase(deviation, phase):
    time, value = fm_wave(deviation, phase, drift=2e12)
    component = osc.modulation(time, value, 1e6, 150e-9, 350e-9)
    expected = deviation * np.exp(1j * phase)
    assert abs(component - expected) < 0.01 * abs(deviation)


def test_modulation_of_a_steady_carrier_is_small():
    time, value = fm_wave(0.0, 0.0, drift=2e12)
    assert abs(osc.modulation(time, value, 1e6, 150e-9, 350e-9)) < 1e3


def test_modulation_needs_a_whole_period():
    time, value = fm_wave(3e6, 0.0)
    with pytest.raises(osc.ModelError):
        osc.modulation(time, value, 1e6, 150e-9, 0.5e-6)
    with pytest.raises(osc.ModelError):
        osc.modulation(time, np.full_like(time, 0.3), 1e6, 150e-9, 350e-9)


def test_modulation_run_output_missing_or_garbled(tmp_path):
    with pytest.raises(osc.ModelError):
        osc.read_transient(tmp_path / "absent.txt", 1, 1.36e-6)
    path = tmp_path / "ripple.txt"
    path.write_text("0 0.1\n1e-12 0.2\n2e-12 nan\n")
    with pytest.raises(osc.ModelError):
        osc.read_transient(path, 1, 2e-12)


def test_baseband_phase_noise_known_cases():
    assert osc.baseband_phase_noise(2.0, 1e6) == pytest.approx(-120.0, abs=1e-9)
    # 300 MHz/V on 40 nV/sqrt(Hz) is 12 Hz/sqrt(Hz)
    assert osc.baseband_phase_noise((300e6 * 40e-9) ** 2, 1e6) == pytest.approx(-101.427, abs=1e-3)
    assert osc.baseband_phase_noise(2.0, 10e6) == pytest.approx(-140.0, abs=1e-9)
    with pytest.raises(osc.ModelError):
        osc.baseband_phase_noise(0.0, 1e6)


def test_power_sum_of_terms():
    assert osc.power_sum_db(-120.0, -120.0) == pytest.approx(-116.9897, abs=1e-4)
    assert osc.power_sum_db(-100.0, -130.0, -130.0) == pytest.approx(-99.9913, abs=1e-4)


def test_noise_spectrum_must_lie_on_the_offsets(tmp_path):
    path = tmp_path / "noise.txt"
    write_table(path, [[offset, 2e-10] for offset in bench.OFFSETS])
    assert bench.read_noise(path)[0] == pytest.approx(2e-10)
    write_table(path, [[offset, 2e-10] for offset in bench.OFFSETS * 1.01])
    with pytest.raises(osc.ModelError):
        bench.read_noise(path)
    write_table(path, [[offset, 2e-10] for offset in bench.OFFSETS[:-1]])
    with pytest.raises(osc.ModelError):
        bench.read_noise(path)
    write_table(path, [[offset, 0.0] for offset in bench.OFFSETS])
    with pytest.raises(osc.ModelError):
        bench.read_noise(path)


def test_supply_ripple_stays_inside_the_supply_range():
    peak = bench.SUPPLY_RIPPLE
    for vdd in (1.08, 1.2, 1.32):
        centre, amplitude = bench.supply_ripple(vdd)
        assert amplitude == peak
        assert 1.08 - 1e-12 <= centre - amplitude and centre + amplitude <= 1.32 + 1e-12
    assert bench.supply_ripple(1.2)[0] == pytest.approx(1.2)


def test_two_tones_are_fitted_apart():
    time, value = fm_wave(3e6, 0.7, drift=2e12, second=(-1.5e6, -1.2, 2e6))
    first, other = osc.modulations(time, value, [1e6, 2e6], 150e-9, 350e-9)
    assert abs(first - 3e6 * np.exp(0.7j)) < 0.01 * 3e6
    assert abs(other + 1.5e6 * np.exp(-1.2j)) < 0.01 * 1.5e6


def test_common_source_node_is_found_only_inside_its_cell(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt zt_osc vreg outp outn\nX1 outp outn source vss sg13_lv_nmos w=1u l=0.13u\n"
                    ".ends\n.subckt other a b\nX2 a tail b vss sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert bench.has_node(path, "zt_osc", "source")
    assert not bench.has_node(path, "zt_osc", "tail")
    assert not bench.has_node(path, "other", "source")


def bench_at(folder):
    corner = bench.Corner("tt", folder, folder / "header.spice", folder / "cells.spice",
                          1.2, 27.0, 1.0, folder)
    return bench.Bench(corner)


def stand_in_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return bench_at(tmp_path)


def test_run_keeps_the_log_and_its_own_cpu(tmp_path, monkeypatch):
    runner = stand_in_ngspice(tmp_path, monkeypatch, 'echo "level = 0.85"\n')
    log = runner.run("deck", ["title", ".end"])
    assert "level = 0.85" in log
    assert (tmp_path / "deck.log").read_text() == log
    assert (tmp_path / "deck.sp").read_text() == "title\n.end"
    assert runner.cpu["deck"] >= 0


def test_run_fails_on_an_error_line(tmp_path, monkeypatch):
    runner = stand_in_ngspice(tmp_path, monkeypatch, 'echo "Error: no such vector vdiff" >&2\n')
    with pytest.raises(osc.ModelError, match="no such vector"):
        runner.run("deck", ["title", ".end"])


def test_run_fails_on_its_exit_status(tmp_path, monkeypatch):
    runner = stand_in_ngspice(tmp_path, monkeypatch, "exit 3\n")
    with pytest.raises(osc.ModelError, match="exit 3"):
        runner.run("deck", ["title", ".end"])


def test_run_keeps_notes_out_of_the_printed_lines(tmp_path, monkeypatch):
    script = 'printf "noise_pha"\necho "Note: Starting dynamic gmin stepping" >&2\necho "se6 = 2.08e-11"\n'
    runner = stand_in_ngspice(tmp_path, monkeypatch, script)
    log = runner.run("deck", ["title", ".end"])
    assert bench.printed(log, ["noise_phase6"])["noise_phase6"] == pytest.approx(2.08e-11)


def test_reference_waits_for_the_regulator_run(tmp_path):
    runner = bench_at(tmp_path)
    with pytest.raises(osc.ModelError, match="iref"):
        runner.reference_lines()
    runner.iref = 96.1e-6
    assert runner.reference_lines() == ["ireference 0 iref dc 9.61e-05"]


def test_bias_output_can_be_metered():
    lines = bench.bias_lines(1.2, supply="vdd", output="iref_meter")
    assert lines[-1] == "xbias vdd vreg bias_reference en iref_meter 0 zt_bias"
