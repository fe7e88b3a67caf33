import sys

from resize_tspc.cli import main

sys.exit(main())
