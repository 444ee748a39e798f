"""empix as a module"""

import sys

from empix.cli import main

sys.exit(main())
