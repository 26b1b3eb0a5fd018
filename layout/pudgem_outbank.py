"""pudgem_outbank layout: the PMOS copy with its trim segments, the NMOS reference, the four cascoded sinks,
the trim switches and inverters, and the rails' cmim decoupling, drawn with the kit's PCells.

Run from the project's root:  klayout -zz -r layout/pudgem_outbank.py   (writes build/gds/pudgem_outbank.gds)

Plan (bottom to top): five rows of devices with routing channels between them (layout/rows.py draws the
rows, channels, tracks and spines).
  rows 1, 2  MNR and MO1..MO4, each as two 30u/12u halves in a 2-D common centroid, dummies at both ends:
               row 1  d 1 2 R 3 4 d        row 2  d 4 3 R 2 1 d
             every device has one half in each row, and both halves' centre is the array's centre
  row 3      the trim inverters' NMOS, then the cascodes MNRC and MOC1..MOC4 as halves mirrored about the
             row's middle (d 1 2 R 3 4 4 3 R 2 1 d, MNRC's 8.5u halves centred among the 10u), then XMEN
  row 4      per bit its inverters' PMOS and its steering pair XMTk/XMDk (PMOS, common source DSk), then
             the segments' cascodes XMSC0..XMSC3 and the copy's cascode XMPOC: no switch in the matched row
  row 5      the matched copy row: the fixed part XMPO (two 9.455u/4u fingers) and the nine unit fingers
             (2.80u/4u) of the segments, a unit dummy at each end, mirrored about XMS2:
               d 0D 0C F 3A | 1B 2 1A | 3B F 0A 0B d      (F: a finger of XMPO; kX: unit X of segment k;
                                                           |: a tap column, one each side of the middle)
             Every part but XMS2 has one unit (or one XMPO finger) at the same distance each side, so the
             centroids of XMPO and of all four segments coincide (x = 61.82 um), and each side has its
             sources on its outer strips. The units are raised to the fingers' mid-height, so the
             centroids coincide in height too. The series stacks (segment 1: 1B-1A, segment 0:
             0D-0C-0B-0A) are units drawn apart; their inner nodes run in the channel above.
  caps       beside the arrays, never over part of one (design review R19): XCNB (VNB) and XCPG (VPG),
             the 36.5 um plates, one over the other in a column at the left, over the spines, the
             channels and bits 0 and 1 of the trim logic in rows 3 and 4; the copy row starts 5 um right
             of that column. XCNC (VNC) and XCPC (VPC), the 16 um plates, right of rows 3 and 4, over
             nothing. Their via stacks and metal4 runs stay off the arrays too.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import NM, PM, Part, build, ly, mos, new_block, tapped  # noqa: E402
from plates import M5_SPACE, RIM, begin, bottom_tab, caps, cmim, free_x, run4, stack, top_tab  # noqa: E402

GDS = "build/gds/pudgem_outbank.gds"
cell = new_block("pudgem_outbank")


def centred(part, height):
    """part raised to the middle of a row `height` tall (a shorter device among taller ones)."""
    dy = round((height - part.height) / 2, 2)
    return Part(part.width, part.height + dy, lambda x, y: part.draw(x, y + dy),
                [(net, px, py + dy, up) for net, px, py, up in part.pins])


def sink(drain):
    """One half of MNR or of a sink MO_k (60u/12u): source on VSS, gate on VNB."""
    return mos(NM, 30, 12, 1, ["VSS", drain], "VNB")


def cascode(source, drain, w=10):
    """One half of MNRC (8.5u/1u) or of a cascode MOC_k (10u/1u), gate on VNC, centred in the 10u row."""
    return centred(mos(NM, w, 1, 1, [source, drain], "VNC"), 10)


def dummy(w, l):
    return mos(NM, w, l, 1, ["VSS", "VSS"], "VSS")


FINGER = 9.455          # XMPO's fingers: 18.91u in two
UNIT = 2.80             # the segments' unit finger, as the netlist has it


def unit(strips, gate="VPG"):
    """One unit finger of a segment (2.80u/4u), centred on the copy row's 9.455u fingers."""
    return centred(mos(PM, UNIT, 4, 1, strips, gate), FINGER)


def trim_nmos(k):
    """Bit k's inverter NMOS, 1u/0.5u: the input inverter (TRIMk -> TkB) and the second (TkB -> Tk)."""
    return [mos(NM, 1, 0.5, 1, [f"T{k}B", "VSS"], f"TRIM{k}"),        # XIAkN
            mos(NM, 1, 0.5, 1, [f"T{k}", "VSS"], f"T{k}B")]           # XIBkN


def trim_pmos(k):
    """Bit k's PMOS, 2u/0.5u: its inverters' PMOS, then the steer and dump pair on DSk (their common
    source, so the segment's three drains meet in one channel)."""
    return [mos(PM, 2, 0.5, 1, [f"T{k}B", "VDD"], f"TRIM{k}"),        # XIAkP
            mos(PM, 2, 0.5, 1, [f"T{k}", "VDD"], f"T{k}B"),           # XIBkP
            mos(PM, 2, 0.5, 1, ["VNB", f"DS{k}"], f"T{k}B"),          # XMTk, steer: on when TRIMk is high
            mos(PM, 2, 0.5, 1, [f"DS{k}", "VSS"], f"T{k}")]           # XMDk, dump: on when TRIMk is low


# The copy row starts right of the left capacitor column (XCNB, XCPG: 37.7 um of Metal5 from the spines'
# left edge); the spacer is checked below, once the spines are known.
SPACER = Part(18.0, 1.0, lambda x, y: None, [], mos=False)

# ---- rows, bottom to top --------------------------------------------------------------------------------
CASC = [("NO1", "OUT1", 10), ("NO2", "OUT2", 10), ("NR", "VNB", 8.5), ("NO3", "OUT3", 10), ("NO4", "OUT4", 10)]
ROWS = [
    ("p", tapped(  # row 1: d 1 2 R 3 4 d, a tap column between units (as the core's MN1/MN2 row)
        dummy(30, 12),
        sink("NO1"), sink("NO2"), sink("NR"), sink("NO3"), sink("NO4"),   # XMO1, XMO2, XMNR, XMO3, XMO4
        dummy(30, 12),
    )),
    ("p", tapped(  # row 2: d 4 3 R 2 1 d, the other halves
        dummy(30, 12),
        sink("NO4"), sink("NO3"), sink("NR"), sink("NO2"), sink("NO1"),
        dummy(30, 12),
    )),
    ("p", trim_nmos(0) + trim_nmos(1) + ["tap"] + trim_nmos(2) + trim_nmos(3) + ["tap"]
        # row 3: the inverters' NMOS, a tap column after each two bits (LU.b); then the cascode halves
        # mirrored about the middle, MNRC's 8.5u halves centred among MOC_k's 10u; then the park switch
        + [centred(dummy(10, 1), 10)] + [cascode(*c) for c in CASC] + [cascode(*c) for c in reversed(CASC)]
        + [centred(dummy(10, 1), 10), "tap",
           mos(NM, 2, 0.5, 1, ["VNB", "VSS"], "ENB")]),                       # XMEN
    ("n", trim_pmos(0) + ["tap"] + trim_pmos(1) + ["tap"] + trim_pmos(2) + ["tap"] + trim_pmos(3) + [
        "tap",  # row 4: per bit its inverters' PMOS and its steering pair, a tap column after each (LU.a);
                # then each segment's cascode at its share of the 20u/1u density
        mos(PM, 0.61, 1, 1, ["NS0", "DS0"], "VPC"),                           # XMSC0
        mos(PM, 1.21, 1, 1, ["NS1", "DS1"], "VPC"),                           # XMSC1
        mos(PM, 2.42, 1, 1, ["NS2", "DS2"], "VPC"),                           # XMSC2
        mos(PM, 4.85, 1, 1, ["NS3", "DS3"], "VPC"),                           # XMSC3
        mos(PM, 15.76, 1, 2, ["NPC", "VNB", "NPC"], "VPC"),                   # XMPOC, 7.88u fingers
    ]),
    ("n", [SPACER, "tap",  # row 5: the matched copy row, mirrored about XMS2 (the docstring's plan)
           unit(["VDD", "VDD"], "VDD"),                                       # dummy
           unit(["VDD", "NS0A"]),                                             # XMS0D
           unit(["NS0A", "NS0B"]),                                            # XMS0C
           mos(PM, FINGER, 4, 1, ["VDD", "NPC"], "VPG"),                      # XMPO, one finger
           unit(["VDD", "NS3"]),                                              # XMS3A
           "tap",                  # a tap column each side of the middle (LU.a: every P+ within 20 um)
           unit(["VDD", "NS1M"]),                                             # XMS1B
           unit(["VDD", "NS2"]),                                              # XMS2, the middle
           unit(["NS1", "NS1M"]),                                             # XMS1A
           "tap",
           unit(["NS3", "VDD"]),                                              # XMS3B
           mos(PM, FINGER, 4, 1, ["NPC", "VDD"], "VPG"),                      # XMPO, the other finger
           unit(["NS0", "NS0C"]),                                             # XMS0A
           unit(["NS0C", "NS0B"]),                                            # XMS0B
           unit(["VDD", "VDD"], "VDD")]),                                     # dummy
]

# ---- labels: every port, and the inner nets that benches probe or that show a segment's state ----------
PORTS = ["VDD", "VSS", "ENB", "VPG", "VPC", "VNC", "OUT1", "OUT2", "OUT3", "OUT4",
         "TRIM0", "TRIM1", "TRIM2", "TRIM3"]
INNER = ["VNB", "NPC", "NR", "NO1", "NO2", "NO3", "NO4", "DS0", "DS1", "DS2", "DS3", "T0", "T1", "T2", "T3"]
place = build(ROWS, PORTS + INNER, GDS)
track_y, ends = place["track_y"], place["ends"]

# ---- decoupling capacitors (layout/plates.py) -----------------------------------------------------------
# Each cmim's bottom plate (Metal5) goes to its supply and its top plate (TopMetal1) to the rail, as the
# netlist has them (top plate first).
begin(cell, place)

rows, base = place["rows"], place["row_base"]
left = min(place["spine_x"].values()) - 0.4          # the block's left edge: the outermost spine
ISLAND = 0.5 + M5_SPACE + 0.05                       # an island's centre from its plate's Metal5
BIG, SMALL = 36.5, 16.0

# The left column, over the spines, the channels and bits 0 and 1 of the trim logic: XCNB (VNB-VSS, 2 pF)
# from 2 um above the sink array, XCPG (VPG-VDD, 2 pF) over it, its top beside the copy row's spacer
m5, tm1 = cmim("XCNB", BIG, left + RIM, base[1] + rows[1][0] + 2.0 + RIM)
x = free_x((3, "lo", "VNB"), m5.right + ISLAND)      # VNB's track in channel 3, down on metal4 to beside XCNB
top_tab(m5, tm1, run4([stack((3, "lo", "VNB"), x), (x, m5.top - 6)]))
x = free_x((2, "lo", "VSS"), m5.right + 0.5)         # VSS's track in channel 2 runs beside XCNB's right edge
bottom_tab(m5, stack((2, "lo", "VSS"), x))
nb_top = m5.top

m5, tm1 = cmim("XCPG", BIG, left + RIM, nb_top + M5_SPACE + RIM)
first = rows[4][2][3][1]                             # the copy row's first device (its dummy)
assert m5.right + 5.0 < first, "XCPG reaches the copy row"            # beside its left end, 5 um clear
x = free_x((4, "hi", "VPG"), m5.right + ISLAND)      # VPG's track in channel 4 runs beside XCPG's right edge
vpg_x = x
top_tab(m5, tm1, stack((4, "hi", "VPG"), x))
ds0 = track_y[(4, "lo", "DS0")]                      # VDD's track below it, down on metal4 clear of VPG's island
x = free_x((4, "lo", "VDD"), vpg_x + 1.5)
bottom_tab(m5, run4([stack((4, "lo", "VDD"), x), (x, ds0 - 1.0), (m5.right + 0.5, ds0 - 1.0)]))

# The right column, over nothing: right of rows 3 and 4 (past XMEN) and below the copy row, XCNC (VNC-VSS,
# 0.39 pF) just above channel 2's VNC track and XCPC (VPC-VDD, 0.39 pF) over it
x_right = rows[2][3] + 4.0
m5, tm1 = cmim("XCNC", SMALL, x_right + RIM, track_y[(2, "hi", "VNC")] + ISLAND + RIM)
top_tab(m5, tm1, stack((2, "hi", "VNC"), (m5.left + m5.right) / 2))
bottom_tab(m5, stack((2, "lo", "VSS"), free_x((2, "lo", "VSS"), m5.left + 0.5)))
nc_top = m5.top

pc_y = track_y[(3, "hi", "VPC")]                     # XCPC centred on VPC's track, its island to its left
m5, tm1 = cmim("XCPC", SMALL, x_right + RIM, max(pc_y - SMALL / 2, nc_top + M5_SPACE + RIM))
assert tm1.bottom + 1 < pc_y < tm1.top - 1 and m5.top < track_y[(4, "lo", "DS0")] - 1.0
top_tab(m5, tm1, stack((3, "hi", "VPC"), m5.left - ISLAND))      # VPC's track lengthened to beside XCPC
bottom_tab(m5, stack((4, "hi", "VDD"), free_x((4, "hi", "VDD"), m5.left + 0.5)))   # down over channel 4

ly.write(GDS)
bb = cell.dbbox()
print(f"{cell.name} with its capacitors: {bb.width():.2f} x {bb.height():.2f} um = "
      f"{bb.width() * bb.height():.0f} um2; " + ", ".join(
          f"{n} {s:g} um at ({x:.1f}, {y:.1f})" for n, (x, y, s) in caps.items()))
