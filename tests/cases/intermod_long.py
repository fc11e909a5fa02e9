import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import intermod

# The deck's tones, 1 MHz apart, with a 1 us window.
TONES = intermod.Tones(2.410e9, 2.411e9)

if __name__ == "__main__":
    sys.exit(intermod.main(TONES, name="intermod_long"))
