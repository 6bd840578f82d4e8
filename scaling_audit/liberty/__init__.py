# ---------------------------------------------------------------------------
# __init__.py    Liberty reading and writing
# ---------------------------------------------------------------------------

from scaling_audit.liberty.read import LibertyError, read_cells, read_header

__all__ = ["LibertyError", "read_cells", "read_header"]
