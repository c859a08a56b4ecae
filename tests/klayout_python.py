"""For a test that needs the klayout module: import it, or run the test again under $PYTHON_EXE (the Python that has
it) and exit with that run's status. A Python that is $PYTHON_EXE itself and lacks the module is a failure."""
import os
import subprocess
import sys


def klayout_db(test_file, name):
    """klayout.db, or (when this Python lacks it) the exit of the same test under $PYTHON_EXE."""
    try:
        import klayout.db as db
        return db
    except ImportError:
        py = os.environ.get("PYTHON_EXE", "python3")
        if os.path.realpath(py) == os.path.realpath(sys.executable):
            print(f"{name}: no klayout module (set PYTHON_EXE)")
            sys.exit(1)
        sys.exit(subprocess.call([py, os.path.abspath(test_file)]))
