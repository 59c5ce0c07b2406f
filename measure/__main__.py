# ============================================================================
# __main__.py   entry point for python3 -m measure
# ============================================================================

import sys

from measure.cli import main

sys.exit(main())
