"""Entry point for python -m suvira."""

import sys

from suvira.cli import main

sys.exit(main())
