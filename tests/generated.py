import atexit
import os
import shutil
import sys
import tempfile

# The raw files that the tests read are written afresh for each run, not committed
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases"))
import make_cases  # noqa: E402

FOLDER = tempfile.mkdtemp(prefix="ledrail-cases-")
atexit.register(shutil.rmtree, FOLDER, True)
make_cases.write_all(FOLDER)
