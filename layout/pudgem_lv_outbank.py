"""pudgem_lv_outbank layout: the 1.2 V variant's output bank, drawn with the kit's sg13_lv PCells (layout/rows.py,
family "lv"): the PMOS copy with its trim segments, the plain NMOS diode MNR, the four cascoded sinks, the trim
switches and inverters, and the rails' cmim decoupling.

Run from the project's root:  klayout -zz -r layout/pudgem_lv_outbank.py   (writes build/gds/pudgem_lv_outbank.gds)

Every device has the fingers its netlist line gives (ng, w/ng a finger, at most 10 um); a device of the netlist
may be drawn as several instances whose fingers add up to its ng at the same finger width.

Plan (bottom to top): seven rows of devices with routing channels between them.
  rows 1-4   MNR and MO1..MO4 (80u/12u, ng=8), each as four 20u/12u quarters of two 10u fingers, one in each
             row, in a 2-D common centroid with a dummy quarter at both ends of every row:
               row 4  d 3 4 R 1 2 d
               row 3  d 2 1 R 4 3 d
               row 2  d 4 3 R 2 1 d
               row 1  d 1 2 R 3 4 d
             every device sits once in each row and its four quarters' x positions sum to the middle (R the
             middle column), so all five centroids are the array's centre; each device also has two quarters
             next to a dummy and two inside. A tap column between quarters keeps every N+ area within LU.b.
  row 5      the trim inverters' NMOS, then the cascodes MOC1..MOC4 (40u/0.5u, ng=4) as halves of two 10u
             fingers mirrored about the row's middle (d 1 2 3 4 | 4 3 2 1 d), then the park switch XMEN
  row 6      per bit its inverters' PMOS and its steering pair XMTk/XMDk (common source DSk), then the segments'
             cascodes XMSC0B, XMSC0A, XMSC1, XMSC2, XMSC3A, XMSC3B and the copy's cascode XMPOC (four 7.88u
             fingers): none of them in the matched row
  row 7      the matched copy row: XMPO's four 7.88u/2u fingers (F) and the nine 4.78u/2u units of the segments,
             a unit dummy at each end, mirrored about XMS2:
               d 0D F 0C F 3A | 1B 2 1A | 3B F 0A F 0B d      (kX: unit X of segment k; |: a tap column)
             every part but XMS2 has its twin at the same distance on the other side, so the centroids of XMPO
             and of all four segments coincide; the units are raised to the fingers' mid-height, so they
             coincide in height too. The series stacks (segment 1: 1B-1A, segment 0: 0D-0C-0B-0A) are units
             drawn apart; their inner nodes run in the channel above.
  caps       right of rows 5 to 7 and above channel 5 (the sink array's top channel), over no part of a
             matched array (design review R19): a column of the 36.5 um plates, XCNB (VNB) under XCPG (VPG),
             then a column of the 16 um plates, XCNC (VNC) under XCPC (VPC). Their via stacks and metal4 runs
             stay off the arrays too: in channel 5 and beside rows 6 and 7.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import NMLV as NM, PMLV as PM, Part, build, ly, mos, new_block, tapped  # noqa: E402
from plates import M5_SPACE, RIM, begin, bottom_tab, caps, cmim, free_x, run4, stack, top_tab  # noqa: E402

GDS = "build/gds/pudgem_lv_outbank.gds"
cell = new_block("pudgem_lv_outbank", "lv")


def centred(part, height):
    """part raised to the middle of a row `height` tall (a shorter device among taller ones)."""
    dy = round((height - part.height) / 2, 2)
    return Part(part.width, part.height + dy, lambda x, y: part.draw(x, y + dy),
                [(net, px, py + dy, up) for net, px, py, up in part.pins])


SINK_FINGER = 10        # MNR's and MO_k's fingers: 80u in eight


def sink(drain):
    """One quarter of MNR or of a sink MO_k: two fingers of 10u/12u, sources outside, gate on VNB."""
    return mos(NM, 2 * SINK_FINGER, 12, 2, ["VSS", drain, "VSS"], "VNB")


def sink_dummy():
    return mos(NM, 2 * SINK_FINGER, 12, 2, ["VSS"] * 3, "VSS")


def cascode(k):
    """One half of MOC_k (40u/0.5u, ng=4): two 10u fingers, the source NO_k outside, the drain OUT_k inside."""
    return mos(NM, 20, 0.5, 2, [f"NO{k}", f"OUT{k}", f"NO{k}"], "VNC")


def cascode_dummy():
    return mos(NM, 20, 0.5, 2, ["VSS"] * 3, "VSS")


FINGER = 7.88           # XMPO's fingers: 31.52u in four
UNIT = 4.78             # the segments' unit finger, as the netlist has it


def unit(strips, gate="VPG"):
    """One unit finger of a segment (4.78u/2u), centred on the copy row's 7.88u fingers."""
    return centred(mos(PM, UNIT, 2, 1, strips, gate), FINGER)


def copy_finger(strips):
    """One finger of XMPO (31.52u/2u, ng=4)."""
    return mos(PM, FINGER, 2, 1, strips, "VPG")


def trim_nmos(k):
    """Bit k's inverter NMOS, 0.5u/0.13u: the input inverter (TRIMk -> TkB) and the second (TkB -> Tk)."""
    return [mos(NM, 0.5, 0.13, 1, [f"T{k}B", "VSS"], f"TRIM{k}"),     # XIAkN
            mos(NM, 0.5, 0.13, 1, [f"T{k}", "VSS"], f"T{k}B")]        # XIBkN


def trim_pmos(k, w, n):
    """Bit k's PMOS: its inverters' PMOS (1u/0.13u), then n steer and n dump switches of w/0.5u on DSk (their
    common source, so the segment's three drains meet in one channel)."""
    return ([mos(PM, 1, 0.13, 1, [f"T{k}B", "VDD"], f"TRIM{k}"),       # XIAkP
             mos(PM, 1, 0.13, 1, [f"T{k}", "VDD"], f"T{k}B")]          # XIBkP
            + [mos(PM, w, 0.5, 1, ["VNB", f"DS{k}"], f"T{k}B") for _ in range(n)]    # XMTk: on when TRIMk high
            + [mos(PM, w, 0.5, 1, [f"DS{k}", "VSS"], f"T{k}") for _ in range(n)])    # XMDk: on when TRIMk low


# ---- rows, bottom to top --------------------------------------------------------------------------------
D = "d"
SINK_ROWS = [[D, 1, 2, "R", 3, 4, D],
             [D, 4, 3, "R", 2, 1, D],
             [D, 2, 1, "R", 4, 3, D],
             [D, 3, 4, "R", 1, 2, D]]


def sink_part(p):
    return sink_dummy() if p == D else sink("VNB" if p == "R" else f"NO{p}")


ROWS = [("p", tapped(*[sink_part(p) for p in pattern])) for pattern in SINK_ROWS] + [
    ("p", trim_nmos(0) + trim_nmos(1) + ["tap"] + trim_nmos(2) + trim_nmos(3) + ["tap"]
        # row 5: the inverters' NMOS, a tap column after each two bits (LU.b); then MOC_k's halves mirrored
        # about the middle between two dummies, a tap column in the middle; then the park switch
        + [cascode_dummy()] + [cascode(k) for k in (1, 2, 3, 4)] + ["tap"]
        + [cascode(k) for k in (4, 3, 2, 1)] + [cascode_dummy(), "tap",
                                                mos(NM, 1, 0.5, 1, ["VNB", "VSS"], "ENB")]),   # XMEN
    ("n", trim_pmos(0, 1.5, 1) + ["tap"] + trim_pmos(1, 3, 1) + ["tap"] + trim_pmos(2, 6, 1) + ["tap"]
        + trim_pmos(3, 6, 2) + [  # row 6: per bit its inverters' PMOS and its steering pair, a tap after each
        "tap",                    # (LU.a); then the segments' cascodes and the copy's, all on VPC
        mos(PM, 2.42, 0.5, 1, ["NS0", "NC0M"], "VPC"),                       # XMSC0B, at the copy
        mos(PM, 2.42, 0.5, 1, ["NC0M", "DS0"], "VPC"),                       # XMSC0A
        mos(PM, 2.42, 0.5, 1, ["NS1", "DS1"], "VPC"),                        # XMSC1
        mos(PM, 4.85, 0.5, 1, ["NS2", "DS2"], "VPC"),                        # XMSC2
        mos(PM, 4.85, 0.5, 1, ["NS3", "DS3"], "VPC"),                        # XMSC3A
        mos(PM, 4.85, 0.5, 1, ["NS3", "DS3"], "VPC"),                        # XMSC3B
        "tap",
        mos(PM, 31.52, 0.5, 4, ["NPC", "VNB", "NPC", "VNB", "NPC"], "VPC"),  # XMPOC, 7.88u fingers
    ]),
    ("n", [  # row 7: the matched copy row, mirrored about XMS2 (the docstring's plan)
        unit(["VDD", "VDD"], "VDD"),                                         # dummy
        unit(["VDD", "NS0A"]),                                               # XMS0D
        copy_finger(["VDD", "NPC"]),                                         # XMPO
        unit(["NS0A", "NS0B"]),                                              # XMS0C
        copy_finger(["VDD", "NPC"]),                                         # XMPO
        unit(["VDD", "NS3"]),                                                # XMS3A
        "tap",                     # a tap column each side of the middle (LU.a: every P+ within 20 um)
        unit(["VDD", "NS1M"]),                                               # XMS1B
        unit(["VDD", "NS2"]),                                                # XMS2, the middle
        unit(["NS1", "NS1M"]),                                               # XMS1A
        "tap",
        unit(["NS3", "VDD"]),                                                # XMS3B
        copy_finger(["NPC", "VDD"]),                                         # XMPO
        unit(["NS0", "NS0C"]),                                               # XMS0A
        copy_finger(["NPC", "VDD"]),                                         # XMPO
        unit(["NS0C", "NS0B"]),                                              # XMS0B
        unit(["VDD", "VDD"], "VDD")]),                                       # dummy
]

# ---- labels: every port, and the inner nets that benches probe or that show a segment's state ----------
PORTS = ["VDD", "VSS", "ENB", "VPG", "VPC", "VNC", "OUT1", "OUT2", "OUT3", "OUT4",
         "TRIM0", "TRIM1", "TRIM2", "TRIM3"]
INNER = ["VNB", "NPC", "NO1", "NO2", "NO3", "NO4", "DS0", "DS1", "DS2", "DS3", "T0", "T1", "T2", "T3"]
place = build(ROWS, PORTS + INNER, GDS)
track_y, ends = place["track_y"], place["ends"]


def centroids(rows_names):
    """Each name's centroid (x, y) over its parts' activ centres; rows_names: (row index, names of its MOS
    parts left to right)."""
    acc = {}
    for r, names in rows_names:
        height, _, placed, _ = place["rows"][r]
        drawn = [p for p in ROWS[r][1] if p != "tap"]          # the row's parts but its tap columns
        at = {id(part): x for part, x in placed}
        assert len(drawn) == len(names)
        for name, part in zip(names, drawn):
            x = at[id(part)]
            acc.setdefault(name, []).append((x + part.width / 2, place["row_base"][r] + height / 2))
    return {n: (sum(p[0] for p in v) / len(v), sum(p[1] for p in v) / len(v)) for n, v in acc.items()}


# the matched arrays' centroids, checked as drawn: MNR and MO1..MO4 at one point, XMPO and the segments at one
sinks = centroids(enumerate([[str(p) for p in pattern] for pattern in SINK_ROWS]))
assert max(abs(sinks[n][i] - sinks["R"][i]) for n in "1234" for i in (0, 1)) < 1e-6, sinks
copy = centroids([(6, ["d", "0", "F", "0", "F", "3", "1", "2", "1", "3", "F", "0", "F", "0", "d"])])
assert max(abs(copy[n][0] - copy["2"][0]) for n in "F013") < 1e-6, copy

# ---- decoupling capacitors (layout/plates.py) -----------------------------------------------------------
# Each cmim's bottom plate (Metal5) goes to its supply and its top plate (TopMetal1) to the rail, as the
# netlist has them (top plate first).
begin(cell, place)

rows, base = place["rows"], place["row_base"]
ISLAND = 0.5 + M5_SPACE + 0.05                       # an island's centre from its plate's Metal5
BIG, SMALL = 36.5, 16.0
ch5 = [y for (c, band, net), y in track_y.items() if c == 4]        # channel 5, between rows 4 and 5
x_a = max(rows[r][3] for r in (4, 5, 6)) + 5.0                      # 5 um right of rows 5 to 7

# Column A, right of rows 5 to 7 and above channel 5 (so over no part of the sink array): XCNB (VNB-VSS, 2 pF)
# on both of its nets' tracks in channel 5, XCPG (VPG-VDD, 2 pF) over it, beside the copy row
m5, tm1 = cmim("XCNB", BIG, x_a + RIM, max(ch5) + ISLAND + RIM)
top_tab(m5, tm1, stack((4, "lo", "VNB"), free_x((4, "lo", "VNB"), m5.left + 2.0)))
bottom_tab(m5, stack((4, "lo", "VSS"), free_x((4, "lo", "VSS"), m5.left + 6.0)))
nb = m5

m5, tm1 = cmim("XCPG", BIG, x_a + RIM, nb.top + M5_SPACE + RIM)
vpg = track_y[(6, "hi", "VPG")]                      # the copy row's gates, channel 7
assert tm1.bottom + 1 < vpg < tm1.top - 1
top_tab(m5, tm1, stack((6, "hi", "VPG"), m5.left - ISLAND))     # VPG's track lengthened to beside XCPG
x = free_x((6, "hi", "VDD"), m5.left - 3.5, -0.05)  # VDD's track below VPG's, down and across on metal4
bottom_tab(m5, run4([stack((6, "hi", "VDD"), x), (x, vpg - 4.0), (m5.left - 0.6, vpg - 4.0)]))
pg = m5

# Column B, right of column A: XCNC (VNC-VSS, 0.39 pF) on channel 5's tracks, XCPC (VPC-VDD, 0.39 pF) over it
x_b = nb.right + 5.0
m5, tm1 = cmim("XCNC", SMALL, x_b + RIM, max(ch5) + ISLAND + RIM)
top_tab(m5, tm1, stack((4, "hi", "VNC"), free_x((4, "hi", "VNC"), m5.left + 2.0)))
bottom_tab(m5, stack((4, "lo", "VSS"), free_x((4, "lo", "VSS"), m5.left + 6.0)))
nc = m5

vpc = track_y[(5, "hi", "VPC")]                      # the cascodes' gates, channel 6
m5, tm1 = cmim("XCPC", SMALL, x_b + RIM, max(vpc - SMALL / 2, nc.top + M5_SPACE + RIM))
assert tm1.bottom + 1 < vpc < tm1.top - 1
top_tab(m5, tm1, stack((5, "hi", "VPC"), m5.left - ISLAND))     # VPC's track lengthened to beside XCPC
x = m5.left + 2.0                                    # VDD from channel 7's track, down on metal4 to XCPC
bottom_tab(m5, run4([stack((6, "lo", "VDD"), x), (x, m5.top + 1.0)]))

ly.write(GDS)
bb = cell.dbbox()
print(f"{cell.name} with its capacitors: {bb.width():.2f} x {bb.height():.2f} um = "
      f"{bb.width() * bb.height():.0f} um2; " + ", ".join(
          f"{n} {s:g} um at ({x:.1f}, {y:.1f})" for n, (x, y, s) in caps.items()))
