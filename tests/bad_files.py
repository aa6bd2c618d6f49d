def spoil(path, how, column=None):
    """Remove, empty, cut short or garble a written wrdata file, or rename one of its columns."""
    if how == "missing":
        path.unlink()
        return
    if how == "empty":
        path.write_text("")
        return
    if how == "truncated":
        path.write_text(path.read_text()[:-30])
        return

    lines = path.read_text().splitlines(keepends=True)
    if how == "no_column":
        lines[0] = lines[0].replace(column, column[:-2] + "xx")
    elif how == "garbled":
        middle = len(lines) // 2
        lines[middle] = lines[middle].replace("e-0", "e-O", 1)
    else:
        raise ValueError(f"unknown way to spoil a file: {how}")
    path.write_text("".join(lines))
