# Deck measurement tests
import pytest

from fivmin import jobs, measure, waveform

DECK = """* fivmin charge test
vp p 0 pwl(0 0 1n 0 2n 0.5 5n 0.5 6n 0)
cp p 0 2f
.control
set num_threads=1
set filetype=binary
tran 1p 8n 0 10p
write out.raw v(p) i(vp)
.endc
.end
"""


def test_pin_charge_of_a_known_capacitor(tmp_path):
    raw = jobs.run_deck(DECK, tmp_path)
    figures = measure.pin_charge(raw, 0.5, "p", "vp", {"rise": (0.5e-9, 4e-9), "fall": (4e-9, 8e-9)})
    print(figures, flush=True)

    # Expect Q = C V = 2 fF x 0.5 V, into the pin on the rise and out on the fall
    assert figures["charge_rise"] == pytest.approx(1e-15, rel=1e-3)
    assert figures["charge_fall"] == pytest.approx(1e-15, rel=1e-3)
    assert figures["sign_rise"] > 0 > figures["sign_fall"]


def test_pin_charge_needs_points_in_its_window(tmp_path):
    raw = jobs.run_deck(DECK, tmp_path)
    with pytest.raises(waveform.MeasureError):
        measure.pin_charge(raw, 0.5, "p", "vp", {"rise": (9e-9, 10e-9)})


def test_pin_charge_needs_its_vectors(tmp_path):
    raw = jobs.run_deck(DECK, tmp_path)
    with pytest.raises(Exception, match="v\\(q\\)"):
        measure.pin_charge(raw, 0.5, "q", "vp", {"rise": (0.5e-9, 4e-9)})
