import math


def square(canvas, r, x, y, net=None):
    """One Cont, Cnt.a square, centred at (x, y)."""
    half = r["Cnt.a"] / 2
    return canvas.rect("Cont", x - half, y - half, x + half, y + half, net)


def column(r, y0, y1):
    """Centres of as many Cont as fit between the outer edges y0 and y1, centred in the span.

    Where the room left over is an odd number of grid steps, the extra step goes above the column, so that
    every Cont stays on the grid.
    """
    size, space, grid = r["Cnt.a"], r["Cnt.b"], r.grid
    count = int((y1 - y0 + space) / (size + space) + 1e-9)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    below = math.floor(round((y1 - y0 - span) / 2 / grid, 6)) * grid
    first = y0 + below + size / 2
    return [round(first + k * (size + space), 6) for k in range(count)]
