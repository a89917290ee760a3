import sys

from spud.cli import main

sys.exit(main())
