#!/usr/bin/env python3
"""Column order of int1's ladder capacitor array, for `set order` in layout/int1.tcl.

python3 tools/int1_cap_order.py   prints the order; it is copied into layout/int1.tcl by hand.

Columns stand in mirror pairs about a middle dummy column: the pair at distance d holds the
same capacitor and units on both sides, P on the right (sign +1) or on the left (-1). A
capacitor's halves both centre on the middle column when sum(sign * units * d) = 0 over its
pairs. The search draws distances for the small capacitors (seeded), keeps the first that
balance, gives cf1 the rest with signs from a subset sum, and of the solutions found takes
one with the fewest cf1 P columns next to cf1 N columns. The column splits are chosen by hand
(doc/notes/int1-layout.md): cin1 10 10 9 and cd1 12 9 5 have mean heights 0.037 unit apart.
"""
import itertools
import random

SEED = 20261223
SPLITS = {"cb": [8, 4], "ci": [10, 10, 9], "cd": [12, 9, 5], "c21": [10, 9, 9, 9], "cf": [12] * 6 + [11] * 5}
PAIRS = sum(len(units) for units in SPLITS.values())  # 23 mirror pairs, distances 1 .. 23


def balanced(units, free):
    """Every (units, distance, sign) set for these units from the free distances whose sum vanishes."""
    found = []
    for ds in itertools.permutations(sorted(free), len(units)):
        for rest in itertools.product((1, -1), repeat=len(units) - 1):
            signs = (1, *rest)
            if sum(s * u * d for s, u, d in zip(signs, units, ds)) == 0:
                found.append(tuple(zip(units, ds, signs)))
    return found


def balanced_c21(free):
    """c21: one column of 10 and three of 9 on four of the free distances."""
    found = []
    for ds in itertools.combinations(sorted(free), 4):
        for first in range(4):
            rest = [d for i, d in enumerate(ds) if i != first]
            for signs in itertools.product((1, -1), repeat=4):
                if signs[0] == 1 and 10 * ds[first] + sum(9 * s * d for s, d in zip(signs[1:], rest)) == 0:
                    found.append(((10, ds[first], 1),) + tuple((9, d, s) for s, d in zip(signs[1:], rest)))
    return found


def cf_signs(free):
    """cf1 on the remaining distances: six 12s and five 11s with signs summing to zero."""
    free = sorted(free)
    for twelves in itertools.combinations(range(len(free)), 6):
        weights = [(12 if i in twelves else 11) * d for i, d in enumerate(free)]
        if sum(weights) % 2:
            continue
        target = sum(weights) // 2
        reach = {0: ()}
        for i, w in enumerate(weights):
            grown = dict(reach)
            for total, chosen in reach.items():
                if total + w <= target and total + w not in grown:
                    grown[total + w] = chosen + (i,)
            reach = grown
        if target in reach:
            plus = set(reach[target])
            return tuple(((12 if i in twelves else 11), d, 1 if i in plus else -1) for i, d in enumerate(free))
    return None


def solutions(rng, wanted=300):
    out = []
    everything = set(range(1, PAIRS + 1))
    cbs = balanced(SPLITS["cb"], everything)
    rng.shuffle(cbs)
    for cb in cbs[:40]:
        free1 = everything - {d for _, d, _ in cb}
        cis = balanced(SPLITS["ci"], free1)
        rng.shuffle(cis)
        for ci in cis[:20]:
            free2 = free1 - {d for _, d, _ in ci}
            cds = balanced(SPLITS["cd"], free2)
            rng.shuffle(cds)
            for cd in cds[:10]:
                free3 = free2 - {d for _, d, _ in cd}
                c21s = balanced_c21(free3)
                rng.shuffle(c21s)
                for c21 in c21s[:10]:
                    cf = cf_signs(free3 - {d for _, d, _ in c21})
                    if cf:
                        out.append({"cb": cb, "ci": ci, "cd": cd, "c21": c21, "cf": cf})
                    if len(out) >= wanted:
                        return out
    return out


def slots(solution):
    middle = PAIRS
    placed = {middle: ("-", "-", 12)}
    for name, pairs in solution.items():
        for units, d, sign in pairs:
            placed[middle + d] = (name, "P" if sign > 0 else "N", units)
            placed[middle - d] = (name, "N" if sign > 0 else "P", units)
    return [placed[x] for x in range(2 * PAIRS + 1)]


def facing(columns):
    return sum(1 for a, b in zip(columns, columns[1:]) if a[0] == b[0] == "cf" and a[1] != b[1])


def main():
    found = [slots(s) for s in solutions(random.Random(SEED))]
    best = min(found, key=facing)
    words = [f"{name} {side} {units}" for name, side, units in best]
    for k in range(0, len(words), 10):
        print("    " + "  ".join(words[k:k + 10]))


if __name__ == "__main__":
    main()
