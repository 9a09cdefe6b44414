import numpy as np
import pytest


def raw_bytes(names, columns, binary=True, plotname="Transient Analysis", complex_values=False):
    """A raw file in ngspice's layout, with time (or frequency) first."""
    kinds = ["time" if plotname.startswith("Transient") else "frequency"] + ["voltage"] * (len(names) - 1)
    flags = "complex" if complex_values else "real"
    points = len(columns[0])
    lines = [
        "Title: * synthetic",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
        *(f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))),
    ]
    table = np.array(columns, complex if complex_values else float).T
    if binary:
        data = np.column_stack([table.real, table.imag]).reshape(points, 2, -1).transpose(0, 2, 1).reshape(points, -1) \
            if complex_values else table
        return ("\n".join(lines) + "\nBinary:\n").encode() + np.ascontiguousarray(data, "<f8").tobytes()
    body = []
    for index, row in enumerate(table):
        words = [f"{value.real:.15e},{value.imag:.15e}" if complex_values else f"{value:.15e}" for value in row]
        body.append(f" {index}\t{words[0]}\n" + "".join(f"\t{word}\n" for word in words[1:]))
    return ("\n".join(lines) + "\nValues:\n" + "".join(body)).encode()


@pytest.fixture
def write_raw(tmp_path):
    def write(name, names, columns, **options):
        path = tmp_path / name
        path.write_bytes(raw_bytes(names, columns, **options))
        return path
    return write
