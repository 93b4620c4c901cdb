"""Waveform records for the tests"""


def write(path, time, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    lines = [" ".join(["time"] + names)]
    for k, instant in enumerate(time):
        lines.append(" ".join(f"{value:.9e}" for value in [instant] + [columns[name][k] for name in names]))
    path.write_text("\n".join(lines) + "\n")
