from measolve.cli import main
import sys

sys.exit(main())
