# ------------------------------------------------------------------------------
# __init__.py     Cell characterisation for the Liberty tables
# ------------------------------------------------------------------------------


class CharError(RuntimeError):
    """A measurement or simulation that could not be made."""
