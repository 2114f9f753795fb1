import numpy as np


def write_table(path, columns):
    """A table as ngspice's wrdata writes it with wr_vecnames and wr_singlescale; a complex column takes two."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    rows = np.column_stack(data)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path
