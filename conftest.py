"""pytest set-up"""

import sys
from pathlib import Path

# import model/ from the repository root whichever way pytest is started
sys.path.insert(0, str(Path(__file__).resolve().parent))
