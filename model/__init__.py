# ==============================================================================
# __init__.py - model of frequency, swing error and period jitter
# ==============================================================================

import os
import sys

# The wave measurements live with the benches, which are not a package.
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
