# Two p-tap bars: the left one wired up to met1, the right one with licon and li only
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]/"layout"))

from primitives import Drawing  # noqa: E402

drawing = Drawing("two_taps")
drawing.tap_bar((0.0, 0.0, 0.6, 10.0), ntap=False)

floating = (5.0, 0.0, 5.6, 10.0)
drawing.rect("tap", *floating)
drawing.rect("li", *floating)
drawing.rect("psdm", floating[0] - 0.125, floating[1] - 0.125, floating[2] + 0.125, floating[3] + 0.125)
drawing.cuts("licon", floating[0] + 0.2, floating[1] + 0.15, floating[2] - 0.2, floating[3] - 0.15)

# a third bar with no contacts at all
drawing.rect("tap", 10.0, 0.0, 10.6, 10.0)

drawing.write(sys.argv[1])
