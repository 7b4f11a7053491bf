import datetime

import gdstk

# A fixed timestamp keeps a rebuilt GDS byte for byte equal to the last.
STAMP = datetime.datetime(2026, 1, 1)


def write(canvas, layers, path):
    library = gdstk.Library(name="inlaycell", unit=1e-6, precision=1e-9)
    library.add(canvas.to_gds(layers))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path), timestamp=STAMP)
