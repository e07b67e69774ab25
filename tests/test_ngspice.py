import pytest

from kumo_kick import ngspice
from kumo_kick.kits import get_kit

KIT = get_kit("sky130")


def test_parse_figures_reads_name_value_lines():
    text = "swing_frac = 0.935375\nNote: something\nfreq_khz = 4.6e-01\niin_na = -inf\n"
    assert ngspice.parse_figures(text) == {"swing_frac": 0.935375, "freq_khz": 0.46, "iin_na": float("-inf")}


def test_parse_figures_skips_a_garbled_value():
    assert ngspice.parse_figures("swing_frac = 0.9.3\n") == {}


def test_nan_figure_fails(tmp_path):
    deck = "* nan\n.control\necho \"swing_frac = nan\"\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="swing_frac = nan"):
        ngspice.run(deck, tmp_path, KIT, expect=("swing_frac",))


def test_empty_bench_fails(tmp_path):
    bench = tmp_path / "empty.sp"
    bench.write_text("")
    with pytest.raises(ngspice.SimulationError, match="is empty"):
        ngspice.bench_deck(bench, KIT, "tt", "", {"vdd": 0.2})
