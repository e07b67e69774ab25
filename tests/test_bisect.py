import math
import re

import pytest

from kumo_kick import bisect, ngspice
from kumo_kick.kits import UnknownKit, get_kit

from conftest import CASES

LOW = 0.04
HIGH = 0.20
RESOLUTION = (HIGH - LOW) / 2 ** bisect.STEPS
UPWARD_RESOLUTION = (bisect.UPPER - HIGH) / 2 ** bisect.STEPS

# rising edges of a whole run of the ring bench, three to settle and three to read over
EDGES = 6


def case(name):
    return (CASES / name).read_text()


def ring_with_threshold(volts):
    text = case("osc_threshold.spice")
    line = ".param threshold = 0.123\n"
    assert line in text
    return text.replace(line, ".param threshold = %g\n" % volts)


def stand_in_period(vdd):
    """The period of the threshold stand-in."""
    return 0.371 * vdd * math.exp(-vdd / 0.04)


def expected_periods(runs, high=HIGH, hint=None):
    """The period of each run by the rule: the margin times the hint until a period is
    measured, else times the last measured period scaled to the run's VIN, or twice the last
    run's period when it is a rerun at the same VIN."""
    measured = None if hint else (bisect.FIRST_PERIOD, high)
    periods = []
    for index, run in enumerate(runs):
        if index and run.vdd == runs[index - 1].vdd:
            periods.append(2 * runs[index - 1].period)
        elif measured is None:
            periods.append(bisect.PERIOD_MARGIN * hint(run.vdd))
        else:
            period, at = measured
            periods.append(bisect.PERIOD_MARGIN * period * (run.vdd / at) * math.exp((at - run.vdd) / bisect.SLOPE))
        if run.freq_khz > 0:
            measured = (1e-3 / run.freq_khz, run.vdd)
    return periods


def reruns(runs):
    return [run for previous, run in zip(runs, runs[1:]) if run.vdd == previous.vdd]


def run_folders(folder):
    return sorted(path.name for path in folder.iterdir() if path.is_dir())


def param(deck, name):
    values = re.findall(r"^\.param\s+%s\s*=\s*(\S+)\s*$" % name, deck, re.M)
    assert len(values) == 1, "the deck has %d .param %s lines" % (len(values), name)
    return float(values[0])


def assert_decks_follow_the_periods(folder, runs):
    """Each run's deck is capped at one run period per edge and probed at the bisection's
    points per run period, at every VIN."""
    names = run_folders(folder)
    assert len(names) == len(runs)
    for name, run in zip(names, runs):
        deck = (folder / name / "deck.sp").read_text()
        assert param(deck, "cap") == pytest.approx(EDGES * run.period, rel=1e-5)
        assert param(deck, "probe_step") == pytest.approx(run.period / bisect.PROBE_POINTS_PER_PERIOD, rel=1e-5)
        assert param(deck, "points") == bisect.POINTS_PER_PERIOD


def test_threshold_found_within_one_resolution(no_models, tmp_path):
    result = bisect.minimum_supply("sky130", ring_with_threshold(0.123), "tt", tmp_path)
    assert 0.123 < result.vdd <= 0.123 + RESOLUTION
    assert result.resolution == pytest.approx(0.0025)
    assert not result.passed_at_low
    assert result.corner == "tt"

    # every run reads the stand-in's swing on its own side of the threshold
    for run in result.runs:
        assert run.passed == (run.vdd > 0.123)
        assert run.swing_frac == pytest.approx(0.95 if run.vdd > 0.123 else 0.5, abs=0.005)
    assert max(run.vdd for run in result.runs if not run.passed) == pytest.approx(result.vdd - RESOLUTION)
    assert min(run.vdd for run in result.runs if run.passed) == result.vdd

    # The stand-in's period changes by up to 1.25 times more than the estimate between VINs,
    # inside the margin, so no VIN is run twice.
    assert [run.vdd for run in result.runs[:2]] == [HIGH, LOW]
    assert [run.period for run in result.runs] == pytest.approx(expected_periods(result.runs), rel=1e-6)
    assert not reruns(result.runs)
    assert len(result.runs) == 2 + bisect.STEPS
    for run in result.runs:
        if run.freq_khz > 0:
            assert run.freq_khz == pytest.approx(1e-3 / stand_in_period(run.vdd), rel=0.01)
    assert_decks_follow_the_periods(tmp_path, result.runs)


def test_period_hint_sets_the_length_until_a_period_is_measured(no_models, tmp_path):
    calls = []

    def hint(vdd):
        calls.append(vdd)
        return stand_in_period(vdd)

    result = bisect.minimum_supply("sky130", ring_with_threshold(0.123), "tt", tmp_path, period_hint=hint)
    assert 0.123 < result.vdd <= 0.123 + RESOLUTION
    assert result.runs[0].period == pytest.approx(bisect.PERIOD_MARGIN * stand_in_period(HIGH), rel=1e-9)
    assert calls == [HIGH]
    assert [run.period for run in result.runs] == pytest.approx(expected_periods(result.runs, hint=hint), rel=1e-6)
    assert not reruns(result.runs)
    assert_decks_follow_the_periods(tmp_path, result.runs)


def test_period_hint_serves_every_run_of_a_dead_ring(no_models, tmp_path):
    result = bisect.minimum_supply("sky130", case("osc_flat.spice"), "tt", tmp_path, period_hint=stand_in_period)
    assert result.vdd == math.inf
    assert [run.vdd for run in result.runs] == [HIGH, bisect.UPPER]
    assert [run.period for run in result.runs] == pytest.approx(
        [bisect.PERIOD_MARGIN * stand_in_period(HIGH), bisect.PERIOD_MARGIN * stand_in_period(bisect.UPPER)], rel=1e-9)


@pytest.mark.parametrize("slower, runs_at_high", [(1.4, 1), (1.6, 2)])
def test_margin_takes_a_ring_slightly_slower_than_estimated(no_models, tmp_path, slower, runs_at_high):
    # The run lasts 6 x 1.5 estimated periods. The bench counts edges after the ramp of VIN,
    # where the stand-in's first rising edge comes one of its periods in and its sixth six
    # periods in, so a ring up to 1.5 times slower than the estimate gives all six edges and
    # is not run again.
    result = bisect.minimum_supply("sky130", ring_with_threshold(0.123), "tt", tmp_path,
                                   period_hint=lambda vdd: stand_in_period(vdd) / slower)
    at_high = [run for run in result.runs if run.vdd == HIGH]
    assert len(at_high) == runs_at_high
    assert at_high[-1].passed
    assert [run.period for run in at_high] == pytest.approx(
        [bisect.PERIOD_MARGIN * stand_in_period(HIGH) / slower * 2 ** number for number in range(runs_at_high)],
        rel=1e-9)
    assert 0.123 < result.vdd <= 0.123 + RESOLUTION


@pytest.mark.parametrize("share, runs_at_high", [(0.098, 1), (0.102, 2)])
def test_swing_under_the_dead_mark_is_not_run_again(no_models, tmp_path, share, runs_at_high):
    # The stand-in's one step lies in the late half of the first run at 200 mV, from 9.9 to
    # 19.8 ms, and before the late half of the second.
    text = case("osc_step.spice")
    line = ".param share = 0.098\n"
    assert line in text
    result = bisect.minimum_supply("sky130", text.replace(line, ".param share = %g\n" % share), "tt", tmp_path)
    at_high = [run for run in result.runs if run.vdd == HIGH]
    assert [run.swing_frac for run in at_high] == pytest.approx([share, 0.0][:runs_at_high], abs=1e-3)
    assert [run.vdd for run in result.runs] == [HIGH] * runs_at_high + [bisect.UPPER]
    assert not any(run.passed or run.freq_khz for run in result.runs)
    assert result.vdd == math.inf


@pytest.mark.parametrize("threshold, expected, passed_at_low", [
    (0.039, LOW, True),
    (0.041, 0.0425, False),
    (0.199, HIGH, False),
    (0.201, HIGH + UPWARD_RESOLUTION, False),
    (0.399, bisect.UPPER, False),
    (0.401, math.inf, False),
])
def test_threshold_just_past_each_end(no_models, tmp_path, threshold, expected, passed_at_low):
    result = bisect.minimum_supply("sky130", ring_with_threshold(threshold), "tt", tmp_path)
    assert result.vdd == pytest.approx(expected)
    assert result.passed_at_low == passed_at_low
    if threshold > HIGH:
        assert result.resolution == pytest.approx(UPWARD_RESOLUTION)
        assert not result.runs[0].passed
        assert result.runs[1].vdd == bisect.UPPER


def test_ring_that_passes_everywhere_returns_low(no_models, tmp_path):
    result = bisect.minimum_supply("sky130", case("osc_swing_everywhere.spice"), "tt", tmp_path)
    assert result.vdd == LOW
    assert result.passed_at_low
    assert [(run.vdd, run.passed) for run in result.runs] == [(HIGH, True), (LOW, True)]


def test_dead_ring_is_infinite(no_models, tmp_path):
    result = bisect.minimum_supply("sky130", case("osc_flat.spice"), "tt", tmp_path)
    assert result.vdd == math.inf
    assert not result.passed_at_low

    # a flat clock swings under the dead mark, so each VIN is run once
    assert [run.vdd for run in result.runs] == [HIGH, bisect.UPPER]
    assert [run.period for run in result.runs] == pytest.approx(expected_periods(result.runs), rel=1e-9)
    assert result.runs[0].period == pytest.approx(bisect.PERIOD_MARGIN * bisect.FIRST_PERIOD)
    assert not any(run.passed or run.freq_khz for run in result.runs)
    assert all(run.swing_frac < bisect.DEAD_SWING for run in result.runs)


def test_slow_ring_is_run_again_with_longer_periods(no_models, tmp_path):
    result = bisect.minimum_supply("sky130", case("osc_slow.spice"), "tt", tmp_path)
    first = result.runs[0]
    assert (first.vdd, first.freq_khz) == (HIGH, 0)
    assert first.period == pytest.approx(bisect.PERIOD_MARGIN * bisect.FIRST_PERIOD)
    # The first run, 19.8 ms long, counts no edge past the VIN ramp and reads half a period
    # in its late half, so its swing reads short, but not under the dead mark.
    assert not first.passed
    assert first.swing_frac > bisect.DEAD_SWING

    at_high = [run for run in result.runs if run.vdd == HIGH]
    assert [run.period for run in at_high] == pytest.approx([3.3e-3, 6.6e-3, 13.2e-3, 26.4e-3])
    assert at_high[-1].passed
    assert at_high[-1].freq_khz == pytest.approx(0.05, rel=0.01)
    assert result.vdd == LOW
    assert result.runs[-1].period == pytest.approx(expected_periods(result.runs)[-1], rel=1e-6)
    assert_decks_follow_the_periods(tmp_path, result.runs)


def test_garbled_netlist_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        bisect.minimum_supply("sky130", case("osc_garbled.spice"), "tt", tmp_path)
    assert run_folders(tmp_path) == ["00_200.000mV"]


def test_minimum_supplies_by_corner(no_models, tmp_path):
    results = bisect.minimum_supplies("sky130", case("osc_swing_everywhere.spice"), ["sf", "tt"], tmp_path)
    assert list(results) == ["sf", "tt"]
    for corner, result in results.items():
        assert result.corner == corner
        assert result.vdd == LOW
        assert run_folders(tmp_path / corner) == ["00_200.000mV", "01_40.000mV"]
        assert "sky130.lib.spice %s" % corner in (tmp_path / corner / "00_200.000mV" / "deck.sp").read_text()


def test_minimum_supplies_raises_a_failed_run(no_models, tmp_path):
    with pytest.raises(ngspice.SimulationError):
        bisect.minimum_supplies("sky130", case("osc_garbled.spice"), ["sf", "tt"], tmp_path)


def test_minimum_supplies_rejects_a_corner_named_twice(tmp_path):
    with pytest.raises(ValueError, match="twice"):
        bisect.minimum_supplies("sky130", "", ["tt", "sf", "tt"], tmp_path)


def test_deck_sets_cap_probe_step_and_points(no_models):
    deck, edges = bisect.osc_deck(get_kit("sky130"), "tt", "", 0.1, 0.5e-3)
    assert edges == EDGES
    assert ".param cap = 0.003\n" in deck
    assert ".param probe_step = %.6g\n" % (0.5e-3 / bisect.PROBE_POINTS_PER_PERIOD) in deck
    assert ".param points = 1000\n" in deck
    assert "max(steep, mild)" not in deck and "min(steep, mild)" not in deck


def test_finer_deck_sets_finer_steps(no_models):
    deck, _ = bisect.osc_deck(get_kit("sky130"), "tt", "", 0.1, 0.5e-3, points=10000, probe_points=6600)
    assert ".param cap = 0.003\n" in deck
    assert ".param probe_step = %.6g\n" % (0.5e-3 / 6600) in deck
    assert ".param points = 10000\n" in deck


@pytest.mark.parametrize("line", [
    ".param cap = {(settle_edges + window_edges + 4) * period * max(steep, mild)}",
    ".param probe_step = {period / probe_points * min(steep, mild)}",
    ".param points = 400",
    ".param settle_edges = 3",
    ".param window_edges = 3",
])
def test_bench_without_a_line_that_the_bisection_sets_fails(no_models, tmp_path, monkeypatch, line):
    text = bisect.RING_BENCH.read_text()
    assert line in text
    bench = tmp_path / "osc.sp"
    bench.write_text(text.replace(line, "* " + line))
    monkeypatch.setattr(bisect, "RING_BENCH", bench)
    with pytest.raises(bisect.BenchError):
        bisect.minimum_supply("sky130", case("osc_swing_everywhere.spice"), "tt", tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("line", [".param cap = 1m", ".param probe_step = 1u", ".param points = 50",
                                  ".param window_edges = 2"])
def test_bench_with_two_such_lines_fails(no_models, line):
    name = line.split()[1]
    text = case("osc_swing_everywhere.spice") + line + "\n"
    with pytest.raises(bisect.BenchError, match=name):
        bisect.osc_deck(get_kit("sky130"), "tt", text, 0.1, 0.5e-3)


@pytest.mark.parametrize("count", ["{3}", "2.5", "0", "-3", "three", ""])
def test_bench_with_a_garbled_edge_count_fails(no_models, tmp_path, monkeypatch, count):
    text = bisect.RING_BENCH.read_text()
    line = ".param settle_edges = 3\n"
    assert line in text
    bench = tmp_path / "osc.sp"
    bench.write_text(text.replace(line, ".param settle_edges = %s\n" % count))
    monkeypatch.setattr(bisect, "RING_BENCH", bench)
    with pytest.raises(bisect.BenchError, match="settle_edges"):
        bisect.osc_deck(get_kit("sky130"), "tt", "", 0.1, 0.5e-3)


def printing_bench(folder, oscillates="1", edges="6"):
    """A stand-in of the ring bench that holds the lines the bisection sets and prints fixed
    figures, edges left out when it is None."""
    lines = ["* osc stand-in printing fixed figures", ".param cap = 1m", ".param probe_step = 1u",
             ".param points = 400", ".param settle_edges = 3", ".param window_edges = 3", ".control",
             'echo "swing_frac = 0.95"', 'echo "freq_khz = 2"', 'echo "oscillates = %s"' % oscillates,
             'echo "iin_na = 1"']
    if edges is not None:
        lines.append('echo "edges = %s"' % edges)
    bench = folder / "osc.sp"
    bench.write_text("\n".join(lines + [".endc", ".end"]) + "\n")
    return bench


def test_printing_bench_passes_everywhere(no_models, tmp_path, monkeypatch):
    monkeypatch.setattr(bisect, "RING_BENCH", printing_bench(tmp_path))
    result = bisect.minimum_supply("sky130", "", "tt", tmp_path / "runs")
    assert result.vdd == LOW and result.passed_at_low
    assert [run.vdd for run in result.runs] == [HIGH, LOW]


@pytest.mark.parametrize("oscillates, edges, message", [
    ("0.5", "6", "oscillates = 0.5"),
    ("1", "2.5", "edges = 2.5"),
    ("1", "7", "edges = 7"),
    ("1", "-1", "edges = -1"),
    ("1", None, "printed no edges"),
])
def test_garbled_figures_fail(no_models, tmp_path, monkeypatch, oscillates, edges, message):
    monkeypatch.setattr(bisect, "RING_BENCH", printing_bench(tmp_path, oscillates, edges))
    with pytest.raises(ngspice.SimulationError, match=message):
        bisect.minimum_supply("sky130", "", "tt", tmp_path / "runs")


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(UnknownKit):
        bisect.minimum_supply("nokit", "", "tt", tmp_path)


@pytest.mark.parametrize("options", [
    {"low": 0.2, "high": 0.2},
    {"low": 0.0, "high": 0.2},
    {"low": 0.04, "high": bisect.UPPER},
    {"steps": 0},
])
def test_bad_search_range_fails(tmp_path, options):
    with pytest.raises(ValueError):
        bisect.minimum_supply("sky130", "", "tt", tmp_path, **options)


@pytest.mark.parametrize("period", [0.0, -1e-3, math.inf, math.nan])
def test_bad_period_hint_fails(tmp_path, period):
    with pytest.raises(ValueError, match="period_hint"):
        bisect.minimum_supply("sky130", "", "tt", tmp_path, period_hint=lambda vdd: period)
    assert not tmp_path.joinpath("00_200.000mV").exists()


class StoppingNgspice:
    """Stands in for ngspice.run: a run stops with the given reason while its step is coarser
    than finest_points per period, and otherwise prints a ring that passes."""

    def __init__(self, reason, finest_points):
        self.reason = reason
        self.finest_points = finest_points
        self.steps = []

    def __call__(self, deck, folder, kit, expect=()):
        points = int(param(deck, "points"))
        self.steps.append((folder.name, points, param(deck, "probe_step"), param(deck, "cap")))
        if points < self.finest_points:
            raise ngspice.SimulationError("ngspice failed in %s: %s" % (folder, self.reason))
        return {"swing_frac": 0.95, "freq_khz": 2.0, "oscillates": 1.0, "iin_na": 10.0, "edges": float(EDGES)}


def test_timestep_too_small_is_run_again_with_a_finer_step(no_models, tmp_path, monkeypatch):
    stand_in = StoppingNgspice("Timestep too small", bisect.POINTS_PER_PERIOD * bisect.FINER_STEP)
    monkeypatch.setattr(ngspice, "run", stand_in)
    result = bisect.minimum_supply("sky130", "", "tt", tmp_path)
    assert result.vdd == LOW and result.passed_at_low
    finer = bisect.POINTS_PER_PERIOD * bisect.FINER_STEP
    names, points, probe_steps, caps = zip(*stand_in.steps)
    assert names == ("00_200.000mV", "00_200.000mV_finer", "01_40.000mV", "01_40.000mV_finer")
    assert points == (bisect.POINTS_PER_PERIOD, finer) * 2
    assert [run.vdd for run in result.runs] == [HIGH, LOW]

    # the probe's step is finer by the same factor, at the same length
    first_period = bisect.PERIOD_MARGIN * bisect.FIRST_PERIOD
    assert probe_steps[0] == pytest.approx(first_period / bisect.PROBE_POINTS_PER_PERIOD, rel=1e-5)
    assert probe_steps[1::2] == pytest.approx([step / bisect.FINER_STEP for step in probe_steps[0::2]], rel=1e-5)
    assert caps[1::2] == caps[0::2]


def test_other_failure_is_not_run_again(no_models, tmp_path, monkeypatch):
    stand_in = StoppingNgspice("singular matrix", bisect.POINTS_PER_PERIOD * bisect.FINER_STEP)
    monkeypatch.setattr(ngspice, "run", stand_in)
    with pytest.raises(ngspice.SimulationError, match="singular matrix"):
        bisect.minimum_supply("sky130", "", "tt", tmp_path)
    assert [step[:2] for step in stand_in.steps] == [("00_200.000mV", bisect.POINTS_PER_PERIOD)]


def test_timestep_too_small_at_the_finer_step_fails(no_models, tmp_path, monkeypatch):
    stand_in = StoppingNgspice("Timestep too small", 10 * bisect.POINTS_PER_PERIOD * bisect.FINER_STEP)
    monkeypatch.setattr(ngspice, "run", stand_in)
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        bisect.minimum_supply("sky130", "", "tt", tmp_path)
    assert [step[0] for step in stand_in.steps] == ["00_200.000mV", "00_200.000mV_finer"]
