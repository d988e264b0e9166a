"""Run the Latvolt command line with python -m latvolt."""

import sys

from .cli import main

sys.exit(main())
