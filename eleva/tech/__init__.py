from eleva.tech.legal import GRID_UM, check_device, on_grid
