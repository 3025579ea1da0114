#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fraku.post import main  # noqa: E402
from fraku.sparam import gain_figures, match_figures  # noqa: E402
from fraku.touchstone import read_s2p  # noqa: E402


def measure(folder):
    path = folder / "sparam.s2p"
    network = read_s2p(path)
    return match_figures(network, source=str(path)) | gain_figures(network, source=str(path))


if __name__ == "__main__":
    sys.exit(main("sparam_post", measure))
