# ==============================================================================
#  walking.py   post script of the walking pattern bench
# ==============================================================================

from . import function, patterns, waves


def measure(folder):
    cycles = patterns.walking()
    return function.measure(waves.read(folder / "walking.txt"), cycles, patterns.expected(cycles))


if __name__ == "__main__":
    waves.main(measure)
