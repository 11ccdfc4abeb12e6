"""Blocks from the block runs' logs."""
import numpy as np

from . import decks, equations, read


def blocks(blocks_log, branch_log):
    found = read.blocks(blocks_log)
    branch_found = read.blocks(branch_log)

    def get(name, keys=""):
        try:
            return found[(name, keys)]
        except KeyError:
            raise read.RunError("no block %s %s in %s" % (name, keys, blocks_log)) from None

    f_grid, coil_z_diff = get("coil")
    hbt = {}
    for key in found:
        if key[0] == "hbt_input":
            current = float(key[1].split()[1])
            hbt[current] = (get("hbt_input", key[1])[1], get("hbt_forward", key[1])[1],
                            get("hbt_reverse", key[1])[1])
    if len(hbt) < 2:
        raise read.RunError("the HBT ran at fewer than two currents")
    dac = {}
    for key in found:
        if key[0] == "dac":
            words = key[1].split()
            dac[(int(words[1]), int(words[3]))] = found[key][1]
    branch = {}
    cases = sorted({(keys.split()[1], keys.split()[5]) for (name, keys) in branch_found})
    if sorted({band for band, _ in cases}) != decks.BANDS:
        raise read.RunError("bands missing in %s" % branch_log)
    for band, inject in cases:
        rows = sorted((float(keys.split()[3]), keys) for (name, keys) in branch_found
                      if name == "branch_series" and keys.split()[1] == band and keys.split()[5] == inject)
        if len(rows) < 10:
            raise read.RunError("branch of band %s missing in %s" % (band, branch_log))
        grid = np.array([v for v, _ in rows])
        table = np.zeros((len(rows), len(f_grid), 3), dtype=complex)
        for i, (_, keys) in enumerate(rows):
            series = branch_found[("branch_series", keys)][1]
            into_cp = branch_found[("branch_cp", keys)][1]
            into_x = branch_found[("branch_x", keys)][1]
            table[i, :, 0] = series
            table[i, :, 1] = into_cp - series
            table[i, :, 2] = into_x - series
        branch[(band, inject)] = (grid, table)
    coupling = get("coupling_series")[1]
    levels = read.levels(blocks_log)
    return equations.Blocks(
        f_grid=f_grid, coil_z=coil_z_diff / 2, c1=get("c1")[1], c1_bottom=get("c1_bottom")[1],
        c2=get("c2")[1], coupling=coupling, coupling_x=get("coupling_bottom")[1] - coupling,
        hbt=hbt, dac=dac, loads=get("loads")[1], branch=branch,
        tail=read.tail_currents(blocks_log), vvar=levels["vvar"],
        band_nodes=read.band_nodes(branch_log),
        wires={"base": decks.WIRE_BASE_F, "emitter": decks.WIRE_EMITTER_F,
               "coil_end": decks.WIRE_COIL_END_F})
