import klayout.db as db


def draw_dr_xor2(layout: db.Layout, name: str) -> db.Cell:
    raise NotImplementedError(f"{name} is not drawn yet")
