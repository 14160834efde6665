#!/usr/bin/env python3
"""Stand-in for txpll_model in tests/test_model_bench.py"""

import sys
from pathlib import Path

# Print COMMAND.out beside the parameter file and exit with COMMAND.rc, 0 by default
command, params = sys.argv[1], Path(sys.argv[2])
output = params.parent / f"{command}.out"
if output.is_file():
    sys.stdout.write(output.read_text())
code = params.parent / f"{command}.rc"
sys.exit(int(code.read_text()) if code.is_file() else 0)
