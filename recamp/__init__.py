# ==============================================================================
# __init__.py         gm/ID sizer of the read amplifier
# ==============================================================================

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
