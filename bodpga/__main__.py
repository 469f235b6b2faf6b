# ------------------------------------------------------------------------------
# __main__.py : command line entry of the post processing
# ------------------------------------------------------------------------------

import sys

from bodpga.post import main

sys.exit(main())
