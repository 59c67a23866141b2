import sys

from subcell_audit.cli import main

sys.exit(main())
