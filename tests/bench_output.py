# ----------------------------------------------------------------------------
# bench_output.py : figures printed by a command bench
# ----------------------------------------------------------------------------


def figures(output):
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name.strip()] = float(value)
    return values
