"""ngspice wrdata files for tests"""

import numpy as np


def write_wrdata(path, columns):
    """A file as ngspice's wrdata writes it with wr_vecnames: complex columns as two of the same name."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = [" ".join(f"{value: .12e}" for value in row) for row in np.array(data).T]
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")
