"""Path B trim search on the tester."""

from dataclasses import dataclass

import numpy as np

from . import decimate
from .spectrum import FS, RecordError

TONE_HZ = 10.76e6
IMAGE_HZ = FS / 2 - TONE_HZ
LEVEL_DBFS = -6.0
LEVEL_TOLERANCE_DB = 3.0
BITS = 4
CODES = 1 << BITS
MID_CODE = 1 << (BITS - 1)

# Record length. The ideal loop's channel noise is about -80 dBFS at
# -6 dBFS. Shaped as f^4, its density 60 kHz off fs/4 is about 3e-14 /Hz.
# Over RECORD samples (6.1 ms) the Kaiser window's 2.3 bins are 375 Hz wide,
# which leaves 3.5e-6 of tone amplitude, 7e-6 of image ratio against the
# 0.5 tone, and 5e-6 (-106 dBc) along the trim's direction, 0.06 of one
# step (8.4e-5).
# The behavioural loop adds an offset along the trim's direction that moves
# by 1e-5 to 3e-5 rms from one tone phase or noise seed to the next and does
# not shrink from 2^17 to 2^21 samples, so a longer record buys nothing
# against it.
# DISCARD covers the loop's settling after a code change (poles at radius
# 0.87 a path cycle) many times over.
DISCARD = 4096
RECORD = 1 << 18

# A 0.19% step spans about 1.3e-3 from code 0 to code 15. MIN_SPAN is a sixth
# of that and 30 times the noise of one image. Below it the trim is taken as
# not acting.
MIN_SPAN = 2e-4


class TrimError(RecordError):
    """A trim search that cannot go on."""


@dataclass
class TrimResult:
    """Outcome of one search.

    code       final code, 0 to 15 (MID_CODE, 1000b, is untrimmed)
    images     every code measured, each with its image against the tone
    direction  unit complex number along which the trim moves the image
    records    records taken, one for each code in images
    """

    code: int
    images: dict
    direction: complex
    records: int


def tester_seconds(records):
    """Tester time of `records` records of DISCARD + RECORD samples at fs."""
    return records * (DISCARD + RECORD) / FS


def record_image(stream, code=None):
    """Image at IMAGE_HZ against the tone at TONE_HZ, from one tester record.

    The record must be DISCARD + RECORD decisions at fs, path A first. The
    first DISCARD samples are dropped. Raises TrimError on a record that is
    not of that length or not +-1, and on a tone more than
    LEVEL_TOLERANCE_DB away from LEVEL_DBFS.
    """
    label = "record" if code is None else f"record of code {code:04b}"
    try:
        values = decimate.check_stream(stream, DISCARD + RECORD)[DISCARD:]
        tone = decimate.phasor(values, TONE_HZ)
    except RecordError as err:
        raise TrimError(f"{label}: {err}") from None

    level = 20 * np.log10(max(abs(tone), 1e-12))
    if abs(level - LEVEL_DBFS) > LEVEL_TOLERANCE_DB:
        raise TrimError(
            f"{label}: tone at {TONE_HZ / 1e6:.2f} MHz not found "
            f"({level:.1f} dBFS, {LEVEL_DBFS:.1f} dBFS expected)")
    return decimate.image_ratio(values, TONE_HZ, IMAGE_HZ)


def along(image, direction):
    """Part of an image along the trim's direction."""
    return (image * np.conj(direction)).real


def search(measure):
    """Trim code that cancels the image, by successive approximation.

    The tester applies a sine at TONE_HZ (10.76 MHz) and LEVEL_DBFS
    (-6 dBFS) and reads the image at IMAGE_HZ (10.64 MHz). `measure(code)`
    applies the code to TRIM[3:0] and returns DISCARD + RECORD decisions at
    fs, path A first (see record_image).

    The images of codes 0000b and 1111b set the trim's own direction. Each
    bit from the MSB down, starting at MID_CODE (1000b), is kept while the
    image along that direction stays negative. Of the final code and the one
    above it, the one with the smaller image is taken. Both were measured by
    then, so the comparison costs no record, and a search takes 5 or 6
    records. Returns a TrimResult. Raises TrimError on a bad record (see
    record_image) and on a span from code 0 to code 15 below MIN_SPAN.
    """
    images = {}

    def image(code):
        if code not in images:
            images[code] = record_image(measure(code), code)
        return images[code]

    # Take the trim's direction from the end codes
    span = image(CODES - 1) - image(0)
    if abs(span) < MIN_SPAN:
        raise TrimError(
            f"the trim moves the image by {abs(span):.2e} from code 0000b to 1111b, "
            f"below {MIN_SPAN:.1e}: no direction to search along")
    direction = span / abs(span)

    # Set each bit, MSB first, while the image stays below zero
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if along(image(trial), direction) < 0:
            code = trial

    # Compare with the code above, which the search measured as a trial
    if code + 1 < CODES and abs(images[code + 1]) < abs(images[code]):
        code += 1
    return TrimResult(code, images, direction, len(images))
