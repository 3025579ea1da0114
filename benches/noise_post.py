#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fraku.noise import noise_figures, read_noise  # noqa: E402
from fraku.post import main  # noqa: E402


def measure(folder):
    path = folder / "noise.dat"
    freq, inoise = read_noise(path)
    return noise_figures(freq, inoise, str(path))


if __name__ == "__main__":
    sys.exit(main("noise_post", measure))
