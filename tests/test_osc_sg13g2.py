from kumo_kick import bisect, netlist, ngspice, sweep
from kumo_kick.kits import get_kit

KIT = get_kit("sg13g2")

# The osc bench counts its length in periods of the SKY130 sf clock, 2.2 ms, which holds tens
# of SG13G2 periods at tt, so this run sets the period to 0.5 ms to stay short.
PERIOD = 0.5e-3


def test_committed_ring_oscillates_at_tt(tmp_path):
    text = netlist.render("kick_ring", "sg13g2")
    deck, _ = bisect.osc_deck(KIT, "tt", text, 0.2, PERIOD)
    figures = ngspice.run(deck, tmp_path, KIT, expect=sweep.OSC_FIGURES)
    assert figures["oscillates"] == 1
    assert figures["swing_frac"] >= sweep.SWING_MIN
    assert figures["freq_khz"] * PERIOD * 1e3 > 1
