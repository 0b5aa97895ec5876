# ==============================================================================
#  checkerboard.py   post script of the checkerboard bench
# ==============================================================================

from . import function, patterns, waves


def measure(folder):
    cycles = patterns.checkerboard()
    return function.measure(waves.read(folder / "checkerboard.txt"), cycles, patterns.expected(cycles))


if __name__ == "__main__":
    waves.main(measure)
