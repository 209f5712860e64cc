"""Bunvic command line."""

import sys

from bunvic.cli import main

sys.exit(main())
