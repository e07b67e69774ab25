import pytest

from kumo_kick import netlist, ngspice, sweep
from kumo_kick.kits import get_kit

KIT = get_kit("sg13g2")


# At ff ngspice stops the committed ring with Timestep too small at a Schmitt stage's inner
# node, with any step and the options we tried, and with the earlier fixed-step bench too.
@pytest.mark.parametrize("corner", [
    "tt",
    pytest.param("ff", marks=pytest.mark.xfail(strict=True, raises=ngspice.SimulationError,
                                                reason="kick:miss:osc_ff_sg13g2")),
])
def test_committed_ring_oscillates(tmp_path, corner):
    # the osc bench as signoff runs it, given only VIN
    text = netlist.render("kick_ring", "sg13g2")
    deck = ngspice.bench_deck(sweep.RING_BENCH, KIT, corner, text, {"vdd": 0.2})
    figures = ngspice.run(deck, tmp_path, KIT, expect=sweep.OSC_FIGURES + ("edges", "tstop"))
    assert figures["oscillates"] == 1
    assert figures["swing_frac"] >= sweep.SWING_MIN
    assert figures["freq_khz"] > 0

    # The run ends at its sixth rising edge, within seven periods of this clock, where the bench's
    # cap of ten periods of the slowest SKY130 corner holds about 240 of them.
    assert figures["edges"] == 6
    assert figures["tstop"] * figures["freq_khz"] * 1e3 < 7
