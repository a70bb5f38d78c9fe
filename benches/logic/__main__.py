import sys

from benches.logic.run import main

sys.exit(main())
