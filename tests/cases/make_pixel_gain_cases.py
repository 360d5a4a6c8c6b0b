# Generator of the pixel gain tests' input tables (tests/cases/pixel_gain_*)

import sys
from pathlib import Path

import numpy as np

FD_RESET = 0.72


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")


def table(fd, column):
    lines = [" ".join(f"{name:<17}" for name in ["v-sweep", "v(fdd)", "v(cold)"])]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in zip(fd, fd, column)]
    return "\n".join(lines) + "\n"


def main(argv):
    target = Path(argv[0]) if argv else Path(__file__).resolve().parent

    # inverting transfer whose secant over 100 mV down from the reset level is 1.36
    fd = np.linspace(0.74, 0.30, 221)
    swing = FD_RESET - fd
    column = 0.38 + 1.16 * swing + 2 * swing**2
    write(target / "pixel_gain_known" / "pixel_dc.dat", table(fd, column))
    write(target / "pixel_gain_known" / "fd_reset.txt", f"{FD_RESET}\n")

    # the same run cut off mid-row, with its reset level lost
    text = table(fd, column).splitlines()
    cut = text[:40] + [text[40][:30]]
    write(target / "pixel_gain_garbled" / "pixel_dc.dat", "\n".join(cut) + "\n")
    write(target / "pixel_gain_garbled" / "fd_reset.txt", "fd0\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
