import sys

from tersize.measure import main

sys.exit(main())
