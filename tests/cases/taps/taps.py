# Taps wired and unwired: a p-tap bar and an n-well tap on their supplies, then four faults
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]/"layout"))

from primitives import Drawing  # noqa: E402

drawing = Drawing("taps")

# wired: a p-tap bar under a vss pin, and an n-well with its tap under a vdd pin
drawing.pin("met1", "vss", drawing.tap_bar((0.0, 0.0, 0.6, 10.0), ntap=False))
drawing.rect("nwell", 20.0, -1.0, 30.0, 12.0)
drawing.pin("met1", "vdd", drawing.tap_bar((21.0, 0.0, 21.6, 10.0), ntap=True))

# an island of met1 on a contacted tap, tied to nothing
drawing.tap_bar((5.0, 0.0, 5.6, 10.0), ntap=False)

# contacts and li with no metal above
floating = (10.0, 0.0, 10.6, 10.0)
drawing.rect("tap", *floating)
drawing.rect("li", *floating)
drawing.rect("psdm", floating[0] - 0.125, floating[1] - 0.125, floating[2] + 0.125, floating[3] + 0.125)
drawing.cuts("licon", floating[0] + 0.2, floating[1] + 0.15, floating[2] - 0.2, floating[3] - 0.15)

# a bar with no contacts that only touches the wired one
drawing.rect("tap", 0.6, 0.0, 3.0, 0.6)
drawing.rect("psdm", 0.6, -0.125, 3.125, 0.725)

# an n-well holding a PMOS diffusion and no tap
drawing.rect("nwell", 40.0, -1.0, 50.0, 12.0)
drawing.rect("diff", 42.0, 1.0, 48.0, 10.0)
drawing.rect("psdm", 41.875, 0.875, 48.125, 10.125)

drawing.write(sys.argv[1])
