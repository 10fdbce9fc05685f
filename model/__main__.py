import argparse
import sys

from .corner import Corner
from .figures import figures, lines, plot_noise


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model", description="loop figures at one corner")
    parser.add_argument("corner", help="corner parameter file (JSON)")
    parser.add_argument("--m", type=int, default=14, help="divide ratio N = 2M")
    parser.add_argument("--band", type=int)
    parser.add_argument("--dac", type=float)
    parser.add_argument("--trim", type=int)
    parser.add_argument("--gain", type=int)
    parser.add_argument("--plot", help="write the phase noise by source to this PNG")
    options = parser.parse_args()
    try:
        corner = Corner.load(options.corner)
        result = figures(corner, options.m, options.band, options.dac, options.trim, options.gain)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"corner = {corner.name}")
    print(f"run = {corner.run}")
    print("\n".join(lines(result)))
    if options.plot:
        try:
            plot_noise(corner, result["loop"], options.plot)
        except ValueError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    return 0


sys.exit(main())
