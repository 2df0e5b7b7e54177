import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kazprim.primitives import cross, inverter, mirror, moscap, pair, tgate
from kazprim.primitives.cross import CrossPair
from kazprim.primitives.inverter import Inverter
from kazprim.primitives.mirror import Mirror
from kazprim.primitives.moscap import Moscap
from kazprim.primitives.pair import PairAbba
from kazprim.primitives.tgate import TgatePair
from signoff_cases import write_each

PMOS = "sg13_lv_pmos"

# The kit's latch-up rules, for N+ Activ with no substrate tie near and P+ Activ with no NWell tie near
LATCHUP = {"sg13_lv_nmos": "LU.b", "sg13_lv_pmos": "LU.a"}


@dataclass(frozen=True)
class Case:
    module: object
    params: object

    @property
    def ring(self):
        return self.params.ring

    @property
    def fails(self):
        """The kit's rules that the cell must fail: without its ring, the latch-up rules of its devices."""
        if self.params.ring:
            return frozenset()
        return frozenset(LATCHUP[u.model] for u in self.module.units(self.params))


# SIZES
# Finger widths 0.15, 0.3, 0.305, 0.5, 2 and 4 um, lengths 0.13, 0.2 and 1 um, 1 to 3 fingers,
# 2 and 4 units a side, each primitive with its ring and without.

CASES = {
    "pair_w150_l130_f1": Case(pair, PairAbba(width=0.15, length=0.13, fingers=1)),
    "pair_w300_l200_f2": Case(pair, PairAbba(width=0.3, length=0.2, fingers=2)),
    "pair_w305_l130_f3_u4": Case(pair, PairAbba(width=0.305, length=0.13, fingers=3, units=4)),
    "pair_w500_l1000_f1_u4": Case(pair, PairAbba(width=0.5, length=1.0, fingers=1, units=4)),
    "pair_w2000_l200_f3": Case(pair, PairAbba(width=2.0, length=0.2, fingers=3)),
    "pair_w4000_l130_f2": Case(pair, PairAbba(width=4.0, length=0.13, fingers=2)),
    "pair_pmos_w150_l200_f3": Case(pair, PairAbba(model=PMOS, width=0.15, length=0.2, fingers=3)),
    "pair_pmos_w305_l1000_f2": Case(pair, PairAbba(model=PMOS, width=0.305, length=1.0, fingers=2)),
    "pair_pmos_w4000_l130_f1_u4": Case(pair, PairAbba(model=PMOS, width=4.0, length=0.13, fingers=1, units=4)),
    "pair_shared_w300_l130_f3": Case(pair, PairAbba(width=0.3, length=0.13, fingers=3, shared_gate=True)),
    "pair_pmos_shared_w500_l200_f2_u4": Case(pair, PairAbba(model=PMOS, width=0.5, length=0.2, fingers=2, units=4,
                                                           shared_gate=True)),
    "pair_ringless_w2000_l130_f2": Case(pair, PairAbba(width=2.0, length=0.13, fingers=2, ring=False)),
    "pair_pmos_ringless_w305_l200_f3": Case(pair, PairAbba(model=PMOS, width=0.305, length=0.2, fingers=3,
                                                          ring=False)),
    "cross_w150_l130_f1": Case(cross, CrossPair(width=0.15, length=0.13, fingers=1)),
    "cross_w2000_l1000_f3_u4": Case(cross, CrossPair(width=2.0, length=1.0, fingers=3, units=4)),
    "cross_pmos_w305_l200_f2": Case(cross, CrossPair(model=PMOS, width=0.305, length=0.2, fingers=2)),
    "cross_ringless_w4000_l130_f1": Case(cross, CrossPair(width=4.0, length=0.13, fingers=1, ring=False)),
    "tgate_shared_n2000_p150": Case(tgate, TgatePair(nmos_width=2.0, nmos_length=0.13, nmos_fingers=2,
                                                     pmos_width=0.15, pmos_length=0.13, pmos_fingers=1,
                                                     shared_pmos_gate=True)),
    "tgate_n305_u4_p4000_l1000": Case(tgate, TgatePair(nmos_width=0.305, nmos_length=0.2, nmos_fingers=3, nmos_units=4,
                                                       pmos_width=4.0, pmos_length=1.0, pmos_fingers=1)),
    "tgate_shared_ringless_n500_p300": Case(tgate, TgatePair(nmos_width=0.5, nmos_fingers=2, pmos_width=0.3,
                                                             pmos_fingers=3, pmos_units=4, shared_pmos_gate=True,
                                                             ring=False)),
    "inverter_n150_p4000": Case(inverter, Inverter(nmos_width=0.15, pmos_width=4.0, pmos_length=0.2, pmos_fingers=2)),
    "inverter_n2000_l1000_p305": Case(inverter, Inverter(nmos_width=2.0, nmos_length=1.0, nmos_fingers=3,
                                                         pmos_width=0.305, pmos_fingers=1)),
    "inverter_matched_n305_p2000": Case(inverter, Inverter(nmos_width=0.305, nmos_length=0.2, nmos_fingers=3,
                                                           pmos_width=2.0, pmos_fingers=2, matched=True)),
    "inverter_matched_ringless_n150_p300": Case(inverter, Inverter(nmos_width=0.15, pmos_width=0.3, matched=True,
                                                                   ring=False)),
    "mirror_r1_w500_l1000": Case(mirror, Mirror(width=0.5, length=1.0, fingers=1, input_units=2, ratio=1)),
    "mirror_r2_w300_l200_f2": Case(mirror, Mirror(width=0.3, length=0.2, fingers=2, input_units=2, ratio=2)),
    "mirror_r3_w2000_l130_f3": Case(mirror, Mirror(width=2.0, length=0.13, fingers=3, input_units=2, ratio=3)),
    "mirror_ringless_r3_w150_l1000": Case(mirror, Mirror(width=0.15, length=1.0, fingers=1, input_units=2, ratio=3,
                                                         ring=False)),
    "moscap_30ff": Case(moscap, Moscap(value=30.0, width=0.5, length=1.0)),
    "moscap_500ff": Case(moscap, Moscap(value=500.0, width=4.0, length=1.0)),
    "moscap_ringless_30ff": Case(moscap, Moscap(value=30.0, width=0.5, length=1.0, ring=False)),
    "moscap_30ff_w450": Case(moscap, Moscap(value=30.0, width=0.45, length=1.0)),
    "moscap_30ff_w150": Case(moscap, Moscap(value=30.0, width=0.15, length=1.0)),
}


def draw(folder):
    write_each(CASES, folder, ".gds", draw_case)


def draw_case(name, case, path):
    from kazprim.primitives.draw import write_cell

    write_cell(case.module, case.params, name, path)


def write_netlists(folder):
    write_each(CASES, folder, ".spice", write_netlist)


def write_netlist(name, case, path):
    import hdl21 as h

    with open(path, "w") as out:
        h.netlist(case.module.netlist(case.params, name), out, fmt="spice")


if __name__ == "__main__":
    draw(out)  # noqa: F821, set by klayout -rd out=FOLDER
