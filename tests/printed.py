# ----------------------------------------------------------------------------
# printed.py          Shared helpers of the bench script tests
# ----------------------------------------------------------------------------


def figures(output):
    """The 'name = number' lines of a script's output."""
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return values


def write_columns(path, names, rows):
    """A wrdata-style table: a header of vector names, then one row a point."""
    lines = [" ".join(names)] + [" ".join(f"{v:.6e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
