# Pair balance bench
import sys

from scirect.balance import main

if __name__ == "__main__":
    sys.exit(main())
