# ==============================================================================
# __main__.py - model bench entry, run as python3 -m model
# ==============================================================================

import os
import sys

from model.bench import main

sys.exit(main(os.environ))
