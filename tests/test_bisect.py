import math

import pytest

from kumo_kick import bisect, ngspice
from kumo_kick.kits import Kit, UnknownKit, get_kit

from conftest import CASES

LOW = 0.04
HIGH = 0.20
RESOLUTION = (HIGH - LOW) / 2 ** bisect.STEPS
UPWARD_RESOLUTION = (bisect.UPPER - HIGH) / 2 ** bisect.STEPS


@pytest.fixture
def no_models(monkeypatch):
    """The stand-ins hold no kit device, so their decks carry the model library line as a
    comment. Loading the library takes about 4 s of every run."""
    lib_line = Kit.lib_line
    monkeypatch.setattr(Kit, "lib_line", lambda self, *args, **kwargs: "* " + lib_line(self, *args, **kwargs))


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

    # The stand-in's period changes by up to 1.12 times more than the estimate between VINs,
    # inside the margin, so no VIN is run twice.
    assert [run.vdd for run in result.runs[:2]] == [HIGH, LOW]
    assert [run.period for run in result.runs] == pytest.approx(expected_periods(result.runs), rel=1e-6)
    assert not reruns(result.runs)
    assert len(result.runs) == 2 + bisect.STEPS
    for run in result.runs:
        if run.freq_khz > 0:
            assert run.freq_khz == pytest.approx(1e-3 / stand_in_period(run.vdd), rel=0.01)
    assert len(run_folders(tmp_path)) == len(result.runs)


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


def test_period_hint_serves_every_run_of_a_dead_ring(no_models, tmp_path):
    result = bisect.minimum_supply("sky130", case("osc_flat.spice"), "tt", tmp_path, period_hint=stand_in_period)
    assert result.vdd == math.inf
    assert [run.vdd for run in result.runs] == [HIGH, bisect.UPPER]
    assert [run.period for run in result.runs] == pytest.approx(
        [bisect.PERIOD_MARGIN * stand_in_period(HIGH), bisect.PERIOD_MARGIN * stand_in_period(bisect.UPPER)], rel=1e-9)


@pytest.mark.parametrize("slower, runs_at_high", [(1.4, 1), (1.6, 2)])
def test_margin_takes_a_ring_slightly_slower_than_estimated(no_models, tmp_path, slower, runs_at_high):
    # The window holds 3 x 1.5 estimated periods, so a ring up to 1.5 times slower than the
    # estimate leaves 3 edges in it and is not run again.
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
    # The stand-in's one step lies inside the first window at 200 mV and before the second.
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
    # the window holds less than half a period, so the first swing reads short, but not
    # under the dead mark
    assert not first.passed
    assert first.swing_frac > bisect.DEAD_SWING

    at_high = [run for run in result.runs if run.vdd == HIGH]
    assert [run.period for run in at_high] == pytest.approx([3.3e-3, 6.6e-3, 13.2e-3, 26.4e-3])
    assert at_high[-1].passed
    assert at_high[-1].freq_khz == pytest.approx(0.05, rel=0.01)
    assert result.vdd == LOW
    assert result.runs[-1].period == pytest.approx(expected_periods(result.runs)[-1], rel=1e-6)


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


def test_deck_sets_period_and_step(no_models):
    deck, window_periods = bisect.osc_deck(get_kit("sky130"), "tt", "", 0.1, 0.5e-3)
    assert ".param period = 0.0005\n" in deck
    assert ".param step = {period / 1000}\n" in deck
    assert "2.2m" not in deck and "0.5u" not in deck
    assert window_periods == 3


@pytest.mark.parametrize("line", [".param period = 2.2m", ".param step = 0.5u", ".param window = {3 * period}"])
def test_bench_without_a_length_line_fails(no_models, tmp_path, monkeypatch, line):
    text = bisect.OSC_BENCH.read_text()
    assert line in text
    bench = tmp_path / "osc.sp"
    bench.write_text(text.replace(line, "* " + line))
    monkeypatch.setattr(bisect, "OSC_BENCH", bench)
    with pytest.raises(bisect.BenchError):
        bisect.minimum_supply("sky130", case("osc_swing_everywhere.spice"), "tt", tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_bench_with_two_period_lines_fails(no_models):
    text = case("osc_swing_everywhere.spice") + ".param period = 1m\n"
    with pytest.raises(bisect.BenchError, match="period"):
        bisect.osc_deck(get_kit("sky130"), "tt", text, 0.1, 0.5e-3)


def test_garbled_oscillates_flag_fails(no_models, tmp_path, monkeypatch):
    bench = tmp_path / "osc.sp"
    bench.write_text("* osc stand-in printing fixed figures\n"
                     ".param period = 2.2m\n.param step = 0.5u\n.param window = {3 * period}\n"
                     ".control\necho \"swing_frac = 0.95\"\necho \"freq_khz = 2\"\n"
                     "echo \"oscillates = 0.5\"\necho \"iin_na = 1\"\n.endc\n.end\n")
    monkeypatch.setattr(bisect, "OSC_BENCH", bench)
    with pytest.raises(ngspice.SimulationError, match="oscillates = 0.5"):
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
        points = int(deck.split(".param step = {period / ")[1].split("}")[0])
        self.steps.append((folder.name, points))
        if points < self.finest_points:
            raise ngspice.SimulationError("ngspice failed in %s: %s" % (folder, self.reason))
        return {"swing_frac": 0.95, "freq_khz": 2.0, "oscillates": 1.0, "iin_na": 10.0}


def test_timestep_too_small_is_run_again_with_a_finer_step(no_models, tmp_path, monkeypatch):
    stand_in = StoppingNgspice("Timestep too small", bisect.POINTS_PER_PERIOD * bisect.FINER_STEP)
    monkeypatch.setattr(ngspice, "run", stand_in)
    result = bisect.minimum_supply("sky130", "", "tt", tmp_path)
    assert result.vdd == LOW and result.passed_at_low
    finer = bisect.POINTS_PER_PERIOD * bisect.FINER_STEP
    assert stand_in.steps == [("00_200.000mV", bisect.POINTS_PER_PERIOD), ("00_200.000mV_finer", finer),
                              ("01_40.000mV", bisect.POINTS_PER_PERIOD), ("01_40.000mV_finer", finer)]
    assert [run.vdd for run in result.runs] == [HIGH, LOW]


def test_other_failure_is_not_run_again(no_models, tmp_path, monkeypatch):
    stand_in = StoppingNgspice("singular matrix", bisect.POINTS_PER_PERIOD * bisect.FINER_STEP)
    monkeypatch.setattr(ngspice, "run", stand_in)
    with pytest.raises(ngspice.SimulationError, match="singular matrix"):
        bisect.minimum_supply("sky130", "", "tt", tmp_path)
    assert stand_in.steps == [("00_200.000mV", bisect.POINTS_PER_PERIOD)]


def test_timestep_too_small_at_the_finer_step_fails(no_models, tmp_path, monkeypatch):
    stand_in = StoppingNgspice("Timestep too small", 10 * bisect.POINTS_PER_PERIOD * bisect.FINER_STEP)
    monkeypatch.setattr(ngspice, "run", stand_in)
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        bisect.minimum_supply("sky130", "", "tt", tmp_path)
    assert [name for name, _ in stand_in.steps] == ["00_200.000mV", "00_200.000mV_finer"]
