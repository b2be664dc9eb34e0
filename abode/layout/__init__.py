# Layout generators

from pathlib import Path

from .. import design
from ..errors import InputError
from ..files import Outputs, shown
from . import dca, dca_cell, dca_ctrl

# Generated GDS of the variants, which the sizing may no longer name
VARIANT_GDS = ("dca_cell_u*.gds",)


def build_cells(data, folder):
    """Write the GDS of every delay cell variant named in the sizing file, of the controller and of the array,
    all put in place together; returns (placed, removed), the removed being the GDS of variants that the sizing
    no longer names."""
    source = shown(data.get("source", design.DEFAULT))
    drawings = {}
    for name, build in [*((name, lambda name=name: dca_cell.build(data, name)) for name in data["cells"]),
                        (dca_ctrl.NAME, lambda: dca_ctrl.build(data)), (dca.NAME, lambda: dca.build(data))]:
        try:
            drawings[name] = build()
        except ValueError as error:
            raise InputError(source, f"the layout of {name} cannot be drawn: {error}")
    folder = Path(folder)
    with Outputs("abode-layout-") as outputs:
        for name, drawing in drawings.items():
            drawing.write(outputs.path(folder / f"{name}.gds"))
        outputs.exact(folder, *VARIANT_GDS)
        return outputs.place()
