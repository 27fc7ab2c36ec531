# jolatch PCell library

import klayout.db as db

from .cells import CELLS, ParameterError

LIBRARY_NAME = "jolatch"


def _declaration(cell_name, draw, defaults):
    class Declaration(db.PCellDeclarationHelper):
        def __init__(self):
            super().__init__()
            for name, value in defaults.items():
                self.param(name, self.TypeDouble, f"{name} (um)", default=value)

        def display_text_impl(self):
            return cell_name

        def produce_impl(self):
            values = {name: getattr(self, name) for name in defaults}
            draw(self.layout, self.cell, **values)

    Declaration.__name__ = f"PCell_{cell_name}"
    return Declaration()


class JolatchLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "jolatch latch-array cells for IHP SG13G2"
        for cell_name, spec in CELLS.items():
            self.layout().register_pcell(cell_name, _declaration(cell_name, spec.draw, spec.defaults))
        self.register(LIBRARY_NAME)


def build_cell(cell_name, **values):
    """Draw one cell into a fresh layout and return (layout, cell).

    Parameters are checked before anything is drawn, so a bad one raises
    ParameterError and leaves nothing behind.
    """
    if cell_name not in CELLS:
        raise ParameterError(f"unknown cell '{cell_name}'")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    CELLS[cell_name].draw(layout, cell, **values)
    return layout, cell
