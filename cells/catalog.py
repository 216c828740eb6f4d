import dataclasses


@dataclasses.dataclass(frozen=True)
class Row:
    """A row whose two outermost devices must be dummies of the same W and L as their neighbours."""

    kind: str  # "nmos", "pmos", "rhigh" or "rppd"
    count: int  # gates or resistor bodies in the row, both dummies included
    rail: str = "b"  # port that every terminal of each dummy is tied to


@dataclasses.dataclass(frozen=True)
class Entry:
    """One catalogue cell: the primitive, its parameters, and what the layout check holds it to."""

    name: str
    primitive: str
    params: dict
    ring: str = None  # kind of the ring the cell must carry: "p", "n" or None
    dummies: tuple = ()  # Row records, bottom to top within each kind


# finger lists of the MOS rows, (drain, gate, source) left to right
NOR_AND_INVERTER = [("y", "a", "vss"), ("y", "c", "vss"), ("k", "y", "vss")]
MIRROR = [("out", "ref", "vss"), ("ref", "ref", "vss"), ("ref", "ref", "vss"), ("out", "ref", "vss")]
LOAD = [("xa", "pb", "vdd")] * 3 + [("pb", "pb", "vdd"), ("vc", "pb", "vdd")] + [("xb", "pb", "vdd")] * 3
CAPACITOR = [("vss", "ga", "vss"), ("vss", "gb", "vss")]

CATALOG = [
    # switch-resistor segments; the switch widths give a switch share near one half at tt
    Entry("sr_small", "switch_resistor", dict(res_w=0.5, res_l=2.0, switch_w=0.63, switch_l=0.45)),
    Entry("sr_medium", "switch_resistor", dict(res_w=1.0, res_l=6.0, switch_w=0.48, switch_l=0.45)),
    Entry("sr_large", "switch_resistor", dict(res_w=2.0, res_l=10.0, switch_w=1.25, switch_l=0.9)),
    Entry("sr_medium_pring", "switch_resistor", dict(res_w=1.0, res_l=6.0, switch_w=0.48, switch_l=0.45, ring="p"), ring="p"),
    Entry("sr_medium_nring", "switch_resistor", dict(res_w=1.0, res_l=6.0, switch_w=0.48, switch_l=0.45, ring="n"), ring="n"),

    # matched resistor strings, one dummy body at each end of the row
    Entry("rs_small", "resistor_string", dict(model="rhigh", w=1.0, l=4.0, segments=2),
          dummies=(Row("rhigh", 4),)),
    Entry("rs_medium", "resistor_string", dict(model="rppd", w=1.0, l=8.0, segments=4),
          dummies=(Row("rppd", 6),)),
    Entry("rs_large", "resistor_string", dict(model="rhigh", w=1.0, l=4.0, segments=8),
          dummies=(Row("rhigh", 10),)),
    Entry("rs_medium_pring", "resistor_string", dict(model="rppd", w=1.0, l=8.0, segments=4, ring="p"),
          ring="p", dummies=(Row("rppd", 6),)),

    # common-centroid pairs, sources apart; one row of single-finger islands with a dummy at each end
    Entry("cc_small", "common_centroid_pair", dict(kind="n", w=2.0, l=0.5, fingers=2),
          dummies=(Row("nmos", 6),)),
    Entry("cc_medium", "common_centroid_pair", dict(kind="p", w=3.0, l=0.5, fingers=4),
          dummies=(Row("pmos", 10),)),
    Entry("cc_large", "common_centroid_pair", dict(kind="n", w=4.0, l=1.0, fingers=8),
          dummies=(Row("nmos", 18),)),
    Entry("cc_medium_nring", "common_centroid_pair", dict(kind="p", w=3.0, l=0.5, fingers=4, ring="n"),
          ring="n", dummies=(Row("pmos", 10),)),

    # current mirrors; the reference is two fingers in the middle of 2 x ratio output fingers
    Entry("cm_small", "current_mirror", dict(kind="n", w=2.0, l=1.0, ratio=1),
          dummies=(Row("nmos", 6),)),
    Entry("cm_medium", "current_mirror", dict(kind="p", w=3.0, l=1.5, ratio=2),
          dummies=(Row("pmos", 8),)),
    Entry("cm_large", "current_mirror", dict(kind="n", w=4.0, l=2.0, ratio=4, diode=False),
          dummies=(Row("nmos", 12),)),
    Entry("cm_medium_pring", "current_mirror", dict(kind="n", w=3.0, l=1.5, ratio=2, ring="p"), ring="p",
          dummies=(Row("nmos", 8),)),

    # degeneration banks: one gate net per unit, a dummy unit at each end, all in a p+ ring on b
    Entry("sb_small", "segment_bank", dict(res_w=1.0, res_l=4.0, switch_w=0.48, switch_l=0.45, gates=["ga", "gb"]),
          ring="p", dummies=(Row("nmos", 4), Row("rhigh", 4), Row("nmos", 4))),
    Entry("sb_medium", "segment_bank", dict(res_w=1.0, res_l=6.0, switch_w=0.48, switch_l=0.45,
                                            gates=["gb", "ga", "gc", "gb"]),
          ring="p", dummies=(Row("nmos", 6), Row("rhigh", 6), Row("nmos", 6))),
    Entry("sb_large", "segment_bank", dict(res_w=2.0, res_l=6.38, switch_w=0.84, switch_l=0.45,
                                           gates=["k2", "k1", "k2", "k0", "on", "k2", "k1", "k2"]),
          ring="p", dummies=(Row("nmos", 10), Row("rhigh", 10), Row("nmos", 10))),

    # rows of single-finger islands for the PGA's logic, mirrors and MOS capacitors, a dummy at each end
    Entry("mr_n_small", "mos_row", dict(kind="n", w=0.3, l=0.45, fingers=NOR_AND_INVERTER, bulk="vss"),
          dummies=(Row("nmos", 5, rail="vss"),)),
    Entry("mr_n_medium", "mos_row", dict(kind="n", w=1.0, l=4.0, fingers=MIRROR, bulk="vss"),
          dummies=(Row("nmos", 6, rail="vss"),)),
    Entry("mr_p_large", "mos_row", dict(kind="p", w=2.0, l=2.0, fingers=LOAD, bulk="vdd", ring="n"),
          ring="n", dummies=(Row("pmos", 10, rail="vdd"),)),
    Entry("mc_n_medium", "mos_row", dict(kind="n", w=5.0, l=4.5, fingers=CAPACITOR, bulk="vss"),
          dummies=(Row("nmos", 4, rail="vss"),)),
    Entry("mr_n_medium_pring", "mos_row", dict(kind="n", w=1.0, l=4.0, fingers=MIRROR, bulk="vss", ring="p"),
          ring="p", dummies=(Row("nmos", 6, rail="vss"),)),
    Entry("mr_n_small_nring", "mos_row", dict(kind="n", w=0.3, l=0.45, fingers=NOR_AND_INVERTER, bulk="vss", ring="n"),
          ring="n", dummies=(Row("nmos", 5, rail="vss"),)),

    # bare guard rings
    Entry("gr_p_small", "guard_ring", dict(kind="p", inner_width=2.0, inner_height=2.0), ring="p"),
    Entry("gr_n_medium", "guard_ring", dict(kind="n", inner_width=6.0, inner_height=4.0), ring="n"),
    Entry("gr_p_large", "guard_ring", dict(kind="p", inner_width=12.0, inner_height=10.0, ring_width=0.6), ring="p"),
]


def entry(name):
    for one in CATALOG:
        if one.name == name:
            return one
    raise KeyError(f"no catalogue cell {name}")
