def number(value):
    """Sizes to the nanometre, with no exponent and no trailing zeros."""
    return f"{value:.3f}".rstrip("0").rstrip(".")


def subckt(cell):
    lines = [f".subckt {cell.cell_name} {' '.join(cell.ports())}"]
    for device in cell.devices():
        size = f"w={number(device.w)} l={number(device.l)}" + (f" nf={device.nf}" if device.nf != 1 else "")
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model} {size}")
    for name, sub, nets in cell.instances():
        lines.append(f"X{name} {' '.join(nets)} {sub}")
    lines.append(".ends")
    return "\n".join(lines)


def text(cell):
    """The cell's subcircuit after those of the cells it holds, one instance per unit."""
    return f"* {cell.cell_name}, written by eleva\n\n{definition(cell)}\n"


def definition(cell):
    return "\n\n".join([*(definition(sub) for sub in cell.subcells()), *cell.foreign_spice(), subckt(cell)])
