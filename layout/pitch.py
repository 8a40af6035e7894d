# ---------------------------------------------------------------------------
# pitch.py    bit cell pitch, tracks and column core edges
# ---------------------------------------------------------------------------

# Coordinates in um, origin at the bottom-left of row 0 of column 0. Odd rows
# are mirrored in y, so rows 2k and 2k+1 form a pair band of 2 * CELL_HEIGHT
# whose bitline contacts are shared on the band's middle line.

# ---------------------------------------------------------------------------
# bit cell
# ---------------------------------------------------------------------------

# The MIM's Metal5 island (MIM plus 0.6 um on every side) and the 0.24 um
# wide-Metal5 space set both figures. Islands one above the other also get a
# grounded 0.2 um Metal5 strip between them, which costs 0.44 um of height.
# Without it they couple about 0.65 fF each in the extracted column, and a
# held zero rises 155 mV when both neighbours are written to one.
CELL_WIDTH  = 3.24
CELL_HEIGHT = 4.08
ROWS        = 16

# columns repeat unmirrored at CELL_WIDTH
COLUMN_MIRROR = False

# ---------------------------------------------------------------------------
# wordlines, horizontal across every column
# ---------------------------------------------------------------------------

WORDLINE_METAL = "Metal3"
WORDLINE_LAYER = (30, 0)
WORDLINE_WIDTH = 0.20

# offsets from a cell's bottom edge before mirroring, set by the gate
# contacts below the bitline contacts on the cell's top edge
WWL_OFFSET = round(CELL_HEIGHT - 0.880, 3)
RWL_OFFSET = round(CELL_HEIGHT - 0.255, 3)

WWL_Y = tuple(round(row * CELL_HEIGHT + WWL_OFFSET if row % 2 == 0
                    else (row + 1) * CELL_HEIGHT - WWL_OFFSET, 3) for row in range(ROWS))
RWL_Y = tuple(round(row * CELL_HEIGHT + RWL_OFFSET if row % 2 == 0
                    else (row + 1) * CELL_HEIGHT - RWL_OFFSET, 3) for row in range(ROWS))

# ---------------------------------------------------------------------------
# bitlines, vertical Metal2 inside a column
# ---------------------------------------------------------------------------

WRITE_X = 0.90
READ_X  = 2.20

# ---------------------------------------------------------------------------
# column core: precharge above the cells, write driver below
# ---------------------------------------------------------------------------

# RBL leaves the top edge at READ_X, and D enters the bottom edge at DATA_X,
# both on Metal2
CORE_TOP    = round(ROWS * CELL_HEIGHT + 2.90, 3)
CORE_BOTTOM = -7.85
DATA_X      = 1.95
