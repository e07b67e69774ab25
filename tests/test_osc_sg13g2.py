import pytest

from kumo_kick import netlist, ngspice, sweep
from kumo_kick.kits import get_kit

KIT = get_kit("sg13g2")


@pytest.mark.xfail(strict=True, raises=ngspice.SimulationError, reason="kick:miss:osc_probe_sg13g2")
def test_committed_ring_oscillates_at_tt(tmp_path):
    # the osc bench as signoff runs it, given only VIN
    text = netlist.render("kick_ring", "sg13g2")
    deck = ngspice.bench_deck(sweep.OSC_BENCH, KIT, "tt", text, {"vdd": 0.2})
    figures = ngspice.run(deck, tmp_path, KIT, expect=sweep.OSC_FIGURES + ("edges", "tstop"))
    assert figures["oscillates"] == 1
    assert figures["swing_frac"] >= sweep.SWING_MIN
    assert figures["freq_khz"] > 0

    # The run ends at its sixth rising edge, within seven periods of this clock, where the bench's
    # cap of six periods of the slowest SKY130 corner holds about 140 of them.
    assert figures["edges"] == 6
    assert figures["tstop"] * figures["freq_khz"] * 1e3 < 7
