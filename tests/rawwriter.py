# ============================================================================
# rawwriter.py
# Writer of synthetic ngspice raw files for tests
# ============================================================================
import numpy as np


def header(name, vectors, points=None):
    """Header text of one plot, as ngspice writes it."""
    first = next(iter(vectors.values()))
    is_complex = any(np.iscomplexobj(values) for values in vectors.values())
    lines = [
        "Title: * synthetic",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {name}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(vectors)}",
        f"No. Points: {len(first) if points is None else points}",
        "Variables:",
    ]
    kinds = {"time": "time", "frequency": "frequency"}
    for index, vector in enumerate(vectors):
        lines.append(f"\t{index}\t{vector}\t{kinds.get(vector, 'voltage')}")
    return "\n".join(lines) + "\n"


def plot_bytes(name, vectors, binary=True):
    """One plot: its header, then its values in binary or ASCII."""
    is_complex = any(np.iscomplexobj(values) for values in vectors.values())
    table = np.column_stack([np.asarray(values, dtype=complex if is_complex else float)
                             for values in vectors.values()])
    text = header(name, vectors)

    if binary:
        if is_complex:
            table = np.stack([table.real, table.imag], axis=-1)
        return (text + "Binary:\n").encode() + table.astype("<f8").tobytes()

    def number(value):
        return f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}"

    lines = [text + "Values:"]
    for point, row in enumerate(table):
        lines.append(f" {point}\t{number(row[0])}")
        lines.extend(f"\t{number(value)}" for value in row[1:])
        lines.append("")
    return ("\n".join(lines) + "\n").encode()


def write_raw(path, plots, binary=True):
    """Write plots, given as (plot name, {vector name: values}), into one raw file."""
    path.write_bytes(b"".join(plot_bytes(name, vectors, binary) for name, vectors in plots))
    return path
