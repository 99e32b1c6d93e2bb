#!/usr/bin/env python3
"""kerbp behavioural loop image against the tone's phase"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kerbp import loop, spectrum  # noqa: E402

SAMPLES = 256
DISCARD = 32
BIN = 65
AMPLITUDE = 0.5


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--phases", type=int, default=360)
    args = parser.parse_args()
    tone = BIN * spectrum.FS / SAMPLES
    count = np.arange(DISCARD + SAMPLES)

    # Run the ideal loop at each starting phase of the tone
    images, errors = [], []
    for phase in np.linspace(0, 2 * np.pi, args.phases, endpoint=False):
        decisions, _, _ = loop.run(AMPLITUDE * np.cos(2 * np.pi * tone * count / spectrum.FS + phase))
        kept = decisions[DISCARD:]
        images.append(spectrum.image_dbc(kept, tone, SAMPLES))
        errors.append(spectrum.tone_dbfs(kept, tone, SAMPLES) - 20 * np.log10(AMPLITUDE) - spectrum.stf_db(tone))
    images, errors = np.array(images), np.array(errors)

    # Report the spread
    print(f"loop_image: {args.phases} phases of a {tone / 1e6:.4f} MHz tone at -6 dBFS, "
          f"{SAMPLES} samples after {DISCARD}")
    print(f"image_dbc median {np.median(images):.1f}, worst {images.max():.1f}, "
          f"above -40 dBc in {100 * np.mean(images > -40):.0f}% of phases")
    print(f"stf_error_db median {np.median(errors):.2f}, from {errors.min():.2f} to {errors.max():.2f}")


if __name__ == "__main__":
    main()
