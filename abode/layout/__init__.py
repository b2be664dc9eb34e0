# Layout generators

from pathlib import Path

from . import dca, dca_cell, dca_ctrl


def build_cells(data, folder):
    """Write the GDS of every delay cell variant named in the sizing file, of the controller and of the array."""
    # Draw every cell before writing any
    drawings = {name: dca_cell.build(data, name) for name in data["cells"]}
    drawings[dca_ctrl.NAME] = dca_ctrl.build(data)
    drawings[dca.NAME] = dca.build(data)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, drawing in drawings.items():
        path = folder / f"{name}.gds"
        drawing.write(path)
        written.append(path)
    return written
