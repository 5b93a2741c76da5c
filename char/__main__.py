"""Entry point of python3 -m char."""

import sys

from .run import main

sys.exit(main())
