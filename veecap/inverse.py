# ==============================================================================
#  inverse.py   post script of the inverse pattern bench
# ==============================================================================

from . import function, patterns, waves


def measure(folder):
    cycles = patterns.inverse()
    return function.measure(waves.read(folder / "inverse.txt"), cycles, patterns.expected(cycles))


if __name__ == "__main__":
    waves.main(measure)
