# ---------------------------------------------------------------------------
# cells.py    cells of the written library
# ---------------------------------------------------------------------------

# Cells built so far, in kit short names
CELLS = ("inv_1", "nand2_1", "clkbuf_8", "mux2i_1", "dfxtp_1", "ebufn_4")

# Cells of the specification that are not built yet
UNBUILT = ("a2111oi_2", "fa_1", "sdfxtp_1")

# Cells the audit's findings cover
AUDITED = ("a2111oi_2", "mux2i_1", "fa_1", "ebufn_4", "sdfxtp_1", "clkbuf_8")
