#!/usr/bin/env python3
"""Writes a hand-written layout case (tests/cases/*/*.txt) as a GDS file.

A case is a list of lines, coordinates in um:

    cell NAME                       the cell that the following lines draw into
    box LAYER/DATATYPE X0 Y0 X1 Y1  a rectangle
    label LAYER/DATATYPE X Y TEXT   a text
    place CELL X Y                  an instance of an earlier cell, shifted by X, Y

Blank lines and lines from '#' on are ignored. A file with no cell writes a GDS with no cells.
"""

import sys

import klayout.db as db

DBU = 0.001


class CaseError(Exception):
    pass


def read_case(path):
    layout = db.Layout()
    layout.dbu = DBU
    cell = None
    with open(path) as text:
        lines = text.read().splitlines()
    for number, raw in enumerate(lines, 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        try:
            keyword, arguments = words[0], words[1:]
            if keyword == "cell" and len(arguments) == 1:
                if layout.has_cell(arguments[0]):
                    raise CaseError(f"{where}: cell {arguments[0]} drawn twice")
                cell = layout.create_cell(arguments[0])
            elif cell is None:
                raise CaseError(f"{where}: '{keyword}' before any cell")
            elif keyword == "box" and len(arguments) == 5:
                x0, y0, x1, y1 = (to_dbu(value) for value in arguments[1:])
                if x1 <= x0 or y1 <= y0:
                    raise CaseError(f"{where}: empty box")
                cell.shapes(layer(layout, arguments[0])).insert(db.Box(x0, y0, x1, y1))
            elif keyword == "label" and len(arguments) == 4:
                x, y = to_dbu(arguments[1]), to_dbu(arguments[2])
                cell.shapes(layer(layout, arguments[0])).insert(db.Text(arguments[3], db.Trans(db.Point(x, y))))
            elif keyword == "place" and len(arguments) == 3:
                if not layout.has_cell(arguments[0]):
                    raise CaseError(f"{where}: no cell {arguments[0]} before it is placed")
                child = layout.cell(arguments[0])
                shift = db.Trans(db.Point(to_dbu(arguments[1]), to_dbu(arguments[2])))
                cell.insert(db.CellInstArray(child.cell_index(), shift))
            else:
                raise CaseError(f"{where}: cannot read '{raw.strip()}'")
        except ValueError as error:
            raise CaseError(f"{where}: {error}") from None
    return layout


def to_dbu(word):
    value = float(word) / DBU
    if abs(value - round(value)) > 1e-6:
        raise ValueError(f"{word} is off the {DBU} um grid")
    return round(value)


def layer(layout, word):
    number, datatype = word.split("/")
    return layout.layer(int(number), int(datatype))


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: layout_case.py CASE GDS")
    try:
        layout = read_case(arguments[0])
    except (OSError, CaseError) as error:
        sys.exit(f"layout_case: {error}")
    layout.write(arguments[1])


if __name__ == "__main__":
    main(sys.argv[1:])
