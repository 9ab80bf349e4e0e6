import sys

from rovsar.cli import main

sys.exit(main())
