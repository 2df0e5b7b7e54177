from .blocks import comparator
from .primitives import guard, inverter, pair, tgate

REFERENCE = {
    "pair_abba": (pair, pair.PairAbba()),
    "guard_ring": (guard, guard.GuardRing()),
}

# LAYOUT NOT DRAWN YET
NETLIST_ONLY = {
    "pair_abba_pmos": (pair, pair.PairAbba(model="sg13_lv_pmos")),
    "pair_abba_shared": (pair, pair.PairAbba(shared_gate=True)),
    "tgate_pair": (tgate, tgate.TgatePair()),
    "inverter": (inverter, inverter.Inverter()),
    "inverter_matched": (inverter, inverter.Inverter(matched=True)),
}

BLOCKS = {
    "boosted_comparator": (comparator, comparator.BoostedComparator()),
}
