import sys

from inlaycell.cli import main

sys.exit(main())
