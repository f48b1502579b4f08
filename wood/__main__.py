"""Entry point for python -m wood"""

import sys

from wood.cli import main

sys.exit(main())
