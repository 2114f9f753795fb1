"""DC supply rejection of VREF over the supply range."""

import numpy as np

from .table import MeasureError, main, read

VDD_LOW, VDD_HIGH = 1.08, 1.32


def rejection_db(vdd, vref):
    if vdd.min() > VDD_LOW + 1e-9 or vdd.max() < VDD_HIGH - 1e-9:
        raise MeasureError(f"the sweep covers {vdd.min():g} to {vdd.max():g} V, not {VDD_LOW:g} to {VDD_HIGH:g} V")
    inside = (vdd >= VDD_LOW - 1e-9) & (vdd <= VDD_HIGH + 1e-9)
    moved = vref[inside].max() - vref[inside].min()
    if moved <= 0:
        raise MeasureError("VREF does not move at all, which no circuit does")
    return 20 * np.log10((VDD_HIGH - VDD_LOW) / moved)


def compute(folder):
    table = read(folder / "supply.txt", ["supply", "vref", "core"])
    return {
        "psrr_db": float(rejection_db(table["supply"], table["vref"])),
        "core_min_ua": float(table["core"].min()) * 1e6,
        "core_max_ua": float(table["core"].max()) * 1e6,
    }


if __name__ == "__main__":
    main(compute)
