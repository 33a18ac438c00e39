# ----------------------------------------------------------------------
# output.py  figures printed for sign-off, as "name = number"
# ----------------------------------------------------------------------
import sys


def report(compute):
    """Print the figures that compute() returns, or its error; the exit status."""
    try:
        result = compute()
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.9g}")
    return 0
