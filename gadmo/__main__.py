"""Entry point for python -m gadmo."""

import sys

from gadmo.cli import main

sys.exit(main())
