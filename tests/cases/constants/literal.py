def spacing(drawing, rows):
    gap = drawing.width + 0.18
    last = rows[-1] * 2 + rows[0] - 1.0
    offset = -0.27
    return f"{gap} at {last + 3}", offset
