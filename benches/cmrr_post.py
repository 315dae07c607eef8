"""d ln(Gm)/dVCM of a cmrr bench run"""

import sys
from pathlib import Path

# signoff runs this with the system python, so the package is found beside the benches
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from haytail.cmrr import post_main

sys.exit(post_main())
