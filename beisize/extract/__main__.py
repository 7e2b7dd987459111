# Extraction command
import sys

from beisize.extract.cli import main

sys.exit(main())
