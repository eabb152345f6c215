"""Plot script helpers"""

import sys


def pyplot(error):
    """matplotlib's pyplot on the Agg backend, or the given error if matplotlib is missing."""
    try:
        import matplotlib
    except ImportError:
        raise error("matplotlib is not installed, so no plot can be drawn") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot as plot
    return plot


def save_png(figure, path, note=None, dpi="figure"):
    # Put the note in the bottom corner, below the axes
    rect = (0, 0, 1, 1)
    if note:
        figure.text(0.01, 0.01, note, fontsize=6, color="dimgray", ha="left", va="bottom")
        rect = (0, 0.04, 1, 1)

    figure.tight_layout(rect=rect)
    figure.savefig(path, dpi=dpi)
    pyplot(RuntimeError).close(figure)


def run_command(name, action, errors):
    """Exit status of action(), which returns its last line; one of errors is printed as a single line."""
    try:
        line = action()
    except errors as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
    print(f"{name}: {line}")
    return 0
