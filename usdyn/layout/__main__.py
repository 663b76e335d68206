# ==============================================================================
#  __main__.py  ·  make layout: stick diagrams drawn through Magic
# ==============================================================================

import sys

from usdyn.layout.magic import main

sys.exit(main())
