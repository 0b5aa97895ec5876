# ==============================================================================
#  invariants.py   post script of the invariants bench
# ==============================================================================

from . import function, patterns, waves


def measure(folder):
    cycles = patterns.invariants()
    return function.measure(waves.read(folder / "invariants.txt"), cycles, patterns.expected(cycles))


if __name__ == "__main__":
    waves.main(measure)
