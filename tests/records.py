"""wrdata records written by the measurement tests."""


def write(path, scale_name, scale, columns):
    """A record as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    lines = [" ".join([scale_name] + list(columns))]
    for index, value in enumerate(scale):
        lines.append(" ".join(f"{number:.8e}" for number in [value] + [columns[name][index] for name in columns]))
    path.write_text("\n".join(lines) + "\n")
    return path
