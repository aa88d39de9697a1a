#!/usr/bin/env python3
# ==============================================================================
# analysis_time.py  Analysis time of a deck bench's run
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zantrel import measure  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"analysis_s = {measure.analysis_seconds(folder / 'run.log'):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"analysis_time: {error}", file=sys.stderr)
        sys.exit(1)
