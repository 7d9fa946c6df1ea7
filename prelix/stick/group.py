# ------------------------------------------------------------------------------
# group.py     Channel-connected groups of a schematic
# ------------------------------------------------------------------------------

SUPPLIES = {"VGND", "VPWR", "VNB", "VPB"}


def groups(fingers):
    """Fingers joined through diffusion nets other than the supplies.

    The groups come in the order of their first finger in the schematic, and
    each keeps the schematic's order of its fingers.
    """
    parent = list(range(len(fingers)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    owner = {}
    for index, finger in enumerate(fingers):
        for net in (finger.drain, finger.source):
            if net in SUPPLIES:
                continue
            if net in owner:
                parent[root(index)] = root(owner[net])
            else:
                owner[net] = index

    result = {}
    for index, finger in enumerate(fingers):
        result.setdefault(root(index), []).append(finger)
    return [result[key] for key in sorted(result)]
