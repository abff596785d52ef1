# ==============================================================================
# test_pump_bench.py  --  known-answer tests of the pump bench's figures
# ==============================================================================
import numpy as np
import pytest

from pump import (BANDS, EARLY, HOLD, RAMP, TRIM_HOLD, STATES, TRIM_ENDS, V_BEYOND, V_START, V_STEP, figures, levels,
                  band_start, mismatch_pct, offset_mv, segment, timeline, trim_nets, trim_settled, trim_start)
from spicerun import BenchError

PRESET = 1.19
VCTL   = np.arange(V_START, PRESET + V_BEYOND + V_STEP / 2, V_STEP)


def band_wave(icp=20e-6, mismatch=0.0, offset=0.0, worst_at=None):
    """A sweep with Icp rising linearly to ICP at the preset. The up current is
    higher by MISMATCH (a share) and every vbuf sits OFFSET volts from vctl, at
    the point WORST_AT only when it is given."""
    current = icp * VCTL / PRESET
    share = np.full(VCTL.size, mismatch)
    shift = np.full(VCTL.size, offset)
    if worst_at is not None:
        share = np.where(np.arange(VCTL.size) == worst_at, mismatch, 0.0)
        shift = np.where(np.arange(VCTL.size) == worst_at, offset, 0.0)
    wave = {"v(vctl)": VCTL}
    for state in STATES:
        wave[f"i(vup_{state})"] = current * (1 + share / 2)
        wave[f"i(vdn_{state})"] = current * (1 - share / 2)
        wave[f"i(vfeed_{state})"] = np.zeros(VCTL.size)
        wave[f"v(vbuf_{state})"] = VCTL + shift
    return wave


def stair_wave(count=5, lag=0.0):
    """A transient staircase whose up current is 10 uA per volt and whose vbuf
    follows vctl with a time constant LAG."""
    time = np.linspace(0, count * HOLD, count * 400 + 1)
    volts = V_START + V_STEP * np.clip(np.floor(time / HOLD - 1e-12), 0, count - 1)
    vbuf = volts.copy()
    if lag:
        for index in range(1, time.size):
            step = time[index] - time[index - 1]
            vbuf[index] = vbuf[index - 1] + (volts[index] - vbuf[index - 1]) * (1 - np.exp(-step / lag))
    return {"time": time, "v(vctl)": volts, "i(vup_match)": 1e-5 * volts, "v(vbuf_match)": vbuf}


def no_trims():
    return {(band, code): 0.0 for band in range(BANDS) for code in TRIM_ENDS}


def as_dict(rows):
    return {name: value for name, value, _ in rows}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_mismatch_known_answer():
    assert mismatch_pct([10e-6, 21e-6], [10e-6, 19e-6]) == pytest.approx(10.0)
    assert mismatch_pct([19e-6], [21e-6]) == pytest.approx(10.0)


def test_offset_known_answer_either_sign():
    assert offset_mv([1.0, 1.1], [1.004, 1.093]) == pytest.approx(7.0)
    assert offset_mv([1.0], [1.012]) == pytest.approx(12.0)


def test_figures_known_answer():
    waves = [band_wave(icp=20e-6 / (1 + 0.2 * band), mismatch=0.02, offset=-0.003) for band in range(BANDS)]
    found = as_dict(figures(waves, PRESET, no_trims()))
    assert found["pump_match_pct"] == pytest.approx(2.0)
    assert found["buffer_offset_mv"] == pytest.approx(3.0)
    assert found["icp_preset_ua_b0"] == pytest.approx(20.0, rel=1e-6)
    assert found["icp_0v9_ua_b0"] == pytest.approx(20.0 * 0.9 / PRESET, rel=1e-6)
    assert found["icp_preset_ua_b5"] == pytest.approx(10.0, rel=1e-6)
    assert found["preset_v"] == PRESET


def trim_wave(trim, drift=0.0, other=0.0):
    """A hold with a DAC current of TRIM into the sink copy's vctl, moving by DRIFT
    (a share) over the last EARLY of the run, and OTHER from the idle copy."""
    time = np.linspace(0, TRIM_HOLD, 401)
    dac = trim * (1 + drift * np.clip((time - (TRIM_HOLD - EARLY)) / EARLY, 0, 1))
    return {"time": time, "i(vfeed_sink)": -dac, "i(vfeed_idle)": np.full(time.size, -other),
            "i(vup_idle)": np.full(time.size, 21e-6), "i(vdn_idle)": np.full(time.size, 18e-6)}


def test_trim_current_known_answer_and_sign():
    wave = trim_wave(-32 * 6e-9, other=31 * 5e-9)
    assert trim_settled(wave, 7, -32) == pytest.approx(-32 * 6e-9, rel=1e-6)
    assert trim_settled(wave, 7, 31) == pytest.approx(31 * 5e-9, rel=1e-6)
    wave = trim_wave(31 * 6e-9, other=-32 * 5e-9)
    assert trim_settled(wave, 0, -32) == pytest.approx(31 * 6e-9, rel=1e-6)
    assert trim_settled(wave, 0, 31) == pytest.approx(-32 * 5e-9, rel=1e-6)


# ------------------------------------------------------------------------------
# Worst case in both orders
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("worst", [0, BANDS - 1])
def test_worst_band_either_end(worst):
    waves = [band_wave(mismatch=0.01, offset=0.001) for _ in range(BANDS)]
    waves[worst] = band_wave(mismatch=0.06, offset=0.011)
    found = as_dict(figures(waves, PRESET, no_trims()))
    assert found["pump_match_pct"] == pytest.approx(6.0)
    assert found["buffer_offset_mv"] == pytest.approx(11.0)


@pytest.mark.parametrize("point", [0, VCTL.size - 1])
def test_worst_point_either_end(point):
    wave = band_wave(mismatch=0.08, offset=0.015, worst_at=point)
    assert mismatch_pct(wave["i(vup_match)"], wave["i(vdn_match)"]) == pytest.approx(8.0)
    assert offset_mv(wave["v(vctl)"], wave["v(vbuf_idle)"]) == pytest.approx(15.0)


@pytest.mark.parametrize("state", list(STATES))
def test_offset_taken_from_every_switch_state(state):
    waves = [band_wave() for _ in range(BANDS)]
    waves[3][f"v(vbuf_{state})"] = VCTL - 0.02
    assert as_dict(figures(waves, PRESET, no_trims()))["buffer_offset_mv"] == pytest.approx(20.0)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------
def test_refuses_short_sweep():
    waves = [band_wave() for _ in range(BANDS)]
    waves[2] = {name: values[:-5] for name, values in waves[2].items()}
    with pytest.raises(BenchError, match="band 2"):
        figures(waves, PRESET, no_trims())


def test_refuses_missing_vector():
    waves = [band_wave() for _ in range(BANDS)]
    del waves[6]["v(vbuf_up)"]
    with pytest.raises(BenchError, match="v\\(vbuf_up\\)"):
        figures(waves, PRESET, no_trims())


def test_refuses_missing_band():
    with pytest.raises(BenchError, match="band sweeps"):
        figures([band_wave() for _ in range(BANDS - 1)], PRESET, no_trims())


def test_refuses_dead_current():
    with pytest.raises(BenchError):
        mismatch_pct([0.0, 1e-6], [0.0, 1e-6])
    with pytest.raises(BenchError):
        mismatch_pct([1e-6], [1e-6, 2e-6])
    with pytest.raises(BenchError):
        offset_mv([1.0, np.nan], [1.0, 1.0])


def test_refuses_unsettled_trim():
    assert trim_settled(trim_wave(-100e-9, drift=0.005), 2, -32) == pytest.approx(-100.5e-9, rel=1e-4)
    with pytest.raises(BenchError, match="moved"):
        trim_settled(trim_wave(-100e-9, drift=0.05), 2, -32)


def test_refuses_garbled_trim_run():
    wave = trim_wave(100e-9)
    with pytest.raises(BenchError, match="lacks"):
        trim_settled({name: values for name, values in wave.items() if name != "i(vfeed_idle)"}, 1, 31)
    with pytest.raises(BenchError, match="lacks"):
        trim_settled({name: values for name, values in wave.items() if name != "time"}, 1, -32)
    with pytest.raises(BenchError, match="ended at"):
        trim_settled({name: values[:300] for name, values in wave.items()}, 1, 31)


def test_refuses_unsettled_level():
    assert levels(stair_wave(lag=RAMP / 10), 0)["v(vbuf_match)"][-1] == pytest.approx(V_START + 4 * V_STEP, abs=1e-6)
    with pytest.raises(BenchError, match="settled"):
        levels(stair_wave(lag=HOLD / 2), 0)


def test_refuses_cut_staircase():
    wave = stair_wave()
    short = {name: values[: values.size // 2 + 7] for name, values in wave.items()}
    with pytest.raises(BenchError, match="ended at"):
        levels(short, 0)
    with pytest.raises(BenchError, match="no time"):
        levels({name: values for name, values in wave.items() if name != "time"}, 0)


# ------------------------------------------------------------------------------
# One transient for every band
# ------------------------------------------------------------------------------
def pwl_value(text, at, shift=0.0):
    values = [shift if word == "$shift" else float(word) for word in text.split()]
    return float(np.interp(at, values[0::2], values[1::2]))


def test_timeline_steps_bands_and_trim_hold():
    count = 4
    stair, shift, steps = timeline(count)
    assert band_start(0, count) == pytest.approx(HOLD)
    assert band_start(2, count) == pytest.approx(2 * (5 * HOLD + TRIM_HOLD) + HOLD)
    for band in (0, 5):
        begin = band_start(band, count)
        assert pwl_value(stair, begin - HOLD / 2) == pytest.approx(V_START - V_STEP)
        for index in range(count):
            end = begin + (index + 1) * HOLD - 1e-9
            assert pwl_value(stair, end) == pytest.approx(V_START + index * V_STEP)
            assert pwl_value(shift, end, 0.6) == 0
            assert pwl_value(stair, begin + index * HOLD + RAMP / 2) < V_START + index * V_STEP
        end = trim_start(band, count) + TRIM_HOLD - 1e-9
        assert trim_start(band, count) == pytest.approx(begin + count * HOLD)
        assert pwl_value(stair, end) + pwl_value(shift, end, 0.6) == pytest.approx(V_START - V_STEP + 0.6)

    # band 5 is 101, switched one HOLD ahead of its first level
    switch = band_start(5, count) - HOLD
    assert dict(steps["band0"])[switch] == 1 and dict(steps["band1"])[switch] == 0
    assert dict(steps["band2"])[switch] == 1 and dict(steps["band2"])[band_start(3, count) - HOLD] == 0


def test_trim_copies_hold_both_ends():
    # code -32 is the sign bit alone, code 31 every bit but the sign
    assert trim_nets("sink") == {f"trim{bit}_neg": int(bit == 5) for bit in range(6)}
    assert trim_nets("match") == {f"trim{bit}_zero": 0 for bit in range(6)}
    assert trim_nets("idle") == {f"trim{bit}_pos": int(bit != 5) for bit in range(6)}
    assert trim_nets("up") == trim_nets("down") == {f"trim{bit}_zero": 0 for bit in range(6)}


def test_segment_counts_time_from_its_start():
    time = np.linspace(0, 10e-6, 101)
    part = segment({"time": time, "v(vctl)": 2 * time}, 2.05e-6, 5e-6, "band 1")
    assert part["time"][0] == 0 and part["time"][-1] == pytest.approx(2.95e-6)
    assert part["v(vctl)"][0] == pytest.approx(4.1e-6) and part["v(vctl)"][-1] == pytest.approx(10e-6)
    assert np.all(np.diff(part["time"]) > 0)


def test_segment_refuses_short_or_timeless_transient():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(BenchError, match="ended at"):
        segment({"time": time, "v(vctl)": time}, 8e-6, 12e-6, "band 7")
    with pytest.raises(BenchError, match="no time"):
        segment({"v(vctl)": time}, 0, 1e-6, "band 0")
