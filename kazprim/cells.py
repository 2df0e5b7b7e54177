from .primitives import guard, pair

REFERENCE = {
    "pair_abba": (pair, pair.PairAbba()),
    "guard_ring": (guard, guard.GuardRing()),
}
