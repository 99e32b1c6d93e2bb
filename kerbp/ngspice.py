"""Settings for the project's own ngspice runs, the same as signoff's."""

from pathlib import Path

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def write_spiceinit(folder):
    """Write the .spiceinit that ngspice reads from its working folder."""
    (Path(folder) / ".spiceinit").write_text(SPICEINIT)
