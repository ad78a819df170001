# scripts/gds_cells_match.py — checks that every cell of a block GDS appears unchanged in an assembled GDS
# (same shapes on every layer, same texts), i.e. the top level placed the signed-off block cells as they are.
# Run (KLayout's Python, e.g. the one scripts/lib/signoff.tcl finds):
#   python3 scripts/gds_cells_match.py TOP.gds BLOCK1.gds [BLOCK2.gds ...]
# Prints one line per block file (cells compared, cells differing with the layers that differ) and
# "gds_cells_match: PASS" or "gds_cells_match: FAIL"; exit 0 only on PASS (exit 2 on bad input).
import sys
import klayout.db as db


def texts(layout, cell, li):
    out = []
    for s in cell.shapes(li).each(db.Shapes.STexts):
        t = s.text
        out.append((t.string, t.x, t.y))
    return sorted(out)


def main(argv):
    if len(argv) < 3:
        print("usage: gds_cells_match.py TOP.gds BLOCK.gds [...]")
        return 2
    top = db.Layout()
    top.read(argv[1])
    bad = 0
    for path in argv[2:]:
        blk = db.Layout()
        blk.read(path)
        if abs(blk.dbu - top.dbu) > 1e-12:
            print(f"{path}: database unit {blk.dbu} differs from the top's {top.dbu}")
            bad += 1
            continue
        ncell = 0
        diffs = []
        for c in blk.each_cell():
            ncell += 1
            tc = top.cell(c.name)
            if tc is None:
                diffs.append(f"{c.name}: missing")
                continue
            layers = []
            for li in blk.layer_indexes():
                info = blk.get_info(li)
                tli = top.find_layer(info)
                a = db.Region(c.shapes(li))
                b = db.Region(tc.shapes(tli)) if tli is not None else db.Region()
                if not (a ^ b).is_empty():
                    layers.append(f"{info.layer}/{info.datatype}")
                    continue
                tb = texts(top, tc, tli) if tli is not None else []
                if texts(blk, c, li) != tb:
                    layers.append(f"{info.layer}/{info.datatype} texts")
            # the top must not add shapes to a block cell on a layer the block does not use
            for tli in top.layer_indexes():
                info = top.get_info(tli)
                if blk.find_layer(info) is None and not tc.shapes(tli).is_empty():
                    layers.append(f"{info.layer}/{info.datatype} (added)")
            # same child instances (cell name and transformation)
            ia = sorted((blk.cell(i.cell_index).name, str(i.trans), str(i.cplx_trans)) for i in c.each_inst())
            ib = sorted((top.cell(i.cell_index).name, str(i.trans), str(i.cplx_trans)) for i in tc.each_inst())
            if ia != ib:
                layers.append("instances")
            if layers:
                diffs.append(f"{c.name}: {', '.join(layers)}")
        print(f"gds_cells_match: {path}: {ncell} cells compared, {len(diffs)} differ" + (": " + "; ".join(diffs[:10]) if diffs else ""))
        bad += len(diffs)
    print("gds_cells_match: " + ("PASS" if bad == 0 else "FAIL"))
    return 0 if bad == 0 else 1


sys.exit(main(sys.argv))
