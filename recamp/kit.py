# ==============================================================================
# kit.py              Locked corners and the kit's model files
# ==============================================================================

import os
import re
import subprocess
import tomllib
from pathlib import Path

from recamp import ROOT

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
MODELS = ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]

# The simulator settings of signoff/coa.toml, with the compatibility mode
# that the sign-off sets for this kit: the mode changes how the kit's
# mismatch draws are made, so a sample here is the sign-off's sample.
KIT_INIT = ["set ngbehavior=hsa"]


class NgspiceError(RuntimeError):
    """ngspice is missing, timed out, or reported an error."""


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def corners(limits=ROOT / "signoff/coa.limits.toml"):
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    return {row["name"]: row for row in table["corner"]}


# ------------------------------------------------------------------------------
# Model files
# ------------------------------------------------------------------------------

# The kit's sections tie resistors and capacitors to the typical corner, so
# the models are assembled from its parts, with the res and cap corner of
# the limits file, as the sign-off does. A deck of transistors alone may
# leave out the other devices' models: an operating point then takes 0.36 s
# in place of 1.0 s here, most of it reading the kit.
def model_lines(corner, mismatch=False, models=MODELS):
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = "res_typical__cap_typical" if (res, cap) == ("nom", "nom") else f"res_{res}__cap_{cap}"
    lines = [f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{name}.spice" for name in models]
    files += [f"corners/{process}.spice"]
    if list(models) == MODELS:
        files += [f"corners/{process}/specialized_cells.spice",
                  f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    return lines + [f".include {COMBINED / name}" for name in files]


def spice_settings(config=ROOT / "signoff/coa.toml"):
    """The start-up lines and the options of the sign-off's [spice] table.

    The entries of [vars] are put in with their default values, as the
    sign-off puts them in without -D; any other $NAME fails, since ngspice
    would read it as an option."""
    with open(config, "rb") as handle:
        table = tomllib.load(handle)
    spice, variables = table.get("spice", {}), table.get("vars", {})

    def expand(text):
        def value(match):
            name = match[1] or match[2]
            if name not in variables:
                raise ValueError(f"{config}: ${name} in [spice] is not an entry of [vars]")
            return str(variables[name])
        return re.sub(r"\$\{(\w+)\}|\$(\w+)", value, text)

    init = [expand(line) for line in spice.get("init", [])]
    return KIT_INIT + init, " ".join(expand(spice.get("options", "")).split())


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def ngspice(folder, deck, init, timeout=600):
    """Run a deck in its own folder with one thread and return the output.

    ngspice starts two OpenMP threads unless told otherwise, whatever
    OMP_NUM_THREADS says; it reads .spiceinit from its working folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("".join(line + "\n" for line in init))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout, env=environment)
    except FileNotFoundError as error:
        raise NgspiceError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise NgspiceError(f"ngspice timed out in {folder}") from error
    (folder / "run.log").write_text(result.stdout + result.stderr)
    fatal = fatal_line(result.stdout + result.stderr)
    if result.returncode != 0 or fatal:
        reason = fatal or f"exit {result.returncode}"
        raise NgspiceError(f"{reason} (log in {folder})")
    return result.stdout


# When dynamic gmin stepping fails, ngspice goes on with true gmin stepping and
# then source stepping, and says so; only a failure of those ends the point.
# The servoed cell takes that path at some corners (loop-break deck at ff_hot).
FALLBACK = "warning: dynamic gmin stepping failed"


def fatal_line(log):
    """The first line of an ngspice log that reports an error or a failure."""
    for line in log.splitlines():
        text = line.strip().lower()
        if text == FALLBACK:
            continue
        if re.search(r"\b(error|failed)\b", text):
            return line.strip()
    return None
