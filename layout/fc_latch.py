import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Drawing  # noqa: E402

# DEVICES
# name, width (um), fingers, outer net, inner net, gate net, x in um (None: after the last)
# The outer side faces the rail and the inner side the channel. Neighbours with the same
# net on a side are joined there; a local net never enters the channel.
PMOS = [
    ("MXP2", 0.6, 1, "VDD", "X", "EN", None),
    ("MXP1", 0.6, 1, "VDD", "X", "RB", None),
    ("MQPX", 16, 8, "qp", "VDD", "X", None),
    ("MQPS", 6, 3, "qp", "Q", "SB", None),
    ("MQPE", 1, 1, "VDD", "Q", "EN", None),
    ("MQPQ", 0.3, 1, "VDD", "Q", "QB", None),
    ("MRBP", 3, 2, "VDD", "RSTB", "QB", None),
    ("MRAP", 3, 2, "VDD", "RSTA", "Q", None),
    ("MCP1", 0.6, 1, "VDD", "CB", "Q", None),
    ("MQBQ", 0.3, 1, "qbp", "QB", "Q", None),
    ("MQBR", 6, 3, "qbp", "QB", "RB", None),
    ("MQBE", 16, 8, "qbp", "VDD", "ENB", None),
    ("MENP", 0.6, 1, "VDD", "ENB", "EN", None),
    ("MCP2", 0.6, 1, "VDD", "CB", "EN", None),
    ("MCKP", 3, 2, "VDD", "CLK", "CB", None),
]
NMOS = [
    ("MXN2", 0.6, 1, "xn", "VSS", "EN", 0),
    ("MXN1", 0.6, 1, "xn", "X", "RB", None),
    ("MQNX", 0.3, 1, "qn", "VSS", "X", 6.5),
    ("MQNS", 2.5, 2, "qn", "VSS", "SB", None),
    ("MQN1", 2.5, 2, "qn", "Q", "QB", None),
    ("MRBN", 0.8, 1, "VSS", "RSTB", "QB", None),
    ("MCN2", 0.6, 1, "cn", "VSS", "EN", None),
    ("MCN1", 0.6, 1, "cn", "CB", "Q", None),
    ("MRAN", 0.8, 1, "VSS", "RSTA", "Q", None),
    ("MQBEN", 0.3, 1, "VSS", "QB", "ENB", None),
    ("MQBN1", 2.5, 2, "qbn", "QB", "Q", None),
    ("MQBN2", 2.5, 2, "qbn", "VSS", "RB", None),
    ("MENN", 0.3, 1, "VSS", "ENB", "EN", None),
    ("MCKN", 1.5, 1, "VSS", "CLK", "CB", 29.3),
]
LOCAL = {"qbp", "qp", "xn", "qbn", "qn", "cn"}

# CHANNEL
# Metal1 track of each net in pitches from the NMOS side. Q and QB keep a pitch and a half
# from their neighbours, since their wiring load sets most of the layout's hand-over delay.
TRACKS = {
    "CB": 0,
    "RB": 1,
    "Q": 2.5,
    "EN": 4,
    "QB": 5.5,
    "X": 7, "SB": 7, "RSTB": 7, "RSTA": 7, "ENB": 7, "CLK": 7,
}
PORTS = ["EN", "SB", "RB", "RSTA", "RSTB", "CLK"]

drawing = Drawing("fc_latch")
drawing.rows(PMOS, NMOS, LOCAL, TRACKS)
drawing.label_ports(PORTS)
drawing.write("build/gds/fc_latch.gds")
