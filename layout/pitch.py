# ---------------------------------------------------------------------------
# pitch.py    bit cell pitch and wordline tracks
# ---------------------------------------------------------------------------

# Column coordinates in um. The array sits on y = 0 to ROWS * CELL_HEIGHT at
# x = 0, with the write driver below it and the precharge and sense
# amplifier above. Odd rows are mirrored in y.

# ---------------------------------------------------------------------------
# bit cell
# ---------------------------------------------------------------------------

# TopMetal1's 1.64 um width and space around each cell's top-plate strip
# set both figures, not the transistors.
CELL_WIDTH  = 4.96
CELL_HEIGHT = 3.28
ROWS        = 16

# ---------------------------------------------------------------------------
# wordlines at the column's left edge
# ---------------------------------------------------------------------------

# Metal3 (GDS 30/0), horizontal, centred on the y below
WORDLINE_METAL = "Metal3"
WORDLINE_LAYER = (30, 0)
WORDLINE_WIDTH = 0.20

# offsets from a cell's bottom edge before mirroring
WWL_OFFSET = 2.400
RWL_OFFSET = 3.025

WWL_Y = tuple(round(row * CELL_HEIGHT + WWL_OFFSET if row % 2 == 0
                    else (row + 1) * CELL_HEIGHT - WWL_OFFSET, 3) for row in range(ROWS))
RWL_Y = tuple(round(row * CELL_HEIGHT + RWL_OFFSET if row % 2 == 0
                    else (row + 1) * CELL_HEIGHT - RWL_OFFSET, 3) for row in range(ROWS))
