"""Study copies of the kit's npn13G2 card with its epi charge (qco) changed.

ngspice stamps the VBIC epi charge's companion conductance into the matrix without the matching
current term, which leaves a conductance of a0/h times dQbcx/dVbcx between the intrinsic base
and the extrinsic collector. On the kit's card (qco = 1e-18 C) that conductance carries far
more current than the charge itself, and more as the step h shrinks. A copy with qco at zero
shows what the model gives without it, and one with ten times qco shows the conductance grow
with it. They are for the convergence study only and never sign off.
"""

import os
import re
import shutil
from pathlib import Path

from sacpa import MeasurementError


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasurementError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2/libs.tech/ngspice/models"
    if not (folder / "cornerHBT.lib").is_file():
        raise MeasurementError(f"no cornerHBT.lib under {folder}")
    return folder


def epi_card(folder, qco=0.0):
    """Writes the kit's HBT corner sections, each as SECTION.inc, on copies of its model files
    with qco set to `qco`."""
    kit = kit_models()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("sg13g2_hbt_mod.lib", "sg13g2_hbt_mod_mismatch.lib"):
        text = (kit / name).read_text(errors="replace")
        changed, count = re.subn(r"(?m)^\+ qco = \S+", f"+ qco = {qco:g}", text)
        if count == 0:
            raise MeasurementError(f"no qco in {name}")
        (folder / name).write_text(changed)
    shutil.copy(kit / "sg13g2_hbt_stat.lib", folder)
    corner = (kit / "cornerHBT.lib").read_text(errors="replace")
    sections = re.findall(r"(?m)^\.LIB (\S+)\s*$", corner)
    if not sections:
        raise MeasurementError("no sections in cornerHBT.lib")
    for section in sections:
        body = re.search(rf"(?ms)^\.LIB {section}\s*$(.*?)^\.ENDL {section}\s*$", corner).group(1)
        # ngspice resolves a relative include in a .lib reached through an include from the
        # deck's folders, not the library's, so every include here is absolute
        body = re.sub(r"(?m)^\s*\.include (\S+)", lambda match: f".include {folder / match.group(1)}", body)
        (folder / f"{section}.inc").write_text(body)
    return folder


def zero_epi_card(folder):
    return epi_card(folder, 0.0)


def on_card(text, card):
    """A header or deck with its HBT corner section taken from the study copy in `card`."""
    if card is None:
        return text
    text, count = re.subn(r"(?m)^\.lib \S+cornerHBT\.lib (\S+)\s*$",
                          lambda match: f".include {Path(card) / match.group(1)}.inc", text)
    if count != 1:
        raise MeasurementError(f"{count} HBT sections in the header, expected one")
    return text
