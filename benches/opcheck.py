"""Post script of the operating-point benches: fails when ngspice reached an operating point only
through its transient fallback ("Transient op started"), which leaves the gigaohm nodes where
they happened to start (review finding R7). Reads $SIGNOFF_DIR/run.log, the deck's ngspice log."""
import os
import sys
from pathlib import Path


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    if not log.is_file():
        sys.exit(f"opcheck: {log} is missing")
    text = log.read_text(errors="replace")
    if "Doing analysis" not in text:
        sys.exit(f"opcheck: {log} holds no analysis")
    if "Transient op started" in text:
        sys.exit(f"opcheck: an operating point in {log} converged only by the transient fallback")
    print("op_fallbacks = 0")


if __name__ == "__main__":
    main()
