"""Common-centroid placement of a ladder's units.

Slot (r, c) and slot (rows-1-r, cols-1-c) are point-symmetric about the array centre, and every
element takes whole pairs of such slots, so its centroid is the centre. Elements of four units
take two pairs in mirrored columns, the MSB's out switch takes the pair nearest the centre, and
pairs left over become dummies.
"""
import math

from weave_ladder.divider import ladder


class PlacementError(ValueError):
    pass


def array_shape(n_units, rows):
    if rows < 2 or rows % 2:
        raise PlacementError(f"rows must be even and at least 2, got {rows}")
    if n_units % 2:
        raise PlacementError(f"a point-symmetric array needs an even unit count, got {n_units}")
    cols = math.ceil(n_units / rows)
    return rows, cols


def place(sizes):
    """(rows, cols, {(row, col): element name or 'dummy'}) of the active slots.

    The end dummies in columns -1 and `cols` are not in the map, as the caller draws them.
    """
    elements = ladder.ladder_elements(sizes)
    rows, cols = array_shape(sum(e.units for e in elements), sizes["layout"]["rows"])
    lower = range(rows // 2)
    centre = (cols - 1) // 2 if cols % 2 else None

    # lower-half groups, centre column outward
    groups = []
    if centre is not None:
        groups.append([(r, centre) for r in lower])
    for k in range(1, cols // 2 + 1):
        left = (cols // 2) - k if cols % 2 == 0 else centre - k
        right = cols - 1 - left
        groups.append([(r, c) for r in lower for c in (left, right)])

    def mate(slot):
        return rows - 1 - slot[0], cols - 1 - slot[1]

    # queues, MSB out switch first
    quads = [e for e in elements if e.units % 4 == 0]
    pairs = [e for e in elements if e.units % 4 != 0]
    msb = [e for e in pairs if e.role == "out" and e.bit == sizes["cell"]["bits"] - 1]
    pair_queue = []
    for e in msb + [e for e in pairs if e not in msb]:
        pair_queue += [e.name] * (e.units // 2)
    quad_queue = []
    for e in quads:
        quad_queue += [e.name] * (e.units // 4)

    # fill, quads and pairs by turns
    slots = {}
    use_quad = False
    for group in groups:
        free = list(group)
        while free:
            slot = free[0]
            mirror = (slot[0], cols - 1 - slot[1])
            if quad_queue and mirror != slot and mirror in free and (use_quad or not pair_queue):
                name = quad_queue.pop(0)
                for taken in (slot, mirror):
                    free.remove(taken)
                    slots[taken] = slots[mate(taken)] = name
            else:
                name = pair_queue.pop(0) if pair_queue else "dummy"
                free.remove(slot)
                slots[slot] = slots[mate(slot)] = name
        use_quad = not use_quad
    if pair_queue or quad_queue:
        raise PlacementError(f"no slots left for {pair_queue + quad_queue}")
    return rows, cols, slots
