from .blocks import comparator, conventional
from .primitives import cross, guard, inverter, mirror, moscap, pair, tgate

REFERENCE = {
    "pair_abba": (pair, pair.PairAbba()),
    "pair_abba_pmos": (pair, pair.PairAbba(model="sg13_lv_pmos")),
    "pair_abba_shared": (pair, pair.PairAbba(shared_gate=True)),
    "cross_pair": (cross, cross.CrossPair()),
    "tgate_pair": (tgate, tgate.TgatePair()),
    "inverter": (inverter, inverter.Inverter()),
    "inverter_matched": (inverter, inverter.Inverter(matched=True)),
    "mirror": (mirror, mirror.Mirror()),
    "moscap": (moscap, moscap.Moscap()),
    "guard_ring": (guard, guard.GuardRing()),
    "guard_ring_nwell": (guard, guard.GuardRing(nwell=True)),
}

BLOCKS = {
    "boosted_comparator": (comparator, comparator.BoostedComparator()),
    "conventional_comparator": (conventional, conventional.from_boosted(comparator.BoostedComparator())),
}
