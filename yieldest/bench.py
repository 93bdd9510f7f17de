"""Command bench: importance-sampled failure of the bitcell at one signoff corner."""

import argparse
import os
import sys
import time

from . import estimator, spice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yieldest.bench")
    parser.add_argument("mode", choices=sorted(spice.REGIONS))
    parser.add_argument("--samples", type=int, default=800, help="shifted samples a region")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        setup = spice.Setup.from_signoff()
        folder = os.environ.get("SIGNOFF_DIR") or "."
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        results, total = estimator.estimate_mode(arguments.mode, setup, folder, arguments.samples, seed,
                                                 arguments.workers)
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for line in estimator.report(arguments.mode, results, total):
        print(line)
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
