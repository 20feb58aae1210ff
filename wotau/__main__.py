"""Entry point for python3 -m wotau."""

import sys

from .cli import main

sys.exit(main())
