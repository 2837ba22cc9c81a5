"""Design scripts, measurements and bench runners of the Crobit sub-sampling PLL."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
