def square(canvas, r, x, y, net=None):
    """One Cont, Cnt.a square, centred at (x, y)."""
    half = r["Cnt.a"] / 2
    return canvas.rect("Cont", x - half, y - half, x + half, y + half, net)


def column(r, y0, y1):
    """Centres of as many Cont as fit between the outer edges y0 and y1, centred in the span."""
    size, space = r["Cnt.a"], r["Cnt.b"]
    count = int((y1 - y0 + space) / (size + space) + 1e-9)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = (y0 + y1 - span) / 2 + size / 2
    return [first + k * (size + space) for k in range(count)]
