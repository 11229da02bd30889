"""model bench: block simulations at the corner, then the real-number model."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modelparams  # noqa: E402
from gsmeas import MeasureError  # noqa: E402


def main():
    modelparams.main()


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
