"""Module entry."""

import sys

from taylift.cli import main

sys.exit(main())
