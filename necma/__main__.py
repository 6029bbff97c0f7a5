import sys

from necma.cli import main

sys.exit(main())
