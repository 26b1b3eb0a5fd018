"""tests/latchup.py, the reach of LU.b over every part of an N+ area: known answers on small layouts drawn here,
among them the kind of area that the kit's deck passes (a long device with ties near its ends only)."""
import os
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests"))
import latchup  # noqa: E402


def layout(nplus=(), ties=(), nwell=(), p_active=()):
    """A cell of boxes in um: N+ active (Activ alone), ties and other P+ active (both Activ under pSD; P+ active
    outside NWell is a tie), NWell."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    act, psd, nw = (ly.layer(*latchup.ACTIV), ly.layer(*latchup.PSD), ly.layer(*latchup.NWELL))
    for b in nplus:
        top.shapes(act).insert(db.DBox(*b))
    for b in list(ties) + list(p_active):
        top.shapes(act).insert(db.DBox(*b))
        top.shapes(psd).insert(db.DBox(*b))
    for b in nwell:
        top.shapes(nw).insert(db.DBox(*b))
    return ly, top


def far_boxes(ly, top):
    return [p.bbox().to_dtype(ly.dbu) for p in latchup.beyond_reach(ly, top)[2].each()]


def test_long_device_tied_at_one_end():
    # 50 um of N+ with a tie just left of it: all beyond 20 um of the tie's edge is found
    far = far_boxes(*layout(nplus=[(0, 0, 50, 2)], ties=[(-2, 0, -1, 2)]))
    assert len(far) == 1
    assert far[0].left == pytest.approx(19.0, abs=0.1) and far[0].right == pytest.approx(50.0)


def test_long_device_tied_at_both_ends():
    # what the kit's deck passes: both ends near a tie, the middle 25.5 um from either
    far = far_boxes(*layout(nplus=[(0, 0, 49, 10)], ties=[(-2, 0, -1, 10), (50, 0, 51, 10)]))
    assert len(far) == 1
    assert far[0].left == pytest.approx(19.0, abs=0.1) and far[0].right == pytest.approx(30.0, abs=0.1)


def test_within_reach_from_both_ends():
    assert far_boxes(*layout(nplus=[(0, 0, 36, 10)], ties=[(-2, 0, -1, 10), (37, 0, 38, 10)])) == []


def test_tie_strip_over_the_device():
    # the remedy drawn in the cascode bias: a tie strip along the device's top
    assert far_boxes(*layout(nplus=[(0, 0, 49, 10)], ties=[(-2, 0, -1, 10), (50, 0, 51, 10), (2, 11, 47, 12)])) == []


@pytest.mark.parametrize("offset, found", [(13.5, False), (14.6, True)])
def test_diagonal_reach_is_round(offset, found):
    # a 0.3 um N+ square off a tie's corner: all of it within 19.6 um is within, from 20.6 um on beyond (a square
    # growth would take both)
    ly, top = layout(nplus=[(offset, offset, offset + 0.3, offset + 0.3)], ties=[(-1, -1, 0, 0)])
    assert bool(far_boxes(ly, top)) == found


def test_nwell_and_p_active_are_left_out():
    # N+ in the N-well (an N-well tie) is no N+ area of LU.b, and P+ active in the N-well (a PMOS) no substrate tie
    ly, top = layout(nplus=[(0, 0, 1, 1), (100, 0, 101, 1)], ties=[(-2, 0, -1, 1)],
                     nwell=[(95, -5, 110, 5)], p_active=[(98, 0, 99, 1)])
    nact, ties, far = latchup.beyond_reach(ly, top)
    assert nact.count() == 1 and ties.count() == 1 and far.is_empty()


def test_refusals(tmp_path):
    with pytest.raises(OSError):
        latchup.check(str(tmp_path / "none.gds"), "t")
    for kw, what in ((dict(ties=[(0, 0, 1, 1)]), "no N+"), (dict(nplus=[(0, 0, 1, 1)]), "no substrate tie")):
        ly, top = layout(**kw)
        path = str(tmp_path / "t.gds")
        ly.write(path)
        with pytest.raises(ValueError, match=what):
            latchup.check(path, "t")
    with pytest.raises(ValueError, match="no cell"):
        latchup.check(path, "other")


def test_finding_names_its_place(tmp_path):
    ly, top = layout(nplus=[(0, 0, 49, 10)], ties=[(-2, 0, -1, 10), (50, 0, 51, 10)])
    path = str(tmp_path / "t.gds")
    ly.write(path)
    found, nareas, nties = latchup.check(path, "t")
    assert (nareas, nties) == (1, 2) and len(found) == 1 and "centre 24.50, 5.00" in found[0]
